* vga_dcoc: DC-offset canceller
.subckt vga_dcoc VOUTP VOUTN CORP CORN IB VDD VSS

* bias diode, 6 units: 1 uA from vga_bias, 167 nA a unit at Vov 0.1 V
xmb_1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb_2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb_3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb_4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb_5 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb_6 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sense low-pass
* 1 Mohm a side: 1 uS on each output, under 1 % of gm_L2
xrfp VOUTP SP VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xrfn VOUTN SN VSS sky130_fd_pr__res_high_po w=0.35 l=1000

* sense pair, degenerated
* W*L 36 um^2 each: offset against the low-pass pole that its gate sets; 167 nA a side, weak inversion
xms1 DA SP S1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xms2 VO SN S2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2.1 Mohm: G = 0.78 uS, linear to 0.43 V, so the integrator slews fast from a rail
xrdeg S1 S2 VSS sky130_fd_pr__res_high_po w=0.35 l=2100
* split tail, 1 unit a side: W*L 80 um^2 for the current match
xmt1 S1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt2 S2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror: W*L 60 um^2, small enough to leave DA's pole near 600 kHz; L = 12 for the integrator's DC gain
xmp1 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=12 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 VO DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=12 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference diode, 1 unit: VI's balance point without DA's signal, which would close a
* second, proportional loop of the wrong sign through the correction driver
xmt3 DR IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr DR DR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=12 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loop break for the Tian probe of the dcoc bench
vloop VO VI dc 0
* integrator capacitor
* 20 pF MIM across the driver's inputs: VI rises with DR on a supply ramp, so the
* correction starts near zero, and DR's own noise cancels at the driver
xci VI DR sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* correction driver
* VI against DR through a degenerated pair into 50 kohm loads: CORP - CORN = 0.45 (VI - DR),
* linear over the integrator's whole swing, with the correction's CM near VDD - 0.5 V
xmv1 CORP VI Q1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmv2 CORN DR Q2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xrv Q1 Q2 VSS sky130_fd_pr__res_high_po w=0.35 l=215
* 10 uA a side, 60 units' W/L; weak-inversion pair, so Q keeps its tail's Vdsat at ss_cold
xmq1 Q1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 nf=4 ad=8.7 as=13.05 pd=62.9 ps=94.35
xmq2 Q2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=5 nf=4 ad=8.7 as=13.05 pd=62.9 ps=94.35
xrlp VDD CORP VSS sky130_fd_pr__res_high_po w=0.35 l=50
xrln VDD CORN VSS sky130_fd_pr__res_high_po w=0.35 l=50
* 1 pF across the correction: it halves its loads' noise at 1 MHz, with the pole near 1 MHz
xcd CORP CORN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends vga_dcoc
