* model bench: gain at 1 MHz against VCTRL, with the model's own figures
$DUT
$FIXTURE
vctl vctrl_src 0 dc 0.3
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200 noisy=0
rsn vinn_src vinn 200 noisy=0

.control
$PRELUDE

* gain at 1 MHz, VCTRL 0.3 to 1.5 V in 20 mV steps
echo "vctrl gain_db" > gain.txt
let k = 0
while k < 61
  let vset = 0.3 + 0.02 * k
  alter vctl dc = vset
  ac lin 1 1meg 1meg
  let g = db(mag(v(voutp) - v(voutn)))
  echo "$&vset $&g" >> gain.txt
  destroy all
  let k = k + 1
end
$EXTRA
.endc
.end
