#!/usr/bin/env python3
"""Model bench"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import model_fit  # noqa: E402
from measure import MeasureError  # noqa: E402

DECKS = ROOT / "benches" / "model"
VA = ROOT / "model" / "vga.va"
POINTS = 12                      # stage characterisation points, even in ln r
GEN_STEPS = (0.5, 0.85, 1.2)     # VCTRL points of the generator's 50 mV steps
STEP_AT = 5e-6                   # generator step instant (gen.sp)
STAGE_STEP_AT = 4e-6             # stage step instant (stage.sp)
SWEEP = dict(low=0.30, high=1.50, step=0.02)


class BenchError(Exception):
    """A simulation or a fit failed: the bench stops with this message."""


def say(text):
    print(f"# model: {text}", flush=True)


# --- runs ----------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {n: os.environ[n] for n in names}


def run_deck(env, name, deck, control=None, substitutions=None, outputs=()):
    """Compose a deck from its template, run ngspice in its own folder, check its outputs."""
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / deck).read_text()
    if control:
        text = text.replace("$CONTROL", (DECKS / control).read_text())
    table = dict(SIGNOFF_HEADER=env["SIGNOFF_HEADER"], SIGNOFF_NETLIST=env["SIGNOFF_NETLIST"],
                 ROOT=str(ROOT), **(substitutions or {}))
    for key in sorted(table, key=len, reverse=True):
        text = text.replace("$" + key, str(table[key]))
    left = sorted(set(re.findall(r"\$([A-Z][A-Z_0-9]+)", text)))
    if left:
        raise BenchError(f"{deck}: no value for {', '.join(left)}")
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    say(f"{name}: ngspice {deck}" + (f" with {control}" if control else ""))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Timestep too small)", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): "
                         f"{errors[0] if errors else 'see ' + str(folder / 'run.log')}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output} (see {folder / 'run.log'})")
    return folder


def compose_vectors(vectors):
    """ngspice lines that define each named vector of values, and npoints."""
    lines = [f"let npoints = {len(next(iter(vectors.values())))}"]
    for name, values in vectors.items():
        lines.append(f"compose {name} values " + " ".join(f"{v:.6e}" for v in values))
    return "\n".join(lines)


def blocks(path, ncols):
    """Rows of an appended wrdata file, split where the scale restarts."""
    data = measure.read_wrdata(path, ncols)
    starts = [0] + [i for i in range(1, len(data)) if data[i, 0] < data[i - 1, 0]] + [len(data)]
    return [data[a:b] for a, b in zip(starts[:-1], starts[1:])]


# --- the generator -------------------------------------------------------------------------

def generator(env):
    folder = run_deck(env, "gen", "gen.sp", substitutions=dict(STEPS=" ".join(map(str, GEN_STEPS))),
                      outputs=("gen_dc.txt", "gen_step.txt"))
    data = measure.read_wrdata(folder / "gen_dc.txt", 14)
    vctrl, i_pin = data[:, 1], -data[:, 3]
    currents = {"inum1": data[:, 5], "iden1": data[:, 7], "inum2": data[:, 9], "iden2": data[:, 11]}
    if np.any(np.concatenate(list(currents.values())) <= 0):
        raise BenchError("gen: a generator output carries no current")
    ln_r = np.log(currents["inum1"] / currents["iden1"])
    law, error_db = model_fit.fit_generator(vctrl, ln_r)
    say(f"generator law fitted within {error_db:.3f} dB over 0 V to VDD")
    # input resistance above the window bottom
    above = vctrl > law["v_top"]
    if above.sum() < 3:
        raise BenchError("gen: the sweep does not pass the window top")
    r_w = np.polyfit(i_pin[above], vctrl[above], 1)[0]
    # control response: 63 % time of ln r after each 50 mV step
    taus = []
    for block in blocks(folder / "gen_step.txt", 4):
        t, ln_step = block[:, 0], np.log(block[:, 1] / block[:, 3])
        taus.append(model_fit.time_constant(t, ln_step, STEP_AT))
    say("generator 63 % times after 50 mV steps: " + ", ".join(f"{t * 1e6:.2f} us" for t in taus))
    r_bias = float(np.mean(data[:, 13])) / 10e-6
    return dict(vctrl=vctrl, currents=currents, law=law, law_err_db=error_db, r_w=r_w, r_bias=r_bias,
                tau_ctrl=float(np.mean(taus)))


def stage_points(gen, stage):
    """Sink currents at POINTS values even in ln r along the generator's own path."""
    inum, iden = gen["currents"][f"inum{stage}"], gen["currents"][f"iden{stage}"]
    ln_r = np.log(inum / iden)
    rising = np.concatenate([[True], np.diff(ln_r) > 1e-6])
    x = np.linspace(ln_r[rising].min() + 1e-3, ln_r[rising].max() - 1e-3, POINTS)
    order = np.argsort(ln_r[rising])
    return (x, np.interp(x, ln_r[rising][order], inum[rising][order]),
            np.interp(x, ln_r[rising][order], iden[rising][order]))


# --- the stages ----------------------------------------------------------------------------

STAGES = {
    1: dict(cell="vga_gs1", ilref="il1", ib="ib1", hold="vil2 il2 vss 1.0\nvib2 ib2 vss 0.6", sweep=0.4),
    2: dict(cell="vga_gs2", ilref="il2", ib="ib2", hold="vil1 il1 vss 1.0\nvib1 ib1 vss 0.6", sweep=0.4),
}


def stage_substitutions(stage, points, cm_in, cload, step_from):
    x, inum, iden = points
    spec = STAGES[stage]
    large = (0, POINTS // 2, POINTS - 1)
    return dict(CELL=spec["cell"], ILREF=spec["ilref"], IB=spec["ib"], HOLD=spec["hold"],
                CM_IN=f"{np.mean(cm_in):.4f}", VSWEEP=spec["sweep"],
                LARGE=" ".join(map(str, large)),
                STEP_FROM=step_from,
                STEP_NUM=f"{inum[step_from + 1] - inum[step_from]:.6e}",
                STEP_DEN=f"{iden[step_from + 1] - iden[step_from]:.6e}",
                POINTS=compose_vectors(dict(inum_v=inum, iden_v=iden, cmin_v=cm_in, cload_v=cload)))


def stage_output_cm(env, stage, points):
    subs = stage_substitutions(stage, points, np.full(POINTS, 0.9), np.full(POINTS, 1e-15), 0)
    folder = run_deck(env, f"stage{stage}_op", "stage.sp", "stage_op.ctl", subs, outputs=("op.txt",))
    vocm = measure.read_wrdata(folder / "op.txt", 1, header=True)[:, 0]
    if len(vocm) != POINTS:
        raise BenchError(f"stage{stage}_op: {len(vocm)} operating points, expected {POINTS}")
    return vocm


def stage(env, number, points, cm_in, cload):
    x = points[0]
    step_from = POINTS // 2
    subs = stage_substitutions(number, points, cm_in, cload, step_from)
    folder = run_deck(env, f"stage{number}", "stage.sp", "stage_char.ctl", subs,
                      outputs=("ac.txt", "dc.txt", "noise.txt", "step.txt"))
    # small signal: low-frequency gain, pole, input capacitance at 1 MHz
    sweeps = blocks(folder / "ac.txt", 4)
    if len(sweeps) != POINTS:
        raise BenchError(f"stage{number}: {len(sweeps)} ac sweeps, expected {POINTS}")
    gain_db, pole, cin = [], [], []
    for sweep in sweeps:
        f, g_db, c = sweep[:, 0], sweep[:, 1], sweep[:, 3]
        gain_db.append(g_db[0])
        pole.append(model_fit.pole_hz(f, g_db))
        cin.append(np.interp(np.log(1e6), np.log(f), c))
    gain_db, pole, cin = map(np.array, (gain_db, pole, cin))
    gain_fit, gain_err = model_fit.fit_polynomial(x, gain_db, 3)
    pole_fit, _ = model_fit.fit_polynomial(x, 1.0 / (2 * np.pi * pole), 3)
    cin_fit, _ = model_fit.fit_polynomial(x, cin, 2)
    say(f"stage {number}: gain {gain_db[0]:.2f} to {gain_db[-1]:.2f} dB (cubic in ln r within "
        f"{gain_err:.3f} dB), pole {pole.min() / 1e6:.1f} to {pole.max() / 1e6:.1f} MHz, "
        f"input {cin.min() * 1e12:.3f} to {cin.max() * 1e12:.3f} pF a side")
    # large signal at the low, middle and high points
    sweeps = blocks(folder / "dc.txt", 6)
    if len(sweeps) != 3:
        raise BenchError(f"stage{number}: {len(sweeps)} dc sweeps, expected 3")
    transfer, rise, vocm0 = [], [], []
    for k, sweep in zip((0, POINTS // 2, POINTS - 1), sweeps):
        # mirror the ramp from 0 V: vod is odd in vid, the common mode even
        vid = np.concatenate([-sweep[:0:-1, 1], sweep[:, 1]])
        vod = np.concatenate([-sweep[:0:-1, 3], sweep[:, 3]])
        vocm = np.concatenate([sweep[:0:-1, 5], sweep[:, 5]])
        linear = 10 ** (np.polyval(gain_fit[::-1], x[k]) / 20)
        p, err, span = model_fit.fit_transfer(vid, vod, linear)
        keep = model_fit.monotonic_span(vid, vod)
        vocm0.append(vocm[keep][np.argmin(np.abs(vid[keep]))])
        q, cm_err = model_fit.fit_common_mode(vid, vocm - vocm0[-1], linear, keep)
        say(f"stage {number} at ln r {x[k]:.2f}: expansion {p[0] * 1e3:.0f} mV, turn-off {p[1]:.3f}, "
            f"pair limit {p[2]:.2f} (within {err * 1e3:.1f} mV over {span[0] * 1e3:.0f} to {span[1] * 1e3:.0f} mV in); CM rise {q[0] * 1e3:.0f} mV at "
            f"{q[1] * 1e3:.0f} mV drive, power {2 + q[2]:.2f} (within {cm_err * 1e3:.1f} mV)")
        transfer.append(p), rise.append(q)
    xs = [x[0], x[POINTS // 2], x[POINTS - 1]]
    # expansion and turn-off as exp(quadratic), the pair limit as 1 + exp(quadratic)
    transfer = np.array(transfer) - np.array([0.0, 0.0, 1.0])
    through = [list(np.polyfit(xs, np.log(column), 2)[::-1]) for column in transfer.T]
    through_cm = [list(np.polyfit(xs, column, 2)[::-1]) for column in np.array(rise).T]
    # noise at the highest point
    spectrum = measure.read_wrdata(folder / "noise.txt", 2)
    white, corner = model_fit.fit_noise(spectrum[:, 0], spectrum[:, 1])
    say(f"stage {number}: input noise {white * 1e9:.2f} nV/rtHz white, flicker corner {corner / 1e3:.0f} kHz")
    # gain step: 63 % time of the output for a fixed small input
    step = measure.read_wrdata(folder / "step.txt", 2)
    tau = model_fit.time_constant(step[:, 0], step[:, 1], STAGE_STEP_AT)
    say(f"stage {number}: gain step 63 % time {tau * 1e6:.2f} us")
    return dict(x=(float(x[0]), float(x[-1])), gain=gain_fit, gain_err_db=gain_err, pole=pole_fit,
                cin=cin_fit, expansion=through[0], turnoff=through[1], limit=through[2],
                cm_rise=through_cm[0], cm_drive=through_cm[1], cm_power=through_cm[2],
                vocm=float(np.mean(vocm0)), white=white, corner=corner, tau=tau)


# --- the model -------------------------------------------------------------------------------

def model_card(gen, s1, s2):
    """Every parameter of model/vga.va from the block fits."""
    card = dict(gen["law"], r_w=gen["r_w"], tau_ctrl=gen["tau_ctrl"], r_bias=gen["r_bias"])
    card.update(c_in0=s1["cin"][0], c_in1=s1["cin"][1], c_in2=s1["cin"][2])
    for n, s in ((1, s1), (2, s2)):
        card[f"x{n}_lo"], card[f"x{n}_hi"] = s["x"]
        card.update({f"g{n}_{k}": v for k, v in enumerate(s["gain"])})
        card.update({f"p{n}_{k}": v for k, v in enumerate(s["pole"])})
        for key, name in (("expansion", "exp"), ("turnoff", "off"), ("limit", "smax")):
            card.update({f"{name}{n}_{k}": v for k, v in enumerate(s[key])})
        card.update({f"en{n}": s["white"], f"fc{n}": s["corner"], f"tau{n}": s["tau"]})
    card["vocm"] = s2["vocm"]
    for key, name in (("cm_rise", "cmr"), ("cm_drive", "cmd"), ("cm_power", "cmp")):
        card.update({f"{name}_{k}": v for k, v in enumerate(s2[key])})
    return card


def check_card(card):
    """Every parameter that model/vga.va declares is in the card, finite and in its range."""
    declared = {}
    for line in VA.read_text().splitlines():
        for name, bounds in re.findall(r"(\w+)\s*=\s*[-+0-9.e]+\s*(from\s*[\[(][^\])]*[\])])?", line) \
                if line.strip().startswith("parameter real") else []:
            declared[name] = bounds
    missing = sorted(set(declared) - set(card))
    unknown = sorted(set(card) - set(declared))
    if missing or unknown:
        raise BenchError(f"model card: missing {missing}, not in model/vga.va {unknown}")
    for name, value in card.items():
        if not np.isfinite(value):
            raise BenchError(f"model card: {name} = {value}")
        bounds = declared[name]
        if bounds:
            low, high = re.match(r"from\s*[\[(]\s*([^:]+):([^\])]+)", bounds).groups()
            low, high = float(low), float(high.replace("inf", "1e300"))
            closed_low = bounds.split("from")[1].strip().startswith("[")
            if value < low or (value == low and not closed_low) or value >= high:
                raise BenchError(f"model card: {name} = {value:.4g} is outside {bounds[4:].strip()}")


def fixture_text():
    """The shared fixture, without its cell include (the bench supplies the cells)."""
    lines = (ROOT / "benches" / "fixture.sp").read_text().splitlines()
    kept = [line for line in lines if "benches/cells.sp" not in line]
    if len(kept) != len(lines) - 1:
        raise BenchError("benches/fixture.sp: expected one include of benches/cells.sp")
    return "\n".join(kept)


def model_dut(env, card):
    osdi = Path(env["SIGNOFF_DIR"]) / "vga.osdi"
    say("openvaf model/vga.va")
    result = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {(result.stdout + result.stderr)[-800:]}")
    parameters = "\n".join(f"+ {k}={v:.8g}" for k, v in card.items())
    dut = (f".include {env['SIGNOFF_HEADER']}\n.model vga_card vga_model\n{parameters}\n"
           ".subckt vga VINP VINN VOUTP VOUTN VCTRL IBIAS VDD VSS\n"
           "nvga VINP VINN VOUTP VOUTN VCTRL IBIAS VDD VSS vga_card\n.ends vga")
    return dut, f"pre_osdi {osdi}"


def read_gain(folder):
    data = measure.read_wrdata(folder / "gain.txt", 2, header=True)
    if len(data) != 61 or abs(data[-1, 0] - SWEEP["high"]) > 1e-6:
        raise BenchError(f"{folder.name}: gain.txt holds {len(data)} points; expected 61 ending at 1.5 V")
    return data[:, 0], data[:, 1]


def main():
    env = environment()
    say(f"corner {env['SIGNOFF_CORNER']}, {env['SIGNOFF_VDD']} V")

    # block simulations and fits
    gen = generator(env)
    points1, points2 = stage_points(gen, 1), stage_points(gen, 2)
    cm1 = stage_output_cm(env, 1, points1)
    s2 = stage(env, 2, points2, np.interp(points2[0], points1[0], cm1), np.full(POINTS, 2e-12))
    cin2 = np.polyval(s2["cin"][::-1], points1[0])
    s1 = stage(env, 1, points1, np.full(POINTS, 0.9), cin2)
    card = model_card(gen, s1, s2)
    check_card(card)
    (Path(env["SIGNOFF_DIR"]) / "model_card.txt").write_text(
        "\n".join(f"{k} = {v:.8g}" for k, v in card.items()) + "\n")
    (Path(env["SIGNOFF_DIR"]) / "model_card.spice").write_text(
        f"* vga_model card for corner {env['SIGNOFF_CORNER']} ({env['SIGNOFF_VDD']} V, {env['SIGNOFF_TEMP']} C), generated by "
        "benches/model.py from block simulations\n.model vga_card vga_model\n"
        + "\n".join(f"+ {k}={v:.8g}" for k, v in card.items()) + "\n")

    # the model: gain sweep, response, noise
    dut, prelude = model_dut(env, card)
    fixture = fixture_text()
    extra = (DECKS / "model_figures.ctl").read_text()
    folder = run_deck(env, "model_sweep", "sweep.sp", substitutions=dict(
        DUT=dut, FIXTURE=fixture, PRELUDE=prelude, EXTRA=extra),
        outputs=("gain.txt", "response.txt", "noise_out.txt", "noise_gain.txt"))
    vctrl, model_gain = read_gain(folder)
    response = measure.read_wrdata(folder / "response.txt", 2)
    noise = measure.read_wrdata(folder / "noise_out.txt", 2)
    noise_gain = measure.read_wrdata(folder / "noise_gain.txt", 2)
    density = noise[:, 1] / noise_gain[:, 1]

    # the transistor chain at the same corner, for comparison only
    chain_dut = (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                 f".include {ROOT / 'ip' / 'vga.sp'}")
    folder_chain = run_deck(env, "chain_sweep", "sweep.sp", substitutions=dict(
        DUT=chain_dut, FIXTURE=fixture, PRELUDE="", EXTRA=""), outputs=("gain.txt",))
    vctrl_chain, chain_gain = read_gain(folder_chain)
    if np.max(np.abs(vctrl - vctrl_chain)) > 1e-9:
        raise BenchError("the model and chain sweeps differ in VCTRL")
    gap = model_gain - chain_gain

    figures = {
        "gain_err_db": float(np.max(np.abs(gap))),
        "gain_err_at_v": float(vctrl[np.argmax(np.abs(gap))]),
        "lin_range_db": measure.lin_range_db(vctrl, model_gain, 1.5)[0],
        "max_gain_db": float(model_gain[-1]),
        "min_gain_db": float(model_gain[0]),
        "f3db_mhz": measure.f3db(response[:, 0], response[:, 1]) / 1e6,
        "vn_1mhz_nv": measure.value_at(noise[:, 0], density, 1e6) * 1e9,
        "chain_lin_range_db": measure.lin_range_db(vctrl, chain_gain, 1.5)[0],
        "chain_max_gain_db": float(chain_gain[-1]),
        "gen_fit_err_db": gen["law_err_db"],
        "stage1_fit_err_db": s1["gain_err_db"],
        "stage2_fit_err_db": s2["gain_err_db"],
    }

    # the AGC loop around the model
    target_db = 20 * np.log10(20e-3 / 180e-6)
    start = float(np.interp(target_db, model_gain, vctrl))
    folder_agc = run_deck(env, "model_agc", "agc.sp", substitutions=dict(
        DUT=dut, FIXTURE=fixture, PRELUDE=prelude, VCTRL_START=f"{start:.4f}"), outputs=("agc_model.txt",))
    shutil.copy(folder_agc / "agc_model.txt", Path(env["SIGNOFF_DIR"]) / "agc_model.txt")
    figures.update(agc(folder_agc / "agc_model.txt"))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def agc(path):
    """Settling time to within 1 dB of the target and settled level after each step.  A step
    that does not settle inside its slot (the gain range cannot reach the target there) is
    reported by agc_NAME_settled = 0 and has no settling time."""
    sys.path.insert(0, str(ROOT / "benches"))
    from post_agc_tran import schedule  # noqa: E402
    plan = schedule()
    data = measure.read_wrdata(path, 3)
    t, vd = data[:, 0], data[:, 1]
    figures = {}
    steps = (("up20", plan["t1"], plan["t2"]), ("down20", plan["t2"], plan["t3"]), ("up30", plan["t3"], t[-1]))
    for name, begin, end in steps:
        figures[f"agc_{name}_level_mv"] = 1e3 * measure.settled_level(t, vd, plan["f0"], end - 10e-6, end)
        try:
            settle = measure.step_settle_time(t, vd, plan["f0"], begin, end, plan["target"], 1.0)
        except MeasureError as error:
            if not str(error).startswith("not settled"):
                raise
            say(f"AGC step {name}: {error}")
            figures[f"agc_{name}_settled"] = 0
            continue
        figures[f"agc_{name}_settled"] = 1
        figures[f"agc_{name}_settle_us"] = 1e6 * settle
    return figures


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
