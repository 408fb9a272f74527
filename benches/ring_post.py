"""Post script of the ring bench, which prints the ring figures once the ring is sustained."""
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon import nominal  # noqa: E402
from pennon.measure import (DIFF_PAIRS, SUSTAIN_MIN_PP, MeasureError, NotSustained,  # noqa: E402
                            differential, ring_figures)
from pennon.record import RecordError, check_meta, read_record  # noqa: E402

T_EN = 1e-6  # s, en rises at 1 us in the ring deck


def main(argv) -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else run_dir / "ring.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", nominal.TRIM_VDD))
    temp = float(os.environ.get("SIGNOFF_TEMP", nominal.TRIM_TEMP))
    rng = int(float(os.environ.get("SIGNOFF_RNG", 0)))

    # RECORD AT DEFAULT CODES
    try:
        rec = read_record(path)
        check_meta(rec, nominal.FT_DEFAULT, nominal.GT_DEFAULT, temp, vdd, rng=rng)
    except RecordError as e:
        print(f"ring_post: record refused: {e}")
        return 2

    # RING FIGURES
    # idis_na is not printed here, because the deck measures it in its own en-low run.
    status = 0
    try:
        figures = ring_figures(rec, T_EN, vdd, scale=nominal.RANGE_SCALE[rng])
        for line in figures.lines():
            print(line)
    except NotSustained as e:
        print(f"ring_post: no ring figure, the ring is not sustained: {e}")
        status = 1
        # A ring that never reaches the start-up level has a start-up time longer than the
        # record, so that bound is printed and the startup row fails rather than goes unread.
        after = rec.t >= T_EN
        peak = min(float(np.ptp(differential(rec, pair)[after])) for pair in DIFF_PAIRS)
        if peak < SUSTAIN_MIN_PP:
            print(f"ring_post: the smallest pair reaches only {peak * 1e3:.1f} mVpp, so the "
                  f"start-up time is printed as the record's length after enable, a lower bound")
            print(f"t_start_us = {(rec.t_end - T_EN) * 1e6:.4f}")
            status = 0
    except (MeasureError, RecordError) as e:
        print(f"ring_post: no ring figure: {e}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
