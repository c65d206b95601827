* output common mode of the canceller at balance
.control
op
let cor_cm = (v(corp) + v(corn)) / 2
echo "cor_cm" > op.txt
echo "$&cor_cm" >> op.txt
.endc
