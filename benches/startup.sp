* startup: settling from a supply ramp and from each VC rail
.include $ROOT/benches/cells.sp
.param up=0 vct=0.3 vcm=0.8 vchi=0
vdd vdd 0 pwl(0 {up*vdd} 10u {vdd})
vss vss 0 0
.param ibias=10u
ibias vdd ibias {ibias}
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
* KLU, as in benches/gain.sp
.options klu
.ic v(xdut.vc1)={vchi*vdd} v(xdut.vc2)={vchi*vdd}
* Watch the beta-loop nodes GA and GPA too: a dead loop leaves the output CMs settled and
* r wrong.
.control
foreach vsetc 0.3 1.5
  foreach cm 0.8 1.0
    alterparam vct = $vsetc
    alterparam vcm = $cm
    alterparam up = 1
    reset
    * reference operating point
    op
    echo "$&v(xdut.vcm1) $&v(xdut.vcm2) $&v(xdut.ibn) $&v(xdut.xctrl.nm) $&v(xdut.xctrl.dmc) $&v(xdut.xctrl.ga) $&v(xdut.xctrl.gpa)" > startup_{$vsetc}_{$cm}_op.txt
    destroy all
    * starts: 0 supply ramp, 1 VC from VSS, 2 VC from VDD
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
