* fhp: the canceller's high-pass corner against VCTRL, 0.3 to 1.5 V in 0.1 V steps
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 0.3
* 1 V differential, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
foreach vset 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
  alter vctl dc = $vset
  ac dec 40 10 10meg
  let gdb = db(mag(v(voutp) - v(voutn)))
  wrdata fhp_{$vset}.txt gdb
  destroy all
end
.endc
.end
