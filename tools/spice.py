#!/usr/bin/env python3
"""Hand run of one deck at one corner"""
import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
# The corners of the specification (its locked limits file), repeated here for hand runs.
CORNERS = {
    "tt": ("tt", 1.80, 27, "nom"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_hot": ("ss", 1.62, 105, "high"),
    "ff_hot": ("ff", 1.98, 105, "low"),
    # crossings of the ranges (as in benches/crossings.toml), for the headroom review
    "x_ss_cold_hv": ("ss", 1.98, -40, "high"),
    "x_ff_hot_lv": ("ff", 1.62, 105, "low"),
    "x_passive_lo": ("ss", 1.62, -40, "low"),
    "x_passive_hi": ("ff", 1.98, 105, "high"),
}


def header(corner, seed=None):
    """The kit's library section of the corner with its resistor and capacitor corner,
    then the seed, .temp and .param vdd."""
    process, vdd, temp, rc = CORNERS[corner]
    section = process + ("_mm" if seed is not None else "")
    text = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", LIB.read_text(), re.S | re.M)[1]
    lines = []
    for line in text.split("\n"):
        if line.startswith(".include "):
            line = f".include {LIB.parent / line.split()[1]}"
        elif not line.startswith("."):
            continue
        if rc != "nom":
            line = line.replace("res_nom", f"res_{rc}").replace("cap_nom", f"cap_{rc}")
            line = line.replace("res_typical__cap_typical", f"res_{rc}__cap_{rc}")
        lines.append(line)
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(deck, corner="tt", seed=None, out=None):
    """Run a deck without models in its own folder, one thread, $ROOT put in.

    This is for hand runs only: sign-off runs go through `signoff sim`.
    """
    deck = Path(deck).resolve()
    body = deck.read_text().split("\n", 1)
    out = Path(out or ROOT / "build" / "run" / f"{deck.stem}_{corner}")
    if (out / "run.sp").exists():   # a run folder of an earlier run: no file of it may be read again
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    text = body[0] + "\n" + header(corner, seed) + body[1].replace("$ROOT", str(ROOT))
    (out / "run.sp").write_text(text)
    env = dict(os.environ, ROOT=str(ROOT))  # for $ROOT in the files that the deck includes
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True, env=env)
    (out / "run.log").write_text(result.stdout + result.stderr)
    return result, out


if __name__ == "__main__":
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("deck")
    p.add_argument("--corner", default="tt", choices=CORNERS)
    p.add_argument("--mc", type=int, default=None, help="mismatch seed (1 or more)")
    p.add_argument("--out", default=None)
    a = p.parse_args()
    result, out = run(a.deck, a.corner, a.mc, a.out)
    print(result.stdout[-6000:], result.stderr[-3000:])
    raise SystemExit(result.returncode)
