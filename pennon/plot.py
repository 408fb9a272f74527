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
