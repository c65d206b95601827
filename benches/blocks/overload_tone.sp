* overload_tone: whole VGA with a large 1 MHz tone
.include $ROOT/benches/fixture.sp
.options reltol=1e-4 vntol=1e-8
.param vct=0.3
vctl vctrl_src 0 dc {vct}
vip vinp_src 0 dc 0.9 sin(0.9 0 1meg)
vin vinn_src 0 dc 0.9 sin(0.9 0 1meg)
rsp vinp_src vinp 200
rsn vinn_src vinn 200

.control
save vinp vinn voutp voutn xdut.o1p xdut.o1n xdut.vc1 xdut.vc2 xdut.inum1 xdut.inum2
echo "amp" > tone_runs.txt

* run each peak differential level for 60 us, from rest
foreach amp 0.05 0.1 0.2 0.4
  let half = $amp / 2
  alter @vip[sin] = [ 0.9 $&half 1meg ]
  alter @vin[sin] = [ 0.9 -$&half 1meg ]
  echo "overload_tone: $amp V peak differential"
  tran 10n 60u 0 10n
  let vid = v(vinp) - v(vinn)
  let vod = v(voutp) - v(voutn)
  let vocm = (v(voutp) + v(voutn)) / 2
  let vo1d = v(xdut.o1p) - v(xdut.o1n)
  let vo1cm = (v(xdut.o1p) + v(xdut.o1n)) / 2
  let vc1 = v(xdut.vc1)
  let vc2 = v(xdut.vc2)
  let vinum1 = v(xdut.inum1)
  let vinum2 = v(xdut.inum2)
  linearize vid vod vocm vo1d vo1cm vc1 vc2 vinum1 vinum2
  wrdata tone_{$amp}.txt vid vod vocm vo1d vo1cm vc1 vc2 vinum1 vinum2
  echo "$amp" >> tone_runs.txt
  destroy all
end
.endc
.end
