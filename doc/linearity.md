# Output linearity

Each gain stage loads its pair with diode-connected nfet_01v8 devices biased near
gm/ID = 20, and the injection sources leave each load 1/r of the pair's current. When
the signal current in a load nears its bias current, the diode's weak-inversion law
expands the gain, so the distortion is almost all third harmonic and rises with the
square of the level. The output level at 1 % THD is the figure to set the AGC target
below. It is about 33 to 52 mV peak differential at every gain and corner, so you
should keep the AGC target under 30 mV peak differential at the output.

## Running

```
make linearity
```

The target runs the bench benches/linearity.sp of the configuration
benches/characterise.toml at the four corners of the specification, with
`signoff sim benches/characterise.toml linearity --corner C --samples 0 -j 1`, two at a
time. It takes about 11 minutes.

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

Figures from the schematic at commit 20868fb, made by `make linearity` in a clean
export of that commit (`git archive`). Levels are peak differential.

| corner | gain | small-signal gain (dB) | output at 1 % THD (mV) | input at 1 % THD (mV) | gain change there (dB) |
|---|---|---|---|---|---|
| tt | lo | 7.15 | 45.0 | 19.3 | +0.20 |
| tt | mid | 30.53 | 38.0 | 1.09 | +0.31 |
| tt | hi | 43.23 | 38.2 | 0.254 | +0.30 |
| ss_cold | lo | 4.67 | 35.7 | 20.7 | +0.06 |
| ss_cold | mid | 27.59 | 32.6 | 1.31 | +0.34 |
| ss_cold | hi | 43.16 | 32.8 | 0.221 | +0.29 |
| ss_hot | lo | 7.56 | 49.9 | 20.4 | +0.20 |
| ss_hot | mid | 25.93 | 46.2 | 2.24 | +0.33 |
| ss_hot | hi | 43.40 | 46.4 | 0.303 | +0.29 |
| ff_hot | lo | 9.71 | 52.0 | 16.6 | +0.23 |
| ff_hot | mid | 33.30 | 45.2 | 0.948 | +0.26 |
| ff_hot | hi | 42.77 | 46.9 | 0.330 | +0.27 |

The lowest figure, 32.6 mV, is at ss_cold, where the cold loads have the highest gm/ID.
The gain change is positive everywhere, which is the expansion of the diode loads.

THD against output level at tt, from the same run:

| gain | output (mV) | THD (%) |
|---|---|---|
| lo | 9.1, 18.3, 36.9, 76.9, 210 | 0.041, 0.165, 0.672, 2.91, 17.2 |
| mid | 8.4, 16.9, 34.4, 75.0, 290 | 0.049, 0.199, 0.822, 3.84, 24.5 |
| hi | 7.3, 14.6, 29.5, 62.3, 167 | 0.037, 0.147, 0.599, 2.62, 13.6 |

Over every run of this target under 5 % THD, the second harmonic stays under 0.002 %
and the fifth under 0.5 %, so the THD is the third harmonic. The bench has no mismatch,
so the even harmonics come from the circuit's own asymmetry only. The levels were not
run with mismatch samples or with the extracted core. An earlier run of the same target
at commit aa52aba gave every level at 1 % THD within 0.2 mV of these.
