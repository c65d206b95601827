#!/usr/bin/env python3
"""vga_bias sizes from the gm/ID tables"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

RSH_HIGH_PO = 325.0  # ohm per square, sky130 res_high_po at the typical corner
N_FINGER_UM, P_FINGER_UM = 1.2, 2.56  # um of width per uA
NMOS_OUT = {"IBP": 5, "ILREF1": 2, "ILREF2": 4, "PMOS master feed": 5}
PMOS_OUT = {"IBN": 5, "IB1": 4, "IB2": 4}
P_MAIN_UM = 10.24  # um of regular-Vt main width per uA


def rows():
    """(device, type, W, L, reason) of every device of vga_bias."""
    # densities of one finger per uA
    n_density = 1e-6 / N_FINGER_UM  # A per um of width
    p_density = 1e-6 / P_FINGER_UM
    n_gmid = gmid.gmid_at_density("nfet_01v8", 2, n_density)
    p_gmid = gmid.gmid_at_density("pfet_01v8_lvt", 2, p_density)
    n = gmid.at_gmid("nfet_01v8", 2, n_gmid)
    p = gmid.at_gmid("pfet_01v8_lvt", 2, p_gmid)

    # NMOS master and sinks
    out = [("xmn0/xmn0c", "nfet_01v8", 10 * N_FINGER_UM, 2,
            f"10 uA master, 10 fingers at {n_density * 1e6:.3f} uA/um: gm/ID {n_gmid:.1f}, "
            f"Vdsat {n['vdsat']:.3f} V")]
    out += [(f"NMOS out {k}", "nfet_01v8", v * N_FINGER_UM, 2, f"{v} uA sink, {v} fingers, cascoded")
            for k, v in NMOS_OUT.items()]

    # PMOS master, cascode and sources
    m_gmid = gmid.gmid_at_density("pfet_01v8", 2, 1e-6 / P_MAIN_UM)
    m = gmid.at_gmid("pfet_01v8", 2, m_gmid)
    out += [("xmp0", "pfet_01v8", 5 * P_MAIN_UM, 2,
             f"5 uA main, 5 fingers at {1 / P_MAIN_UM:.3f} uA/um: gm/ID {m_gmid:.1f}, Vdsat {m['vdsat']:.3f} V, "
             f"Vsg {m['vgs']:.2f} V (wide: a low Vsg leaves the NMOS feed its headroom at ss_cold)")]
    out += [("xmp0c", "pfet_01v8_lvt", 5 * P_FINGER_UM, 2,
             f"5 uA cascode, 5 fingers at {p_density * 1e6:.3f} uA/um: gm/ID {p_gmid:.1f}, "
             f"Vsg {p['vgs']:.2f} V, one threshold below the main device's")]
    out += [(f"PMOS out {k}", "pfet_01v8 / pfet_01v8_lvt", v * P_MAIN_UM, 2,
             f"{v} uA source, {v} fingers, cascode {v * P_FINGER_UM:.2f} um") for k, v in PMOS_OUT.items()]

    # wide-swing resistor
    out += [("xrn", "res_high_po", 1, round(0.3 / 10e-6 / RSH_HIGH_PO),
             "0.3 V at 10 uA: cascode gate above the main gate (wide swing)"),
]
    return out


if __name__ == "__main__":
    for device, kind, w, l, why in rows():
        print(f"{device:22s} {kind:14s} W={w:7.2f} L={l:6.2f}  {why}")
