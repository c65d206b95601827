# Overload behaviour

When an input drives a gain stage past its clip level, the pair steers nearly all of its
tail to one side. The load on the other side would then need a negative current, so it
turns off, and that output is held only by its injection source and by the two CM-sense
resistors that tie it to the other output. The sensed common mode rises, and the stage's
CMFB raises VC to bring it down. In the current design the loops oscillate at the lowest
gain past the clip level, and at the middle gains in bands of input just past it. This record gives the
runs that show it, the cause, and a one-connection fix that is proposed here and is not
yet applied to ip/ or layout/.

## Normal overload

Well past the clip level at the middle and highest gains, each overdriven CMFB runs VC up
to its top rail and stays there. Nothing oscillates, the off output sits near VDD and the
sensed CM stays 0.2 to 0.3 V above VREF while the overload lasts. When the input returns
to 0 V, VC slews back (2 µA into the 7.5 pF of CC) and every CM and VC net is back within
5 mV of its operating point after 9 to 35 µs:

| corner | VCTRL 0.3 V | 0.6 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| tt | 10.3 µs | 13.0 µs | 16.6 µs | 25.7 µs |
| ss_cold | 8.8 µs | 13.7 µs | 18.2 µs | 26.8 µs |
| ss_hot | 13.2 µs | 15.5 µs | 18.7 µs | 35.1 µs |
| ff_hot | 9.3 µs | 11.3 µs | 15.4 µs | 24.0 µs |

These are from the overload_dc bench (ramp to 0.4 V differential over 100 µs, back to
0 V at 101 µs), current design. At VCTRL 0.3 V (except ff_hot) and at ss_cold 0.6 V the
time counts from an oscillating state. The proposed fix gives the same times within
0.5 µs where the current design did not oscillate.

## Oscillation past the clip level

Figures from `signoff sim benches/overload.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 -j 2 --at vct=...` at commit c81e430 (overload_hold at f1f3620), on the
extracted core (vga_gs1, vga_gs2 and vga_cmfb as drawn, from `make layout`) with vga_bias
and vga_ctrl as schematic. The input CM is 0.90 V through 200 Ω per side, 2 pF loads each
output. The ip/ and layout/ files are those of a85553b, unchanged up to these commits.

| bench | what it does |
|---|---|
| overload_stage | stage 2 with its CMFB alone, sinks at r_min as ideal currents (tt values), input CM 1.20 V, DC ramp to 0.4 V over 100 µs |
| overload_dc | whole VGA, the same ramp, then back to 0 V at 101 µs and 39 µs of recovery |
| overload_hold | whole VGA stepped from rest to one DC level (10 to 300 mV) and held 50 µs |
| overload_tone | whole VGA with a 1 MHz tone of 50, 100, 200 and 400 mV peak differential for 60 µs from rest |
| overload_loop | return ratio of each CMFB loop (Tian probe at VC, as in the stab bench) at DC inputs 0 to 300 mV |
| overload_vcsweep | each VC forced by a source and swept, the sensed CM (VCM) printed, at 0 V and 0.3 V in |

Each bench runs at every corner in one command, for example

```
signoff sim benches/overload.toml overload_hold --corner tt,ss_cold,ss_hot,ff_hot \
    --samples 0 -j 2 --at vct=0.3,0.6,0.9 --out build/overload/hold
```

and takes 1 to 4 minutes a corner and VCTRL value (overload_vcsweep about 7 minutes).
The post script benches/post_overload.py prints each figure. A swing counts as an
oscillation when the peak-to-peak of a CM or VC net, less a straight line, exceeds 20 mV
in every 5 µs window to the end of the ramp (or over the last 25 µs of a hold), and in a
tone run when the output CM holds a line between 20 and 900 kHz. The lowest bin of that
band (25 kHz) is the settling of VC after the tone starts, not a line.

The block run reproduces the oscillation that the model bench met on stage 2 at r_min:
from 70 mV of input at tt, VC sits at 1.71 V and the output CM swings 253 mV peak to
peak, with its largest line at 220 kHz.

On the whole VGA, the DC ramp gives:

| corner | VCTRL | oscillates | from (input) | CM swing, stage 2 / stage 1 | main line |
|---|---|---|---|---|---|
| tt | 0.3 V | yes, to the end | 70 mV | 244 / 246 mV | 140 kHz |
| ss_cold | 0.3 V | yes, to the end | 90 mV | 274 / 303 mV | 80 kHz |
| ss_cold | 0.6 V | yes, to the end | 10 mV or less | 288 / 285 mV | 120 kHz |
| ss_hot | 0.3 V | yes, to the end | 70 mV | 147 / 213 mV | 140 kHz |
| ff_hot | 0.3 V | no (at the ramp's speed) | | | |
| every corner | 0.9, 1.5 V | no | | | |
| tt, ss_hot, ff_hot | 0.6 V | no | | | |

The ramp moves 20 mV in each 5 µs window, so it can pass a narrow band of inputs before
an oscillation builds up. Held DC levels at VCTRL 0.3 V (CM or VC swing, peak to peak,
over the last 25 µs):

| corner | 60 mV | 80 mV | 100 mV | 120 mV | 150 mV | 200 mV | 300 mV |
|---|---|---|---|---|---|---|---|
| tt | 0 | 293 | 231 | 253 | 269 | 272 | 237 |
| ss_cold | 0 | 292 | 317 | 283 | 312 | 285 | 312 |
| ss_hot | 0 | 231 | 251 | 130 | 219 | 229 | 185 |
| ff_hot | 174 | 0 | 0 | 122 | 0 | 0 | 0 |

At the middle gains the holds find narrower bands (the ramp runs through them too fast):

| corner | VCTRL | levels that oscillate (swing) | levels that do not |
|---|---|---|---|
| tt | 0.6 V | 20 mV (168 mV), 60 mV (73 mV), 80 mV (187 mV) | 10, 40, 100 to 300 mV |
| ss_cold | 0.6 V | 20 to 300 mV (119 to 327 mV) | 10 mV |
| ss_hot | 0.6 V | 40 mV (180 mV), 100 and 120 mV (165 and 167 mV) | the rest (80 mV decays from 18 mV) |
| ss_cold | 0.9 V | 40 mV (48 mV, on stage 1's CM) | the rest |
| tt, ss_hot, ff_hot | 0.9 V | none | 10 to 300 mV |
| ff_hot | 0.6 V | none | 10 to 300 mV |

So every corner oscillates at minimum gain. At ff_hot, and at the middle gains, it does so
in bands of input where one stage sits just past its clip level (at ff_hot and 0.3 V,
stage 2 near 60 mV and stage 1 near 120 mV, at 160 kHz).

With a 1 MHz tone the output CM carries a line at 250 to 275 kHz at VCTRL 0.3 V:

| corner | 50 mV | 100 mV | 200 mV | 400 mV |
|---|---|---|---|---|
| tt | none | none | 3.4 mV at 250 kHz | 23.1 mV at 250 kHz |
| ss_cold | none | none | 5.8 mV at 250 kHz | 30.5 mV at 275 kHz |
| ss_hot | none | none | none | none |
| ff_hot | none | none | none | none |

At VCTRL 0.9 and 1.5 V no tone level gives a line (every line under 1 mV). The tone is
gentler than a DC input, because each load is off for only part of each half cycle.

## Cause

The loop gain at the overdriven operating point shows it (overload_loop, VCTRL 0.3 V). At
rest both loops keep 66 to 81° at a crossover near 100 kHz. Once one load is off, the
operating point that holds VCM at VREF has VC near the top of its range, and there the
loop has 37 to 58 dB at low frequency and crosses 1 at 300 to 570 kHz with a phase margin
of −80 to −132°:

| corner | least margin at VCTRL 0.3 V | loop, input, crossover, loop gain at 100 Hz |
|---|---|---|
| tt | −128° | stage 2, 80 mV, 493 kHz, 44.8 dB |
| ss_cold | −132° | stage 2, 80 mV, 568 kHz, 47.7 dB |
| ss_hot | −125° | stage 2, 80 mV, 391 kHz, 39.0 dB |
| ff_hot | −121° | stage 2, 60 mV, 416 kHz, 11.9 dB |

At VCTRL 1.5 V every overdriven loop is saturated (VC at its rail, |T| under −25 dB), so
it has no crossing at all.

The forced-VC sweeps show why. With no input, VCM falls as VC rises (slope −0.9 to
−1.25 at VC = VREF) and flattens once the scaler has steered all of I_NUM and I_DEN
(s near 1, about 0.15 V above VREF). With 0.3 V in, the stage behaves in three parts:

1. Just above the point where the load turns off, VCM rises with VC. On the off side the
   pair carries nothing, so its output is V_on + I_inj·1 MΩ (the two sense resistors),
   and a larger s gives a larger injection current I_inj. The sensed CM is then
   dominated by the off side, and the CM loop has the wrong sign. VC runs upwards.
2. Over the flat part VCM stays 0.2 to 0.3 V above VREF, so VC keeps rising.
3. At 0.30 to 0.45 V above VREF, VCM falls off a cliff with a slope of −8 to −13. There
   INUM, the common source of the numerator steering pair, has followed VC up to about
   VC − 0.5 V. The gate of the MPNO cascode (xmpnc) is tied to INUM, so PNC is pushed up
   to VDD and MPNO leaves saturation. The tail current falls against MPDO's denominator
   current, the X diode's current falls to nothing, and the injection turns off. The off
   output drops by about 0.4 V.

| corner | cliff (VC − VREF), stage 2 / stage 1 | steepest slope |
|---|---|---|
| tt | 0.45 / 0.42 V | −10.4 |
| ss_cold | 0.32 / 0.30 V | −13.0 |
| ss_hot | 0.42 / 0.39 V | −7.9 |
| ff_hot | none at 0.3 V in (VCM stays above VREF up to VDD) | |

The only place where VCM meets VREF is on that cliff. Its slope is 8 to 13 times the
normal one, and the path runs through the X node, whose diode is then almost off, so its
pole falls to tens of kHz. The loop has too much gain and too much phase, and it settles
into a relaxation oscillation between the flat part and the foot of the cliff. At the
middle and highest gains the injection on the off side is (r − 1)·I_L or more, and the
off output is pinned near VDD by the injection's own triode region. The cliff then never
brings VCM down to VREF, so VC stays at its rail, which is why those gains do not
oscillate. At ff_hot the same holds at 0.3 V in, and only inputs just at the clip level
find the cliff.

It is not a bench artefact. The block bench holds its generator sinks at ideal values
and leaves the model bench's 4 µs gain step on, but the whole VGA with the real
generator, real bias and the real top cell shows the same state.

## Proposed fix

Tie the gate of xmpnc to VSS in vga_gs1 and vga_gs2, in place of INUM. MPNC then acts as
a closed switch in series with MPNO (PNC sits just above DT), so MPNO keeps a
source-drain voltage of about VDD − V(DT) (about 1.2 V at tt) whatever VC does. The cliff goes
away, and an overdriven CMFB stays at its top rail at every gain, as it already does at
the middle and highest gains. The change in the netlists:

```
-xmpnc DT INUM PNC VDD sky130_fd_pr__pfet_01v8_lvt w=68.8 l=2 nf=8 ...     (vga_gs1)
+xmpnc DT VSS PNC VDD sky130_fd_pr__pfet_01v8_lvt w=68.8 l=2 nf=8 ...
-xmpnc DT INUM PNC VDD sky130_fd_pr__pfet_01v8_lvt w=137.6 l=2 nf=16 ...   (vga_gs2)
+xmpnc DT VSS PNC VDD sky130_fd_pr__pfet_01v8_lvt w=137.6 l=2 nf=16 ...
```

and in layout/core.py, in scaler_row, the cascode's gate net `"INUM"` becomes `"VSS"`. No
device, size or placement changes, so the matched arrays are untouched and both cells
keep their areas (96 404 and 133 913 µm²). The patched layout was drawn from a copy of
the script and passed DRC and LVS against the patched schematics (`signoff run` with
`--only drc,lvs` on a configuration of those two cells at tt, ss_cold and ff_hot).

To run the fix, copy ip/vga_gs1.sp, ip/vga_gs2.sp and layout/core.py to a folder under
build/, make the change there, draw the two cells with the copied script, and point a
copy of benches/overload.toml (or of a configuration with the benches below) at them
with `layout` and `schematic` keys in its [[cell]] entries. The figures below were made
that way. Locked rows at the four corners, from `signoff sim` of the benches gain, bw,
noise, power, tran, stab, startup and cmop on the extracted core, current design against
the patched layout (both extracted the same way):

| row | limit | corner | current | with the fix |
|---|---|---|---|---|
| dB-linear range | ≥ 30 dB | tt / ss_cold / ss_hot / ff_hot | 36.06 / 38.48 / 35.73 / 32.94 | 35.24 / 37.93 / 35.15 / 32.05 |
| maximum gain | ≥ 30 dB | tt / ss_cold / ss_hot / ff_hot | 43.22 / 43.15 / 43.38 / 42.75 | 43.89 / 43.74 / 43.98 / 43.42 |
| bandwidth | ≥ 5 MHz | tt / ss_cold / ss_hot / ff_hot | 7.51 / 7.84 / 6.24 / 6.96 | 7.51 / 7.83 / 6.24 / 6.96 |
| input noise | ≤ 12 nV/√Hz | tt / ss_cold / ss_hot / ff_hot | 7.94 / 6.54 / 9.97 / 9.71 | 7.78 / 6.43 / 9.79 / 9.51 |
| power | ≤ 1.5 mW | tt | 0.975 | 1.019 |
| transient gain span | ≥ 30 dB | tt / ss_cold / ss_hot / ff_hot | 36.21 / 38.68 / 35.91 / 33.13 | 35.41 / 38.16 / 35.34 / 32.25 |
| stage-1 CMFB margin | ≥ 50° | tt / ss_cold / ss_hot / ff_hot | 74.8 / 67.6 / 81.2 / 76.5 | 80.2 / 76.1 / 84.0 / 79.8 |
| stage-2 CMFB margin | ≥ 50° | tt / ss_cold / ss_hot / ff_hot | 76.1 / 66.2 / 81.0 / 75.7 | 79.1 / 76.5 / 82.4 / 77.5 |
| start-up | ≤ 100 µs | tt / ss_cold / ss_hot / ff_hot | 32.8 / 34.5 / 38.5 / 31.0 | 32.7 / 32.8 / 38.2 / 30.7 |
| static CM error (project) | ≤ 20 mV | worst corner (ff_hot) | 9.46 | 9.47 |
| mismatch (40 samples) | ≥ 0.95 | ss_cold / ss_hot | 1.0 / 1.0 | MISMATCH |

Every row stays met. The cost is in the gain law. MPNO now works at a larger
source-drain voltage than its diode MPN (about 1.2 V against 0.4 V at tt), so channel-length
modulation makes the tail a few per cent larger than M·K·s·I_NUM, more so at low r where
DT is lowest. Each stage's r rises by that much, the minimum gain by 1.1 to 1.6 dB and the
maximum by 0.6 to 0.7 dB, so the dB-linear range shrinks by 0.55 to 0.9 dB. The tightest
row is ff_hot's range, 2.05 dB above its limit. The CMFB margins rise by 1.4 to 10.3°, the
most at ss_cold, and the supply current by 4 %. At IBIAS 12 µA (ss_cold and ff_hot) the
range is 36.10 and 32.34 dB against 36.64 and 33.22 dB now.

With the fix (patched layout, extracted), the overload benches give:

- overload_dc: no oscillation at any corner and VCTRL (0.3, 0.6, 0.9, 1.5 V). Each VC
  sits at its rail while overdriven, and the recovery times are those of the current
  design within 0.5 µs where it did not oscillate. At VCTRL 0.3 V they are 9.4 to 14.0 µs.
- overload_hold: every level from 10 to 300 mV at VCTRL 0.3, 0.6 and 0.9 V at the four
  corners swings by 1 mV or less (the bands above are gone).
- overload_tone: no line above 1.3 mV at any corner, gain or level.
- overload_loop: wherever a loop still has gain (inputs just below the clip level), its
  least margin is 55.8° at tt, 46.1° at ss_cold, 45.8° at ss_hot and 47.4° at ff_hot.
  These edge points are not the locked row (which is at rest), and the transients at the
  same inputs settle.
- overload_vcsweep (tt and ss_cold): with 0.3 V in, VCM now falls smoothly with VC (its
  steepest slope is −0.31 to −0.37, against −10 to −13) and stays 0.19 to 0.22 V above
  VREF up to VC = VDD, so the loop rests at the rail with no crossing.

### Fixes that were weighed

| fix | effect | why not |
|---|---|---|
| xmpnc gate on its own drain DT | removes the cliff too (no oscillation in overload_dc, 16 cases) | MPNO runs short of headroom at the top of the range: maximum gain −1.2 dB at ss_cold (−1.4 dB at IBIAS 12 µA), stage-2 margin 62.2° at ss_cold against 66.2° |
| clamp VC below the cliff in vga_cmfb (a pfet_01v8_lvt from VC, gate on VREF) | would hold VC where s is already near 1 | the window between s near 1 (VREF + 0.1 to 0.15 V) and the cliff (VREF + 0.30 V at ss_cold) is narrower than the clamp threshold's spread over the corners (VREF + 0.33 to 0.74 V at 1 µA for W/L = 2/1, a tools/spice.py run of the device alone) |
| a larger CC | not simulated | the cliff's slope (8 to 13 times the normal one) and the X pole below 100 kHz call for several times 7.5 pF of MIM, and the margin at rest would change |

## What was not run

- The crossings of the ranges (benches/crossings.toml corners) and the IBIAS sweep were
  not run with the fix, except the gain bench at IBIAS 12 µA at ss_cold and ff_hot.
- The linearity, input capacitance, response and model benches were not run with the
  fix. The model's large-signal fits (R16) will move slightly, because r moves.
- Overload was run at input CM 0.90 V only, and only with VCTRL held. A VCTRL step
  during overload, and the AGC loop with the overdriving step of doc/agc.md, were not run.
- No hold was run at VCTRL 1.5 V, where the clip level is under 1 mV of input and so
  below the grid. The ramp, tone and loop runs there found no oscillation.
- The ctrl and loops benches (generator rows) were not rerun with the fix, because they
  hold the generator's output pins and contain no gain stage.
- The held and swept inputs are a grid (20 mV steps near the clip level), so a narrower
  band between the points is not excluded.
- The fix was applied to copies in a run folder only. ip/vga_gs1.sp, ip/vga_gs2.sp and
  layout/core.py are unchanged, and the full `signoff run` of signoff/vga.toml and
  signoff/vga_core.toml (with the planted faults) was not made on the patched core.
