* characterise a stage: gain, pole, input capacitance, large signal, noise, gain step
.control
unset appendwrite
$POINTS

* small signal at every point: gain, pole and input current
let k = 0
while k < npoints
  alter iinum dc = inum_v[k]
  alter iiden dc = iden_v[k]
  alter vcmi dc = cmin_v[k]
  alter cloadp = cload_v[k]
  alter cloadn = cload_v[k]
  ac dec 20 10k 3g
  let gd = db(mag((v(voutp) - v(voutn)) / (v(vinp) - v(vinn))))
  let cin = imag((v(vinp_src) - v(vinp)) / 200 / v(vinp)) / (2 * pi * real(frequency))
  wrdata ac.txt gd cin
  destroy all
$CORRECTION_AC
  set appendwrite
  let k = k + 1
end
unset appendwrite

* large signal at the low, middle and high points: a slow ramp of the input from 0 V
foreach k $LARGE
  alter iinum dc = inum_v[$k]
  alter iiden dc = iden_v[$k]
  alter vcmi dc = cmin_v[$k]
  alter cloadp = cload_v[$k]
  alter cloadn = cload_v[$k]
  alter @vramp[pwl] = [ 0 0 100u $VSWEEP ]
  tran 50n 100u 0 50n
  let vid = v(vinp) - v(vinn)
  let vod = v(voutp) - v(voutn)
  let vocm = (v(voutp) + v(voutn)) / 2
  wrdata dc.txt vid vod vocm
  set appendwrite
  destroy all
end
unset appendwrite
alter @vramp[pwl] = [ 0 0 1 0 ]

* noise at the highest point
alter iinum dc = inum_v[npoints - 1]
alter iiden dc = iden_v[npoints - 1]
alter vcmi dc = cmin_v[npoints - 1]
alter cloadp = cload_v[npoints - 1]
alter cloadn = cload_v[npoints - 1]
noise v(voutp, voutn) vdif dec 10 1k 10meg
setplot noise1
wrdata noise.txt inoise_spectrum
destroy all

* gain step at several points: the sinks step from point k to k + 1, with 2 mV in
alter vdif dc = 2m
foreach k $STEP_POINTS
  alter iinum dc = inum_v[$k]
  alter iiden dc = iden_v[$k]
  alter vcmi dc = cmin_v[$k]
  alter cloadp = cload_v[$k]
  alter cloadn = cload_v[$k]
  let dnum = stepnum_v[$k]
  let dden = stepden_v[$k]
  alter @istn[pwl] = [ 0 0 4u 0 4.01u $&dnum ]
  alter @istd[pwl] = [ 0 0 4u 0 4.01u $&dden ]
  tran 10n 16u 0 10n
  let vod = v(voutp) - v(voutn)
  wrdata step.txt vod
  set appendwrite
  destroy all
end
.endc
