# IBIAS tolerance

The control window of vga_ctrl is a bias current through res_high_po, so its ends move
in proportion to IBIAS. A window that grows pushes its top past VCTRL 1.5 V, and the gain
at 1.5 V then falls short of the clamped maximum. A window that shrinks clamps early,
and less of the control range is dB-linear. The reference that feeds IBIAS should track
1/R of res_high_po. With a fixed reference, IBIAS must stay within the range given here.

## Running

```
make ibias
```

IBIAS is the `.param ibias` of benches/fixture.sp (10 µA unless a run sets it). The
target runs the gain, bw and noise benches of benches/characterise.toml at the four
corners of the specification and at IBIAS 8, 9, 10, 11 and 12 µA, with
`signoff sim benches/characterise.toml gain bw noise --corner C --at ibias=8u,9u,10u,11u,12u --samples 0 -j 1`,
two corners at a time. The target draws the core first (`make layout`), so the runs use
the extracted netlists of vga_gs1, vga_gs2 and vga_cmfb with the schematics of vga_bias
and vga_ctrl. Its runs are in build/ibias/. It takes about 20 minutes.

## Results

Figures from the extracted core (vga_gs1, vga_gs2, vga_cmfb), schematic bias and
generator, made by `make ibias` at commit f00d900, with the MPNO cascode's gate on VSS
(commit 484f2a2). The window is the VCTRL span of the ±1.5 dB dB-linear range. The
limits are those of the specification: dB-linear range and maximum gain at least 30 dB,
bandwidth at least 5 MHz, input-referred noise at most 12 nV/√Hz.

| corner | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) | gain at 0.3 V (dB) | −3 dB bandwidth (MHz) | noise at 1 MHz (nV/√Hz) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 33.16 | 43.62 | 0.30 to 1.00 | 10.43 | 6.19 | 8.53 |
| tt | 9 | 34.86 | 43.76 | 0.30 to 1.12 | 8.81 | 6.86 | 8.13 |
| tt | 10 | 35.24 | 43.89 | 0.30 to 1.26 | 8.64 | 7.51 | 7.78 |
| tt | 11 | 35.37 | 44.01 | 0.32 to 1.38 | 8.59 | 8.13 | 7.49 |
| tt | 12 | 35.42 | 44.00 | 0.34 to 1.50 | 8.58 | 8.73 | 7.26 |
| ss_cold | 8 | 36.42 | 43.19 | 0.30 to 1.04 | 6.71 | 6.47 | 7.09 |
| ss_cold | 9 | 37.64 | 43.47 | 0.30 to 1.18 | 5.81 | 7.17 | 6.73 |
| ss_cold | 10 | 37.93 | 43.74 | 0.32 to 1.32 | 5.80 | 7.83 | 6.43 |
| ss_cold | 11 | 38.11 | 44.00 | 0.34 to 1.46 | 5.88 | 8.47 | 6.16 |
| ss_cold | 12 | 36.10 | 42.55 | 0.38 to 1.50 | 6.45 | 9.12 | 6.23 |
| ss_hot | 8 | 35.10 | 43.88 | 0.30 to 1.16 | 8.73 | 5.11 | 10.72 |
| ss_hot | 9 | 35.18 | 43.93 | 0.30 to 1.30 | 8.68 | 5.69 | 10.22 |
| ss_hot | 10 | 35.15 | 43.98 | 0.34 to 1.44 | 8.72 | 6.24 | 9.79 |
| ss_hot | 11 | 33.28 | 42.13 | 0.38 to 1.50 | 8.85 | 6.81 | 9.96 |
| ss_hot | 12 | **29.62 (missed)** | 38.71 | 0.42 to 1.50 | 9.09 | 7.41 | 10.65 |
| ff_hot | 8 | **29.08 (missed)** | 43.46 | 0.30 to 0.94 | 14.22 | 5.71 | 10.35 |
| ff_hot | 9 | 30.95 | 43.42 | 0.30 to 1.06 | 12.34 | 6.35 | 9.90 |
| ff_hot | 10 | 32.05 | 43.42 | 0.30 to 1.18 | 11.26 | 6.96 | 9.51 |
| ff_hot | 11 | 32.23 | 43.43 | 0.30 to 1.30 | 11.10 | 7.56 | 9.17 |
| ff_hot | 12 | 32.34 | 43.42 | 0.32 to 1.42 | 11.00 | 8.14 | 8.87 |

Every one of these four rows holds at every corner from 9 to 11 µA, that is within ±10 %
of the nominal 10 µA. At 8 µA the window at ff_hot shrinks to 0.30 to 0.94 V, and the
dB-linear range falls to 29.08 dB, under the limit. At 12 µA the window top at ss_hot
reaches past 1.5 V, so the gain at VCTRL 1.5 V falls to 38.7 dB and the range to
29.62 dB, also under the limit. The margin at 9 µA is thin (30.95 dB at ff_hot). The
bandwidth and the noise follow the load currents, which scale with IBIAS. The lowest
bandwidth is 5.11 MHz (ss_hot, 8 µA), close to its 5 MHz limit, and the highest noise
10.72 nV/√Hz (ss_hot, 8 µA).

You must therefore hold IBIAS within 9 to 11 µA over process, supply and temperature,
or feed it from a reference that tracks 1/R of res_high_po. The other rows (power,
stability, start-up, the transient function and the generator's project rows) were not
run at other values of IBIAS.

## At the passive crossings

The two crossings of doc/crossings.md that set the passives against the transistors
were also run, by hand, with
`signoff sim benches/crossings.toml gain --corner x_passive_lo,x_passive_hi --at ibias=8u,9u,10u,11u,12u --samples 0 -j 2`
at commit f00d900, on the extracted core (vga_gs1, vga_gs2, vga_cmfb) with schematic bias
and generator. The command exits with status 1, because the rows that miss fail there.

| crossing | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) |
|---|---|---|---|---|
| x_passive_lo | 8 | 30.22 | 42.31 | 0.30 to 0.78 |
| x_passive_lo | 9 | 32.68 | 42.51 | 0.30 to 0.88 |
| x_passive_lo | 10 | 34.65 | 42.71 | 0.30 to 0.98 |
| x_passive_lo | 11 | 36.23 | 42.89 | 0.30 to 1.08 |
| x_passive_lo | 12 | 36.83 | 43.06 | 0.30 to 1.18 |
| x_passive_hi | 8 | 33.07 | 44.13 | 0.30 to 1.26 |
| x_passive_hi | 9 | 33.31 | 44.18 | 0.32 to 1.42 |
| x_passive_hi | 10 | 32.07 | 42.69 | 0.36 to 1.50 |
| x_passive_hi | 11 | **28.75 (missed)** | 39.29 | 0.40 to 1.50 |
| x_passive_hi | 12 | **25.71 (missed)** | 36.20 | 0.44 to 1.50 |

At x_passive_hi (ff, 1.98 V, 105 °C, res and cap high) the window already ends at
1.5 V with 10 µA, so any more IBIAS moves its top out of the control range. The
dB-linear range then misses its limit from 11 µA up. Including this crossing, the gain
rows hold only from 9 to 10 µA. A fixed IBIAS reference is therefore not enough for this
crossing, and IBIAS must track 1/R of res_high_po.

## With an IBIAS that tracks 1/R

The window is IBIAS times R of res_high_po, so an IBIAS of 10 µA times R_tt/R_corner
keeps it where it is at tt. The resistance of one res_high_po w=0.35 l=334.8 (the
window resistor of vga_ctrl) was found from an operating point with 0.5 V across it and
its body at VSS, through `signoff sim` of a one-resistor deck at each corner. That deck
holds the resistor alone, and it was not rerun.

| corner | res | temperature | R (kΩ) | R / R_tt | IBIAS (µA) |
|---|---|---|---|---|---|
| tt | nominal | 27 °C | 334.1 | 1 | 10 |
| ss_cold, x_ss_cold_hv | high | −40 °C | 357.5 | 1.070 | 9.346 |
| ss_hot | high | 105 °C | 385.2 | 1.153 | 8.673 |
| ff_hot, x_ff_hot_lv | low | 105 °C | 308.5 | 0.923 | 10.829 |
| x_passive_lo | low | −40 °C | 267.6 | 0.801 | 12.483 |
| x_passive_hi | high | 105 °C | 412.1 | 1.233 | 8.108 |

The gain bench was run at each corner with its own IBIAS, for example

```
signoff sim benches/characterise.toml gain --corner ss_hot --at ibias=8.673u --samples 0 -j 1
signoff sim benches/crossings.toml gain --corner x_passive_hi --at ibias=8.108u --samples 0 -j 1
```

two runs at a time. The ctrl bench feeds IBIAS from a fixed 10 µA source, not from a
`.param`, so `--at ibias` cannot reach it. It was run from a copy whose source reads
`{ibias}` (with `.param ibias=10u`), in a configuration with the same cells, layout keys,
corners and clamp rows. The gain figures are from the extracted core (vga_gs1, vga_gs2,
vga_cmfb), schematic bias and generator, at commit f00d900; the tt row is the 10 µA run of
`make ibias`. The ctrl bench holds vga_bias and vga_ctrl alone, so its figures are those
of the schematic. Its runs were made at commit a0d5102 and were not rerun, because the
netlists of vga_bias and vga_ctrl and the ctrl bench differ from those of f00d900 in
comments only.

| corner | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) | gain at 0.3 V (dB) | r at 0 V against 0.3 V (%) | r at VDD against 1.5 V (%) |
|---|---|---|---|---|---|---|---|
| tt | 10 | 35.24 | 43.89 | 0.30 to 1.26 | 8.64 | 0.0009 | 0.0005 |
| ss_cold | 9.346 | 37.69 | 43.57 | 0.30 to 1.22 | 5.80 | 0 | 0 |
| ss_hot | 8.673 | 35.20 | 43.91 | 0.30 to 1.26 | 8.68 | 0.018 | 0.010 |
| ff_hot | 10.829 | 32.21 | 43.42 | 0.30 to 1.28 | 11.12 | 0.059 | 0.052 |
| x_passive_lo | 12.483 | 36.82 | 43.14 | 0.30 to 1.22 | 6.22 | 0 | 0 |
| x_passive_hi | 8.108 | 33.12 | 44.14 | 0.30 to 1.28 | 10.90 | 0.063 | 0.059 |

The window then lies between 0.30 and 1.22 to 1.28 V at every one of these corners, and
every gain and clamp row holds. At x_passive_lo the bottom clamp row reads 0 % (10.7 %
with a fixed 10 µA), and at x_passive_hi the top clamp row reads 0.059 % (15.8 % with a
fixed 10 µA). The dB-linear range is at least 32.21 dB (ff_hot) and the maximum gain at
least 43.14 dB (x_passive_lo). Both passive crossings therefore hold every row that was
run once IBIAS tracks 1/R of res_high_po. The bw and noise benches and the other benches
were not run at these currents.

