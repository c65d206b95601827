* stab: phase margin of the CMFB loops
* Each loop is measured at its balance point, where its amplifier's output equals the VC
* that it drives.  At DC each stage's VC pin is held, and reaches its amplifier through a
* large capacitor only, so a loop of either sign is measured where it balances, not where
* it latches; for AC the loop is closed.  The held value is found first by a servo on the
* stage's own sensed CM (VCM = VREF), then by secant steps on the amplifier's output.
.include $ROOT/benches/cells.sp
vdd vdd 0 {vdd}
vss vss 0 0
.param ibias=10u
ibias vdd ibias {ibias}
rbias ibias vss 10meg
vctl vctrl_src 0 dc 0.3
rctl vctrl_src vctrl 10k
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xbias ibias ibn ibp ilref1 ilref2 ib1 ib2 ibd vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl
xgs1 vinp vinn o1p o1n corp corn inum1 iden1 ilref1 vc1y vcm1 vref1 vdd vss vga_gs1
xcm1 vcm1 vref1 vc1x ib1 vdd vss vga_cmfb
xgs2 o1p o1n voutp voutn inum2 iden2 ilref2 vc2y vcm2 vref2 vdd vss vga_gs2
xcm2 vcm2 vref2 vc2x ib2 vdd vss vga_cmfb
* DC-offset canceller
xdcoc voutp voutn corp corn ibd vdd vss vga_dcoc
* Tian probes at each amplifier's output, zero at DC
vp1 vc1x vc1z dc 0 ac 0
ip1 0 vc1x dc 0 ac 0
vp2 vc2x vc2z dc 0 ac 0
ip2 0 vc2x dc 0 ac 0
* DC breaks: 1 uF is 1.6 kohm at 100 Hz against the VC pin's 100 Mohm or more, and
* 1e12 H holds the pin at DC only, from a source (vf) or from the servo (es)
cb1 vc1z vc1y 1u
lb1 vh1 vc1y 1e12
vf1 vf1 0 dc 0.9
rf1 vf1 vh1 1m
* servo: raising VC lowers VCM; 1e4 V/V leaves VCM within 0.1 mV of VREF
es1 vs1 vs0 vcm1 vref1 1e4
rs1 vs1 vh1 1t
cb2 vc2z vc2y 1u
lb2 vh2 vc2y 1e12
vf2 vf2 0 dc 0.9
rf2 vf2 vh2 1m
es2 vs2 vs0 vcm2 vref2 1e4
rs2 vs2 vh2 1t
vs0 vs0 0 dc 1
cloadp voutp vss 2p
cloadn voutn vss 2p
* KLU solves the same operating points as Sparse 1.3 in less time
.options klu
.control
echo "loop vctrl vbal_v f_bal_v vservo_v f_servo_v" > stab_bal.txt
let base = 0
let prev = 0
let fprev = 0
let slope = 1
foreach vset 0.3 1.5
  alter vctl dc = $vset
* loop 1 first: stage 2's input CM follows it, and loop 2 does not reach back
  foreach loop 1 2
* the servo's VC, where the stage's sensed CM equals VREF
    alter rf$loop = 1t
    alter rs$loop = 1m
    op
    let const.base = v(vh$loop)
    destroy all
    alter rf$loop = 1m
    alter rs$loop = 1t
    set vservos = "$&base"
* f(V) = amplifier output less the held VC V, zeroed by secant steps from the servo's V
    alter vf$loop dc = base
    op
    let const.fprev = v(vc{$loop}x) - v(vf$loop)
    set fservos = "$&fprev"
    destroy all
    let prev = base
    let base = base + 1m
    let n = 0
    while n < 5
      alter vf$loop dc = base
      op
      let f = v(vc{$loop}x) - v(vf$loop)
      let const.slope = (f - fprev) / (base - prev)
      let const.fprev = f
      destroy all
      let prev = base
      let base = base - fprev / slope
      let n = n + 1
    end
    alter vf$loop dc = base
    set vbals = "$&base"
    op
    let f = v(vc{$loop}x) - v(vf$loop)
    echo "$loop $vset $vbals $&f $vservos $fservos" >> stab_bal.txt
    destroy all
  end
* both loops held at their balance points; the return ratio of each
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
