* cin: input capacitance per side
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 1.5
* differential drive, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
save vinp vinn vip#branch vin#branch
ac lin 1 1meg 1meg

* current into each pin
let ip = -i(vip)
let in = -i(vin)
wrdata cin.txt v(vinp) ip v(vinn) in
.endc
.end
