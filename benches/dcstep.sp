* dcstep: output DC across AGC gain steps with an input offset
.include $ROOT/benches/fixture.sp
* KLU, as in benches/gain.sp
.options klu
* Input offset of 3 sigma: the input-referred offset at maximum gain over the 40 mismatch
* samples at ss_cold had sigma 0.285 mV (open chain, schematic, before the canceller).
.param vos=0.855m vbase=0.3 alo=1m ahi=10u
* VCTRL 0.3 V, stepped to 1.5 V at 30 us and back at 330 us, 100 ns edges
vctl vctrl_src vstep dc {vbase}
vstp vstep 0 pwl 0 0 30u 0 30.1u 1.2 330u 1.2 330.1u 0
* input tone, its amplitude stepped with the gain so that the output stays near 20 mV peak;
* vacp and vacn carry the .ac drive that sets the two amplitudes
vamp amp 0 pwl 0 {alo} 30u {alo} 30.1u {ahi} 330u {ahi} 330.1u {alo}
bip vinp_b 0 v = 0.9 + vos / 2 + 0.5 * v(amp) * sin(2 * pi * 1e6 * time)
bin vinn_b 0 v = 0.9 - vos / 2 - 0.5 * v(amp) * sin(2 * pi * 1e6 * time)
vacp vinp_b vinp_src dc 0 ac 0.5
vacn vinn_b vinn_src dc 0 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
* input amplitude for 20 mV peak out at each end, from the gain at 1 MHz
foreach vset 0.3 1.5
  alterparam vbase = $vset
  reset
  ac lin 1 1meg 1meg
  let a = 0.02 / mag(v(voutp) - v(voutn))
  set amp_{$vset} = "$&a"
  echo "$vset $&a" >> dcstep_amp.txt
  destroy all
end
alterparam vbase = 0.3
alterparam alo = $amp_0.3
alterparam ahi = $amp_1.5
reset
save voutp voutn
tran 10n 430u 0 10n
let vod = v(voutp) - v(voutn)
wrdata dcstep.txt vod
.endc
.end
