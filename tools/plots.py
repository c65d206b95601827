#!/usr/bin/env python3
"""The datasheet's plots, made from the data that the last `signoff run signoff/vga.toml`
left in build/signoff/vga/spec (or the run folder given), on the extracted core with the
bias and the generator as schematic:

  doc/gain_vs_vctrl.png   gain at 1 MHz against VCTRL at each corner, with the mismatch
                           samples of the slow corners in grey
  doc/response.png        gain against frequency at maximum gain (VCTRL = 1.5 V), each corner

    python3 tools/plots.py [RUN_FOLDER]
The PNGs are generated files: they are committed with this script, which says so in them.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

SPEC = Path(sys.argv[1]) / "spec" if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "vga" / "spec"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
NOTE = "extracted core, signoff run signoff/vga.toml; made by tools/plots.py"


def gain_plot():
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for sample in sorted(SPEC.glob("gain/ss_*_sample_*/gain.txt")):
        d = measure.read_wrdata(sample, 2, header=True)
        ax.plot(d[:, 0], d[:, 1], color="0.85", lw=0.6)
    for corner in CORNERS:
        d = measure.read_wrdata(SPEC / "gain" / corner / "gain.txt", 2, header=True)
        ax.plot(d[:, 0], d[:, 1], lw=1.6, label=corner)
    ax.set_xlabel("VCTRL (V)")
    ax.set_ylabel("gain at 1 MHz (dB)")
    ax.set_title("yelder-vga: gain against control (grey: mismatch samples, ss)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, NOTE, fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "gain_vs_vctrl.png")


def response_plot():
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        d = measure.read_wrdata(SPEC / "bw" / corner / "bw.txt", 4)
        ax.semilogx(d[:, 0], d[:, 1], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("yelder-vga: response at VCTRL = 1.5 V into 2 pF", fontsize=9)
    ax.set_ylim(0, 50)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, NOTE, fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "response.png")


if __name__ == "__main__":
    gain_plot()
    response_plot()
