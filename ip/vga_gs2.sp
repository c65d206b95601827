* vga_gs2: second gain stage
.subckt vga_gs2 INP INN OUTP OUTN INUM IDEN ILREF VC VCM VREF VDD VSS

* input pair
* gm/ID 20 at 112 uA a side (r_max); L = 0.5 keeps Cgg near 0.26 pF on gs1's outputs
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
* cascodes, same size as the pair
* no Miller load on gs1's outputs, higher r_o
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

* tail, 20 MDT units
* Build every ratioed device from identical unit instances: the kit shifts Vth with total W
* (delvto 0.035*7/w at the ss and ff corners), so devices of other widths mis-ratio there.
* 224 uA at r_max, gm/ID 17.8, Vdsat 0.09 V; unit W*L 69 um^2 for the tail-to-replica match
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

* diode loads, own p-wells
* gm/ID 20 at 8 uA, gm_L 160 uS
xml1_1 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
xml1_2 VDD VDD OUTP OUTP sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
xml2_1 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
xml2_2 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=9.05 l=1 nf=1 ad=2.624 as=2.624 pd=18.68 ps=18.68
* Leave each load's p-well junction to the extraction, as in vga_gs1, and never instantiate
* the kit diode pw2dn, whose series resistance lands the operating point anywhere.
* load junction, p-well about 11 x 5.5 um
* kit diode (same junction): xdl1 OUTP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60.3 perim=33.0
* kit diode (same junction): xdl2 OUTN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=60.3 perim=33.0

* injection, 5 units a side
* 104 uA at r_max, Vdsat 0.22 V; L = 6 for gds against the X diode's larger Vsd, and for matching
* Keep L at 6, not 8 as in vga_gs1: the X diode's larger Vsg at L = 8 starves the replica cascodes.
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
* X diode, 4 units: mirror N/2 = 1.25
xmx_1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmx_2 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmx_3 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76
xmx_4 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56.8 l=6 nf=2 ad=8.236 as=16.472 pd=57.38 ps=114.76

* replica pair and cascodes, 4 units a side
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
* replica tail, 8 MDT units: N = 2.5
xmtr_1 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_2 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_3 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_4 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_5 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_6 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_7 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmtr_8 TR DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
* tail diode, 2 units
xmdt_1 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmdt_2 DT DT VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=3 nf=1 ad=6.67 as=6.67 pd=46.58 ps=46.58

* scaler steering pairs
* 1.8 uA in 100 um: gm/ID 26, IC < 0.02
xmsn1 PN VC INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsn2 VDD VREF INUM VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd1 PD VC IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
xmsd2 VDD VREF IDEN VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
* scaler diodes, 1 unit each
xmpn PN PN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
xmpd PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.3 l=2 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
* MPNO, 28 units into MDT: tail 280 s I_NUM, K = 35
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
* MPNO cascode, gate on VSS as in vga_gs1
xmpnc DT VSS PNC VDD sky130_fd_pr__pfet_01v8_lvt w=137.6 l=2 nf=16 ad=19.952 as=22.446 pd=142.24 ps=160.02
* MPDO, 28 units into X, no cascode as in vga_gs1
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

* CM reference
* replica load at the loads' density: 4 uA less about 0.3 uA taken by the divider
xmlr VDD VDD VREF VREF sky130_fd_pr__nfet_01v8 w=8.4 l=1 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
* kit diode (same junction): xdlr VREF VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=31.0 perim=23.0
* poly link, 6 mV at 4 uA
xrl VREF ILREF VSS sky130_fd_pr__res_high_po w=0.35 l=1.2
* cascode bias, VCAS = VDD - Vgs(MLR)/2
xrc1 VDD VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrc2 VCAS VREF VSS sky130_fd_pr__res_high_po w=0.35 l=1000
* VCAS decoupling, 1 pF: holds VCAS against the cascode sources' CM swing
xccas VCAS VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* CM sense
* 500 kohm a side: 2 uS on a 160 uS output
xrcp OUTP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=500
xrcn OUTN VCM VSS sky130_fd_pr__res_high_po w=0.35 l=500
.ends vga_gs2
