"""The model's long records at the five corners, and the stage spread under mismatch."""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

# one thread a worker
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pennon import measure, model, nominal, plot  # noqa: E402
from pennon.record import RecordError, read_record  # noqa: E402

CORNERS = ("tt", "slow", "fast", "ss_bcs", "ff_wcs")
CODES = tuple(sorted(set(range(0, 64, 3)) | {nominal.FT_DEFAULT, 63}))
TEMPS = (-40.0, -27.5, -15.0, -2.5, 10.0, 22.5, 27.0, 35.0, 47.5, 60.0, 72.5, 85.0)
T_REF = 27.0
OFFSETS = (1e4, 1e5, 1e6)  # Hz
WORKERS = 2

# TRANSISTOR FIGURES BESIDE THE MODEL
# ring bench at tt, gt = 11, extracted core (`make ring-codes`, the datasheet's reach and step)
TRANSISTOR_F_CODE_TT = {0: 1.4136e6, 24: 1.0262e6, 63: 0.7097e6}
# sign-off trim bench, extracted core (CI on a clean clone of 41c968c): the codes chosen, and the
# largest drift from the trimmed value over -40..85 C and 1.08..1.32 V (slow, -40 C, 1.08 V)
TRANSISTOR_TRIM_CODE = {"tt": 24, "slow": 5, "fast": 57, "ss_bcs": 56, "ff_wcs": 5}
TRIM_GT = {"tt": 0, "slow": 0, "fast": 1, "ss_bcs": 0, "ff_wcs": 1}  # gain code chosen
TRANSISTOR_DRIFT_PCT = 1.90
# sign-off thd row after trim (the same run): worst and tt
TRANSISTOR_THD_PCT = (1.99, 1.29)

# MISMATCH
MISMATCH_CORNERS = ("slow", "fast")
LOW_RANGE_CORNERS = ("tt", "slow", "fast")
SEEDS = tuple(range(1, 31))
STAGES = (2, 3, 4)  # node 1 is held, so stage 1 is not read
DRAWS = 200
DRAW_SEED = 7
LOW_FREQ_FACTOR = 20  # the lowest AC point must lie this far below the 45-degree frequency
RING_SEEDS = tuple(range(0, 11))  # the ring at default codes, 0 without mismatch
# sign-off phase_error, ring bench, 30 fixed-seed samples, 3 sigma about the mean, extracted core
# (the same run)
TRANSISTOR_QUAD_3SIGMA = {"slow": 0.369, "fast": 0.636}

BUILD = ROOT / "build"
OUT = BUILD / "model-records"
DOC = ROOT / "doc" / "model-records.md"
DOC_LOW = ROOT / "doc" / "model-records-250k.md"
IMG = ROOT / "doc" / "img"


class RecordsError(ValueError):
    """An input that the records cannot use: missing, garbled or outside what was asked."""


def params_path(corner: str, rng: int = 0) -> Path:
    if rng:
        return (BUILD / "signoff" / f"model_r1_{corner}" / "spec" / "model" / f"{corner}_rng_1.0"
                / "model_params.json")
    return BUILD / "signoff" / f"model_{corner}" / "spec" / "model" / corner / "model_params.json"


def mismatch_dir(corner: str, seed: int, rng: int = 0) -> Path:
    return BUILD / "run" / f"model_mismatch_{corner}_s{seed}{'_r1' if rng else ''}"


def ring_dir(corner: str, seed: int, rng: int = 0) -> Path:
    return BUILD / "run" / f"model_ring_{corner}_s{seed}{'_r1' if rng else ''}"


# MEASUREMENT
def bench_figures(path: Path, names) -> dict:
    """Figures that a bench printed as `name = value` lines."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RecordsError(f"{path}: no bench log") from None
    out = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise RecordsError(f"{path}: {len(found)} lines of {name}, not one")
        try:
            out[name] = float(found[0])
        except ValueError:
            raise RecordsError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(out[name]):
            raise RecordsError(f"{path}: {name} is not finite")
    return out


def read_transfers(path: Path) -> tuple:
    """(freq, {stage: h}) from the mismatch bench's wrdata file (complex columns come as two)."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise RecordsError(f"{path}: no transfer file") from None
    if len(lines) < 3:
        raise RecordsError(f"{path}: empty")
    head = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise RecordsError(f"{path}: garbled ({e})") from None
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise RecordsError(f"{path}: garbled")
    if head[0] != "frequency":
        raise RecordsError(f"{path}: no frequency column")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise RecordsError(f"{path}: frequency does not rise")
    out = {}
    for stage in STAGES:
        idx = [i for i, h in enumerate(head) if h == f"h{stage}"]
        if len(idx) != 2:
            raise RecordsError(f"{path}: no complex column h{stage}")
        out[stage] = data[:, idx[0]] + 1j * data[:, idx[1]]
    return freq, out


def stage_figures(freq, h) -> tuple:
    """(k, f45) of one lossy integrator: gain at the lowest frequency, and where it lags 45 deg."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.shape != h.shape or len(freq) < 3 or not np.all(np.isfinite(h)):
        raise RecordsError("the transfer and its frequencies differ in length or are not finite")
    lag0 = -math.degrees(float(np.angle(h[0])))
    if not -5.0 < lag0 < 20.0:
        raise RecordsError(f"the transfer starts at {lag0:.1f} deg of lag, not near 0 "
                           f"(an inverted stage or a swapped ratio)")
    try:
        f45 = model.f_45(freq, h)
    except model.ParameterError as e:
        raise RecordsError(str(e)) from None
    if freq[0] > f45 / LOW_FREQ_FACTOR:
        raise RecordsError(f"the lowest point, {freq[0]:.3g} Hz, is too near the 45-degree "
                           f"frequency {f45:.3g} Hz to read k")
    return float(abs(h[0])), f45


def differential_steps(h: dict) -> list:
    """Lag (deg) of each differential node behind the one before, stage 1 across the crossover."""
    d = []
    for a, b in measure.DIFF_PAIRS:
        if a not in h or b not in h:
            raise RecordsError(f"no phasor of {a if a not in h else b}")
        d.append(complex(h[a][1]) - complex(h[b][1]))
    if not all(math.isfinite(abs(x)) for x in d):
        raise RecordsError("a phasor is not finite")
    if min(abs(x) for x in d) < 0.2 * max(abs(x) for x in d):
        raise RecordsError("a differential node has no fundamental")
    lead = d[1:] + [-d[0]]
    return [math.degrees(np.angle(x) - np.angle(y)) % 360.0 for x, y in zip(d, lead)]


def differential_quad_err(h: dict) -> float:
    """Largest quadrature error (deg) of the differential nodes, from the outputs' phasors."""
    steps = differential_steps(h)
    return max(abs((steps[0] + steps[1]) % 360.0 - 90.0), abs((steps[1] + steps[2]) % 360.0 - 90.0))


def ring_quad_errors(path: Path, rng: int = 0) -> tuple:
    """(f, single-ended quad error, differential quad error, differential steps) of a ring record;
    the sustained span scales with the period, four times as long at rng = 1."""
    try:
        rec = read_record(path)
        f = measure.check_sustained(rec, span=measure.SUSTAIN_SPAN * nominal.RANGE_SCALE[rng]).freq.f
        h = measure.harmonics(rec, measure.PHASES, f)
        return f, measure.phases_from(h).quad_err_deg, differential_quad_err(h), differential_steps(h)
    except (RecordError, measure.MeasureError) as e:
        raise RecordsError(str(e)) from None


def relative_spread(samples) -> tuple:
    """(sigma, means) of samples[seed, stage], each stage about its own mean, pooled and relative."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 2 or x.shape[0] < 3 or not np.all(np.isfinite(x)) or np.any(x <= 0):
        raise RecordsError("the spread needs at least three finite positive samples a stage")
    means = x.mean(axis=0)
    dev = x / means - 1.0
    sigma = math.sqrt(float(np.sum(dev ** 2)) / (x.size - x.shape[1]))
    return sigma, means


def mean_3sigma(values) -> float:
    """Mean plus three sample standard deviations."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) < 3 or not np.all(np.isfinite(v)):
        raise RecordsError("mean + 3 sigma needs at least three finite values")
    return float(v.mean() + 3 * v.std(ddof=1))


def largest_drift(temps, f, t_ref: float = T_REF) -> tuple:
    """(temp, drift) of the largest |f/f(t_ref) - 1|, signed."""
    temps = np.asarray(temps, dtype=float)
    f = np.asarray(f, dtype=float)
    if temps.shape != f.shape or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise RecordsError("drift needs one finite positive frequency a temperature")
    at_ref = np.nonzero(np.abs(temps - t_ref) < 1e-9)[0]
    if len(at_ref) != 1:
        raise RecordsError(f"drift needs exactly one point at {t_ref:g} C")
    drift = f / f[at_ref[0]] - 1.0
    i = int(np.argmax(np.abs(drift)))
    return float(temps[i]), float(drift[i])


def nearest_code(codes, f, target: float = nominal.F_TARGET) -> int:
    """The code whose frequency is nearest the target."""
    codes = list(codes)
    f = np.asarray(f, dtype=float)
    if len(codes) != len(f) or not len(codes) or not np.all(np.isfinite(f)):
        raise RecordsError("one finite frequency a code is needed")
    return int(codes[int(np.argmin(np.abs(f - target)))])


# THE RECORDS AT ONE CORNER
def corner_records(corner: str) -> dict:
    out = {"corner": corner, "failures": []}

    def failed(what, e):
        out["failures"].append(f"{corner}: {what}: {type(e).__name__}: {e}")

    try:
        p = model.load(params_path(corner))
    except model.ParameterError as e:
        failed("parameters", e)
        return out
    if p.corner != corner:
        failed("parameters", RecordsError(f"the file is for {p.corner}"))
        return out
    out["params"] = {"temp": p.temp, "vdd": p.vdd, "k": p.k, "r_kohm": 0.5e-3 / p.g_load,
                     "c_zero_pf": 2e12 * p.c_zero, "c_unit_ff": 2e15 * p.c_unit}
    try:
        out["bench"] = bench_figures(params_path(corner).with_name("command.log"),
                                     ("f_model_mhz", "f_ring_mhz", "f_err_pct"))
    except RecordsError as e:
        failed("the model bench's figures", e)

    # FREQUENCY AGAINST CODE, GT = 11
    f_code = []
    for code in CODES:
        try:
            f_code.append(model.steady(p, code).f)
        except model.ModelError as e:
            f_code.append(None)
            failed(f"f at code {code}", e)
    out["f_code"] = {"codes": list(CODES), "f": f_code}

    # TRIM CODE AT THE SIGN-OFF TRIM'S GAIN CODE, 27 C
    # The code is stepped from the linear estimate until 1 MHz is bracketed, as f falls with code.
    gt_trim = TRIM_GT[corner]
    k_trim = p.k * nominal.K_RATIO[gt_trim]
    p_ref = p.at_temperature(T_REF)
    try:
        guess = (1 + model.table_shift(p, k_trim)) * np.array([p_ref.f_linear(c) for c in range(64)])
        code = nearest_code(range(64), guess)
        oscs = {code: model.steady(p_ref, code, k_trim)}
        step = 1 if oscs[code].f > nominal.F_TARGET else -1
        while 0 <= code + step <= 63 and (oscs[code].f - nominal.F_TARGET) * step > 0:
            code += step
            oscs[code] = model.steady(p_ref, code, k_trim)
        code = nearest_code(list(oscs), [o.f for o in oscs.values()])
        if abs(oscs[code].f / nominal.F_TARGET - 1) > 0.01:
            raise RecordsError(f"1 MHz is out of the code range ({oscs[code].f / 1e6:.4f} MHz "
                               f"at code {code})")
    except (model.ModelError, model.ParameterError, RecordsError) as e:
        failed("trim code", e)
        return out
    out["trim"] = {"code": code, "gt": gt_trim, "k": k_trim, "f": oscs[code].f}

    # DRIFT AGAINST TEMPERATURE
    f_temp = []
    for temp in TEMPS:
        try:
            f_temp.append(oscs[code].f if temp == T_REF
                          else model.steady(p.at_temperature(temp), code, k_trim).f)
        except model.ModelError as e:
            f_temp.append(None)
            failed(f"drift at {temp:g} C", e)
    out["drift"] = {"temps": list(TEMPS), "f": f_temp}

    # THD AND AMPLITUDE AGAINST GAIN CODE, AT THE CORNER
    gain = []
    osc = None
    for gt in sorted(nominal.K_RATIO):
        k = p.k * nominal.K_RATIO[gt]
        try:
            o = model.steady(p, code, k)
            gain.append({"gt": gt, "k": k, "f": o.f, "amp_pp": o.amp_pp, "thd_pct": o.thd_pct})
            osc = o if gt == gt_trim else osc
        except model.ModelError as e:
            gain.append({"gt": gt, "k": k})
            failed(f"gain code {gt:02b}", e)
    out["gain"] = gain
    if osc is None:
        return out

    # PHASE NOISE ESTIMATE
    try:
        out["noise"] = {"code": code, "gt": gt_trim, "amp_pp": osc.amp_pp,
                        "dbc_hz": [model.phase_noise_dbc(p, osc, code, x) for x in OFFSETS]}
    except model.ParameterError as e:
        failed("phase noise", e)
    return out


def run_records() -> dict:
    with ProcessPoolExecutor(WORKERS) as pool:
        corners = list(pool.map(corner_records, CORNERS))
    return {"corners": corners, "failures": [f for c in corners for f in c["failures"]]}


# PHASE ERROR FROM MISMATCH
def ring_draw(args) -> tuple:
    p, stages = args
    try:
        osc = model.steady(p, nominal.FT_DEFAULT, stages=stages)
        return osc.quad_err_deg, osc.step_err_deg
    except model.ModelError as e:
        return str(e), None


def draw_stages(sigma_k: float, sigma_tau: float, n: int = DRAWS, seed: int = DRAW_SEED) -> list:
    """n rings of four stages, tau and k each scaled by an independent Gaussian draw."""
    z = np.random.default_rng(seed).standard_normal((n, 4, 2))
    return [tuple(model.Stage(c_scale=1 + sigma_tau * z[i, s, 0], gm_scale=1 + sigma_k * z[i, s, 1])
                  for s in range(4)) for i in range(n)]


def corner_mismatch(corner: str, pool, rng: int = 0) -> dict:
    out = {"corner": corner, "failures": [], "seeds_read": 0}

    # TRANSISTOR RING, SINGLE-ENDED AND DIFFERENTIAL
    rings = {}
    for seed in RING_SEEDS:
        try:
            rings[seed] = ring_quad_errors(ring_dir(corner, seed, rng) / "ring.txt", rng)
        except RecordsError as e:
            out["failures"].append(f"{corner}: ring, seed {seed}: {e}")
    out["ring"] = {str(seed): list(v) for seed, v in rings.items()}

    # STAGE SPREAD
    k, f45 = [], []
    for seed in SEEDS:
        try:
            freq, h = read_transfers(mismatch_dir(corner, seed, rng) / "model_mismatch.txt")
            figs = [stage_figures(freq, h[s]) for s in STAGES]
        except RecordsError as e:
            out["failures"].append(f"{corner}: stages, seed {seed}: {e}")
            continue
        k.append([x[0] for x in figs])
        f45.append([x[1] for x in figs])
    out["seeds_read"] = len(k)
    try:
        sigma_k, k_means = relative_spread(k)
        sigma_tau, tau_means = relative_spread(1.0 / np.asarray(f45))
    except RecordsError as e:
        out["failures"].append(f"{corner}: spread: {e}")
        return out
    out.update(sigma_k=sigma_k, sigma_tau=sigma_tau, k_means=list(k_means),
               f45_means=list(1.0 / tau_means),
               corr=float(np.corrcoef(np.ravel(k), 1.0 / np.ravel(f45))[0, 1]))

    # THE MODEL WITH DRAWN STAGES
    try:
        p = model.load(params_path(corner, rng))
    except model.ParameterError as e:
        out["failures"].append(f"{corner}: parameters: {e}")
        return out
    results = list(pool.map(ring_draw, [(p, s) for s in draw_stages(sigma_k, sigma_tau)],
                            chunksize=10))
    quad = [q for q, s in results if s is not None]
    step = [s for q, s in results if s is not None]
    out["failures"] += [f"{corner}: model draw: {q}" for q, s in results if s is None]
    out["draws"] = len(quad)
    try:
        out["quad_3sigma"] = mean_3sigma(quad)
        out["step_3sigma"] = mean_3sigma(step)
        out["quad_mean"] = float(np.mean(quad))
        out["quad_max"] = float(np.max(quad))
    except RecordsError as e:
        out["failures"].append(f"{corner}: model statistics: {e}")
    return out


def run_mismatch(rng: int = 0, view: str = "extracted") -> dict:
    with ProcessPoolExecutor(WORKERS) as pool:
        corners = [corner_mismatch(c, pool, rng) for c in MISMATCH_CORNERS]
    return {"corners": corners, "rng": rng, "view": view,
            "failures": [f for c in corners for f in c["failures"]]}


def low_range_model() -> dict:
    """The model bench at 250 kHz (`make model-low-range`): model against transistor ring."""
    out = {"corners": [], "failures": []}
    for corner in LOW_RANGE_CORNERS:
        try:
            figs = bench_figures(params_path(corner, 1).with_name("command.log"),
                                 ("f_model_mhz", "f_ring_mhz", "f_err_pct", "k_stage"))
        except RecordsError as e:
            out["failures"].append(f"{corner}: model at 250 kHz: {e}")
            continue
        out["corners"].append({"corner": corner, **figs})
    return out


# DOCUMENT
def number(x, fmt: str, missing: str = "failed") -> str:
    return missing if x is None else format(x, fmt)


def records_section(rec: dict | None) -> list:
    if rec is None:
        return ["## The records", "", "Not run (`make model-records`).", ""]
    ok = [c for c in rec["corners"] if "params" in c]
    lines = ["## Parameters and agreement at default codes", "",
             "The parameters come from the `model` bench at each corner (`make model-corners`), "
             "whose stage runs take the drawn core as extracted. The bench also runs the "
             "transistor ring at default codes (ft = 26, gt = 11), so its frequency stands beside "
             "the model's here. C and R are per output.", "",
             "| corner | temp (C) | vdd (V) | k, gt = 11 | R (kOhm) | C0 (pF) | Cu (fF) | f, model (MHz) | f, transistors, extracted core (MHz) | error (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for c in ok:
        q, b = c["params"], c.get("bench", {})
        lines.append(f"| {c['corner']} | {q['temp']:g} | {q['vdd']:g} | {q['k']:.4f} | "
                     f"{q['r_kohm']:.2f} | {q['c_zero_pf']:.4f} | {q['c_unit_ff']:.2f} | "
                     f"{number(b.get('f_model_mhz'), '.4f', 'not read')} | "
                     f"{number(b.get('f_ring_mhz'), '.4f', 'not read')} | "
                     f"{number(b.get('f_err_pct'), '.3f', 'not read')} |")
    lines += ["", "## Frequency against trim code", "",
              "Model at gt = 11, in MHz. The last column is the ring bench at tt on the extracted "
              "core, where it was run.", "",
              "| code | " + " | ".join(c["corner"] for c in ok) + " | tt, transistors, extracted core |",
              "|---" * (len(ok) + 2) + "|"]
    for i, code in enumerate(CODES):
        ring = TRANSISTOR_F_CODE_TT.get(code)
        lines.append(f"| {code} | " + " | ".join(
            number(None if c["f_code"]["f"][i] is None else c["f_code"]["f"][i] / 1e6, ".4f")
            for c in ok) + f" | {number(ring and ring / 1e6, '.4f', '')} |")
    lines += ["", "![frequency against trim code](img/f_code.png)", ""]

    trimmed = [c for c in ok if "trim" in c]
    lines += ["## Drift against temperature", "",
              "Each corner is trimmed in the model at 27 C to the code nearest 1 MHz at the gain "
              "code the sign-off trim chose there (00 at tt, slow and ss_bcs, 01 at fast and "
              "ff_wcs), and the drift is read "
              "against that frequency. The model moves R by both resistors' TC1 and holds k and "
              "C, so supply and the devices' own temperature terms are not in this record. The "
              "sign-off trim's code (transistors, extracted core) stands beside the model's.", "",
              "| corner | code, model | code, transistors | f at 27 C (MHz) | largest drift (%) | at (C) |",
              "|---|---|---|---|---|---|"]
    for c in trimmed:
        d = c["drift"]
        f27 = d["f"][TEMPS.index(T_REF)]
        try:
            t_worst, worst = largest_drift(d["temps"], d["f"])
            cells = f"{100 * worst:+.3f} | {t_worst:g}"
        except RecordsError:
            cells = "failed | failed"
        lines.append(f"| {c['corner']} | {c['trim']['code']} | "
                     f"{TRANSISTOR_TRIM_CODE.get(c['corner'], '')} | "
                     f"{number(f27 and f27 / 1e6, '.4f')} | {cells} |")
    lines += ["", "| temp (C) | " + " | ".join(c["corner"] for c in trimmed) + " |",
              "|---" * (len(trimmed) + 1) + "|"]
    for i, temp in enumerate(TEMPS):
        row = []
        for c in trimmed:
            f, f27 = c["drift"]["f"][i], c["drift"]["f"][TEMPS.index(T_REF)]
            row.append(number(None if f is None or f27 is None else 100 * (f / f27 - 1), "+.3f"))
        lines.append(f"| {temp:g} | " + " | ".join(row) + " |")
    worst = [abs(largest_drift(c["drift"]["temps"], c["drift"]["f"])[1]) for c in trimmed
             if None not in c["drift"]["f"]]
    lines += ["", "Drift in %, model.", ""]
    if worst:
        lines += [f"The model's largest drift is {100 * max(worst):.3f}%, against "
                  f"{TRANSISTOR_DRIFT_PCT}% from the sign-off drift row (transistors, extracted "
                  f"core, temperature and supply together). This record holds the loss "
                  f"resistor's tempco alone. Its two parts cancel at tt but not at the resistor "
                  f"corners, and corners that share a resistor corner give the same curve. The "
                  f"rest of the transistors' drift comes from terms that the model does not "
                  f"have, so this record does not stand for the drift row.", ""]
    apart = [(abs(c["trim"]["code"] - TRANSISTOR_TRIM_CODE[c["corner"]]), c) for c in trimmed
             if c["corner"] in TRANSISTOR_TRIM_CODE]
    if apart and max(a for a, _ in apart) > 1:
        codes, c = max(apart, key=lambda x: x[0])
        q = c["params"]
        lines += [f"The model's trim code is {codes} codes from the transistors' at {c['corner']}. "
                  f"The model carries that part from {q['temp']:g} C, {q['vdd']:g} V to 27 C by "
                  f"the resistor tempco alone and has no supply term, so it misses the same "
                  f"terms there.", ""]
    lines += ["![drift against temperature](img/drift_temp.png)", ""]

    lines += ["## THD and amplitude against the gain code", "",
              "Model at each corner's trim code, at the corner's own temperature. The four k are "
              "the corner's k at gt = 11 times the steps of the gain code at tt (schematic). THD "
              "and amplitude are those of the differential node 1, so even harmonics are not "
              "in it. The specification's THD row is read per output (after trim, worst "
              f"{TRANSISTOR_THD_PCT[0]}%, {TRANSISTOR_THD_PCT[1]}% at tt, sign-off trim bench, "
              "transistors, extracted core).", "",
              "| corner | code | gt | k | f (MHz) | amplitude (mVpp) | THD (%) |",
              "|---|---|---|---|---|---|---|"]
    for c in trimmed:
        for g in c["gain"]:
            lines.append(f"| {c['corner']} | {c['trim']['code']} | {g['gt']:02b} | {g['k']:.4f} | "
                         f"{number(g.get('f') and g['f'] / 1e6, '.4f')} | "
                         f"{number(g.get('amp_pp') and g['amp_pp'] * 1e3, '.1f')} | "
                         f"{number(g.get('thd_pct'), '.3f')} |")
    lines += ["", "![THD against gain code](img/thd_gain.png)", ""]

    lines += ["## Phase noise (estimate)", "",
              "An estimate, from .noise of one stage: the stage's output noise current at the "
              "oscillation frequency, white, on four alike and uncorrelated nodes with the ring's "
              "impulse sensitivity (Gamma_rms^2 = 1/4 a node). Flicker noise and the bias's own "
              "noise are not in "
              "it. Model at each corner's trim codes, at the corner's own temperature.", "",
              "| corner | code | amplitude (mVpp) | " +
              " | ".join(f"L at {x / 1e3:g} kHz (dBc/Hz)" for x in OFFSETS) + " |",
              "|---|---|---|" + "---|" * len(OFFSETS)]
    for c in trimmed:
        if "noise" in c:
            n = c["noise"]
            lines.append(f"| {c['corner']} | {n['code']} | {1e3 * n['amp_pp']:.1f} | " +
                         " | ".join(f"{x:.1f}" for x in n["dbc_hz"]) + " |")
    lines.append("")
    return lines


def ring_statistics(c: dict, column: int) -> tuple:
    """(no mismatch, mean + 3 sigma of the seeds, largest of the seeds) of a ring figure."""
    ring = c.get("ring", {})
    nominal_run = ring.get("0")
    seeds = [v[column] for key, v in ring.items() if key != "0"]
    try:
        spread = mean_3sigma(seeds)
    except RecordsError:
        spread = None
    return (nominal_run and nominal_run[column], spread, max(seeds) if seeds else None)


def mismatch_section(mis: dict | None, rng: int = 0) -> list:
    target = "`make model-mismatch RNG=1`" if rng else "`make model-mismatch`"
    lines = ["## Phase error against mismatch" + (" at 250 kHz (rng = 1)" if rng else ""), ""]
    if mis is None:
        return lines + [f"Not run ({target}).", ""]
    view = "extracted core" if mis.get("view", "extracted") == "extracted" else "schematic"
    lines += [f"benches/model_mismatch.sp holds node 1 and reads the transfers of stages 2, 3 and 4 "
              f"at default codes, {view}, on 30 fixed-seed mismatch samples at each corner "
              f"({target}). Each stage gives k (its gain at 1 kHz) and tau (from its "
              "45-degree frequency). The spread is taken about each stage's own mean and pooled.",
              "",
              "| corner | seeds read | sigma of k (%) | sigma of tau (%) | correlation | k, stages 2, 3, 4 | f45, stages 2, 3, 4 (MHz) |",
              "|---|---|---|---|---|---|---|"]
    for c in mis["corners"]:
        if "sigma_k" not in c:
            lines.append(f"| {c['corner']} | {c['seeds_read']} | failed | failed | | | |")
            continue
        lines.append(f"| {c['corner']} | {c['seeds_read']} | {100 * c['sigma_k']:.3f} | "
                     f"{100 * c['sigma_tau']:.3f} | {c['corr']:+.2f} | "
                     + ", ".join(f"{x:.4f}" for x in c["k_means"]) + " | "
                     + ", ".join(f"{x / 1e6:.4f}" for x in c["f45_means"]) + " |")
    lines += ["", f"The model then runs the ring at default codes with all four stages scaled by "
              f"independent Gaussian draws of those sigmas ({DRAWS} draws, numpy seed "
              f"{DRAW_SEED}). Its phases are those of the differential nodes. Beside it stands the "
              f"sign-off phase_error figure (ring bench, 30 fixed-seed samples, transistors, "
              f"extracted core, 1 MHz only), which is taken on the single-ended outputs. Both are "
              f"the mean plus 3 sigma.", "",
              "| corner | draws | quad error, model (deg) | step error, model (deg) | largest quad error, model (deg) | quad error, transistors, extracted core (deg) |",
              "|---|---|---|---|---|---|"]
    for c in mis["corners"]:
        lines.append(f"| {c['corner']} | {c.get('draws', 0)} | "
                     f"{number(c.get('quad_3sigma'), '.3f')} | {number(c.get('step_3sigma'), '.3f')} | "
                     f"{number(c.get('quad_max'), '.3f')} | "
                     + ("- |" if rng else f"{TRANSISTOR_QUAD_3SIGMA[c['corner']]:.3f} |"))
    seeds = RING_SEEDS[1:]
    lines += ["", f"To see where the two part, the ring bench ran at default codes on the {view} "
              f"without mismatch and on seeds {seeds[0]} to {seeds[-1]} at each corner "
              f"(transistors, {view}), and both quadrature errors were read from the same "
              f"records.", "",
              "| corner | no mismatch, single-ended (deg) | no mismatch, differential (deg) | "
              f"seeds {seeds[0]}..{seeds[-1]}, single-ended, mean + 3 sigma (deg) | "
              "differential, mean + 3 sigma (deg) | differential, largest (deg) |",
              "|---|---|---|---|---|---|"]
    for c in mis["corners"]:
        se, diff = ring_statistics(c, 1), ring_statistics(c, 2)
        lines.append(f"| {c['corner']} | {number(se[0], '.3f')} | {number(diff[0], '.3f')} | "
                     f"{number(se[1], '.3f')} | {number(diff[1], '.3f')} | "
                     f"{number(diff[2], '.3f')} |")
    lines += ["", "The model has no single-ended outputs, so it cannot hold the error that "
              "the extracted core shows on every output even without mismatch. Its figure is to "
              "be read against the differential column. It draws only k and tau of each stage, "
              "from small-signal transfers, so offsets and other large-signal terms of the "
              "mismatch are not in it. Stage 1 carries the kick and is not read by this bench, "
              "so its spread is taken as that of the other three.", ""]
    for c in mis["corners"]:
        seeds = {key: v for key, v in c.get("ring", {}).items() if key != "0"}
        diff = ring_statistics(c, 2)[1]
        if not seeds or diff is None or c.get("quad_3sigma") is None:
            continue
        worst = max(seeds, key=lambda key: seeds[key][2])
        steps = ", ".join(f"{x:.2f}" for x in seeds[worst][3])
        lines.append(f"- {c['corner']}: the model gives {c['quad_3sigma']:.3f} deg against "
                     f"{diff:.3f} deg differential on the transistors. The largest, "
                     f"{seeds[worst][2]:.3f} deg on seed {worst}, has stage steps of {steps} deg "
                     f"(stages 2, 3, 4 and 1).")
    lines.append("")
    return lines


def low_range_section(low: dict | None) -> list:
    lines = ["## The model at 250 kHz (rng = 1)", ""]
    if low is None:
        return lines + ["Not run (`make model-low-range`).", ""]
    lines += ["The `model` bench at rng = 1 (`make model-low-range`) takes the parameters from "
              "the block runs at 250 kHz and runs the transistor ring at default codes beside the "
              "model.", "",
              "| corner | k of the stage | model (MHz) | transistors (MHz) | difference (%) |",
              "|---|---|---|---|---|"]
    for c in low["corners"]:
        lines.append(f"| {c['corner']} | {c['k_stage']:.4f} | {c['f_model_mhz']:.6f} | "
                     f"{c['f_ring_mhz']:.6f} | {c['f_err_pct']:.3f} |")
    return lines + [""]


def write_doc(rec: dict | None, mis: dict | None) -> None:
    failures = [f for part in (rec, mis) for f in (part or {}).get("failures", [])]
    lines = ["Generated by `make model-records` and `make model-mismatch` "
             "(benches/model_records.py). Edits here are lost on the next run.", "",
             "# pennon-ring: the model's long records", "",
             "These records are too long for CI, so they come from the ring's model "
             "(pennon/model.py) with the parameters that the `model` bench made at each corner. "
             "Every figure is the model's at that corner unless its column says transistors.", ""]
    lines += records_section(rec)
    lines += mismatch_section(mis)
    lines += ["## Failures", ""]
    lines += [f"- {f}" for f in failures] if failures else ["None in the last runs."]
    DOC.write_text("\n".join(lines) + "\n")


def write_low_doc(low: dict | None, mis: dict | None) -> None:
    failures = [f for part in (low, mis) for f in (part or {}).get("failures", [])]
    lines = ["Generated by `make model-low-range` and `make model-mismatch RNG=1` "
             "(benches/model_records.py). Edits here "
             "are lost on the next run.", "",
             "# pennon-ring: the model at 250 kHz", "",
             "The 250 kHz range (rng = 1) has its own parameters from the `model` bench at rng = 1 "
             "at tt, slow and fast. Every figure is the model's unless its column says "
             "transistors.", ""]
    lines += low_range_section(low)
    lines += mismatch_section(mis, rng=1)
    lines += ["## Failures", ""]
    lines += [f"- {f}" for f in failures] if failures else ["None in the last runs."]
    DOC_LOW.write_text("\n".join(lines) + "\n")


def load_json(path: Path):
    return json.loads(path.read_text()) if path.exists() else None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("records", "mismatch", "low-range", "doc"))
    ap.add_argument("--rng", type=int, choices=(0, 1), default=0, help="range of the mismatch runs")
    ap.add_argument("--view", choices=("extracted", "schematic"), default="extracted",
                    help="the view the mismatch runs simulated")
    a = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    if a.what == "records":
        rec = run_records()
        (OUT / "records.json").write_text(json.dumps(rec, indent=1) + "\n")
        IMG.mkdir(parents=True, exist_ok=True)
        plot.plot_f_code(rec["corners"], IMG / "f_code.png")
        plot.plot_drift(rec["corners"], IMG / "drift_temp.png")
        plot.plot_thd_gain(rec["corners"], IMG / "thd_gain.png")
    elif a.what == "mismatch":
        mis = run_mismatch(a.rng, a.view)
        name = "mismatch_r1.json" if a.rng else "mismatch.json"
        (OUT / name).write_text(json.dumps(mis, indent=1) + "\n")
    elif a.what == "low-range":
        (OUT / "low_range.json").write_text(json.dumps(low_range_model(), indent=1) + "\n")
    parts = {name: load_json(OUT / f"{name}.json")
             for name in ("records", "mismatch", "mismatch_r1", "low_range")}
    low = a.what == "low-range" or (a.what == "mismatch" and a.rng)
    if low:
        write_low_doc(parts["low_range"], parts["mismatch_r1"])
    else:
        write_doc(parts["records"], parts["mismatch"])
    done = parts[{"records": "records", "mismatch": "mismatch_r1" if a.rng else "mismatch",
                  "low-range": "low_range"}[a.what]] if a.what != "doc" else None
    failures = (done or {}).get("failures", [])
    for f in failures:
        print(f"model-records: {f}")
    print(f"wrote {(DOC_LOW if low else DOC).relative_to(ROOT)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
