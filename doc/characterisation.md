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
The target draws the core first (`make layout`), so the runs use the extracted
netlists of vga_gs1, vga_gs2 and vga_cmfb with the schematics of vga_bias and vga_ctrl.
It takes about 20 seconds, and its runs are in build/cin/.
The bench drives both inputs in antiphase through the 200 Ω sources (1 V differential
AC at input CM 0.90 V) at maximum gain (VCTRL 1.5 V) and makes one .ac point at 1 MHz.
The post script divides the current into each pin by that pin's voltage and prints the
imaginary part over 2πf as cinp_pf and cinn_pf, and the larger of the two as cin_pf.
Because the drive is differential, the figure contains the Miller share of each input
device's gate-drain capacitance at stage 1's gain.

## Results

Figures from the extracted core (vga_gs1, vga_gs2, vga_cmfb), schematic bias and
generator, made by `make cin` at commit f00d900, with the MPNO cascode's gate on VSS
(commit 484f2a2).

| corner | VINP (pF) | VINN (pF) |
|---|---|---|
| tt | 12.81 | 12.74 |
| ss_cold | 13.26 | 13.21 |
| ss_hot | 12.53 | 12.39 |
| ff_hot | 12.45 | 12.35 |

The input capacitance is at most 13.3 pF per side over the corners, about 12.0 kΩ of
reactance at 1 MHz. With the 200 Ω source of the benches it forms a pole near 60 MHz.
The two sides differ by at most 1.1 % (ss_hot), from the extracted wiring of the two
inputs.

The bench was run at maximum gain only, where stage 1's gain, and so its Miller share,
is highest. Other gains were not run.
