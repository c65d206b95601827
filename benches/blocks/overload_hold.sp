* overload_hold: whole VGA held at DC differential inputs around the clip level
.include $ROOT/benches/fixture.sp
.options reltol=1e-4 vntol=1e-8
.param vct=0.3
vctl vctrl_src 0 dc {vct}
vstep vd 0 pwl(0 0 1u 0 2u 0.1)
vcmi cmi 0 dc 0.9
ep vinp_src cmi vd 0 0.5
en vinn_src cmi vd 0 -0.5
rsp vinp_src vinp 200
rsn vinn_src vinn 200

.control
save vinp vinn voutp voutn xdut.o1p xdut.o1n xdut.vc1 xdut.vc2 xdut.inum1 xdut.inum2
echo "level" > hold_runs.txt

* step from rest to each level at 1 us and hold it for 50 us
foreach level 0.01 0.02 0.04 0.06 0.08 0.1 0.12 0.15 0.2 0.3
  alter @vstep[pwl] = [ 0 0 1u 0 2u $level ]
  echo "overload_hold: $level V differential"
  tran 20n 52u 0 20n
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
  wrdata hold_{$level}.txt vid vod vocm vo1d vo1cm vc1 vc2 vinum1 vinum2
  echo "$level" >> hold_runs.txt
  destroy all
end
.endc
.end
