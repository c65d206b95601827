* stage_chain: vga_gs1 -> vga_gs2 with their vga_cmfb amplifiers, ideal bench currents.
* Inputs from 200 ohm per side (noiseless) at CM {vcmi}; 2 pF from each gs2 output to VSS.
* For each of r_min (INUM/IDEN = 0.53/1.8 uA), centre (1/1 uA), r_max (1.8/0.53 uA) it prints:
*   operating point (CMs, VC, VCAS), supply current of each block, Vds and Vdsat of every device,
*   g_o/gm_L of each stage, gains of gs1, gs2 and the chain at 1 MHz, CMFB phase margins
*   (Tian probe at VC: Vprobe from the vga_cmfb output x to the stage's VC pin y, Iprobe into x);
* and the -3 dB bandwidth of the chain.  Input CM 0.90 V, then 0.80 V.  Noise: stage_noise.sp;
* forced VC: stage_vcforce.sp.
* The supply of each block comes from its own source (vdd_g1, vdd_g2, vdd_c1, vdd_c2); the bench
* currents come from vdd_b.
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
set wr_singlescale
set wr_vecnames
foreach cm 0.9 0.8
foreach c 0 1 2
  alterparam vcmi = $cm
  alterparam case = $c
  alterparam vinj1 = 0
  alterparam iinj1 = 0
  alterparam vinj2 = 0
  alterparam iinj2 = 0
  reset
  echo "=== case $c (0 r_min, 1 centre, 2 r_max), input CM $cm"
  op
  print v(inp) i(inum1) i(iden1) v(o1p) v(o1n) v(vref1) v(vc1) v(o2p) v(o2n) v(vref2) v(vc2) v(xg2.vcas)
  print v(inum1) v(iden1) v(inum2) v(iden2)
  let idd_gs1 = -i(vdd_g1)
  let idd_gs2 = -i(vdd_g2)
  let idd_cmfb1 = -i(vdd_c1)
  let idd_cmfb2 = -i(vdd_c2)
  print idd_gs1 idd_gs2 idd_cmfb1 idd_cmfb2
  * output conductance over load conductance, per side (units: pair 10, injection 5, load 2) (CM sense: 1 uS per side in gs1, 2 uS in gs2)
  let go1 = 10*@m.xg1.xm2_1.msky130_fd_pr__nfet_01v8_lvt[gds] + 5*@m.xg1.xmi1_1.msky130_fd_pr__pfet_01v8_lvt[gds] + 1e-6
  let gl1 = 2*(@m.xg1.xml1_1.msky130_fd_pr__nfet_01v8[gm] + @m.xg1.xml1_1.msky130_fd_pr__nfet_01v8[gds])
  let gdc = 10*@m.xg2.xmc2_1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gmc = 10*(@m.xg2.xmc2_1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xg2.xmc2_1.msky130_fd_pr__nfet_01v8_lvt[gmbs])
  let gdp = 10*@m.xg2.xm2_1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let go2 = gdc*gdp/(gmc + gdc + gdp) + 5*@m.xg2.xmi1_1.msky130_fd_pr__pfet_01v8_lvt[gds] + 2e-6
  let gl2 = 2*(@m.xg2.xml1_1.msky130_fd_pr__nfet_01v8[gm] + @m.xg2.xml1_1.msky130_fd_pr__nfet_01v8[gds])
  let go_gl1 = go1/gl1
  let go_gl2 = go2/gl2
  print gl1 go_gl1 gl2 go_gl2
  echo "--- Vds and Vdsat of every device (case $c, CM $cm)"
  show m : vds vdsat id
  ac dec 20 1e3 1e9
  let g1 = db((v(o1p)-v(o1n))/(v(inp)-v(inn)))
  let g2 = db((v(o2p)-v(o2n))/(v(o1p)-v(o1n)))
  let gc = db(v(o2p)-v(o2n))
  meas ac gain1_db find g1 at=1e6
  meas ac gain2_db find g2 at=1e6
  meas ac chain_db find gc at=1e6
  let gc3 = gc[0] - 3
  meas ac f3db when gc=gc3 fall=1
  wrdata gain_cm{$cm}_case{$c}.txt gc
  * Tian probes: voltage then current injection, stage 1 then stage 2
  alterparam vinj1 = 1
  reset
  ac dec 20 1e2 1e8
  set p1 = $curplot
  alterparam vinj1 = 0
  alterparam iinj1 = 1
  reset
  ac dec 20 1e2 1e8
  set p2 = $curplot
  alterparam iinj1 = 0
  alterparam vinj2 = 1
  reset
  ac dec 20 1e2 1e8
  set p3 = $curplot
  alterparam vinj2 = 0
  alterparam iinj2 = 1
  reset
  ac dec 20 1e2 1e8
  let vxv1 = {$p1}.v(vc1x)
  let ixv1 = {$p1}.i(vpr1)
  let vxi1 = {$p2}.v(vc1x)
  let ixi1 = {$p2}.i(vpr1)
  let vxv2 = {$p3}.v(vc2x)
  let ixv2 = {$p3}.i(vpr2)
  let vxi2 = v(vc2x)
  let ixi2 = i(vpr2)
  let t1 = -1/(1 - 1/(2*(ixv1*vxi1 - vxv1*ixi1) + vxv1 + ixi1))
  let t2 = -1/(1 - 1/(2*(ixv2*vxi2 - vxv2*ixi2) + vxv2 + ixi2))
  let t1db = db(t1)
  let t2db = db(t2)
  let t1ph = 180/pi*cph(t1)
  let t2ph = 180/pi*cph(t2)
  let t1dc_db = t1db[0]
  let t2dc_db = t2db[0]
  print t1dc_db t2dc_db
  meas ac fc1 when t1db=0 fall=1
  meas ac ph1 find t1ph when t1db=0 fall=1
  meas ac fc2 when t2db=0 fall=1
  meas ac ph2 find t2ph when t2db=0 fall=1
  let pm1 = 180 + ph1
  let pm2 = 180 + ph2
  print pm1 pm2
  wrdata tian_cm{$cm}_case{$c}.txt vxv1 ixv1 vxi1 ixi1 vxv2 ixv2 vxi2 ixi2
end
end
.endc
.end
