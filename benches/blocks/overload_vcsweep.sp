* overload_vcsweep: output CM against a forced VC, at rest and overdriven
.include $ROOT/benches/cells.sp
.param vct=0.3
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
vctl vctrl_src 0 dc {vct}
rctl vctrl_src vctrl 10k
vd vd 0 dc 0
vcmi cmi 0 dc 0.9
ep vinp_src cmi vd 0 0.5
en vinn_src cmi vd 0 -0.5
rsp vinp_src vinp 200
rsn vinn_src vinn 200

* top cell wiring, each VC pin linked to its CMFB output or to its own source
xbias ibias ibn ibp ilref1 ilref2 ib1 ib2 ibd vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl
xgs1 vinp vinn o1p o1n cor cor inum1 iden1 ilref1 vc1 vcm1 vref1 vdd vss vga_gs1
xcm1 vcm1 vref1 vc1x ib1 vdd vss vga_cmfb
xgs2 o1p o1n voutp voutn inum2 iden2 ilref2 vc2 vcm2 vref2 vdd vss vga_gs2
xcm2 vcm2 vref2 vc2x ib2 vdd vss vga_cmfb
rl1 vc1x vc1 1m
rl2 vc2x vc2 1m
vf1 vf1 0 dc 1.1
vf2 vf2 0 dc 1.1
rf1 vf1 vc1 1t
rf2 vf2 vc2 1t
* canceller left out: IBD held, both correction gates at VDD - 0.5 V
vibd ibd vss 0.6
vcor cor vdd -0.5
cloadp voutp vss 2p
cloadn voutn vss 2p

.control
set wr_singlescale

* find both closed-loop VCs at rest
op
let vc1_rest = v(vc1)
let vc2_rest = v(vc2)
let vtop = v(vdd)
echo "overload_vcsweep: VC1 $&vc1_rest V and VC2 $&vc2_rest V at rest"
set vc1_rest = "$&vc1_rest"
set vc2_rest = "$&vc2_rest"
set vtop = "$&vtop"
destroy all
alter vf1 dc = $vc1_rest
alter vf2 dc = $vc2_rest

* sweep one VC with the other held at its rest value
* The links are resistors, so that one alter opens a loop and another closes the source.
alter rl1 = 1t
alter rl2 = 1t
alter rf1 = 1m
alter rf2 = 1m
foreach vin 0 0.3
  alter vd dc = $vin
  dc vf2 0.9 $vtop 10m
  wrdata vcsweep_2_{$vin}.txt v(vcm2) v(vref2) v(voutp) v(voutn) v(xgs2.x) v(inum2) v(xgs2.pnc)
  destroy all
  dc vf1 0.9 $vtop 10m
  wrdata vcsweep_1_{$vin}.txt v(vcm1) v(vref1) v(o1p) v(o1n) v(xgs1.x) v(inum1) v(xgs1.pnc)
  destroy all
  echo "overload_vcsweep: $vin V in"
end
.endc
.end
