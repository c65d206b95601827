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
It prints one table a bench and the rows that signoff judged. The logs and run folders
are in build/work_sims/crossings/. The whole target takes about 6 minutes.

The configuration lists the same cells and benches as signoff/vga.toml and the rows of
the specification and of the project, typed in with their limits. The power row, the
8 nV/√Hz stretch row and the typical-corner function row are set at the typical corner
only, and the 40-sample mismatch row at its own slow corners, so they are not part of
this configuration. The model row is listed, but the model bench is not built yet, so
it was not run.

## Results

All figures are from the schematic (no layout keys in benches/crossings.toml) at commit
aa52aba, made by `make crossings` in a clean export of that commit (`git archive`).

| row | limit | x_ss_cold_hv | x_ff_hot_lv | x_passive_lo | x_passive_hi |
|---|---|---|---|---|---|
| dB-linear range (dB) | ≥ 30 | 38.85 | 33.28 | 35.30 | 33.00 |
| stretch: 40 dB dB-linear range (dB) | ≥ 40 | 38.85 (missed) | 33.28 (missed) | 35.30 (missed) | 33.00 (missed) |
| maximum gain (dB) | ≥ 30 | 43.72 | 42.63 | 42.03 | 42.16 |
| −3 dB bandwidth (MHz) | ≥ 5 | 9.29 | 8.03 | 9.07 | 8.46 |
| input-referred noise (nV/√Hz) | ≤ 12 | 6.45 | 9.73 | 6.76 | 9.76 |
| function: transient gain span (dB) | ≥ 30 | 39.16 | 33.43 | 35.47 | 33.07 |
| stage-1 CMFB phase margin (°) | ≥ 50 | 66.8 | 78.6 | 72.6 | 84.5 |
| stage-2 CMFB phase margin (°) | ≥ 50 | 70.0 | 77.0 | 72.7 | 82.7 |
| start-up settling (µs) | ≤ 100 | 27.3 | 31.4 | 34.8 | 23.7 |
| project: r at VCTRL 0 V against 0.3 V (%) | ≤ 1 | 0 | 0.26 | **10.8 (missed)** | 0.020 |
| project: r at VCTRL = VDD against 1.5 V (%) | ≤ 1 | 0 | 0.014 | 0 | **15.6 (missed)** |
| project: generator outputs settle after a kick (%) | ≤ 0.1 | 0.00026 | 0.0021 | 0.00029 | 0.00056 |
| project: window loop phase margin (°) | ≥ 50 | 86.7 | 96.1 | 90.6 | 95.2 |
| project: DEN normaliser loop phase margin (°) | ≥ 50 | 76.2 | 72.0 | 68.5 | 79.7 |
| project: NMOS beta loop phase margin (°) | ≥ 50 | 180 | 180 | 180 | 180 |
| project: PMOS beta loop phase margin (°) | ≥ 50 | 180 | 180 | 180 | 180 |

Every start reached the one operating point (not_settled = 0 at every crossing).

More figures of the same runs:

| figure | x_ss_cold_hv | x_ff_hot_lv | x_passive_lo | x_passive_hi |
|---|---|---|---|---|
| gain at VCTRL 0.3 V (dB) | 4.78 | 9.28 | 6.73 | 9.15 |
| ±1.5 dB window, VCTRL ends (V) | 0.32 to 1.32 | 0.30 to 1.18 | 0.30 to 0.98 | 0.36 to 1.50 |
| r at VCTRL 0, 0.3, 1.5 V and VDD | 1.196, 1.196, 15.46, 15.46 | 1.231, 1.235, 13.25, 13.25 | 1.195, 1.340, 14.57, 14.57 | 1.213, 1.214, 12.28, 14.20 |
| start-up settling of the generator's nodes, worst start (µs) | 14.5 | 16.9 | 34.8 | 14.6 |
| window loop at VCTRL 0.3 V, real part of T at 1 Hz | 9e-8 | 0.15 | 36.2 | 0.0011 |

## Cases that miss a row

Two crossings of passives against transistors miss a project clamp row. Every row of
the specification holds at both.

- **x_passive_lo** (ss, 1.62 V, −40 °C, res and cap low): the window lies low. r is
  1.340 at VCTRL 0.3 V and falls to its floor of 1.195 only below it, so the bottom
  clamp row reads 10.8 % against 1 %. The top clamp holds from 0.98 V up. The
  dB-linear range is still 35.3 dB and the gain at 0.3 V is 6.7 dB.
- **x_passive_hi** (ff, 1.98 V, 105 °C, res and cap high): the window lies high. r is
  12.28 at VCTRL 1.5 V and reaches its cap of 14.20 only above it, so the top clamp row
  reads 15.6 % against 1 %. An AGC integrator that runs past 1.5 V will raise the gain
  by about 1.3 dB more. The dB-linear range is 33.0 dB with the window reaching 1.5 V.

Both cases come from the window's I·R placement, with R from res_high_po and I from the
transistor-side bias, which these crossings pull apart. The circuit was not changed for
them. They stand as listed cases.

The window loop is open below the window, where its current is zero. Its low-frequency
return ratio at VCTRL 0.3 V therefore stays under 1 at three crossings (the loops bench
then prints 180°). At x_passive_lo it is 36, which shows again that the window reaches
below 0.3 V there.

## Not run

The power bench (its row applies at the typical corner only), the 40-sample mismatch run
and the model bench were not run at the crossings.
