"""Post script of the mode-change runs, which judges whether the ring starts or stays still."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon.measure import (DIFF_PAIRS, MeasureError, NotSustained, check_sustained,  # noqa: E402
                            differential, phases, startup_time)
from pennon.record import RecordError, read_record  # noqa: E402

USAGE = """usage: python3 benches/mode_post.py MODE RUN_DIR
  en_ramp    en ramped 0 -> vdd over 10 us from 1 us: the ring must start and be sustained
  reenable   en high at 1 us, low at 26 us, high again 0.5 us later: it must start again
  kick_off   the kick's hold never lets go: no oscillation may appear
  rail       outputs pulled to one rail until 0.9 us (en low), en at 1 us: it must start
  vdd_ramp   en high from t = 0 while vdd ramps over 10 us: it must start
  gt00       gain code 00 at the run's corner: passes when the sustained check refuses and no
             ring figure is printed, or when the ring is sustained and its figures are printed
Prints `name = number` lines and `mode_ok = 1` or `mode_ok = 0`; exits 1 when the mode fails and
2 when the record cannot be read."""

MODES = ("en_ramp", "reenable", "kick_off", "rail", "vdd_ramp", "gt00")
LAST_EDGE = {"en_ramp": 1e-6, "reenable": 26.505e-6, "rail": 1e-6, "vdd_ramp": 0.0,
             "gt00": 1e-6}  # s, last rising edge of en in each deck
HELD_MAX_PP = 0.020  # V differential, a tenth of the sustained level


def main(argv) -> int:
    if len(argv) != 3 or argv[1] not in MODES:
        print(USAGE)
        return 2
    mode, run = argv[1], Path(argv[2])
    try:
        rec = read_record(run / "ring.txt", sidecar=False)
    except RecordError as e:
        print(f"mode_post: record refused: {e}")
        return 2

    if mode == "kick_off":
        late = rec.t >= rec.t_end - 10e-6
        pp = max(float(np.ptp(differential(rec, pair)[late])) for pair in DIFF_PAIRS)
        print(f"held_pp_mv = {pp * 1e3:.3f}")
        ok = pp < HELD_MAX_PP
    else:
        try:
            sustained = check_sustained(rec)
            f = sustained.freq.f
            ph = phases(rec, f)
            print(f"f_mhz = {f / 1e6:.6f}")
            print(f"amp_min_mvpp = {sustained.amp_min_pp * 1e3:.2f}")
            print(f"phase_step_err_deg = {ph.phase_step_err_deg:.4f}")
            print(f"t_start_us = {startup_time(rec, f, LAST_EDGE[mode]) * 1e6:.4f}")
            ok = True
        except (NotSustained, MeasureError) as e:
            print(f"mode_post: {e}")
            # The ring need not oscillate at gt = 00, and then a refusal with no figure is right.
            ok = mode == "gt00"
            if ok:
                print("mode_post: gt = 00 not sustained in this run: no ring figure printed")
    print(f"mode_ok = {int(ok)}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
