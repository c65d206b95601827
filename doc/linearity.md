# Output linearity

Each gain stage loads its pair with diode-connected nfet_01v8 devices biased near
gm/ID = 20, and the injection sources leave each load 1/r of the pair's current. When
the signal current in a load nears its bias current, the diode's weak-inversion law
expands the gain, so the distortion is almost all third harmonic and rises with the
square of the level. The output level at 1 % THD is the figure to set the AGC target
below. It is about 33 to 51 mV peak differential at every gain and corner, so you
should keep the AGC target under 30 mV peak differential at the output.

## Running

```
make linearity
```

The target runs the bench benches/linearity.sp of the configuration
benches/characterise.toml at the four corners of the specification, with
`signoff sim benches/characterise.toml linearity --corner C --samples 0 -j 1`, two at a
time. The target draws the core first (`make layout`), so the runs use the extracted
netlists of vga_gs1, vga_gs2 and vga_cmfb with the schematics of vga_bias and vga_ctrl.
Its runs are in build/linearity/. It takes about 20 minutes.

The bench drives a 1 MHz tone in antiphase through the 200 Ω sources (input CM 0.90 V)
at three gains, with five amplitudes each (peak differential at the sources):

| gain | VCTRL | amplitudes |
|---|---|---|
| lo (minimum) | 0.3 V | 4, 8, 16, 32, 64 mV |
| mid | 0.9 V | 0.25, 0.5, 1, 2, 4 mV |
| hi (maximum) | 1.5 V | 50, 100, 200, 400, 800 µV |

Each transient runs 20 µs from the operating point and keeps only VOUTP and VOUTN from
10 µs on. The post script fits a constant and the first seven harmonics to the
differential output over those 10 whole periods (tools/measure.py harmonics and thd).
It interpolates the THD against the output level, log against log, to 1 % between the
two amplitudes around it (level_at), and reads the gain there by the same interpolation.
The gain change is that gain less the small-signal gain of an .ac run at 1 MHz. Runs
beyond the first one over 1 % are not used, because the output clips there.

## Results

Figures from the extracted core (vga_gs1, vga_gs2, vga_cmfb), schematic bias and
generator, made by `make linearity` at commit f00d900, with the MPNO cascode's gate on
VSS (commit 484f2a2). Levels are peak differential.

| corner | gain | small-signal gain (dB) | output at 1 % THD (mV) | input at 1 % THD (mV) | gain change there (dB) |
|---|---|---|---|---|---|
| tt | lo | 8.64 | 44.0 | 15.9 | +0.20 |
| tt | mid | 31.48 | 38.0 | 0.983 | +0.26 |
| tt | hi | 43.89 | 38.0 | 0.235 | +0.29 |
| ss_cold | lo | 5.80 | 36.3 | 18.3 | +0.13 |
| ss_cold | mid | 28.42 | 32.6 | 1.19 | +0.33 |
| ss_cold | hi | 43.74 | 32.6 | 0.206 | +0.26 |
| ss_hot | lo | 8.72 | 49.3 | 17.6 | +0.21 |
| ss_hot | mid | 26.80 | 46.1 | 2.04 | +0.28 |
| ss_hot | hi | 43.98 | 46.1 | 0.282 | +0.30 |
| ff_hot | lo | 11.26 | 50.7 | 13.5 | +0.26 |
| ff_hot | mid | 34.26 | 45.1 | 0.847 | +0.28 |
| ff_hot | hi | 43.42 | 46.6 | 0.305 | +0.27 |

The lowest figure, 32.6 mV, is at ss_cold, where the cold loads have the highest gm/ID.
The gain change is positive everywhere, which is the expansion of the diode loads.

THD against output level at tt, from the same run:

| gain | output (mV) | THD (%) |
|---|---|---|
| lo | 10.8, 21.7, 44.2, 96.1, 542 | 0.061, 0.244, 1.01, 4.68, 32.4 |
| mid | 9.4, 18.9, 38.6, 86.2, 352 | 0.067, 0.253, 1.03, 4.98, 24.7 |
| hi | 7.8, 15.7, 31.9, 67.9, 190 | 0.046, 0.176, 0.711, 3.13, 15.2 |

Over every run of this target under 5 % THD, the second harmonic stays under 0.25 %
and the fifth under 0.55 %, so the THD is mostly the third harmonic. The bench has no
mismatch, so the even harmonics come from the circuit's own asymmetry, which includes the
extracted wiring of the two sides. The levels were not run with mismatch samples.
