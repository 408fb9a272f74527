"""Post script of the mode-change runs, which judges whether the ring starts or stays still."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon.measure import (DIFF_PAIRS, MeasureError, NotSustained, check_sustained,  # noqa: E402
                            differential, phases, rising_crossings, startup_time)
from pennon.record import RecordError, read_record  # noqa: E402

USAGE = """usage: python3 benches/mode_post.py MODE RUN_DIR
  en_ramp    en ramped 0 -> vdd over 10 us from 1 us: the ring must start and be sustained
  reenable   en high at 1 us, low at 26 us, high again 0.5 us later: it must start again
  kick_off   the kick's hold never lets go: no oscillation may appear
  rail       outputs pulled to one rail until 0.9 us (en low), en at 1 us: it must start
  vdd_ramp   en high from t = 0 while vdd ramps over 10 us: it must start
  gt00       gain code 00 at the run's corner: passes when the sustained check refuses and no
             ring figure is printed, or when the ring is sustained and its figures are printed
  range_low  rng from 0 to 1 at 30 us: sustained again at 250 kHz, and how long it took
  range_high rng from 1 to 0 at 100 us: sustained again at 1 MHz, and how long it took
Prints `name = number` lines and `mode_ok = 1` or `mode_ok = 0`; exits 1 when the mode fails and
2 when the record cannot be read."""

MODES = ("en_ramp", "reenable", "kick_off", "rail", "vdd_ramp", "gt00", "range_low", "range_high")
LAST_EDGE = {"en_ramp": 1e-6, "reenable": 26.505e-6, "rail": 1e-6, "vdd_ramp": 0.0,
             "gt00": 1e-6}  # s, last rising edge of en in each deck
HELD_MAX_PP = 0.020  # V differential, a tenth of the sustained level
RANGE_SWITCH = {"range_low": 30e-6, "range_high": 100e-6}  # s, rng's edge in each deck
RANGE_SCALE = {"range_low": 4.0, "range_high": 1.0}  # period after the switch against 1 us
PERIOD_TOL = 0.01  # each cycle's period against the last ten
AMP_TOL = 0.05  # each cycle's smallest pair against the last ten


def range_settle(rec, t_switch: float) -> tuple:
    """(settle time, f, smallest pp): the last cycle after the switch whose period or smallest
    differential swing is off the final ten cycles' by more than the tolerances, or under 200 mVpp."""
    d0 = differential(rec, DIFF_PAIRS[0])
    edges = rising_crossings(rec.t, d0, 0.0, hyst=0.02)
    edges = edges[edges > t_switch]
    if len(edges) < 22:
        raise MeasureError(f"only {len(edges)} cycles after the switch (22 needed)")
    periods = np.diff(edges)
    swing = np.full(len(periods), np.inf)
    for pair in DIFF_PAIRS:
        d = differential(rec, pair)
        for i in range(len(periods)):
            cycle = (rec.t >= edges[i]) & (rec.t < edges[i + 1])
            swing[i] = min(swing[i], float(np.ptp(d[cycle])))
    period_end, swing_end = periods[-10:].mean(), swing[-10:].mean()
    off = ((np.abs(periods / period_end - 1) > PERIOD_TOL) | (np.abs(swing / swing_end - 1) > AMP_TOL)
           | (swing < 0.2))
    if off[-10:].any():
        raise NotSustained("the last ten cycles are not steady")
    late = np.nonzero(off)[0]
    settle = float(edges[late[-1] + 1] - t_switch) if len(late) else 0.0
    return settle, 1.0 / period_end, float(swing[-10:].min())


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

    if mode in RANGE_SWITCH:
        try:
            settle, f, swing = range_settle(rec, RANGE_SWITCH[mode])
            print(f"f_mhz = {f / 1e6:.6f}")
            print(f"amp_min_mvpp = {swing * 1e3:.2f}")
            print(f"t_settle_us = {settle * 1e6:.4f}")
            # the new range's frequency, within the spread of default codes over the corners
            # (0.76 to 1.47 MHz at 1 MHz)
            ok = 0.6e6 < f * RANGE_SCALE[mode] < 1.7e6
        except MeasureError as e:
            print(f"mode_post: {e}")
            ok = False
    elif mode == "kick_off":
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
