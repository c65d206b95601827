* recover: output DC after a large tone and after an overload
.include $ROOT/benches/fixture.sp
* kind 0: a 1 MHz tone of 51 mV peak differential out (the largest output level at 1 % THD)
* from 10 to 110 us; kind 1: the overload ramp of the overload records, 0 to 0.4 V
* differential over 100 us from 10 us, back to 0 V at 111 us
.param vct=1.5 kind=0 ain=1m
vctl vctrl_src 0 dc {vct}
vamp amp 0 pwl 0 0 10u 0 10.1u {ain} 110u {ain} 110.1u 0
vdc dcin 0 pwl 0 0 10u 0 110u 0.4 111u 0
bip vinp_b 0 v = 0.9 + (1 - kind) * 0.5 * v(amp) * sin(2 * pi * 1e6 * time) + kind * 0.5 * v(dcin)
bin vinn_b 0 v = 0.9 - (1 - kind) * 0.5 * v(amp) * sin(2 * pi * 1e6 * time) - kind * 0.5 * v(dcin)
vacp vinp_b vinp_src dc 0 ac 0.5
vacn vinn_b vinn_src dc 0 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
* input amplitude for 51 mV peak out, from the gain at 1 MHz
ac lin 1 1meg 1meg
let a = 0.051 / mag(v(voutp) - v(voutn))
set amps = "$&a"
destroy all
alterparam ain = $amps
save voutp voutn xdut.xdcoc.vi
foreach k 0 1
  alterparam kind = $k
  reset
  tran 50n 2.6m 0 50n
  let vod = v(voutp) - v(voutn)
  wrdata recover_{$k}.txt vod v(xdut.xdcoc.vi)
  destroy all
end
.endc
.end
