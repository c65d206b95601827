#!/usr/bin/env python3
"""Gain stage and CMFB sizes from the gm/ID tables"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# --- stage constants ---------------------------------------------------------------------
M = 4            # numerator multiplier: r = M*I_NUM/I_DEN
N = 2.5          # replica scale of pair and tail (injection reference): 8 replica tail units of 20
N_TAIL, N_REP, N_DT = 20, 8, 2   # tail, replica tail and tail diode unit counts
N_INJ, N_X = 5, 4                # injection units per side, X diode units (mirror N/2 = 1.25)
R_MAX = 14.0     # largest r (I_NUM/I_DEN = 3.4 at the top of the window, plus margin)
R_MIN = 1.2
# I_DEN at ff_hot, VCTRL 1.5 V, and at ss_cold, VCTRL 0.3 V, from the ctrl bench.  K keeps
# s = I_L/(K*I_DEN) well inside 0.05 to 0.95 over it, so that the CMFB output never rails.
IDEN_RANGE = (0.287e-6, 3.38e-6)
STAGES = {  # name: I_L per side (A), ILREF (A), K
    "gs1": (4e-6, 2e-6, 17.5),
    "gs2": (8e-6, 4e-6, 35),
}
IB_CMFB = 4e-6   # bench current into each vga_cmfb IB pin
I_CMFB_SIDE = 1e-6  # CMFB pair current per side (tail split in two 1 uA sources)


def density_point(device, l, id_per_um):
    """gm/ID, Vgs, Vdsat, Cgg/um of DEVICE at length L and a current density (A/um)."""
    t = gmid.load(device)
    i = int(np.argmin(np.abs(t["l"] - l)))
    idw = t["id"][i]
    ok = idw > 1e-12
    ratio = t["gm"][i][ok] / (idw[ok] * t["w"])
    x = np.log(idw[ok])
    order = np.argsort(x)
    f = lambda q: float(np.interp(np.log(id_per_um), x[order], q[order]))  # noqa: E731
    return {"gmid": f(ratio), "vgs": f(t["vgs"][ok]), "vdsat": f(t["vdsat"][i][ok]),
            "cgg_per_um": f(t["cgg"][i][ok])}


def width_for(device, l, current, gm_id):
    """Width (um) that puts CURRENT at gm/ID = GM_ID at length L."""
    return current / gmid.at_gmid(device, l, gm_id)["id_per_um"]


def rnd(w, step=0.05):
    return round(round(w / step) * step, 2)


def stage_rows(name):
    """(device, type, W, L, reason) of every device of one stage at r_max."""
    il, ilref, k = STAGES[name]
    rows = []
    tail_max = 2 * R_MAX * il
    side_max = R_MAX * il
    inj_max = (R_MAX - 1) * il
    s_hi = il / (k * IDEN_RANGE[0])
    s_lo = il / (k * IDEN_RANGE[1])

    # input pair
    if name == "gs1":
        lp, wp = 4.0, 400.0  # W*L = 1600 um^2 for offset and 1/f; L = 4 for g_o <= 0.1 gm_L
        p = density_point("nfet_01v8_lvt", lp, side_max / wp)
        why = (f"W*L={wp * lp:.0f}um2 for offset/noise, L=4 for g_o; at r_max {side_max * 1e6:.0f}uA/side "
               f"gm/ID {p['gmid']:.1f} (IC<1), Vgs {p['vgs']:.2f}; 10 units of w=40 nf=2")
    else:
        lp = 0.5
        wp = rnd(width_for("nfet_01v8_lvt", lp, side_max, 20.0), 1.0)
        p = density_point("nfet_01v8_lvt", lp, side_max / wp)
        why = (f"gm/ID {p['gmid']:.1f} at r_max {side_max * 1e6:.0f}uA/side (IC~1); short L: "
               f"Cgg {p['cgg_per_um'] * wp * 1e15:.0f}fF on gs1 output")
    rows.append(("M1,M2", "nfet_01v8_lvt", wp, lp, why))
    if name == "gs2":
        c = density_point("nfet_01v8_lvt", lp, side_max / wp)
        rows.append(("MC1,MC2", "nfet_01v8_lvt", wp, lp,
                     f"cascode, same size as pair: gm/ID {c['gmid']:.1f}; kills Miller C on gs1 output"))

    # loads, diode nfet_01v8 in own p-wells
    # gs1 loads at L = 2, because their Vgs mismatch is gs1's output offset, which unbalances
    # gs2's loads; gs2 loads at L = 1, since no stage follows to amplify their offset.
    ll = 2.0 if name == "gs1" else 1.0
    wl = rnd(width_for("nfet_01v8", ll, il, 20.0) / 2, 0.05) * 2  # two units a side
    ld = density_point("nfet_01v8", ll, il / wl)
    rows.append(("ML1,ML2", "nfet_01v8", wl, ll,
                 f"gm/ID 20 at I_L={il * 1e6:.0f}uA: gm_L {20 * il * 1e6:.0f}uS, Vgs {ld['vgs']:.2f}"))
    wr = rnd(wl * ilref / il, 0.05)
    why = f"replica load at the same density as ML (ILREF={ilref * 1e6:.0f}uA): VREF = VDD - Vgs"
    if name == "gs2":
        # the cascode divider draws about 0.3 uA from VREF: the replica keeps the loads' density
        wr = rnd(wl * (ilref - 0.3e-6) / il, 0.1)
        why = (f"replica load at ML density for ILREF={ilref * 1e6:.0f}uA less ~0.3uA taken by the "
               "cascode divider")
    rows.append(("MLR", "nfet_01v8", wr, ll, why))

    # injection and X diode, long for matching
    # gs2 takes L = 6, since at L = 8 the X diode's Vsg starves its replica cascodes.
    li = 8.0 if name == "gs1" else 6.0
    wi = 176.0 if name == "gs1" else 284.0  # 5 units of w=35.2 / 56.8 nf=2
    q = density_point("pfet_01v8_lvt", li, inj_max / wi)
    rows.append(("MI1,MI2", "pfet_01v8_lvt", wi, li,
                 f"(r-1)*I_L={inj_max * 1e6:.0f}uA at r_max: gm/ID {q['gmid']:.1f}, Vdsat "
                 f"{q['vdsat']:.2f}<=0.35 (Vsd=Vgs_L); W*L={wi * li:.0f}um2, {N_INJ} units"))
    rows.append(("MX", "pfet_01v8_lvt", rnd(wi * N_X / N_INJ, 0.1), li,
                 f"X diode, {N_X} units against {N_INJ} per side: mirror N/2={N / 2:g}"))

    # tail, replica tail and tail diode, 20 : 8 : 2 identical units
    lt = 3.0
    wt = rnd(1.5 * width_for("nfet_01v8", 2.0, tail_max, 16.0) / N_TAIL, 0.5) * N_TAIL
    t = density_point("nfet_01v8", lt, tail_max / wt)
    wu = rnd(wt / N_TAIL, 0.05)
    rows.append(("MT", "nfet_01v8", wt, lt,
                 f"tail {tail_max * 1e6:.0f}uA at r_max, {N_TAIL} units of w={wu:g}: gm/ID {t['gmid']:.1f}, Vdsat "
                 f"{t['vdsat']:.2f}<=0.15 (tail node ~0.2V at ss_cold, CM 0.8V)"))
    rows.append(("MTR", "nfet_01v8", rnd(wu * N_REP, 0.05), lt,
                 f"replica tail = 1/N={1 / N:.2f} of MT ({N_REP} units), same density and Vds"))
    mn = round(2 * M * k / (N_TAIL / N_DT))  # MPNO : MPN so that the tail is 2*M*K*s*I_NUM
    rows.append(("MDT", "nfet_01v8", rnd(wu * N_DT, 0.05), lt,
                 f"tail diode, {N_DT} units: takes {mn}*s*I_NUM from MPNO (2 units double its gm for the DT pole)"))
    rows.append(("MR1,MR2", "nfet_01v8_lvt", rnd(wp / N, 0.05), lp,
                 "replica pair = 1/N of M1/M2 (4 of 10 units), same inputs: its tail sees the same Vds"))
    if name == "gs2":
        rows.append(("MRC1,MRC2", "nfet_01v8_lvt", rnd(wp / N, 0.05), lp,
                     "replica cascodes = 1/N of MC1/MC2: equal pair drain voltages"))

    # scaler steering pairs
    ls, ws = 1.0, 100.0
    st = density_point("nfet_01v8_lvt", ls, IDEN_RANGE[1] / ws)
    rows.append(("MSN1,MSN2,MSD1,MSD2", "nfet_01v8_lvt", ws, ls,
                 f"scaler pairs: {IDEN_RANGE[1] * 1e6:.1f}uA/{ws:.0f}um gm/ID {st['gmid']:.1f} "
                 f"(weak inv.); s={s_lo:.2f}..{s_hi:.2f} over I_DEN {IDEN_RANGE[0] * 1e6:.3f}.."
                 f"{IDEN_RANGE[1] * 1e6:.2f}uA with K={k:g}"))

    # scaler mirrors
    lm = 2.0
    wm = rnd(width_for("pfet_01v8_lvt", lm, 1e-6, 14.0) / 2, 0.1)
    nd = round(2 * k / N)
    rows.append(("MPN,MPD", "pfet_01v8_lvt", wm, lm,
                 f"scaler diodes, 1 unit each: half of gm/ID 14 at 1uA; PN and PD poles near the first cut's"))
    rows.append(("MPNO", "pfet_01v8_lvt", rnd(wm * mn, 0.1), lm,
                 f"{mn} units of MPN into MDT: tail = ({N_TAIL}/{N_DT})*{mn}*s*I_NUM = 2*M*K*s*I_NUM = "
                 f"{2 * M * k:g}*s*I_NUM"))
    rows.append(("MPNC", "pfet_01v8_lvt", rnd(wm * round(mn * 8 / 7), 0.1), lm,
                 "cascode of MPNO (gate on INUM), about MPNO's density: MPNO's Vsd near MPN's"))
    rows.append(("MPDO", "pfet_01v8_lvt", rnd(wm * nd, 0.1), lm,
                 f"{nd} units of MPD into X: 2*K*s*I_DEN/N (no cascode: X nears VDD-|Vth| at r_min); "
                 "as many as MPNO, so PN and PD poles match"))

    # CM sense and cascode divider
    rcm = 1.0 if name == "gs1" else 0.5
    rows.append(("RCP,RCN", "res_high_po", 0.35, rcm * 1000,
                 f"CM sense {rcm:g} Mohm per side (~350 ohm/sq at w=0.35): {1 / rcm:g} uS on a "
                 f"{20 * il * 1e6:.0f} uS output"))
    if name == "gs2":
        rows.append(("RC1,RC2", "res_high_po", 0.35, 1000.0,
                     "cascode bias divider, 1 Mohm each: VCAS = VDD - Vgs(MLR)/2, ~0.3 uA"))
    return rows


def cmfb_rows():
    """(device, type, W, L, reason) of every device of vga_cmfb."""
    rows = []
    lb = 2.0
    wb = rnd(width_for("nfet_01v8", lb, IB_CMFB, 12.0) / 4, 0.05) * 4
    rows.append(("MB", "nfet_01v8", wb, lb, f"IB diode, 4 units: {IB_CMFB * 1e6:.0f}uA at gm/ID 12"))
    rows.append(("MTA,MTB", "nfet_01v8", rnd(wb / 4, 0.05), lb,
                 f"split tail, 1 unit each: {I_CMFB_SIDE * 1e6:.0f}uA per side"))
    wa = rnd(width_for("nfet_01v8_lvt", 2.0, I_CMFB_SIDE, 22.0), 0.1)
    rows.append(("MA1,MA2", "nfet_01v8_lvt", wa, 2.0,
                 f"pair gm/ID 22 at 1uA: gm {22:.0f}uS, degenerated to ~5uS by RDEG"))
    wpm = rnd(width_for("pfet_01v8_lvt", 2.0, I_CMFB_SIDE, 14.0), 0.1)
    rows.append(("MP1,MP2", "pfet_01v8_lvt", wpm, 2.0, "mirror gm/ID 14 at 1uA: Vsg ~0.54 ~ VDD-VC"))
    rows.append(("RDEG", "res_high_po", 0.35, 300.0, "degeneration ~300 kohm (~350 ohm/sq): gm_eff = gm/(1 + gm*R/2) ~ 3.6 uS"))
    rows.append(("CC", "cap_mim_m3_1", 61.2, 61.2, "7.5 pF at VC: dominant pole; 5 pF left 58..60 deg at r_min with the larger tail and injection units (stage_chain.sp, tt)"))
    return rows


def rows():
    """Every device of both stages and the CMFB amplifier."""
    out = []
    for name in STAGES:
        out += [(f"{name}.{d}", t, w, l, why) for d, t, w, l, why in stage_rows(name)]
    out += [(f"cmfb.{d}", t, w, l, why) for d, t, w, l, why in cmfb_rows()]
    return out


# candidate units of the unit mismatch bench: tag -> (W, L) in um
UNITMM = {"na": (7.65, 2), "nb": (7.65, 4), "nc": (15.3, 4), "nd": (7.65, 8),
          "pa": (35.2, 4), "pb": (56.8, 4), "pc": (35.2, 8)}


def unitmm(run):
    """sigma(dI/I) per unit over the 40 copies of each candidate in a stage_unitmm.sp run folder,
    at a few current densities (uA/um), with gm/ID and the gate voltage there."""
    out = []
    for kind in ("n", "p"):
        path = Path(run) / f"unitmm_{kind}.txt"
        head = path.read_text().split("\n", 1)[0].split()
        data = np.loadtxt(path, skiprows=1)
        v = data[:, 0]
        for tag in sorted({h[3:5] for h in head[1:]}):
            cols = [i for i, h in enumerate(head) if h[3:5] == tag]
            cur = np.abs(data[:, cols])
            w, l = UNITMM[tag]
            mean = cur.mean(1)
            sd = cur.std(1, ddof=1) / mean
            gmid = np.abs(np.gradient(np.log(mean), v))
            for dens in (0.1, 0.2, 0.3, 0.5, 0.75, 1.0):
                k = int(np.argmin(np.abs(mean / w * 1e6 - dens)))
                out.append((tag, w, l, dens, 100 * sd[k], gmid[k]))
    return out


if __name__ == "__main__":
    # unit mismatch from a run folder of benches/blocks/stage_unitmm.sp
    if len(sys.argv) > 2 and sys.argv[1] == "--unitmm":
        for tag, w, l, dens, sd, gm in unitmm(sys.argv[2]):
            print(f"{tag} W={w:5.2f} L={l:g}  {dens:4.2f} uA/um  sigma(dI/I) {sd:5.2f} %  gm/ID {gm:4.1f}")
        raise SystemExit(0)

    # every device
    for d, t, w, l, why in rows():
        print(f"{d:28s} {t:15s} W={w:8.2f} L={l:4.2f}  {why}")


def junctions(w, nf):
    """ad, as, pd, ps (um, um^2) of a device of total width W in NF fingers: shared
    diffusions 0.29 um long, drains on the inner strips (int((nf+1)/2)), sources on the rest."""
    wf = w / nf
    nd, ns = (nf + 1) // 2, (nf + 2) // 2
    return (round(nd * wf * 0.29, 3), round(ns * wf * 0.29, 3),
            round(2 * nd * (wf + 0.29), 3), round(2 * ns * (wf + 0.29), 3))
