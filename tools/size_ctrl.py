#!/usr/bin/env python3
"""vga_ctrl sizes from the gm/ID tables"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# ---- law -------------------------------------------------------------------------------
V_REF = 0.19      # V, overdrive of the beta references = overdrive at the window floor
V_SPAN = 0.279    # V, I_C R_S = I_C R_P: overdrive added over the window
YMAX = V_SPAN / (2 * V_REF + V_SPAN)  # 0.42
V_0 = V_REF / (1 - YMAX)              # V, overdrive at the window centre
KAPPA_NUM, KAPPA_DEN = 2.0, 0.5       # I_F2 / I_A and I_F1 / I_PA (unit counts)
K_NUM, K_DEN = KAPPA_NUM * (1 - YMAX) ** 2, KAPPA_DEN * (1 - YMAX) ** 2
I_CENTRE = 1.0e-6                     # A, I_NUM = I_DEN at the window centre
BETA_N = I_CENTRE / (V_0 ** 2 * (1 + K_NUM))
BETA_P = I_CENTRE / (V_0 ** 2 * (1 + K_DEN))

# ---- window (VCTRL) ------------------------------------------------------------------
V_BOT, V_TOP = 0.34, 1.26         # V, tt window; both scale with the res_high_po corner
I_X = 1.0e-6                      # A, into R_X: V_BOT = I_X R_X
I_T = 0.5e-6                      # A, clamp current of the subtraction nodes SUB, SUB2
COPY = 6 / 5                      # M_SC / M_SB: the window top is where 1.2 i = I_T
I_W = I_T / COPY                  # A, resistor current at the window top
I_C = 2 * I_T                     # A, control full scale into the gate generators
I_B = 0.5e-6                      # A, through R_F and R_FP: V_REF = I_B R_F

# ---- DEN normaliser ------------------------------------------------------------------
F_PY = 0.8674                     # PMOS reference at this share of the span
I_Y = 1.0e-6                      # A, 2 PB into HP, 2 NB out of GPY, through R_PY
N_IA = 8                          # 8 I_A into the reference pair (two PL copies)

# ---- res_high_po (models_resistors.spice): body rsh / weff per um + two heads --------
RSH, W_RES = 325.0, 0.35
WEFF = W_RES - 0.001 - 0.0672 * (0.69 - W_RES)
R_HEAD = 345.8312 / (WEFF + 0.1558)
# Trim R_W and R_X at tt for the PB copies' output conductance and the 6/5 copy, so that
# the window lands on 0.34 to 1.26 V.
TRIM = {"RX": 0.986, "RW": 0.966}


def res_length(r):
    """Length (um) of a w = 0.35 um res_high_po of resistance r (ohm) at tt."""
    return (r - 2 * R_HEAD) * WEFF / RSH - 0.247


RESISTORS = {  # name: (ohm, reason)
    "RX": (V_BOT / I_X, "V_BOT = I_X R_X = 0.34 V: window bottom"),
    "RW": ((V_TOP - V_BOT) / I_W, "window: i = (VCTRL - V_BOT)/R_W reaches I_T/1.2 at V_TOP"),
    "RS": (V_SPAN / I_C, "NUM gate generator: I_C R_S = 2 ymax V_0"),
    "RP": (V_SPAN / I_C, "DEN gate generator: I_C R_P = 2 ymax V_0"),
    "RF": (V_REF / I_B, "NMOS beta reference: V_REF = I_B R_F"),
    "RFP": (V_REF / I_B, "PMOS beta reference: V_REF = I_B R_FP"),
    "RPY": (F_PY * V_SPAN / I_Y, "normaliser PMOS reference: I_Y R_PY = F_PY x span"),
    "RT1": (60e3, "normaliser S1 = (I_PY + 8 I_A) R_T1, 0.11..0.29 V over corners"),
    "RQ": (162e3, "normaliser cascode bias: Q = V(GTP) + 8 I_A R_Q, 0.26 V at tt (lower for M_T3C's Vds)"),
}


def width_for(device, l, gm_id, current):
    """Width (um) that puts CURRENT at gm/ID = GM_ID at length L, and the table's figures."""
    r = gmid.at_gmid(device, l, gm_id)
    return current / r["id_per_um"], r


def beta_per_um(device, l_table=8, l=16):
    """Square-law beta per um of width at L = l: a sqrt(ID) fit over the law's overdrive
    (0.2 to 0.55 V above the 10 nA/um threshold) of the L = 8 table, scaled by 8 / l."""
    t = gmid.load(device)
    i = list(t["l"]).index(float(l_table))
    vt = float(np.interp(1e-8, t["id"][i], t["vgs"]))
    v, idw = t["vgs"], t["id"][i]
    m = (v > vt + 0.2) & (v < vt + 0.55)
    a, _ = np.polyfit(v[m], np.sqrt(idw[m]), 1)
    return a * a * l_table / l


def rows():
    """(device, type, W, L, reason) of every unit of vga_ctrl."""
    n, p, nr = "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8"
    out = []

    # square-law units
    # The widths were set from these tables and then balanced in simulation for narrow-width
    # and moderate-inversion effects, so the netlist uses 0.745 and 5.18 um.
    bn, bp = beta_per_um(n), beta_per_um(p)
    out.append(("NU", n, 0.745, 16, f"square-law unit: beta_n {BETA_N*1e6:.1f} uA/V2 needs "
                f"{BETA_N/bn:.2f} um at {bn*1e6:.2f} uA/V2/um; 0.745 balances the tt centre"))
    out.append(("PU", p, 5.18, 16, f"square-law unit: beta_p {BETA_P*1e6:.1f} uA/V2 needs "
                f"{BETA_P/bp:.2f} um at {bp*1e6:.2f} uA/V2/um; 5.18 balances the tt centre"))

    # bias, control, window and loop units
    w, r = width_for(n, 8, 10, 0.5e-6)
    out.append(("NB", n, 0.94, 8, f"bias sink 0.5 uA at gm/ID 10 ({w:.2f} um): gds/ID {r['gds_over_id']:.3f}/V"))
    w, r = width_for(p, 8, 12, 0.5e-6)
    out.append(("PB", p, 10, 8, f"bias source 0.5 uA at gm/ID 12 ({w:.1f} um): Vdsat {r['vdsat']:.2f} V, gds/ID {r['gds_over_id']:.3f}/V"))
    w, r = width_for(n, 8, 17, I_T)
    out.append(("NK", n, 5, 8, f"control mirror 0.5 uA full scale at gm/ID 17 ({w:.1f} um)"))
    w, r = width_for(p, 8, 10, 2 * I_T)
    out.append(("PK", p, 12, 8, f"control source 1 uA full scale at gm/ID 10 ({w:.1f} um)"))
    w, r = width_for(n, 4, 21, I_W / 5 / 2)
    out.append(("NS", n, 0.5, 4, f"window shunt unit (5 in M_SB, 6 in M_SC): {I_W/10*1e9:.0f} nA mid-window at gm/ID 21 ({w:.2f} um)"))
    i_ref = 4 * BETA_N * V_REF ** 2
    w, r = width_for(p, 4, 12, i_ref)
    out.append(("PL", p, 10, 4, f"NMOS beta-loop mirror at 4 I_A = {i_ref*1e6:.2f} uA, gm/ID 12 ({w:.1f} um)"))
    w, r = width_for(n, 4, 18, i_ref)
    out.append(("NL", n, 4, 4, f"PMOS beta-loop mirror at 4 I_PA, about 1 uA, gm/ID 18 ({w:.1f} um)"))

    # folds, outputs and cascode biases
    g1 = gmid.gmid_at_density(p, 8, 1.0e-6 / 48)
    g3 = gmid.gmid_at_density(p, 8, 2.9e-6 / 48)
    r = gmid.at_gmid(p, 8, g3)
    out.append(("PF", p, 48, 8, f"fold main 1 uA at gm/ID {g1:.1f}; 2.9 uA at the cold r ends at gm/ID {g3:.1f}, "
                f"Vdsat {r['vdsat']:.2f} V (16/8 left -47 to -65 mV of headroom there)"))
    w, r = width_for(p, 2, 13, 1.0e-6)
    out.append(("PFC", p, 16, 2, f"fold cascode 1 uA, Vsg {r['vgs']:.2f} V at gm/ID 13"))
    g1 = gmid.gmid_at_density(n, 8, 1.0e-6 / 15)
    g3 = gmid.gmid_at_density(n, 8, 2.9e-6 / 15)
    r = gmid.at_gmid(n, 8, g3)
    out.append(("NO", n, 15, 8, f"output sink 1 uA at gm/ID {g1:.1f}; 2.9 uA at gm/ID {g3:.1f}, Vdsat "
                f"{r['vdsat']:.2f} V (5/8 left -26 mV at ff, 1.98 V, 105 C, res high)"))
    w, r = width_for(n, 2, 20, 1.0e-6)
    out.append(("NOC", n, 10, 2, f"output cascode, Vgs {r['vgs']:.2f} V at 1 uA (gm/ID 20); wide for 3.4 uA at ss_cold"))
    w, r = width_for(nr, 4, 13, 0.5e-6)
    out.append(("NCB", nr, 1, 4, f"VCN diode, regular Vt, 0.5 uA: Vgs {r['vgs']:.2f} V, about 0.19 V above the lvt cascodes' Vgs"))
    g = gmid.gmid_at_density(p, 8, 0.5e-6 / 1.4)
    r = gmid.at_gmid(p, 8, g)
    out.append(("PCB", p, 1.4, 8, f"VCP diode 0.5 uA at gm/ID {g:.1f}: Vsg {r['vgs']:.2f} V, 0.16 to 0.36 V "
                "on the fold mains over corners and control"))

    # OTA_B
    out.append(("MB0", p, 4, 8, "OTA_B tail at IBP's gate, 0.4 PB = 0.2 uA: a small tail keeps gm_ota low "
                "and still slews C_G at 0.1 V/us"))
    out.append(("MB1/MB2", p, 0.42, 8, "OTA_B pair 0.1 uA each, narrowest lvt (its narrow-width |Vth| and "
                "gm/ID 5-8 give 0.5-0.8 uS and a Vsg that keeps MB2 saturated up to GB = 0.6 V); "
                "checked by simulation, the tables stop at W = 10 um"))
    w, r = width_for(n, 4, 18, 0.1e-6)
    out.append(("MB3/MB4", n, 1.3, 4, f"OTA_B mirror 0.1 uA (gm/ID 18 would need {w:.2f} um; 1.3 um keeps it in weak inversion)"))

    # DEN normaliser, near the weak-inversion top of gm/ID
    i_ref = N_IA * BETA_N * V_REF ** 2
    for what, cur in (("reference pair unit", i_ref / 2), ("signal pair unit, window top", 0.23e-6),
                      ("signal pair unit, window bottom", 1.0e-6)):
        g = gmid.gmid_at_density(n, 4, cur / 40)
        out.append(("TU" if what.startswith("reference") else "", n, 40, 4,
                    f"translinear unit, {what} {cur*1e6:.2f} uA: gm/ID {g:.1f} (weak inversion)"))
    out.append(("NT", nr, 1, 3.5, "normaliser tail 0.7..6 uA, regular Vt: L = 3.5 lifts D3 for M_T3C at the "
                "hot ff r_max (L = 1 left -38 mV) and keeps M_P 100 mV from saturation at ss_hot r_min"))
    out.append(("C_T", "cap_mim_m3_1", 39, 39, "3 pF at D3: dominant pole of the normaliser loop, "
                "phase margin 72..80 deg (--norm, four corners)"))
    return out


# ---- OTA_B loop compensation ----------------------------------------------------------
C_G = 2.0e-12     # F, MIM 32 x 32 um
R_Z = 100e3       # ohm: R_Z C_G = 0.2 us, about R_W C_B
LOOP_VCTRL = (0.32, 0.34, 0.36, 0.4, 0.5, 0.8, 1.26, 1.5)   # and the corner's VDD

# probe source of each loop and its driving side
PROBES = {"ota": ("vloopw", "gbo"), "norm": ("vloopn", "d3")}


def loop(corner, vctrl=LOOP_VCTRL, out=None, probe="ota"):
    """Loop gain of OTA_B ("ota") or of the DEN normaliser ("norm") over VCTRL, by Tian's
    double injection through the cell's probe source.

    Returns (VCTRL, V(B), crossover Hz, phase margin deg, crossings) rows.  Crossover None
    means |T| < 1 at every frequency, where the loop is open (i = 0).
    """
    import re
    import measure
    import spice
    root = Path(__file__).resolve().parent.parent
    name = "loop" if probe == "ota" else probe
    out = Path(out or root / "build" / "run_ctrl" / f"{name}_{corner}")
    out.mkdir(parents=True, exist_ok=True)
    source, drive = PROBES[probe]
    vdd = spice.CORNERS[corner][1]
    rows = []
    for vc in [v for v in vctrl if v < vdd] + [vdd]:
        # write the deck: vga_bias feeding vga_ctrl as in the ctrl bench
        deck = out / f"loop_{vc:.2f}.sp"
        deck.write_text(f"""* {probe} loop gain at VCTRL = {vc} V
.include $ROOT/ip/vga_bias.sp
.include $ROOT/ip/vga_ctrl.sp
vdd vdd 0 {{vdd}}
ib vdd ibias 10u
rsh ibias 0 10meg
xb ibias ibn ibp il1 il2 ib1 ib2 vdd 0 vga_bias
vil1 il1 0 1
vil2 il2 0 1
vib1 ib1 0 0.6
vib2 ib2 0 0.6
vs vs 0 {vc}
rs vs vctrl 10k
xc vctrl ibn ibp inum1 iden1 inum2 iden2 vdd 0 vga_ctrl
vp vpin 0 0.7
vn1 vpin inum1 0
vd1 vpin iden1 0
vn2 vpin inum2 0
vd2 vpin iden2 0
iz 0 xc.{drive} dc 0 ac 0
.control
op
let vbop = v(xc.b)
echo "vb_op $&vbop"
alter v.xc.{source} acmag = 1
ac dec 40 1 1g
wrdata volt.txt v(xc.{drive}) i(v.xc.{source})
destroy all
alter v.xc.{source} acmag = 0
alter iz acmag = 1
ac dec 40 1 1g
wrdata curr.txt v(xc.{drive}) i(v.xc.{source})
.endc
.end
""")

        # run it and combine the two injections
        result, run = spice.run(deck, corner, out=out / f"v{vc:.2f}")
        if result.returncode:
            raise SystemExit(f"{probe} loop at VCTRL {vc} V: ngspice failed, see {run / 'run.log'}")
        a, b = np.loadtxt(run / "volt.txt"), np.loadtxt(run / "curr.txt")
        f = a[:, 0]
        t = measure.tian_return_ratio(a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5],
                                      b[:, 1] + 1j * b[:, 2], b[:, 4] + 1j * b[:, 5])
        pm, fc, n = measure.loop_margin(f, t.real, t.imag)
        vb = float(re.search(r"vb_op (\S+)", result.stdout)[1])
        rows.append((vc, vb, fc, pm if fc else None, n))
    return rows


if __name__ == "__main__":
    # loop gain at one corner: --loop CORNER (OTA_B) or --norm CORNER (normaliser)
    if len(sys.argv) > 2 and sys.argv[1] in ("--loop", "--norm"):
        for vc, vb, fc, pm, n in loop(sys.argv[2], probe="ota" if sys.argv[1] == "--loop" else "norm"):
            if fc is None:
                print(f"VCTRL {vc:.2f} V: V(B) {vb:.4f} V, |T| < 1 everywhere (loop open)")
            else:
                print(f"VCTRL {vc:.2f} V: V(B) {vb:.4f} V, crossover {fc/1e3:7.1f} kHz, "
                      f"phase margin {pm:5.1f} deg ({n} crossing)")
        raise SystemExit(0)

    # law, window, units and resistors
    print(f"law: V_REF {V_REF} V, span {V_SPAN} V, ymax {YMAX:.3f}, V_0 {V_0:.3f} V, "
          f"k_num {K_NUM:.2f}, k_den {K_DEN:.2f}")
    print(f"     beta_n {BETA_N*1e6:.2f} uA/V2, beta_p {BETA_P*1e6:.2f} uA/V2, "
          f"I_A {BETA_N*V_REF**2*1e9:.0f} nA, I_PA {BETA_P*V_REF**2*1e9:.0f} nA")
    print(f"window: V_BOT {V_BOT} V, V_TOP {V_TOP} V, I_W {I_W*1e9:.1f} nA, I_T {I_T*1e6} uA, I_C {I_C*1e6} uA")
    for d, t, w, l, why in rows():
        print(f"{d:8s} {t:14s} W={w:<6} L={l:<3} {why}")
    for name, (r, why) in RESISTORS.items():
        lt = res_length(r * TRIM.get(name, 1.0))
        print(f"{name:8s} res_high_po    w={W_RES} l={lt:.1f}  ({r*TRIM.get(name, 1.0)/1e3:.0f} kohm) {why}")
