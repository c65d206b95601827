* stage_vcrail: vga_gs1 -> vga_gs2 with both VC pins held at the top rail (s = 1: all of I_NUM and I_DEN on the
* VC side), ideal bench currents at the generator's ss_cold, VCTRL = 1.5 V values (INUM/IDEN = 2.11/0.727 uA, from
* the ctrl bench), input CM 0.80 V.  The stage must not latch there: prints each tail's Vds and Vdsat (one unit),
* the outputs, X and the load currents' sign of error (V(VCM) - V(VREF): positive means the loads carry too little,
* which drives s down, out of the rail).
.include $ROOT/ip/vga_gs1.sp
.include $ROOT/ip/vga_gs2.sp
.include $ROOT/ip/vga_cmfb.sp
.param vcmi=0.8
.param inum = 2.11u
.param iden = 0.727u
.param vinj1=0 iinj1=0 vinj2=0 iinj2=0
vdd_b VDD 0 {vdd}
vdd_g1 VDDG1 0 {vdd}
vdd_g2 VDDG2 0 {vdd}
vdd_c1 VDDC1 0 {vdd}
vdd_c2 VDDC2 0 {vdd}
vcm CMI 0 {vcmi}
vin VD 0 dc 0 ac 1
ep SP CMI VD 0 0.5
en SN CMI VD 0 -0.5
rsp SP INP 200 noisy=0
rsn SN INN 200 noisy=0
* bench currents: INUM/IDEN and ILREF sunk out of the pins, IB sourced into the pins
inum1 INUM1 0 {inum}
iden1 IDEN1 0 {iden}
inum2 INUM2 0 {inum}
iden2 IDEN2 0 {iden}
ilref1 ILREF1 0 2u
ilref2 ILREF2 0 4u
ib1 VDD IB1 4u
ib2 VDD IB2 4u
* correction pair gates, both at VDD - 0.5 V: the canceller's resting point
vcor COR VDDG1 -0.5
xg1 INP INN O1P O1N COR COR INUM1 IDEN1 ILREF1 VC1 VCM1 VREF1 VDDG1 0 vga_gs1
xg2 O1P O1N O2P O2N INUM2 IDEN2 ILREF2 VC2 VCM2 VREF2 VDDG2 0 vga_gs2
xc1 VCM1 VREF1 VC1X IB1 VDDC1 0 vga_cmfb
vfc1 VC1 0 {vdd}
xc2 VCM2 VREF2 VC2X IB2 VDDC2 0 vga_cmfb
vfc2 VC2 0 {vdd}
* Tian probes (zero volts, zero amps at DC)
ipr1 0 VC1X dc 0 ac {iinj1}
ipr2 0 VC2X dc 0 ac {iinj2}
cl1 O2P 0 2p
cl2 O2N 0 2p
rpr1 VC1X 0 1e9
rpr2 VC2X 0 1e9
.control
op
let err1 = v(vcm1) - v(vref1)
let err2 = v(vcm2) - v(vref2)
let vds_t1 = @m.xg1.xmt_1.msky130_fd_pr__nfet_01v8[vds]
let vdsat_t1 = @m.xg1.xmt_1.msky130_fd_pr__nfet_01v8[vdsat]
let vds_t2 = @m.xg2.xmt_1.msky130_fd_pr__nfet_01v8[vds]
let vdsat_t2 = @m.xg2.xmt_1.msky130_fd_pr__nfet_01v8[vdsat]
let itail1 = 20*@m.xg1.xmt_1.msky130_fd_pr__nfet_01v8[id]
let itail2 = 20*@m.xg2.xmt_1.msky130_fd_pr__nfet_01v8[id]
print v(o1p) v(o1n) v(vref1) err1 v(xg1.x) v(xg1.t) vds_t1 vdsat_t1 itail1
print v(o2p) v(o2n) v(vref2) err2 v(xg2.x) v(xg2.t) vds_t2 vdsat_t2 itail2
.endc
.end
