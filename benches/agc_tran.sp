* agc_tran: the whole VGA on transistors in the AGC loop, every step of the schedule
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/agc_loop.sp
.options reltol=1e-4 vntol=1e-8

* tone source and loop, default schedule
xsource vinp_src vinn_src vdd vss agc_source
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xloop voutp voutn vctrl_src vdd vss agc_loop

* start settled for a0 at tt
* VCTRL 1.172 V gives about 40.9 dB at tt, and the detector starts at the target's mean
* (20 mV times 2/pi), so the loop only trims before the step at t1 = 40 us.
.ic v(xloop.vint)=1.172 v(xloop.det)=12.732m

* run from a0 through the +20, -20 and +30 dB steps, 100 us after t3
.control
save voutp voutn vctrl xloop.det
tran 10n 340u 0 10n
let vo = v(voutp) - v(voutn)
set wr_singlescale
wrdata agc_tran.txt vo v(vctrl) v(xloop.det)
.endc
.end
