* vga_gs1: first gain stage of the dB-linear VGA (sized for noise and offset).
*
* Gain law: nfet_01v8_lvt pair M1/M2, diode-connected nfet_01v8 loads ML1/ML2 (each in its own
* isolated p-well in deep n-well, bulk = source = output), pfet_01v8_lvt injection MI1/MI2.
* Per side the load carries I_L, the pair r*I_L, the injection (r-1)*I_L: gain = gm_pair/gm_load ~ r.
*   tail      MT  = 2*M*K*s*I_NUM   (M = 4, K = 17.5: MPNO 14x MPN into MDT (2 units), MT 20 units of MDT)
*   replica   MTR = tail/N          (N = 2.5: 8 units, with the replica pair MR1/MR2, 4 units a side, on the same inputs)
*   X diode   MX  = tail/N - 2*K*s*I_DEN/N   (MPDO 14x MPD feeds X; MX 4 units), mirrored N/2 = 1.25x to MI1, MI2 (5 units)
*   so each load carries tail/2 - injection = K*s*I_DEN and r = M*I_NUM/I_DEN.
* A tail-to-injection ratio error e becomes r(1+e)/(1+e*r) in the stage's current ratio, so the replica
* is large (N = 2.5, not 10) and the tail and injection units are sized by area: sigma(e) ~0.56 % (first
* cut ~1.5 %), estimated from the unit mismatch of stage_unitmm.sp at ss_cold.
* K = 17.5 keeps s = I_L/(K*I_DEN) within 0.07..0.80 over I_DEN 0.29..3.4 uA (all corners, VCTRL 0.3..1.5 V),
* so the CMFB output stays off its rails.
* Scaler: INUM and IDEN (current sinks of vga_ctrl) are the common sources of two identical lvt
* steering pairs (gates VC and VREF); the VC side of each carries s*I_NUM, s*I_DEN; the other
* side goes to VDD.  The CMFB (vga_cmfb, VCM in, VC out) sets s so that the output CM equals
* VREF = VDD - Vgs of the replica load MLR fed by ILREF (2 uA, half the load density width).
* Sizes: tools/size_stage.py (gm/ID tables, tt 27 C).  Currents below are at r_max = 14, I_L = 4 uA.
*
* Simulated (ngspice 45, schematic): benches/blocks/stage_*.sp with ideal bench currents (operating point,
* 1 MHz gains, -3 dB bandwidth, CMFB phase margins (Tian) at tt, ss_cold, ff_hot; hand Monte Carlo of the
* chain's gain span, stage_mc.sp, 20 seeds at ss_cold); the whole VGA through `signoff sim` (gain, bw, noise,
* tran, stab, startup at all four corners, power at tt, gain with 40 mismatch samples at ss_cold).
* Drawn by layout/core.py; the estimated wire loads and the load-well junction capacitors of the
* first cut (kit cap_p2ps) are dropped, because the extraction carries both.
*
* Pins: INP INN (input, CM 0.8..0.9 V) OUTP OUTN (output, CM = VREF) INUM IDEN (sinks, ~1 uA)
*       ILREF (2 uA sunk out of the pin) VC (from vga_cmfb) VCM (CM sense, to vga_cmfb)
*       VREF (to vga_cmfb) VDD VSS
.subckt vga_gs1 INP INN OUTP OUTN INUM IDEN ILREF VC VCM VREF VDD VSS

* --- input pair: OUTP follows INP (M2 on INN drives OUTP) ---
* W*L = 1600 um^2 for offset and 1/f; L = 4 for g_o (gds/ID ~0.1); 56 uA/side at r_max: gm/ID 19.4 (IC < 1)
* 10 units of w=40 l=4 nf=2 per side (the replica MR has 4 a side)
xm1_1 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_2 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_3 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_4 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_5 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_6 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_7 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_8 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_9 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm1_10 OUTN INP T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_1 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_2 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_3 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_4 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_5 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_6 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_7 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_8 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_9 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xm2_10 OUTP INN T VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* --- tail: 20 units of MDT; 112 uA at r_max (5.6 uA a unit), gm/ID 17.8, Vdsat 0.09 V (tail node ~0.2 V at ss_cold, CM 0.8 V) ---
* ratioed devices are built from identical unit instances: the kit shifts Vth with total W
* (delvto factor 0.035*7/w at the ss/ff corners), so a 20:8:2 set of different widths mis-ratios there.
* The tail-to-replica ratio error is multiplied by r in the gain (r(1+e)/(1+e*r)): unit W*L = 34.5 um^2
* (2.25x the first cut, same W/L, so the same Vdsat): sigma(dI/I) ~1.2 % a unit at ss_cold (between the L = 2
* and L = 4 units of stage_unitmm.sp at 0.5 uA/um), ~0.50 % for 8 replica units against 20 (first cut: 1.65 % a
* unit, 1.2 % for 2 against 20)
* 20 units of w=11.5 l=3 nf=1
xmt_1 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_2 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_3 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_4 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_5 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_6 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_7 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_8 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_9 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_10 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_11 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_12 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_13 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_14 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_15 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_16 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_17 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_18 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_19 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmt_20 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58

* --- diode loads in isolated p-wells (bulk = source = output): gm/ID 20 at 4 uA, gm_L 80 uS, Vgs 0.59 ---
* L = 2 (first cut: L = 1, w=4.5 a unit): 3.4x the area at the same gm/ID, for the load's Vgs mismatch, which
* appears whole in gs1's output offset and then unbalances gs2's loads (x); in the hand Monte Carlo
* (stage_mc.sp, ss_cold, 20 seeds) the sigma of gs1's output offset at r_max fell from 1.93 to 1.54 mV; the
* whole-VGA bandwidth at ss_hot went from 7.42 to 7.05 MHz (bw bench)
* 2 units of w=7.75 l=2 nf=1 each (MLR is 1 unit)
xml1_1 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
xml1_2 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
xml2_1 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
xml2_2 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
* The p-well to deep n-well junction of each load is left to the extraction, which carries it as Magic's
* overlap capacitance (about a quarter of the kit diode's value below); no layout can produce the kit
* cap_p2ps that stood in for it.  The kit diode stays out too: the pw2dn model's series resistance
* (rs = 900e-12/area, area in um^2) puts a ~4e10 S branch in the matrix, and ngspice 45 then solves the
* operating point with uA-level KCL rounding errors (the output CM and VC land anywhere).
* p-well to deep n-well junction of each load: p-well ~9.75 x 7.5 um (two units + 1 um enclosure)
* kit diode (same junction): xdl1 OUTP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=73.1 perim=34.5
* kit diode (same junction): xdl2 OUTN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=73.1 perim=34.5

* --- injection: (r-1)*I_L = 52 uA at r_max, gm/ID 6.4, Vdsat 0.26 V <= 0.35 (Vsd = Vgs_L); L = 8 for matching: sigma(dI/I)
* 0.41 % a unit at 0.3 uA/um, ss_cold, against 0.86 % at L = 4 (stage_unitmm.sp); X diode 4 units against 5 per
* side: 0.24 % common to both sides (first cut 0.9 %); with the tail, sigma(e) ~0.56 % (first cut ~1.5 %);
* W*L = 1408 um^2 per side
* 5 units of w=35.2 l=8 nf=2 each
xmi1_1 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi1_2 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi1_3 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi1_4 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi1_5 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi2_1 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi2_2 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi2_3 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi2_4 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmi2_5 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
* X diode: 4 units (each injection device is 5 units: ratio N/2 = 1.25)
xmx_1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmx_2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmx_3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmx_4 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56

* --- replica of pair and tail (1/N = 1/2.5): same inputs, same densities, so its tail has the same Vds ---
* replica pair: 4 units a side (the pair has 10)
xmr1_1 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr1_2 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr1_3 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr1_4 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_1 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_2 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_3 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_4 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* replica tail: 8 units of MDT (N = 20/8 = 2.5): a larger replica for the tail-to-injection match
xmtr_1 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_2 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_3 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_4 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_5 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_6 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_7 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_8 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
* tail diode: 2 units, carry 14*s*I_NUM (11.2 uA at r_max); 2 units (not 1) double its gm for the DT pole
xmdt_1 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmdt_2 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58

* --- scaler: two identical steering pairs, deep weak inversion (1.8 uA in 100 um: gm/ID 26, IC < 0.02) ---
xmsn1 PN VC INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsn2 VDD VREF INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd1 PD VC IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd2 VDD VREF IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
* scaler diodes: 1 unit each (w=4.3 l=2, half the first cut's 8.6): with K = 17.5, s*I_NUM and s*I_DEN are
* 0.07..0.8 uA and the 14-unit mirrors below keep the PN and PD poles near the first cut's (1 + 14 half units)
xmpn PN PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpd PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* 14x MPN into MDT (2 units): tail = (20/2)*14*s*I_NUM = 140*s*I_NUM = 2*M*K*s*I_NUM (K = 17.5; M applied to
* the numerator only).  K = 17.5 keeps s = I_L/(K*I_DEN) within 0.07..0.80 over I_DEN 0.29..3.4 uA (all corners)
xmpno_1 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_2 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_3 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_4 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_5 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_6 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_7 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_8 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_9 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_10 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_11 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_12 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_13 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_14 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* cascode of MPNO, gate on the INUM pin (~0.75 V at tt): holds MPNO's Vsd near MPN's (~0.5 V), so the
* mirror ratio does not move with V(DT); 16 half units wide for 14 units of current (MPN's density)
xmpnc DT INUM PNC VDD sky130_fd_pr__pfet_01v8_lvt w=68.8 l=2 nf=8 ad=9.976 as=12.47 pd=71.12 ps=88.9
* 14x MPD into X: 2*K*s*I_DEN/N = 14*s*I_DEN, subtracted from the replica tail at X.  Not cascoded: X rises
* towards VDD - |Vth| at r_min (the X diode then carries little), which leaves a cascode no headroom.
* Same unit count as MPNO, so the PN and PD paths have equal poles
xmpdo_1 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_2 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_3 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_4 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_5 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_6 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_7 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_8 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_9 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_10 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_11 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_12 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_13 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_14 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18

* --- output CM reference: replica load at the loads' density (ILREF = 2 uA, half width) ---
xmlr VDD VDD VREF VREF sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
* kit diode (same junction): xdlr VREF VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=53.6 perim=30.5
* poly link from ILREF to VREF (keeps the two pins separate nets): ~1.4 kohm, 3 mV at 2 uA
xrl VREF ILREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.2

* --- CM sense: 1 Mohm per side (0.35 x 1000 um high_po, ~350 ohm/sq), 1 uS on an 80 uS output ---
xrcp OUTP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrcn OUTN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1000
.ends vga_gs1
