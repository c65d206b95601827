# AGC loop

The AGC loop holds the VGA's output at a fixed level on a radar beat tone while the tone
steps in amplitude. It is a testbench part and not part of the IP. benches/agc_loop.sp
holds it as two subcircuits that any deck can include: `agc_source`, the tone with its
schedule of steps, and `agc_loop`, the detector and the integrator that drives VCTRL.
Both are behavioural (ngspice B sources, ideal R and C) and sit outside the VGA, between
its output and its VCTRL pin, never inside or between its blocks.

| subcircuit | ports | connects to |
|---|---|---|
| `agc_source` | VINP_SRC, VINN_SRC, VDD, VSS | the fixture's inputs through 200 Ω per side |
| `agc_loop` | OUTP, OUTN, VCTRL_SRC, VDD, VSS | VOUTP and VOUTN; VCTRL_SRC drives VCTRL through the fixture's 10 kΩ |

## Tone schedule

The source is a 1 MHz tone in antiphase around a common mode of 0.90 V. Its peak
differential amplitude follows a fixed schedule. Each edge ramps the amplitude linearly
over one period (`tedge`, 1 µs) while the carrier runs on, so the steps change amplitude
only and never phase. Every edge starts at a zero crossing of the carrier.

| from | amplitude (peak differential) | step | settled gain for 20 mV out |
|---|---|---|---|
| 0 | a0 = 180 µV | | 40.9 dB |
| t1 = 40 µs | 1.8 mV | +20 dB | 20.9 dB |
| t2 = 140 µs | 180 µV | −20 dB | 40.9 dB |
| t3 = 240 µs | 5.69 mV | +30 dB (from a0) | 10.9 dB |

The settled gains span 30 dB, and a0 places that span in the narrowest control range,
at ff_hot. There the gain runs from 11.26 dB (VCTRL 0.3 V and below, clamped) to
43.42 dB (clamped from about 1.2 V), which leaves 2.5 dB at the top but is 0.36 dB short
at the bottom. After the +30 dB step at ff_hot the loop therefore rests at the bottom
clamp, and the output settles at 20.9 mV, inside the 1 dB band (model bench of
`make signoff` at commit 484f2a2). At tt the gain runs from 8.64 to 43.89 dB, which
leaves 2.3 and 3.0 dB. These gains are from the gain bench of the same run, on the
extracted core.

The post script and the compare script read t1, t2, f0 and the target from the defaults
of the `.subckt` lines, so every instance must keep the default schedule and target.

## Loop

The loop rectifies v(OUTP) − v(OUTN) full-wave and filters it with one pole. Scaled by
π/2, the detector's output is the level (the peak of a sine). The error is
ln(target / level), in nepers, and an integrator turns it into VCTRL_SRC:

dV/dt = kint · ln(target / level)

The gain of the VGA is linear in dB against VCTRL and the error is a logarithm, so the
loop gain is kint · S, where S is the gain law's slope in Np/V, at every level. A +30 dB
step and a −20 dB step see the same small-signal loop.

| parameter | value | reason |
|---|---|---|
| `target` | 20 mV peak differential | 4.3 dB under 32.6 mV, the lowest output at 1 % THD over the corners and gains (doc/linearity.md); the THD at 20 mV is 0.2 to 0.3 % at tt |
| `taud` | 0.5 µs | detector pole, well under the control path's lag and with tolerable ripple (below) |
| `kint` | 18 000 V/s per neper | crossover 7e4 to 9e4 rad/s at tt (below) |
| `vfloor` | 1 µV | floor of the level, so the logarithm stays finite with no signal |
| clamp | 0 V to VDD | a conductance of 1 S holds the integrator at either rail; VCTRL_SRC is the integrator clamped to the same range |

The integrator is an ideal 1 nF capacitor fed by a behavioural current with a 1 GΩ leak,
which gives the node a DC operating point and costs under 0.001 dB of level error. The
clamp is continuous, so the integrator leaves a rail as soon as the error changes sign,
with no windup. Use min and max for such clamps: ngspice's limit() is a statistical
function and does not clamp.

### Loop gain

At tt the gain law's slope is 35 to 41 dB/V (4.0 to 4.7 Np/V) over the settled points of
the schedule (gain bench of `make datasheet` at commit f00d900), so kint puts the
crossover at 7e4 to 9e4 rad/s (11 to 14 kHz). Two lags follow the integrator: the
detector pole (0.5 µs) and the control path of the VGA itself (VCTRL to gain). A hand
run of 50 mV VCTRL steps with a tone, on the schematic at tt (tools/spice.py, before
commit 484f2a2 and not rerun), gave that path a time constant of about 2 µs at mid-range
and near the top, and about 3 µs near VCTRL 0.4 V, where the +30 dB step settles. The
crossover sits near a third of 1/(0.5 µs + 3 µs), so the loop is close to critically
damped. A linear loop would settle a 20 dB error to 1 dB in about ln(20)/ωc, or 33 to
43 µs. On transistors the output expands at the step (below), so the first error is larger
and the settling shorter.

The full-wave rectified tone carries a 2 MHz ripple of 2/3 of its mean. The detector pole
leaves ±10 % of it, and the integrator turns that into about 0.15 mV of VCTRL ripple
(0.006 dB of gain). The output settles about 0.5 % (0.05 dB) over the target. About
half of that is because the loop averages the logarithm of a rippling level, and the
rest because the detector reads the mean of a slightly distorted tone, not its peak.

The loop gain was chosen from hand runs at tt of benches/agc_tran.sp extended to the
whole schedule (tran to 340 µs, kint and taud set on the `xloop` instance), with the
configuration benches/agc.toml (extracted core, schematic bias and generator). These
runs are not part of any target, and they were made before the MPNO cascode's gate moved
to VSS (commit 484f2a2) and were not rerun after it. The undershoot is the lowest level
after a step, in dB against the target.

| kint (V/s/Np) | taud | settling +20 / −20 / +30 dB (µs) | worst undershoot |
|---|---|---|---|
| 25 000 | 1 µs | 13.0 / 19.8 / 30.0 | −2.14 dB (+30 dB step) |
| 27 000 | 0.5 µs | 13.5 / 18.5 / 25.6 | −1.29 dB (+30 dB step) |
| 22 000 | 0.5 µs | 19.0 / 24.4 / 19.0 | −0.30 dB (+30 dB step) |
| 18 000 | 0.5 µs | 26.2 / 31.4 / 25.9 | none |
| 15 000 | 1 µs | 31.0 / 38.2 / 31.0 | none |

The chosen loop (18 000, 0.5 µs) keeps a factor of about 1.4 in loop gain before the +30 dB
step undershoots by 1 dB at tt.

## Transistor run

benches/agc_tran.sp puts the whole VGA (benches/fixture.sp) in the loop at tt and runs
the +20 dB step only. It starts the integrator at VCTRL 1.172 V and the detector at the
target's mean (both by `.ic`), lets the loop trim for 40 µs at a0, and runs through the
step to t2 = 140 µs. It writes agc_tran.txt (time, v(voutp) − v(voutn), v(vctrl) and the
detector) and its post script, benches/post_agc_tran.py, prints the figures. Run it
alone with:

```
signoff sim benches/agc.toml agc_tran --corner tt --samples 0 -j 1 --out build/work_agc/tran
```

benches/agc.toml is of kind models, with the tt corner of the specification and the
same cells and layout keys as benches/characterise.toml, so the run uses the extracted
netlists of vga_gs1, vga_gs2 and vga_cmfb with the schematics of vga_bias and vga_ctrl.
It takes about 4 minutes.

The level is the peak amplitude of each period of the differential output, half its
peak-to-peak value (tools/measure.py period_peaks), in dB against the target. The
settling time is the last time after t1 at which that level is outside ±1 dB of the
target, interpolated between the middles of the periods (step_settle_time); the last 5
periods before t2 must be inside the band, or the run fails. The settled level is the
mean over the last 10 µs before t2 (settled_level). The post script also fails when the
level over the 10 µs before t1 is not within 1 dB of the target.

| figure | meaning | tt |
|---|---|---|
| `agc_up20_settle_us` | settling to within 1 dB of 20 mV after the +20 dB step | 27.19 µs |
| `agc_up20_level_mv` | settled output level, peak differential | 20.11 mV |
| `agc_a0_level_mv` | output level over the 10 µs before the step | 20.20 mV |
| `agc_up20_peak_db` | highest level after the step, against the target | +27.14 dB |
| `agc_up20_min_db` | lowest level after the step, against the target | +0.05 dB |
| `agc_a0_vctrl_v` | VCTRL over the 10 µs before the step | 1.1472 V |
| `agc_up20_vctrl_v` | VCTRL over the last 10 µs | 0.6344 V |

These figures come from the extracted core (schematic bias and generator), made by
`make agc-check` at commit f00d900, with the MPNO cascode's gate on VSS (commit
484f2a2). The level stays above the target all the way down, so the step has no
overshoot. Just after the step the output reaches +27 dB rather than +20 dB, because the
diode loads expand when their signal current nears their bias current
(doc/linearity.md). The first period is lopsided (about +81 and −367 mV) while the
output common mode moves.

## Check against the model

`make agc-check` runs the transistor run above into build/agc/tran, then the model bench
of the specification's configuration,
`signoff sim signoff/vga.toml model --corner tt --samples 0 -j 1 --out build/agc/model`,
and then benches/agc_compare.py. The model bench must write agc_model.txt in its run
folder (build/agc/model/spec/model/tt/) with the columns time, v(outp) − v(outn) and
v(vctrl) over the whole schedule, at least to t2. The compare script finds the +20 dB
step at t1 in that file and measures both waveforms with the same code (the figures of
the table above). It prints them side by side with their difference (model less
transistors). It fails when either waveform is missing, garbled or short of t2, or when
either loop has not settled at a0 before t1. No limit is set on the difference.

The model's deck must start its loop near the settled state for a0, as agc_tran.sp does
with `.ic`. Without it the integrator starts at VDD (no signal at the first time point),
and coming down through the clamped top of the gain law takes longer than t1.

At commit f00d900 the model bench writes agc_model.txt, and `make agc-check` gives:

| figure | transistors | model | model − transistors |
|---|---|---|---|
| `agc_up20_settle_us` | 27.19 µs | 23.29 µs | −3.91 µs |
| `agc_up20_level_mv` | 20.11 mV | 20.50 mV | +0.39 mV |
| `agc_a0_level_mv` | 20.20 mV | 20.12 mV | −0.09 mV |
| `agc_up20_peak_db` | +27.14 dB | +21.95 dB | −5.19 dB |
| `agc_up20_min_db` | +0.05 dB | +0.20 dB | +0.15 dB |
| `agc_a0_vctrl_v` | 1.1472 V | 1.1471 V | −0.0001 V |
| `agc_up20_vctrl_v` | 0.6344 V | 0.6270 V | −0.0074 V |

Both loops settle at a0 at the same VCTRL. The model expands less at its knee, so its
output peaks 5.2 dB lower after the step and it settles 3.9 µs sooner. The model's
settling is the same as in the model bench of `make signoff` at commit 484f2a2.

## Coverage

The check covers the +20 dB step at tt, on the extracted core with schematic bias and
generator, against the model at the same corner. It does not cover:

- the −20 dB and +30 dB steps on transistors, which ran only in the hand runs of the loop
  gain table above (the model runs the whole schedule);
- any corner other than tt, mismatch, or supply and temperature variation;
- noise, because ngspice devices are silent in transient;
- the AGC loop as a circuit: the detector and integrator are behavioural.
