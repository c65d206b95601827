* settle: gain-control settling after a VCTRL step, with a 1 MHz tone at the input
* Three steps, one transient each: 0.3 -> 1.5 V (up), 1.5 -> 0.3 V (down) and 0.9 -> 1.2 V
* (mid), each at 10 us with a 100 ns edge through the 10 kohm pin resistor.  The tone is
* 200 uV peak differential (+-100 uV a side around CM 0.90 V, 200 ohm per side), in the
* linear range at maximum gain.  Each run starts from the operating point at its first
* VCTRL and lasts 60 us; the post script tracks the tone's gain period by period.
.include $ROOT/benches/fixture.sp
.options reltol=1e-4 vntol=1e-8
.param vfrom=0.3 vto=1.5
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
