* noise: input-referred noise of the VGA at 1 MHz and maximum gain (VCTRL = 1.5 V), .noise
* The source resistors (200 ohm per side) are NOISELESS (noisy=0): the figure is the
* VGA's own noise.  .noise gives the output noise density of v(voutp, voutn); an .ac run
* with +-0.5 V on the two sides gives the differential gain, and the post script divides.
* (Referring to one source alone would count half the differential gain.)  No KLU.
* The same is done at stage 1's output (o1p, o1n inside the top cell), loaded by stage 2,
* for stage 1's own input-referred noise.
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200 noisy=0
rsn vinn_src vinn 200 noisy=0
.control
ac dec 20 100k 10meg
let gmag = mag(v(voutp) - v(voutn))
let g1mag = mag(v(xdut.o1p) - v(xdut.o1n))
wrdata noise_gain.txt gmag g1mag
noise v(voutp, voutn) vip dec 20 100k 10meg
setplot noise1
wrdata noise_out.txt onoise_spectrum
noise v(xdut.o1p, xdut.o1n) vip dec 20 100k 10meg
setplot noise3
wrdata noise_out1.txt onoise_spectrum
.endc
.end
