* stage_ring: small-step response of the CM loops of vga_gs1 -> vga_gs2 (with their vga_cmfb), ideal bench
* currents INUM/IDEN = {inum}/{iden} (default: the generator's currents at ff_hot, VCTRL = 0.3 V, from the ctrl
* bench: 0.45/1.22 uA).  From the operating point, the input CM steps by 10 mV at 5 us; 100 us.  Prints the
* peak-to-peak of each output CM over the last 20 us (a stable loop rings down to ~0).
.include $ROOT/ip/vga_gs1.sp
.include $ROOT/ip/vga_gs2.sp
.include $ROOT/ip/vga_cmfb.sp
.param vcmi=0.8 case=2
.param inum = 0.45u
.param iden = 1.22u
.param vinj1=0 iinj1=0 vinj2=0 iinj2=0
vdd_b VDD 0 {vdd}
vdd_g1 VDDG1 0 {vdd}
vdd_g2 VDDG2 0 {vdd}
vdd_c1 VDDC1 0 {vdd}
vdd_c2 VDDC2 0 {vdd}
vcm CMI 0 pwl 0 {vcmi} 5u {vcmi} 5.1u {vcmi+0.01}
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
xc2 VCM2 VREF2 VC2X IB2 VDDC2 0 vga_cmfb
* Tian probes (zero volts, zero amps at DC)
vpr1 VC1X VC1 dc 0 ac {vinj1}
ipr1 0 VC1X dc 0 ac {iinj1}
vpr2 VC2X VC2 dc 0 ac {vinj2}
ipr2 0 VC2X dc 0 ac {iinj2}
cl1 O2P 0 2p
cl2 O2N 0 2p
.control
set wr_singlescale
set wr_vecnames
tran 20n 100u
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
meas tran cm1_max max cm1 from=80u to=100u
meas tran cm1_min min cm1 from=80u to=100u
meas tran cm2_max max cm2 from=80u to=100u
meas tran cm2_min min cm2 from=80u to=100u
let cm1_pp_mv = 1000*(cm1_max - cm1_min)
let cm2_pp_mv = 1000*(cm2_max - cm2_min)
print cm1_pp_mv cm2_pp_mv
wrdata ring.txt cm1 cm2 v(vc1) v(vc2)
.endc
.end
