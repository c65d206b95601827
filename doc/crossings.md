# Crossings of the operating ranges

The four corners of the specification pair slow transistors with low supply and fast
transistors with high supply, and move the resistors and capacitors with the
transistors. The VGA must also work where the ranges cross the other way. Its control
window is set by a bias current through res_high_po, and its gain by transistor ratios,
so the crossings below also set the passives against the transistors. Each block's
shortest bench is run once at each crossing, outside CI.

| crossing | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| x_ss_cold_hv | ss | 1.98 V | −40 °C | high |
| x_ff_hot_lv | ff | 1.62 V | 105 °C | low |
| x_passive_lo | ss | 1.62 V | −40 °C | low |
| x_passive_hi | ff | 1.98 V | 105 °C | high |

## Running

```
make crossings
```

The target runs the benches gain, bw, noise, stab, startup, ctrl, loops and tran of the
configuration benches/crossings.toml, each once at each crossing, with
`signoff sim benches/crossings.toml BENCH --corner C --samples 0 -j 1`, two at a time.
It prints one table a bench and the rows that signoff judged. The target draws the core
first (`make layout`), so the runs use the extracted netlists of vga_gs1, vga_gs2 and
vga_cmfb with the schematics of vga_bias and vga_ctrl. The logs and run folders are in
build/crossings/. The whole target took 14 minutes at f00d900.

The configuration lists the same cells and benches as signoff/vga.toml and the rows of
the specification and of the project, typed in with their limits. The power row, the
8 nV/√Hz stretch row and the typical-corner function row are set at the typical corner
only, and the 40-sample mismatch row at its own slow corners, so they are not part of
this configuration. The model row is listed, but the configuration has no model bench,
so it was not run.

## Results

All figures are from the extracted core (vga_gs1, vga_gs2, vga_cmfb), schematic bias and
generator, at commit f00d900, made by `make crossings` in a clone of that commit with a
clean work tree. Signoff labels each row "met on the schematic" because vga_bias and
vga_ctrl have no layout. The design is the one of 484f2a2 (the MPNO cascode's gate on
VSS, doc/overload.md), and the stab bench measures each CMFB loop at its balance point.

| row | limit | x_ss_cold_hv | x_ff_hot_lv | x_passive_lo | x_passive_hi |
|---|---|---|---|---|---|
| dB-linear range (dB) | ≥ 30 | 37.73 | 32.59 | 34.65 | 32.07 |
| stretch: 40 dB dB-linear range (dB) | ≥ 40 | 37.73 (missed) | 32.59 (missed) | 34.65 (missed) | 32.07 (missed) |
| maximum gain (dB) | ≥ 30 | 44.55 | 43.14 | 42.71 | 42.69 |
| −3 dB bandwidth (MHz) | ≥ 5 | 7.91 | 6.87 | 7.74 | 7.21 |
| input-referred noise (nV/√Hz) | ≤ 12 | 6.30 | 9.56 | 6.64 | 9.59 |
| function: transient gain span (dB) | ≥ 30 | 38.08 | 32.75 | 34.85 | 32.14 |
| stage-1 CMFB phase margin (°) | ≥ 50 | 77.3 | 80.5 | 76.6 | 85.6 |
| stage-2 CMFB phase margin (°) | ≥ 50 | 79.3 | 77.8 | 75.0 | 83.0 |
| start-up settling (µs) | ≤ 100 | 28.2 | 36.4 | 37.4 | 26.9 |
| project: r at VCTRL 0 V against 0.3 V (%) | ≤ 1 | 0 | 0.25 | **10.7 (missed)** | 0.019 |
| project: r at VCTRL = VDD against 1.5 V (%) | ≤ 1 | 0 | 0.014 | 0 | **15.8 (missed)** |
| project: generator outputs settle after a kick (%) | ≤ 0.1 | 0.00027 | 0.0022 | 0.00032 | 0.00056 |
| project: window loop phase margin (°) | ≥ 50 | 86.7 | 96.1 | 90.6 | 95.2 |
| project: DEN normaliser loop phase margin (°) | ≥ 50 | 80.6 | 78.6 | 76.0 | 81.8 |
| project: NMOS beta loop phase margin (°) | ≥ 50 | 180 | 180 | 180 | 180 |
| project: PMOS beta loop phase margin (°) | ≥ 50 | 180 | 180 | 180 | 180 |

Every start reached the one operating point (not_settled = 0 at every crossing). The
beta loops are positive-feedback loops whose return ratio stays near −0.5, so they have
no crossing of |T| = 1 and the bench prints 180°. The ctrl and loops benches hold
vga_bias and vga_ctrl alone, so their figures are those of the schematic, and they are
the same as at a0d5102.

More figures of the same runs:

| figure | x_ss_cold_hv | x_ff_hot_lv | x_passive_lo | x_passive_hi |
|---|---|---|---|---|
| gain at VCTRL 0.3 V (dB) | 6.73 | 10.47 | 8.04 | 10.62 |
| ±1.5 dB window, VCTRL ends (V) | 0.32 to 1.32 | 0.30 to 1.18 | 0.30 to 0.98 | 0.36 to 1.50 |
| r at VCTRL 0, 0.3, 1.5 V and VDD | 1.205, 1.205, 15.42, 15.42 | 1.244, 1.247, 13.28, 13.28 | 1.204, 1.349, 14.60, 14.60 | 1.210, 1.210, 12.19, 14.12 |
| CMFB balance point VC at VCTRL 0.3 / 1.5 V, stage 1 (V) | 1.261 / 1.309 | 1.035 / 1.128 | 0.924 / 0.979 | 1.368 / 1.437 |
| CMFB balance point VC at VCTRL 0.3 / 1.5 V, stage 2 (V) | 1.249 / 1.297 | 1.016 / 1.110 | 0.913 / 0.967 | 1.349 / 1.418 |
| CMFB phase margin at VCTRL 1.5 V, stage 1 / stage 2 (°) | 108.5 / 97.9 | 107.9 / 98.8 | 109.1 / 98.5 | 107.5 / 97.2 |
| start-up settling of the generator's nodes, worst start (µs) | 15.0 | 17.9 | 34.4 | 14.9 |
| window loop at VCTRL 0.3 V, real part of T at 1 Hz | 9e-8 | 0.15 | 36.2 | 0.0011 |

Against the runs at a0d5102, the cascode change of 484f2a2 moves the gain law as it does
at the four corners. The gain at VCTRL 0.3 V rises by 1.1 to 1.9 dB and the maximum gain
by 0.5 to 0.9 dB, so the dB-linear range is 0.6 to 1.0 dB smaller. The tightest row is
the range at x_passive_hi, 2.07 dB above its limit. The CMFB margins (worse VCTRL end) are
1.1 to 12.4° higher, the most at x_ss_cold_hv. Both the cascode change and the stab
bench's balance point of f00d900 moved them, and these runs do not separate the two.
Every CMFB loop has the normal sign and one crossing at both VCTRL ends. Bandwidth,
noise and start-up moved by at most 0.02 MHz, 0.2 nV/√Hz and 1.3 µs.

## Cases that miss a row

Two crossings of passives against transistors miss a project clamp row. Every row of
the specification holds at both.

- **x_passive_lo** (ss, 1.62 V, −40 °C, res and cap low): the window lies low. r is
  1.349 at VCTRL 0.3 V and falls to its floor of 1.204 only below it, so the bottom
  clamp row reads 10.7 % against 1 %. The top clamp holds from 0.98 V up. The
  dB-linear range is still 34.7 dB and the gain at 0.3 V is 8.0 dB.
- **x_passive_hi** (ff, 1.98 V, 105 °C, res and cap high): the window lies high. r is
  12.19 at VCTRL 1.5 V and reaches its cap of 14.12 only above it, so the top clamp row
  reads 15.8 % against 1 %. An AGC integrator that runs past 1.5 V will raise the gain
  by about 2.5 dB more, because r rises from 12.19 to 14.12 in both stages. The
  dB-linear range is 32.1 dB with the window reaching 1.5 V.

Both cases come from the window's placement. Its span is I·R with R from res_high_po,
and at these two crossings R moves against the transistors. The circuit was not changed
for them. They stand as listed cases. With an IBIAS that tracks 1/R of res_high_po, both
clamp rows hold at both crossings (doc/ibias.md).

The window loop is open below the window, where its current is zero. Its low-frequency
return ratio at VCTRL 0.3 V therefore stays under 1 at three crossings (the loops bench
then prints 180°). At x_passive_lo it is 36, which shows again that the window reaches
below 0.3 V there.

## Not run

The power bench (its row applies at the typical corner only), the 40-sample mismatch run
and the model bench were not run at the crossings.
