# Input capacitance

Stage 1 is sized for noise and offset, so its lvt input pair and the pair's replica put
a large gate area on each input pin. The low-pass filter ahead of the VGA sees this as a
capacitance per side and must drive it at the top of the band. The value below is the
figure to give the filter's output stage.

## Running

```
make cin
```

The target runs the bench benches/cin.sp of the configuration benches/characterise.toml
at the four corners of the specification, with
`signoff sim benches/characterise.toml cin --corner C --samples 0 -j 1`, two at a time.
The bench drives both inputs in antiphase through the 200 Ω sources (1 V differential
AC at input CM 0.90 V) at maximum gain (VCTRL 1.5 V) and makes one .ac point at 1 MHz.
The post script divides the current into each pin by that pin's voltage and prints the
imaginary part over 2πf as cinp_pf and cinn_pf, and the larger of the two as cin_pf.
Because the drive is differential, the figure contains the Miller share of each input
device's gate-drain capacitance at stage 1's gain.

## Results

Figures from the schematic at commit 20868fb, made by `make cin` in a clean export of
that commit (`git archive`).

| corner | VINP (pF) | VINN (pF) |
|---|---|---|
| tt | 12.08 | 12.08 |
| ss_cold | 12.56 | 12.56 |
| ss_hot | 11.77 | 11.77 |
| ff_hot | 11.71 | 11.71 |

The input capacitance is at most 12.6 pF per side over the corners, about 12.7 kΩ of
reactance at 1 MHz. With the 200 Ω source of the benches it forms a pole near 63 MHz.

The bench was run at maximum gain only, where stage 1's gain, and so its Miller share,
is highest. Other gains were not run.
