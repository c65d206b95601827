#!/usr/bin/env python3
"""gm/ID tables of the kit's devices"""
import argparse
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
W = 10.0  # um; every figure is divided by it
DEVICES = {  # name: (polarity, lengths in um)
    "nfet_01v8": (+1, [0.5, 1, 2, 4, 8]),
    "nfet_01v8_lvt": (+1, [0.5, 1, 2, 4, 8]),
    "pfet_01v8": (-1, [0.5, 1, 2, 4, 8]),
    "pfet_01v8_lvt": (-1, [0.5, 1, 2, 4, 8]),
}
VDS = 0.6  # |Vds| of the sweep, V: about where this design's devices sit
QUANTITIES = ["id", "gm", "gds", "vth", "vdsat", "cgg"]


def deck(device, polarity, lengths, corner, temp, data):
    """One .dc sweep of |Vgs| at a fixed |Vds|, bulk on source, one device a length."""
    model = f"sky130_fd_pr__{device}"
    s = 1.8 if polarity < 0 else 0.0  # source and bulk: a PMOS sits at the top rail
    lines = [f"* gm/ID sweep of {device}", f".lib {LIB} {corner}", f".temp {temp}",
             f"vs s 0 {s}", f"vg g 0 {s}", f"vd d 0 {s + polarity * VDS}"]
    ad = 0.29 * W  # drain and source areas of a one-finger device, um^2
    for i, l in enumerate(lengths):
        lines.append(f"xm{i} d g s s {model} w={W} l={l} nf=1 ad={ad} as={ad} pd={2 * W + 0.58} ps={2 * W + 0.58}")
    saves = [f"@m.xm{i}.m{model}[{q}]" for i in range(len(lengths)) for q in QUANTITIES]
    lines += [".control", "save " + " ".join(saves),
              f"dc vg {s} {s + polarity * 1.8} {polarity * 0.01}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def make(corner, temp):
    """Write build/gmid/DEVICE_CORNER_TEMP.npz for every device, figures per um of width."""
    OUT.mkdir(parents=True, exist_ok=True)
    for device, (polarity, lengths) in DEVICES.items():
        # run the sweep in a scratch folder
        with tempfile.TemporaryDirectory() as work:
            work = Path(work)
            (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            (work / "sweep.sp").write_text(deck(device, polarity, lengths, corner, temp, work / "data.txt"))
            run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
            if run.returncode or not (work / "data.txt").exists():
                raise SystemExit(f"ngspice failed on {device}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
            data = np.loadtxt(work / "data.txt", skiprows=1)

        # reshape to [length, vgs] and scale to one um of width
        vgs = np.abs(data[:, 0] - (1.8 if polarity < 0 else 0.0))
        table = {"vgs": vgs, "l": np.array(lengths), "w": W, "vds": VDS}
        cols = data[:, 1:].reshape(len(vgs), len(lengths), len(QUANTITIES))
        for k, q in enumerate(QUANTITIES):
            table[q] = np.abs(cols[:, :, k].T)  # [length, vgs]
        table["id"] = table["id"] / W        # A per um
        table["cgg"] = table["cgg"] / W      # F per um
        np.savez(OUT / f"{device}_{corner}_{temp}.npz", **table)
        print(f"wrote {OUT / f'{device}_{corner}_{temp}.npz'}")


def load(device, corner="tt", temp=27):
    path = OUT / f"{device}_{corner}_{temp}.npz"
    if not path.exists():
        make(corner, temp)
    return dict(np.load(path))


def at_gmid(device, l, gmid, corner="tt", temp=27):
    """Figures of DEVICE at length L (um, one of the table's) and a given gm/ID (1/V):
    ID per um of width, Vgs, Vdsat, gds/ID (1/V), Cgg per um, fT."""
    t = load(device, corner, temp)
    i = int(np.argmin(np.abs(t["l"] - l)))
    if abs(t["l"][i] - l) > 1e-9:
        raise ValueError(f"no table for {device} at L = {l} um; lengths are {list(t['l'])}")
    ratio = t["gm"][i] / np.maximum(t["id"][i] * t["w"], 1e-30)
    ok = t["id"][i] > 1e-12  # above the noise floor of the sweep
    on = np.where(ok)[0]
    order = on[np.argsort(ratio[on])]
    pick = lambda q: float(np.interp(gmid, ratio[order], q[order]))  # noqa: E731
    gm_per_um = gmid * pick(t["id"][i])
    return {"id_per_um": pick(t["id"][i]), "vgs": pick(t["vgs"]), "vdsat": pick(t["vdsat"][i]),
            "gds_over_id": pick(t["gds"][i] / np.maximum(t["id"][i] * t["w"], 1e-30)),
            "cgg_per_um": pick(t["cgg"][i]), "ft": gm_per_um / (2 * np.pi * pick(t["cgg"][i]))}


def gmid_at_density(device, l, id_per_um, corner="tt", temp=27):
    """gm/ID (1/V) of DEVICE at length L (um) and a current density ID/W (A per um)."""
    t = load(device, corner, temp)
    i = int(np.argmin(np.abs(t["l"] - l)))
    if abs(t["l"][i] - l) > 1e-9:
        raise ValueError(f"no table for {device} at L = {l} um; lengths are {list(t['l'])}")
    on = t["id"][i] > 1e-12
    ratio = t["gm"][i][on] / (t["id"][i][on] * t["w"])
    density = t["id"][i][on]
    order = np.argsort(density)
    return float(np.interp(np.log(id_per_um), np.log(density[order]), ratio[order]))


if __name__ == "__main__":
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt")
    p.add_argument("--temp", type=int, default=27)
    a = p.parse_args()
    make(a.corner, a.temp)
