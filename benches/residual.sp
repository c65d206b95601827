* residual: output offset at maximum gain after a start from the integrator's low rail
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
* the integrator held at VSS for the operating point, then released
.ic v(xdut.xdcoc.vi)=0
.control
save voutp voutn
tran 0.5u 300u
let vod = v(voutp) - v(voutn)
wrdata residual.txt vod
.endc
.end
