* overload_loop: CMFB return ratios of the whole VGA under a DC differential input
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

* top cell wiring, each VC net through a Tian probe
xbias ibias ibn ibp ilref1 ilref2 ib1 ib2 ibd vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl
xgs1 vinp vinn o1p o1n cor cor inum1 iden1 ilref1 vc1y vcm1 vref1 vdd vss vga_gs1
xcm1 vcm1 vref1 vc1x ib1 vdd vss vga_cmfb
xgs2 o1p o1n voutp voutn inum2 iden2 ilref2 vc2y vcm2 vref2 vdd vss vga_gs2
xcm2 vcm2 vref2 vc2x ib2 vdd vss vga_cmfb
vp1 vc1x vc1y dc 0 ac 0
ip1 0 vc1x dc 0 ac 0
vp2 vc2x vc2y dc 0 ac 0
ip2 0 vc2x dc 0 ac 0
* canceller left out: IBD held, both correction gates at VDD - 0.5 V
vibd ibd vss 0.6
vcor cor vdd -0.5
cloadp voutp vss 2p
cloadn voutn vss 2p

.control
echo "vin o1p o1n voutp voutn vc1 vc2 vref1 vref2" > loop_op.txt

* each DC differential input, both loops, both injections
foreach vin 0 0.02 0.04 0.06 0.08 0.1 0.15 0.2 0.3
  alter vd dc = $vin
  op
  let o1p = v(o1p)
  let o1n = v(o1n)
  let op2 = v(voutp)
  let on2 = v(voutn)
  let c1 = v(vc1x)
  let c2 = v(vc2x)
  let r1 = v(vref1)
  let r2 = v(vref2)
  echo "$vin $&o1p $&o1n $&op2 $&on2 $&c1 $&c2 $&r1 $&r2" >> loop_op.txt
  echo "overload_loop: $vin V in, outputs $&op2 $&on2, VC1 $&c1, VC2 $&c2"
  destroy all
  foreach loop 1 2
    alter vp$loop acmag = 1
    alter ip$loop acmag = 0
    ac dec 20 100 1g
    let vx = v(vc{$loop}x)
    let ix = i(vp$loop)
    wrdata loop_l{$loop}_{$vin}_v.txt vx ix
    destroy all
    alter vp$loop acmag = 0
    alter ip$loop acmag = 1
    ac dec 20 100 1g
    let vx = v(vc{$loop}x)
    let ix = i(vp$loop)
    wrdata loop_l{$loop}_{$vin}_i.txt vx ix
    destroy all
    alter ip$loop acmag = 0
  end
end
.endc
.end
