"""Known-answer tests of tools/datasheet.py"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import datasheet as d  # noqa: E402
from measure import MeasureError  # noqa: E402

VCTRL = np.linspace(0.3, 1.5, 61)


# --- gain slope ----------------------------------------------------------------------------

def test_slope_of_window_only():
    print("slope over a window of a bent curve")
    g = np.where(VCTRL < 0.9, 5.0 + 40.0 * (VCTRL - 0.3), 29.0 + 10.0 * (VCTRL - 0.9))
    assert d.gain_slope(VCTRL, g, 0, 30) == pytest.approx(40.0, rel=1e-9)
    assert d.gain_slope(VCTRL, g, 30, 60) == pytest.approx(10.0, rel=1e-9)


def test_slope_sign_follows_curve():
    assert d.gain_slope(VCTRL, -25.0 * VCTRL, 0, 60) == pytest.approx(-25.0, rel=1e-9)


@pytest.mark.parametrize("i, j", [(0, 1), (-1, 10), (10, 61), (40, 20)])
def test_slope_bad_window(i, j):
    with pytest.raises(MeasureError, match="window"):
        d.gain_slope(VCTRL, VCTRL, i, j)


def test_slope_bad_curve():
    g = VCTRL.copy()
    g[5] = np.nan
    with pytest.raises(MeasureError):
        d.gain_slope(VCTRL, g, 0, 60)


# --- tone gain and settling ----------------------------------------------------------------

F0 = 1e6
T = np.linspace(0, 40e-6, 16001)


def stepped_tone(gain_before_db, gain_after_db, t_step, tau):
    """Tone of 1 at the input; the output's gain moves from one value to the other in dB,
    exponentially with time constant tau after t_step.  A constant offset rides on the
    output."""
    after = np.clip(T - t_step, 0, None)
    g_db = gain_after_db + (gain_before_db - gain_after_db) * np.exp(-after / tau)
    vi = 1e-4 * np.sin(2 * np.pi * F0 * T)
    vo = 0.3 + 1e-4 * 10 ** (g_db / 20) * np.sin(2 * np.pi * F0 * T + 0.7)
    return vo, vi


def test_tone_gain_constant():
    print("tone gain of a steady 26 dB tone with an offset")
    vo, vi = stepped_tone(26.0, 26.0, 1.0, 1e-6)
    t, g = d.tone_gain(T, vo, vi, F0, 0.5e-6)
    assert np.allclose(g, 26.0, atol=0.01)
    assert t[0] == pytest.approx(0.5e-6) and t[-1] == pytest.approx(39.5e-6, abs=0.6e-6)


def test_tone_gain_uneven_steps():
    # the same tone on a time axis with uneven steps, as ngspice writes it
    t_uneven = np.unique(np.concatenate([T[::3], T[1::7]]))
    vo = 2.0 * np.sin(2 * np.pi * F0 * t_uneven)
    vi = 0.5 * np.sin(2 * np.pi * F0 * t_uneven + 1.0)
    _, g = d.tone_gain(t_uneven, vo, vi, F0, 1e-6)
    assert np.allclose(g, 20 * np.log10(4.0), atol=0.02)


def test_settling_exponential():
    print("settling of a 36 dB gain step with a 2 us time constant")
    # gain error 36 exp(-t/tau) dB falls to 1 dB at tau ln 36
    tau, t_step = 2e-6, 5e-6
    vo, vi = stepped_tone(7.0, 43.0, t_step, tau)
    t, g = d.tone_gain(T, vo, vi, F0, 0.05e-6)
    settle, final = d.gain_settling(t, g, t_step, 1.0)
    assert final == pytest.approx(43.0, abs=0.01)
    # the one-period window stands half a period late at most
    assert settle == pytest.approx(tau * np.log(36.0), abs=0.6e-6)


def test_settling_down_step():
    tau, t_step = 1e-6, 5e-6
    vo, vi = stepped_tone(43.0, 7.0, t_step, tau)
    t, g = d.tone_gain(T, vo, vi, F0, 0.05e-6)
    settle, final = d.gain_settling(t, g, t_step, 1.0)
    assert final == pytest.approx(7.0, abs=0.01)
    assert settle == pytest.approx(tau * np.log(36.0), abs=0.6e-6)


def test_settling_never_settles():
    vo, vi = stepped_tone(7.0, 43.0, 5e-6, 20e-6)
    t, g = d.tone_gain(T, vo, vi, F0, 0.1e-6)
    # still 1.9 dB from the mean of the last 10 us at the end of the record
    with pytest.raises(MeasureError, match="not settled"):
        d.gain_settling(t, g, 5e-6, 1.0)


def test_settling_step_outside_record():
    vo, vi = stepped_tone(7.0, 43.0, 5e-6, 1e-6)
    t, g = d.tone_gain(T, vo, vi, F0, 0.1e-6)
    with pytest.raises(MeasureError, match="leaves no"):
        d.gain_settling(t, g, 35e-6, 1.0)


def test_tone_gain_bad_input():
    with pytest.raises(MeasureError, match="periods"):
        d.tone_gain(T[:100], T[:100], T[:100], F0, 0.1e-6)
    with pytest.raises(MeasureError, match="no f0 component"):
        d.tone_gain(T, np.sin(2 * np.pi * F0 * T), np.zeros_like(T), F0, 1e-6)
    with pytest.raises(MeasureError):
        d.tone_gain(T, T[:-1], T, F0, 1e-6)


# --- noise print files ---------------------------------------------------------------------

def test_read_print_good():
    values = d.read_print(CASES / "nparts_good.txt")
    assert values["onoise_spectrum"] == pytest.approx(5e-8)
    assert values["onoise.m.xdut.xgs1.x5.msky130_fd_pr__nfet_01v8_lvt.1overf"] == pytest.approx(1e-8)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("wrdata_empty.txt", "no values"),
    ("nparts_garbled.txt", r":3: not a 'name = number'"),
])
def test_read_print_bad(name, message):
    with pytest.raises(MeasureError, match=message):
        d.read_print(CASES / name)


def test_noise_sources_totals_and_flicker():
    print("device totals of a noise print, with both separators of ngspice 45")
    devices = d.noise_sources(d.read_print(CASES / "nparts_good.txt"))
    assert set(devices) == {
        "m.xdut.xgs1.x5.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xgs1.x45.msky130_fd_pr__nfet_01v8",
        "r.xdut.xgs1.x0.x0.rbody",
        "m.xdut.xctrl.xm3.msky130_fd_pr__nfet_01v8",
        "rctl",
    }
    total, flicker = devices["m.xdut.xgs1.x5.msky130_fd_pr__nfet_01v8_lvt"]
    assert (total, flicker) == (pytest.approx(4e-8), pytest.approx(1e-8))
    assert devices["r.xdut.xgs1.x0.x0.rbody"] == (pytest.approx(1e-8), 0.0)


def test_noise_sources_must_add_up():
    values = d.read_print(CASES / "nparts_good.txt")
    values["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError, match="adds to"):
        d.noise_sources(values)


def test_noise_sources_without_summary():
    with pytest.raises(MeasureError, match="per-device"):
        d.noise_sources({"onoise_spectrum": 1e-8, "inoise_spectrum": 1e-9, "frequency": 1e6})
    with pytest.raises(MeasureError, match="onoise_spectrum"):
        d.noise_sources({"onoise.m1": 1e-8, "onoise.m1.id": 1e-8})


# --- device groups and shares --------------------------------------------------------------

SCHEMATIC = "\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in ("vga_gs1", "vga_gs2"))
EXTRACTED = """* vga_gs1, extracted
.subckt vga_gs1 INP INN OUTP OUTN INUM IDEN ILREF VC VCM VREF VDD VSS
X5 OUTN INP t VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.29 as=5.8 ps=40.58 w=20 l=4
X10 t INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=5.8 pd=40.58 as=2.9 ps=20.29 w=20 l=4
X45 VDD VDD OUTN OUTN sky130_fd_pr__nfet_01v8 w=7.75 l=2
X15 VDD x OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=17.6 l=8
X14 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=11.5 l=3
X0 net_29 net_31 VSS sky130_fd_pr__res_high_po_0p35 l=50
C1 OUTN VSS 1f
.ends
.subckt vga_gs2 INP INN OUTP OUTN INUM IDEN ILREF VC VCM VREF VDD VSS
X1 D1 INP t VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1
.ends
"""


def test_groups_of_schematic():
    groups = d.device_groups(SCHEMATIC)
    assert groups["vga_gs1", "xm1_3"] == "input pair"
    assert groups["vga_gs1", "xml2_1"] == "diode loads"
    assert groups["vga_gs1", "xmi1_5"] == "injection sources"
    assert groups["vga_gs2", "xmc2_1"] == "pair cascodes"
    assert groups["vga_gs2", "xrcp"] == "poly resistors"


def test_groups_of_extracted_by_terminals():
    print("extracted devices matched to the schematic by their terminals")
    groups = d.device_groups(SCHEMATIC, EXTRACTED)
    assert groups["vga_gs1", "x5"] == "input pair"
    assert groups["vga_gs1", "x10"] == "input pair"  # drain and source swapped
    assert groups["vga_gs1", "x45"] == "diode loads"
    assert groups["vga_gs1", "x15"] == "injection sources"
    assert groups["vga_gs1", "x14"] == "dummies"
    assert groups["vga_gs1", "x0"] == "poly resistors"
    assert groups["vga_gs2", "x1"] == "input pair"


def test_groups_unknown_device_fails():
    bad = EXTRACTED.replace("X45 VDD VDD OUTN OUTN", "X45 VDD INP OUTN OUTN")
    with pytest.raises(MeasureError, match="matches no schematic device"):
        d.device_groups(SCHEMATIC, bad)
    with pytest.raises(MeasureError, match="no subcircuit vga_gs2"):
        d.device_groups(SCHEMATIC, EXTRACTED.split(".subckt vga_gs2")[0])


INSTANCES = {"xgs1": "vga_gs1", "xgs2": "vga_gs2", "xctrl": "vga_ctrl"}


def test_shares_referred_to_input():
    print("noise shares of the case file at a gain of 100")
    devices = d.noise_sources(d.read_print(CASES / "nparts_good.txt"))
    rows = d.noise_shares(devices, 100.0, INSTANCES, d.device_groups(SCHEMATIC, EXTRACTED))
    table = {(block, group): (nv, flicker, share) for block, group, nv, flicker, share in rows}
    # output densities 40, 20, 10, 20 and 0 nV/rtHz, 2500 (nV/rtHz)^2 in all
    assert table["stage 1", "input pair"] == (pytest.approx(0.4), pytest.approx(0.1), pytest.approx(0.64))
    assert table["stage 1", "diode loads"][2] == pytest.approx(0.16)
    assert table["stage 1", "poly resistors"][0] == pytest.approx(0.1)
    assert table["vga_ctrl", "whole cell"][2] == pytest.approx(0.16)
    assert table["bench", "rctl"][0] == 0.0
    assert rows[0][:2] == ("stage 1", "input pair")
    assert sum(row[4] for row in rows) == pytest.approx(1.0)


def test_shares_bad_input():
    devices = d.noise_sources(d.read_print(CASES / "nparts_good.txt"))
    groups = d.device_groups(SCHEMATIC, EXTRACTED)
    with pytest.raises(MeasureError, match="gain"):
        d.noise_shares(devices, 0.0, INSTANCES, groups)
    with pytest.raises(MeasureError, match="neither a bench element"):
        d.noise_shares(devices, 100.0, {"xgs1": "vga_gs1"}, groups)
    with pytest.raises(MeasureError, match="has no instance"):
        d.noise_shares(devices, 100.0, INSTANCES, d.device_groups(SCHEMATIC))
