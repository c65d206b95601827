* ctrl_steady: vga_ctrl with the real vga_bias, 100 us transients from the operating point
* at VCTRL = 0, 0.3, 0.4, 0.8, 1.5 V and VDD (through 10 kohm), each kicked by a 5 mV, 1 us
* pulse on VCTRL at 2 us; each output sink pulls from 0.7 V as in the ctrl bench.  Prints,
* per VCTRL, the worst peak-to-peak of the four output currents from 20 us to 100 us in % of
* their mean (target 0.1 %), and the node B wander.
* A stable window loop settles from the kick well within 20 us; an oscillating one wanders.
* Run: python3 tools/spice.py benches/blocks/ctrl_steady.sp --corner ff_hot --out build/run_ctrl/steady_ff_hot
.include $ROOT/ip/vga_bias.sp
.include $ROOT/ip/vga_ctrl.sp
vdd vdd 0 {vdd}
ib vdd ibias 10u
rsh ibias 0 10meg
xb ibias ibn ibp il1 il2 ib1 ib2 ibd vdd 0 vga_bias
vil1 il1 0 1
vil2 il2 0 1
vib1 ib1 0 0.6
vib2 ib2 0 0.6
vibd ibd 0 0.6
vs vs 0 0.3
vk vk vs pulse(0 5m 2u 10n 10n 1u)
rs vk vctrl 10k
xc vctrl ibn ibp inum1 iden1 inum2 iden2 vdd 0 vga_ctrl
vp vpin 0 0.7
vn1 vpin inum1 0
vd1 vpin iden1 0
vn2 vpin inum2 0
vd2 vpin iden2 0
* weak-inversion copies need a tight relative tolerance for a 0.1 % figure, and Gear keeps
* the meter currents free of the trapezoidal rule's two-point ringing (as ctrl_startup)
.option reltol=1e-4 method=gear
.control
save i(vn1) i(vd1) i(vn2) i(vd2) v(xc.b) v(vdd) v(vs)
op
let vtop = v(vdd)
set vtops = "$&vtop"
destroy all
foreach vset 0 0.3 0.4 0.8 1.5 9
  if $vset = 9
    alter vs dc = $vtops
  else
    alter vs dc = $vset
  end
  tran 50n 100u 0 100n
  let worst = 0
  foreach meter vn1 vd1 vn2 vd2
    meas tran pp pp i($meter) from=20u to=100u
    meas tran av avg i($meter) from=20u to=100u
    let rel = abs(pp/av)*100
    if rel > worst
      let worst = rel
    end
  end
  meas tran bpp pp v(xc.b) from=20u to=100u
  meas tran n1 avg i(vn1) from=20u to=100u
  meas tran d1 avg i(vd1) from=20u to=100u
  let bmv = bpp*1000
  meas tran vcs find v(vs) at=100u
  let n1u = n1*1e6
  let d1u = d1*1e6
  echo "VCTRL $&vcs V: I_NUM1 $&n1u uA, I_DEN1 $&d1u uA, worst output p-p after 20 us $&worst %, node B p-p $&bmv mV"
  destroy all
end
.endc
.end
