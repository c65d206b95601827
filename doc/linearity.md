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
Its runs are in build/linearity/. It takes about 15 minutes.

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
generator, at commit a0d5102, made by `make linearity` in a clean export of that commit
(`git archive`). Levels are peak differential.

| corner | gain | small-signal gain (dB) | output at 1 % THD (mV) | input at 1 % THD (mV) | gain change there (dB) |
|---|---|---|---|---|---|
| tt | lo | 7.15 | 43.7 | 18.8 | +0.19 |
| tt | mid | 30.52 | 38.2 | 1.10 | +0.31 |
| tt | hi | 43.22 | 38.2 | 0.254 | +0.30 |
| ss_cold | lo | 4.66 | 34.2 | 19.9 | +0.05 |
| ss_cold | mid | 27.57 | 32.6 | 1.31 | +0.34 |
| ss_cold | hi | 43.14 | 32.6 | 0.220 | +0.29 |
| ss_hot | lo | 7.55 | 48.5 | 19.9 | +0.18 |
| ss_hot | mid | 25.91 | 46.3 | 2.26 | +0.33 |
| ss_hot | hi | 43.38 | 46.3 | 0.303 | +0.29 |
| ff_hot | lo | 9.70 | 51.3 | 16.4 | +0.22 |
| ff_hot | mid | 33.29 | 45.3 | 0.953 | +0.26 |
| ff_hot | hi | 42.75 | 46.8 | 0.331 | +0.27 |

The lowest figure, 32.6 mV, is at ss_cold, where the cold loads have the highest gm/ID.
The gain change is positive everywhere, which is the expansion of the diode loads.

THD against output level at tt, from the same run:

| gain | output (mV) | THD (%) |
|---|---|---|
| lo | 9.1, 18.3, 36.9, 76.8, 205 | 0.044, 0.176, 0.713, 3.05, 16.8 |
| mid | 8.4, 16.9, 34.4, 74.8, 285 | 0.054, 0.201, 0.814, 3.76, 23.7 |
| hi | 7.3, 14.5, 29.5, 62.1, 166 | 0.040, 0.150, 0.601, 2.61, 13.3 |

Over every run of this target under 5 % THD, the second harmonic stays under 0.21 %
and the fifth under 0.5 %, so the THD is mostly the third harmonic. The bench has no
mismatch, so the even harmonics come from the circuit's own asymmetry, which includes the
extracted wiring of the two sides. The levels were not run with mismatch samples.
