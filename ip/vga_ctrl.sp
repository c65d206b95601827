* vga_ctrl: pseudo-exponential control generator of the yelder-vga (SKY130, 1.62-1.98 V)
*
* VCTRL 0.3..1.5 V -> per gain stage a pair of current sinks INUMk, IDENk (k = 1, 2):
*   I_NUM  = I_F2 + beta_n (V_REF + I_CN R_S)^2       NMOS square law, rises with VCTRL
*   I_DENP = I_F1 + beta_p (V_REF + I_CD R_P)^2       PMOS square law, falls with VCTRL
*   I_DEN  = I_DENP x 8 I_A / I_PY                    DEN normaliser (weak-inversion loop)
*   I_CN = I_C u, I_CD = I_C (1 - u),  u = clamp(1.2 (VCTRL - V_BOT) / (R_W I_T), 0, 1)
* With y = ymax (2u - 1) and V_0 = V_REF / (1 - ymax) the ratio is, up to a constant scale
* (beta_n / beta_p for I_NUM / I_DENP; fixed by the normaliser for I_NUM / I_DEN)
*   I_NUM / I_DEN = (k + (1 + y)^2) / (k + (1 - y)^2),   k = I_F / (beta V_0^2)
* Design values (tools/size_ctrl.py): V_REF 0.19 V, span I_C R_S 0.279 V -> ymax 0.42,
* V_0 0.33 V; k_num = 2 (1 - ymax)^2 = 0.67, k_den = (1 - ymax)^2 / 2 = 0.17.  (The ideal law
* is best at k_num = k_den = 0.34; on these devices that gave a 0.6 dB bow, and setting the
* two apart brings the simulated tt ratio to within 0.25 dB of its least-squares line.)
* NORMALISER.  I_NUM scales with beta_n and I_DENP with beta_p, so I_NUM / I_DENP follows
* beta_n / beta_p over process and temperature (tt 1.19 / 13.9 at the ends, ss_cold 0.97 / 11.6,
* ff_hot 1.48 / 15.8 in the ctrl sign-off bench without it).  I_A = beta_n V_REF^2 is the NMOS
* reference; I_PY = beta_p (V_REF + f I_C R_P)^2, f = 0.87, a PMOS replica near the bottom
* of the window (its gate GPY hangs from the same HP node as M_P's).  The loop makes
* I_DEN = I_DENP (8 I_A / I_PY) = beta_n x (a fixed function of the control), so the ratio
* keeps the law; the PMOS square-law source still forms I_DEN.  Referencing the PMOS at
* f = 0.87 of the span rather than at V_REF moves its large-overdrive shape error (about
* -7 % at ff_hot, 0.47 V overdrive) from the window bottom (where r has to stay within
* 1.15..1.30) to the top (12.5..15.5, more room); f also sets the tt scale (8 I_A = I_PY at
* tt within 3 %, so the loop sits near its balance point at tt).
* Window 0.34..1.26 V at tt (V_MID 0.80 V; it scales with the res_high_po corner), ratio
* 0.30..3.5, both currents about 1 uA at the window centre.
*
* KNOBS
*   V_BOT (window bottom)  = I_X R_X                       xrx, xmpx*: 0.34 V
*   window width           = R_W I_T / 1.2                 xrw, xmpt1, M_SC/M_SB = 6/5: 0.92 V
*   V_MID                  = V_BOT + width / 2             0.80 V
*   V_REF = V_0 (1 - ymax) = I_B R_F = I_B R_FP            xrf, xrfp: 0.19 V (NUM, DEN)
*   2 ymax V_0 (span)      = I_C R_S = I_C R_P             xrs, xrp: 0.279 V (NUM, DEN)
*   k_num = I_F2 / (beta_n V_0^2): xmf2 (2 NU in parallel at M_A's gate) gives I_F2 = 2 I_A
*   = 2 beta_n V_REF^2; k_den: xmf1 (2 PU in series at M_PA's gate) gives I_F1 = I_PA / 2.
*   DEN scale over NUM     = 8 I_A / I_PY                 xmtpl*, xrpy (f = 0.87): tt r 1.20 / 14.4
*   Each constant is a square-law device at the fixed overdrive V_REF, so k stays constant
*   over mobility and temperature.  k_num and k_den are set by the unit counts of xmf2 and
*   xmf1, ymax and V_0 of each side by its own resistors: the knobs to pre-distort for the
*   stage's gm(I).
* CLAMPS (both ends, both currents)
*   below V_BOT: node B is held by a sink-only shunt (M_SB), so i = (VCTRL - V_BOT)/R_W
*     is rectified at 0: I_CD = I_C, I_CN = 0 (window-bottom values);
*   above V_TOP: at SUB the copy 1.2 i of the resistor current exceeds I_T, M_SC drops into
*     triode: I_CD = 0, I_CN = I_C (window-top values).  V_TOP = V_BOT + R_W I_T / 1.2.
*   The gate generators see only I_CN, I_CD in [0, I_C], so both sources are floored and capped.
*
* PINS
*   VCTRL  control input, only R_W: input current i = (VCTRL - V_BOT)/R_W >= 0, < 1 uA to 1.98 V
*   IBN    5 uA sourced into the pin by the bias block (NMOS diode here, about 0.5 V)
*   IBP    5 uA sunk out of the pin by the bias block (PMOS diode here, about VDD - 0.6 V)
*   INUM1 IDEN1 INUM2 IDEN2  cascoded NMOS current sinks, pin 0.3 V .. VDD; INUMk and IDENk
*          are identical copies (1:1) of the NUM and DEN masters
*   VDD VSS
*
* Every NMOS bulk is VSS, every PMOS bulk VDD except the OTA pair (bulk on its tail).
* Ratioed devices are repeated unit instances (no m=).  Units (tools/size_ctrl.py):
*   NU nfet_01v8_lvt 0.745/16 square-law unit, beta_n about 5.2 uA/V2
*   PU pfet_01v8_lvt 5.18/16  square-law unit, beta_p about 8.5 uA/V2 (I_F1 is the smaller)
*   NB nfet_01v8_lvt 0.94/8   bias sink 0.5 uA, gm/ID 10, gds/ID 0.046/V
*   PB pfet_01v8_lvt 10/8     bias source 0.5 uA, gm/ID 12, gds/ID 0.023/V
*   NK nfet_01v8_lvt 5/8      control mirror 0.5 uA full scale, gm/ID 17
*   PK pfet_01v8_lvt 12/8     control source 1 uA full scale, gm/ID 10
*   NS nfet_01v8_lvt 0.5/4    window shunt, 42 nA per unit mid-window, gm/ID 21
*   PL pfet_01v8_lvt 10/4     NMOS beta-loop mirror at 4 I_A = 1 uA, gm/ID 12
*   NL nfet_01v8_lvt 4/4      PMOS beta-loop mirror at 4 I_A = 1 uA, gm/ID 18
*   PF pfet_01v8_lvt 48/8     fold main 1 uA, gm/ID 14.5 (2.9 uA at the cold r ends, Vdsat 0.14 V);
*                             PFC 16/2 its cascode
*   NO nfet_01v8_lvt 15/8     output sink 1 uA, gm/ID 20 (2.9 uA: Vdsat 0.11 V); NOC 10/2 its cascode
*   TU nfet_01v8_lvt 40/4     translinear unit, 0.1..1.7 uA, weak inversion (gm/ID 23-28)
*   NT nfet_01v8 1/3.5        normaliser tail, 0.7..6 uA (regular Vt, long: lifts D3 for the cascodes)

.subckt vga_ctrl VCTRL IBN IBP INUM1 IDEN1 INUM2 IDEN2 VDD VSS

*---- bias masters: 10 units each = 5 uA ---------------------------------------------------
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

*---- cascode biases -----------------------------------------------------------------------
* VCN: nfet_01v8 diode 1/4 at 0.5 uA (gm/ID 13): Vgs about 0.66 V, one regular threshold above
*      the lvt cascodes (Vgs about 0.47 V), leaving about 0.19 V on the output sinks
xmcbp vcn IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcbn vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCP: pfet_01v8_lvt diode 1.4/8 at 0.5 uA (gm/ID 6, Vsg about 0.83 V): 0.16 to 0.36 V on the
*      fold mains over corners and control (2/8 left 0.12 V against a Vdsat of 0.17 V at ss_cold)
xmcpn vcp IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmcpp vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

*---- window: V_BOT reference and the resistor V-I -----------------------------------------
* I_X = 1 uA (2 PB) into R_X: V_BOT = I_X R_X = 0.34 V, tracking the resistor corner
xmpx0 vb IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpx1 vb IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_X 335 kohm (trimmed 1.4 % for the output conductance of the PB copies)
xrx vb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=334.8
* R_W 2.13 Mohm from the pin to node B (held at V_BOT): i = (VCTRL - V_BOT)/R_W
xrw VCTRL b VSS sky130_fd_pr__res_high_po w=0.35 l=2139
* OTA_B holds B at V_BOT through the sink-only shunt M_SB (B cannot source: i >= 0).
* Loop B -> OTA_B -> GB -> M_SB -> B; its gain is gm_ota Ro x gm_SB R_W, and gm_SB R_W goes
* from 0 (i = 0, window bottom) to about 30 (VCTRL = VDD).  Compensation is a dominant pole
* at GB set for the largest gm_SB (C_G through R_Z to VSS); the zero R_Z C_G sits near the
* pole of node B (R_W with its own poly capacitance), so the loop is one-pole up to a few MHz
* and the margin grows as gm_SB falls.  A Miller capacitor B -> GB was tried first: with the
* OTA non-inverting from B to GB it closes a positive loop (gain about gm_ota R_W C_M / C_G
* once M_SB is off) and the loop oscillated in the lower part of the window.
* tail: pfet_01v8_lvt 4/8 at IBP's gate, 0.2 uA (0.4 PB): a small tail keeps gm_ota low
xmtb tb IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MB1/MB2 pfet_01v8_lvt 0.42/8: pair 0.1 uA each, about 0.5-0.8 uS over the corners (gm/ID
* 5-8: the narrow width raises |Vth|); the large Vsg puts TB 0.87-1.24 V, so MB2 stays in
* saturation up to GB = 0.6 V (the M_SB gate at VDD and ss_cold); bulk on tail
xmb1 x1 b tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb2 gbo vb tb tb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MB3/MB4 nfet_01v8_lvt 1.3/4: mirror load 0.1 uA
xmb3 x1 x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmb4 gbo x1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* window loop probe: a zero-volt source is a wire; benches/loops.sp injects through it and
* into GBO (Tian) to measure the loop, and at DC it moves nothing
vloopw gbo gb dc 0
* C_G 2 pF MIM (32 x 32) through R_Z 100 kohm from GB to VSS: dominant pole at GB, crossover
* gm_ota gm_SB R_W / C_G, at most 1.6 MHz (VCTRL = VDD, ss_cold); zero 1 / (R_Z C_G) about
* 0.8 MHz, near node B's pole 1 / (R_W C_B), C_B about 90 fF.  Both are res_high_po, so the
* two stay together over corners.  tools/size_ctrl.py --loop (schematic, VCTRL 0.32..VDD, four
* corners): phase margin 84..99 deg wherever |T| > 1, one crossing.
xrz gb gz VSS sky130_fd_pr__res_high_po w=0.35 l=98.7
xcgb gz VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* M_SB: 5 NS, sinks i from B
xmsb0 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb1 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb2 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb3 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsb4 b gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* M_SC: 6 NS, 1.2 i into the subtraction node SUB
xmsc0 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc1 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc2 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc3 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc4 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsc5 sub gb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---- clamps: subtraction nodes ------------------------------------------------------------
* SUB: I_T = 0.5 uA (1 PB) in, 1.2 i out (M_SC, triode once 1.2 i > I_T), the rest into
*      the diode D_CD: I_CD0 = I_T - min(1.2 i, I_T)   (0.5 uA below the window, 0 above)
xmpt1 sub IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdcd sub sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* SUB2: I_T (1 PB) in, I_CD0 (1 NK) out, the rest into D_CN: I_CN0 = I_T - I_CD0 = min(1.2 i, I_T)
xmpt2 sub2 IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd0 sub2 sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdcn sub2 sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---- NMOS beta reference: I_A = beta_n V_REF^2 --------------------------------------------
* M_A: four NU diodes (4 beta) at 4 I_A: overdrive V_REF; four units make GA stiff against
*      the small mismatch of the I_B source and sink
xma0 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xma1 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xma2 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xma3 ga ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* M_B: one NU (beta) at the same 4 I_A, gate V_REF above GA:
*      sqrt(4 I_A / beta) = sqrt(I_A / beta) + V_REF  ->  I_A = beta V_REF^2  (threshold cancels)
xmbb pmr gbn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* R_F 380 kohm carries I_B = 0.5 uA from GBN to GA: V_REF = I_B R_F = 0.19 V
xrf gbn ga VSS sky130_fd_pr__res_high_po w=0.35 l=379.7
* I_B in at GBN (1 PB), out at GA (1 NB): no net current into M_A
xmibp0 gbn IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibn0 ga IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
* loop mirror (PL, 1 uA = 4 I_A): master carries M_B's current; copies feed M_A (closing
* the loop) and the NUM replica M_NR (4 NU)
xmlp pmr pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlpa gam pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmlpr ln pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS beta loop probe (a wire, as VLOOPW): every path of the loop passes M_LPA's drain
vloopa gam ga dc 0

*---- NUM gate generator: G_N = V_GS(I_A) + I_CN R_S ----------------------------------------
* M_NR: 4 NU replica diodes at 4 I_A: LN = V_T + V_REF (cancels M_N's threshold); four units
*       make LN stiff against the small mismatch of the I_CN source and sink
xmnr0 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmnr1 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmnr2 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmnr3 ln ln VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* R_S 279 kohm from GN down to LN: I_C R_S = 0.279 V = 2 ymax V_0
xrs gn ln VSS sky130_fd_pr__res_high_po w=0.35 l=278.5
* I_CN = 2 I_CN0 (0..1 uA): sunk at LN (2 NK), and through the PMOS diode PDN (2 NK, 1 PK)
* sourced into GN (1 PK): no net current into M_NR
xmcnl0 ln sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcnl1 ln sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcnp0 pdn sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcnp1 pdn sub2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpdn pdn pdn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcn gn pdn VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* M_N: NU square-law source, overdrive V_REF + I_CN R_S = V_0 (1 + y)
xmn f gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* M_F2: two NU in parallel at M_A's gate: I_F2 = 2 I_A = 2 beta V_REF^2 (a square-law device at
*       the fixed overdrive V_REF: k_num is constant over mobility and temperature)
xmf20 f ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmf21 f ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* NUM fold: cascoded PF mirror (low-voltage cascode at VCP) into the NUM master
xmfd fdc f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfdc f vcp fdc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmfc fcc f VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmfcc nm vcp fcc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

*---- PMOS beta reference: I_PA = beta_p V_REF^2 -------------------------------------------
* M_PA: four PU diodes at 4 I_PA (overdrive V_REF)
xmpa0 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpa1 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpa2 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpa3 gpa gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* M_PB: one PU at the same 4 I_PA, gate V_REF below GPA
xmpbb nmr gpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* R_FP 380 kohm carries I_B from GPA to GPB: V_REF = 0.19 V
xrfp gpa gpb VSS sky130_fd_pr__res_high_po w=0.35 l=379.7
xmibp1 gpa IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmibn1 gpb IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
* loop mirror (NL, 1 uA = 4 I_PA): master carries M_PB's current; copies to M_PA and M_PR
xmln nmr nmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlna gpam nmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlnr hp nmr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS beta loop probe (a wire, as VLOOPW): every path of the loop passes M_LNA's drain
vloopp gpam gpa dc 0

*---- DEN gate generator: G_P = VDD - V_SG(I_PA) - I_CD R_P ---------------------------------
* M_PR: 4 PU replica diodes at 4 I_PA
xmpr0 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpr1 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpr2 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmpr3 hp hp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* R_P 279 kohm from HP down to GP
xrp hp gp VSS sky130_fd_pr__res_high_po w=0.35 l=278.5
* I_CD = 2 I_CD0: sunk at GP (2 NK), sourced into HP through the PMOS diode PDD (2 NK, 1 PK)
xmcdg0 gp sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcdg1 gp sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcdp0 pdd sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmcdp1 pdd sub VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpdd pdd pdd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcd hp pdd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=8 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* M_P: PU square-law source, overdrive V_REF + I_CD R_P = V_0 (1 - y), into the normaliser (D3)
xmp d3 gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* M_F1: two PU in series at M_PA's gate (beta/2): I_F1 = I_PA / 2 = beta V_REF^2 / 2
xmf1a t9 gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmf1b d3 gpa t9 VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94

*---- DEN normaliser: I_DEN = I_DENP x 8 I_A / I_PY ---------------------------------------
* A loop of two TU pairs in weak inversion, gates crossed: the reference pair (common
* source S1) sets V(GTA) - V(GTP) = n U_T ln(I_PY / 8 I_A); the signal pair (common source
* S2) carries I_DENP in M_T3 at GTA and gives I_DEN = I_DENP (8 I_A / I_PY) in M_T4 at GTP.
* n, U_T and the threshold cancel within each pair; each pair's two halves see the same
* drain-source voltage (the reference pair are both diodes, the signal pair both sit under
* cascodes at Q), which the loop needs: with M_T4's drain on the fold (0.9 V more than M_T3)
* the gain was 10-15 % high.  The two pairs have the same unit count, so their densities
* meet near the window bottom (largest I_DEN), where r is least free.
* reference pair: M_T1 (2 TU) diode at GTA carries I_PY; M_T2 (2 TU) diode at GTP carries 8 I_A
xmt10 gta gta s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt11 gta gta s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt20 gtp gtp s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt21 gtp gtp s1 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M_PY: one PU, gate GPY = HP - I_Y R_PY: I_PY = beta_p (V_REF + I_Y R_PY)^2, about 1.6 uA at tt
xmpy gta gpy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* I_Y = 1 uA (2 PB) sourced into HP and sunk at GPY (2 NB) through R_PY: no net current into
* M_PR.  R_PY 242 kohm = 0.87 R_P (see NORMALISER above)
xmpq0 hp IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpq1 hp IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpy hp gpy VSS sky130_fd_pr__res_high_po w=0.35 l=241.2
xmnq0 gpy IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmnq1 gpy IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
* 8 I_A: two PL copies of the NMOS beta loop's mirror, into Q
xmtpl0 q pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmtpl1 q pmr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_T1 60 kohm: S1 = (I_PY + 8 I_A) R_T1 = 0.11 (ff_hot) .. 0.29 V (ss_cold), low enough that
* the cascodes above the signal pair fit under D3
xrt1 s1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58.5
* R_Q 162 kohm carries 8 I_A above M_T2: Q = V(GTP) + 0.26 V (tt) biases the cascodes, which
* then hold the signal pair at 0.12 (ff_hot) .. 0.30 V (ss_cold) drain-source, about 4 U_T or
* more; 180 kohm left M_T3C under its Vdsat at ff, 1.98 V, 105 C, res high, VCTRL 1.5 V
xrq q gtp VSS sky130_fd_pr__res_high_po w=0.35 l=161.0
* signal pair: M_T3 (2 TU) takes I_DENP at D3 through its cascode M_T3C; M_T4 (2 TU) gives
* I_DEN at D4 through M_T4C; the cascodes are TU too, so their gate-source voltage is close
* to M_T2's and 8 I_A R_Q sets the pair's drain-source voltage
xmt30 c3 gta s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt31 c3 gta s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt40 c4 gtp s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt41 c4 gtp s2 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt3c d3 q c3 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmt4c d4 q c4 VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M_TT (NT, gate D3) sinks I_DENP + I_DEN from S2, so that M_T3 carries all of I_DENP: the one
* loop of the normaliser.  Regular Vt at L = 3.5 puts D3 above the cascode sources (M_T3C
* keeps 0.11 V or more) and at least 0.1 V below M_P's saturation limit (ss_hot, r_min).  C_T 3 pF MIM (39 x 39) at
* D3 is its dominant pole: the loops bench (schematic, VCTRL 0.3 and 1.5 V, four corners) gives
* crossover 79..550 kHz and phase margin 78.8..90 deg, one crossing; with 0.1 pF it oscillated
* at 5.9 MHz (the poles of C3, S2 and Q are a few MHz: TU gates are large).  M_TT runs in
* triode at L = 3.5, which lowers the loop gain (24 to 59 dB) but not the accuracy: at DC all
* of M_P's current flows into M_T3C whatever the gain.
xmtt s2 d3g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=3.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* normaliser loop probe (a wire, as VLOOPW), from D3 to M_TT's gate
vloopn d3 d3g dc 0
xct d3 VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
* DEN fold: cascoded PF mirror (low-voltage cascode at VCP, as the NUM fold) from D4 into the
* DEN master DMC
xmdd ddc d4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmddc d4 vcp ddc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdf dfc d4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=8 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmdfc dmc vcp dfc VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

*---- outputs: cascoded NO sinks (cascode NOC at VCN), masters NM (NUM) and DM (DEN) --------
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

*---- estimated wire loads (cap_p2ps: 0.106 fF per um2 of l) --------------------------------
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

*---- start-up of the two beta reference loops ----------------------------------------------
* Each beta loop (M_A, M_B, PL; M_PA, M_PB, NL) is self-biased and also balances with no
* current at all: GA below the NMOS threshold (or GPA near VDD) keeps M_B (M_PB) off, so its
* mirror stays off.  The ctrl bench found that state at ss_cold in 2 of 40 mismatch samples.
* A weak inverter senses each loop's diode node and, only while the loop is off, turns on a
* small device that pulls current through the loop's mirror master.  On, the sensing devices
* (8 units at the loop's own overdrive V_REF, about 1.5 uA) beat the 0.5 uA pull of the
* inverter's other device, so XS sits near VSS (XP near VDD) and the start-up device is
* off: regular-Vt, its Vgs is tens of mV.  Off, the sensing devices carry nothing.
* NMOS loop: pull-up 1 PB (0.5 uA) into XS; 8 NU from XS to VSS on GA; M_SS sinks from PMR
xmsup XS IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsin0 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin1 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin2 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin3 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin4 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin5 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin6 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
xmsin7 XS ga VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.745 l=16 nf=1 ad=0.216 as=0.216 pd=2.07 ps=2.07
* M_SS: nfet_01v8 0.42/4, on only with XS high (loop off); off, it leaks pA into PMR
xmss pmr XS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PMOS loop: pull-down 1 NB (0.5 uA) from XP; 8 PU from VDD to XP on GPA; M_SP sources into NMR
xmspd XP IBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.94 l=8 nf=1 ad=0.273 as=0.273 pd=2.46 ps=2.46
xmspi0 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi1 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi2 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi3 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi4 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi5 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi6 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
xmspi7 XP gpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.18 l=16 nf=1 ad=1.502 as=1.502 pd=10.94 ps=10.94
* M_SP: pfet_01v8 0.42/4, on only with XP low (loop off)
xmsp nmr XP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends vga_ctrl
