# Design failures

These are the design failures met while building yelder-vga, each with its cause and its
fix. Each figure names the run that showed it. Runs are on the schematic, by hand with
tools/spice.py, unless stated.

## vga_bias

- **Mirror outputs 10 to 20 % low** (first cut, tt: ILREF1 1.63 uA for 2 uA, IBP 4.41 uA
  for 5 uA). Cause: outputs drawn as single devices of other widths than the master
  (1.2 um against 6 um) met the narrow-width effect, and the self-bias resistor left the
  main devices only 0.17 V of Vds against a Vdsat of 0.15 V, so the cascodes' finite
  output resistance moved them. Fix: every output a whole number of the master's 1.2 um
  (NMOS) or 2.56 um (PMOS) fingers, and I*R raised from 0.2 to 0.3 V. The outputs now sit
  within 1 % of target at tt and within 3.5 % at ss_cold and ff_hot.

## vga_gs1, vga_gs2 (stages and scaler)

- **Operating point lands anywhere** (first cut, tt, benches/blocks/stage_chain.sp: the output
  CM and VC differed run to run). Cause: the kit diode pw2dn that stands for each load's
  p-well to deep n-well junction has a series resistance of 900e-12/area, a ~4e10 S branch
  in the matrix, and ngspice 45 then solves with µA-level KCL rounding errors. Fix: the
  junction is carried as its capacitance at about 0.6 V reverse bias on a kit cap_p2ps to
  VDD. The diode line stays in the netlist as a comment.
- **Tail and injection mis-ratioed at ss and ff** (first cut: a 20:2:1 set of different
  widths). Cause: the kit shifts Vth with total width (delvto) at the ss and ff corners, so
  devices of other widths do not ratio. Fix: every ratioed device is a repeated identical
  unit instance.
- **Tail drive mirror 16 % off at r_min** (first cut, uncascoded MPNO). Cause: its Vsd
  followed V(DT) while the master's sat near 0.5 V, a gds error of +16 % at r_min and +3 %
  at r_max. First fix: a cascode with its gate on the INUM pin held MPNO's Vsd near the
  master's. That cascode caused the limit cycle below, and its gate is now on VSS.
- **Common-mode limit cycle far past the clip level** (doc/overload.md, `signoff sim
  benches/overload.toml`, extracted core, at c81e430 and f1f3620: 130 to 317 mV peak to
  peak of CM at VCTRL 0.3 V from about 80 mV of DC input, at every corner). Cause: with
  one load off the CM loop has the wrong sign until VC reaches a cliff where INUM, and
  with it the gate of the MPNO cascode, has followed VC up, so MPNO leaves saturation;
  on that cliff the loop has 37 to 58 dB and −80 to −132° of margin. Fix: the cascode's
  gate on VSS, so it is a closed switch and MPNO keeps its Vsd whatever VC does. An
  overdriven CMFB now rests at its rail at every gain. Cost: MPNO's Vsd is larger than
  its master's again, so r rises by a few per cent and the dB-linear range falls by 0.55
  to 0.9 dB (ff_hot 32.05 dB against 30, `make signoff` at 484f2a2). r also moves more
  with VC: +10 % for 50 mV against +7.3 to 8.1 % before (review R6,
  benches/blocks/stage_vcforce.sp, schematic).
- **No headroom for a cascode on the DEN copy into X.** Cause: X rises towards VDD − |Vth|
  at r_min, where the X diode carries almost nothing. Fix: the DEN copy stays uncascoded.
  Its error is small against the replica tail at r_min, where the law is least sensitive.
- **gs2 injection mis-ratio 1.3 % at L = 2** (ss_cold). Cause: the X diode's Vsd (0.84 V) and
  the injection's (= Vgs of the load, 0.67 V) differ, and at L = 2 gds turns that into a
  ratio error, which r multiplies. Fix: injection and X diode at L = 4 (gds/ID 0.036).
- **CMFB railed at ff_hot, VCTRL = 1.5 V** (`signoff run`, schematic: stab could not measure
  cmfb1_pm, cmfb2_pm, with a loop gain of −47 dB). Cause: I_DEN falls to 0.29 µA there, and
  the load current K·s·I_DEN needed s = 1.4 with K = 10 (gs1) and 20 (gs2). Fix: K = 17.5 and 35 (14
  and 28 half-width scaler units, a 2-unit tail diode), so s stays within 0.07 to 0.80
  over I_DEN 0.29 to 3.4 µA. `signoff sim ... stab --corner ff_hot` then gives 84.7° and
  80.9° (loop gain 22 dB at VCTRL 1.5 V).
- **Mismatch yield 37 of 40 at ss_cold** (`signoff run`, schematic, mismatch row). Cause:
  the tail-to-injection error e is multiplied by r (ratio r(1+e)/(1+e·r)), and the 1/10
  replica of the tail (2 tail units against 20, X diode 1 unit against 5) matched the tail to about
  1.5 % (1 sigma, from the kit's unit mismatch, benches/blocks/stage_unitmm.sp). Fix: a 1/2.5
  replica (8 of 20 tail units, 4 of 10 pair units a side), tail units of 2.25 times the
  area at the same W/L, injection and X diode at L = 8 (gs1) and 6 (gs2), X diode 4 units
  against 5: about 0.56 % (gs1) and 0.47 % (gs2). Hand Monte Carlo
  (benches/blocks/stage_mc.sp, ss_cold, 20 seeds, ideal currents): sigma of gs1's gain span
  1.66 → 0.53 dB.
- **CMFB phase margin 58 to 60° at r_min** (tt, benches/blocks/stage_chain.sp) after the units
  grew. Cause: the larger gate area moved the tail-diode and X poles towards the loop's
  crossover. Fix: compensation 5 → 7.5 pF: 73 to 75°.
- **gs2 replica cascodes only 30 mV above Vdsat at ss_cold, r_max, with injection L = 8.**
  Cause: the X diode's Vsg reached 0.96 V. Fix: gs2 injection and X diode at L = 6: 66 mV.
- **gs2 gain +7.5 dB at r_max in one hand Monte Carlo seed.** Cause: a 4.6 mV offset at gs1's
  output unbalanced gs2's loads (x, design review R5). Partial fix: gs1 loads 7.75/2 (were
  4.5/1), which gives that seed an offset of 3.6 mV and gs2 an error of about +3 dB. The
  sigma of gs1's output offset went from 1.93 to 1.54 mV. Open: x reaches 0.84 in the
  40-sample run against 0.3 budgeted.

## vga_ctrl (generator)

- **The ideal law's k bowed by 0.6 dB on the kit's devices** (benches/blocks/ctrl_sweep.sp,
  tt). Cause: the kit's devices are not exactly square-law over the window. Fix: k_num and
  k_den set apart (0.67 and 0.17 by the unit counts of the constants), which brings the
  ratio to within 0.25 dB of its line at tt.
- **Window loop oscillated in the lower part of the window** (`signoff run`, schematic:
  startup at ff_hot, VCTRL 0.3 V, output CMs wandered ±5 mV for 150 µs;
  benches/blocks/ctrl_steady.sp: outputs ±12 % at ff_hot 0.3 V, 53 % p-p at tt 0.4 V;
  `tools/size_ctrl.py --loop`: phase margin −42° at tt, 0.4 V). Cause: OTA_B was
  Miller-compensated by 0.3 pF from B to GB, but the OTA is non-inverting from B to GB, so
  as the shunt M_SB's gm falls towards zero near the window bottom the capacitor closes a
  positive loop. Fix: the dominant pole on GB instead (2 pF MIM through R_Z = 100 kohm to
  VSS, the zero R_Z·C_G on node B's pole), a 0.2 µA tail and a 0.42/8 pair: phase margin
  84 to 99° at all four corners wherever the loop is closed; startup at ff_hot 16.0 µs
  (`signoff sim`, schematic).
- **2 pF on GB alone left 46 to 52° at the ss_cold window top.** Cause: node B's own pole
  (R_W with about 90 fF, near 1 MHz). Fix: R_Z in series with C_G puts a zero on that pole.
  Both are res_high_po, so they track over corners.
- **OTA_B gain fell to about 10 at ff_hot** (B 20 mV off V_BOT). Cause: a 1.1/4 lvt pair at
  a 0.1 µA tail had too little Vsg, the tail node sat at 0.57 V and MB2 went into triode at
  GB 0.48 V. Fix: a 0.42/8 pair (the narrow width raises |Vth|): tail node 0.87 to 1.24 V.
- **1 pF through 200 kohm with a 0.1 µA tail gave only 59°** (ss_cold, VCTRL 1.98 V).
  Fix: 2 pF, 100 kohm, 0.2 µA kept.
- **Ratio ends move −1.8 to +2.5 dB over the corners, and r_min falls to 0.96 at ss_cold**
  (`signoff sim ... ctrl`, schematic: r at VCTRL 0.3 V 0.965 at ss_cold, 1.48 at ff_hot;
  at 1.5 V 11.6 to 15.8). Cause: I_NUM comes from an NMOS and I_DEN from a PMOS square-law
  source, so the ratio follows beta_n/beta_p, which moves with the corner. A trial with the
  DEN source made an NMOS copy of the NUM one held the ends within 0.2 dB, but the
  specification names a PMOS square-law source for the denominator, so it was not taken.
  Fix: a weak-inversion translinear normaliser after the PMOS source, I_DEN = I_DENP ·
  8 I_A / I_PY, with I_PY a PMOS reference at 0.87 of the span (benches/blocks/ctrl_norm.sp,
  `tools/size_ctrl.py --norm`): r 1.196 to 1.238 at 0.3 V and 13.1 to 15.3 at 1.5 V over
  the four corners.
- **Normaliser gain 17 to 34 % high** (first try, L = 2; still 10 to 19 % at L = 4 or 8).
  Cause: the output device's drain sat on the fold (0.9 to 1.4 V) against 0.2 to 0.3 V for
  its partner, and a weak-inversion current depends on Vds. Fix: both signal-pair halves
  cascoded from one gate.
- **Normaliser 3 to 5 % off at the window ends.** Cause: its reference pair was unbalanced
  at tt (3 I_PA against 4 I_A), so the two pairs sat at other current densities. Fix:
  I_PY against 8 I_A, within 3 % at tt, with equal unit counts.
- **Normaliser loop oscillated at 5.9 MHz** (steady_pct 135 to 185 %) with 0.1 pF at its
  input. Cause: the poles of the large weak-inversion gates sit at a few MHz. Fix: a 3 pF
  MIM at the input node: 72 to 80°.
- **r_min 1.44 at ff_hot with the normaliser referenced at V_REF.** Cause: at 0.47 V
  overdrive the PMOS is about 7 % below the square law at ff_hot, which a reference at
  V_REF cannot see. Fix: reference the PMOS at 0.87 of the span (M_PY, R_PY).
- **Normaliser pair left 0.05 V of Vds at ff_hot** (lvt 10/1 cascodes, R_Q 250 kohm). Fix:
  unit-sized cascodes, R_Q for 0.14 to 0.30 V, and a regular-Vt tail to lift its input node.
- **r_max 15.8 at the ss_cold top with R_PY = 0.887 R_P.** Fix: 0.867 R_P.
- **The NMOS beta loop found its zero-current state** (`signoff sim ... ctrl --corner
  ss_cold --samples 40`, schematic: sample 35, and after the normaliser sample 24, r about
  0.01 at one VCTRL point, where the operating point landed with GA below threshold). Cause:
  each beta loop is self-biased and also balances with no current. Fix: a start-up device
  for each loop, on only while a weak inverter on the loop's diode node sees it off: no
  sample of the 40 lands in it since.
- **r spreads with mismatch, sigma 16 % at r_max** (ctrl bench, ss_cold, 40 samples; the
  two mismatch samples of the gain row that missed were the two lowest r_max). Cause: the
  NMOS reference voltage comes from a PMOS source of the IBP chain and the PMOS one from an
  NMOS sink of the IBN chain, and their ratio enters r squared (sample 3: the sink 8.9 %
  high). After the normaliser, which takes the PMOS side to the NMOS reference current,
  sigma is 7 %. Open, listed in signoff/pending.
- **Hand benches reported a false 6.3 % wander at tt.** Cause: the trapezoidal rule left the
  meter currents ringing ±3 % with every node flat. Fix: `method=gear` in the ctrl hand
  benches.

## vga_dcoc (canceller)

Runs of the canceller are `signoff sim signoff/vga.toml BENCH --corner C` on a copy of the
project with the cell as stated (extracted core, schematic bias, generator and canceller).

- **A second loop of the wrong sign.** Cause: the first cut took the driver's reference from
  the mirror's diode node, so the sense pair's signal reached both driver inputs and closed
  a proportional loop of the opposite sign through the correction. Fix: the driver's
  reference DR comes from its own bias unit and resistor and carries no signal.
- **The loop gain looked safe while the response peaked.** Cause: a Tian probe in the
  integrator path gave about 87° of phase margin, yet the closed chain rose by up to 0.45 dB
  above its 1 MHz gain (ss_cold). With a first-order high-pass the rise comes from where
  the loop gain's real part is negative: about −20·log(1 − f_HP/f_p) for a far pole f_p,
  so f_HP/f_p must stay under about 0.03. Fix: the peaking is judged on the closed chain
  (`hpf` bench) and the probe left the `dcoc` bench.
- **The correction's capacitor peaked the loop or its noise reached the input.** Cause: 6 pF
  across CORP/CORN with 25 kΩ loads put a pole near 0.5 MHz in the loop (0.45 dB peaking
  at ss_cold); with 1 pF the driver's tail noise, which goes wholly differential, raised
  the noise at ss_hot to 12.13 nV/√Hz. Fix: 7.7 kΩ loads on a shared CM resistor with 2 pF
  across them (pole near 5 MHz): 10.60 nV/√Hz at ss_hot.
- **The driver's tails left saturation at ss_cold.** Cause: 10 µA tails at L = 5 µm under
  a weak-inversion pair had too little Vds. Fix: 20 µA tails at L = 2.5 µm (Vdsat 0.08 V).
- **A larger sense pair peaked the loop by 0.99 dB** (pair W/L 12/12, 1 MΩ low-pass, ss_cold).
  Cause: the pair's gate capacitance with the low-pass resistor makes a pole near 200 kHz
  inside the loop. Fix: the pair at 36 µm² of gate.
- **A longer mirror peaked the loop by 0.36 dB** (mirror L 6 µm, ss_cold, f_HP 13.2 kHz).
  Cause: the mirror's gate area moved DA's pole down to about 350 kHz. Fix: L = 3 µm.
- **The residual missed 5 mV in 3 of 40 mismatch samples at ss_cold** (worst 6.21 mV,
  σ 1.57 mV; a sense pair degenerated by 0.75 MΩ on two split tails). Cause: the tails'
  and the mirror's current mismatch reach the input as ΔI/I times I/G_m, about 100 mV with
  that degeneration. Fix: an undegenerated pair on one shared tail: no tail term, and
  I/G_m = n·U_T, about 44 mV. σ 0.65 mV and worst 3.01 mV at ss_cold, σ 0.70 mV and worst
  3.15 mV at ss_hot (40 samples each, `residual` bench).
- **Without the degeneration the loop peaked by 0.48 dB** (ss_cold, f_HP 19.1 kHz, 20 pF of
  C_I). Cause: the degeneration's bypass capacitor had given a phase lead; without it the
  1 MΩ low-pass into the pair's gate (a pole near 300 kHz) shows. Fix: C_I 36 pF
  (18 000 µm² of MIM) and a 0.6 MΩ low-pass: 0.25 dB at ss_cold, 0.27 dB at worst over the
  four corners (`hpf`).
- **A gain step upwards under mismatch leaves up to 599 mV at the output 12 µs after it**
  (`signoff sim benches/characterise.toml dcstep --corner ss_cold --samples 20`, first 20
  samples, 18 over the 20 mV of the nominal row; run R2 of doc/dcoc.md). Cause: the
  correction is input-referred, which suits an offset at the chain's input (the nominal
  rows hold with a 3σ input offset), but under mismatch much of the offset sits after the
  correction pair, in stage 2 and the stage-1 loads; the correction that the loop stores
  at low gain for it is multiplied by the gain step. Not fixed yet: a correction split
  between the stages in proportion to where the offset sits, or a faster loop right after
  a gain step, are the ways open.

## Headroom of the bias mirrors and the generator

Figures from `python3 tools/review.py --corner C --margins` (schematic, both input CMs).

- **Bias PMOS master under Vdsat** (xmp0 −8 mV and its cascode xmp0c −14 mV at ff_hot,
  xmp0c −88 mV at the passive-high crossing). Cause: with an lvt main and a self-bias
  resistor, the main's Vsg at ff_hot is 0.43 V, less than both Vdsats (0.23 V each) plus
  100 mV, and no resistor value serves both devices. Fix: regular-Vt mains under lvt
  cascodes with common gates (a threshold-offset cascode).
- **That first fix starved the NMOS feed** (xmn4c −243 mV at ss_cold, 4.29 µA for 5 µA,
  with 12.8 µm regular-Vt mains and the resistor kept). Fix: the resistor removed and the
  mains four times wider (Vsg 1.19 V at ss_cold). xmn4c now has 64 mV.
- **Generator fold mains in triode** (xmdd −47 to −65 mV, xmfd −19 to −33 mV at the cold
  and passive-high cases). Cause: the VCP diode runs at a fixed 0.5 µA while the fold
  current spans 0.33 to 2.9 µA. Fix: mains 48/8 (were 16/8) and VCP 1.4/8. VCP at 1/8
  overshot: the fold master and its copy then differed by 0.18 V of Vsd at ff_hot.
- **The fold diode-side cascodes cannot keep 50 mV at the fold's least current** (xmddc
  −54 mV at ff_hot). Cause: the wide-swing master needs Vsg(main) ≥ Vdsat(main) +
  Vdsat(cascode) + 0.1 V, 0.31 V against 0.31 V for an lvt device at ff_hot. Fix: none
  needed, because they pass the sink current at any Vds. They are listed as by design in
  tools/review.py. The master-to-copy Vsd difference is at most 0.14 V (ff, 1.62 V,
  105 °C, r_max), about 0.3 % of current.
- **Output sinks at −26 mV** (NO 5/8 at 2.5 µA, passive-high crossing). Fix: 15/8. The
  master diode cascodes xmdmc and xmnmc then sit 21 to 47 mV above Vdsat at ff_hot, for
  the reason above, and are listed as by design.
- **M_T3C at −38 mV** (passive-high crossing, r_max), because D3 sits low when hot and
  fast. M_TT at L = 2 gave −16 mV. At L = 4 it gave +48 mV, but the DEN square-law source
  M_P was then left only 37 mV at ss_hot, r_min. Fix: M_TT at L = 3.5 and R_Q 162 kohm: +65
  and +102 mV. M_TT now runs in deep triode, so the normaliser's DC loop gain falls to
  24 dB at ss_hot, r_min (was 53 dB). Its phase margin rose to 79 to 90°, and accuracy
  holds because at DC all of M_P's current still flows into M_T3C.

## Loops of the generator

- **The beta loops have no unity crossing to give a phase margin** (`signoff sim
  signoff/vga.toml loops`, schematic). Cause: each is a positive-feedback self-biased loop
  with T at DC of −0.50 (NMOS) and −0.58 (PMOS), and |T| never reaches 1 (peak −4.7 to
  −6.4 dB over the corners). Fix: tools/measure.py loop_margin takes the least margin over
  every crossing and gives 180° where there is none, so the row fails once |T| reaches 1.
  The bench also prints each loop's peak |T|.

## Drawn core

Figures from `signoff run signoff/vga_core.toml` and `signoff extract` (extracted).

- **The stab bench could not judge a CMFB with its inputs swapped** (the planted fault
  cmfb_inputs_swapped, `signoff run signoff/vga_core.toml` at 2cc1cf3). Cause: closed at
  DC, each swapped loop latched at a rail, where its loop gain was −17.9 dB with no unity
  crossing, so cmfb_pm had no value. Fix: the bench holds each stage's VC pin at DC (a
  source through 1e12 H, the amplifier through 1 µF) at its balance point, found by a
  servo on the stage's own sensed CM and then by secant steps until the amplifier's
  output equals the held VC within 10 nV. There the swapped loop is positive feedback
  with a margin of −104.2° (`signoff sim signoff/vga_core.toml cmfb --corner tt` on the
  patched copy at f00d900); the design's margins are unchanged (80.22° and 79.08° at tt).
- **Magic's latch-up rule LU.3 in gs2's injection row.** Cause: the 28.4 µm fingers of the
  injection units put P-diffusion more than 15 µm from an n-tap. A split into nf = 4
  doubled the row's width. Fix: n-tap straps between those units, sizes kept.
- **Stage outputs carried about 320 fF of wiring** in the first drawing of gs1, against
  20 fF estimated on the schematic. Cause: each net's met3 trunk ran to the far side of
  the rows and its buses ran the full row length. Fix: trunks left of the items and buses
  only as long as their vias: about 180 fF on each gs1 output (36 to 39 fF of it coupling
  from each input to the opposite output). The whole VGA's bandwidth at ss_hot is 6.24 MHz
  extracted, against 6.99 MHz on the schematic (`signoff run signoff/vga.toml`).

## Model

Figures from `signoff sim signoff/vga.toml model` (extracted core, schematic bias and
generator).

- **A .dc sweep of a stage's differential input took seven minutes a stage.** Cause:
  past the clip level every point needed gmin stepping, and stage 2 at r_min oscillated
  there before 484f2a2 (doc/overload.md). Fix: a slow transient ramp from 0 V to 0.4 V, mirrored (the
  output is odd in the input, its common mode even) and fitted only where the output
  still rises steadily.
- **The first large-signal form missed the knee by up to 0.3 V.** Cause: a soft limiter
  inside an atanh cannot follow the expansion, the knee and the slow rise beyond it, and
  its fit ran to its bounds. Fix: the pair's share limited by a tanh and each load's log
  voltage floored softly as it turns off, three bounded parameters a point, interpolated
  over ln r as exp(quadratic). It still misses by up to about 0.1 V near the knee.
- **The model read 0.44 dB low at maximum gain (tt).** Cause: the large-signal form had a
  small-signal slope of 0.98 where the load turns off softly, so it scaled the fitted gain.
  Fix: the form is normalised to a slope of exactly 1 (0.05 dB at tt after it).
- **ngspice stopped with "argument out of range for db" on a faulty generator.** Cause:
  the form used abs() of the pair's share, whose derivative at zero drive is taken as 0,
  so the small-signal gain came out zero at some operating points. Fix: an odd form
  without abs().
- **Stage 1's pole at the top read 21 MHz against 13 MHz.** Cause: at low r the stage's
  response does not fall 3 dB below 3 GHz (feedthrough holds it up), and a quadratic in
  ln f_p through those capped values bent the top. Fix: each point's pole from its drop
  at 10 MHz, fitted over ln r as a time constant (cubic); the model's bandwidth at tt is
  then 7.66 MHz against the transistors' 7.51 MHz.
- **The planted generator fault's model run stopped at tt** (`signoff run
  signoff/vga.toml` at 7f4d080: "Timestep too small" in the AGC transient after the
  +30 dB step). Cause: far past a load's turn-off, ln(1 + e^z) underflowed to 0 in the
  model and its log became infinite. Fix: ln(ln(1 + e^z)) is taken as z below z = −30,
  in the model and in the fit alike.
- **The model bench stopped at ff_hot with the canceller** (`.ci/run` at f96972b: "model
  card: f_cor = inf"). Cause: the driver's proportional path was read where it lifts the
  transfer by 5 to 50 %, and at ff_hot it lifts it less than that anywhere, so the pole
  fit got nothing. Fix: for each pole on a grid from 100 kHz to 1 GHz the proportional
  path is a real least-squares fit below 3 MHz, and the pole with the smallest worst error
  is kept; a sweep that is not finite raises.
- **The model missed the chain by 2.36 dB at ss_cold with the canceller** (model bench on
  a working copy of f96972b with the grid fit). Cause: the canceller's small-signal runs
  were taken at zero input, where the integrator's own offset (123 µV in, times a DC gain
  near 2700) drives VI 0.43 V below DR, onto the steep part of the driver at ss_cold: the
  driver's slope read −0.77 V/V against −0.07 at balance, and the model's f_HP came out
  1.4 MHz. Fix: the small-signal runs are taken at balance, the input that puts VI on DR,
  found by the swing sweep and a sweep a hundred times finer around its crossing (0.063 dB
  at ss_cold after it, run M3). A first try took the balance from the coarse sweep alone,
  and VI still stood 0.35 V off, as the integrator's gain near balance is higher than
  over the step.

## Gain under mismatch

- **σ of the maximum gain stays above 1.0 dB under mismatch with the canceller** (1.46 dB
  at ss_cold, 1.13 dB at ss_hot, `.ci/run` at f96972b). Cause: with the loads balanced,
  what is left is the gain law's own mismatch. The generator's r at VCTRL 1.5 V spreads
  with σ 9.2 % at ss_cold (ctrl bench, 40 samples, schematic; r1 and r2 correlate at
  0.95, so the spread is in the generator's core, not in its output mirrors); σ 9.2 % of
  r alone is 0.77 dB, so the maximum gain follows about r^1.9. Second attempt, a sizing study on the same 40 samples
  (`signoff sim benches/mismatch.toml ctrl --corner ss_cold --samples 40` on working
  copies): four times the area of the output sinks, of the NUM and DEN folds or of the
  normaliser's TU devices cut σ(r) by at most 6 % of itself (7.94 → 7.45 %, 7.37 →
  7.00 %, 7.25 → 7.20 % on the samples each run completed); four times the area of the
  generator's resistors changed nothing (9.20 → 9.37 %); twice the width of every PU and
  NU unit halved the DEN current's spread (12.4 → 5.6 %) but moved the law (r at 1.5 V
  25.3 against 15.4) and left σ(r) at 8.8 %. No single group carries the spread, so the
  fix is a new sizing of the generator's core with its law re-centred. Not fixed yet.

## Run time

- **`.ci/run` took 92 minutes with the canceller** (the project's CI run of f96972b)
  against 35 aimed at. Cause: the gain bench's 84 runs take 338 s each on average, 61
  operating points a run, and every operating point needs gmin stepping: Newton from the
  devices' default biases does not converge within 400 iterations (a mismatch sample at
  ss_cold), and dynamic gmin stepping takes about 1100 iterations (3.6 s on the
  extracted core with the canceller, against under 1 s a point before it). A DC sweep of
  VCTRL continues no better: at tt each point again falls back to gmin stepping, with
  300 iterations allowed a point. With every node set from a converged point (.nodeset)
  an operating point takes 9 iterations, but ngspice sets nodesets only when it reads
  the netlist, so a sweep inside one run cannot carry them. Fix: one set of starting
  guesses for every run, written once from the operating point at ss_cold, VCTRL 1.1 V
  (benches/nodeset.inc, `make nodesets`), on the nets with names of their own. From it
  Newton converges in about 20 iterations at all but 1 or 2 of the 61 points of a nominal
  corner, and at all but 4 to 14 of a mismatch sample at ss_hot (those, at VCTRL 0.3 to
  0.74 V, fall back to gmin stepping); a gain run at ss_cold takes 66 s against 393 s.
  Newton then stops earlier than gmin stepping does, up to 0.024 dB of gain away at
  reltol 1e-3, so the benches that take the guesses (gain, gap and the model bench's
  chain sweep) run at reltol 1e-5, where the gains match those without them to 1e-4 dB.
  Sparse 1.3, ngspice's default, took 0.29 s a Newton iteration on the gap bench's two
  chains, KLU 0.06 s, so the benches on the fixture run KLU, each with its own option;
  the noise bench and the model's own decks stay on Sparse 1.3, since ngspice's .noise
  does not run with KLU. `.ci/run` on a clean clone of 171252b took 25 minutes on 8
  cores (run S3 of the README), with the same figures as before.
