* tran: gain span with a VCTRL step
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
.options reltol=1e-4 vntol=1e-8
* VCTRL step at 20 us, tone of 200 uV peak differential
vctl vctrl_src 0 pwl 0 0.3 20u 0.3 20.1u 1.5
vip vinp_src 0 dc 0.9 sin(0.9 100u 1meg)
vin vinn_src 0 dc 0.9 sin(0.9 -100u 1meg)
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
tran 10n 48u 0 10n
let vo = v(voutp) - v(voutn)
let vi = v(vinp_src) - v(vinn_src)
wrdata tran.txt vo vi
.endc
.end
