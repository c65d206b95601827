* stage_noise: input-referred noise of vga_gs1 -> vga_gs2 (with their vga_cmfb) at r_max,
* INUM/IDEN = 1.8/0.53 uA, input CM 0.90 V, 200 ohm noiseless source resistors, 2 pF loads.
* Prints the input-referred density at 100 kHz, 1 MHz and 10 MHz, and each block's share of the
* output noise at 1 MHz.
.include $ROOT/ip/vga_gs1.sp
.include $ROOT/ip/vga_gs2.sp
.include $ROOT/ip/vga_cmfb.sp
.param vcmi=0.9 case=2
* case 0: r_min, 1: centre, 2: r_max (INUM/IDEN bench currents, sunk)
.param inum = {case==0 ? 0.53u : case==1 ? 1u : 1.8u}
.param iden = {case==0 ? 1.8u : case==1 ? 1u : 0.53u}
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
xc2 VCM2 VREF2 VC2X IB2 VDDC2 0 vga_cmfb
* Tian probes (zero volts, zero amps at DC)
vpr1 VC1X VC1 dc 0 ac {vinj1}
ipr1 0 VC1X dc 0 ac {iinj1}
vpr2 VC2X VC2 dc 0 ac {vinj2}
ipr2 0 VC2X dc 0 ac {iinj2}
cl1 O2P 0 2p
cl2 O2N 0 2p
.control
noise v(o2p,o2n) vin dec 20 1e4 1e8
setplot noise1
* dec 20 from 10 kHz: points 20, 40, 60 are 100 kHz, 1 MHz, 10 MHz
let vn_100khz_nv = inoise_spectrum[20]*1e9
let vn_1mhz_nv = inoise_spectrum[40]*1e9
let vn_10mhz_nv = inoise_spectrum[60]*1e9
print frequency[40] vn_100khz_nv vn_1mhz_nv vn_10mhz_nv
let gain_1mhz_db = db(onoise_spectrum[40]/inoise_spectrum[40])
print gain_1mhz_db
.endc
.end
