# yelder-vga datasheet

yelder-vga is a fully differential, dB-linear baseband variable-gain amplifier for
SKY130 (sky130A). It is placed in the receive chain of a CW radar after the low-pass
filter and drives a 2 pF load on each output. Its DC-offset canceller (vga_dcoc) is part
of the IP and closes a slow loop around it, so the output sits near zero DC at every
gain, with a high-pass corner of 6.5 to 9.4 kHz at maximum gain. One analog control
voltage, VCTRL from 0.3 to 1.5 V, sets the gain from about 9 dB to 44 dB at the typical
corner, linear in dB over more than 30 dB at every corner.
The IP contains no logic and no trim, so every figure below is untrimmed.

Two gain stages are cascaded. Each is an nfet_01v8_lvt differential pair with
diode-connected nfet_01v8 loads, each load in its own isolated p-well in deep n-well with
its bulk tied to its source. PMOS injection sources let the pair carry r times the load
current, so the gain of a stage is set by the current ratio r. A pseudo-exponential
control generator makes r an approximately exponential function of VCTRL from a constant
plus an NMOS square-law current over a constant plus a PMOS square-law current. Both
control currents are floored and capped, so the gain is clamped at both ends of the
control range and stays there when VCTRL is driven to 0 V or to VDD. Each stage has its
own five-transistor CMFB amplifier, which holds the output common mode by scaling the
stage's numerator and denominator currents together, so the ratio, and with it the gain,
stays with the generator.

The control window is IBIAS times the resistance of a res_high_po resistor, so you should
feed IBIAS from a reference that tracks 1/R of res_high_po (see "Operating conditions").

## Block diagram

```
  IBIAS 10 uA --> vga_bias --IBN, IBP--> vga_ctrl <-- VCTRL (0.3 to 1.5 V)
                   |      |                |      |
         ILREF1, IB1      ILREF2, IB2   INUM1,   INUM2,
                   |      |             IDEN1    IDEN2
                   v      v                |      |
  VINP, VINN --> vga_gs1 ------O1P, O1N-----> vga_gs2 --> VOUTP, VOUTN (2 pF each)
                  |     ^                     |     ^
             VCM1, VREF1  VC1            VCM2, VREF2  VC2
                  v     |                     v     |
                 vga_cmfb (xcm1)             vga_cmfb (xcm2)
```

| cell | file | contents |
|---|---|---|
| `vga_bias` | ip/vga_bias.sp | cascode mirror tree from IBIAS; only currents leave it |
| `vga_ctrl` | ip/vga_ctrl.sp | pseudo-exponential control generator with clamped square-law sources |
| `vga_gs1` | ip/vga_gs1.sp | stage 1, sized for noise and offset |
| `vga_gs2` | ip/vga_gs2.sp | stage 2, sized for the 2 pF load, with lvt cascodes on the pair |
| `vga_cmfb` | ip/vga_cmfb.sp | CMFB error amplifier with its compensation capacitor, one per stage |
| `vga` | ip/vga.sp | top cell, wiring only |

## Theory of operation

yelder-vga is two diode-load gain stages in cascade, driven by one pseudo-exponential
control generator. The generator turns VCTRL into a current ratio r that is close to an
exponential of VCTRL. Each stage has a gain close to r, so the gain of the two stages in
dB follows VCTRL on a straight line. Each stage has its own CMFB amplifier, and a bias
block feeds all of them from IBIAS.

### Gain of one stage

Each stage is an nfet_01v8_lvt differential pair with diode-connected nfet_01v8 loads.
Each load sits in its own isolated p-well inside a deep n-well, with its bulk tied to its
source (the output), so the load has no body effect. PMOS injection sources add current to
each output node. On each side the load carries I_L, the pair carries r·I_L, and the
injection supplies the difference, (r − 1)·I_L.

The small-signal gain of a stage is

    A = gm_in / (gm_L + g_o)

where gm_in is the transconductance of one pair device, gm_L that of one load and g_o the
output conductance of the node. With both devices near weak inversion, gm is proportional
to current, so

    A ≈ r · (gm/ID)_in / (gm/ID)_L ≈ r

Because both stages take the same r, the two in cascade give a gain of about r²,
or 40·log10(r) dB. Output conductance matters most at the top of the range, because the
load carries 1/r of the node current while every other device on the node carries r times
it.

### Pseudo-exponential control law

A diode-load stage is only dB-linear if r is an exponential of VCTRL. The generator
approximates the exponential with the law of Q.-H. Duong, T.-K. Nguyen and S.-G. Lee,
"CMOS exponential current-to-voltage circuit based on newly proposed approximation method"
(ISCAS 2004):

    e^(2y) ≈ (k + (1 + y)^2) / (k + (1 − y)^2)

The numerator current I_NUM comes from a constant I_F2 plus an NMOS square-law source, and
the denominator current I_DEN from a constant I_F1 plus a PMOS square-law source:

    I_NUM  = I_F2 + beta_n (V_REF + I_CN R_S)^2
    I_DENP = I_F1 + beta_p (V_REF + I_CD R_P)^2

I_CN and I_CD are the two control currents. They always add up to I_C, and they split
with the control position u (0 at the bottom of the window, 1 at the top):

    I_CN = I_C · u,   I_CD = I_C · (1 − u)

With the span I_C·R_S = I_C·R_P = 2·ymax·V_0 and V_REF = V_0·(1 − ymax), the overdrive of
the NMOS source is V_0·(1 + y) and that of the PMOS source is V_0·(1 − y), where

    y = ymax · (2u − 1)

so the ratio takes the form of the law:

    I_NUM / I_DENP = (beta_n / beta_p) · (k_num + (1 + y)^2) / (k_den + (1 − y)^2)
    k = I_F / (beta · V_0^2)

The DEN normaliser (below) replaces beta_n/beta_p by a constant, and the stages multiply
the ratio by M = 4:

    r = M · I_NUM / I_DEN

The ideal law is most dB-linear at k_num = k_den = 0.34, where it errs by 0.025 dB over an
end ratio of 3.42. The kit's devices are not exactly square-law over the window, so the
two constants are set apart, k_num = 0.67 and k_den = 0.17. The constants, ymax and V_0 of
each side are the knobs that pre-distort the law for the devices and for the gm(I) of the
stages.

### Control window

VCTRL drives a res_high_po, R_W, into node B. The OTA_B amplifier holds node B at the
window bottom V_BOT = I_X·R_X through a shunt, M_SB, that can only sink current. The pin
current is therefore

    i = (VCTRL − V_BOT) / R_W,   never below 0

and VCTRL draws less than 1 µA up to 1.98 V. A copy of the shunt with six units against
five (M_SC) sends 1.2·i to the clamp nodes, and the control position is

    u = clamp(1.2 · (VCTRL − V_BOT) / (R_W · I_T), 0, 1)

The window therefore runs from V_BOT to V_TOP = V_BOT + R_W·I_T/1.2. At tt it is 0.34 to
1.26 V, centred on V_MID = 0.80 V. Both ends are a bias current times a res_high_po, so the
window moves with the resistor corner unless IBIAS tracks 1/R of res_high_po.

The loop that holds node B (B, OTA_B, GB, M_SB) has a gain that grows with gm_SB·R_W, from
0 at the window bottom (where i = 0 and the loop is open) to about 30 at VCTRL = VDD. Its
dominant pole is at GB, set by C_G (2 pF) for the largest gm_SB, and R_Z (100 kohm) in
series with C_G places a zero on the pole of node B (R_W with its own poly capacitance,
about 90 fF). Both resistors are res_high_po, so the zero and the pole stay together over
the corners. You must not compensate this loop with a Miller capacitor from B to GB,
because OTA_B is non-inverting from B to GB and such a capacitor closes a positive loop
once M_SB turns off near the window bottom.

### Clamps

Both control currents are limited to the range 0 to I_C before they reach the square-law
sources, so both sources are floored and capped and r stays at its window-edge values
beyond both ends of the window. This holds for every VCTRL from 0 V to VDD, which matters
when an AGC integrator sits at a rail.

Two subtraction nodes form the clamp. Node SUB receives I_T and loses 1.2·i through M_SC,
and the rest flows into the diode D_CD:

    I_CD0 = I_T − min(1.2·i, I_T)

Below the window i = 0, so I_CD0 = I_T. Above it, 1.2·i exceeds I_T and M_SC drops into
triode, so I_CD0 = 0. Node SUB2 receives I_T and loses a copy of I_CD0, which leaves

    I_CN0 = I_T − I_CD0 = min(1.2·i, I_T)

The gate generators take I_CN = 2·I_CN0 and I_CD = 2·I_CD0, so I_C = 2·I_T = 1 µA.

### Square-law sources and threshold cancelling

The NMOS beta reference sets I_A = beta_n·V_REF². M_A (four square-law units) and M_B (one
unit) both carry 4·I_A, and M_B's gate sits V_REF = I_B·R_F above M_A's:

    sqrt(4·I_A / beta_n) = sqrt(I_A / beta_n) + V_REF,   so   I_A = beta_n · V_REF^2

The threshold cancels, and M_A's overdrive is exactly V_REF. Four replica diodes M_NR at
4·I_A place node LN at V_T + V_REF, and I_CN flowing through R_S lifts the gate of the NMOS
source M_N to LN + I_CN·R_S. Its overdrive is then V_REF + I_CN·R_S whatever the threshold.
I_CN is sourced into one end of R_S and sunk at the other, so no net current enters the
replica. The PMOS side mirrors this with M_PA, M_PB, R_FP, the replicas M_PR, R_P and the
PMOS source M_P, and I_PA = beta_p·V_REF².

The constants are square-law devices at the fixed overdrive V_REF. M_F2 is two NMOS units
in parallel on M_A's gate, so I_F2 = 2·I_A and k_num = 2·(1 − ymax)². M_F1 is two PMOS units
in series on M_PA's gate, so I_F1 = I_PA/2 and k_den = (1 − ymax)²/2. Because each
constant follows the same beta as its source, k stays constant over mobility and
temperature.

Each beta reference is a self-biased loop that also balances with no current at all. A
weak inverter watches each loop's diode node (GA or GPA). While the loop carries current,
eight sensing units at the loop's own overdrive (about 1.5 µA) beat the inverter's 0.5 µA
pull, and the start-up device stays off. While the loop is off, the sensing units carry
nothing, and the start-up device pulls current through the loop's mirror master.

### DEN normaliser

I_NUM scales with beta_n and I_DENP with beta_p, so on its own their ratio would follow
beta_n/beta_p over process and temperature. A weak-inversion translinear loop takes the
PMOS current to the NMOS reference:

    I_DEN = I_DENP · 8·I_A / I_PY
    I_PY  = beta_p · (V_REF + f·I_C·R_P)^2,   f = 0.87

The loop has two pairs of translinear units with their gates crossed. The reference pair
(M_T1 carrying I_PY, M_T2 carrying 8·I_A) sets V(GTA) − V(GTP) = n·U_T·ln(I_PY / 8·I_A). The
signal pair carries I_DENP in M_T3 and gives I_DEN in M_T4. The slope factor n, U_T and
the threshold cancel within each pair. M_TT sinks the signal pair's current so that M_T3
carries all of I_DENP, and C_T (3 pF) at its input is the loop's dominant pole. With the
normaliser,

    I_NUM / I_DEN = (V_REF + f·I_C·R_P)^2 / (8·V_REF^2) · (k_num + (1 + y)^2) / (k_den + (1 − y)^2)

which holds no beta. The PMOS square-law source still forms the shape of I_DEN.

Both halves of each pair must see the same drain-source voltage, because a weak-inversion
current depends on it. The reference pair is two diodes, and the signal pair sits under
cascodes biased from node Q. The two pairs have the same unit count, so their current
densities meet near the window bottom, where I_DEN is largest and r has the least room.

The PMOS replica M_PY is referenced at f = 0.87 of the span rather than at V_REF. This
moves the shape error of the PMOS at large overdrive (largest at ff_hot) from the window
bottom, where r must stay within 1.15 to 1.30, to the top, where the room is 12.5 to 15.5.
The factor f also sets the tt scale. It is chosen so that 8·I_A and I_PY are close at tt,
and the loop then sits near its balance point there.

### Stage currents: tail, replica and injection

The injection must supply exactly the part of the pair current that the load does not
take. It is made from a scaled replica of the pair and tail, so it tracks the real tail at
the same drain voltage. In each stage:

    tail       MT  = 2·M·K·s·I_NUM
    replica    MTR = tail / N
    X diode    MX  = tail / N − 2·K·s·I_DEN / N
    injection  (N/2) · MX per side = tail/2 − K·s·I_DEN

so each load carries tail/2 − injection = K·s·I_DEN = I_L, and

    r = (tail/2) / I_L = M · I_NUM / I_DEN

M applies to the numerator only. The replica pair has the same inputs and current
density as the pair, so the replica tail sees the same drain-source voltage as the tail.
A tail-to-injection ratio error e becomes

    r' = r·(1 + e) / (1 + e·r)

in the current ratio, so it is multiplied by r at the top of the range. For this reason
the replica is large (N = 2.5) and the tail and injection units are sized by area.

| quantity | vga_gs1 | vga_gs2 |
|---|---|---|
| load current I_L per side | 4 µA | 8 µA |
| K | 17.5 | 35 |
| numerator mirror into the tail diode (MPNO) | 14 units | 28 units |
| tail = 2·M·K·s·I_NUM | 140·s·I_NUM | 280·s·I_NUM |
| tail at r_max = 14 | 112 µA | 224 µA |
| pair current per side at r_max | 56 µA | 112 µA |
| injection per side at r_max | 52 µA | 104 µA |
| tail, replica tail, tail diode | 20, 8, 2 units | 20, 8, 2 units |
| pair, replica pair | 10, 4 units a side | 10, 4 units a side |
| injection, X diode | 5 units a side, 4 units | 5 units a side, 4 units |
| load gm/ID and gm_L | 20, 80 µS | 20, 160 µS |
| CM sense resistor per side | 1 Mohm | 500 kohm |

Every ratioed device is a repeated identical unit, because the kit shifts the threshold
with total width at the ss and ff corners, so devices of other widths would not ratio.

MPNO feeds the tail diode through a PMOS cascode (xmpnc) whose gate is on VSS. The
cascode is then a closed switch, so MPNO keeps its source-drain voltage whatever VC does,
also when a stage is driven past its clip level (doc/overload.md). That voltage is not
the one of its diode MPN, and this costs a few per cent of r through channel-length
modulation.

vga_gs2 adds lvt cascodes on the pair and on its replica. They remove the Miller
capacitance from the outputs of vga_gs1 and raise the output resistance. Their gate VCAS
comes from a 1:1 res_high_po divider across the replica load, VCAS = VDD − Vgs(MLR)/2, so
VCAS sits half a load Vgs above the input common mode (the output common mode of vga_gs1)
at every corner. A 1 pF MIM decouples VCAS to VDD.

### Scaler and CMFB

A diode load's voltage fixes its current, so the CMFB can only hold the output common
mode by changing the load current. It must do so without moving r. The scaler scales
I_NUM and I_DEN of its stage by one common factor s.

The INUM and IDEN pins are current sinks of vga_ctrl. Each is the common source of an
lvt steering pair in deep weak inversion (IC < 0.02), with its gates on VC and VREF. The
VC side of each pair carries s·I_NUM and s·I_DEN, and the other side goes to VDD. Both
pairs are identical and share their gate voltages, so s is the same for both and the
ratio stays with the generator. K is chosen so that s stays within 0.07 to 0.80 over the
range of I_DEN at the four corners (0.29 to 3.4 µA in the ctrl bench), so the CMFB output
stays off its rails.

The common-mode reference is VREF = VDD − Vgs of a replica load MLR (an nfet_01v8 in its
own p-well, like the loads) fed by ILREF at the loads' current density. Holding the output
common mode at VREF therefore holds the load current at its design value, and the load
current tracks the bias over supply and corner. Two res_high_po resistors sense the output
common mode.

vga_cmfb is a five-transistor error amplifier. An nfet_01v8_lvt pair (MA1 on VCM, MA2 on
VREF) with a split tail of two 1 µA sources is degenerated by RDEG (about 300 kohm), so its
transconductance is about 3.6 µS:

    gm_eff = gm / (1 + gm·RDEG/2)

A pfet_01v8_lvt mirror drives VC, and CC (7.5 pF MIM from VC to VDD) sets the dominant
pole. VREF and the scaler follow VDD, so CC returns to VDD. When VCM rises above VREF, the
loads carry too little current. MA1 then takes more, MP2 pushes VC up, s rises and the
loads take more current. Each vga_cmfb draws 4 µA in its IB diode and 2 µA in its pair.

### Bias distribution

vga_bias makes every bias current from IBIAS. Only currents leave it, and each block
makes its own bias voltages.

| output | current | direction | to |
|---|---|---|---|
| IBN | 5 µA | sourced | vga_ctrl |
| IBP | 5 µA | sunk | vga_ctrl |
| ILREF1 | 2 µA | sunk | vga_gs1 replica load |
| ILREF2 | 4 µA | sunk | vga_gs2 replica load |
| IB1 | 4 µA | sourced | CMFB of stage 1 |
| IB2 | 4 µA | sourced | CMFB of stage 2 |

The NMOS mirror is a self-biased wide-swing cascode. The master current flows through a
res_high_po between the cascode gate and the main gate, so the cascode gate sits
I·R = 0.3 V above the main gate and the main device keeps about 0.25 V of Vds. The PMOS
mirror is a threshold-offset cascode. Regular-Vt main devices sit under lvt cascodes with
every gate on one node, so each main device keeps the difference of the two Vsg. Every
output is a whole number of the master's fingers (1.2 µm per µA for NMOS, 10.24 µm main
and 2.56 µm cascode per µA for PMOS), so narrow-width effects cancel. Each mirror has
one branch, so there is no second operating point and no start-up circuit.

### DC-offset canceller

Untrimmed, the chain's own offset at maximum gain would sit tens of mV at its output, more
than the output level at 1 % THD, and it would push one stage-2 load towards turn-off.
vga_dcoc closes a slow loop around the chain that holds the output near zero DC:

1. Each output feeds a 0.6 MΩ res_high_po low-pass. It loads the output with 1.6 µS at
   signal frequencies, under 1 % of stage 2's load gm, and it hides the sense pair's gate.
2. The sense pair is an undegenerated nfet_01v8 pair (W/L 6/6) on one shared tail of
   333 nA, with lvt cascodes on its gates and a PMOS mirror with lvt self-cascodes. Its
   current difference charges C_I (36 pF of MIM) between the integrator node VI and the
   reference DR, which sits 0.5 V under VDD.
3. A driver pair degenerated by 250 kΩ turns VI − DR into CORP − CORN, about 0.06 V/V, on
   7.7 kΩ loads whose shared CM resistor puts the correction's common mode 0.46 V under
   VDD, with 2 pF across the two.
4. CORP and CORN drive a correction pair in vga_gs1: half a pair unit a side, at the input
   pair's density, with its tail one unit of the stage's tail row. The correction acts as
   an input difference of (CORP − CORN)/20 at every r, so a stored correction holds when
   the gain steps, and its CM current is a fixed share of the tail that the stage's
   replica already counts.

The loop is a first-order high-pass whose corner grows with the gain A:

f_HP ≈ A · G_drv/20 · G_s/(2π C_I)

with G_s ≈ 3.7 µS the sense pair's gm and G_drv ≈ 0.06 the driver's gain at tt. It is
set at maximum gain, where it is highest, and falls with the gain. The residual output
offset is the sense pair's own input offset, with its mirror's current mismatch referred
through I/G_s = n·U_T (about 44 mV), plus the open chain's offset over the loop's DC gain
T_DC. A shared tail brings no tail mismatch into it. The peaking of the closed chain
comes from the poles inside the loop, mostly the low-pass with the sense pair's gate and
the mirror's node: about −20·log(1 − f_HP/f_p) for a pole at f_p, so f_HP stays about 30
times under them.

### Design values

These are the design values at tt, as the sizing scripts (`make sizes`) and the cell
netlists give them.

| value | symbol | design |
|---|---|---|
| reference overdrive | V_REF = I_B·R_F | 0.19 V |
| span | I_C·R_S = I_C·R_P | 0.279 V |
| law range | ymax | 0.42 |
| centre overdrive | V_0 = V_REF/(1 − ymax) | 0.33 V |
| numerator constant | k_num = 2·(1 − ymax)² | 0.67 |
| denominator constant | k_den = (1 − ymax)²/2 | 0.17 |
| window at tt | V_BOT to V_TOP | 0.34 to 1.26 V |
| window centre | V_MID | 0.80 V |
| window width | R_W·I_T/1.2 | 0.92 V |
| control full scale | I_C = 2·I_T | 1 µA |
| window current | I_X into R_X | 1 µA |
| reference current | I_B | 0.5 µA |
| normaliser reference | f = R_PY/R_P | 0.87 |
| numerator multiplier | M | 4 |
| scaler factor | K | 17.5 (vga_gs1), 35 (vga_gs2) |
| replica scale | N | 2.5 |
| load current per side | I_L | 4 µA (vga_gs1), 8 µA (vga_gs2) |
| current ratio | r | 1.2 to 14 |
| generator ratio | I_NUM/I_DEN | 0.30 to 3.5 |
| generator currents at window centre | I_NUM, I_DEN | about 1 µA each |

| resistor | value | sets |
|---|---|---|
| R_X | 335 kohm | V_BOT = I_X·R_X |
| R_W | 2.13 Mohm | window width |
| R_F, R_FP | 380 kohm | V_REF |
| R_S, R_P | 279 kohm | span |
| R_PY | 242 kohm | normaliser reference, 0.87·R_P |
| R_T1 | 60 kohm | normaliser common source S1 |
| R_Q | 162 kohm | normaliser cascode bias |
| R_Z, C_G | 100 kohm, 2 pF | window loop compensation |
| C_T | 3 pF | normaliser loop compensation |

### Simulated figures behind the design values

Each figure below names the run that gave it. All are from the schematic.

| figure | value | run |
|---|---|---|
| generator ratio with k_num = k_den = 0.34 | bowed by 0.6 dB | benches/blocks/ctrl_sweep.sp, tt |
| generator ratio with k_num = 0.67, k_den = 0.17 | within 0.25 dB of its least-squares line | benches/blocks/ctrl_sweep.sp, tt |
| r at VCTRL 0.3 and 1.5 V without the normaliser | 1.19 and 13.9 (tt), 0.97 and 11.6 (ss_cold), 1.48 and 15.8 (ff_hot) | ctrl bench (`signoff sim signoff/vga.toml ctrl`) |
| r at VCTRL 0.3 and 1.5 V with f = 0.887 | 1.226 and 14.75 (tt), 15.8 at the ss_cold top | ctrl bench, four corners |
| r at VCTRL 0.3 and 1.5 V with f = 0.867 | 1.196 and 14.35 (tt), every corner within 1.15 to 1.30 and 12.5 to 15.5 | ctrl bench, four corners |
| window loop phase margin | 84 to 99° wherever the loop gain exceeds 1, one crossing | `python3 tools/size_ctrl.py --loop CORNER`, VCTRL 0.32 V to VDD, four corners |
| normaliser loop | crossover 79 to 550 kHz, phase margin 78.8 to 90°, one crossing | loops bench, VCTRL 0.3 and 1.5 V, four corners |
| beta loop found at zero current (before the start-up devices) | 2 of 40 mismatch samples | ctrl bench, ss_cold, 40 mismatch samples |
| tail-to-injection error sigma(e) | about 0.56 % (vga_gs1), 0.47 % (vga_gs2) | estimated from the unit mismatch of benches/blocks/stage_unitmm.sp at ss_cold |
| sigma of the output offset of vga_gs1 at r_max, loads at L = 1 and L = 2 | 1.93 and 1.54 mV | benches/blocks/stage_mc.sp, ss_cold, 20 seeds |
| whole-VGA bandwidth at ss_hot, loads of vga_gs1 at L = 1 and L = 2 | 7.42 and 7.05 MHz | bw bench |
| CMFB phase margin with CC = 5 pF and 7.5 pF | 58 to 60° and 73 to 75° | benches/blocks/stage_chain.sp, tt |
| replica cascode margin in vga_gs2 with injection at L = 8 | 30 mV above Vdsat | benches/blocks/stage_chain.sp, ss_cold |

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | analog input | differential input from the low-pass filter, 12.3 to 13.3 pF per side |
| VOUTP, VOUTN | analog output | differential output into 2 pF per side, common mode VDD − Vgs of a load |
| VCTRL | analog input | gain control, 0.3 to 1.5 V, gain rises with VCTRL, input current up to 0.6 µA |
| IBIAS | current input | 10 µA into the pin |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V, also the substrate |

VOUTP follows VINP. The VCTRL pin draws a current that rises with VCTRL (0.5 µA at 1.5 V
and tt), so a source impedance of 10 kΩ, as in the testbenches, drops about 5 mV.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V | |
| temperature | −40 | 27 | 105 | °C | |
| VCTRL, dB-linear range | 0.3 | | 1.5 | V | 0 V to VDD is allowed, the gain is clamped outside |
| input common mode | 0.80 | 0.90 | 1.00 | V | |
| differential DC at the input | −1.5 | | 1.5 | mV | about, at maximum gain, including the chain's own offset under mismatch (VI swings about 0.5 V either side of DR, through the driver's 0.06 V/V and the correction pair's 1/20); a larger DC from the filter is not cancelled, and at maximum gain it drives the output hundreds of millivolts off zero |
| source resistance | | 200 | | Ω per side | as in the testbenches |
| load capacitance | | 2 | | pF per output to VSS | |
| IBIAS, tracking 1/R of res_high_po | | 10 × R_tt/R | | µA | 8.1 to 12.5 µA over the corners and crossings |
| IBIAS, fixed reference | 9 | 10 | 11 | µA | 9 to 10 µA if the passive crossings must hold |

The IBIAS range comes from doc/ibias.md. With a fixed IBIAS, the gain, bandwidth and
noise rows of the specification hold at the four corners from 9 to 11 µA, and the
dB-linear range misses at 8 µA (ff_hot) and at 12 µA (ss_hot). At the crossings where the
resistors move against the transistors the gain rows hold only from 9 to 10 µA, and the
project clamp rows miss there even at 10 µA. With an IBIAS of 10 µA × R_tt/R, where R is
the corner's res_high_po resistance, the window stays between 0.30 V and 1.22 to 1.28 V
at every corner and crossing that was run, and every gain and clamp row holds.

## Electrical characteristics

Conditions unless stated: VDD, temperature and process at the four corners of the
specification, input CM 0.90 V through 200 Ω per side, 2 pF on each output, IBIAS 10 µA,
gain at 1 MHz. Minimum and maximum are taken over the four corners, typical is tt
(1.80 V, 27 °C). The corners are tt, ss_cold and ss_hot (ss, 1.62 V, −40 and 105 °C,
res and cap high) and ff_hot (ff, 1.98 V, 105 °C, res and cap low). Every figure comes
from the extracted core (vga_gs1, vga_gs2 and vga_cmfb as drawn, capacitance extracted
by Magic) with vga_bias and vga_ctrl as schematic. The last column names the run, listed
under "Runs". These tables are from the chain before the DC-offset canceller was placed
around it (runs S, C, D, L, I at 484f2a2 and f00d900); with the canceller the rows of the
specification move by little (README, run S2: maximum gain 42.86 to 43.46 dB, bandwidth
5.95 to 7.40 MHz, noise at 1 MHz 7.06 to 10.61 nV/√Hz, power 1.073 mW at tt), and the
canceller's own figures are in "DC-offset canceller" below. Runs D, L and I were not
repeated with the canceller.

### Gain

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| dB-linear range | ±1.5 dB of the window's least-squares line, VCTRL 0.3 to 1.5 V | 32.05 | 35.24 | 37.93 | dB | S |
| maximum gain | VCTRL 1.5 V | 43.42 | 43.89 | 43.98 | dB | S |
| minimum gain | VCTRL 0.3 V | 5.80 | 8.64 | 11.26 | dB | S |
| gain slope | least-squares line over the ±1.5 dB window | 34.0 | 39.0 | 40.4 | dB/V | D |
| ±1.5 dB window, lower end | | 0.30 | 0.30 | 0.34 | V | S |
| ±1.5 dB window, upper end | | 1.18 | 1.26 | 1.44 | V | S |
| gain span in a transient | 1 MHz tone, VCTRL stepped 0.3 to 1.5 V | 32.25 | 35.41 | 38.16 | dB | S |
| mismatch: samples within ±2 dB of their own line over 30 dB | 40 samples each at ss_cold and ss_hot | 40 of 40 | | 40 of 40 | | S |
| mismatch: dB-linear range | same samples | 33.81 | | | dB | S |
| change of r for VCTRL 0 V or VDD | against r at 0.3 V or 1.5 V, generator and bias alone | 0 | 0.0009 | 0.21 | % | S |

The slope is lowest at ss_hot, where res_high_po is highest and the window, which is
I·R, is widest. With an IBIAS that tracks 1/R, the window ends move much less
(doc/ibias.md). The change of r beyond the control range comes from the generator's own
bench, which holds vga_bias and vga_ctrl alone.

### Frequency response

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| −3 dB bandwidth | maximum gain (VCTRL 1.5 V) | 6.24 | 7.51 | 7.83 | MHz | S, D |
| −3 dB bandwidth | middle gain (VCTRL 0.9 V) | 6.74 | 7.88 | 8.42 | MHz | D |
| −3 dB bandwidth | minimum gain (VCTRL 0.3 V) | 10.62 | 13.82 | 18.92 | MHz | D |
| gain at VCTRL 0.9 V | | 26.80 | 31.48 | 34.26 | dB | D |
| stage 2 alone, −3 dB bandwidth | driven by stage 1, maximum gain | 9.44 | 11.12 | 11.64 | MHz | C |

The bandwidth is taken against the gain at 10 kHz. Magic carries each load's p-well to
deep n-well junction at about a quarter of the kit diode's value. With the missing part
added, `make junction` at commit f00d900 gives 6.10 MHz at ss_hot against 6.24 MHz
without it.

### Noise

Input-referred, from .noise of the whole VGA, output density over the differential gain.
The 200 Ω source resistors are noiseless in these runs, so the figures are the IP's own
noise.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| input-referred noise | 1 MHz, maximum gain | 6.43 | 7.78 | 9.79 | nV/√Hz | S, D |
| input-referred noise | 100 kHz, maximum gain | 6.83 | 8.15 | 10.11 | nV/√Hz | D |
| input-referred noise | 10 kHz, maximum gain | 9.30 | 10.51 | 12.25 | nV/√Hz | D |
| input-referred noise | 1 kHz, maximum gain | 20.1 | 21.6 | 23.6 | nV/√Hz | D |
| input-referred noise | 1 MHz, middle gain (VCTRL 0.9 V) | 10.32 | 11.31 | 16.48 | nV/√Hz | D |
| input-referred noise | 1 MHz, minimum gain (VCTRL 0.3 V) | 26.7 | 27.2 | 33.1 | nV/√Hz | D |
| stage 1 alone | 1 MHz, maximum gain, loaded by stage 2 | 6.41 | 7.77 | 9.78 | nV/√Hz | C |

At lower gain the pair runs at less current, so the input-referred noise rises. Flicker
noise of the stage-1 loads and pair reaches the white floor at about 6 to 12 kHz at
maximum gain, and dominates below it (see "Noise contributions").

### Output, linearity and control

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| output common mode | any VCTRL from 0.3 to 1.5 V | 0.953 | 1.188 | 1.426 | V | D |
| output common mode, change over VCTRL 0.3 to 1.5 V | | | 2 | 3 | mV | D |
| CMFB static error (VCM − VREF) | worst of both stages, VCTRL 0.3 and 1.5 V | 2.7 | 4.3 | 9.5 | mV | C |
| output at 1 % THD, peak differential | minimum gain (VCTRL 0.3 V), 1 MHz | 36.3 | 44.0 | 50.7 | mV | L |
| output at 1 % THD, peak differential | middle gain (VCTRL 0.9 V), 1 MHz | 32.6 | 38.0 | 46.1 | mV | L |
| output at 1 % THD, peak differential | maximum gain (VCTRL 1.5 V), 1 MHz | 32.6 | 38.0 | 46.6 | mV | L |
| input capacitance per side | maximum gain, 1 MHz | 12.35 | 12.81 | 13.26 | pF | I |
| VCTRL input current | VCTRL 1.5 V | 0.45 | 0.54 | 0.60 | µA | D |
| gain-control settling, 0.3 → 1.5 V | VCTRL step, gain within 1 dB of its final value | 9.4 | 9.7 | 11.6 | µs | D |
| gain-control settling, 1.5 → 0.3 V | the same | 7.6 | 8.7 | 11.3 | µs | D |
| gain-control settling, 0.9 → 1.2 V | the same | 3.7 | 4.7 | 5.3 | µs | D |

The output common mode is VDD less the Vgs of a diode load, so it follows the supply and
the load's threshold: 0.95 V at ss_cold (1.62 V, −40 °C) and 1.43 V at ff_hot (1.98 V).
The DC-offset canceller must accept this range at its gate.

The output is linear only while each load's signal current stays well under its bias
current. The distortion is almost all third harmonic and its gain change at 1 % THD is
+0.13 to +0.33 dB (an expansion). You should keep the AGC target under 30 mV peak
differential at the output. The input capacitance is that of the stage-1 pair and its
replica, including the Miller share at stage 1's gain, so the filter's output stage must
drive about 13 pF per side at 1 MHz.

The settling time is counted from the start of the VCTRL step (a 100 ns edge through
10 kΩ) until the gain of a 200 µV peak, 1 MHz input tone stays within 1 dB of its final
value. The gain is read over one-period windows every 0.1 µs. After the 0.3 → 1.5 V step
at tt the gain stays at its old value for about 4 µs and then rises within about 5 µs, so
the control path is much slower than the 7.5 MHz signal bandwidth suggests.

### Supply, stability and start-up

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| supply power | maximum gain, from a settled transient, IBIAS included | 0.842 | 1.019 | 1.155 | mW | S (tt), D |
| stage-1 CMFB phase margin | worse of VCTRL 0.3 and 1.5 V | 76.1 | 80.2 | 84.0 | ° | S |
| stage-2 CMFB phase margin | worse of VCTRL 0.3 and 1.5 V | 76.5 | 79.1 | 82.4 | ° | S |
| start-up settling | 10 µs supply ramp, or from either VC rail, input CM 0.80 and 1.00 V | 30.7 | 32.7 | 38.2 | µs | S |
| generator window loop phase margin | worse VCTRL end | 86.7 | 92.9 | 96.1 | ° | S |
| generator normaliser loop phase margin | worse VCTRL end | 78.8 | 79.1 | 80.2 | ° | S |

Supply power was run at maximum gain only. Every start-up case reached the one operating
point (no case left unsettled). The generator's two beta loops are positive-feedback
loops whose loop gain stays under 1, so they have no unity-gain crossing.

## DC-offset canceller

vga_dcoc holds the output near zero DC at every gain (see "Theory of operation" for how).
The figures come from run S2 (`.ci/run` at commit f96972b: the canceller's rows at the
four corners and its mismatch rows at ss_cold and ss_hot) and from the records of
doc/dcoc.md (run R, `make dcoc-records`), on the extracted core with vga_bias, vga_ctrl
and vga_dcoc from their schematics.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| high-pass corner f_HP | VCTRL 1.5 V | 6.47 | 8.78 | 9.43 | kHz | S2 |
| high-pass corner f_HP | VCTRL 0.3 V | 0.12 | 0.17 | 0.21 | kHz | R |
| peaking | from f_HP to 5 MHz, against the gain at 1 MHz, worst of VCTRL 0.3, 0.9, 1.5 V | 0.208 | 0.218 | 0.246 | dB | S2 |
| residual output offset | VCTRL 1.5 V, settled, worse of the two integrator rail starts | 0.018 | 0.036 | 0.051 | mV | S2 |
| residual output offset, mismatch | 40 samples each at ss_cold and ss_hot, VCTRL 1.5 V | | σ 0.65 (ss_cold), 0.66 (ss_hot) | 3.06 | mV | S2 |
| DC loop gain T_DC | VCTRL 1.5 V | 393 | 1194 | 4762 | | S2 |
| settling from either integrator rail | output within 5 mV, VCTRL 1.5 V | 130.0 | 137.1 | 146.0 | µs | S2 |
| settling from either integrator rail | output within 5 mV, VCTRL 0.3 V | 163.0 | 163.0 | 367.9 | µs | S2 |
| output DC after a gain step | VCTRL 0.3 → 1.5 → 0.3 V, 3σ input offset (0.855 mV), 20 mV tone, from 12 µs after each step | 2.71 | 5.37 | 8.79 | mV | S2 |
| output DC after a gain step, settled | the same, at the end of each step | 0.051 | 0.106 | 0.280 | mV | S2 |
| output DC after a gain step, mismatch | the same, first 20 mismatch samples at ss_cold, from 12 µs after the step up | 0.9 | | 598.9 | mV | R2 |
| output DC after a gain step, mismatch, settled | the same, at the end of each step | 0.00 | | 4.35 | mV | R2 |
| gain change from the canceller | gain at 1 MHz against the open chain, largest over VCTRL 0.3 to 1.5 V | 0.041 | 0.041 | 0.047 | dB | S2 |
| recovery after a tone | 1 MHz, 51 mV peak out (1 % THD level), output DC back within 5 mV | 0.74 | 0.74 | 0.75 | µs | R |
| recovery after an overload | 0 to 0.4 V differential ramp over 100 µs, output DC back within 5 mV | 94.7 | 100.5 | 133.3 | µs | R |
| stage-2 load imbalance x_load | VCTRL 1.5 V, 40 mismatch samples each at ss_cold and ss_hot | | | 0.031 | | S2 |

The residual after a start from either rail is the sense pair's own offset, which is
small in the nominal circuit; under mismatch it is what the table's mismatch line gives.
Without the canceller the same mismatch samples leave the open chain's output offset at
RMS 53.4 mV and worst 144.4 mV at ss_cold (48.9 and 109.6 mV at ss_hot, run R), above the
32.6 mV output at 1 % THD in 23 of 40 samples.

Under mismatch, the maximum gain at ss_cold spreads with σ 1.46 dB (40.40 to 46.96 dB)
with the canceller, against σ 2.61 dB (41.98 to 53.18 dB) without it (design review R22);
the stage-2 load imbalance x_load falls from 1.06 to at most 0.030. The spread that is
left is the gain law's own mismatch (the generator's r at VCTRL 1.5 V, review-R2), and
it misses the project's row of 1.0 dB (signoff/pending).

A gain step upwards under mismatch is the canceller's weak point. The correction sits at
the chain's input, so an offset that sits there holds through a gain step (the nominal
rows, 8.79 mV worst). Under mismatch much of the offset sits after the correction pair
(stage 2 and the stage-1 loads); the correction stored at VCTRL 0.3 V stands for it at
the input and is multiplied by the gain step, so 12 µs after a step from 0.3 to 1.5 V the
output DC is up to 598.9 mV (run R2, 18 of the first 20 samples at ss_cold over 20 mV)
until the loop catches up, within 5 mV by the end of the step. If your AGC steps the gain
up by tens of dB, allow about 150 µs after it (six of the loop's time constants at maximum
gain, 24 µs at ss_hot) before you rely on the output; the gain during that time under
such an offset was not run (signoff/pending, review-R18).

![f_HP against VCTRL](fhp_vs_vctrl.png)

Power and area: the canceller draws about 45 µA from VDD by design (the driver's two
20 µA tails, 3.3 µA through the reference DR, the 0.33 µA sense tail and its 1 µA bias
current from vga_bias), 80 µW at 1.8 V. The power bench gives 1.073 mW for the whole VGA at
tt against 1.019 mW before the canceller (run S). C_I is 35.9 pF of cap_mim_m3_1,
134 × 134 µm (17 956 µm², under the 20 000 µm² budget); the correction's 2 pF takes
another 999 µm². vga_dcoc is not drawn yet, so its area is these capacitors plus about
1 750 µm of 0.35 µm res_high_po and the devices.

The canceller adds noise at 1 MHz: 8.50 nV/√Hz at tt and 10.61 nV/√Hz at ss_hot
against 7.78 and 9.79 nV/√Hz before it (run S). Most of it is the correction pair in
vga_gs1 and the driver's tails and loads seen through it. The specification's 12 nV/√Hz
holds at every corner; the 8 nV/√Hz stretch at tt is missed, and so is the plan's budget
of +0.3 nV/√Hz (signoff/pending).

## Noise contributions

The shares below come from one-point .noise runs of the whole VGA at maximum gain with a
noise summary at each point, so ngspice lists the output noise of every device. The
post script (benches/post_noise_spectrum.py) divides each by the differential gain and
adds the devices of each group as powers. Each device of the extracted stages is matched
to its schematic group by its model and terminal nets. The group totals add up to the
noise bench's figure (7.78 nV/√Hz at tt).

| block | devices | tt, 1 MHz (nV/√Hz) | share | ss_hot, 1 MHz (nV/√Hz) | share | tt, 10 kHz (nV/√Hz) | share |
|---|---|---|---|---|---|---|---|
| stage 1 | input pair (xm1, xm2) | 6.87 | 78.0 % | 8.71 | 79.2 % | 7.25 | 47.6 % |
| stage 1 | injection sources (xmi1, xmi2) | 2.80 | 13.0 % | 3.51 | 12.8 % | 3.07 | 8.5 % |
| stage 1 | diode loads (xml1, xml2) | 2.29 | 8.7 % | 2.71 | 7.7 % | 6.87 | 42.8 % |
| stage 2 | input pair (xm1, xm2) | 0.39 | 0.25 % | 0.48 | 0.24 % | 0.81 | 0.60 % |
| stage 2 | diode loads (xml1, xml2) | 0.15 | 0.04 % | 0.18 | 0.03 % | 0.70 | 0.45 % |
| stage 2 | injection sources (xmi1, xmi2) | 0.16 | 0.04 % | 0.20 | 0.04 % | 0.19 | 0.03 % |
| all others | stage 1's CM-sense resistors, tails, scalers, CMFB, generator, bias | 0.17 | 0.05 % | 0.21 | 0.05 % | 0.17 | 0.03 % |
| total | | 7.78 | | 9.79 | | 10.51 | |

At 1 MHz the flicker part of the stage-1 pair is 0.15 nV/√Hz and that of the stage-1
loads 0.95 nV/√Hz at tt, so stage 1 sets the figure through its thermal noise. At 10 kHz
the loads' flicker noise (6.5 nV/√Hz) is nearly as large as the pair's whole share. The
tails carry only common-mode noise. The same ordering holds at ss_cold and ff_hot (pair
75.6 to 79.6 %, injection 11.7 to 14.9 %, loads 8.3 to 9.1 % at 1 MHz).

## Typical characteristics

![gain against VCTRL at the four corners, with mismatch samples](gain_vs_vctrl.png)

Gain at 1 MHz against VCTRL at the four corners. The grey curves are the 80 mismatch
samples of run S (40 at ss_cold, 40 at ss_hot).

![frequency response at three gains](response.png)

Frequency response at minimum, middle and maximum gain at tt, and at maximum gain at the
other corners.

![input-referred noise spectrum](noise.png)

Input-referred noise density at maximum gain, 1 kHz to 10 MHz, at the four corners.

![THD against output level at three gains](linearity.png)

THD of the differential output against its level at 1 MHz, at three gains, tt. The dotted
line marks 1 %.

The PNGs are generated by tools/plots.py from the runs of `make datasheet` at commit
f00d900 (run D), with the mismatch samples of run S at commit 484f2a2 (its folder
build/signoff/vga given as `--signoff`). Every curve is from the extracted core with
vga_bias and vga_ctrl as schematic.

## Layout

vga_gs1, vga_gs2 and vga_cmfb are drawn by layout/core.py (gdstk). vga_bias and vga_ctrl
are not drawn yet. The drawn cells are clean in Magic and KLayout DRC and match in netgen
LVS (run C).

| cell | width (µm) | height (µm) | area (µm²) | instances in `vga` |
|---|---|---|---|---|
| vga_gs1 | 323.8 | 297.7 | 96 404 | 1 |
| vga_gs2 | 293.5 | 456.3 | 133 913 | 1 |
| vga_cmfb | 79.9 | 159.6 | 12 754 | 2 |

The drawn core takes 255 825 µm² (0.256 mm²) as cell areas, with no routing between the
cells counted. Each input pair sits with its replica in one common-centroid array with
dummies at both ends, and each diode load has its own isolated p-well inside one deep
n-well.

![vga_gs1 as drawn](layout_vga_gs1.png)
![vga_gs2 as drawn](layout_vga_gs2.png)
![vga_cmfb as drawn](layout_vga_cmfb.png)

## Behavioural model

model/vga.va is a Verilog-A model of the whole VGA for system simulation (the AGC loop,
the receiver chain). OpenVAF compiles it (`make build/model/vga.osdi`), and ngspice loads
it with `pre_osdi`. Its instance has the pins of `vga` in the same order:

```
.control
pre_osdi build/model/vga.osdi
.endc
.include build/model/vga_tt.spice
nvga vinp vinn voutp voutn vctrl ibias vdd vss vga_card
```

Each corner has its own card. The model bench (`signoff sim signoff/vga.toml model
--corner C`) writes it as model_card.spice in its run folder, and `make model` runs the
bench at the four corners and copies the cards to build/model/vga_CORNER.spice. The
bench derives every parameter from block simulations at that corner and never from the
whole VGA:

| block simulation | what the model takes from it |
|---|---|
| vga_ctrl with vga_bias, VCTRL swept 0 V to VDD | the generator law ln r(VCTRL) below, the VCTRL pin current, the IBIAS pin load, the control lag (63 % time of ln r after 50 mV steps) |
| vga_gs1 with its vga_cmfb on vga_bias's currents, the generator's I_NUM and I_DEN as ideal sinks at 12 points even in ln r, loaded by stage 2's input capacitance | gain at low frequency (cubic in ln r), pole (time constant, cubic in ln r), input capacitance, large-signal transfer at r_min, middle and r_max, input noise (white and flicker) at r_max, lag of the gain after a step of the sinks |
| vga_gs2 with its vga_cmfb, the same, input common mode from stage 1's output, 2 pF per output | the same, and the output common mode and its rise with the drive |
| vga_dcoc with vga_bias, the chain's outputs driven differentially around stage 2's output common mode, its outputs loaded like the correction pair's gates | the sense pair's transconductance and its limit, the integrator's capacitance and output resistance, the swing of VI, the driver's slope at balance and its pole, the sense low-pass poles; the small-signal runs are taken at balance, the input that puts VI on DR |

The model's equations, with x = ln r and u the control clamped softly to 0..1:

| part | equation |
|---|---|
| generator | ln r = ln r0 + ln(k_num + (1 + y)^2) − ln(k_den + (1 − y)^2), y = y_max (2u − 1), u = clamp((VCTRL − v_bot)/(v_top − v_bot)) |
| control path | VCTRL through a first-order lag tau_ctrl, then each stage's x through its own lag tau_k |
| stage gain | G_k = 10^(g_k(x)/20), g_k a cubic in x |
| large signal | v_od = v_exp/(2q) (ln F(1 + s) − ln F(1 − s)), s = s_max tanh(G_k v_id/(v_exp s_max)), F(a) = ln(1 + e^(a/w)), q sets the small-signal slope to exactly G_k |
| pole | one pole per stage, after the large-signal transfer |
| output | VOUTP, VOUTN = vocm + rise(drive) ± v_od2/2 |
| noise | e_n,k^2 (1 + f_c,k/f) at each stage's input |
| pins | input capacitance per side, VCTRL input current (v − v_bot)/r_w above the window, IBIAS load |

The generator law is the circuit's own pseudo-exponential law, fitted to within 0.066 to
0.068 dB of the generator's ratio over 0 V to VDD at every corner. The gain cubics fit
each stage within 0.008 dB.

### Agreement with the transistors

The model bench then sweeps the model and the whole VGA on transistors (extracted core,
schematic bias and generator) at the same corner, 1 MHz, VCTRL 0.3 to 1.5 V in 20 mV
steps, and prints the largest gap. The figures below are from run M (commit 484f2a2).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| largest gain gap, model − transistors (limit 0.5 dB) | 0.052 dB | 0.059 dB | 0.110 dB | 0.084 dB |
| model: dB-linear range | 35.24 dB | 37.95 dB | 35.17 dB | 32.01 dB |
| transistors: dB-linear range | 35.24 dB | 37.93 dB | 35.15 dB | 32.05 dB |
| model: maximum gain | 43.88 dB | 43.72 dB | 43.98 dB | 43.42 dB |
| model: −3 dB bandwidth at maximum gain | 7.62 MHz | 8.11 MHz | 6.31 MHz | 6.98 MHz |
| transistors: −3 dB bandwidth (run S) | 7.51 MHz | 7.83 MHz | 6.24 MHz | 6.96 MHz |
| model: input noise at 1 MHz, maximum gain | 8.08 nV/√Hz | 6.76 nV/√Hz | 10.04 nV/√Hz | 9.78 nV/√Hz |
| transistors: input noise (run S) | 7.78 nV/√Hz | 6.43 nV/√Hz | 9.79 nV/√Hz | 9.51 nV/√Hz |

With the canceller in both (run M3: the model bench at each corner on the commit that
takes the canceller's small-signal runs at balance, extracted core, schematic bias,
generator and canceller):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| largest gain gap, model − transistors (limit 0.5 dB) | 0.090 dB | 0.063 dB | 0.159 dB | 0.128 dB |
| model: dB-linear range | 34.75 dB | 37.55 dB | 34.68 dB | 31.50 dB |
| transistors: dB-linear range | 34.75 dB | 37.56 dB | 34.66 dB | 31.55 dB |
| model: f_HP at maximum gain | 8.71 kHz | 9.48 kHz | 6.46 kHz | 7.66 kHz |
| transistors: f_HP at maximum gain | 9.23 kHz | 9.95 kHz | 6.84 kHz | 8.11 kHz |
| model AGC settling, +20 / −20 / +30 dB | 28.4 / 33.8 / 26.2 µs | 27.0 / 32.4 / 27.3 µs | 32.3 / 38.3 / 30.2 µs | 25.6 / 33.9 / 22.8 µs |

The model's f_HP is 4.5 to 5.6 % under the transistors': the model's driver is linear in
VI − DR with its slope at balance, while the transistor driver's slope strays up to 70 mV
over the integrator's swing at ss_cold and ss_hot. The model's canceller has no mismatch,
so its residual offset is zero.

The model's bandwidth is 0.2 to 3.5 % high, because each stage carries one pole. Its
noise is 2.5 to 5.2 % high, because each stage's noise is taken alone at r_max, and
stage 2's is referred through stage 1's gain.

The first table of this section (run M) is from before the canceller. The model leaves
out the supply current, the supply rejection, the offset and every mismatch, the generator's own noise, the CMFB loops' dynamics and the behaviour of the
CMFB loops when a stage is driven far past its clip level (doc/overload.md). Its
large-signal transfer misses the block sweep by up to about 0.1 V near the knee. Use it
within one corner's card; it has no temperature or supply dependence of its own.

## AGC settling

The model bench closes an AGC loop around the model on a 1 MHz beat tone (doc/agc.md):
a full-wave detector with a 0.5 µs pole, an integrator of ln(target/level) on VCTRL at
18 000 V/s per neper, limited to 0 V to VDD, and a target of 20 mV peak differential,
4.3 dB under the lowest output at 1 % THD. The tone starts at 180 µV peak differential,
steps +20 dB at 40 µs, back −20 dB at 140 µs and +30 dB at 240 µs. The settling time is
the time after each step until the output stays within 1 dB of the target (run M, model):

| step | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| +20 dB: settling | 23.3 µs | 24.4 µs | 26.0 µs | 22.9 µs |
| −20 dB: settling | 30.7 µs | 30.6 µs | 35.5 µs | 30.1 µs |
| +30 dB: settling | 18.2 µs | 22.2 µs | 20.6 µs | 19.8 µs |
| settled output, each step | 20.1 to 20.5 mV | 20.2 to 20.3 mV | 20.1 to 20.8 mV | 20.1 to 20.9 mV |

At ff_hot the +30 dB step asks for a gain of 10.9 dB, under the clamped minimum gain
there (11.34 dB in the model, 11.26 dB on transistors in run S). The loop then rests at
the bottom clamp and the output settles at 20.9 mV, inside the 1 dB band.

`make agc-check` runs the three steps on transistors at tt and compares them with the
model (doc/agc.md). With the canceller in both (run A2) the transistors settle in 27.7,
33.0 and 27.0 µs and the model in 28.4, 33.8 and 26.2 µs, and the output peaks after the
+20 dB step at +27.0 dB over the target on transistors against +21.9 dB in the model,
which expands less at its knee. The other corners are run on the model only. The table
above (run M) is from before the canceller; run M3 gives the model's settling with it.

## Runs

ip/ and layout/core.py are the same at commits 484f2a2 and f00d900, so every run holds the
same design, with the MPNO cascode's gate on VSS. Commit f00d900 changes only the stab
bench (benches/stab.sp, which is also vga_core's cmfb bench) and takes the swapped-input
fault off signoff/pending.

| run | command | commit | what it gives |
|---|---|---|---|
| S | `make signoff` (signoff run of signoff/vga.toml, then signoff/vga_core.toml) | 484f2a2 | from signoff/vga.toml: every locked row of the specification at the four corners, 40 mismatch samples at ss_cold and ss_hot. 20 of 20 rows were met and the planted model fault was caught, and the verdict was SIGNOFF PASS |
| C | the same run | 484f2a2 | from signoff/vga_core.toml: DRC, LVS and extraction of the drawn cells, their rows at the four corners, the planted faults, the cell areas. DRC was clean, LVS matched, 5 of 5 rows were met and 3 of 4 fault entries were caught. The verdict was SIGNOFF OPEN, with the swapped-input fault's cmfb_pm entry, listed in signoff/pending at that commit, as the only miss |
| M | the same run | 484f2a2 | from signoff/vga.toml: the model bench at the four corners (block simulations, fit, model and transistor sweeps, AGC loop on the model) |
| D | `make datasheet` | f00d900 | `signoff sim benches/characterise.toml gain response noise_spectrum settle power --corner C --samples 0 -j 1 --out build/work_datasheet/runs/C` at each corner (with `linearity` added at tt), two at a time, then tools/datasheet.py and tools/plots.py |
| L | `make linearity` | f00d900 | output level at 1 % THD at three gains and four corners (doc/linearity.md). Run D repeats the tt case with the same figures |
| I | `make cin` | f00d900 | input capacitance per side at four corners (doc/characterisation.md) |
| B | `make ibias` and hand runs | f00d900 | gain, bandwidth and noise at IBIAS 8 to 12 µA at the four corners, and by hand the gain bench at the passive crossings at 8 to 12 µA and at every corner with an IBIAS that tracks 1/R (doc/ibias.md). The ctrl bench runs with a tracking IBIAS and the resistor deck are from commit a0d5102 and were not rerun |
| A | `make agc-check` | f00d900 | the +20 dB AGC step at tt on transistors and on the model, and their comparison (doc/agc.md) |
| A2 | `make agc-check` on a working copy | c6c6b07 | the three AGC steps at tt on transistors (extracted core, canceller in the chain) and on the model, and their comparison (doc/agc.md) |
| S2 | `.ci/run` on a clean clone (signoff run of signoff/vga.toml, then of signoff/vga_core.toml) | f96972b | with the canceller in the chain: every row of signoff/vga.toml at the four corners and the mismatch samples, the canceller's rows, the polarity fault. The model bench gave no figure at ff_hot, and σ of the maximum gain missed its row, so signoff/vga.toml did not pass |
| C2 | `signoff run signoff/vga_core.toml -j 2` on a working copy | cells and layout of 2648673 | DRC, LVS, extraction and rows of the drawn core with the correction pair in vga_gs1; SIGNOFF PASS, 4 of 4 fault entries caught |
| M3 | `signoff sim signoff/vga.toml model --corner C` at each corner on a working copy | f96972b with the model bench's canceller read at balance | the model with the canceller, and its agreement with the transistors |
| R | `make dcoc-records` on a working copy (its recover, fhp and open_offset runs) | f96972b | the canceller's records of doc/dcoc.md and the f_HP plot |
| R2 | `signoff sim benches/characterise.toml dcstep --corner ss_cold --samples 20 -j 4` on a working copy | c6c6b07 | the gain step on the first 20 mismatch samples at ss_cold (doc/dcoc.md) |

Runs S and C used the stab bench as it was before f00d900. That commit holds each CMFB
loop at its balance point at DC, so a loop of either sign is measured where it balances.
The phase margins of the design are the same with it (80.22° and 79.08° at tt on
vga_core's cmfb bench, as in runs S and C). It also catches the swapped-input fault,
whose patched copy gives a cmfb_pm of −104.2° at tt (`signoff sim signoff/vga_core.toml
cmfb --corner tt`). `signoff run signoff/vga_core.toml -j 2` at f00d900 ended SIGNOFF
PASS, with the rows of run C and all four fault entries caught.

Run D writes its figures to build/work_datasheet/runs/CORNER.log and prints the minimum,
typical and maximum of each, the gain slope and the noise shares of every corner. Runs S
and D agree wherever they share a bench (maximum gain, dB-linear range, bandwidth, noise
at 1 MHz, power at tt).

## What was not run

- The mismatch samples cover the gain bench only, at ss_cold and ss_hot. Bandwidth,
  noise, linearity, settling and the output common mode were run without mismatch.
- Supply power at minimum and middle gain, and the input capacitance at gains other than
  the maximum, were not run.
- The output level at 1 % THD was run at 1 MHz only.
- The gain-control settling was run for three VCTRL steps with a fixed tone, not with a
  signal at the 1 % THD level.
- The crossings of the operating ranges (doc/crossings.md) were run with the benches of
  the specification's rows, not with the datasheet benches of run D.
- vga_bias and vga_ctrl are simulated from their schematics in every run.
- The sign-off runs S, C and M were made at commit 484f2a2, with the stab bench before
  f00d900, and were not repeated in full at f00d900. Of the stab bench at f00d900 only
  the cmfb bench of signoff/vga_core.toml at tt was run, on the design and on the
  swapped-input copy.
- The ctrl bench with a tracking IBIAS and the resistor deck of doc/ibias.md were not
  rerun after commit a0d5102.
- With the canceller, runs D, L, I, B and the noise shares were not repeated. The gain
  step under mismatch was run on the first 20 samples at ss_cold only (doc/dcoc.md). vga_dcoc is simulated from its
  schematic in every run.
