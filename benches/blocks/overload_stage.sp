* overload_stage: stage 2 alone, slow ramp of DC differential input
.include $ROOT/benches/cells.sp
.options reltol=1e-4 vntol=1e-8

* generator's sinks at r_min (tt values of the model bench) and their step at 4 us
* The model bench leaves its gain-step sources on during its ramps, so the sinks move about
* 10 % towards the next point at 4 us. Keep the step to reproduce that run.
.param inum=0.5888628u iden=1.953733u cmin=1.2026
.param stepnum=9.652931e-08 stepden=-1.182665e-07
.param vsweep=0.4 tramp=100u

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd vss vga_bias

* other bias outputs held where their loads hold them
vibn ibn vss 0.5
vibp ibp vss {vdd - 0.6}
vil1 il1 vss 1.0
vib1 ib1 vss 0.6
vibd ibd vss 0.6

* differential ramp through 200 ohm per side
vcmi cmi vss dc {cmin}
vramp vd vss pwl(0 0 {tramp} {vsweep})
ep vinp_src cmi vd vss 0.5
en vinn_src cmi vd vss -0.5
rsp vinp_src vinp 200
rsn vinn_src vinn 200

xdut vinp vinn voutp voutn inum iden il2 vc vcm vref vdd vss vga_gs2
xcm vcm vref vc ib2 vdd vss vga_cmfb
iinum inum vss dc {inum}
iiden iden vss dc {iden}
istn inum vss pwl(0 0 4u 0 4.01u {stepnum})
istd iden vss pwl(0 0 4u 0 4.01u {stepden})
cloadp voutp vss 2p
cloadn voutn vss 2p

.control
save vinp vinn voutp voutn vc vcm vref inum iden xdut.dt xdut.x xdut.pnc xdut.pn xdut.pd xdut.t
echo "overload_stage: ramp to 0.4 V differential over 100 us"
tran 20n 100u 0 20n
let vid = v(vinp) - v(vinn)
let vod = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn)) / 2
let vinum = v(inum)
let viden = v(iden)
let vdt = v(xdut.dt)
let vx = v(xdut.x)
let vpnc = v(xdut.pnc)
let vpn = v(xdut.pn)
let vpd = v(xdut.pd)
let vtail = v(xdut.t)
linearize vid vod vocm vc vcm vref vinum viden vdt vx vpnc vpn vpd vtail
wrdata overload_stage.txt vid vod vocm vc vcm vref
wrdata overload_stage_nodes.txt vinum viden vdt vx vpnc vpn vpd vtail
.endc
.end
