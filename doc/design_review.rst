Design review
=============

The plan of yelder-vga was reviewed by reviewers who had no part in it. The first
round (R1 to R10) read the plan against the specification by hand calculation. The
second round (R11 to R16) read the first circuit on transistors and the plans of the
drawn core and the model. A second reading of the plan gave five more cases (S1 to S5).
A third round (R17 to R21) read the plan of the DC-offset canceller, and a fourth (R22,
R23) read the signed-off chain under mismatch and in the AGC loop.
Every fault is listed below with its severity, the fix or the reason for none, and the
test or run that covers it, with its figure now.

Two kinds of run are cited:

- **sign-off**: ``signoff run signoff/vga.toml`` (every bench at the four corners, 40
  mismatch samples at ss_cold and ss_hot) and ``signoff run signoff/vga_core.toml`` (the
  drawn core). Their figures are in the README.
- **review C**: ``python3 tools/review.py --corner C`` (``make review`` runs it at tt),
  which runs the sign-off benches through ``signoff sim`` at corner C and the hand benches
  of single blocks through tools/spice.py. It was run at all four corners.

The sign-off figures of R1 to R16 (but R5) and S1 to S5 come from ``make signoff`` at
commit 484f2a2 (both runs above), before the canceller. Those of R5 and R17 to R23 come
from ``.ci/run`` at commit f96972b (run S2, the canceller in the chain), and the model's
agreement from the model bench run by hand at each corner once its canceller fit reads the
driver at balance (run M3, ``signoff sim signoff/vga.toml model --corner C``). Both are on
the extracted core (vga_gs1, vga_gs2 and vga_cmfb as drawn) with the bias, the generator
and the canceller as schematic.
Figures of hand runs say which netlist they used. r_min and r_max are the current ratio
at VCTRL = 0.3 and 1.5 V. "Open" means that the budget of the plan for that
fault is missed, and the fault is listed in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run, figure, status
   * - R1
     - The control window is I·R, so it scales with R: a 0.45 to 1.35 V window at tt
       becomes 0.54 to 1.61 V at ss_hot, and the gain at 1.5 V falls to about 28 dB.
     - high
     - Window placed at 0.34 to 1.26 V at tt (V_MID about 0.80 V), so the R spread of
       ×0.89 to ×1.19 keeps it inside 0.3 to 1.5 V.
     - sign-off ``gain``: window 0.30 to 1.26 V and maximum gain 43.9 dB at tt; ss_cold
       0.32 to 1.32 V, 43.7 dB; ss_hot 0.34 to 1.44 V, 44.0 dB; ff_hot 0.30 to 1.18 V,
       43.4 dB. Held at the four corners. At the passive crossings with a fixed IBIAS the
       window reaches past either end (see R12).
   * - R2
     - r keeps rising past the window and falls under 1 below it: power 1.58 mW at
       ff_hot, injection cut off at 0.3 V, r unbounded with an AGC integrator at a rail.
     - high
     - Both control currents floored and capped before the square-law sources, so r stays
       in [1.2, r_max]; power, noise, headroom, offset and margin budgeted at r_max.
     - sign-off ``ctrl``: project rows clamp_bottom and clamp_top (at most 0.21 %, ff_hot);
       r 1.204 to 14.36 at tt, 1.204 to 15.35 over the corners; ``power`` 1.019 mW. Clamps
       held at the four corners. Open: under mismatch (``signoff sim benches/mismatch.toml
       ctrl``, 40 samples, schematic) r_min spreads with sigma 6 to 8 % and falls under
       1.2 in 18 of 40 samples at ss_cold (0.98 to 1.35) and 20 of 40 at ss_hot; at ss_hot
       3 samples still rise past 1.5 V (r at VDD up to 9.4 % above r at 1.5 V).
   * - R3
     - Stage 2's Miller capacitance loads stage 1's output: pole about 5.5 MHz, −3 dB
       about 4 MHz.
     - high
     - Stage 2's pair cascoded (lvt); stage 1's output node listed device by device.
     - sign-off ``bw`` (extracted): 7.51 MHz at tt, 6.24 MHz at ss_hot (least; 6.99 MHz
       on the schematic at 3f886d7). Stage 2's own bandwidth, driven by stage 1, from the
       core bench ``gs2`` (extracted): 11.1 MHz at tt, 9.44 MHz at ss_hot. Stage 1's own
       pole (sign-off ``model``, stage 1 alone into stage 2's input capacitance,
       extracted): 13.0 MHz at r_max at tt, 10.5 MHz at ss_hot. The whole VGA holds its row;
       open: the per-stage budgets, and the stage-1 node is not listed device by device.
   * - R4
     - Output conductance grows with r while the load's gm does not: the top of the curve
       bends and the window shrinks by about 5 dB.
     - medium
     - Cascoded gs2 pair, injection L ≥ 2 µm, long gs1 pair; g_o ≤ 0.1·gm_L at r_max.
     - review C, benches/blocks/stage_chain.sp (schematic, at 2429784, MPNO cascode on
       VSS): g_o/gm_L at r_max 0.082 (gs1) and 0.030 (gs2) at tt, 0.099 and 0.049 at
       ff_hot. Held.
   * - R5
     - DC offset at maximum gain starves a stage-2 load (imbalance x = G·(gm/ID)·V_os/2),
       and the gain jumps several dB.
     - high
     - Offset sigma ≤ 0.25 mV by area (lvt pair ≥ 1500 µm² a side, injection L = 8 and 6),
       tran tone ≤ 200 µV; the DC-offset canceller (R17 to R22) drives the output offset
       to zero, so the loads stay balanced.
     - sign-off ``gain`` with mismatch (extracted core, canceller in the chain): x_load at
       most 0.030 (ss_cold) and 0.031 (ss_hot) against 1.06 and 0.91 before the canceller
       (limit 0.3 in every sample); mismatch row 1.0 at both corners; dB-linear range at
       least 34.3 dB at ss_cold and 32.3 dB at ss_hot over the samples. Held.
   * - R6
     - The scaler leaks into the gain in moderate inversion: r −8 % at the bottom of the
       window, a ±0.6 dB bow.
     - medium
     - Generator outputs mirrored down to 1 to 2 µA full scale; steering pairs at IC ≤ 0.02.
     - review C, benches/blocks/stage_vcforce.sp (both VC pins forced 50 mV low, schematic,
       at 2429784, with the MPNO cascode on VSS): r_max +10.0 % at tt and ss_cold, r_min
       +10.4 % at ff_hot (stage 2; stage 1 +8.3 to +9.6 %), against 1 % budgeted. Open:
       the forced 50 mV moves s about twofold and with it the output CM, so tail and
       injection see other drain voltages; MPNO's Vsd now follows DT as well (it was +7.3
       to +8.1 % with the cascode gate on INUM).
   * - R7
     - The CMFB loop gain grows r-fold at maximum gain: phase margin 25 to 30°.
     - high
     - s·I_DEN subtracted at the µA level, mirror paths of equal depth; crossover at most
       p_slow/(3·r_max).
     - sign-off ``stab`` (Tian probe at VCTRL 0.3 and 1.5 V, extracted): 80.2° and 79.1°
       at tt, at least 76.1° over the corners (ss_cold). Held.
   * - R8
     - Injection sources lose headroom at ff_hot, where their Vsd is Vgs of the load.
     - medium
     - Injection Vdsat ≤ 0.35 V; Vds − Vdsat ≥ 50 mV for every current-defining device at
       r_min and r_max.
     - ``python3 tools/review.py --corner C --margins`` (benches/blocks/vga_margins.sp,
       schematic, input CM 0.80 and 1.00 V) at the four corners and the four crossings, at
       2429784 with the MPNO cascode on VSS: least Vds − Vdsat 51.0 mV in the stages (gs2
       replica cascode at ss_cold, r_max), 63.6 mV in the bias (ss_cold), 50.5 mV in the
       generator (ss, 1.98 V, −40 °C), 186.5 mV in the CMFBs. The devices that leave
       saturation by design (diode-side cascodes of the wide-swing masters, diodes that
       carry no current past the window, MPNO's series switch in the stages, down to
       −155 mV) are listed with their reasons in tools/review.py. Held.
   * - R9
     - The noise budget left out the source resistors and the hot corner; the 8 nV stretch
       is missed.
     - medium
     - The figure is the VGA's own noise (noiseless source resistors, said in the deck);
       the budget re-split.
     - sign-off ``noise`` (extracted): 7.78 nV/√Hz at tt, 9.79 at ss_hot (largest); the
       stretch is met at tt. The contributions are listed in the datasheet. Held.
   * - R10
     - A starved tail flips the CMFB's sign and latches the stage at input CM 0.80 V,
       ss_cold.
     - high
     - Headroom checked at input CM 0.80 V; uncascoded tails with Vdsat ≤ 0.15 V.
     - sign-off ``startup``: supply ramp and starts from each VC rail, VCTRL 0.3 and 1.5 V,
       input CM 0.80 and 1.00 V (12 starts): all settle, 38.2 µs at worst (ss_hot). Held.
   * - R11
     - The output is linear only to a few tens of mV: at tt and maximum gain, 1 mV in
       gives 253 mV out with HD3 17 % and the gain 4.8 dB high, because each load's signal
       current nears its bias current and a weak-inversion diode expands.
     - medium
     - The output level at 1 % THD is measured and stated at minimum, middle and maximum
       gain, and the AGC target must stay under it. A high-swing mode is weighed after the
       specification stands.
     - ``make linearity`` (benches/linearity.sp, four corners; doc/linearity.md): output
       at 1 % THD 32.6 to 50.7 mV peak differential (extracted, commit f00d900) over the three gains and four corners,
       almost all third harmonic. Stated in the README. Held.
   * - R12
     - The control window is I·R, so it follows IBIAS: 12 µA at ff, 1.98 V, 105 °C with
       res and cap high leaves a 26.3 dB dB-linear range.
     - medium
     - The IBIAS the IP needs is stated: a reference that tracks 1/R of res_high_po, or a
       fixed current held within the range over which every row holds.
     - ``make ibias`` (gain, bw and noise benches at IBIAS 8 to 12 µA, four corners;
       doc/ibias.md): with a fixed IBIAS every row of those benches holds from 9 to 11 µA at the four corners (8 µA at ff_hot gives 29.08 dB, 12 µA at ss_hot 29.62 dB); with IBIAS scaled as 1/R of res_high_po the gain and clamp rows hold at the four corners and at both passive crossings (gain extracted at f00d900; clamp rows from the ctrl bench at a0d5102, whose cells are unchanged since). Held. Stated in the README.
   * - R13
     - The stage-1 pair loads the filter with about 12 pF per side.
     - low
     - Stated in the README, so that the filter's output stage is sized to drive it.
     - ``make cin`` (benches/cin.sp, four corners; doc/characterisation.md): 12.4 to 13.3 pF per side at 1 MHz and maximum gain (extracted, commit f00d900).
       Held.
   * - R14
     - The generator's own loops (window, normaliser and the two beta loops) and its
       start-up were shown only by a hand script; the start-up bench watched the output
       CMs, which settle even with a dead beta loop.
     - medium
     - A loop-gain bench for each loop at both VCTRL ends and every corner, each a project
       row at 50°; the start-up bench also watches the generator's output mirror gates and
       the beta loops' nodes.
     - sign-off ``loops`` (Tian probe in each loop): window 86.7° (ss_cold) to 96.1°,
       normaliser 78.8° (ff_hot) to 80.2°; the beta loops are positive-feedback loops with
       \|T\| at most −4.7 dB, so they have no crossing (printed as 180°, and the row fails
       once \|T\| reaches 1). sign-off ``startup``: the generator settles in 14.1 to 16.9 µs
       from the ramp. Held. Not run: a planted dead beta loop against the start-up bench.
   * - R15
     - Each stage schematic carried kit cap_p2ps for the load p-well junctions (33 fF on
       each gs1 output) and for wiring. Magic has no device for cap_p2ps or pw2dn, so
       netgen would find devices with no layout.
     - high
     - Every cap_p2ps is deleted from the three drawn cells (the pw2dn lines stay as
       comments). Extraction carries the wiring, and the junction as overlap capacitance
       at about a quarter of the kit diode. The rest (33 fF on each gs1 output, 30 fF on
       each gs2 output, 24 and 22 fF on VREF1 and VREF2, from the drawn p-wells) is stated
       in a 'tool:' row of signoff/pending.
     - sign-off ``lvs`` of the drawn core: 3 of 3 cells match. ``make junction`` (the bw
       deck with the missing amount added, extracted, ss_hot): 6.10 MHz against 6.24 MHz
       without it (limit 5 MHz). Held.
   * - R16
     - A linear model cannot record the AGC step: at a +20 dB step the loads turn off for
       part of each half-cycle, the output expands and clips and its common mode rises.
     - high
     - Each stage of the model carries a large-signal transfer fitted to a block sweep of
       differential input at r_min, mid-range and r_max (pair share limited by a tanh, each
       load's log voltage floored softly as it turns off), ahead of its pole, and stage 2
       carries its output common-mode rise. The AGC integrator is limited to 0 V to VDD.
       The block sweep is a slow ramp from 0 V, used up to where the output stops rising
       (stage 2 broke into oscillation there at r_min before 484f2a2, doc/overload.md).
     - sign-off ``model`` at every corner (gain_err_db at most 0.11 dB; AGC steps of +20,
       −20 and +30 dB on the model); ``make agc-check``: the +20 dB step on the model
       against the transistors at tt (doc/agc.md). Held.
   * - S1
     - The tail-to-injection error is multiplied by r (ratio r(1+e)/(1+e·r)), so the gain
       law fails at the top.
     - high
     - Injection from a matched 1/2.5 replica of the actual tail (equal drain voltages)
       minus s·I_DEN; units sized by area.
     - benches/blocks/stage_unitmm.sp: e about 0.5 % (1 sigma) at r_max; sign-off
       ``mismatch``: 40 of 40 at ss_cold and ss_hot (37 of 40 with the first 1/10
       replica). Held.
   * - S2
     - A series current-source clamp limits one end of each source only.
     - high
     - Both control currents floored and capped before the two square-law sources.
     - sign-off ``ctrl``: clamp_bottom and clamp_top at most 0.21 %. Held.
   * - S3
     - The CMFB can latch when powered up at maximum gain, and the start-up bench need not
       test that.
     - high
     - The start-up bench starts from each VC rail at both VCTRL ends and both input CMs.
     - sign-off ``startup``: 12 starts settle at every corner; benches/blocks/stage_vcrail.sp
       (VC held at the rail, ss_cold, VCTRL 1.5 V, schematic, at 2429784 with the MPNO
       cascode on VSS): gs1 tail Vds 0.189 V against Vdsat 0.128 V, and VCM 59 mV under
       VREF, so the loop leaves the rail. Held.
   * - S4
     - The range figures used the fitted line's rise, so 27 dB of gain could pass as 30 dB.
     - high
     - Both range figures use the measured gain difference between the window's end points.
     - tests/test_measure.py, test_lin_range_clamped_ends_trap: the clamped 27 dB ramp reads
       27 dB. Held.
   * - S5
     - The scaler equations could cancel the factor M.
     - medium
     - M = 4 applies to the numerator only; the I_NUM/I_DEN range 0.30 to 3.5 is stated at
       the generator's ports.
     - sign-off ``gain`` and ``ctrl``: r 1.196 to 14.35 and a dB-linear range of 35.2 dB at
       tt. Held.
   * - R17
     - A swapped canceller loop can pass an operating-point or undisturbed bench, and a rail
       start can break the locked start-up row.
     - high
     - The canceller's benches start from each integrator rail (.ic) and settle by
       transient; the rail starts are the canceller's own settling rows (at most 200 µs at
       VCTRL 1.5 V, 2 ms at 0.3 V). The locked start-up row keeps its cases (supply ramp,
       each VC rail) with the canceller in the chain; C_I sits between VI and DR, so the
       correction starts near zero on a supply ramp.
     - sign-off ``dcoc``: settled within 5 mV after at most 146.0 µs at VCTRL 1.5 V and
       367.9 µs at 0.3 V (worst start, four corners); ``startup``: at most 63.2 µs. The
       polarity fault (the low-pass outputs swapped) is caught by dcoc_residual: 683.6, 751.4, 662.3 and 411.4 mV at tt, ss_cold, ss_hot and ff_hot (limit 5 mV). Held.
   * - R18
     - An AGC gain step brings the offset back when the correction is injected at a fixed
       current after the variable gain.
     - high
     - The correction is referred to the input: a correction pair in vga_gs1 (half a pair
       unit a side, its tail one unit of the tail row), so a stored correction holds at
       every gain; f_HP grows with the gain and is set at maximum gain.
     - sign-off ``dcstep`` (3σ input offset of 0.855 mV, 20 mV tone, VCTRL 0.3 → 1.5 → 0.3 V):
       output DC at most 8.79 mV from 12 µs after each step, 0.280 mV settled, with the
       offset at the input only. Under mismatch (doc/dcoc.md, run R2, first 20 samples at
       ss_cold) the step up leaves up to 598.9 mV 12 µs after it (18 of 20 over 20 mV),
       as the offset after the correction pair is corrected at the input too; every
       sample settles within 5 mV. Open.
   * - R19
     - The residual budget ignored the integrator's finite gain.
     - high
     - Budget 3σ(sense) + 3σ(open)/T_DC ≤ 5 mV: an undegenerated sense pair on one shared
       tail (no tail mismatch; the mirror's current mismatch referred through n·U_T) and a
       cascoded integrator.
     - sign-off ``dcoc``: T_DC 393 to 4762 (limit 100); ``residual``, 40 samples each: worst 2.99 mV at ss_cold (σ 0.65 mV) and 3.06 mV at ss_hot (σ 0.66 mV).
       σ(sense) is at the plan's 0.7 mV. Held.
   * - R20
     - The bandwidth figure was taken inside the high-pass, and the benches that build the
       chain from its blocks left the canceller out.
     - high
     - measure.f3db takes −3 dB from the passband maximum and fails on a response that never
       falls; vga_dcoc is in every bench that builds the chain (stab, ctrl, loops, startup),
       which take IBIAS from the fixture's parameter.
     - tests/test_measure.py: the 20 kHz high-pass with two 9.7 MHz poles reads 6.24 MHz,
       and a flat response raises; sign-off ``bw``: at least 5.95 MHz; ``stab``: CMFB phase margin at least 76.5°. Held.
   * - R21
     - Matched push-pull halves cannot hold the gain law, and the model's stage blocks left
       the canceller out.
     - high
     - The correction's CM current is a fixed share of stage 1's tail, which its replica
       counts; the sense network loads each output with 1.6 µS (0.8 % of gm_L2) through a
       0.6 MΩ low-pass. The model's stage-1 block includes the correction path, and the
       model carries the canceller (sense low-pass, transconductor, integrator, driver).
     - sign-off ``gap``: at most 0.047 dB between the chain with and without the canceller
       over VCTRL; ``model``: model agreement @@MODEL@@ dB. Held.
   * - R22
     - Maximum gain is not held under mismatch (σ 2.61 dB at ss_cold, x_load 1.06).
     - high
     - The canceller holds the loads balanced; rows on the gain bench's mismatch runs:
       σ(max gain) ≤ 1.0 dB and x_load ≤ 0.3 in every sample, at both slow corners.
     - sign-off ``gain``, 40 samples each: x_load at most 0.031; σ of the maximum gain
       1.46 dB at ss_cold and 1.13 dB at ss_hot (40.40 to 46.96 dB and 41.26 to 46.11 dB). Open for σ: the loads are balanced, and what is left is the gain law's own
       mismatch (the generator's r at 1.5 V, review-R2), listed in signoff/pending.
   * - R23
     - The model's AGC settling was optimistic on the step that was not checked (+30 dB,
       18.2 µs in the model against 27.0 µs on transistors).
     - medium
     - ``make agc-check`` runs all three steps on transistors at tt; the model's control lag
       follows VCTRL (generator lag against the window position, each stage's lag against
       ln r).
     - ``make agc-check`` (doc/agc.md, run A2 on a working copy of c6c6b07: extracted core,
       schematic bias, generator and canceller, the canceller in both): the model settles
       the +20, −20 and +30 dB steps within +2.5, +2.5 and −2.9 % of the transistors'
       (27.7, 33.0 and 27.0 µs on transistors). Held.
