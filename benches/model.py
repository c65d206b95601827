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
GEN_STEPS = tuple(round(0.30 + 0.05 * k, 2) for k in range(23))   # VCTRL before each 50 mV step
GEN_STEP = 0.05
STEP_AT = 5e-6                   # generator step instant (gen.sp)
STAGE_STEPS = (0, 4, 7, 10)      # stage gain steps, from point k to k + 1
STAGE_STEP_AT = 4e-6             # stage step instant (stage_char.ctl)
DCOC_SWING = 0.05                # canceller's input sweep, +-V, to the ends of its swing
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
    # control lag: 63 % time of ln r after each 50 mV step inside the window
    changes, taus = [], []
    for block in blocks(folder / "gen_step.txt", 4):
        t, ln_step = block[:, 0], np.log(block[:, 1] / block[:, 3])
        changes.append(ln_step[-1] - ln_step[t < STEP_AT][-1])
        taus.append(model_fit.time_constant(t, ln_step, STEP_AT) if abs(changes[-1]) > 1e-6 else np.nan)
    if len(taus) != len(GEN_STEPS):
        raise BenchError(f"gen: {len(taus)} control steps, expected {len(GEN_STEPS)}")
    changes, taus = np.array(changes), np.array(taus)
    inside = changes >= 0.8 * changes.max()
    lag, lag_err = model_fit.fit_control_lag(np.array(GEN_STEPS)[inside], GEN_STEP, taus[inside], law)
    say("generator 63 % times after 50 mV steps: " + ", ".join(
        f"{v:.2f} V {t * 1e6:.2f} us" for v, t in zip(np.array(GEN_STEPS)[inside], taus[inside])))
    say(f"control lag fitted within {lag_err * 100:.1f} % over {np.sum(inside)} steps")
    r_bias = float(np.mean(data[:, 13])) / 10e-6
    return dict(vctrl=vctrl, currents=currents, law=law, law_err_db=error_db, r_w=r_w, r_bias=r_bias,
                lag=lag, lag_err=lag_err)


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

CORRECTION = """* correction pair driven differentially around the canceller's output common mode
vcorcm corcm vss dc {cm}
vcord cord vss dc 0 ac 0
ecp corp_src corcm cord vss 0.5
ecn corn_src corcm cord vss -0.5
vcorp corp_src corp 0
vcorn corn_src corn 0"""

STAGES = {
    1: dict(cell="vga_gs1", ilref="il1", ib="ib1", hold="vil2 il2 vss 1.0\nvib2 ib2 vss 0.6", sweep=0.4,
            correction=True),
    2: dict(cell="vga_gs2", ilref="il2", ib="ib2", hold="vil1 il1 vss 1.0\nvib1 ib1 vss 0.6", sweep=0.4,
            correction=False),
}


def stage_substitutions(stage, points, cm_in, cload, cm_cor):
    x, inum, iden = points
    spec = STAGES[stage]
    large = (0, POINTS // 2, POINTS - 1)
    step_num, step_den = np.append(np.diff(inum), 0.0), np.append(np.diff(iden), 0.0)
    correction = spec["correction"]
    return dict(CELL=spec["cell"], ILREF=spec["ilref"], IB=spec["ib"], HOLD=spec["hold"],
                CM_IN=f"{np.mean(cm_in):.4f}", VSWEEP=spec["sweep"],
                LARGE=" ".join(map(str, large)), STEP_POINTS=" ".join(map(str, STAGE_STEPS)),
                CORRECTION=CORRECTION.format(cm=f"{cm_cor:.4f}") if correction else "",
                CORRECTION_PORTS="corp corn" if correction else "",
                CORRECTION_AC=(DECKS / "stage_correction.ctl").read_text() if correction else "",
                POINTS=compose_vectors(dict(inum_v=inum, iden_v=iden, cmin_v=cm_in, cload_v=cload,
                                            stepnum_v=step_num, stepden_v=step_den)))


def stage_output_cm(env, stage, points, cm_cor, cm_in=0.9):
    subs = stage_substitutions(stage, points, np.full(POINTS, cm_in), np.full(POINTS, 1e-15), cm_cor)
    folder = run_deck(env, f"stage{stage}_op", "stage.sp", "stage_op.ctl", subs, outputs=("op.txt",))
    vocm = measure.read_wrdata(folder / "op.txt", 1, header=True)[:, 0]
    if len(vocm) != POINTS:
        raise BenchError(f"stage{stage}_op: {len(vocm)} operating points, expected {POINTS}")
    return vocm


def stage(env, number, points, cm_in, cload, cm_cor):
    x = points[0]
    subs = stage_substitutions(number, points, cm_in, cload, cm_cor)
    outputs = ("ac.txt", "dc.txt", "noise.txt", "step.txt") + (("cor.txt",) if STAGES[number]["correction"] else ())
    folder = run_deck(env, f"stage{number}", "stage.sp", "stage_char.ctl", subs, outputs=outputs)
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
    result = dict(x=(float(x[0]), float(x[-1])), gain=gain_fit, gain_err_db=gain_err, pole=pole_fit, cin=cin_fit)
    if STAGES[number]["correction"]:
        result.update(correction(folder, number, x, gain_db))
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
    # gain steps: 63 % time of the output for a fixed small input, ln of it quadratic in ln r
    steps = blocks(folder / "step.txt", 2)
    if len(steps) != len(STAGE_STEPS):
        raise BenchError(f"stage{number}: {len(steps)} gain steps, expected {len(STAGE_STEPS)}")
    taus = np.array([model_fit.time_constant(s[:, 0], s[:, 1], STAGE_STEP_AT) for s in steps])
    x_steps = np.array([(x[k] + x[k + 1]) / 2 for k in STAGE_STEPS])
    lag_fit, lag_err = model_fit.fit_polynomial(x_steps, np.log(taus), 2)
    say(f"stage {number}: gain step 63 % times " + ", ".join(
        f"{t * 1e6:.2f} us at ln r {v:.2f}" for v, t in zip(x_steps, taus))
        + f" (ln of it quadratic within {lag_err * 100:.1f} %)")
    result.update(expansion=through[0], turnoff=through[1], limit=through[2],
                  cm_rise=through_cm[0], cm_drive=through_cm[1], cm_power=through_cm[2],
                  vocm=float(np.mean(vocm0)), white=white, corner=corner, lag=lag_fit)
    return result


def correction(folder, number, x, gain_db):
    """Gain of the correction pair referred to the stage's input, quadratic in ln r, and the
    capacitance of its gates a side at 1 MHz, from the AC runs with the correction driven."""
    sweeps = blocks(folder / "cor.txt", 6)
    if len(sweeps) != POINTS:
        raise BenchError(f"stage{number}: {len(sweeps)} correction sweeps, expected {POINTS}")
    k_cor, c_gate = [], []
    for sweep, g_db in zip(sweeps, gain_db):
        f, vod, current = sweep[:, 0], sweep[:, 1] + 1j * sweep[:, 2], sweep[:, 4] + 1j * sweep[:, 5]
        k_cor.append(vod[0].real / 10 ** (g_db / 20))
        # CORP moves by half the differential drive
        c_gate.append(np.interp(np.log(1e6), np.log(f), current.imag / (2 * np.pi * f * 0.5)))
    k_cor, c_gate = np.array(k_cor), np.array(c_gate)
    k_fit, k_err = model_fit.fit_polynomial(x, k_cor, 2)
    say(f"stage {number}: correction referred to the input {k_cor.min():.4f} to {k_cor.max():.4f} "
        f"(quadratic in ln r within {k_err:.5f}), gates {c_gate.min() * 1e12:.3f} to {c_gate.max() * 1e12:.3f} pF a side")
    return dict(k_cor=k_fit, c_gate=float(np.mean(c_gate)))


# --- the canceller ---------------------------------------------------------------------------

def dcoc_output_cm(env, cm_in, cload):
    subs = dict(CM_IN=f"{cm_in:.4f}", CLOAD=f"{cload:.4e}")
    folder = run_deck(env, "dcoc_op", "dcoc.sp", "dcoc_op.ctl", subs, outputs=("op.txt",))
    return float(measure.read_wrdata(folder / "op.txt", 1, header=True)[0, 0])


def dcoc(env, cm_in, cload):
    """The canceller's sense transconductor, integrator, swing, correction driver and
    low-pass poles, from vga_dcoc alone."""
    subs = dict(CM_IN=f"{cm_in:.4f}", CLOAD=f"{cload:.4e}", VD_SWING=DCOC_SWING, VD_STEP=DCOC_SWING / 200)
    folder = run_deck(env, "dcoc", "dcoc.sp", "dcoc_char.ctl", subs,
                      outputs=("op.txt", "swing.txt", "sense.txt", "balance.txt", "node.txt", "transfer.txt"))
    return dcoc_fit(folder)


def dcoc_fit(folder):
    """Fits of the canceller from the run folder of dcoc_char.ctl."""
    cm_cor = float(measure.read_wrdata(folder / "op.txt", 1, header=True)[0, 0])

    # transconductor, with VI held at DR
    sense = measure.read_wrdata(folder / "sense.txt", 2)
    (g, i_max, sharpness), sense_err = model_fit.fit_sense(sense[:, 0], sense[:, 1])
    say(f"canceller: sense {g * 1e6:.3f} uS, limit {i_max * 1e9:.0f} nA, sharpness {sharpness:.2f} "
        f"(within {sense_err * 1e9:.1f} nA)")

    # integrator node: capacitance and output resistance below the low-pass poles
    node = measure.read_wrdata(folder / "node.txt", 6)
    f, z = node[:, 0], node[:, 1] + 1j * node[:, 2]
    c_int, r_int = model_fit.integrator_node(f, z, 10e3)
    say(f"canceller: integrator {c_int * 1e12:.2f} pF, {r_int / 1e6:.1f} Mohm, DC gain {abs(g) * r_int:.1f}")

    # swing: the node voltage against the current that the input asks for at DC
    swing = measure.read_wrdata(folder / "swing.txt", 4)
    vd, vi, cor = swing[:, 0], swing[:, 1], swing[:, 3]
    if not np.all(np.diff(vi) > 0):
        raise BenchError("dcoc: the integrator's DC output does not rise steadily with its input")
    # balance: the input that puts VI on DR, found by a sweep a hundred times finer; the AC
    # runs below are taken there
    balance, vi_bal = measure.read_wrdata(folder / "balance.txt", 2, header=True)[0]
    if not abs(vi_bal) < 0.05:
        raise BenchError(f"dcoc: at the balance input {balance * 1e6:.1f} uV, VI stands {vi_bal * 1e3:.0f} mV "
                         "from DR, not at balance")
    (vi_hi, vi_lo, soft_hi, soft_lo), swing_err = model_fit.fit_swing(
        vi, model_fit.soft_limit((g, i_max, sharpness), vd - balance), r_int)
    say(f"canceller: swing {vi_lo * 1e3:.0f} to {vi_hi * 1e3:.0f} mV, softened over {soft_lo * 1e3:.0f} and "
        f"{soft_hi * 1e3:.0f} mV (within {swing_err * 100:.1f} % of the current), balance at {balance * 1e6:.1f} uV in")

    # low-pass poles: the sense path (VI times the node admittance) and the driver
    transfer = measure.read_wrdata(folder / "transfer.txt", 6)
    if not np.allclose(transfer[:, 0], f):
        raise BenchError("dcoc: the AC sweeps differ in frequency")
    to_vi, to_cor = transfer[:, 1] + 1j * transfer[:, 2], transfer[:, 4] + 1j * transfer[:, 5]
    sense_poles, sense_pole_err = model_fit.fit_poles(f, to_vi / z, 2)
    # correction driver: its slope at balance, its proportional path and its pole (node driven)
    alpha = float((to_cor[0] / to_vi[0]).real)
    (k_prop, cor_pole), cor_err = model_fit.fit_driver(f, z, (node[:, 4] + 1j * node[:, 5]) / z, alpha)
    say(f"canceller: sense poles {sense_poles[0] / 1e6:.2f} and {sense_poles[1] / 1e6:.2f} MHz (within "
        f"{sense_pole_err:.3f}), driver proportional path {k_prop / 1e3:.1f} kohm, pole {cor_pole / 1e6:.2f} MHz "
        f"(within {cor_err * 100:.1f} %)")

    # how far the swing strays from the slope at balance
    stray = cor - np.interp(0.0, vi, cor) - alpha * vi
    worst = int(np.argmax(np.abs(stray)))
    say(f"canceller: correction {alpha:.4f} V/V at balance, output CM {cm_cor:.4f} V; over the swing "
        f"({vi.min() * 1e3:.0f} to {vi.max() * 1e3:.0f} mV) it strays from that slope by up to "
        f"{stray[worst] * 1e3:+.1f} mV (at {vi[worst] * 1e3:.0f} mV)")
    return dict(g=g, i_max=i_max, sharpness=sharpness, c_int=c_int, r_int=r_int, vi_hi=vi_hi, vi_lo=vi_lo,
                soft_hi=soft_hi, soft_lo=soft_lo, alpha=float(alpha), f_sense=sense_poles, f_cor=cor_pole,
                k_prop=k_prop,
                cm_cor=cm_cor,
                stray=float(stray[worst]))


# --- the model -------------------------------------------------------------------------------

def model_card(gen, s1, s2, canceller):
    """Every parameter of model/vga.va from the block fits."""
    card = dict(gen["law"], r_w=gen["r_w"], r_bias=gen["r_bias"])
    card.update({f"ctl_{k}": v for k, v in enumerate(gen["lag"])})
    card.update(c_in0=s1["cin"][0], c_in1=s1["cin"][1], c_in2=s1["cin"][2])
    for n, s in ((1, s1), (2, s2)):
        card[f"x{n}_lo"], card[f"x{n}_hi"] = s["x"]
        card.update({f"g{n}_{k}": v for k, v in enumerate(s["gain"])})
        card.update({f"p{n}_{k}": v for k, v in enumerate(s["pole"])})
        for key, name in (("expansion", "exp"), ("turnoff", "off"), ("limit", "smax")):
            card.update({f"{name}{n}_{k}": v for k, v in enumerate(s[key])})
        card.update({f"lag{n}_{k}": v for k, v in enumerate(s["lag"])})
        card.update({f"en{n}": s["white"], f"fc{n}": s["corner"]})
    card["vocm"] = s2["vocm"]
    for key, name in (("cm_rise", "cmr"), ("cm_drive", "cmd"), ("cm_power", "cmp")):
        card.update({f"{name}_{k}": v for k, v in enumerate(s2[key])})
    card.update(f_sense1=canceller["f_sense"][0], f_sense2=canceller["f_sense"][1], g_sense=canceller["g"],
                i_sense=canceller["i_max"], n_sense=canceller["sharpness"], c_int=canceller["c_int"],
                r_int=canceller["r_int"], vi_hi=canceller["vi_hi"], vi_lo=canceller["vi_lo"],
                soft_hi=canceller["soft_hi"], soft_lo=canceller["soft_lo"], alpha=canceller["alpha"],
                f_cor=canceller["f_cor"], k_prop=canceller["k_prop"])
    card.update({f"kcor_{k}": v for k, v in enumerate(s1["k_cor"])})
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
    # The canceller's output CM sets stage 1's correction gates, and stage 2's output CM the
    # canceller's input: take the stage 2 output CM at a 0.9 V input first, then check the
    # canceller's output CM again at stage 2's own.
    gen = generator(env)
    points1, points2 = stage_points(gen, 1), stage_points(gen, 2)
    cm2 = stage_output_cm(env, 2, points2, None)
    cm_cor = dcoc_output_cm(env, float(np.mean(cm2)), 1e-12)
    say(f"canceller output CM {cm_cor:.4f} V at an input CM of {np.mean(cm2):.4f} V")
    cm1 = stage_output_cm(env, 1, points1, cm_cor)
    s2 = stage(env, 2, points2, np.interp(points2[0], points1[0], cm1), np.full(POINTS, 2e-12), cm_cor)
    cin2 = np.polyval(s2["cin"][::-1], points1[0])
    s1 = stage(env, 1, points1, np.full(POINTS, 0.9), cin2, cm_cor)
    canceller = dcoc(env, s2["vocm"], s1["c_gate"])
    if abs(canceller["cm_cor"] - cm_cor) > 0.01:
        raise BenchError(f"the canceller's output CM moves from {cm_cor:.4f} to {canceller['cm_cor']:.4f} V "
                         "between its input CMs")
    loop_sign = np.sign(canceller["g"] * canceller["alpha"] * np.polyval(s1["k_cor"][::-1], points1[0]))
    if np.any(loop_sign >= 0):
        raise BenchError("the canceller's loop is not negative at every gain")
    card = model_card(gen, s1, s2, canceller)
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
    highpass = (DECKS / "fhp.ctl").read_text()
    extra = (DECKS / "model_figures.ctl").read_text() + highpass
    folder = run_deck(env, "model_sweep", "sweep.sp", substitutions=dict(
        DUT=dut, FIXTURE=fixture, PRELUDE=prelude, EXTRA=extra),
        outputs=("gain.txt", "response.txt", "noise_out.txt", "noise_gain.txt", "fhp.txt"))
    vctrl, model_gain = read_gain(folder)
    response = measure.read_wrdata(folder / "response.txt", 2)
    noise = measure.read_wrdata(folder / "noise_out.txt", 2)
    noise_gain = measure.read_wrdata(folder / "noise_gain.txt", 2)
    density = noise[:, 1] / noise_gain[:, 1]

    # the transistor chain at the same corner, for comparison only
    # with the gain bench's solver, starting guesses and reltol (benches/gain.sp says why)
    chain_dut = (f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n"
                 f".include {ROOT / 'ip' / 'vga.sp'}\n.include {ROOT / 'benches' / 'nodeset.inc'}\n"
                 ".options klu reltol=1e-5")
    folder_chain = run_deck(env, "chain_sweep", "sweep.sp", substitutions=dict(
        DUT=chain_dut, FIXTURE=fixture, PRELUDE="", EXTRA=highpass), outputs=("gain.txt", "fhp.txt"))
    vctrl_chain, chain_gain = read_gain(folder_chain)
    if np.max(np.abs(vctrl - vctrl_chain)) > 1e-9:
        raise BenchError("the model and chain sweeps differ in VCTRL")
    gap = model_gain - chain_gain
    fhp, chain_fhp = highpass_corners(folder), highpass_corners(folder_chain)
    say(f"high-pass corner at VCTRL 1.5 and 0.3 V: model {fhp[0] / 1e3:.2f} and {fhp[1] / 1e3:.3f} kHz, "
        f"transistors {chain_fhp[0] / 1e3:.2f} and {chain_fhp[1] / 1e3:.3f} kHz")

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
        "fhp_khz": fhp[0] / 1e3,
        "fhp_lo_khz": fhp[1] / 1e3,
        "chain_fhp_khz": chain_fhp[0] / 1e3,
        "chain_fhp_lo_khz": chain_fhp[1] / 1e3,
        "dcoc_stray_mv": 1e3 * canceller["stray"],
        "gen_fit_err_db": gen["law_err_db"],
        "ctl_lag_fit_err_pct": 100 * gen["lag_err"],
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


def highpass_corners(folder):
    """Canceller's high-pass corner at VCTRL 1.5 and 0.3 V: 3 dB under the passband maximum."""
    sweeps = blocks(folder / "fhp.txt", 2)
    if len(sweeps) != 2:
        raise BenchError(f"{folder.name}: {len(sweeps)} low-frequency sweeps, expected 2")
    corners = []
    for sweep in sweeps:
        f, g_db = sweep[:, 0], sweep[:, 1]
        corners.append(measure.highpass_corner(f, g_db, f[np.argmax(g_db)]))
    return corners


def agc(path):
    """Settling time to within 1 dB of the target, settled level and highest level after each
    step.  A step that does not settle inside its slot (the gain range cannot reach the target
    there) is reported by agc_NAME_settled = 0 and has no settling time."""
    sys.path.insert(0, str(ROOT / "benches"))
    from post_agc_tran import schedule, steps  # noqa: E402
    plan = schedule()
    data = measure.read_wrdata(path, 3)
    t, vd = data[:, 0], data[:, 1]
    figures = {}
    for name, begin, end in steps(plan):
        figures[f"agc_{name}_level_mv"] = 1e3 * measure.settled_level(t, vd, plan["f0"], end - 10e-6, end)
        level = measure.level_db(measure.period_peaks(t, vd, plan["f0"], begin, end)[1], plan["target"])
        figures[f"agc_{name}_peak_db"] = float(level.max())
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
