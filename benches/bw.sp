* bw: -3 dB bandwidth of the whole VGA at maximum gain (VCTRL = 1.5 V) into 2 pF per output
* Inputs: 200 ohm per side from sources at CM 0.90 V with +-0.5 V AC.  The post script
* takes the -3 dB point against the gain at 10 kHz (tools/measure.py f3db).  Stage 2's own
* response (output over stage 1's output, o1p and o1n inside the top cell) is kept too.
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
ac dec 40 10k 1g
let gdb = db(mag(v(voutp) - v(voutn)))
let g2db = db(mag(v(voutp) - v(voutn)) / mag(v(xdut.o1p) - v(xdut.o1n)))
wrdata bw.txt gdb g2db
.endc
.end
