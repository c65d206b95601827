* model block: the generator alone
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
vctl vctrl_src 0 dc 0
vstep vctrl_stp vctrl_src pwl(0 0 5u 0 5.01u 50m)
rctl vctrl_stp vctrl 10k
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl

* bias outputs and generator sinks held where the stages hold them
vil1 il1 vss 1.0
vil2 il2 vss 1.0
vib1 ib1 vss 0.6
vib2 ib2 vss 0.6
vibd ibd vss 0.6
vn1 vpin inum1 0
vd1 vpin iden1 0
vn2 vpin inum2 0
vd2 vpin iden2 0
vpin vpin vss 0.7

.option reltol=1e-4 method=gear
.control
op
let vtop = v(vdd)
set vtops = "$&vtop"
destroy all

* sweep VCTRL over 0 V to VDD
dc vctl 0 $vtops 0.01
wrdata gen_dc.txt v(vctrl) i(vctl) i(vn1) i(vd1) i(vn2) i(vd2) v(ibias)
destroy all

* step VCTRL by 50 mV at each point of the step list
unset appendwrite
foreach vset $STEPS
  alter vctl dc = $vset
  tran 20n 30u 0 20n
  wrdata gen_step.txt i(vn1) i(vd1)
  set appendwrite
  destroy all
end
.endc
.end
