* linearity: output level at 1 % THD
.include $ROOT/benches/fixture.sp
.param vct=1.5 amp=100u
vctl vctrl_src 0 dc {vct}
vip vinp_src 0 dc 0.9 ac 0.5 sin(0.9 {amp/2} 1meg)
vin vinn_src 0 dc 0.9 ac 0.5 180 sin(0.9 {-amp/2} 1meg)
rsp vinp_src vinp 200
rsn vinn_src vinn 200
.control
save voutp voutn
echo "vctrl gain_ac" > lin_ac.txt
echo "vctrl amp" > lin_runs.txt

* list amplitudes per gain, peak differential at the sources
foreach vset 0.3 0.9 1.5
  if $vset = 0.3
    set amps = ( 4m 8m 16m 32m 64m )
  end
  if $vset = 0.9
    set amps = ( 0.25m 0.5m 1m 2m 4m )
  end
  if $vset = 1.5
    set amps = ( 50u 100u 200u 400u 800u )
  end

  * small-signal gain
  alterparam vct = $vset
  alterparam amp = 0
  reset
  ac lin 1 1meg 1meg
  let gac = mag(v(voutp) - v(voutn))
  echo "$vset $&gac" >> lin_ac.txt
  destroy all

  * one settled transient per amplitude: 10 us to settle, 10 whole periods kept
  foreach a $amps
    alterparam vct = $vset
    alterparam amp = $a
    reset
    tran 2n 20u 10u 2n
    let vo = v(voutp) - v(voutn)
    wrdata lin_{$vset}_{$a}.txt vo
    echo "$vset $a" >> lin_runs.txt
    destroy all
  end
end
.endc
.end
