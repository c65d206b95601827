* noise: input-referred noise at maximum gain
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
* noiseless source resistors, 200 ohm a side
rsp vinp_src vinp 200 noisy=0
rsn vinn_src vinn 200 noisy=0
* Refer the output noise to the differential gain of the .ac run, not to one source, which
* would count half of it.  Leave KLU off, because it breaks .noise.
.control
ac dec 20 100k 10meg
let gmag = mag(v(voutp) - v(voutn))
let g1mag = mag(v(xdut.o1p) - v(xdut.o1n))
wrdata noise_gain.txt gmag g1mag
noise v(voutp, voutn) vip dec 20 100k 10meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
* stage 1 alone, loaded by stage 2
noise v(xdut.o1p, xdut.o1n) vip dec 20 100k 10meg
setplot noise3
wrdata noise_out1.txt onoise_spectrum
.endc
.end
