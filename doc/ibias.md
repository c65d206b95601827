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
and vga_ctrl. Its runs are in build/ibias/. It takes about 15 minutes.

## Results

Figures from the extracted core (vga_gs1, vga_gs2, vga_cmfb), schematic bias and
generator, at commit a0d5102, made by `make ibias` in a clean export of that commit
(`git archive`). The window is the VCTRL span of the ±1.5 dB dB-linear range. The
limits are those of the specification: dB-linear range and maximum gain at least 30 dB,
bandwidth at least 5 MHz, input-referred noise at most 12 nV/√Hz.

| corner | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) | gain at 0.3 V (dB) | −3 dB bandwidth (MHz) | noise at 1 MHz (nV/√Hz) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 33.97 | 42.85 | 0.30 to 1.00 | 8.84 | 6.19 | 8.73 |
| tt | 9 | 35.68 | 43.04 | 0.30 to 1.12 | 7.26 | 6.86 | 8.30 |
| tt | 10 | 36.06 | 43.22 | 0.30 to 1.26 | 7.15 | 7.51 | 7.94 |
| tt | 11 | 36.18 | 43.38 | 0.32 to 1.38 | 7.15 | 8.13 | 7.63 |
| tt | 12 | 36.22 | 43.41 | 0.34 to 1.50 | 7.18 | 8.73 | 7.39 |
| ss_cold | 8 | 37.02 | 42.50 | 0.30 to 1.04 | 5.43 | 6.48 | 7.24 |
| ss_cold | 9 | 38.20 | 42.84 | 0.30 to 1.18 | 4.62 | 7.17 | 6.86 |
| ss_cold | 10 | 38.48 | 43.14 | 0.32 to 1.32 | 4.66 | 7.84 | 6.54 |
| ss_cold | 11 | 38.53 | 43.44 | 0.36 to 1.44 | 4.78 | 8.48 | 6.27 |
| ss_cold | 12 | 36.64 | 42.00 | 0.38 to 1.50 | 5.36 | 9.13 | 6.33 |
| ss_hot | 8 | 35.69 | 43.18 | 0.30 to 1.16 | 7.45 | 5.11 | 10.95 |
| ss_hot | 9 | 35.77 | 43.29 | 0.30 to 1.30 | 7.45 | 5.69 | 10.42 |
| ss_hot | 10 | 35.73 | 43.38 | 0.34 to 1.44 | 7.55 | 6.24 | 9.97 |
| ss_hot | 11 | 33.83 | 41.55 | 0.38 to 1.50 | 7.72 | 6.81 | 10.14 |
| ss_hot | 12 | 30.10 | 38.11 | 0.42 to 1.50 | 8.00 | 7.42 | 10.85 |
| ff_hot | 8 | **29.94 (missed)** | 42.67 | 0.30 to 0.94 | 12.57 | 5.70 | 10.61 |
| ff_hot | 9 | 31.83 | 42.69 | 0.30 to 1.06 | 10.73 | 6.34 | 10.13 |
| ff_hot | 10 | 32.94 | 42.75 | 0.30 to 1.18 | 9.70 | 6.96 | 9.71 |
| ff_hot | 11 | 33.11 | 42.81 | 0.30 to 1.30 | 9.60 | 7.56 | 9.35 |
| ff_hot | 12 | 33.22 | 42.85 | 0.32 to 1.42 | 9.55 | 8.14 | 9.03 |

Every one of these four rows holds at every corner from 9 to 12 µA, that is from −10 %
to +20 % of the nominal 10 µA. At 8 µA the window at ff_hot shrinks to 0.30 to 0.94 V,
and the dB-linear range falls to 29.94 dB, just under the limit. The margin at 12 µA is
thin too. The window top at ss_hot then reaches past 1.5 V, so the gain at VCTRL 1.5 V
falls to 38.1 dB and the range to 30.10 dB. The bandwidth and the noise follow the load
currents, which scale with IBIAS. The lowest bandwidth is 5.11 MHz (ss_hot, 8 µA), close
to its 5 MHz limit, and the highest noise 10.95 nV/√Hz (ss_hot, 8 µA).

You must therefore hold IBIAS within 9 to 12 µA over process, supply and temperature,
or feed it from a reference that tracks 1/R of res_high_po. The other rows (power,
stability, start-up, the transient function and the generator's project rows) were not
run at other values of IBIAS.

## At the passive crossings

The two crossings of doc/crossings.md that set the passives against the transistors
were also run, by hand, with
`signoff sim benches/crossings.toml gain --corner x_passive_lo,x_passive_hi --at ibias=8u,9u,10u,11u,12u --samples 0 -j 2`
(schematic, commit 20868fb, clean export). This sweep was not rerun on the extracted
core. At 10 µA the extracted core gives the same windows at both crossings
(doc/crossings.md).

| crossing | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) |
|---|---|---|---|---|
| x_passive_lo | 8 | 30.75 | 41.57 | 0.30 to 0.78 |
| x_passive_lo | 9 | 33.25 | 41.82 | 0.30 to 0.88 |
| x_passive_lo | 10 | 35.23 | 42.06 | 0.30 to 0.98 |
| x_passive_lo | 11 | 36.79 | 42.28 | 0.30 to 1.08 |
| x_passive_lo | 12 | 37.37 | 42.48 | 0.30 to 1.18 |
| x_passive_hi | 8 | 33.99 | 43.45 | 0.30 to 1.26 |
| x_passive_hi | 9 | 34.23 | 43.56 | 0.32 to 1.42 |
| x_passive_hi | 10 | 32.93 | 42.06 | 0.36 to 1.50 |
| x_passive_hi | 11 | **29.48 (missed)** | 38.58 | 0.40 to 1.50 |
| x_passive_hi | 12 | **26.34 (missed)** | 35.44 | 0.44 to 1.50 |

At x_passive_hi (ff, 1.98 V, 105 °C, res and cap high) the window already ends at
1.5 V with 10 µA, so any more IBIAS moves its top out of the control range. The
dB-linear range then misses its limit from 11 µA up. Including this crossing, the gain
rows hold only from 9 to 10 µA. A fixed IBIAS reference is therefore not enough for this
crossing, and IBIAS must track 1/R of res_high_po.

## With an IBIAS that tracks 1/R

The window is IBIAS times R of res_high_po, so an IBIAS of 10 µA times R_tt/R_corner
keeps it where it is at tt. The resistance of one res_high_po w=0.35 l=334.8 (the
window resistor of vga_ctrl) was found from an operating point with 0.5 V across it and
its body at VSS, through `signoff sim` of a one-resistor deck at each corner.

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
corners and clamp rows. Figures are from the extracted core (vga_gs1, vga_gs2, vga_cmfb),
schematic bias and generator, at commit a0d5102, in a clean export of that commit. The
ctrl bench holds vga_bias and vga_ctrl alone, so its figures are those of the schematic.

| corner | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) | gain at 0.3 V (dB) | r at 0 V against 0.3 V (%) | r at VDD against 1.5 V (%) |
|---|---|---|---|---|---|---|---|
| tt | 10 | 36.06 | 43.22 | 0.30 to 1.26 | 7.15 | 0.0009 | 0.0005 |
| ss_cold | 9.346 | 38.25 | 42.95 | 0.30 to 1.22 | 4.62 | 0 | 0 |
| ss_hot | 8.673 | 35.78 | 43.26 | 0.30 to 1.26 | 7.43 | 0.018 | 0.010 |
| ff_hot | 10.829 | 33.09 | 42.80 | 0.30 to 1.28 | 9.61 | 0.059 | 0.052 |
| x_passive_lo | 12.483 | 37.36 | 42.57 | 0.30 to 1.22 | 5.11 | 0 | 0 |
| x_passive_hi | 8.108 | 34.03 | 43.44 | 0.30 to 1.28 | 9.28 | 0.063 | 0.059 |

The window then lies between 0.30 and 1.22 to 1.28 V at every one of these corners, and
every gain and clamp row holds. At x_passive_lo the bottom clamp row reads 0 % (10.7 %
with a fixed 10 µA), and at x_passive_hi the top clamp row reads 0.059 % (15.8 % with a
fixed 10 µA). The dB-linear range is at least 33.09 dB (ff_hot) and the maximum gain at
least 42.57 dB (x_passive_lo). Both passive crossings therefore hold every row that was
run once IBIAS tracks 1/R of res_high_po. The bw and noise benches and the other benches
were not run at these currents.

