# yelder-vga

yelder-vga is a fully differential, dB-linear baseband variable-gain amplifier on
SKY130 (sky130A, ngspice 45). It sits in the receive chain of a CW radar after the
low-pass filter, with its DC-offset canceller around it, and drives a 2 pF load on each
output. One analog control voltage, VCTRL from 0.3 to 1.5 V, sets the gain over more
than 30 dB, linear in dB. There is no logic and no trim.

A pseudo-exponential control generator turns VCTRL into a current ratio r, and two
diode-load gain stages each give a gain close to r, so the gain in dB is a straight line
in VCTRL. The datasheet, doc/datasheet.md, gives the theory of operation, the pins, the
operating conditions, the electrical characteristics over the corners, the behavioural
model and the AGC settling.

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
                  ^                                   |
                  |  CORP, CORN                       |  VOUTP, VOUTN
                  +------------ vga_dcoc <------------+
```

vga_bias sends IBN and IBP to the generator, ILREF1 (the replica load current) to gs1
and IB1 (the error amplifier's tail) to its CMFB, and likewise ILREF2 and IB2 to stage 2.
The generator sends each stage its own pair of current sinks, INUMk and IDENk. vga_dcoc
senses the outputs through a 0.6 MΩ low-pass, integrates their difference on 36 pF and
drives a correction pair in vga_gs1 that acts as an input difference, so the stored
correction holds when the gain steps. It takes a 1 µA bias current (IBD) from vga_bias.

| cell | file | what it is |
|---|---|---|
| `vga_bias` | ip/vga_bias.sp | self-biased wide-swing cascode mirrors from IBIAS; only currents leave it |
| `vga_ctrl` | ip/vga_ctrl.sp | pseudo-exponential generator: window from bias currents through res_high_po with threshold-cancelling replicas; both control currents floored and capped, so r is clamped at both ends; the PMOS source's output normalised to the NMOS beta reference by a weak-inversion translinear loop, so the ratio does not follow beta_n/beta_p |
| `vga_gs1` | ip/vga_gs1.sp | stage 1 (noise, offset): lvt pair, DNW diode loads, PMOS injection from a replica of the tail, steering scaler, CM sense, load replica for VREF; the canceller's correction pair (1/20 of the pair, its tail one unit of the tail row) in the pair's array |
| `vga_gs2` | ip/vga_gs2.sp | stage 2 (2 pF load): the same, with lvt cascodes on the pair |
| `vga_cmfb` | ip/vga_cmfb.sp | five-transistor error amplifier with its compensation capacitor, one per stage |
| `vga_dcoc` | ip/vga_dcoc.sp | DC-offset canceller: poly low-pass, undegenerated sense pair on one tail into an integrator on a 36 pF MIM, degenerated driver of the correction pair in vga_gs1 (schematic; not drawn yet) |
| `vga` | ip/vga.sp | top cell, wiring only |

Ports of `vga`:

| port | direction | level |
|---|---|---|
| VINP, VINN | input | from the LPF, CM 0.80 to 1.00 V, about 12 pF per side (see below); differential DC at the input: at most about ±1.5 mV at maximum gain, including the chain's own offset under mismatch (VI swings about 0.5 V either side of DR, through the driver's 0.06 V/V and the correction pair's 1/20). A larger DC from the filter is not cancelled, and at maximum gain it drives the output hundreds of millivolts off zero |
| VOUTP, VOUTN | output | 2 pF each, CM = VDD − Vgs of the load; DC held near zero differential by the canceller |
| VCTRL | input | 0.3 to 1.5 V, gain rises with it, input current under 1 µA |
| IBIAS | input | 10 µA into the pin, from a reference that tracks 1/R of res_high_po (see below) |
| VDD, VSS | supply | 1.62 to 1.98 V; −40 to 105 °C |

## What the IP needs from you

- **IBIAS.** The control window is IBIAS times R of res_high_po. Feed IBIAS from a
  reference that tracks 1/R of res_high_po. With a fixed 10 µA the window reaches past
  0.3 V or 1.5 V where the resistor moves against the transistors (doc/crossings.md).
  A fixed reference must hold IBIAS within 9 to 11 µA at the four corners, and only 9 to 10 µA at the passive crossings, over process, supply and temperature
  (doc/ibias.md).
- **Input drive.** The stage-1 pair and its replica load each input with 12.3 to 13.3 pF
  per side at 1 MHz (doc/characterisation.md), so the filter's output stage must drive it.
- **Output level.** The output is linear only while each load's signal current stays
  well under its bias current. The output at 1 % THD is 32.6 to 50.7 mV peak differential
  over the three gains and four corners (doc/linearity.md). Keep the AGC target under
  30 mV peak differential.
- **Overload.** Driven past its clip level, each stage's CMFB output rests at its top
  rail while the overload lasts. At the lowest gain every CM and VC net is back within
  5 mV 9.4 to 14.0 µs after the input returns (overload_dc at commit f00d900, extracted
  core, before the canceller). At maximum gain the canceller's
  integrator winds up to a rail during the overload, so when the input returns the
  output DC is driven hundreds of millivolts off zero and stage 2's CM and VC nets come
  back only with it (output DC within 5 mV after 94.7 to 133.3 µs at VCTRL 1.5 V, see the
  datasheet's recovery after an overload). At the lowest gain, a DC input held in a
  narrow band between 80 and 100 mV differential, just under stage 1's clip level, leaves
  stage 1's CM loop with no phase margin at tt and ss_cold, and it oscillates in the
  signal band for as long as the input stays there (doc/overload.md).

## Results

Figures from `.ci/run` on a clean clone of commit f96972b with an empty HOME (run S2:
`signoff run` of signoff/vga.toml, then of signoff/vga_core.toml), on the extracted core
(vga_gs1, vga_gs2 and vga_cmfb as drawn, capacitance extracted by Magic) with vga_bias,
vga_ctrl and vga_dcoc as schematic, the canceller in the chain. In that run the model
bench stopped at ff_hot (the fit of the canceller's driver gave an infinite pole), and at
ss_cold its fit read the driver away from balance, so the model rows had no figure there
and signoff/vga.toml did not end SIGNOFF PASS. The next commit takes the canceller's
small-signal runs at balance and fits the driver robustly; the model rows below come from
the model bench run by hand at each corner on it (run M3, `signoff sim signoff/vga.toml
model --corner C`, extracted core). Run S2 took 113 minutes on 8 cores, as each of the
gain bench's 61 operating points needed gmin stepping. The benches now start from
stored guesses and solve with KLU (doc/failures.md, run time): `.ci/run` on a clean
clone of commit 171252b (run S3) took 25 minutes on 8 cores, the spec check 966 s
against S2's 5015 s, and gave every figure below as S2 and M3 did, to the digits shown.
The four corners are tt (1.80 V, 27 °C), ss_cold and ss_hot (ss, 1.62 V, −40 and 105 °C,
res and cap high) and ff_hot (ff, 1.98 V, 105 °C, res and cap low).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| dB-linear range (±1.5 dB, 1 MHz, VCTRL 0.3–1.5 V) | ≥ 30 dB | 34.75 | 37.56 | 34.66 | 31.55 | met |
| stretch: 40 dB dB-linear range | ≥ 40 dB | 34.75 | 37.56 | 34.66 | 31.55 | missed (stretch) |
| maximum gain (1 MHz, VCTRL 1.5 V) | ≥ 30 dB | 43.36 | 43.31 | 43.46 | 42.86 | met |
| −3 dB bandwidth at maximum gain, 2 pF per output | ≥ 5 MHz | 7.13 | 7.40 | 5.95 | 6.64 | met |
| input-referred noise, 1 MHz, maximum gain | ≤ 12 nV/√Hz | 8.50 | 7.06 | 10.61 | 10.28 | met |
| stretch: noise at typical | ≤ 8 nV/√Hz | 8.50 | | | | missed (stretch; 7.78 before the canceller) |
| supply power at maximum gain | ≤ 1.5 mW | 1.073 | | | | met |
| mismatch: share of 40 samples within ±2 dB of their own line over 30 dB | ≥ 0.95 | | 1.0 | 1.0 | | met (40 of 40 at both) |
| function: transient gain span, VCTRL 0.3 → 1.5 V | ≥ 30 dB | 34.91 | 37.78 | 34.85 | 31.74 | met |
| stage-1 CMFB phase margin (worse VCTRL end) | ≥ 50° | 80.1 | 77.9 | 84.1 | 78.8 | met |
| stage-2 CMFB phase margin (worse VCTRL end) | ≥ 50° | 79.1 | 76.5 | 82.4 | 77.5 | met |
| start-up: settle after a 10 µs ramp and from each VC rail | ≤ 100 µs | 46.1 | 63.2 | 38.2 | 30.7 | met |
| model agreement: largest gain gap, model against transistors, VCTRL 0.3–1.5 V | ≤ 0.5 dB | 0.090 | 0.063 | 0.159 | 0.128 | met (run M3) |
| project: the model's own dB-linear range | ≥ 30 dB | 34.75 | 37.55 | 34.68 | 31.50 | met (run M3) |
| project: r at VCTRL 0 V against 0.3 V | ≤ 1 % | 0.0009 | 0 | 0.0068 | 0.21 | met |
| project: r at VCTRL = VDD against 1.5 V | ≤ 1 % | 0.0005 | 0 | 0.078 | 0.033 | met |
| project: generator outputs settle after a kick | ≤ 0.1 % | 0.0001 | 0.0002 | 0.011 | 0.0015 | met |
| project: window loop phase margin | ≥ 50° | 92.9 | 86.7 | 95.9 | 96.1 | met |
| project: normaliser loop phase margin | ≥ 50° | 79.1 | 80.2 | 79.9 | 78.8 | met |
| project: NMOS and PMOS beta loops | ≥ 50° | no crossing | no crossing | no crossing | no crossing | met |
| project: canceller residual output offset, VCTRL 1.5 V, worse rail start | ≤ 5 mV | 0.036 | 0.051 | 0.018 | 0.033 | met |
| project: the same, 40 mismatch samples, worst (σ) | ≤ 5 mV | | 2.99 (0.65) | 3.06 (0.66) | | met |
| project: canceller DC loop gain T_DC, VCTRL 1.5 V | ≥ 100 | 1194 | 4762 | 2955 | 393 | met |
| project: canceller settling from either rail, VCTRL 1.5 V | ≤ 200 µs | 137.1 | 140.5 | 146.0 | 130.0 | met |
| project: canceller settling from either rail, VCTRL 0.3 V | ≤ 2000 µs | 163.0 | 367.9 | 180.4 | 319.4 | met |
| project: high-pass corner f_HP, largest over VCTRL (at 1.5 V) | ≤ 20 kHz, ≥ 2 kHz at 1.5 V | 8.78 | 9.43 | 6.47 | 7.73 | met |
| project: peaking from f_HP to 5 MHz, worst VCTRL | ≤ 0.5 dB | 0.218 | 0.235 | 0.246 | 0.208 | met |
| project: output DC from 12 µs after a gain step, 3σ input offset | ≤ 20 mV | 5.37 | 4.48 | 2.71 | 8.79 | met |
| project: output DC at the end of each gain step | ≤ 5 mV | 0.106 | 0.064 | 0.051 | 0.280 | met |
| project: gain gap with and without the canceller, VCTRL 0.3–1.5 V | ≤ 0.3 dB | 0.041 | 0.041 | 0.047 | 0.043 | met |
| project: σ of the maximum gain, 40 mismatch samples | ≤ 1.0 dB | | 1.46 | 1.13 | | missed (signoff/pending) |
| project: stage-2 load imbalance x_load, every mismatch sample | ≤ 0.3 | | 0.030 | 0.031 | | met |

Over the 80 mismatch samples the dB-linear range is at least 32.3 dB (34.3 dB at ss_cold; run S2). The generator's
beta loops are positive-feedback loops whose loop gain stays under 1, so they have no
unity crossing, and the bench prints 180° for them.

### The drawn core

`layout/core.py` draws vga_gs1, vga_gs2 and vga_cmfb with gdstk (`make layout` writes
build/gds/). Each input pair sits with its replica in one common-centroid array with
dummies at both ends. Tail, replica tail and tail diode units share one row, and so do
the injection and X-diode units. The two CM-sense resistors are interleaved segment by
segment. Each diode load has its own isolated p-well, tied to its source, inside one
deep n-well. vga_gs1 also holds the canceller's correction pair inside its pair's
common-centroid array, and the correction tail in the tail row. Figures from run C2,
`signoff run signoff/vga_core.toml -j 2` on a working copy whose cells and layout are
those of commit 2648673 (extracted; DRC clean in Magic and KLayout, LVS matched by
netgen, 4 of 4 fault entries caught, SIGNOFF PASS). The stage rows are judged on the
whole VGA with the canceller:

| cell | area | row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| vga_gs1 | 100 565 µm² | stage-1 input-referred noise, 1 MHz, loaded by stage 2 | ≤ 12 nV/√Hz | 8.49 | 7.04 | 10.60 | 10.26 |
| vga_gs2 | 133 913 µm² | stage-2 −3 dB bandwidth, driven by stage 1, into 2 pF | ≥ 5 MHz | 10.95 | 11.47 | 9.29 | 10.17 |
| vga_cmfb | 12 754 µm² | CMFB phase margin, worst of both stages and ends | ≥ 50° | 79.1 | 76.5 | 82.4 | 77.5 |
| vga_cmfb | | project: static CM error, worst of both stages and ends | ≤ 20 mV | 4.3 | 2.6 | 5.5 | 9.5 |

Five planted faults are patches in tests/faults/, applied to a copy by signoff. A load
p-well tied to VSS in the layout fails LVS. The CMFB's compensation MIM at half its side
fails the phase-margin row. The CMFB's inputs swapped latch both loops, which the
static-error row catches. The stab bench holds each loop at its balance point, where the
swapped loop is positive feedback, so the phase-margin row catches it too (−104.2° at
tt, `signoff sim signoff/vga_core.toml cmfb --corner tt` on the patched copy at
f00d900). In signoff/vga.toml, the generator's constant current I_F2 built from 4 units
in place of 2 bends the gain law, and the model's own dB-linear range falls to 27.11 dB
at ff_hot (limit 30; the fault's run in `make signoff` at 484f2a2). The canceller's correction of the
wrong sign (the sense low-pass outputs swapped) runs the integrator to a rail from either
start, and the dcoc_residual row catches it (657.8 mV at ss_hot on a patched working
copy; 683.6, 751.4, 662.3 and 411.4 mV at tt, ss_cold, ss_hot and ff_hot in run S2).

### The model

model/vga.va, the Verilog-A model, takes every parameter from block simulations that the
model bench makes at each corner (the generator alone, each stage alone with its CMFB,
the canceller alone), and is compared with the whole VGA on transistors only afterwards.
With the canceller in both, its gain curve stays within 0.16 dB of the transistors' at
every corner, and its f_HP at maximum gain is 4.5 to 5.6 % under theirs (run M3). An AGC
loop around it settles a 1 MHz beat tone within 23 to 39 µs after steps of +20, −20 and
+30 dB. On transistors at tt (`make agc-check`, run A2, extracted core with the canceller)
the three steps settle in 27.7, 33.0 and 27.0 µs, and the model's within 3 % of each
(doc/agc.md). The datasheet says how to use the model and what it leaves out.

Magic carries each load's p-well to deep n-well junction at about a quarter of the kit
diode's value. `make junction` adds the rest (33 fF on each stage-1 output, 30 fF on
each stage-2 output) and gives 6.10 MHz at ss_hot against 6.24 MHz without it.

![gain against VCTRL](doc/gain_vs_vctrl.png)
![vga_gs1 as drawn](doc/layout_vga_gs1.png)

tools/plots.py makes the plots from the runs of `make datasheet`, and `python3
layout/core.py --png` makes the layout views. The datasheet shows the others.

Everything still open, with its reason and best figure, is in signoff/pending: σ of the
maximum gain under mismatch (1.46 dB at ss_cold against 1.0), the output DC after a gain
step upwards under mismatch (up to 598.9 mV 12 µs after it on the first 20 samples at
ss_cold, against the 20 mV that the nominal row meets; doc/dcoc.md), the canceller's
noise budget, the junction that extraction misses, the clamp rows at the passive crossings
with a fixed IBIAS, and the plan budgets of the review table that are not met. The
canceller's records outside CI are in doc/dcoc.md.

## Use

Two commands, each of which does its own set-up on a fresh machine (it installs the
Python packages that the project imports, listed in requirements.txt):

- `make`: builds the layout, runs every bench on the whole VGA at the typical corner
  through `signoff sim`, and prints the results table.
- `make test`: runs the measurement code's pytest cases, then `signoff run` on each
  configuration in signoff/ (vga.toml, the whole VGA; vga_core.toml, the drawn core).

More targets, none of them part of CI:

| target | what it runs | record |
|---|---|---|
| `make layout` | layout/core.py: build/gds/vga_gs1.gds, vga_gs2.gds, vga_cmfb.gds | |
| `make sizes` | every device's W/L with its reason, from the gm/ID tables | |
| `make review` | the runs of the review table at the typical corner | doc/design_review.rst |
| `make crossings` | each bench once at the four crossings of the ranges | doc/crossings.md |
| `make linearity` | output level at 1 % THD at three gains, four corners | doc/linearity.md |
| `make ibias` | gain, bandwidth and noise at IBIAS 8 to 12 µA, four corners | doc/ibias.md |
| `make cin` | input capacitance per side, four corners | doc/characterisation.md |
| `make mismatch` | the generator's r with 40 mismatch samples at both slow corners | signoff/pending |
| `make junction` | bandwidth at ss_hot with the missing load junction added | signoff/pending |
| `make datasheet` | the datasheet's benches at the four corners, the derived figures and the plots | doc/datasheet.md |
| `make model` | the model compiled (build/model/vga.osdi) and its card at each corner | doc/datasheet.md |
| `make agc-check` | the three AGC steps (+20, −20, +30 dB) at tt on transistors and on the model | doc/agc.md |
| `make nodesets` | the benches' starting guesses, benches/nodeset.inc and nodeset_open.inc, from the gain bench's operating point at ss_cold, VCTRL 1.1 V; rerun after a change to the circuit or its layout | doc/failures.md, run time |
| `make dcoc-records` | the canceller's recovery after a tone at the 1 % THD level and after an overload, and f_HP against VCTRL, at four corners; the gain step on 40 mismatch samples at ss_cold; the open chain's offset on 40 mismatch samples at both slow corners; the f_HP plot | doc/dcoc.md |

The project needs `signoff`, the sign-off tool installed on this kind of machine, with
ngspice 45, OpenVAF, Magic, Netgen, KLayout and the sky130A kit under $PDK_ROOT. `signoff run
signoff/vga.toml` judges every locked row of the specification at the four corners,
with a 40-sample mismatch run at both slow corners, on the extracted core.
`signoff run signoff/vga_core.toml` adds DRC, LVS and extraction of the three drawn
cells, one row on each, and the planted faults. The last line of each is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items, signoff/pending, which CI prints. That list also names every
part of the specification that is not built yet.

## Layout of the repository

- ip/: the cells, as hand-written SPICE, with the reason for each size beside the device.
- layout/: the gdstk script of the drawn core.
- model/: the Verilog-A model (vga.va).
- benches/: the sign-off benches (plain ngspice decks around the whole `vga`) and their
  post scripts, and configurations outside signoff/ for the runs that CI does not make.
  benches/blocks/ holds the hand benches of single blocks; benches/model.py is the model
  bench, with its block decks in benches/model/.
- tools/: gm/ID tables (gmid.py), sizing (size*.py), the measurement code (measure.py,
  datasheet.py), the model's fits (model_fit.py),
  a hand runner for one deck at one corner (spice.py), and review and plot scripts.
- tests/: pytest cases of the measurement code (inputs in tests/cases/) and the planted
  faults (tests/faults/).
- signoff/: the configurations (vga.toml, vga_core.toml), the locked limits (the
  *.limits.toml copies, never edited) and the open items (pending).
- doc/: the datasheet (datasheet.md), the review table (design_review.rst), the design
  failures with cause and fix
  (failures.md), the records of the runs outside CI, and the plots.
