# Overload behaviour

When an input drives a gain stage past its clip level, the pair steers nearly all of its
tail to one side. The load on the other side would then need a negative current, so it
turns off, and that output is held only by its injection source and by the two CM-sense
resistors that tie it to the other output. The sensed common mode rises, and the stage's
CMFB raises VC to bring it down. In the design as it is (since commit 484f2a2) VC runs up
to its top rail and rests there while the overload lasts, at every gain, corner and level
that was run, and it comes back when the input returns. An earlier design broke into a
common-mode limit cycle at the lowest gain instead. That fault, its cause and its fix are
recorded below.

## Normal overload

Once a stage is past its clip level, its CMFB output sits at the top rail, 25 to 55 mV
under VDD (1.76 V at tt, 1.59 V at ss_cold, 1.57 V at ss_hot, 1.93 V at ff_hot). The off
output sits near VDD and the sensed CM stays above VREF, so nothing pulls VC down until
the input returns. With 0.3 V in and VC forced up to the top of its sweep, VCM falls
smoothly and still sits 0.18 to 0.22 V above VREF there (overload_vcsweep, tt and
ss_cold), so the loop has no point of balance and rests at the rail.

Stage 2 reaches its rail first, because it sees stage 1's gain. With the input held at
one DC level, each VC is within 50 mV of its rail from these levels on (overload_hold,
grid 10, 20, 40, 60, 80, 100, 120, 150, 200 and 300 mV):

| corner | VCTRL 0.3 V, stage 1 / stage 2 | 0.6 V | 0.9 V |
|---|---|---|---|
| tt | 120 / 60 mV | 60 / 20 mV | 40 / 10 mV |
| ss_cold | 120 / 80 mV | 60 / 20 mV | 40 / 10 mV |
| ss_hot | 120 / 80 mV | 80 / 40 mV | 40 / 10 mV |
| ff_hot | 120 / 60 mV | 60 / 20 mV | 40 / 10 mV |

Below those levels the stage is near its clip level and its loop still has gain, and VC
settles between its normal value and the rail, except in a narrow band of held input
between 80 and 100 mV at VCTRL 0.3 V, where stage 1's CM loop has no phase margin at tt
and ss_cold and oscillates in the signal band for as long as the input stays there.

When the input returns to 0 V, VC slews back (2 µA into the 7.5 pF of CC). In the chain
before the canceller, every CM and VC net was back within 5 mV of its operating point
after 9 to 35 µs, longer at higher gain:

| corner | VCTRL 0.3 V | 0.6 V | 0.9 V | 1.5 V |
|---|---|---|---|---|
| tt | 11.1 µs | 13.1 µs | 16.6 µs | 25.7 µs |
| ss_cold | 13.1 µs | 14.9 µs | 18.1 µs | 26.6 µs |
| ss_hot | 14.0 µs | 15.5 µs | 18.6 µs | 34.5 µs |
| ff_hot | 9.4 µs | 11.3 µs | 15.4 µs | 23.7 µs |

These are from the overload_dc bench (ramp to 0.4 V differential over 100 µs, back to
0 V at 101 µs, recovery counted from 101 µs) at commit f00d900, on the extracted core,
before the canceller was in the chain. With the canceller, VCTRL 1.5 V is slower: its
integrator winds up to a rail during the overload, and stage 2's nets come back only as
it walks back (output DC within 5 mV after 94.7 to 133.3 µs, the datasheet's recovery
after an overload). Note that the recovery at ss_hot and VCTRL 1.5 V in the table ends
4.5 µs before the end of the record, where every net is still up to 1.7 mV from its
operating point.

## Benches

Every figure comes from `signoff sim benches/overload.toml BENCH --corner ... --samples 0
-j 2 --at vct=... --out build/overload/...`, on the extracted core (vga_gs1, vga_gs2 and
vga_cmfb as drawn, from `make layout`) with vga_bias and vga_ctrl as schematic. The input
CM is 0.90 V through 200 Ω per side, 2 pF loads each output.

| bench | what it does |
|---|---|
| overload_stage | stage 2 with its CMFB alone, sinks at r_min as ideal currents (tt values), input CM 1.20 V, DC ramp to 0.4 V over 100 µs |
| overload_dc | whole VGA, the same ramp, then back to 0 V at 101 µs and 39 µs of recovery |
| overload_hold | whole VGA stepped from rest to one DC level (10 to 300 mV) and held 50 µs |
| overload_tone | whole VGA with a 1 MHz tone of 50, 100, 200 and 400 mV peak differential for 60 µs from rest |
| overload_loop | return ratio of each CMFB loop (Tian probe at VC, as in the stab bench) at DC inputs 0 to 300 mV |
| overload_vcsweep | each VC forced by a source and swept, the sensed CM (VCM) printed, at 0 V and 0.3 V in |

For example:

```
signoff sim benches/overload.toml overload_hold --corner tt,ss_cold,ss_hot,ff_hot \
    --samples 0 -j 2 --at vct=0.3,0.6,0.9 --out build/overload/hold
```

The post script benches/post_overload.py prints each figure. A swing counts as an
oscillation when the peak-to-peak of a CM or VC net, less a straight line, exceeds 20 mV
in every 5 µs window to the end of the ramp (or over the last 25 µs of a hold), and in a
tone run when the output CM holds a line between 20 and 900 kHz. The lowest bin of that
band (25 kHz) is the settling of VC after the tone starts, not a line.

## Runs of the design as it is

At commit f00d900 (the design of 484f2a2), with the grids of the earlier runs:

| bench | corners | VCTRL | result |
|---|---|---|---|
| overload_dc | tt, ss_cold, ss_hot, ff_hot | 0.3, 0.6, 0.9, 1.5 V | no oscillation in any of the 16 runs, largest swing over the second half of the ramp 3.1 mV (stage 1's CM, ss_hot, 0.3 V) |
| overload_hold | tt, ss_cold, ss_hot, ff_hot | 0.3, 0.6, 0.9 V | no oscillation at any of the 120 levels, largest swing 0.78 mV (ss_hot, 0.9 V, 40 mV) |
| overload_tone | tt, ss_cold, ss_hot, ff_hot | 0.3, 0.9, 1.5 V | no line in any of the 48 runs, the largest output-CM component in the band is 1.3 mV, in the 25 kHz bin |
| overload_loop | tt, ss_cold, ss_hot, ff_hot | 0.3, 1.5 V | every loop with gain has the normal sign, least margin 45.8° (ss_hot, 0.3 V, stage 1 at 100 mV) |
| overload_vcsweep | tt, ss_cold | 0.3 V | no cliff, with 0.3 V in VCM falls smoothly with VC (steepest slope −0.31 to −0.37) and stays 0.18 to 0.22 V above VREF at the top of the sweep |

Between the grid's 80 and 100 mV points at VCTRL 0.3 V, stage 1's CM loop was found to
fail: it has no phase margin at tt and ss_cold, and a hold there oscillates in the signal
band.

Largest CM or VC swing of each hold (peak to peak over the last 25 µs, any level):

| corner | VCTRL 0.3 V | 0.6 V | 0.9 V |
|---|---|---|---|
| tt | 0.01 mV | 0.00 mV | 0.00 mV |
| ss_cold | 0.02 mV | 0.00 mV | 0.00 mV |
| ss_hot | 0.31 mV | 0.02 mV | 0.78 mV |
| ff_hot | 0.07 mV | 0.00 mV | 0.00 mV |

Under a tone the output CM of the clipped stages swings by up to about 0.4 V peak to
peak at 2 and 4 MHz, the even-order part of the clipped signal, above the band. Each VC
carries a ripple of up to 14 mV peak to peak at 2 MHz over the last 10 µs. The largest
output-CM component in the band is 1.3 mV (ss_cold, 0.3 V, 100 mV), and in every run it
falls in the 25 kHz bin. In four runs near the clip level VC still creeps up,
monotonically, at the end of the 60 µs record (ss_cold at 0.3 V and 100 mV, ss_hot at
0.3 V and 100 or 200 mV, ss_hot at 0.9 V and 50 mV), so the raw peak-to-peak of VC after
20 µs reaches 292 mV there. Its mean moves by 6 to 18 mV between the last two 10 µs
windows, with no turn back.

The return ratios show how each loop rests (overload_loop). At 0 V in, the margins are
76.0 to 84.0° at VCTRL 0.3 V and 97.2 to 110.1° at 1.5 V. Past a stage's clip level its
VC is at the rail and the loop is saturated, with |T| at low frequency under −55 dB at
0.3 V and under −71 dB at 1.5 V, so it has no crossing. At 1.5 V every input from 20 mV
on is of that kind. At 0.3 V the points just below a stage's clip level still have 18 to
44 dB of loop gain, and there the least margins are:

| corner | least margin | loop, input, crossover, loop gain at 100 Hz |
|---|---|---|
| tt | 55.8° | stage 1, 80 mV, 551 kHz, 33.6 dB |
| ss_cold | 46.1° | stage 1, 100 mV, 321 kHz, 43.6 dB |
| ss_hot | 45.8° | stage 1, 100 mV, 553 kHz, 34.7 dB |
| ff_hot | 47.4° | stage 2, 40 mV, 578 kHz, 34.8 dB |

These are the least margins at the grid's points. These edge points are not the locked
margin row, which is taken at rest. The holds at the grid's inputs settle (swing 0.09 mV
or less). Between 80 and 100 mV, stage 1's margin falls below zero at tt and ss_cold.

The forced-VC sweeps show the same at both corners. With no input, VCM falls as VC rises
(slope −1.03 to −1.25 at VC = VREF). With 0.3 V in it falls more gently (−0.70 to
−0.87 at VC = VREF, never steeper than −0.37 above VREF + 50 mV) and never reaches VREF.

## The limit cycle of the earlier design

Before commit 484f2a2 the gate of the MPNO cascode (xmpnc) was tied to INUM. In that
design both CMFB loops oscillated at the lowest gain past the clip level, and at the
middle gains in bands of input just past it. The figures below are from commit c81e430
(overload_hold at f1f3620), with the ip/ and layout/ files of a85553b, run and criterion
as above.

The block run (overload_stage) reproduced the oscillation that the model bench met on
stage 2 at r_min. From 70 mV of input at tt, VC sat at 1.71 V and the output CM swung
253 mV peak to peak, with its largest line at 220 kHz. On the whole VGA, the DC ramp gave:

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

At the middle gains the holds found narrower bands:

| corner | VCTRL | levels that oscillate (swing) | levels that do not |
|---|---|---|---|
| tt | 0.6 V | 20 mV (168 mV), 60 mV (73 mV), 80 mV (187 mV) | 10, 40, 100 to 300 mV |
| ss_cold | 0.6 V | 20 to 300 mV (119 to 327 mV) | 10 mV |
| ss_hot | 0.6 V | 40 mV (180 mV), 100 and 120 mV (165 and 167 mV) | the rest (80 mV decays from 18 mV) |
| ss_cold | 0.9 V | 40 mV (48 mV, on stage 1's CM) | the rest |
| tt, ss_hot, ff_hot | 0.9 V | none | 10 to 300 mV |
| ff_hot | 0.6 V | none | 10 to 300 mV |

With a 1 MHz tone at VCTRL 0.3 V the output CM carried a line at 250 to 275 kHz from
200 mV peak at tt and ss_cold (3.4 and 5.8 mV), growing to 23.1 and 30.5 mV at 400 mV.
ss_hot, ff_hot and VCTRL 0.9 and 1.5 V gave no line.

### Cause

At rest both loops kept 66 to 81° at a crossover near 100 kHz. Once one load was off, the
operating point that held VCM at VREF had VC near the top of its range, and there the
loop had 37 to 58 dB at low frequency and crossed 1 at 300 to 570 kHz with a phase margin
of −80 to −132° (overload_loop, VCTRL 0.3 V). Its least margin was −128° at tt, −132° at
ss_cold, −125° at ss_hot and −121° at ff_hot, each on stage 2 at 60 or 80 mV of input.

The forced-VC sweeps (overload_vcsweep, 0.3 V in) showed why. Just above the point where
the load turns off, VCM rises with VC. On the off side the pair carries nothing, so that
output is V_on + I_inj·1 MΩ (the two sense resistors), and a larger s gives a larger
injection current I_inj, so the CM loop has the wrong sign and VC runs upwards. VCM then
stays 0.2 to 0.3 V above VREF over a flat part. At 0.30 to 0.45 V above VREF, VCM fell off
a cliff with a slope of −8 to −13. There INUM, the common source of the numerator
steering pair, had followed VC up to about VC − 0.5 V. With the cascode's gate on INUM,
PNC was pushed up to VDD and MPNO left saturation. The tail current fell against MPDO's
denominator current, the X diode's current fell to nothing, and the injection turned
off.

| corner | cliff (VC − VREF), stage 2 / stage 1 | steepest slope |
|---|---|---|
| tt | 0.45 / 0.42 V | −10.4 |
| ss_cold | 0.32 / 0.30 V | −13.0 |
| ss_hot | 0.42 / 0.39 V | −7.9 |
| ff_hot | none at 0.3 V in (VCM stays above VREF up to VDD) | |

The only place where VCM met VREF was on that cliff. Its slope was 8 to 13 times the
normal one, and the path ran through the X node, whose diode was then almost off, so its
pole fell to tens of kHz. The loop had too much gain and too much phase, and it settled
into a relaxation oscillation between the flat part and the foot of the cliff. At the
middle and highest gains the injection on the off side is (r − 1)·I_L or more, and the
off output is pinned near VDD by the injection's own triode region, so the cliff never
brought VCM down to VREF and VC stayed at its rail. At ff_hot only inputs just at the
clip level found the cliff. It was not a bench artefact, because the whole VGA with the
real generator, real bias and the real top cell showed the same state as the block
bench.

## The fix (commit 484f2a2)

The gate of xmpnc is tied to VSS in vga_gs1 and vga_gs2, in place of INUM. MPNC then acts
as a closed switch in series with MPNO (PNC sits just above DT), so MPNO keeps a
source-drain voltage of about VDD − V(DT) (about 1.2 V at tt) whatever VC does. The cliff
is gone, and an overdriven CMFB stays at its top rail at every gain:

```
-xmpnc DT INUM PNC VDD sky130_fd_pr__pfet_01v8_lvt w=68.8 l=2 nf=8 ...     (vga_gs1)
+xmpnc DT VSS PNC VDD sky130_fd_pr__pfet_01v8_lvt w=68.8 l=2 nf=8 ...
-xmpnc DT INUM PNC VDD sky130_fd_pr__pfet_01v8_lvt w=137.6 l=2 nf=16 ...   (vga_gs2)
+xmpnc DT VSS PNC VDD sky130_fd_pr__pfet_01v8_lvt w=137.6 l=2 nf=16 ...
```

In layout/core.py, in scaler_row, the cascode's gate net `"INUM"` became `"VSS"`. No
device, size or placement changed, so the matched arrays are untouched and both cells
keep their areas (96 404 and 133 913 µm²).

Before the change was committed, it was run on copies of ip/vga_gs1.sp, ip/vga_gs2.sp and
layout/core.py patched in a run folder (recorded at b8d79d8). Locked rows at the four
corners, from `signoff sim` of the benches gain, bw, noise, power, tran, stab, startup and
cmop on the extracted core, the design of a85553b ("before") against the patched copies
("with the fix", extracted the same way):

| row | limit | corner | before | with the fix |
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
| mismatch (40 samples) | ≥ 0.95 | ss_cold / ss_hot | 1.0 / 1.0 | not recorded |

The cost is in the gain law. MPNO now works at a larger source-drain voltage than its
diode MPN (about 1.2 V against 0.4 V at tt), so channel-length modulation makes the tail
a few per cent larger than M·K·s·I_NUM, more so at low r where DT is lowest. Each stage's
r rises by that much, the minimum gain by 1.1 to 1.6 dB and the maximum by 0.6 to 0.7 dB,
so the dB-linear range shrinks by 0.55 to 0.9 dB. The tightest row is ff_hot's range,
2.05 dB above its limit. The CMFB margins rise by 1.4 to 10.3°, the most at ss_cold, and
the supply current by 4 %. At IBIAS 12 µA (ss_cold and ff_hot) the range is 36.10 and
32.34 dB against 36.64 and 33.22 dB before.

The full sign-off of the committed fix, `make signoff` at 484f2a2, met every locked row
of signoff/vga.toml, 20 of 20, with the verdict SIGNOFF PASS and the planted generator
fault caught (the model's own range 27.11 dB at ff_hot). Its figures agree with those of
the copies wherever both were made, to the digits shown:

| row | limit | worst figure | corner |
|---|---|---|---|
| dB-linear range | ≥ 30 dB | 32.05 | ff_hot |
| maximum gain | ≥ 30 dB | 43.42 | ff_hot |
| −3 dB bandwidth | ≥ 5 MHz | 6.24 | ss_hot |
| input-referred noise | ≤ 12 nV/√Hz | 9.79 | ss_hot |
| supply power | ≤ 1.5 mW | 1.019 | tt |
| mismatch (40 samples) | ≥ 0.95 | 1.0 | ss_cold and ss_hot |
| function at tt / over the corners | ≥ 30 dB | 35.41 / 32.25 | tt / ff_hot |
| stage-1 / stage-2 CMFB margin | ≥ 50° | 76.05 / 76.5 | ss_cold |
| start-up | ≤ 100 µs | 38.15 | ss_hot |
| model agreement | ≤ 0.5 dB | 0.110 | ss_hot |
| project: the model's own dB-linear range | ≥ 30 dB | 32.01 | ff_hot |
| project: r at VCTRL 0 V against 0.3 V / at VDD against 1.5 V | ≤ 1 % | 0.21 / 0.078 | ff_hot / ss_hot |
| project: generator outputs settle after a kick | ≤ 0.1 % | 0.011 | ss_hot |
| project: window / normaliser loop margin | ≥ 50° | 86.7 / 78.8 | ss_cold / ff_hot |
| project: NMOS and PMOS beta loops | ≥ 50° | no crossing (180) | every corner |

The stretch rows stand as before (40 dB range missed, 7.78 nV/√Hz at tt met). In the
same `make signoff`, signoff/vga_core.toml passed DRC, LVS and extraction of the three
drawn cells and its four rows (static CM error 9.47 mV at ff_hot), and ended SIGNOFF OPEN
on the swapped-input fault's listed miss. Commit f00d900 changed the stab bench after
that run and was not signed off here.

### Fixes that were weighed

| fix | effect | why not |
|---|---|---|
| xmpnc gate on its own drain DT | removes the cliff too (no oscillation in overload_dc, 16 cases) | MPNO runs short of headroom at the top of the range: maximum gain −1.2 dB at ss_cold (−1.4 dB at IBIAS 12 µA), stage-2 margin 62.2° at ss_cold against 66.2° |
| clamp VC below the cliff in vga_cmfb (a pfet_01v8_lvt from VC, gate on VREF) | would hold VC where s is already near 1 | the window between s near 1 (VREF + 0.1 to 0.15 V) and the cliff (VREF + 0.30 V at ss_cold) is narrower than the clamp threshold's spread over the corners (VREF + 0.33 to 0.74 V at 1 µA for W/L = 2/1, a tools/spice.py run of the device alone) |
| a larger CC | not simulated | the cliff's slope (8 to 13 times the normal one) and the X pole below 100 kHz call for several times 7.5 pF of MIM, and the margin at rest would change |

## What was not run

- The overload benches were run at the four corners only. The crossings of the ranges
  were run at f00d900 with their own benches (doc/crossings.md), but no overload bench
  was run at a crossing, and none at IBIAS other than 10 µA.
- Overload was run at input CM 0.90 V only, and only with VCTRL held. A VCTRL step
  during overload, and the AGC loop with the overdriving step of doc/agc.md, were not run.
- No hold was run at VCTRL 1.5 V, where the clip level is under 1 mV of input and so
  below the grid. The ramp, tone and loop runs there found no oscillation.
- The held and swept inputs are a grid (20 mV steps near the clip level). Between its
  80 and 100 mV points at VCTRL 0.3 V, stage 1's CM loop was found to fail: it has no
  phase margin at tt and ss_cold and oscillates while the input is held there.
- overload_stage was not rerun on the fixed design. It holds the generator's sinks at
  the tt values of r_min and was used only to reproduce the model bench's case.
- Outside sign-off, the IBIAS sweep and the linearity, input capacitance and response
  benches were not run here on the fixed design.
- `make signoff` was not run at f00d900. The stab bench of that commit was run here only
  at the crossings.
