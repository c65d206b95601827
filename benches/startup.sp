* startup: bias, both output common modes and the generator settle, and reach the one
* operating point.  Twelve starts: {supply ramp 0 -> VDD in 10 us; supply up with both CMFB
* outputs VC1/VC2 starting at VSS; at VDD (by initial condition, .ic, released at t = 0)}
* x {VCTRL 0.3, 1.5 V} x {input CM 0.80, 1.00 V}; files name the starts 0 (ramp), 1 (VC
* low), 2 (VC high).  Each runs 150 us; the post script takes the time after which every
* watched node stays within its band of the operating point that a plain .op finds for
* that condition, the worst over the starts.  Watched: v(vcm1), v(vcm2) and the bias pin
* v(ibn); the generator's output mirror gates NM and DMC (they set I_NUM and I_DEN, so r);
* and the diode nodes GA and GPA of its two beta loops, which also balance with no current
* (a dead loop leaves the output CMs settled and r wrong).  A start that never comes within
* the band (a second operating point) counts as not settled.  Fixture as in
* benches/fixture.sp, with the supply and sources made parametric here.
.include $ROOT/benches/cells.sp
.param up=0 vct=0.3 vcm=0.8 vchi=0
vdd vdd 0 pwl(0 {up*vdd} 10u {vdd})
vss vss 0 0
ibias vdd ibias 10u
rbias ibias vss 10meg
vctl vctrl_src 0 dc {vct}
rctl vctrl_src vctrl 10k
vip vinp_src 0 dc {vcm}
vin vinn_src 0 dc {vcm}
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xdut vinp vinn voutp voutn vctrl ibias vdd vss vga
cloadp voutp vss 2p
cloadn voutn vss 2p
.ic v(xdut.vc1)={vchi*vdd} v(xdut.vc2)={vchi*vdd}
.control
foreach vsetc 0.3 1.5
  foreach cm 0.8 1.0
    alterparam vct = $vsetc
    alterparam vcm = $cm
    alterparam up = 1
    reset
    op
    echo "$&v(xdut.vcm1) $&v(xdut.vcm2) $&v(xdut.ibn) $&v(xdut.xctrl.nm) $&v(xdut.xctrl.dmc) $&v(xdut.xctrl.ga) $&v(xdut.xctrl.gpa)" > startup_{$vsetc}_{$cm}_op.txt
    destroy all
    foreach start 0 1 2
      alterparam vct = $vsetc
      alterparam vcm = $cm
      if $start = 0
        alterparam up = 0
        alterparam vchi = 0
      end
      if $start = 1
        alterparam up = 1
        alterparam vchi = 0
      end
      if $start = 2
        alterparam up = 1
        alterparam vchi = 1
      end
      reset
      tran 20n 150u 0 50n
      wrdata startup_{$vsetc}_{$cm}_{$start}.txt v(xdut.vcm1) v(xdut.vcm2) v(xdut.ibn) v(xdut.xctrl.nm) v(xdut.xctrl.dmc) v(xdut.xctrl.ga) v(xdut.xctrl.gpa)
      destroy all
    end
  end
end
.endc
.end
