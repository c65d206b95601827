* hpf: the canceller's high-pass at three gains
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
vctl vctrl_src 0 dc 0.3
* 1 V differential, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
foreach vset 0.3 0.9 1.5
  alter vctl dc = $vset
  ac dec 40 100 10meg
  let gdb = db(mag(v(voutp) - v(voutn)))
  wrdata hpf_{$vset}.txt gdb
  destroy all
end
.endc
.end
