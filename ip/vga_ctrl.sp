* vga_ctrl: pseudo-exponential control generator

.subckt vga_ctrl VCTRL IBN IBP INUM1 IDEN1 INUM2 IDEN2 VDD VSS

* bias masters, 10 units each
* Every ratio in this cell is a count of repeated unit instances (no m=, no scaled widths).
* NB 0.94/8 sinks and PB 10/8 sources, 0.5 uA a unit at gm/ID 10 and 12
xmbn0 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn1 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn2 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn3 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn4 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn5 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn6 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn7 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn8 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbn9 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmbp0 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp1 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp2 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp3 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp4 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp5 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp6 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp7 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp8 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbp9 IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode biases
* VCN: regular-Vt diode 1/4, one threshold above the lvt cascodes: 0.19 V on the output sinks
xmcbp vcn IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcbn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCP: diode 1.4/8 at gm/ID 6, 0.16 to 0.36 V on the fold mains
xmcpn vcp IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmcpp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* window bottom and V-I
* I_X, 1 uA from 2 PB
xmpx0 vb IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpx1 vb IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_X 335 kohm: V_BOT 0.34 V, trimmed 1.4 % for the PB output conductance
xrx vb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=334.8
* R_W 2.13 Mohm, pin to node B
xrw VCTRL b VSS sky130_fd_pr__res_high_po w=0.35 l=2139
* OTA_B, holding B at V_BOT
* Compensate at GB to VSS, never with a Miller capacitor from B: the OTA is non-inverting
* from B to GB, so a Miller capacitor closes a positive loop once M_SB turns off.
* tail 4/8, 0.2 uA: keeps gm_ota low
xmtb tb IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair 0.42/8 at 0.1 uA, bulk on tail: the narrow width raises |Vth|, so TB keeps MB2
* saturated up to GB = 0.6 V
xmb1 x1 b tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb2 gbo vb tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mirror load, 0.1 uA
xmb3 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmb4 gbo x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* window loop probe, a wire at DC
vloopw gbo gb dc 0
* C_G 2 pF through R_Z 100 kohm: dominant pole at GB, zero on node B's pole
xrz gb gz VSS sky130_fd_pr__res_high_po w=0.35 l=98.7
xcgb gz VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* M_SB, 5 NS units 0.5/4: sinks i from B, 42 nA a unit mid-window
xmsb0 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb1 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb2 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb3 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb4 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* M_SC, 6 NS units: 1.2 i from SUB
xmsc0 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc1 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc2 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc3 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc4 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc5 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamps
* SUB: I_CD0 = I_T - min(1.2 i, I_T) into D_CD (NK 5/8, gm/ID 17 at 0.5 uA)
xmpt1 sub IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcd sub sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* SUB2: I_CN0 = I_T - I_CD0 into D_CN
xmpt2 sub2 IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd0 sub2 sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdcn sub2 sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS beta reference
* M_A, 4 NU units 0.745/16 at 4 I_A: overdrive V_REF, GA stiff against I_B mismatch
xma0 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xma1 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xma2 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xma3 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* M_B, 1 NU at 4 I_A, gate V_REF above GA
xmbb pmr gbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* R_F 380 kohm: V_REF = I_B R_F = 0.19 V
xrf gbn ga VSS sky130_fd_pr__res_high_po w=0.35 l=379.7
* I_B in at GBN, out at GA
xmibp0 gbn IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibn0 ga IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
* loop mirror, PL 10/4 at 1 uA: to M_A and M_NR
xmlp pmr pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlpa gam pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlpr ln pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS beta loop probe at M_LPA's drain
vloopa gam ga dc 0

* NUM gate generator
* M_NR, 4 NU replica diodes: LN = V_T + V_REF cancels M_N's threshold
xmnr0 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmnr1 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmnr2 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmnr3 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* R_S 279 kohm: span I_C R_S = 0.279 V
xrs gn ln VSS sky130_fd_pr__res_high_po w=0.35 l=278.5
* I_CN = 2 I_CN0, sunk at LN and sourced into GN (PK 12/8, gm/ID 10 at 1 uA)
xmcnl0 ln sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcnl1 ln sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcnp0 pdn sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcnp1 pdn sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpdn pdn pdn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcn gn pdn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* M_N, NU square-law source: overdrive V_0 (1 + y)
xmn f gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* M_F2, 2 NU at GA: I_F2 = 2 I_A sets k_num
xmf20 f ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmf21 f ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* NUM fold, PF 48/8 under PFC 16/2: 2.9 uA at the cold r ends, Vdsat 0.14 V
xmfd fdc f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfdc f vcp fdc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfc fcc f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfcc nm vcp fcc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS beta reference
* M_PA, 4 PU units 5.18/16 at 4 I_PA: overdrive V_REF
xmpa0 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpa1 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpa2 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpa3 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* M_PB, 1 PU at 4 I_PA, gate V_REF below GPA
xmpbb nmr gpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* R_FP 380 kohm: V_REF 0.19 V
xrfp gpa gpb VSS sky130_fd_pr__res_high_po w=0.35 l=379.7
xmibp1 gpa IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibn1 gpb IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
* loop mirror, NL 4/4 at 1 uA: to M_PA and M_PR
xmln nmr nmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlna gpam nmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlnr hp nmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS beta loop probe at M_LNA's drain
vloopp gpam gpa dc 0

* DEN gate generator
* M_PR, 4 PU replica diodes
xmpr0 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpr1 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpr2 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpr3 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* R_P 279 kohm, HP down to GP
xrp hp gp VSS sky130_fd_pr__res_high_po w=0.35 l=278.5
* I_CD = 2 I_CD0, sunk at GP and sourced into HP
xmcdg0 gp sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcdg1 gp sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcdp0 pdd sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcdp1 pdd sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpdd pdd pdd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd hp pdd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* M_P, PU square-law source: overdrive V_0 (1 - y)
xmp d3 gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* M_F1, 2 PU in series at GPA: I_F1 = I_PA / 2 sets k_den
xmf1a t9 gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmf1b d3 gpa t9 VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94

* DEN normaliser
* Keep both halves of each pair at the same Vds, because a weak-inversion current follows
* Vds: the signal pair sits under cascodes for this.
* reference pair, TU 40/4 in weak inversion: M_T1 carries I_PY, M_T2 carries 8 I_A
xmt10 gta gta s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt11 gta gta s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt20 gtp gtp s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt21 gtp gtp s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M_PY, 1 PU at GPY: I_PY about 1.6 uA at tt
xmpy gta gpy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* I_Y 1 uA through R_PY 242 kohm = 0.87 R_P
xmpq0 hp IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpq1 hp IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpy hp gpy VSS sky130_fd_pr__res_high_po w=0.35 l=241.2
xmnq0 gpy IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmnq1 gpy IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 8 I_A, two PL copies into Q
xmtpl0 q pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtpl1 q pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_T1 60 kohm: S1 low enough for the cascodes under D3
xrt1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
* R_Q 162 kohm: Q = V(GTP) + 0.26 V biases the cascodes
xrq q gtp VSS sky130_fd_pr__res_high_po w=0.35 l=161.0
* signal pair and TU cascodes: I_DENP in at D3, I_DEN out at D4
xmt30 c3 gta s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt31 c3 gta s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt40 c4 gtp s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt41 c4 gtp s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt3c d3 q c3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt4c d4 q c4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M_TT, NT 1/3.5 regular Vt: lifts D3 for M_T3C and leaves M_P 0.1 V of margin
* M_TT runs in triode, which lowers the loop gain but not the accuracy, because at DC all
* of M_P's current still flows into M_T3C.
xmtt s2 d3g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* normaliser loop probe
vloopn d3 d3g dc 0
* C_T 3 pF at D3, dominant pole: the large TU gates put the C3, S2 and Q poles at a few MHz
xct d3 VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
* DEN fold, as the NUM fold
xmdd ddc d4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmddc d4 vcp ddc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdf dfc d4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmdfc dmc vcp dfc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output sinks
* NO 15/8 at gm/ID 20 (2.9 uA: Vdsat 0.11 V) under NOC 10/2 at VCN
xmnm nmb nm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmnmc nm vcn nmb VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdm dmb dmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmdmc dmc vcn dmb VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon1 on1 nm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmon1c INUM1 vcn on1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmod1 od1 dmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmod1c IDEN1 vcn od1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmon2 on2 nm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmon2c INUM2 vcn on2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmod2 od2 dmc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=8 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xmod2c IDEN2 vcn od2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* estimated wire loads, cap_p2ps 0.106 fF per um2
* B: R_W end, OTA gate, 5 shunt drains: about 10 fF
xcwb b VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=94
* GB: 11 shunt and copy gates: about 15 fF
xcwgb gb VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=142
* GN, GP: square-law gate lines: about 5 fF each
xcwgn gn VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=47
xcwgp gp VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=47
* NM, DMC: output mirror gate lines to both stages' sinks: about 20 fF each
xcwnm nm VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
xcwdm dmc VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189

* beta loop start-up
* Each beta loop also balances with no current, so a weak inverter on its diode node turns
* on a pull device while the loop is off.
* NMOS loop: 1 PB pull-up into XS, 8 NU sensing GA
xmsup XS IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsin0 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin1 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin2 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin3 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin4 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin5 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin6 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin7 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* M_SS, on only with XS high: leaks pA when off
xmss pmr XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PMOS loop: 1 NB pull-down from XP, 8 PU sensing GPA
xmspd XP IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmspi0 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi1 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi2 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi3 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi4 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi5 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi6 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi7 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* M_SP, on only with XP low
xmsp nmr XP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vga_ctrl
