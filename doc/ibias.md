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
two corners at a time. It takes about 9 minutes.

## Results

Figures from the schematic at commit 20868fb, made by `make ibias` in a clean export of
that commit (`git archive`). The window is the VCTRL span of the ±1.5 dB dB-linear
range. The limits are those of the specification: dB-linear range and maximum gain at
least 30 dB, bandwidth at least 5 MHz, input-referred noise at most 12 nV/√Hz.

| corner | IBIAS (µA) | dB-linear range (dB) | maximum gain (dB) | window (V) | gain at 0.3 V (dB) | −3 dB bandwidth (MHz) | noise at 1 MHz (nV/√Hz) |
|---|---|---|---|---|---|---|---|
| tt | 8 | 33.98 | 42.87 | 0.30 to 1.00 | 8.86 | 7.25 | 8.73 |
| tt | 9 | 35.69 | 43.06 | 0.30 to 1.12 | 7.27 | 8.04 | 8.30 |
| tt | 10 | 36.06 | 43.23 | 0.30 to 1.26 | 7.15 | 8.79 | 7.94 |
| tt | 11 | 36.19 | 43.40 | 0.32 to 1.38 | 7.16 | 9.52 | 7.64 |
| tt | 12 | 36.23 | 43.42 | 0.34 to 1.50 | 7.19 | 10.22 | 7.39 |
| ss_cold | 8 | 37.02 | 42.52 | 0.30 to 1.04 | 5.45 | 7.60 | 7.22 |
| ss_cold | 9 | 38.20 | 42.85 | 0.30 to 1.18 | 4.63 | 8.42 | 6.84 |
| ss_cold | 10 | 38.47 | 43.16 | 0.32 to 1.32 | 4.67 | 9.19 | 6.53 |
| ss_cold | 11 | 38.53 | 43.45 | 0.36 to 1.44 | 4.80 | 9.94 | 6.25 |
| ss_cold | 12 | 36.63 | 42.01 | 0.38 to 1.50 | 5.38 | 10.71 | 6.32 |
| ss_hot | 8 | 35.70 | 43.22 | 0.30 to 1.16 | 7.47 | 5.99 | 10.94 |
| ss_hot | 9 | 35.78 | 43.32 | 0.30 to 1.30 | 7.47 | 6.67 | 10.41 |
| ss_hot | 10 | 35.73 | 43.40 | 0.34 to 1.44 | 7.56 | 7.32 | 9.97 |
| ss_hot | 11 | 33.84 | 41.56 | 0.38 to 1.50 | 7.73 | 8.00 | 10.14 |
| ss_hot | 12 | 30.11 | 38.12 | 0.42 to 1.50 | 8.01 | 8.73 | 10.85 |
| ff_hot | 8 | **29.95 (missed)** | 42.69 | 0.30 to 0.94 | 12.58 | 6.68 | 10.62 |
| ff_hot | 9 | 31.84 | 42.71 | 0.30 to 1.06 | 10.74 | 7.43 | 10.13 |
| ff_hot | 10 | 32.95 | 42.77 | 0.30 to 1.18 | 9.71 | 8.15 | 9.71 |
| ff_hot | 11 | 33.12 | 42.83 | 0.30 to 1.30 | 9.60 | 8.86 | 9.35 |
| ff_hot | 12 | 33.23 | 42.87 | 0.32 to 1.42 | 9.56 | 9.53 | 9.04 |

Every one of these four rows holds at every corner from 9 to 12 µA, that is from −10 %
to +20 % of the nominal 10 µA. At 8 µA the window at ff_hot shrinks to 0.30 to 0.94 V,
and the dB-linear range falls to 29.95 dB, just under the limit. The margin at 12 µA is
thin too. The window top at ss_hot then reaches past 1.5 V, so the gain at VCTRL 1.5 V
falls to 38.1 dB and the range to 30.11 dB. The bandwidth and the noise follow the load
currents, which scale with IBIAS. The lowest bandwidth is 5.99 MHz (ss_hot, 8 µA) and
the highest noise 10.94 nV/√Hz (ss_hot, 8 µA).

You must therefore hold IBIAS within 9 to 12 µA over process, supply and temperature,
or feed it from a reference that tracks 1/R of res_high_po. The other rows (power,
stability, start-up, the transient function and the generator's project rows) were not
run at other values of IBIAS.

At commit aa52aba, before the bias and generator headroom changes of commit 0bcceab,
the gain bench alone gave 30.07 dB at ff_hot and 8 µA, so every row of the gain bench
held over the whole 8 to 12 µA there. The change moved that case by 0.12 dB across the
limit.

## At the passive crossings

The two crossings of doc/crossings.md that set the passives against the transistors
were also run, by hand, with
`signoff sim benches/crossings.toml gain --corner x_passive_lo,x_passive_hi --at ibias=8u,9u,10u,11u,12u --samples 0 -j 2`
(schematic, commit 20868fb, clean export).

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
