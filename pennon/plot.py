"""PNG plots for the datasheet."""
from __future__ import annotations

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import DIFF_PAIRS, check_sustained, differential  # noqa: E402
from .record import PHASES, read_record  # noqa: E402
from .measure import envelope, startup_time  # noqa: E402


def plot_ring(rec, png: str, title: str = "", n_cycles: int = 3) -> None:
    s = check_sustained(rec)
    f = s.freq.f
    t1 = rec.t_end
    m = rec.t >= t1 - n_cycles / f
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.5, 5.5))
    for p in PHASES:
        a1.plot((rec.t[m] - rec.t[m][0]) * 1e6, rec[p][m], lw=1.0, label=p)
    a1.set_xlabel("time (us), last cycles")
    a1.set_ylabel("V")
    a1.set_title(title or f"eight phases, f = {f / 1e6:.4f} MHz")
    a1.legend(ncol=4, fontsize=7, loc="upper right")
    a1.grid(alpha=0.3)
    step = max(1, len(rec.t) // 2500)  # a light PNG: about 2500 points a trace
    for p in DIFF_PAIRS:
        a2.plot(rec.t[::step] * 1e6, differential(rec, p)[::step], lw=0.6, label=f"{p[0]} - {p[1]}")
    a2.set_xlabel("time (us), en rises at 1 us")
    a2.set_ylabel("differential (V)")
    a2.set_title("start-up: the four differential pairs")
    a2.legend(ncol=2, fontsize=7, loc="lower right")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=72)
    plt.close(fig)


def plot_stage_dc(txt: str, png: str) -> None:
    d = np.loadtxt(txt)
    vin, vo, g = d[:, 0], d[:, 1], d[:, 3]
    fig, a1 = plt.subplots(figsize=(6.0, 3.6))
    a1.plot(vin, vo, lw=1.2, label="vout (differential)")
    a1.set_xlabel("differential input (V)")
    a1.set_ylabel("differential output (V)")
    a1.grid(alpha=0.3)
    a2 = a1.twinx()
    a2.plot(vin, g, lw=1.0, ls="--", color="tab:red", label="d vout / d vin")
    a2.set_ylabel("incremental gain")
    a1.set_title("one stage, DC transfer at tt, gt = 11 (benches/stage_dc.sp)")
    fig.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


# DATASHEET CURVES
# Corners that share a resistor corner can fall on one curve: markers and dashes keep both seen.
CORNER_STYLE = {"tt": dict(color="k", marker="o"),
                "slow": dict(color="tab:blue", marker="s"),
                "fast": dict(color="tab:red", marker="^"),
                "ss_bcs": dict(color="tab:green", marker="v", ls="--", mfc="none"),
                "ff_wcs": dict(color="tab:orange", marker="D", ls="--", mfc="none")}
CURVE_SIZE = (8.0, 5.0)  # in, at 100 dpi
MODEL_SOURCE = "model, parameters from block runs at each corner"


def _curve_figure():
    fig, ax = plt.subplots(figsize=CURVE_SIZE)
    ax.grid(alpha=0.3)
    return fig, ax


def _save_curve(fig, ax, png) -> None:
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def _points(xs, ys):
    kept = [(x, y) for x, y in zip(xs, ys) if y is not None]
    return [x for x, _ in kept], [y for _, y in kept]


def plot_f_code(corners, png) -> None:
    """Frequency against trim code, one line a corner (records of benches/model_records.py)."""
    fig, ax = _curve_figure()
    for c in corners:
        if "f_code" not in c:
            continue
        x, f = _points(c["f_code"]["codes"], c["f_code"]["f"])
        ax.plot(x, np.array(f) / 1e6, ms=4, lw=1.2, label=c["corner"],
                **CORNER_STYLE.get(c["corner"], {}))
    ax.axhline(1.0, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("frequency code ft")
    ax.set_ylabel("f (MHz)")
    ax.set_title(f"frequency against trim code, gt = 11 ({MODEL_SOURCE})", fontsize=10)
    _save_curve(fig, ax, png)


def plot_drift(corners, png, t_ref: float = 27.0) -> None:
    """Drift from the 27 C frequency against temperature, each corner at its own trim code."""
    fig, ax = _curve_figure()
    for c in corners:
        if "drift" not in c:
            continue
        temps, f = c["drift"]["temps"], c["drift"]["f"]
        f_ref = f[temps.index(t_ref)]
        if f_ref is None:
            continue
        x, y = _points(temps, f)
        ax.plot(x, 100 * (np.array(y) / f_ref - 1), ms=5, lw=1.2,
                label=f"{c['corner']}, code {c['trim']['code']}", **CORNER_STYLE.get(c["corner"], {}))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f / f(27 C) - 1 (%)")
    ax.set_title(f"drift after trim to 1 MHz at 27 C, gt = 01 ({MODEL_SOURCE})", fontsize=10)
    _save_curve(fig, ax, png)


def plot_thd_gain(corners, png) -> None:
    """Differential THD against the gain code, each corner at its own trim code."""
    fig, ax = _curve_figure()
    for c in corners:
        if "gain" not in c:
            continue
        x, y = _points([g["gt"] for g in c["gain"]], [g.get("thd_pct") for g in c["gain"]])
        ax.plot(x, y, ms=5, lw=1.2, label=f"{c['corner']}, code {c['trim']['code']}",
                **CORNER_STYLE.get(c["corner"], {}))
    ax.set_xticks(range(4), [f"{g:02b}" for g in range(4)])
    ax.set_xlabel("gain code gt")
    ax.set_ylabel("THD, differential (%)")
    ax.set_title(f"THD against gain code ({MODEL_SOURCE})", fontsize=10)
    _save_curve(fig, ax, png)


def plot_startup(rec, png, t_en: float, level: float = 0.200, t_stop: float = 15e-6,
                 source: str = "transistors, extracted core") -> None:
    """Differential envelopes from before enable, with the start-up level and time marked."""
    f = check_sustained(rec).freq.f
    t_start = startup_time(rec, f, t_en, level)
    fig, ax = _curve_figure()
    for p in DIFF_PAIRS:
        t, pp = envelope(rec, p, f)
        shown = t <= t_stop
        ax.plot(t[shown] * 1e6, pp[shown] * 1e3, lw=1.0, label=f"{p[0]} - {p[1]}")
    ax.axhline(level * 1e3, color="grey", lw=0.8, ls="--", label=f"{level * 1e3:.0f} mVpp")
    ax.axvline(t_en * 1e6, color="k", lw=0.8, ls=":", label="en rises")
    ax.axvline((t_en + t_start) * 1e6, color="tab:red", lw=0.8, ls="-.",
               label=f"{level * 1e3:.0f} mVpp reached, {t_start * 1e6:.2f} us after en")
    ax.set_xlim(0, t_stop * 1e6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("differential envelope (mVpp)")
    ax.set_title(f"start-up at tt, default codes ({source})", fontsize=10)
    _save_curve(fig, ax, png)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("kind", choices=("ring", "stage-dc"))
    ap.add_argument("data")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    if a.kind == "ring":
        plot_ring(read_record(a.data), a.png, a.title)
    else:
        plot_stage_dc(a.data, a.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
