"""PNG plots of a ring record: the eight phases over the last cycles, and the start-up envelope.

usage: python -m pennon.plot RECORD PNG [--title TEXT]
The record is a ring bench's wrdata file (with its ring.meta sidecar beside it).
"""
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
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7.0, 6.0))
    for p in PHASES:
        a1.plot((rec.t[m] - rec.t[m][0]) * 1e6, rec[p][m], lw=1.0, label=p)
    a1.set_xlabel("time (us), last cycles")
    a1.set_ylabel("V")
    a1.set_title(title or f"eight phases, f = {f / 1e6:.4f} MHz")
    a1.legend(ncol=4, fontsize=7, loc="upper right")
    a1.grid(alpha=0.3)
    for p in DIFF_PAIRS:
        a2.plot(rec.t * 1e6, differential(rec, p), lw=0.6, label=f"{p[0]} - {p[1]}")
    a2.set_xlabel("time (us), en rises at 1 us")
    a2.set_ylabel("differential (V)")
    a2.set_title("start-up: the four differential pairs")
    a2.legend(ncol=2, fontsize=7, loc="lower right")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("record")
    ap.add_argument("png")
    ap.add_argument("--title", default="")
    a = ap.parse_args(argv)
    plot_ring(read_record(a.record), a.png, a.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
