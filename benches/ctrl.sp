* ctrl: generator ratio and clamps
.include $ROOT/benches/cells.sp
vdd vdd 0 {vdd}
vss vss 0 0
.param ibias=10u
ibias vdd ibias {ibias}
rbias ibias vss 10meg
vctl vctrl_src 0 dc 0
vk vctrl_k vctrl_src pulse(0 5m 2u 10n 10n 1u)
rctl vctrl_k vctrl 10k
xbias ibias ibn ibp il1 il2 ib1 ib2 ibd vdd vss vga_bias
xctrl vctrl ibn ibp inum1 iden1 inum2 iden2 vdd vss vga_ctrl
* other bias outputs held at fixed voltages
vil1 il1 vss 1.0
vil2 il2 vss 1.0
vib1 ib1 vss 0.6
vib2 ib2 vss 0.6
vibd ibd vss 0.6
vn1 vpin inum1 0
vd1 vpin iden1 0
vn2 vpin inum2 0
vd2 vpin iden2 0
* output sinks at 0.7 V, about where a steering pair holds its pin
vpin vpin vss 0.7
* Keep reltol tight for the weak-inversion copies, and use Gear: the trapezoidal rule
* leaves the meter currents ringing with every node flat.
.option reltol=1e-4 method=gear
.control
* ratio at 0, 0.3, 1.5 V and VDD (9 stands for VDD)
echo "vctrl inum1 iden1 inum2 iden2" > ctrl.txt
echo "vctrl worst_pp_pct" > steady.txt
op
let vtop = v(vdd)
set vtops = "$&vtop"
destroy all
foreach vset 0 0.3 1.5 9
  if $vset = 9
    alter vctl dc = $vtops
  else
    alter vctl dc = $vset
  end
  op
  let vc = v(vctrl)
  let n1 = i(vn1)
  let d1 = i(vd1)
  let n2 = i(vn2)
  let d2 = i(vd2)
  echo "$&vc $&n1 $&d1 $&n2 $&d2" >> ctrl.txt
  destroy all
end
* settling after a 5 mV kick on VCTRL
foreach vset 0.3 0.4 1.5
  alter vctl dc = $vset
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
  echo "$vset $&worst" >> steady.txt
  destroy all
end
.endc
.end
