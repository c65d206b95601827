* output common mode of a stage at every point
.control
$POINTS
echo "vocm" > op.txt
let k = 0
while k < npoints
  alter iinum dc = inum_v[k]
  alter iiden dc = iden_v[k]
  op
  let vocm = (v(voutp) + v(voutn)) / 2
  echo "$&vocm" >> op.txt
  destroy all
  let k = k + 1
end
.endc
