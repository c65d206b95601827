# yelder-vga datasheet

yelder-vga is a fully differential, dB-linear baseband variable-gain amplifier for
SKY130 (sky130A). It is placed in the receive chain of a CW radar between the low-pass
filter and the DC-offset canceller, and it drives the canceller's 2 pF gate load on each
output. One analog control voltage, VCTRL from 0.3 to 1.5 V, sets the gain from about
7 dB to 43 dB at the typical corner, linear in dB over more than 30 dB at every corner.
The IP contains no logic and no trim, so every figure below is untrimmed.

Two gain stages are cascaded. Each is an nfet_01v8_lvt differential pair with
diode-connected nfet_01v8 loads, each load in its own isolated p-well in deep n-well with
its bulk tied to its source. PMOS injection sources let the pair carry r times the load
current, so the gain of a stage is set by the current ratio r. A pseudo-exponential
control generator makes r an approximately exponential function of VCTRL from a constant
plus an NMOS square-law current over a constant plus a PMOS square-law current. Both
control currents are floored and capped, so the gain is clamped at both ends of the
control range and stays there when VCTRL is driven to 0 V or to VDD. Each stage has its
own five-transistor CMFB amplifier, which holds the output common mode by scaling the
stage's numerator and denominator currents together, so the ratio, and with it the gain,
stays with the generator.

The control window is IBIAS times the resistance of a res_high_po resistor, so you should
feed IBIAS from a reference that tracks 1/R of res_high_po (see "Operating conditions").

## Block diagram

```
  IBIAS 10 uA --> vga_bias --IBN, IBP--> vga_ctrl <-- VCTRL (0.3 to 1.5 V)
                   |      |                |      |
         ILREF1, IB1      ILREF2, IB2   INUM1,   INUM2,
                   |      |             IDEN1    IDEN2
                   v      v                |      |
  VINP, VINN --> vga_gs1 ------O1P, O1N-----> vga_gs2 --> VOUTP, VOUTN (2 pF each)
                  |     ^                     |     ^
             VCM1, VREF1  VC1            VCM2, VREF2  VC2
                  v     |                     v     |
                 vga_cmfb (xcm1)             vga_cmfb (xcm2)
```

| cell | file | contents |
|---|---|---|
| `vga_bias` | ip/vga_bias.sp | cascode mirror tree from IBIAS; only currents leave it |
| `vga_ctrl` | ip/vga_ctrl.sp | pseudo-exponential control generator with clamped square-law sources |
| `vga_gs1` | ip/vga_gs1.sp | stage 1, sized for noise and offset |
| `vga_gs2` | ip/vga_gs2.sp | stage 2, sized for the 2 pF load, with lvt cascodes on the pair |
| `vga_cmfb` | ip/vga_cmfb.sp | CMFB error amplifier with its compensation capacitor, one per stage |
| `vga` | ip/vga.sp | top cell, wiring only |

## Theory of operation

The theory of operation follows in this section.

## Pins

| pin | direction | description |
|---|---|---|
| VINP, VINN | analog input | differential input from the low-pass filter, 12.2 to 13.2 pF per side |
| VOUTP, VOUTN | analog output | differential output into 2 pF per side, common mode VDD − Vgs of a load |
| VCTRL | analog input | gain control, 0.3 to 1.5 V, gain rises with VCTRL, input current up to 0.6 µA |
| IBIAS | current input | 10 µA into the pin |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | 0 V, also the substrate |

VOUTP follows VINP. The VCTRL pin draws a current that rises with VCTRL (0.5 µA at 1.5 V
and tt), so a source impedance of 10 kΩ, as in the testbenches, drops about 5 mV.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.62 | 1.80 | 1.98 | V | |
| temperature | −40 | 27 | 105 | °C | |
| VCTRL, dB-linear range | 0.3 | | 1.5 | V | 0 V to VDD is allowed, the gain is clamped outside |
| input common mode | 0.80 | 0.90 | 1.00 | V | |
| source resistance | | 200 | | Ω per side | as in the testbenches |
| load capacitance | | 2 | | pF per output to VSS | |
| IBIAS, tracking 1/R of res_high_po | | 10 × R_tt/R | | µA | 8.1 to 12.5 µA over the corners and crossings |
| IBIAS, fixed reference | 9 | 10 | 12 | µA | 9 to 10 µA if the passive crossings must hold |

The IBIAS range comes from doc/ibias.md. With a fixed IBIAS, every row of the
specification holds at the four corners from 9 to 12 µA. At the crossings where the
resistors move against the transistors the gain rows hold only from 9 to 10 µA, and the
project clamp rows miss there even at 10 µA. With an IBIAS of 10 µA × R_tt/R, where R is
the corner's res_high_po resistance, the window stays between 0.30 V and 1.22 to 1.28 V
at every corner and crossing that was run, and every gain and clamp row holds.

## Electrical characteristics

Conditions unless stated: VDD, temperature and process at the four corners of the
specification, input CM 0.90 V through 200 Ω per side, 2 pF on each output, IBIAS 10 µA,
gain at 1 MHz. Minimum and maximum are taken over the four corners, typical is tt
(1.80 V, 27 °C). The corners are tt, ss_cold and ss_hot (ss, 1.62 V, −40 and 105 °C,
res and cap high) and ff_hot (ff, 1.98 V, 105 °C, res and cap low). Every figure comes
from the extracted core (vga_gs1, vga_gs2 and vga_cmfb as drawn, capacitance extracted
by Magic) with vga_bias and vga_ctrl as schematic. The last column names the run, listed
under "Runs".

### Gain

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| dB-linear range | ±1.5 dB of the window's least-squares line, VCTRL 0.3 to 1.5 V | 32.94 | 36.06 | 38.48 | dB | S |
| maximum gain | VCTRL 1.5 V | 42.75 | 43.22 | 43.38 | dB | S |
| minimum gain | VCTRL 0.3 V | 4.66 | 7.15 | 9.70 | dB | S |
| gain slope | least-squares line over the ±1.5 dB window | 34.6 | 40.0 | 41.1 | dB/V | D |
| ±1.5 dB window, lower end | | 0.30 | 0.30 | 0.34 | V | S |
| ±1.5 dB window, upper end | | 1.18 | 1.26 | 1.44 | V | S |
| gain span in a transient | 1 MHz tone, VCTRL stepped 0.3 to 1.5 V | 33.13 | 36.21 | 38.68 | dB | S |
| mismatch: samples within ±2 dB of their own line over 30 dB | 40 samples each at ss_cold and ss_hot | 40 of 40 | | 40 of 40 | | S |
| mismatch: dB-linear range | same samples | 34.36 | | | dB | S |
| change of r for VCTRL 0 V or VDD | against r at 0.3 V or 1.5 V, generator and bias alone | 0 | 0.0009 | 0.21 | % | S |

The slope is lowest at ss_hot, where res_high_po is highest and the window, which is
I·R, is widest. With an IBIAS that tracks 1/R, the window ends move much less
(doc/ibias.md). The change of r beyond the control range comes from the generator's own
bench, which holds vga_bias and vga_ctrl alone.

### Frequency response

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| −3 dB bandwidth | maximum gain (VCTRL 1.5 V) | 6.24 | 7.51 | 7.84 | MHz | S, D |
| −3 dB bandwidth | middle gain (VCTRL 0.9 V) | 6.78 | 7.93 | 8.48 | MHz | D |
| −3 dB bandwidth | minimum gain (VCTRL 0.3 V) | 11.40 | 15.25 | 20.47 | MHz | D |
| gain at VCTRL 0.9 V | | 25.91 | 30.52 | 33.29 | dB | D |
| stage 2 alone, −3 dB bandwidth | driven by stage 1, maximum gain | 9.42 | 11.11 | 11.64 | MHz | C |

The bandwidth is taken against the gain at 10 kHz. Magic carries each load's p-well to
deep n-well junction at about a quarter of the kit diode's value. With the missing part
added, `make junction` recorded 6.10 MHz at ss_hot against 6.24 MHz without it.

### Noise

Input-referred, from .noise of the whole VGA, output density over the differential gain.
The 200 Ω source resistors are noiseless in these runs, so the figures are the IP's own
noise.

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| input-referred noise | 1 MHz, maximum gain | 6.54 | 7.94 | 9.97 | nV/√Hz | S, D |
| input-referred noise | 100 kHz, maximum gain | 6.97 | 8.33 | 10.31 | nV/√Hz | D |
| input-referred noise | 10 kHz, maximum gain | 9.53 | 10.79 | 12.54 | nV/√Hz | D |
| input-referred noise | 1 kHz, maximum gain | 20.6 | 22.2 | 24.3 | nV/√Hz | D |
| input-referred noise | 1 MHz, middle gain (VCTRL 0.9 V) | 10.63 | 11.67 | 16.99 | nV/√Hz | D |
| input-referred noise | 1 MHz, minimum gain (VCTRL 0.3 V) | 28.5 | 29.4 | 35.1 | nV/√Hz | D |
| stage 1 alone | 1 MHz, maximum gain, loaded by stage 2 | 6.53 | 7.93 | 9.96 | nV/√Hz | C |

At lower gain the pair runs at less current, so the input-referred noise rises. Flicker
noise of the stage-1 loads and pair reaches the white floor at about 6 to 12 kHz at
maximum gain, and dominates below it (see "Noise contributions").

### Output, linearity and control

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| output common mode | any VCTRL from 0.3 to 1.5 V | 0.953 | 1.188 | 1.426 | V | D |
| output common mode, change over VCTRL 0.3 to 1.5 V | | | 2 | 3 | mV | D |
| CMFB static error (VCM − VREF) | worst of both stages, VCTRL 0.3 and 1.5 V | 2.7 | 4.3 | 9.5 | mV | C |
| output at 1 % THD, peak differential | minimum gain (VCTRL 0.3 V), 1 MHz | 34.2 | 43.7 | 51.3 | mV | L |
| output at 1 % THD, peak differential | middle gain (VCTRL 0.9 V), 1 MHz | 32.6 | 38.2 | 46.3 | mV | L |
| output at 1 % THD, peak differential | maximum gain (VCTRL 1.5 V), 1 MHz | 32.6 | 38.2 | 46.8 | mV | L |
| input capacitance per side | maximum gain, 1 MHz | 12.24 | 12.72 | 13.18 | pF | I |
| VCTRL input current | VCTRL 1.5 V | 0.45 | 0.54 | 0.60 | µA | D |
| gain-control settling, 0.3 → 1.5 V | VCTRL step, gain within 1 dB of its final value | 9.7 | 9.8 | 11.7 | µs | D |
| gain-control settling, 1.5 → 0.3 V | the same | 7.8 | 8.8 | 11.3 | µs | D |
| gain-control settling, 0.9 → 1.2 V | the same | 3.7 | 4.8 | 5.5 | µs | D |

The output common mode is VDD less the Vgs of a diode load, so it follows the supply and
the load's threshold: 0.95 V at ss_cold (1.62 V, −40 °C) and 1.43 V at ff_hot (1.98 V).
The DC-offset canceller must accept this range at its gate.

The output is linear only while each load's signal current stays well under its bias
current. The distortion is almost all third harmonic and its gain change at 1 % THD is
+0.05 to +0.34 dB (an expansion). You should keep the AGC target under 30 mV peak
differential at the output. The input capacitance is that of the stage-1 pair and its
replica, including the Miller share at stage 1's gain, so the filter's output stage must
drive about 13 pF per side at 1 MHz.

The settling time is counted from the start of the VCTRL step (a 100 ns edge through
10 kΩ) until the gain of a 200 µV peak, 1 MHz input tone stays within 1 dB of its final
value. The gain is read over one-period windows every 0.1 µs. After the 0.3 → 1.5 V step
at tt the gain stays at its old value for about 4 µs and then rises within about 5 µs, so
the control path is much slower than the 7.5 MHz signal bandwidth suggests.

### Supply, stability and start-up

| parameter | conditions | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| supply power | maximum gain, from a settled transient, IBIAS included | 0.813 | 0.975 | 1.103 | mW | S (tt), D |
| stage-1 CMFB phase margin | worse of VCTRL 0.3 and 1.5 V | 67.6 | 74.8 | 81.2 | ° | S |
| stage-2 CMFB phase margin | worse of VCTRL 0.3 and 1.5 V | 66.2 | 76.1 | 81.0 | ° | S |
| start-up settling | 10 µs supply ramp, or from either VC rail, input CM 0.80 and 1.00 V | 31.0 | 32.8 | 38.5 | µs | S |
| generator window loop phase margin | worse VCTRL end | 86.7 | 92.9 | 96.1 | ° | S |
| generator normaliser loop phase margin | worse VCTRL end | 78.8 | 79.1 | 80.2 | ° | S |

Supply power was run at maximum gain only. Every start-up case reached the one operating
point (no case left unsettled). The generator's two beta loops are positive-feedback
loops whose loop gain stays under 1, so they have no unity-gain crossing.

## Noise contributions

The shares below come from one-point .noise runs of the whole VGA at maximum gain with a
noise summary at each point, so ngspice lists the output noise of every device. The
post script (benches/post_noise_spectrum.py) divides each by the differential gain and
adds the devices of each group as powers. Each device of the extracted stages is matched
to its schematic group by its model and terminal nets. The group totals add up to the
noise bench's figure (7.94 nV/√Hz at tt).

| block | devices | tt, 1 MHz (nV/√Hz) | share | ss_hot, 1 MHz (nV/√Hz) | share | tt, 10 kHz (nV/√Hz) | share |
|---|---|---|---|---|---|---|---|
| stage 1 | input pair (xm1, xm2) | 6.99 | 77.5 % | 8.85 | 78.7 % | 7.36 | 46.5 % |
| stage 1 | injection sources (xmi1, xmi2) | 2.87 | 13.1 % | 3.58 | 12.9 % | 3.13 | 8.4 % |
| stage 1 | diode loads (xml1, xml2) | 2.39 | 9.0 % | 2.81 | 8.0 % | 7.16 | 44.0 % |
| stage 2 | input pair (xm1, xm2) | 0.41 | 0.27 % | 0.51 | 0.26 % | 0.84 | 0.61 % |
| stage 2 | diode loads (xml1, xml2) | 0.17 | 0.04 % | 0.19 | 0.04 % | 0.76 | 0.49 % |
| stage 2 | injection sources (xmi1, xmi2) | 0.17 | 0.05 % | 0.21 | 0.05 % | 0.20 | 0.03 % |
| all others | stage 1's CM-sense resistors, tails, scalers, CMFB, generator, bias | 0.18 | 0.05 % | 0.22 | 0.05 % | 0.18 | 0.03 % |
| total | | 7.94 | | 9.97 | | 10.79 | |

At 1 MHz the flicker part of the stage-1 pair is 0.15 nV/√Hz and that of the stage-1
loads 0.99 nV/√Hz at tt, so stage 1 sets the figure through its thermal noise. At 10 kHz
the loads' flicker noise (6.8 nV/√Hz) is nearly as large as the pair's whole share. The
tails carry only common-mode noise. The same ordering holds at ss_cold and ff_hot (pair
75 to 79 %, injection 12 to 15 %, loads 8.6 to 9.4 % at 1 MHz).

## Typical characteristics

![gain against VCTRL at the four corners, with mismatch samples](gain_vs_vctrl.png)

Gain at 1 MHz against VCTRL at the four corners. The grey curves are the 80 mismatch
samples of run S (40 at ss_cold, 40 at ss_hot).

![frequency response at three gains](response.png)

Frequency response at minimum, middle and maximum gain at tt, and at maximum gain at the
other corners.

![input-referred noise spectrum](noise.png)

Input-referred noise density at maximum gain, 1 kHz to 10 MHz, at the four corners.

![THD against output level at three gains](linearity.png)

THD of the differential output against its level at 1 MHz, at three gains, tt. The dotted
line marks 1 %.

The PNGs are generated by tools/plots.py from the runs of `make datasheet` (run D) and
the mismatch samples of run S.

## Layout

vga_gs1, vga_gs2 and vga_cmfb are drawn by layout/core.py (gdstk). vga_bias and vga_ctrl
are not drawn yet. The drawn cells are clean in Magic and KLayout DRC and match in netgen
LVS (run C).

| cell | width (µm) | height (µm) | area (µm²) | instances in `vga` |
|---|---|---|---|---|
| vga_gs1 | 323.8 | 297.7 | 96 404 | 1 |
| vga_gs2 | 293.5 | 456.3 | 133 913 | 1 |
| vga_cmfb | 79.9 | 159.6 | 12 754 | 2 |

The drawn core takes 255 825 µm² (0.256 mm²) as cell areas, with no routing between the
cells counted. Each input pair sits with its replica in one common-centroid array with
dummies at both ends, and each diode load has its own isolated p-well inside one deep
n-well.

![vga_gs1 as drawn](layout_vga_gs1.png)
![vga_gs2 as drawn](layout_vga_gs2.png)
![vga_cmfb as drawn](layout_vga_cmfb.png)

## Runs

The circuit (ip/) and the layout script are the same at every commit named here apart
from comments, so every run holds the same design.

| run | command | commit | what it gives |
|---|---|---|---|
| S | `signoff run signoff/vga.toml -j 3` | 7189016 | every locked row of the specification at the four corners, 40 mismatch samples at ss_cold and ss_hot. Verdict SIGNOFF OPEN, with only the model row open (the model bench was not part of that commit) |
| C | `signoff run signoff/vga_core.toml -j 3` | 2cc1cf3 | DRC, LVS and extraction of the drawn cells, their rows at the four corners, the planted faults, the cell areas. Verdict SIGNOFF OPEN, with the swapped-input fault's phase-margin entry as the listed miss |
| D | `make datasheet` | fb0b317 | `signoff sim benches/characterise.toml gain response noise_spectrum settle power --corner C --samples 0 -j 1 --out build/work_datasheet/runs/C` at each corner (with `linearity` added at tt), two at a time, then tools/datasheet.py and tools/plots.py |
| L | `make linearity` | a0d5102 | output level at 1 % THD at three gains and four corners (doc/linearity.md). Run D repeats the tt case with the same figures |
| I | `make cin` | a0d5102 | input capacitance per side at four corners (doc/characterisation.md) |
| B | `make ibias` and hand runs | a0d5102 | gain, bandwidth and noise at IBIAS 8 to 12 µA, and with an IBIAS that tracks 1/R (doc/ibias.md) |

Run D writes its figures to build/work_datasheet/runs/CORNER.log and prints the minimum,
typical and maximum of each, the gain slope and the noise shares of every corner. Runs S
and D agree wherever they share a bench (maximum gain, dB-linear range, bandwidth, noise
at 1 MHz, power at tt).

## What was not run

- The mismatch samples cover the gain bench only, at ss_cold and ss_hot. Bandwidth,
  noise, linearity, settling and the output common mode were run without mismatch.
- Supply power at minimum and middle gain, and the input capacitance at gains other than
  the maximum, were not run.
- The output level at 1 % THD was run at 1 MHz only, and was not rerun at the four
  corners after commit a0d5102.
- The gain-control settling was run for three VCTRL steps with a fixed tone, not with a
  signal at the 1 % THD level.
- The crossings of the operating ranges (doc/crossings.md) were run with the benches of
  the specification's rows, not with the datasheet benches of run D.
- vga_bias and vga_ctrl are simulated from their schematics in every run.
