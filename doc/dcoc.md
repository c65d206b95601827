# DC-offset canceller: records

These runs of the canceller are outside CI. `make dcoc-records` makes them: recovery after
a tone at the 1 % THD level and after an overload, and f_HP against VCTRL, at the four
corners; the gain step on the mismatch samples at ss_cold; the open chain's output offset
on 40 mismatch samples at both slow corners; then the f_HP plot. Every run is on the
extracted core (vga_gs1, vga_gs2 and vga_cmfb as drawn) with vga_bias, vga_ctrl and
vga_dcoc from their schematics (run R: a working copy whose cells, layout and benches are
those of commit f96972b). The rows that CI judges on the canceller are in the README; how
the cell works is in the datasheet.

## The open chain's offset, for contrast

`signoff sim benches/characterise.toml open_offset --corner ss_cold,ss_hot --samples 40`
holds the integrator at the driver's reference (a 0 V source from VI to DR), so the
correction stays at its balance and the chain runs open, and prints the output offset
at VCTRL 1.5 V from an operating point.

| corner | RMS over 40 samples | worst | samples above 32.6 mV (1 % THD level) |
|---|---|---|---|
| ss_cold | 53.4 mV | 144.4 mV (sample 20) | 23 of 40 |
| ss_hot | 48.9 mV | 109.6 mV | 23 of 40 |

With the canceller the same samples settle to at most 3.06 mV (the `residual`
rows of CI, worst 2.99 mV at ss_cold and 3.06 mV at ss_hot, run S2).

## Recovery after a large tone and after an overload

benches/recover.sp holds VCTRL at 1.5 V. It drives a 1 MHz tone of 51 mV peak
differential out (the largest output level at 1 % THD, doc/linearity.md) from 10 to
110 µs, and in a second run the overload ramp of doc/overload.md (0 to 0.4 V differential
over 100 µs, back to 0 V at 111 µs). It prints how far the output DC (the mean over one
period) strays after each ends and when it is back within 5 mV for good
(`signoff sim benches/characterise.toml recover --corner C`).

| corner | tone: output DC peak after it, back within 5 mV | overload: VI at the ramp's end | overload: output DC peak after it | back within 5 mV | settled |
|---|---|---|---|---|---|
| tt | 16.5 mV, 0.74 µs | 1.80 V | 904 mV | 100.5 µs | 0.036 mV |
| ss_cold | 16.9 mV, 0.74 µs | 1.62 V | 960 mV | 111.9 µs | 0.051 mV |
| ss_hot | 16.2 mV, 0.75 µs | 1.61 V | 886 mV | 133.3 µs | 0.018 mV |
| ff_hot | 16.1 mV, 0.74 µs | 1.98 V | 846 mV | 94.7 µs | 0.033 mV |

During the overload the integrator runs towards a rail (VI at the end of the ramp in the
table), and the output DC comes back inside the 200 µs settling budget at VCTRL 1.5 V at
every corner. The tone leaves the integrator where it was: the loop is far slower than
1 MHz, and the tone's DC is zero. The 16 mV after the tone is the one-period mean taken
across the tone's end, which is cut mid-period; it is gone within one period.

## The gain step under mismatch

`signoff sim benches/characterise.toml dcstep --corner ss_cold --samples 20 -j 4` (run R2,
on a working copy of commit c6c6b07) runs the gain step of the `dcstep` rows on the first
20 mismatch samples at ss_cold, up to sample 20, the open chain's worst (144.4 mV open,
the table above). Each sample carries its own offsets on top of the bench's 3σ input
offset. The output DC, as in the rows (limits 20 mV from 12 µs after each step, 5 mV
settled):

| sample | 0.3 → 1.5 V: from 12 µs | settled | 1.5 → 0.3 V: from 12 µs | settled |
|---|---|---|---|---|
| 1 | 496.2 mV | 0.97 mV | 2.56 mV | 2.12 mV |
| 2 | 26.0 mV | 1.28 mV | 0.93 mV | 0.90 mV |
| 3 | 159.5 mV | 0.07 mV | 1.59 mV | 1.45 mV |
| 4 | 29.2 mV | 1.05 mV | 0.71 mV | 0.64 mV |
| 5 | 93.6 mV | 0.17 mV | 1.09 mV | 0.97 mV |
| 6 | 5.5 mV | 0.08 mV | 0.11 mV | 0.01 mV |
| 7 | 107.0 mV | 0.00 mV | 1.47 mV | 1.29 mV |
| 8 | 394.9 mV | 2.06 mV | 0.45 mV | 0.21 mV |
| 9 | 330.1 mV | 1.59 mV | 0.50 mV | 0.34 mV |
| 10 | 21.2 mV | 0.77 mV | 1.19 mV | 1.10 mV |
| 11 | 528.4 mV | 0.19 mV | 2.86 mV | 2.60 mV |
| 12 | 0.9 mV | 0.43 mV | 0.52 mV | 0.44 mV |
| 13 | 172.2 mV | 0.32 mV | 4.50 mV | 4.13 mV |
| 14 | 204.2 mV | 3.01 mV | 1.45 mV | 1.44 mV |
| 15 | 598.9 mV | 1.08 mV | 4.92 mV | 4.35 mV |
| 16 | 99.8 mV | 0.37 mV | 1.79 mV | 1.56 mV |
| 17 | 25.6 mV | 0.74 mV | 0.35 mV | 0.32 mV |
| 18 | 319.5 mV | 0.68 mV | 2.94 mV | 2.48 mV |
| 19 | 49.0 mV | 0.27 mV | 1.41 mV | 1.26 mV |
| 20 | 92.5 mV | 0.55 mV | 0.69 mV | 0.49 mV |

The step up misses badly: 18 of 20 samples stay above 20 mV 12 µs after it, up to
598.9 mV (sample 15); sample 20 gives 92.5 mV. Every sample settles within 5 mV by the
end of each step (worst 4.35 mV), and the step down holds within 5 mV from 12 µs on.
The correction is input-referred, which holds an offset that sits at the chain's input.
Under mismatch much of the output offset sits after the correction pair (stage 2's pair
and the stage-1 loads): at VCTRL 0.3 V the loop stores an input-referred correction for
it, and when the gain rises about 35 dB that correction is multiplied by the gain while
the offset it stood for grows much less, until the loop, with a time constant of about
17 µs at maximum gain at ss_cold, catches up. The nominal rows, whose only offset is at the input,
meet their limits (8.79 mV worst, run S2). This is open (signoff/pending, design review
R18).

## f_HP against VCTRL

`signoff sim benches/characterise.toml fhp --corner C` runs .ac from 10 Hz at VCTRL 0.3 to
1.5 V in 0.1 V steps and takes f_HP against the gain at 1 MHz.

| VCTRL | tt: f_HP, gain | ss_cold: f_HP, gain | ss_hot: f_HP, gain | ff_hot: f_HP, gain |
|---|---|---|---|---|
| 0.3 V | 0.168 kHz, 8.6 dB | 0.131 kHz, 5.7 dB | 0.123 kHz, 8.7 dB | 0.214 kHz, 11.2 dB |
| 0.4 V | 0.226 kHz, 11.2 dB | 0.16 kHz, 7.5 dB | 0.132 kHz, 9.3 dB | 0.314 kHz, 14.6 dB |
| 0.5 V | 0.358 kHz, 15.3 dB | 0.254 kHz, 11.6 dB | 0.193 kHz, 12.7 dB | 0.49 kHz, 18.5 dB |
| 0.6 V | 0.57 kHz, 19.3 dB | 0.408 kHz, 15.8 dB | 0.287 kHz, 16.2 dB | 0.768 kHz, 22.5 dB |
| 0.7 V | 0.905 kHz, 23.4 dB | 0.66 kHz, 20.0 dB | 0.429 kHz, 19.7 dB | 1.2 kHz, 26.4 dB |
| 0.8 V | 1.43 kHz, 27.4 dB | 1.07 kHz, 24.2 dB | 0.642 kHz, 23.2 dB | 1.85 kHz, 30.3 dB |
| 0.9 V | 2.23 kHz, 31.3 dB | 1.71 kHz, 28.3 dB | 0.958 kHz, 26.7 dB | 2.83 kHz, 34.0 dB |
| 1.0 V | 3.44 kHz, 35.1 dB | 2.71 kHz, 32.3 dB | 1.42 kHz, 30.2 dB | 4.25 kHz, 37.6 dB |
| 1.1 V | 5.19 kHz, 38.7 dB | 4.23 kHz, 36.2 dB | 2.09 kHz, 33.5 dB | 6.17 kHz, 40.9 dB |
| 1.2 V | 7.6 kHz, 42.1 dB | 6.45 kHz, 39.9 dB | 3.02 kHz, 36.8 dB | 7.7 kHz, 42.8 dB |
| 1.3 V | 8.78 kHz, 43.4 dB | 9.22 kHz, 43.1 dB | 4.3 kHz, 39.9 dB | 7.73 kHz, 42.9 dB |
| 1.4 V | 8.78 kHz, 43.4 dB | 9.43 kHz, 43.3 dB | 5.9 kHz, 42.6 dB | 7.73 kHz, 42.9 dB |
| 1.5 V | 8.78 kHz, 43.4 dB | 9.43 kHz, 43.3 dB | 6.47 kHz, 43.5 dB | 7.73 kHz, 42.9 dB |

![f_HP against VCTRL](fhp_vs_vctrl.png)

f_HP follows the gain, as f_HP = A·G_drv/20·G_s/(2π·C_I) says, and stops rising where
the gain law is clamped at the top of the control window.

## Not run

- The gain step on samples 21 to 40 at ss_cold and on any sample at ss_hot; mismatch
  runs of the recovery and f_HP records.
- The canceller's own layout: vga_dcoc is a schematic, so its wiring capacitance and the
  resistors' and capacitors' parasitics from a drawing are not in any figure.
- Supply and temperature between the four corners.
