* characterise the canceller: swing, correction gain, transconductance, integrator, poles
.control
op
let cor_cm = (v(corp) + v(corn)) / 2
echo "cor_cm" > op.txt
echo "$&cor_cm" >> op.txt
destroy all

* swing and correction gain: the integrator free, a fine sweep of the input
dc vdif -$VD_SWING $VD_SWING $VD_STEP
let vi = v(xdcoc.vi) - v(xdcoc.dr)
let cor = v(corp) - v(corn)
wrdata swing.txt vi cor
* the input that puts VI on DR: the AC runs below are taken there, at balance, not where
* the integrator's own offset would drive it at zero input
meas dc vbal when vi=0
let lo = vbal - $VD_STEP
let hi = vbal + $VD_STEP
let step = $VD_STEP / 100
set lo = "$&lo"
set hi = "$&hi"
set step = "$&step"
destroy all
* the same, a hundred times finer around that crossing
dc vdif $lo $hi $step
let vi = v(xdcoc.vi) - v(xdcoc.dr)
meas dc vbal when vi=0
set balance = "$&vbal"
destroy all

* transconductance: VI held at DR through 10 mS, a wide sweep of the input
alter ghold gain = 10m
dc vdif -0.8 0.8 0.01
let isense = 10m * (v(xdcoc.vi) - v(xdcoc.dr))
wrdata sense.txt isense
destroy all
alter ghold gain = 0

* admittance of the integrator node, against DR, and the driver's transfer from it
alter vdif = $balance
op
let vi = v(xdcoc.vi) - v(xdcoc.dr)
echo "vdif vi" > balance.txt
echo "$balance $&vi" >> balance.txt
destroy all
alter vdif acmag = 0
alter iinj acmag = 1
ac dec 10 1 100meg
let vi = v(xdcoc.vi) - v(xdcoc.dr)
let cor = v(corp) - v(corn)
wrdata node.txt vi cor
destroy all

* transfer from the input to VI and to the correction
alter iinj acmag = 0
alter vdif acmag = 1
ac dec 10 1 100meg
let vi = v(xdcoc.vi) - v(xdcoc.dr)
let cor = v(corp) - v(corn)
wrdata transfer.txt vi cor
.endc
