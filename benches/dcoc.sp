* dcoc: DC-offset canceller from each integrator rail
.include $ROOT/benches/fixture.sp
.param vct=1.5 hi=0
vctl vctrl_src 0 dc {vct}
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
* Tian probe at the integrator: 1 V through the cell's vloop, then 1 A into its driving side VO
ip 0 xdut.xdcoc.vo dc 0 ac 0
* Start each transient with the integrator held at a rail for the operating point, never
* from a lone operating point, where a loop of either sign would sit balanced.
.ic v(xdut.xdcoc.vi)={hi*vdd}
.control
* DC loop gain and crossover at VCTRL 1.5 V, at the operating point
alter v.xdut.xdcoc.vloop acmag = 1
ac dec 10 0.1 10meg
wrdata dcoc_loop_v.txt v(xdut.xdcoc.vo) i(v.xdut.xdcoc.vloop)
destroy all
alter v.xdut.xdcoc.vloop acmag = 0
alter ip acmag = 1
ac dec 10 0.1 10meg
wrdata dcoc_loop_i.txt v(xdut.xdcoc.vo) i(v.xdut.xdcoc.vloop)
destroy all
alter ip acmag = 0
* output from each integrator rail at both VCTRL ends
save voutp voutn xdut.xdcoc.vi
foreach vset 1.5 0.3
  foreach rail 0 1
    alterparam vct = $vset
    alterparam hi = $rail
    reset
    if $vset = 1.5
      tran 0.5u 400u
    else
      tran 4u 3m
    end
    let vod = v(voutp) - v(voutn)
    wrdata dcoc_{$vset}_{$rail}.txt vod v(xdut.xdcoc.vi)
    destroy all
  end
end
.endc
.end
