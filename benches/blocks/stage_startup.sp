* stage_startup: start-up of vga_gs1 -> vga_gs2 with their vga_cmfb at r_max (INUM/IDEN = 1.8/0.53 uA,
* the worst case for a starved tail), input CM 0.90 V, then 0.80 V (fixed bench source).
* Run 1: supply ramp 0 -> vdd in 10 us, every node from 0 V.  Run 2: the same ramp with both VC nodes
* starting at the top rail and the outputs at 0 V (uic), i.e. the CMFB starting from the wrong end.
* Prints the output CMs, VCs and the time after which both output CMs stay within 10 mV of their
* final values.  (The bench currents are ideal and present from t = 0: the bias block's own start-up
* is not part of this bench.)
.include $ROOT/ip/vga_gs1.sp
.include $ROOT/ip/vga_gs2.sp
.include $ROOT/ip/vga_cmfb.sp
.param vcmi=0.9 case=2
.ic v(vc1x)={vdd} v(vc1)={vdd} v(vc2x)={vdd} v(vc2)={vdd} v(o1p)=0 v(o1n)=0 v(o2p)=0 v(o2n)=0
* case 0: r_min, 1: centre, 2: r_max (INUM/IDEN bench currents, sunk)
.param inum = {case==0 ? 0.53u : case==1 ? 1u : 1.8u}
.param iden = {case==0 ? 1.8u : case==1 ? 1u : 0.53u}
.param vinj1=0 iinj1=0 vinj2=0 iinj2=0
* one supply ramp for every block and the bench currents (0 to vdd in 10 us, from 1 us)
vdd_b VDD 0 pwl 0 0 1u 0 11u {vdd}
vdd_g1 VDDG1 VDD 0
vdd_g2 VDDG2 VDD 0
vdd_c1 VDDC1 VDD 0
vdd_c2 VDDC2 VDD 0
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
foreach cm 0.9 0.8
alterparam vcmi = $cm
reset
foreach run 1 2
  if $run = 2
    tran 0.05u 150u 0 0.05u uic
  else
    tran 0.05u 150u
  end
  let cm1 = (v(o1p)+v(o1n))/2
  let cm2 = (v(o2p)+v(o2n))/2
  meas tran cm1_end find cm1 at=149u
  meas tran cm2_end find cm2 at=149u
  meas tran vc1_end find v(vc1) at=149u
  meas tran vc2_end find v(vc2) at=149u
  meas tran vref1_end find v(vref1) at=149u
  meas tran vref2_end find v(vref2) at=149u
  let e1 = abs(cm1 - cm1_end)
  let e2 = abs(cm2 - cm2_end)
  meas tran t1_last when e1=0.01 fall=last
  meas tran t2_last when e2=0.01 fall=last
  let settle_us = 1e6*max(t1_last, t2_last) - 1
  echo "=== input CM $cm, run $run: settle time after the ramp starts (us)"
  print settle_us
  wrdata startup_cm{$cm}_run{$run}.txt cm1 cm2 v(vc1) v(vc2)
end
end
.endc
.end
