* dcoc: DC-offset canceller from each integrator rail
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
.param vct=1.5 hi=0 vos=0
vctl vctrl_src 0 dc {vct}
* vos: a differential input offset that the bench applies, for the DC loop gain
vip vinp_src 0 dc {0.9 + vos / 2} ac 0.5
vin vinn_src 0 dc {0.9 - vos / 2} ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
* Start each transient with the integrator held at a rail for the operating point, never
* from a lone operating point, where a loop of either sign would sit balanced.
.ic v(xdut.xdcoc.vi)={hi*vdd}
.control
* passband gain at VCTRL 1.5 V, for the DC loop gain
ac lin 1 1meg 1meg
wrdata dcoc_gain.txt v(voutp) - v(voutn)
destroy all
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
* the start from VSS at VCTRL 1.5 V again, with 1 mV at the input
alterparam vct = 1.5
alterparam hi = 0
alterparam vos = 1m
reset
tran 0.5u 400u
let vod = v(voutp) - v(voutn)
wrdata dcoc_vos.txt vod v(xdut.xdcoc.vi)
.endc
.end
