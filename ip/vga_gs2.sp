* vga_gs2: second gain stage of the dB-linear VGA (sized for the 2 pF load on each output).
*
* Same gain law and scaler as vga_gs1 (see there), with I_L = 8 uA per side and K = 35:
*   tail  MT  = 2*M*K*s*I_NUM = 280*s*I_NUM  (MPNO 28x MPN into MDT (2 units), MT 20 units of MDT)
*   MTR = tail/N (N = 2.5, 8 units), X diode = tail/N - 2*K*s*I_DEN/N (MPDO 28x MPD; MX 4 units), mirrored
*   N/2 = 1.25x (MI 5 units a side).
* lvt cascodes MC1/MC2 on the pair remove the Miller capacitance from gs1's outputs and raise
* r_o; the replica pair has replica cascodes, so main and replica pair drains sit alike.
* Cascode gate VCAS = VDD - Vgs(MLR)/2: a 1:1 high_po divider across the replica load, so VCAS
* sits half a load Vgs above the input CM (= gs1 output CM = VDD - Vgs of a load) at every corner.
* Currents below are at r_max = 14, I_L = 8 uA.
*
* Simulated (ngspice 45, schematic): as listed in vga_gs1.
* Drawn by layout/core.py; the estimated wire loads and the load-well junction capacitors of the
* first cut (kit cap_p2ps) are dropped, because the extraction carries both.
*
* Pins: INP INN (from gs1 OUTP OUTN) OUTP OUTN (2 pF each) INUM IDEN (sinks, ~1 uA)
*       ILREF (4 uA sunk out of the pin) VC VCM VREF VDD VSS
.subckt vga_gs2 INP INN OUTP OUTN INUM IDEN ILREF VC VCM VREF VDD VSS

* --- input pair: 112 uA/side at r_max, gm/ID 20 (IC ~1); L = 0.5 keeps Cgg ~0.26 pF on gs1 outputs ---
* 10 units of w=11.4 l=0.5 nf=1 per device (the replica MR, MRC have 4 each)
xm1_1 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_2 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_3 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_4 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_5 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_6 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_7 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_8 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_9 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm1_10 D1 INP T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_1 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_2 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_3 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_4 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_5 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_6 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_7 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_8 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_9 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xm2_10 D2 INN T VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
* cascodes, same size as the pair: gm/ID 20
xmc1_1 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_2 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_3 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_4 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_5 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_6 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_7 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_8 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_9 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc1_10 OUTN VCAS D1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_1 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_2 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_3 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_4 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_5 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_6 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_7 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_8 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_9 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmc2_10 OUTP VCAS D2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38

* --- tail: 20 units of MDT; 224 uA at r_max (11.2 uA a unit), gm/ID 17.8, Vdsat 0.09 V ---
* ratioed devices are built from identical unit instances: the kit shifts Vth with total W
* (delvto factor 0.035*7/w at the ss/ff corners), so a 20:8:2 set of different widths mis-ratios there.
* Unit W*L = 69 um^2 (2.25x the first cut, same W/L): sigma(dI/I) ~0.85 % a unit at ss_cold, ~0.36 % for the
* 8 replica units against 20 (stage_unitmm.sp scaled by area); with the injection, sigma(e) ~0.47 % (first
* cut ~1.1 %)
* 20 units of w=23 l=3 nf=1
xmt_1 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_2 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_3 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_4 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_5 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_6 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_7 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_8 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_9 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_10 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_11 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_12 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_13 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_14 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_15 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_16 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_17 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_18 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_19 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmt_20 T DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58

* --- diode loads in isolated p-wells (bulk = source = output): gm/ID 20 at 8 uA, gm_L 160 uS ---
* 2 units of w=9.05 nf=1 each
xml1_1 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
xml1_2 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
xml2_1 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
xml2_2 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
* The p-well to deep n-well junction of each load is left to the extraction, which carries it as Magic's
* overlap capacitance (about a quarter of the kit diode's value below); no layout can produce the kit
* cap_p2ps that stood in for it.  The kit diode stays out too: the pw2dn model's series resistance
* (rs = 900e-12/area, area in um^2) puts a ~4e10 S branch in the matrix, and ngspice 45 then solves the
* operating point with uA-level KCL rounding errors (the output CM and VC land anywhere).
* p-well to deep n-well junction of each load: p-well ~11 x 5.5 um (device + 1 um enclosure)
* kit diode (same junction): xdl1 OUTP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60.3 perim=33.0
* kit diode (same junction): xdl2 OUTN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60.3 perim=33.0

* --- injection: (r-1)*I_L = 104 uA at r_max, gm/ID 7.6, Vdsat 0.22 V <= 0.35; L = 6 (gds/ID small): the X diode's
* Vsd (0.94 V at ss_cold, r_max) differs from the injection's (= Vgs_L, 0.67 V); and for matching, ~0.5 % a
* unit at ss_cold, 0.3 % common to both sides with the 4-unit X diode.  Not L = 8 (as in vga_gs1): there the
* X diode's Vsg (0.96 V at ss_cold) left the replica cascodes MRC1/MRC2 only 30 mV above Vdsat (stage_chain.sp) ---
* 5 units of w=56.8 l=6 nf=2 each
xmi1_1 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi1_2 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi1_3 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi1_4 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi1_5 OUTP X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi2_1 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi2_2 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi2_3 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi2_4 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmi2_5 OUTN X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
* X diode: 4 units (each injection device is 5 units: ratio N/2 = 1.25)
xmx_1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmx_2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmx_3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmx_4 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76

* --- replica of pair, cascodes and tail (1/N = 1/2.5) ---
* replica pair and cascodes: 4 units a side (the pair has 10)
xmr1_1 RD1 INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr1_2 RD1 INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr1_3 RD1 INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr1_4 RD1 INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr2_1 RD2 INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr2_2 RD2 INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr2_3 RD2 INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmr2_4 RD2 INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc1_1 X VCAS RD1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc1_2 X VCAS RD1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc1_3 X VCAS RD1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc1_4 X VCAS RD1 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc2_1 X VCAS RD2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc2_2 X VCAS RD2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc2_3 X VCAS RD2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
xmrc2_4 X VCAS RD2 VSS sky130_fd_pr__nfet_01v8_lvt w=11.4 l=0.5 nf=1 ad=3.306 as=3.306 pd=23.38 ps=23.38
* replica tail: 8 units of MDT (N = 2.5)
xmtr_1 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_2 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_3 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_4 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_5 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_6 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_7 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_8 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
* tail diode: 2 units, carry 28*s*I_NUM (22.4 uA at r_max)
xmdt_1 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmdt_2 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58

* --- scaler: as in vga_gs1 (1.8 uA in 100 um: gm/ID 26, IC < 0.02) ---
xmsn1 PN VC INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsn2 VDD VREF INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd1 PD VC IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd2 VDD VREF IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
* scaler diodes: 1 unit each (w=4.3 l=2), as in vga_gs1
xmpn PN PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpd PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* 28x MPN into MDT (2 units): tail = (20/2)*28*s*I_NUM = 280*s*I_NUM = 2*M*K*s*I_NUM (K = 35: s = I_L/(K*I_DEN)
* within 0.07..0.80 over I_DEN 0.29..3.4 uA)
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
xmpno_15 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_16 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_17 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_18 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_19 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_20 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_21 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_22 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_23 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_24 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_25 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_26 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_27 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpno_28 PNC PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* cascode of MPNO, gate on the INUM pin: holds MPNO's Vsd near MPN's; 32 half units wide for 28 of current
xmpnc DT INUM PNC VDD sky130_fd_pr__pfet_01v8_lvt w=137.6 l=2 nf=16 ad=19.952 as=22.446 pd=142.24 ps=160.02
* 28x MPD into X: 2*K*s*I_DEN/N = 28*s*I_DEN (not cascoded: X nears VDD - |Vth| at r_min); equal to MPNO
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
xmpdo_15 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_16 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_17 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_18 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_19 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_20 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_21 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_22 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_23 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_24 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_25 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_26 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_27 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpdo_28 X PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18

* --- output CM reference: replica load (ILREF = 4 uA less ~0.3 uA taken by the divider) ---
xmlr VDD VDD VREF VREF sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
* kit diode (same junction): xdlr VREF VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=31.0 perim=23.0
* poly link from ILREF to VREF: ~1.4 kohm, 6 mV at 4 uA
xrl VREF ILREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.2
* cascode bias: VCAS = VDD - Vgs(MLR)/2, two 1 Mohm high_po arms (0.35 x 1000 um)
xrc1 VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrc2 VCAS VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* VCAS decoupling to VDD, 1 pF (22 x 22 um MIM): holds VCAS against the cascode sources' CM swing
xccas VCAS VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* --- CM sense: 500 kohm per side, 2 uS on a 160 uS output ---
xrcp OUTP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrcn OUTN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=500
.ends vga_gs2
