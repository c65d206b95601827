* model bench: the AGC loop around the model, every step of the tone schedule
$DUT
$FIXTURE
.include $ROOT/benches/agc_loop.sp
xsource vinp_src vinn_src vdd vss agc_source
rsp vinp_src vinp 200
rsn vinn_src vinn 200
xloop voutp voutn vctrl_src vdd vss agc_loop

* start near the control voltage that the model's own sweep gives for a0
.ic v(xloop.vint)=$VCTRL_START v(xloop.det)=12.732m

.control
$PRELUDE
save voutp voutn vctrl
tran 10n 340u 0 10n
let vo = v(voutp) - v(voutn)
set wr_singlescale
wrdata agc_model.txt vo v(vctrl)
.endc
.end
