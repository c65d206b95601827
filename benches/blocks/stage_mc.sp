* stage_mc: hand Monte Carlo of the gain law: vga_gs1 -> vga_gs2 with their vga_cmfb, ideal bench currents.
* Run once per mismatch seed (tools/spice.py --mc SEED, kit section *_mm).  For r_min (INUM/IDEN =
* 0.53/1.8 uA), centre (1/1 uA) and r_max (1.8/0.53 uA), input CM 0.80 V, it prints VC1, VC2, the DC output
* offsets of both stages, the X nodes and the 1 MHz gains of gs1 and gs2.  The spread over the seeds of each
* stage's span (gain at r_max - gain at r_min) shows the tail-to-injection match (its error grows with r);
* gs2's span also carries gs1's output offset (it unbalances gs2's loads, design review R5).
.include $ROOT/ip/vga_gs1.sp
.include $ROOT/ip/vga_gs2.sp
.include $ROOT/ip/vga_cmfb.sp
.param vcmi=0.8 case=2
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
foreach c 0 1 2
  alterparam case = $c
  reset
  op
  echo "=== case $c"
  let vos1 = v(o1p)-v(o1n)
  let vos2 = v(o2p)-v(o2n)
  print v(vc1) v(vc2) vos1 vos2 v(xg1.x) v(xg2.x)
  ac dec 10 1e5 1e7
  let g1 = db((v(o1p)-v(o1n))/(v(inp)-v(inn)))
  let g2 = db((v(o2p)-v(o2n))/(v(o1p)-v(o1n)))
  meas ac gain1_db find g1 at=1e6
  meas ac gain2_db find g2 at=1e6
end
.endc
.end
