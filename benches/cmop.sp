* cmop: static error of the CMFB loops
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 0.3
vip vinp_src 0 dc 0.9
vin vinn_src 0 dc 0.9
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
* VCM less VREF of each loop at both VCTRL ends
foreach vset 0.3 1.5
  alter vctl dc = $vset
  op
  let cm1 = v(xdut.vcm1) - v(xdut.vref1)
  let cm2 = v(xdut.vcm2) - v(xdut.vref2)
  wrdata cmop_{$vset}.txt cm1 cm2
  destroy all
end
.endc
.end
