* vga_gs1: first gain stage
.subckt vga_gs1 INP INN OUTP OUTN CORP CORN INUM IDEN ILREF VC VCM VREF VDD VSS

* input pair
* M2 on INN drives OUTP, so OUTP follows INP.
* W*L 1600 um^2 for offset and 1/f, L = 4 for g_o; gm/ID 19.4, 56 uA a side at r_max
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

* correction pair, half a pair unit a side
* the pair's finger and density: CORP - CORN acts as an input difference / 20 at every r
xmcp OUTN CORP TA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmcn OUTP CORN TA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* correction tail, 1 MDT unit: 1/20 of the pair's tail
xmtc TA DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58

* tail, 20 MDT units
* Build every ratioed device from identical unit instances: the kit shifts Vth with total W
* (delvto 0.035*7/w at the ss and ff corners), so devices of other widths mis-ratio there.
* 112 uA at r_max, gm/ID 17.8, Vdsat 0.09 V; unit W*L 34.5 um^2 for the tail-to-replica match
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

* diode loads, own p-wells
* gm/ID 20 at 4 uA, gm_L 80 uS; L = 2 for the Vgs mismatch that unbalances gs2's loads
xml1_1 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
xml1_2 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
xml2_1 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
xml2_2 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
* Leave each load's p-well junction to the extraction, which carries about a quarter of it
* (`make junction` adds the rest).
* Never instantiate the kit diode pw2dn: its series resistance (900e-12/area) puts a ~4e10 S
* branch in the matrix, and ngspice 45 then lands the output CM and VC anywhere.
* load junction, p-well about 9.75 x 7.5 um
* kit diode (same junction): xdl1 OUTP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=73.1 perim=34.5
* kit diode (same junction): xdl2 OUTN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=73.1 perim=34.5

* injection, 5 units a side
* 52 uA at r_max, Vdsat 0.26 V under Vsd = Vgs_L; L = 8 and W*L 1408 um^2 for matching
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
* X diode, 4 units: mirror N/2 = 1.25
xmx_1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmx_2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmx_3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56
xmx_4 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=35.2 l=8 nf=2 ad=5.104 as=10.208 pd=35.78 ps=71.56

* replica pair, 4 units a side
* same inputs and densities as the pair, so its tail sees the same Vds
xmr1_1 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr1_2 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr1_3 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr1_4 X INP TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_1 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_2 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_3 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmr2_4 X INN TR VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* replica tail, 8 MDT units: N = 2.5
xmtr_1 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_2 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_3 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_4 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_5 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_6 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_7 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtr_8 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
* correction's replica tail: 0.4 unit as two stacks of 5 series MDT units, which count the
* correction tail's CM current in X
xmtcr1_1 TR DT TS1_1 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr1_2 TS1_1 DT TS1_2 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr1_3 TS1_2 DT TS1_3 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr1_4 TS1_3 DT TS1_4 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr1_5 TS1_4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr2_1 TR DT TS2_1 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr2_2 TS2_1 DT TS2_2 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr2_3 TS2_2 DT TS2_3 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr2_4 TS2_3 DT TS2_4 VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmtcr2_5 TS2_4 DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
* tail diode, 2 units: twice the gm for the DT pole
xmdt_1 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmdt_2 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58

* scaler steering pairs
* 1.8 uA in 100 um: gm/ID 26, IC < 0.02
xmsn1 PN VC INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsn2 VDD VREF INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd1 PD VC IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd2 VDD VREF IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
* scaler diodes, 1 unit each: PN and PD poles with the 14-unit mirrors
xmpn PN PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpd PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* MPNO, 14 units into MDT: tail 140 s I_NUM, K = 17.5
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
* MPNO cascode, gate on VSS: a closed switch, MPNO keeps its Vsd whatever VC does
xmpnc DT VSS PNC VDD sky130_fd_pr__pfet_01v8_lvt w=68.8 l=2 nf=8 ad=9.976 as=12.47 pd=71.12 ps=88.9
* MPDO, 14 units into X: 14 s I_DEN, poles equal to MPNO's
* MPDO has no cascode, because X rises towards VDD - |Vth| at r_min and leaves it no headroom.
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

* CM reference
* replica load, 1 unit at 2 uA: the loads' density
xmlr VDD VDD VREF VREF sky130_fd_pr__nfet_01v8 w=7.75 l=2 nf=1 ad=2.248 as=2.248 pd=16.08 ps=16.08
* kit diode (same junction): xdlr VREF VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=53.6 perim=30.5
* poly link, keeps ILREF and VREF separate nets: 3 mV at 2 uA
xrl VREF ILREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.2

* CM sense
* 1 Mohm a side: 1 uS on an 80 uS output
xrcp OUTP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrcn OUTN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1000
.ends vga_gs1
