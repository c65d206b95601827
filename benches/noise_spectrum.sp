* noise_spectrum: input-referred noise spectrum and device shares
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
* noiseless source resistors, 200 ohm a side
rsp vinp_src vinp 200 noisy=0
rsn vinn_src vinn 200 noisy=0
* Refer the output noise to the differential gain of the .ac runs.  Leave KLU off, because
* it breaks .noise.
.control
* spectrum at maximum gain
ac dec 10 1k 10meg
let gmag = mag(v(voutp) - v(voutn))
wrdata nspec_gain.txt gmag
noise v(voutp, voutn) vip dec 10 1k 10meg
setplot noise1
wrdata nspec_out.txt onoise_spectrum

* every noise source at 10 kHz and 1 MHz
* A one-point run with a summary at each point keeps one vector per source and makes no
* integrated-noise plot, so its density plot stays the current one.
noise v(voutp, voutn) vip lin 1 10k 10k 1
print all > nparts_10k.txt
noise v(voutp, voutn) vip lin 1 1meg 1meg 1
print all > nparts_1meg.txt

* middle gain at 1 MHz
alter vctl dc = 0.9
ac lin 1 1meg 1meg
let gmag = mag(v(voutp) - v(voutn))
wrdata ngain_0.9.txt gmag
noise v(voutp, voutn) vip lin 1 1meg 1meg
wrdata nout_0.9.txt onoise_spectrum

* minimum gain at 1 MHz
alter vctl dc = 0.3
ac lin 1 1meg 1meg
let gmag = mag(v(voutp) - v(voutn))
wrdata ngain_0.3.txt gmag
noise v(voutp, voutn) vip lin 1 1meg 1meg
wrdata nout_0.3.txt onoise_spectrum
.endc
.end
