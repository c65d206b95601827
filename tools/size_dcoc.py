#!/usr/bin/env python3
"""vga_dcoc sizes from the gm/ID tables"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from size_stage import density_point  # noqa: E402

UNIT = 1e-6 / 6          # A: one bias unit, 1 uA from vga_bias into six diode units
RSH_HIGH_PO = 325.0      # ohm per square, res_high_po at the typical corner
W_RES = 0.35             # um: every resistor of the cell
COX_MIM = 2e-15          # F per um^2, cap_mim_m3_1 (area term)
GM_L2 = 200e-6           # S: stage 2's load gm per side, its floor in the stage budget
TABLE_L = (0.5, 1, 2, 4, 8)
A_MAX = 147.0            # the chain's gain at 1 MHz and VCTRL 1.5 V, tt (dcoc bench, extracted core)
ATT = 20                 # the correction pair acts as an input difference / 20 (vga_gs1)


def long_point(device, w, l, current):
    """Table figures of a device longer than the tables reach: the same W/L at the longest
    table length that is not above L."""
    lt = max(x for x in TABLE_L if x <= l)
    wt = w * lt / l
    return density_point(device, lt, current / wt), lt


def res(l):
    return RSH_HIGH_PO * l / W_RES


def rows():
    """(device, type, W, L, reason) of every device of vga_dcoc."""
    out = []
    b, lt = long_point("nfet_01v8", 4, 20, UNIT)
    out.append(("xmb_1..6", "nfet_01v8", 4, 20,
                f"bias diode, six units of {UNIT * 1e9:.0f} nA: gm/ID {b['gmid']:.1f} "
                f"(read at L = {lt}), Vgs {b['vgs']:.2f} V; W*L 80 um^2 for the unit match"))

    r_sense = res(650)
    out.append(("xrfp/xrfn", "res_high_po", W_RES, 650,
                f"{r_sense / 1e6:.2f} Mohm: {1e6 / r_sense:.2f} uS on each output, "
                f"{100 / r_sense / GM_L2:.1f} % of gm_L2"))

    p, lt = long_point("nfet_01v8", 6, 6, UNIT)
    gm = p["gmid"] * UNIT
    out.append(("xms1/xms2", "nfet_01v8", 6, 6,
                f"sense pair at {UNIT * 1e9:.0f} nA a side: gm/ID {p['gmid']:.1f} (read at L = {lt}), "
                f"Gm {gm * 1e6:.2f} uS, n*UT = {UNIT / gm * 1e3:.0f} mV per unit of current mismatch; "
                f"W*L 36 um^2 against the low-pass pole that its gate sets"))
    k = density_point("nfet_01v8_lvt", 1, UNIT / 20)
    out.append(("xmk1/xmk2", "nfet_01v8_lvt", 20, 1,
                f"cascode on the pair's gate: gm/ID {k['gmid']:.1f}, Vgs {k['vgs']:.2f} V, "
                f"one lvt threshold below the pair's, which keeps its drain at its Vdsat"))
    out.append(("xmt1/xmt2", "nfet_01v8", 4, 20,
                "one tail of two units: a shared tail brings no tail mismatch into the offset"))

    m, lt = long_point("pfet_01v8", 20, 3, UNIT)
    out.append(("xmp1/xmp2", "pfet_01v8", 20, 3,
                f"mirror: gm/ID {m['gmid']:.1f} (read at L = {lt}), Vsg {m['vgs']:.2f} V; "
                f"W*L 60 um^2 for the current match, small enough for DA's pole"))
    mk, lt = long_point("pfet_01v8_lvt", 4, 3, UNIT)
    out.append(("xmpk1/xmpk2", "pfet_01v8_lvt", 4, 3,
                f"mirror self-cascode: Vsg {mk['vgs']:.2f} V (read at L = {lt}); the integrator's DC gain"))

    r_ref = res(160)
    out.append(("xmt3", "nfet_01v8", 80, 20,
                f"20 units, {20 * UNIT * 1e6:.2f} uA through xrr"))
    out.append(("xrr", "res_high_po", W_RES, 160,
                f"{r_ref / 1e3:.0f} kohm: DR {20 * UNIT * r_ref:.2f} V under VDD, the driver's reference"))

    c_i = 134 * 134 * COX_MIM
    r_l = res(8.3)
    i_drv = 20e-6
    d = density_point("nfet_01v8_lvt", 1, i_drv / 40)
    g_drv = 2 * r_l / (res(269) + 2 / (d["gmid"] * i_drv))
    f_hp = gm / (2 * math.pi * c_i) * A_MAX * g_drv / ATT
    out.append(("xci", "cap_mim_m3_1", 134, 134,
                f"C_I {c_i * 1e12:.1f} pF ({134 * 134:.0f} um^2 of MIM, under 20 000): "
                f"f_HP = Gm/(2 pi C_I) * A_max * G_drv / {ATT} = {f_hp / 1e3:.1f} kHz at VCTRL 1.5 V, "
                f"low enough against the sense and mirror poles for peaking under 0.5 dB"))

    r_v = res(269)
    out.append(("xmv1/xmv2", "nfet_01v8_lvt", 40, 1,
                f"driver pair at {i_drv * 1e6:.0f} uA a side: gm/ID {d['gmid']:.1f}, Vgs {d['vgs']:.2f} V"))
    out.append(("xrv", "res_high_po", W_RES, 269,
                f"{r_v / 1e3:.0f} kohm between the sources: the driver's gain "
                f"2 R_L / (R_V + 2/gm) = {g_drv:.3f}, linear over the integrator's swing"))
    q = density_point("nfet_01v8", 2, i_drv / 60 * 2 / 2.5)
    out.append(("xmq1/xmq2", "nfet_01v8", 60, 2.5,
                f"driver tails, {i_drv * 1e6:.0f} uA: gm/ID {q['gmid']:.1f} (read at L = 2), "
                f"Vdsat {q['vdsat']:.2f} V, in saturation at ss_cold"))
    out.append(("xrcm/xrlp/xrln", "res_high_po", W_RES, 8.3,
                f"{r_l / 1e3:.1f} kohm each: the correction's CM {2 * i_drv * r_l + i_drv * r_l:.2f} V under VDD"))
    c_d = 31.6 * 31.6 * COX_MIM
    out.append(("xcd", "cap_mim_m3_1", 31.6, 31.6,
                f"{c_d * 1e12:.1f} pF across the correction: the driver's noise rolls off near "
                f"{1 / (2 * math.pi * r_l * 2 * c_d) / 1e6:.1f} MHz"))
    return out


if __name__ == "__main__":
    for device, kind, w, l, why in rows():
        print(f"{device:16s} {kind:14s} W={w:7.2f} L={l:6.2f}  {why}")
