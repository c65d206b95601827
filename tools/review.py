#!/usr/bin/env python3
"""Runs of the design-review table at one corner"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import spice  # noqa: E402

# sign-off benches through `signoff sim`, then hand decks through tools/spice.py
SIGNOFF_BENCHES = ["gain", "bw", "noise", "stab", "startup", "power", "ctrl", "loops"]
HAND = ["benches/blocks/vga_margins.sp", "benches/blocks/stage_chain.sp", "benches/blocks/stage_vcforce.sp"]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
# devices out of saturation by design, printed apart
BY_DESIGN = {
    "xmpnc": "MPNO's series switch in the stages (gate on VSS): MPNO sets the current, so the switch may leave saturation",
    "xmf1a": "lower of the two PU in series that make I_F1 = I_PA / 2: a triode degeneration",
    "xmsc": "window cap M_SC: in triode above the window top, which is the top clamp",
    "xmb4": "OTA_B mirror output: rails below the window bottom, where the loop is open (i = 0)",
    "xmsin": "start-up sense of the NMOS beta loop: holds XS near VSS while the loop is on",
    "xmspi": "start-up sense of the PMOS beta loop: holds XP near VDD while the loop is on",
    "xmtt": "normaliser loop's tail: the loop sets its current, so it may run in triode",
    "xdcd": "diode of I_CD0: above the window top (the top clamp) it carries no current, and its Vds = Vgs is tens of mV",
    "xmpdd": "PMOS diode of 2 I_CD0 into HP: no current above the window top, as xdcd",
    "xmddc": "diode-side cascode of the DEN fold: it passes what M_T4 sinks; at the fold's least current it runs in triode, which only lowers the master's Vsd a little against the copy's",
    "xmfdc": "diode-side cascode of the NUM fold, as xmddc",
    "xmnmc": "diode-side cascode of the NUM output master: as xmddc, and still saturated at ff_hot",
    "xmdmc": "diode-side cascode of the DEN output master: as xmddc, and still saturated at ff_hot",
}


def signoff_sim(bench, corner):
    """The figure line of one bench at one corner, or a FAILED line."""
    run = subprocess.run(["signoff", "sim", "signoff/vga.toml", bench, "--corner", corner, "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True)
    line = next((l for l in run.stdout.splitlines() if l.startswith(f"{bench} {corner}:")), None)
    return bench, line or f"{bench} {corner}: FAILED ({run.stdout.strip().splitlines()[-1:] or run.stderr[-300:]})"


def hand(deck, corner, folder):
    """Run one hand deck; a failed run is reported by its exit code."""
    out = folder / f"{Path(deck).stem}_{corner}"
    result, folder = spice.run(ROOT / deck, corner, None, out)
    return deck, result.returncode, folder


def by_design(name):
    """The reason a device may leave saturation, or None."""
    leaf = name.split(".")[-1]
    return next((why for key, why in BY_DESIGN.items() if leaf.startswith(key)), None)


def margins(folder):
    """Least Vds - Vdsat per block from `show m : vds vdsat ...` listings, leaving out the
    devices of BY_DESIGN, which are returned apart (their worst margin per case)."""
    worst, apart = {}, {}
    for path in sorted(folder.glob("margins_*.txt")):
        names, vds, vdsat = [], [], []
        for line in path.read_text().splitlines():
            words = line.split()
            if words[:1] == ["model"]:
                names = [w.split(":")[0] for w in words[1:]]
            elif words[:1] == ["vds"]:
                vds = [abs(float(w)) for w in words[1:]]
            elif words[:1] == ["vdsat"]:
                vdsat = [abs(float(w)) for w in words[1:]]
                for name, d, s in zip(names, vds, vdsat):
                    block = name.split(".")[1] if name.count(".") >= 2 else name
                    why = by_design(name)
                    table, key = (apart, (path.stem, why)) if why else (worst, (path.stem, block))
                    if key not in table or d - s < table[key][0]:
                        table[key] = (d - s, name)
    if not worst:
        raise SystemExit(f"{folder}: no `show` listing was read")
    return worst, apart


def main():
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--corner", default="tt", choices=spice.CORNERS)
    p.add_argument("--margins", action="store_true", help="the headroom run alone")
    p.add_argument("--out", default=str(ROOT / "build" / "review"), help="folder of the hand runs")
    a = p.parse_args()

    # run two at a time; --margins makes the headroom run alone
    with ThreadPoolExecutor(max_workers=2) as pool:
        sims = [] if a.margins else [pool.submit(signoff_sim, b, a.corner) for b in SIGNOFF_BENCHES]
        hands = [pool.submit(hand, d, a.corner, Path(a.out).resolve()) for d in (HAND[:1] if a.margins else HAND)]
        sims, hands = [f.result() for f in sims], [f.result() for f in hands]

    # print every figure that the findings cite; count what failed
    failed = 0
    print(f"== signoff sim, schematic, {a.corner}")
    for bench, line in sims:
        print("  " + line)
        failed += "FAILED" in line
    for deck, code, folder in hands:
        print(f"== {deck} (tools/spice.py, {a.corner}), exit {code}, run in {folder.relative_to(ROOT)}")
        failed += code != 0
        if deck.endswith("vga_margins.sp") and code == 0:
            worst, apart = margins(folder)
            for (case, block), (m, name) in sorted(worst.items()):
                print(f"  {case} {block:8s} least Vds - Vdsat = {m * 1e3:7.1f} mV ({name})")
            for (case, _), (m, name) in sorted(apart.items()):
                if m < 0.05:
                    print(f"  {case} by design: {name} Vds - Vdsat = {m * 1e3:7.1f} mV ({by_design(name)})")
        elif code == 0:
            for line in (folder / "run.log").read_text().splitlines():
                if (m := FIGURE.match(line)) or line.startswith(("===", "---", "case", "R6", "vc")):
                    print("  " + line.strip())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
