* stab: phase margin of the CMFB loops
* top cell wiring, each VC net through a Tian probe
.include $ROOT/benches/cells.sp
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
vctl vctrl_src 0 dc 0.3
rctl vctrl_src vctrl 10k
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xbias ibias ibn ibp ilref1 ilref2 ib1 ib2 vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl
xgs1 vinp vinn o1p o1n inum1 iden1 ilref1 vc1y vcm1 vref1 vdd vss vga_gs1
xcm1 vcm1 vref1 vc1x ib1 vdd vss vga_cmfb
xgs2 o1p o1n voutp voutn inum2 iden2 ilref2 vc2y vcm2 vref2 vdd vss vga_gs2
xcm2 vcm2 vref2 vc2x ib2 vdd vss vga_cmfb
* probes, zero at DC
vp1 vc1x vc1y dc 0 ac 0
ip1 0 vc1x dc 0 ac 0
vp2 vc2x vc2y dc 0 ac 0
ip2 0 vc2x dc 0 ac 0
cloadp voutp vss 2p
cloadn voutn vss 2p
.control
foreach vset 0.3 1.5
  alter vctl dc = $vset
  foreach loop 1 2
    alter vp$loop acmag = 1
    alter ip$loop acmag = 0
    ac dec 20 100 1g
    let vx = v(vc{$loop}x)
    let ix = i(vp$loop)
    wrdata stab_l{$loop}_{$vset}_v.txt vx ix
    destroy all
    alter vp$loop acmag = 0
    alter ip$loop acmag = 1
    ac dec 20 100 1g
    let vx = v(vc{$loop}x)
    let ix = i(vp$loop)
    wrdata stab_l{$loop}_{$vset}_i.txt vx ix
    destroy all
    alter ip$loop acmag = 0
  end
end
.endc
.end
