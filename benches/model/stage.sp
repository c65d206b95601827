* model block: one gain stage alone with its CMFB
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd vss vga_bias

* bias outputs of the other blocks, held where their loads hold them
vibn ibn vss 0.5
vibp ibp vss {vdd - 0.6}
vibd ibd vss 0.6
$HOLD

* differential input through 200 ohm per side, noiseless
vcmi cmi vss dc $CM_IN
vdif vdr vss dc 0 ac 1
vramp vd vdr pwl(0 0 1 0)
ep vinp_src cmi vd vss 0.5
en vinn_src cmi vd vss -0.5
rsp vinp_src vinp 200 noisy=0
rsn vinn_src vinn 200 noisy=0
$CORRECTION

* the stage, its CMFB, and the generator's sinks as ideal currents plus a step
xdut vinp vinn voutp voutn $CORRECTION_PORTS inum iden $ILREF vc vcm vref vdd vss $CELL
xcm vcm vref vc $IB vdd vss vga_cmfb
iinum inum vss dc 1u
iiden iden vss dc 1u
istn inum vss pwl(0 0 4u 0 4.01u 0)
istd iden vss pwl(0 0 4u 0 4.01u 0)
cloadp voutp vss 1p
cloadn voutn vss 1p

$CONTROL
.end
