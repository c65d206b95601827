"""Datasheet figures of yelder-vga"""
import re
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

# Device groups of the cells, by the instance name in the schematic without its unit number
STAGE_GROUPS = {
    "xm1": "input pair", "xm2": "input pair",
    "xmc1": "pair cascodes", "xmc2": "pair cascodes",
    "xml1": "diode loads", "xml2": "diode loads",
    "xmi1": "injection sources", "xmi2": "injection sources",
    "xmx": "injection mirror (X diode)",
    "xmr1": "replica pair", "xmr2": "replica pair", "xmrc1": "replica pair", "xmrc2": "replica pair",
    "xmt": "tail and replica tail", "xmtr": "tail and replica tail", "xmdt": "tail and replica tail",
    "xmtcr1": "tail and replica tail", "xmtcr2": "tail and replica tail",
    "xmcp": "correction pair", "xmcn": "correction pair", "xmtc": "correction pair",
    "xmsn1": "scaler", "xmsn2": "scaler", "xmsd1": "scaler", "xmsd2": "scaler",
    "xmpn": "scaler", "xmpd": "scaler", "xmpno": "scaler", "xmpdo": "scaler", "xmpnc": "scaler",
    "xmlr": "CM reference",
    "xrcp": "poly resistors", "xrcn": "poly resistors", "xrl": "poly resistors",
    "xrc1": "poly resistors", "xrc2": "poly resistors",
    "xccas": "capacitors",
}
CELL_GROUPS = {"vga_gs1": STAGE_GROUPS, "vga_gs2": STAGE_GROUPS}
STAGE_NAMES = {"vga_gs1": "stage 1", "vga_gs2": "stage 2"}


# --- gain law ----------------------------------------------------------------------------

def gain_slope(x, g_db, i, j):
    """Slope in dB/V of the least-squares line through points i to j (inclusive) of a gain
    curve, the window that lin_range_db returns."""
    x, g = measure._vectors(x, g_db, n_min=3)
    if not (isinstance(i, (int, np.integer)) and isinstance(j, (int, np.integer))
            and 0 <= i and j < len(x) and j - i >= 2):
        raise MeasureError(f"window {i} to {j} is not one of at least 3 points in {len(x)}")
    slope, _ = np.polyfit(x[i:j + 1], g[i:j + 1], 1)
    return float(slope)


# --- gain-control settling ---------------------------------------------------------------

def tone_gain(t, vo, vi, f0, hop, points=100):
    """Gain in dB of the f0 tone from vi to vo, over one period ending at each step of hop.

    Both records are resampled on a uniform grid of `points` samples a period, and the f0
    component of each one-period window is its discrete Fourier coefficient, which is exact
    for a constant and for every harmonic over a whole period.  Returns (window centres,
    gain in dB).
    """
    t, vo, vi = measure._vectors(t, vo, vi)
    if not (f0 > 0 and hop > 0):
        raise MeasureError(f"f0 and hop must be positive, got {f0} and {hop}")
    period = 1.0 / f0
    if t[-1] - t[0] < 2 * period:
        raise MeasureError(f"the record holds {(t[-1] - t[0]) * f0:.3g} periods of {f0:.4g} Hz; need 2")
    dt = period / points
    grid = t[0] + dt * np.arange(int(np.floor((t[-1] - t[0]) / dt + 1e-9)) + 1)
    out, inp = np.interp(grid, t, vo), np.interp(grid, t, vi)
    kernel = np.exp(-2j * np.pi * np.arange(points) / points)
    step = max(1, int(round(hop / dt)))
    starts = np.arange(0, len(grid) - points + 1, step)
    a_out = np.array([abs(np.dot(out[k:k + points], kernel)) for k in starts])
    a_in = np.array([abs(np.dot(inp[k:k + points], kernel)) for k in starts])
    if np.any(a_in <= 0) or np.any(a_out <= 0):
        raise MeasureError("no f0 component in one of the windows")
    centres = grid[starts] + period / 2
    return centres, 20 * np.log10(a_out / a_in)


def gain_settling(t, g_db, t_step, tol_db=1.0, final_span=10e-6):
    """Time from t_step until the tracked gain stays within tol_db of its final value, the
    mean over the last final_span of the record.  Raises if it ends outside the band."""
    t, g = measure._vectors(t, g_db)
    if not (t[0] < t_step < t[-1] - final_span):
        raise MeasureError(f"the step at {t_step:.4g} s leaves no {final_span:.3g} s of record after it")
    final = float(np.mean(g[t >= t[-1] - final_span]))
    return max(0.0, measure.settle_time(t, g, tol_db, target=final) - t_step), final


# --- noise contributions -----------------------------------------------------------------

def read_print(path):
    """Values of an ngspice `print` of scalars, one `name = value` a line, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sep, text = line.partition(" = ")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}") from None
        if not sep or not name.strip() or not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        values[name.strip().lower()] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def noise_sources(values):
    """Output noise density of every device, from the vectors of a one-point noise run made
    with a summary at each point: {device path: (total, flicker)} in V/rtHz.

    ngspice 45 names a device's total onoise.DEVICE and each of its generators
    onoise.DEVICE.KIND (with `_` in place of `.` in some modes); the flicker part is the
    1overf generator.  The totals must add, as powers, to onoise_spectrum within 1 %.
    """
    if "onoise_spectrum" not in values:
        raise MeasureError("no onoise_spectrum among the values: not the plot of a noise run")
    names = {n for n in values if n[:7] in ("onoise.", "onoise_") and n != "onoise_spectrum"
             and not n.startswith("onoise_total")}
    devices = {}
    for name in names:
        separator = name[6]
        if not any(other.startswith(name + separator) for other in names):
            continue
        flicker = values.get(name + separator + "1overf", 0.0)
        devices[name[7:]] = (values[name], flicker)
    if not devices:
        raise MeasureError("no per-device noise vectors: run the noise analysis with a summary at each point")
    total = np.sqrt(sum(v ** 2 for v, _ in devices.values()))
    if not abs(total / values["onoise_spectrum"] - 1) < 0.01:
        raise MeasureError(f"device noise adds to {total:.4g} V/rtHz against onoise_spectrum "
                           f"{values['onoise_spectrum']:.4g}")
    return devices


def netlist_cells(text):
    """The subcircuits of a netlist: {cell: {instance: (nets, model)}}, names in lower case."""
    cells, current = {}, None
    for line in text.lower().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = cells.setdefault(fields[1], {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            words = [f for f in fields[1:] if "=" not in f]
            if len(words) < 2:
                raise MeasureError(f"instance line without nets and model: {line.strip()!r}")
            current[fields[0]] = (words[:-1], words[-1])
    return cells


def _key(nets, model):
    """Terminal key of a device: a MOS by its gate and the set of drain and source."""
    if len(nets) == 4:
        return model, nets[1], frozenset((nets[0], nets[2]))
    return model, frozenset(nets[:2])


def device_groups(schematic, extracted=None):
    """Group of every device instance of the cells in CELL_GROUPS: {(cell, instance): group}.

    schematic is the text of the cells' schematics; extracted, when given, is the netlist
    that was simulated, whose devices are renumbered.  An extracted device takes the group
    of the schematic devices with the same model and terminals.  Of those left, a device
    with every terminal on one net is a dummy, and a resistor segment or capacitor joins
    the stage's resistors or capacitors.
    """
    cells = netlist_cells(schematic)
    simulated = netlist_cells(extracted) if extracted is not None else cells
    groups = {}
    for cell, table in CELL_GROUPS.items():
        if cell not in cells or cell not in simulated:
            raise MeasureError(f"no subcircuit {cell} in the netlists")
        by_key = {}
        for instance, (nets, model) in cells[cell].items():
            prefix = re.sub(r"_\d+$", "", instance)
            if prefix not in table:
                raise MeasureError(f"{cell}: instance {instance} has no group")
            by_key.setdefault(_key(nets, model), set()).add(table[prefix])
        for instance, (nets, model) in simulated[cell].items():
            found = by_key.get(_key(nets, model), set())
            if len(found) > 1:
                raise MeasureError(f"{cell}: {instance} matches devices of {sorted(found)}")
            if found:
                groups[cell, instance] = next(iter(found))
            elif len(set(nets)) == 1:
                groups[cell, instance] = "dummies"
            elif "res_" in model:
                groups[cell, instance] = "poly resistors"
            elif "cap_" in model:
                groups[cell, instance] = "capacitors"
            else:
                raise MeasureError(f"{cell}: {instance} ({model} on {nets}) matches no schematic device")
    return groups


def noise_shares(devices, gain, instances, groups):
    """Input-referred noise of each device group: [(block, group, nV/rtHz, flicker nV/rtHz,
    share of the total power)], largest first.

    devices: noise_sources of the run; gain: the differential gain at that frequency;
    instances: {top-level instance: cell} of the top cell, instantiated as xdut; groups:
    device_groups.  A device of a cell outside the stages is counted in its cell's name, and
    an element of the bench itself (one without a hierarchy, such as the bias shunt) as
    "bench".
    """
    if not gain > 0:
        raise MeasureError(f"gain must be positive, got {gain}")
    power, flicker = {}, {}
    for path, (total, one_over_f) in devices.items():
        parts = path.split(".")
        if len(parts) == 1:
            key = ("bench", path)
        elif len(parts) < 4 or parts[1] != "xdut" or parts[2] not in instances:
            raise MeasureError(f"device {path} is neither a bench element nor inside a cell of xdut")
        elif (cell := instances[parts[2]]) in CELL_GROUPS:
            if (cell, parts[3]) not in groups:
                raise MeasureError(f"device {path}: {cell} has no instance {parts[3]}")
            key = (STAGE_NAMES[cell], groups[cell, parts[3]])
        elif list(instances.values()).count(cell) > 1:
            key = (f"{cell} ({parts[2]})", "whole cell")
        else:
            key = (cell, "whole cell")
        power[key] = power.get(key, 0.0) + (total / gain) ** 2
        flicker[key] = flicker.get(key, 0.0) + (one_over_f / gain) ** 2
    whole = sum(power.values())
    rows = [(block, group, np.sqrt(p) * 1e9, np.sqrt(flicker[block, group]) * 1e9, p / whole)
            for (block, group), p in power.items()]
    return sorted(rows, key=lambda row: -row[4])


# --- summary of the datasheet runs ---------------------------------------------------------

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def post_figures(runs, corner):
    """Every figure that the post scripts of one corner's datasheet run printed."""
    figures = {}
    for log in sorted((runs / corner / "spec").glob(f"*/{corner}/post.log")):
        for line in log.read_text().splitlines():
            if match := FIGURE.match(line.strip()):
                figures[f"{log.parent.parent.name}.{match[1]}"] = float(match[2])
    return figures


def summary(runs):
    """Print the gain slope of each corner, the minimum, typical and maximum of every figure
    over the corners, and the noise shares at tt."""
    print("| corner | ±1.5 dB window (V) | gain slope (dB/V) |\n|---|---|---|")
    for corner in CORNERS:
        data = measure.read_wrdata(runs / corner / "spec" / "gain" / corner / "gain.txt", 2, header=True)
        _, i, j = measure.lin_range_db(data[:, 0], data[:, 1], 1.5)
        slope = gain_slope(data[:, 0], data[:, 1], i, j)
        print(f"| {corner} | {data[i, 0]:.2f} to {data[j, 0]:.2f} | {slope:.2f} |")

    # minimum, typical and maximum
    figures = {corner: post_figures(runs, corner) for corner in CORNERS}
    # leave out the noise groups (listed below) and the linearity bench's single runs
    names = [n for n in figures["tt"] if not re.match(r"noise_spectrum\.(share|vn_1mhz_(gs|vga|bench))|"
                                                      r"linearity\.(out_mv|thd_pct)_", n)]
    print("\n| figure | min | tt | max | " + " | ".join(CORNERS[1:]) + " |\n|---|---|---|---|---|---|---|")
    for name in names:
        values = [figures[c].get(name) for c in CORNERS]
        known = [v for v in values if v is not None]
        cells = " | ".join("" if v is None else f"{v:.4g}" for v in values[1:])
        print(f"| {name} | {min(known):.4g} | {values[0]:.4g} | {max(known):.4g} | {cells} |")

    # noise shares at tt
    for corner in CORNERS:
        path = runs / corner / "spec" / "noise_spectrum" / corner / "noise_shares.txt"
        print(f"\nnoise shares at {corner} (frequency, block, group, nV/rtHz, flicker, share)")
        for line in path.read_text().splitlines():
            f0, block, group, nv, flicker, share = line.split("\t")
            if float(share) >= 0.005:
                print(f"  {float(f0):8.0f} {block:9s} {group:28s} {float(nv):7.3f} {float(flicker):7.3f} "
                      f"{float(share) * 100:5.1f} %")


if __name__ == "__main__":
    import sys

    summary(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "build" / "work_datasheet" / "runs")
