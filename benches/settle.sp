* settle: gain-control settling after VCTRL steps
.include $ROOT/benches/fixture.sp
.options reltol=1e-4 vntol=1e-8
.param vfrom=0.3 vto=1.5
* VCTRL step at 10 us, tone of 200 uV peak differential
vctl vctrl_src 0 pwl 0 {vfrom} 10u {vfrom} 10.1u {vto}
vip vinp_src 0 dc 0.9 sin(0.9 100u 1meg)
vin vinn_src 0 dc 0.9 sin(0.9 -100u 1meg)
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
save voutp voutn vinp_src vinn_src
* step up: 0.3 -> 1.5 V
alterparam vfrom = 0.3
alterparam vto = 1.5
reset
tran 10n 60u 0 10n
let vo = v(voutp) - v(voutn)
let vi = v(vinp_src) - v(vinn_src)
wrdata settle_up.txt vo vi
destroy all

* step down: 1.5 -> 0.3 V
alterparam vfrom = 1.5
alterparam vto = 0.3
reset
tran 10n 60u 0 10n
let vo = v(voutp) - v(voutn)
let vi = v(vinp_src) - v(vinn_src)
wrdata settle_down.txt vo vi
destroy all

* step mid: 0.9 -> 1.2 V
alterparam vfrom = 0.9
alterparam vto = 1.2
reset
tran 10n 60u 0 10n
let vo = v(voutp) - v(voutn)
let vi = v(vinp_src) - v(vinn_src)
wrdata settle_mid.txt vo vi
destroy all
.endc
.end
