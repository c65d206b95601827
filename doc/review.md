# yelder-vga: review table

One row per finding of the design review of the plan (R1 to R10), with the run or test
that shows it and its figure now. Every figure is from the schematic (no layout is drawn
yet). Two kinds of run are cited:

- **sign-off**: `signoff run signoff/vga.toml` (every bench at the four corners, 40
  mismatch samples at ss_cold and ss_hot); its figures are in README.md.
- **review C**: `python3 tools/review.py --corner C` (`make review` runs it at tt), which runs
  the sign-off benches through `signoff sim` at corner C and, by hand through
  tools/spice.py, benches/blocks/vga_margins.sp (the whole VGA),
  benches/blocks/stage_chain.sp and benches/blocks/stage_vcforce.sp (the two stages with
  their CMFBs on ideal bench currents). It was run at all four corners.

r_min and r_max are the ratio at VCTRL = 0.3 and 1.5 V; "not met" means the plan's
budget for that finding is missed, with the figure.

| # | finding | run or test | figure at tt | corners | status |
|---|---|---|---|---|---|
| R1 | the control window scales with R | sign-off `gain`: window ends (window_lo_v, window_hi_v) and max_gain_db | window 0.30–1.26 V, max gain 43.2 dB | ss_cold 0.32–1.32 V, 43.1 dB; ss_hot 0.34–1.44 V, 43.4 dB; ff_hot 0.30–1.18 V, 42.8 dB | held: the window stays inside 0.3–1.5 V and max gain ≥ 42.8 dB at every corner |
| R2 | r runs on past the window | sign-off `ctrl`: r at VCTRL 0, 0.3, 1.5 V and VDD (1.8 V at tt); project rows clamp_bottom, clamp_top; `power` at 1.5 V | r 1.196 / 1.196 / 14.35 / 14.35; clamps 0.0009 % / 0.0005 %; 0.974 mW | r_min 1.213 (ss_cold), 1.196 (ss_hot), 1.238 (ff_hot); r_max 15.3, 14.3, 13.1; clamps ≤ 0.21 % | clamps held, and r stays in [1.196, 15.3] at every corner (the PMOS source is normalised to the NMOS beta reference); r_min is 0.3 % under the plan's 1.2 at tt and ss_hot, and under mismatch it spreads with sigma 7 % (0.99 to 1.36, ctrl bench, ss_cold): listed |
| R3 | stage-1 pole loaded by stage 2's Miller capacitance | sign-off `bw`; each stage's own pole | 8.46 MHz | ss_cold 8.79, ss_hot 6.99, ff_hot 7.89 MHz | held (gs2 pair cascoded); each stage's own pole: not run yet |
| R4 | output conductance grows with r | review C: stage_chain.sp go_gl1, go_gl2 at r_min and r_max | gs1 0.021 → 0.080, gs2 0.013 → 0.029 | worst ff_hot: gs1 0.094, gs2 0.046 at r_max | held: ≤ 0.1 at every corner |
| R5 | offset at maximum gain starves a stage-2 load | sign-off `gain`: x_load per sample | 0 (no mismatch) | mismatch samples: x_load up to 1.41 (ss_cold; next 0.90), 1.03 (ss_hot) | not met (0.3 at 2 sigma budgeted), though all 80 samples keep ±2 dB over 30 dB (the mismatch row is 1.0 at both corners); listed |
| R6 | the scaler leaks into the gain | review C: stage_vcforce.sp, r with both VC pins forced 50 mV off their loop value | r_max 12.09: +7.3 % at −50 mV, −2.9 % at +50 mV; r_min 1.154: +0.7 % / +1.9 % | ss_cold r_max +8.1 %; ff_hot r_min +7.0 % | not met (≤ 1 % budgeted): a forced 50 mV moves s about twofold and with it the output CM, so tail and injection see other drain voltages; open |
| R7 | CMFB loop gain grows with r | sign-off `stab`: Tian probe at VCTRL 0.3 and 1.5 V | stage 1 75.6°, stage 2 77.0° (worst end: 0.3 V) | ss_cold 69.4° / 68.2°, ss_hot 81.8° / 81.7°, ff_hot 77.2° / 76.4° | held: ≥ 50° everywhere, and ≥ the plan's 60° |
| R8 | injection loses headroom at ff_hot | review C: vga_margins.sp, least Vds − Vdsat per block at r_min and r_max, input CM 0.80 and 1.00 V | gs1 177 mV, gs2 116 mV, cmfb 430 mV, bias 67 mV, generator −15 mV (xmdd, the DEN fold) | ff_hot: gs1 103, gs2 103, cmfb 188, bias −15 (xmp0c, the PMOS master's cascode), generator −54 mV (xmddc, the DEN fold's cascode); ss_cold: gs1 151, gs2 55, generator −47 mV (xmdd, the DEN fold at 2.7 µA) | held for the stages and CMFBs (≥ 55 mV at every corner, CM 0.80 and 1.00 V); not met (50 mV budgeted) for the bias PMOS master's cascode at ff_hot and the generator's DEN fold at tt, ss_cold and ff_hot: listed |
| R9 | noise budget left out the source and the hot corner | sign-off `noise`, noiseless source resistors (said in the deck) | 7.95 nV/√Hz | ss_cold 6.53, ss_hot 9.98, ff_hot 9.71 | held (≤ 12 every corner; the 8 nV stretch is met at tt); contribution list: the datasheet is not written yet |
| R10 | a starved tail flips the CMFB's sign and latches | sign-off `startup`: 10 µs supply ramp and starts from each VC rail, VCTRL 0.3 and 1.5 V, input CM 0.80 and 1.00 V (12 starts); review C headroom at CM 0.80 V | 29.2 µs, all 12 starts settle | ss_cold 32.2, ss_hot 34.9, ff_hot 26.8 µs | held: one operating point from every start at every corner; the generator's two beta loops have start-up devices (a zero-current state was found in the ctrl bench's mismatch samples) |

The devices that review C leaves out of each block's least margin, because they leave
saturation by design, are listed in tools/review.py (BY_DESIGN): the triode half of the
series pair that makes I_F1 = I_PA/2, the window cap M_SC above the window top (the top
clamp), the OTA_B mirror output below the window bottom (where that loop is open), the
start-up sense devices of the two beta loops (they hold their node at a rail while the
loop is on) and the normaliser loop's tail (the loop sets its current).

## Second review of the plan

Five cases from a second reading of the plan and the specification. Each was run as the
shortest simulation that shows it; the cases that held for the plan are entered here.

| case | what it says | run | result |
|---|---|---|---|
| 1 | the tail-to-injection error is multiplied by r, so the gain law fails at the top | the injection is derived from a matched replica of the actual tail (equal drain voltages) minus s·I_DEN; benches/blocks/stage_unitmm.sp (unit mismatch) and stage_mc.sp (20 seeds, ss_cold); sign-off `mismatch` row | held for the plan. With a 1/10 replica the error was about 1.5 % (1 sigma) and the mismatch row gave 37 of 40 at ss_cold; with a 1/2.5 replica and larger units, about 0.5 %, and the row gave 38 of 40 (0.95) at ss_cold; the two misses were the generator's (lowest r_max), and with the generator's mismatch reduced the row gives 40 of 40 at both corners |
| 2 | a series current-source clamp limits one end of each source only | sign-off `ctrl`: r at VCTRL 0 and 0.3 V, 1.5 V and VDD; project rows clamp_bottom and clamp_top | held for the plan. Both control currents are floored at 0 and capped at I_C before the two square-law sources, so each source has both its floor and its cap: r moves at most 0.21 % beyond either end at any corner (ff_hot, bottom) |
| 3 | the CMFB can latch when powered up at maximum gain, and the start-up bench need not test that | sign-off `startup`: ramp and both VC-rail starts at VCTRL 0.3 and 1.5 V, input CM 0.80 and 1.00 V; benches/blocks/stage_vcrail.sp (both VC pins held at the s = 1 rail, ss_cold, VCTRL 1.5 V, CM 0.80 V) | held for the plan. All 12 starts settle at every corner (worst 34.9 µs, ss_hot); with VC at the rail the gs1 tail keeps Vds 0.225 V against Vdsat 0.089 V, and the CM error pulls s off the rail |
| 4 | the range figures use the fitted line's rise, so 27 dB of gain can pass as 30 dB | tests/test_measure.py, test_lin_range_clamped_ends_trap: 27 dB ramp flat at both ends | held for the plan. The dB-linear range and lin30_2db_ok use the measured gain difference between the window's end points, and the window that maximises it; the test's clamped ramp reports 27 dB, not 30.9 |
| 5 | the scaler equations cancel the factor M | sign-off `gain` and `ctrl` | held for the plan. M = 4 is applied to the numerator only (tail 2·M·K·s·I_NUM, injection from the tail replica minus s·I_DEN), and the generator's I_NUM/I_DEN range 0.30–3.5 is stated at its ports; r runs 1.196–14.35 at tt and the dB-linear range is 36.2 dB |
