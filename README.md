# yelder-vga

yelder-vga is a fully differential, dB-linear baseband variable-gain amplifier on
SKY130 (sky130A, ngspice 45). It sits in the receive chain of a CW radar, between the
low-pass filter and the DC-offset canceller, and drives that canceller's 2 pF gate
load on each output. One analog control voltage, VCTRL from 0.3 to 1.5 V, sets the gain
over more than 30 dB, linear in dB. There is no logic and no trim.

How it works: a bias-controlled diode-load stage has gain gm_in/gm_load, which follows
the square root of a current ratio r (or r itself in weak inversion). Alone, that makes
a narrow dB-linear span. A pseudo-exponential control generator fixes this. It builds
r = M·I_NUM/I_DEN from a constant plus an NMOS square-law current (I_NUM) and a
constant plus a PMOS square-law current (I_DEN), which approximates e^(ax) as
(k + (1 + y)²)/(k + (1 − y)²). Each of the two stages is an nfet_01v8_lvt pair with
diode-connected nfet_01v8 loads in deep n-well, with bulk tied to source. PMOS injection
lets the pair carry r times the load current. Each stage's five-transistor CMFB holds
its output common mode by scaling I_NUM and I_DEN together, so the ratio, and so the
gain, stays with the generator.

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

vga_bias sends IBN and IBP to the generator, ILREF1 (the replica load current) to gs1
and IB1 (the error amplifier's tail) to its CMFB, and likewise ILREF2 and IB2 to stage 2.
The generator sends each stage its own pair of current sinks, INUMk and IDENk.

| cell | file | what it is |
|---|---|---|
| `vga_bias` | ip/vga_bias.sp | self-biased wide-swing cascode mirrors from IBIAS; only currents leave it |
| `vga_ctrl` | ip/vga_ctrl.sp | pseudo-exponential generator: window from bias currents through res_high_po with threshold-cancelling replicas; both control currents floored and capped, so r is clamped at both ends; the PMOS source's output normalised to the NMOS beta reference by a weak-inversion translinear loop, so the ratio does not follow beta_n/beta_p |
| `vga_gs1` | ip/vga_gs1.sp | stage 1 (noise, offset): lvt pair, DNW diode loads, PMOS injection from a replica of the tail, steering scaler, CM sense, load replica for VREF |
| `vga_gs2` | ip/vga_gs2.sp | stage 2 (2 pF load): the same, with lvt cascodes on the pair |
| `vga_cmfb` | ip/vga_cmfb.sp | five-transistor error amplifier with its compensation capacitor, one per stage |
| `vga` | ip/vga.sp | top cell, wiring only |

Ports of `vga`: VINP, VINN (input, CM 0.80 to 1.00 V), VOUTP, VOUTN (output, CM =
VDD − Vgs of the load), VCTRL (0.3 to 1.5 V, gain rises with it, input current under
1 µA), IBIAS (10 µA into the pin), VDD (1.62 to 1.98 V) and VSS. The temperature range
is −40 to 105 °C.

## Results

Schematic figures (no layout is drawn yet) from `signoff run signoff/vga.toml` at the
commit that changed the generator last ("vga_ctrl: normalise the PMOS denominator source
..."); verdict SIGNOFF OPEN, with only the model row open. The four corners are tt
(1.80 V, 27 °C), ss_cold and ss_hot (ss, 1.62 V, −40 and 105 °C, res and cap high) and
ff_hot (ff, 1.98 V, 105 °C, res and cap low).

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| dB-linear range (±1.5 dB, 1 MHz, VCTRL 0.3–1.5 V) | ≥ 30 dB | 36.2 | 38.5 | 35.9 | 33.0 | met |
| stretch: 40 dB dB-linear range | ≥ 40 dB | 36.2 | 38.5 | 35.9 | 33.0 | missed (stretch) |
| maximum gain (1 MHz, VCTRL 1.5 V) | ≥ 30 dB | 43.2 | 43.1 | 43.4 | 42.8 | met |
| −3 dB bandwidth at maximum gain, 2 pF per output | ≥ 5 MHz | 8.46 | 8.79 | 6.99 | 7.89 | met |
| input-referred noise, 1 MHz, maximum gain | ≤ 12 nV/√Hz | 7.95 | 6.53 | 9.98 | 9.71 | met |
| stretch: noise at typical | ≤ 8 nV/√Hz | 7.95 | | | | met (stretch) |
| supply power at maximum gain | ≤ 1.5 mW | 0.974 | | | | met |
| mismatch: share of 40 samples within ±2 dB of their own line over 30 dB | ≥ 0.95 | | 1.0 | 1.0 | | met (40 of 40 at both) |
| function: transient gain span, VCTRL 0.3 → 1.5 V | ≥ 30 dB | 36.3 | 38.7 | 36.1 | 33.2 | met |
| stage-1 CMFB phase margin (worse VCTRL end) | ≥ 50° | 75.6 | 69.4 | 81.8 | 77.2 | met |
| stage-2 CMFB phase margin (worse VCTRL end) | ≥ 50° | 77.0 | 68.2 | 81.7 | 76.4 | met |
| start-up: settle after a 10 µs ramp and from each VC rail | ≤ 100 µs | 29.2 | 32.2 | 34.9 | 26.8 | met |
| model agreement | ≤ 0.5 dB | | | | | open: the model is not built yet |
| project: r at VCTRL 0 V against 0.3 V | ≤ 1 % | 0.0009 | 0 | 0.0074 | 0.21 | met |
| project: r at VCTRL = VDD against 1.5 V | ≤ 1 % | 0.0005 | 0 | 0.078 | 0.032 | met |
| project: generator outputs settle after a kick | ≤ 0.1 % | 0.0001 | 0.0002 | 0.010 | 0.0015 | met |

Over the 80 mismatch samples the dB-linear range is at least 33.9 dB and the maximum gain
at least 40.6 dB. Everything still open, with its reason, is in signoff/pending: the
model, the drawn core, the planted faults, the datasheet, the DC-offset canceller, and
the plan budgets of doc/review.md that are not met yet.

![gain against VCTRL](doc/gain_vs_vctrl.png)
![response at maximum gain](doc/response.png)

The plots are made by tools/plots.py from the same run.

## Use

Two commands, each of which does its own set-up on a fresh machine (it installs the
Python packages that the project imports, listed in requirements.txt):

- `make`: builds what is needed, runs every bench on the whole VGA at the typical corner
  through `signoff sim`, and prints the results table.
- `make test`: runs the measurement code's pytest cases, then `signoff run` on each
  configuration in signoff/.

More targets: `make sizes` prints every device's W/L with its reason from the gm/ID
tables, and `make review` runs the design-review runs of doc/review.md at the typical
corner.

The project needs `signoff`, the sign-off tool installed on this kind of machine, with
ngspice 45 and the sky130A kit under $PDK_ROOT. `signoff run signoff/vga.toml` judges
every locked row of the specification at the four corners (tt; ss at 1.62 V and −40 °C
and 105 °C; ff at 1.98 V and 105 °C), with a 40-sample mismatch run at both slow
corners. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the list of open items, signoff/pending, which
CI prints. That list also names every part of the specification that is not built yet.

## Layout of the repository

- ip/: the cells, as hand-written SPICE, with the reason for each size beside the device.
- benches/: the sign-off benches (plain ngspice decks around the whole `vga`) and their
  post scripts. benches/blocks/ holds the hand benches of single blocks.
- tools/: gm/ID tables (gmid.py), sizing (size*.py), the measurement code (measure.py),
  a hand runner for one deck at one corner (spice.py), and review and results scripts.
- tests/: pytest cases of the measurement code. Their inputs are in tests/cases/.
- signoff/: the configuration (vga.toml), the locked limits (vga.limits.toml, a copy
  that is never edited) and the open items (pending).
- doc/: the review table (review.md) and the design failures with cause and fix
  (failures.md).
