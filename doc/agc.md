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
detector pole (0.5 µs) and the control path of the VGA itself (VCTRL to gain). The model
bench measures that path in its two parts at every corner. At tt the generator's ln r
makes 63 % of a 50 mV VCTRL step in 1.5 µs at mid-range, 3.0 µs at 0.4 V and 5.4 µs at
0.35 V, and each stage follows a step of its sinks in 0.4 µs near r_max and 1.5 to 1.9 µs
near r_min. The path is therefore slowest at the bottom of the window, where the +30 dB step
settles (VCTRL 0.39 V). The crossover sits near a third of 1/(0.5 µs + 3 µs), so the
loop is close to critically damped. A linear loop would settle a 20 dB error to 1 dB in
about ln(20)/ωc, or 33 to 43 µs. On transistors the output expands at the step (below),
so the first error is larger and the settling shorter.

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

benches/agc_tran.sp puts the whole VGA (benches/fixture.sp), DC-offset canceller
included, in the loop at tt and runs the whole schedule. It starts the integrator at
VCTRL 1.172 V and the detector at the target's mean (both by `.ic`), lets the loop trim
for 40 µs at a0, and runs through the three steps to t3 + 100 µs = 340 µs. It writes
agc_tran.txt (time, v(voutp) − v(voutn), v(vctrl) and the detector) and its post script,
benches/post_agc_tran.py, prints the figures. Run it alone with:

```
signoff sim benches/agc.toml agc_tran --corner tt --samples 0 -j 1 --out build/agc/tran
```

benches/agc.toml is of kind models, with the tt corner of the specification and the
same cells and layout keys as benches/characterise.toml, so the run uses the extracted
netlists of vga_gs1, vga_gs2 and vga_cmfb with the schematics of vga_bias, vga_ctrl and
vga_dcoc. Add `--schematic` to run every cell from its schematic. The run takes about 8
minutes on the extracted core (run A2 below) and about 3 minutes on schematics.

Each step is measured over its own slot: the +20 dB step from t1 to t2, the −20 dB step
from t2 to t3 and the +30 dB step from t3 to 340 µs. The level is the peak amplitude of
each period of the differential output, half its peak-to-peak value (tools/measure.py
period_peaks), in dB against the target. The settling time is the last time after the
step at which that level is outside ±1 dB of the target, interpolated between the middles
of the periods (step_settle_time). The last 5 periods of every slot must be inside the
band, or the run fails, and so does a level over the 10 µs before t1 that is not within
1 dB of the target.

| figure | meaning |
|---|---|
| `agc_a0_level_mv` | output level over the 10 µs before t1, peak differential |
| `agc_a0_vctrl_v` | VCTRL over the 10 µs before t1 |
| `agc_STEP_settle_us` | settling to within 1 dB of 20 mV after the step |
| `agc_STEP_level_mv` | settled output level, the mean over the last 10 µs of the slot |
| `agc_STEP_peak_db` | highest level in the slot, against the target |
| `agc_STEP_min_db` | lowest level in the slot, against the target |
| `agc_STEP_vctrl_v` | VCTRL over the last 10 µs of the slot |

STEP is `up20`, `down20` or `up30`. The model bench prints the settling time, the
settled level and the highest level of each step from its own loop.

## Check against the model

`make agc-check` runs the transistor run above into build/agc/tran and, at the same time,
the model bench of the specification's configuration,
`signoff sim signoff/vga.toml model --corner tt --samples 0 -j 1 --out build/agc/model`.
Then benches/agc_compare.py reads agc_tran.txt and the model bench's agc_model.txt
(build/agc/model/spec/model/tt/, with the columns time, v(outp) − v(outn) and v(vctrl)),
measures both waveforms with the same code (the figures of the table above) and prints
them side by side with their difference (model less transistors). It fails when either
waveform is missing, garbled or short of 340 µs, when either loop has not settled at a0
before t1 or at the end of a slot, or when the model's settling time of any step is more
than 20 % away from the transistors'.

The model's deck must start its loop near the settled state for a0, as agc_tran.sp does
with `.ic`. Without it the integrator starts at VDD (no signal at the first time point),
and coming down through the clamped top of the gain law takes longer than t1.

The model carries the lags of the control path as they vary (doc/datasheet.md): the
generator's lag follows the window position, and each stage's lag follows ln r, both
fitted from the block simulations. With one lag for the generator (the mean of three steps
at 0.5, 0.85 and 1.2 V) and one for each stage (at mid-range), as at commit 529482e, the
model settled the +30 dB step in 18.2 µs at tt (run M of doc/datasheet.md, commit
484f2a2), against about 27 µs on transistors, because that step ends near VCTRL 0.39 V,
where the path is slowest.

The figures below are from `make agc-check` on a working copy of commit c6c6b07 (run A2:
the canceller as it is now in both the transistors and the model, the extracted core
vga_gs1, vga_gs2 and vga_cmfb, vga_bias, vga_ctrl and vga_dcoc from their schematics):

| run | command | what it gives |
|---|---|---|
| transistors | `signoff sim benches/agc.toml agc_tran --corner tt --samples 0 -j 1 --out build/agc/tran` | transistors, the whole schedule |
| model | `signoff sim signoff/vga.toml model --corner tt --samples 0 -j 1 --out build/agc/model` | the model bench at tt, with its AGC loop on the model |
| comparison | `python3 benches/agc_compare.py build/agc/tran/spec/agc_tran/tt build/agc/model/spec/model/tt` | the comparison below |

| figure | transistors | model | model − transistors |
|---|---|---|---|
| `agc_a0_level_mv` | 20.17 mV | 20.12 mV | −0.05 mV |
| `agc_a0_vctrl_v` | 1.1593 V | 1.1586 V | −0.0007 V |
| `agc_up20_settle_us` | 27.67 µs | 28.36 µs | +0.70 µs (+2.5 %) |
| `agc_up20_level_mv` | 20.10 mV | 20.21 mV | +0.11 mV |
| `agc_up20_peak_db` | +27.01 dB | +21.92 dB | −5.09 dB |
| `agc_up20_vctrl_v` | 0.6364 V | 0.6337 V | −0.0027 V |
| `agc_down20_settle_us` | 33.00 µs | 33.83 µs | +0.83 µs (+2.5 %) |
| `agc_down20_level_mv` | 20.12 mV | 20.10 mV | −0.02 mV |
| `agc_down20_min_db` | −20.03 dB | −20.07 dB | −0.04 dB |
| `agc_down20_vctrl_v` | 1.1589 V | 1.1584 V | −0.0004 V |
| `agc_up30_settle_us` | 27.01 µs | 26.23 µs | −0.78 µs (−2.9 %) |
| `agc_up30_level_mv` | 20.08 mV | 20.08 mV | −0.00 mV |
| `agc_up30_peak_db` | +30.70 dB | +30.62 dB | −0.08 dB |
| `agc_up30_vctrl_v` | 0.3915 V | 0.3913 V | −0.0003 V |

Every step of the model settles within 3 % of the transistors', and both loops settle at
the same VCTRL. Neither loop undershoots by more than 0.1 dB after an up step (the lowest
levels are +0.005 dB on transistors and −0.10 dB in the model). After the +20 dB step the
output peaks 5.1 dB lower in the model than on transistors, because the diode loads
expand when their signal current nears their bias current (doc/linearity.md) and the
model's large-signal transfer misses the block sweep by up to about 0.1 V near that
knee. After the +30 dB step, which drives both stages far past their knee, the two peaks
agree within 0.1 dB. The first cut of the canceller, run the same way on schematics at
commit 529482e, gave +2.3, +2.0 and −3.2 %.

## Coverage

The check covers the three steps at tt, on the extracted core with vga_bias, vga_ctrl and
vga_dcoc from their schematics, against the model at the same corner. It does not cover:

- vga_dcoc as drawn (it is a schematic);
- any corner other than tt on transistors (the model bench runs its own loop at every
  corner), mismatch, or supply and temperature variation;
- noise, because ngspice devices are silent in transient;
- the AGC loop as a circuit: the detector and integrator are behavioural.
