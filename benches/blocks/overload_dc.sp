* overload_dc: whole VGA with a slow ramp of DC differential input, then release
.include $ROOT/benches/fixture.sp
.options reltol=1e-4 vntol=1e-8
.param vct=0.3 vsweep=0.4 tramp=100u trest=140u
vctl vctrl_src 0 dc {vct}
vramp vd 0 pwl(0 0 {tramp} {vsweep} {tramp + 1u} 0 {trest} 0)
vcmi cmi 0 dc 0.9
ep vinp_src cmi vd 0 0.5
en vinn_src cmi vd 0 -0.5
rsp vinp_src vinp 200
rsn vinn_src vinn 200

.control
save vinp vinn voutp voutn xdut.o1p xdut.o1n xdut.vc1 xdut.vc2 xdut.inum1 xdut.inum2
echo "overload_dc: ramp to 0.4 V differential over 100 us, back to 0 V at 101 us"
tran 20n 140u 0 20n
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
wrdata dc_ramp.txt vid vod vocm vo1d vo1cm vc1 vc2 vinum1 vinum2
.endc
.end
