* model block: the DC-offset canceller alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd vss vga_bias

* bias outputs of the stages and the generator, held where their loads hold them
vibn ibn vss 0.5
vibp ibp vss {vdd - 0.6}
vil1 il1 vss 1.0
vil2 il2 vss 1.0
vib1 ib1 vss 0.6
vib2 ib2 vss 0.6

* the chain's outputs, differential around stage 2's output common mode
vcm cm vss dc $CM_IN
vdif vd vss dc 0 ac 1
ep voutp cm vd vss 0.5
en voutn cm vd vss -0.5

* the canceller, its outputs loaded like stage 1's correction gates
xdcoc voutp voutn corp corn ibd vdd vss vga_dcoc
cloadp corp vss $CLOAD
cloadn corn vss $CLOAD

* integrator probes: an AC current into VI, and a transconductance that holds VI at DR
* when its gain is altered from 0
iinj vss xdcoc.vi dc 0 ac 0
ghold xdcoc.vi vss xdcoc.vi xdcoc.dr 0

$CONTROL
.end
