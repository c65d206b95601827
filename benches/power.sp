* power: supply power at maximum gain
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
* Take the power from a settled transient, because a failed operating point silently
* becomes a transient one.
tran 20n 60u
let pw = -v(vdd) * i(vdd)
wrdata power.txt pw
.endc
.end
