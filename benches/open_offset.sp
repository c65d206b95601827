* open_offset: the open chain's output offset at maximum gain, for contrast with the canceller
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 1.5
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
* the integrator held at the driver's reference: the correction stays at its balance, so
* the chain runs open; with no loop closed, an operating point is the settled state
vhold xdut.xdcoc.vi xdut.xdcoc.dr dc 0
.control
op
let vod = v(voutp) - v(voutn)
echo "vod" > open_offset.txt
echo "$&vod" >> open_offset.txt
.endc
.end
