* stage_vcforce: how much the chain gain moves when each stage's VC is forced 50 mV off its
* closed-loop value (r = M*I_NUM/I_DEN must not move: the scaler multiplies I_NUM and I_DEN alike).
* vga_gs1 -> vga_gs2 with their vga_cmfb; at each of r_min, centre, r_max the closed-loop VC of each
* stage is found, then both VC pins are forced (1 ohm from an ideal source; the vga_cmfb output is
* then overridden) at VC-50 mV, VC and VC+50 mV, and the 1 MHz gains, output CMs and the
* stages' r (pair current / load current) are printed.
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
* forcing: rf = 1 Tohm (open) or 1 ohm (forced)
rfc1 VC1 VF1 1e12
vfc1 VF1 0 1.2
rfc2 VC2 VF2 1e12
vfc2 VF2 0 1.2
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
  let vc1op = v(vc1)
  let vc2op = v(vc2)
  echo "=== case $c (0 r_min, 1 centre, 2 r_max): closed-loop VC1, VC2"
  print vc1op vc2op
  set vc1s = $&vc1op
  set vc2s = $&vc2op
  alter rfc1 = 1
  alter rfc2 = 1
  foreach dv -0.05 0 0.05
    alter vfc1 dc = $vc1s + $dv
    alter vfc2 dc = $vc2s + $dv
    op
    let r1 = 10*@m.xg1.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id]/(2*@m.xg1.xml1_1.msky130_fd_pr__nfet_01v8[id])
    let r2 = 10*@m.xg2.xm2_1.msky130_fd_pr__nfet_01v8_lvt[id]/(2*@m.xg2.xml1_1.msky130_fd_pr__nfet_01v8[id])
    echo "--- VC offset $dv V"
    print v(vc1) v(vc2) v(o1p) v(o2p) r1 r2
    ac lin 1 1e6 1e6
    let g1 = db((v(o1p)-v(o1n))/(v(inp)-v(inn)))
    let gc = db(v(o2p)-v(o2n))
    print g1 gc
  end
  alter rfc1 = 1e12
  alter rfc2 = 1e12
end
.endc
.end
