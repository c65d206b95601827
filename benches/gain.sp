* gain: gain at 1 MHz against VCTRL
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 0.3
* 1 V differential, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
* KLU: the same solutions as Sparse 1.3 in less time (one Newton iteration of the gap
* bench's two chains: 0.06 s against 0.29 s); ngspice's .noise does not run with it
.options klu
* Starting guesses (tools/nodesets.py): from scratch each operating point takes dynamic gmin
* stepping, about 1,400 Newton iterations; from these, about 20.  reltol 1e-5 lets Newton
* stop only where gmin stepping ends, so the gains are those without the guesses.
.include $ROOT/benches/nodeset.inc
.options reltol=1e-5
.control
echo "vctrl gain_db" > gain.txt
* 61 points, 20 mV apart
let k = 0
while k < 61
  let vset = 0.3 + 0.02 * k
  alter vctl dc = vset
  ac lin 1 1meg 1meg
  let g = db(mag(v(voutp) - v(voutn)))
  echo "$&vset $&g" >> gain.txt
  destroy all
  let k = k + 1
end
* DC output difference at 1.5 V
op
let vod = v(voutp) - v(voutn)
echo "$&vod" > gain_vod.txt
.endc
.end
