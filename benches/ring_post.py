"""Post script of the `ring` bench: the ring figures from $SIGNOFF_DIR/ring.txt.

Reads the record and its sidecar (ring.meta), checks the sidecar against the run (temperature
and supply from SIGNOFF_TEMP and SIGNOFF_VDD, the default codes), runs the shared sustained
check first (pennon.measure, design-review R5), then prints, as `name = number`:
f_mhz, phase_step_err_deg, quad_err_deg, t_start_us, power_uw, amp_min_mvpp. (The disabled
current, idis_na, is printed by the deck itself from its second, en-low transient.)
If the ring is not sustained it prints the reason and no ring figure, and exits non-zero: a
figure never passes by being absent.
usage: python3 benches/ring_post.py [RECORD]   (default $SIGNOFF_DIR/ring.txt)
"""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon import nominal  # noqa: E402
from pennon.measure import MeasureError, NotSustained, ring_figures  # noqa: E402
from pennon.record import RecordError, check_meta, read_record  # noqa: E402

T_EN = 1e-6  # s, en rises at 1 us in the ring deck


def main(argv) -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else run_dir / "ring.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", nominal.TRIM_VDD))
    temp = float(os.environ.get("SIGNOFF_TEMP", nominal.TRIM_TEMP))
    try:
        rec = read_record(path)
        check_meta(rec, nominal.FT_DEFAULT, nominal.GT_DEFAULT, temp, vdd)
    except RecordError as e:
        print(f"ring_post: record refused: {e}")
        return 2
    status = 0
    try:
        fig = ring_figures(rec, T_EN, vdd)
        for line in fig.lines():
            print(line)
    except NotSustained as e:
        print(f"ring_post: no ring figure, the ring is not sustained: {e}")
        status = 1
    except (MeasureError, RecordError) as e:
        print(f"ring_post: no ring figure: {e}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
