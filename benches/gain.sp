* gain: gain at 1 MHz against VCTRL
.include $ROOT/benches/fixture.sp
vctl vctrl_src 0 dc 0.3
* 1 V differential, 200 ohm a side
vip vinp_src 0 dc 0.9 ac 0.5
vin vinn_src 0 dc 0.9 ac 0.5 180
rsp vinp_src vinp 200
rsn vinn_src vinn 200
* KLU solves the same operating points as Sparse 1.3 in less time
.options klu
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
