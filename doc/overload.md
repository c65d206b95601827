# Overload

When you drive the VGA far past its clip level at minimum gain, the common-mode loops of
the gain stages break into a limit cycle. This record gives what was run and what is
still open. The fix is not made yet, and signoff/pending lists the case.

## What was seen

The model bench sweeps each stage alone (with its vga_cmfb, on vga_bias's currents, the
generator's currents as ideal sinks, extracted core) with a slow ramp of DC differential
input from 0 to 0.4 V. At r_min (VCTRL near 0.3 V) and tt, stage 2's output and its
common mode start to oscillate from about 0.12 V of input, with about 0.3 V peak-to-peak
on the common mode at roughly 0.3 to 0.4 MHz. At the middle and highest ratios no
oscillation was seen over the same ramp. The model fits each stage's transfer only up to
where its output stops rising, so the model does not show the oscillation.

## Runs

Commands: `signoff sim benches/overload.toml BENCH --corner C --samples 0 -j 1 --out
build/work_osc/...`, at commit f1f3620 (extracted core, schematic bias and generator).

| bench | case | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| overload_stage | stage 2 alone at r_min, DC input ramp: input where the oscillation starts | not measured (no figure printed) | 370 mV | 130 mV | none up to the end of the ramp |
| overload_hold | whole VGA, VCTRL 0.3 V, DC differential input held 50 µs: output CM peak-to-peak at 60 mV | 0.06 mV | 0.02 mV | 0.18 mV | 174 mV |
| overload_hold | the same at 80 mV | 293 mV | 292 mV | 231 mV | 0 |
| overload_hold | the same at 100 to 300 mV | 231 to 272 mV | 283 to 317 mV | 130 to 251 mV | 0 to 122 mV |

At VCTRL 0.3 V the whole VGA oscillates at every corner once the DC differential input
reaches about 80 mV (60 mV at ff_hot), which puts the stage-2 loads past turn-off. The
overload_loop bench shows both CMFB loops with 25 to 32 dB of loop gain and 76 to 110° of
margin at the operating point with no input, and with less than 0 dB of loop gain once
20 mV of DC input turns a load off at VCTRL 1.5 V. A limit cycle between the regulating
state and the state where one load is off fits these figures; the cause is not
established.

## What was not run or is still open

- The cause and a fix (for example a clamp that keeps each load's current above a floor,
  or a CM sense that stays linear when a load turns off) are not established. No change
  was made to ip/ or layout/.
- A 1 MHz tone was run at ff_hot only (50 mV and up at three gains) with no oscillation
  seen there; the tone case at the other corners was not summarised here.
- In normal use, under the AGC, stage 2 sees a few millivolts, far from this level.
