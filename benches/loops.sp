* loops: return ratio of the generator loops
.include $ROOT/benches/cells.sp
vdd vdd 0 {vdd}
vss vss 0 0
.param ibias=10u
ibias vdd ibias {ibias}
rbias ibias vss 10meg
vctl vctrl_src 0 dc 0.3
rctl vctrl_src vctrl 10k
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl
* bias and output pins as in the ctrl bench
vil1 il1 vss 1.0
vil2 il2 vss 1.0
vib1 ib1 vss 0.6
vib2 ib2 vss 0.6
vibd ibd vss 0.6
vpin vpin vss 0.7
vn1 vpin inum1 0
vd1 vpin iden1 0
vn2 vpin inum2 0
vd2 vpin iden2 0
* current injection into each loop's driving side x
iw 0 xctrl.gbo dc 0 ac 0
in 0 xctrl.d3 dc 0 ac 0
ia 0 xctrl.gam dc 0 ac 0
ip 0 xctrl.gpam dc 0 ac 0
* Tian probes: 1 V through the cell's probe source, then 1 A into its driving side
.control
set nodes = ( gbo d3 gam gpam )
foreach vset 0.3 1.5
  alter vctl dc = $vset
  let k = 0
  foreach loop w n a p
    let k = k + 1
    set node = $nodes[$&k]
    alter v.xctrl.vloop$loop acmag = 1
    ac dec 20 1 1g
    wrdata loops_{$loop}_{$vset}_v.txt v(xctrl.$node) i(v.xctrl.vloop$loop)
    destroy all
    alter v.xctrl.vloop$loop acmag = 0
    alter i$loop acmag = 1
    ac dec 20 1 1g
    wrdata loops_{$loop}_{$vset}_i.txt v(xctrl.$node) i(v.xctrl.vloop$loop)
    destroy all
    alter i$loop acmag = 0
  end
end
.endc
.end
