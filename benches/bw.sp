* bw: bandwidth at maximum gain
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
vctl vctrl_src 0 dc 1.5
* inputs, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
* whole VGA, and stage 2 over stage 1's output
ac dec 40 10k 1g
let gdb = db(mag(v(voutp) - v(voutn)))
let g2db = db(mag(v(voutp) - v(voutn)) / mag(v(xdut.o1p) - v(xdut.o1n)))
wrdata bw.txt gdb g2db
.endc
.end
