* response: gain against frequency at three gains
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 0.3
* 1 V differential, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
foreach vset 0.3 0.9 1.5
  alter vctl dc = $vset

  * output CM, DC output difference, VCTRL pin current
  op
  let cmout = (v(voutp) + v(voutn)) / 2
  let vod = v(voutp) - v(voutn)
  let ictl = -i(vctl)
  wrdata resp_op_{$vset}.txt cmout vod ictl
  destroy all

  * gain against frequency
  ac dec 40 10k 1g
  let gdb = db(mag(v(voutp) - v(voutn)))
  wrdata resp_{$vset}.txt gdb
  destroy all
end
.endc
.end
