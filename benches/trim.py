"""Command bench `trim`: the production trim on the simulated part, then its rows' runs."""
from __future__ import annotations

import itertools
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon import nominal  # noqa: E402
from pennon.chip import SimulationError, SpiceChip  # noqa: E402
from pennon.measure import (SUSTAIN_SPAN, MeasureError, check_sustained, harmonics,  # noqa: E402
                            startup_time, thd_from)
from pennon.record import PHASES, RecordError, check_meta  # noqa: E402
from pennon.trim import TrimError, trim  # noqa: E402

BOX_TEMPS = (-40.0, 85.0)  # C
BOX_VDDS = (1.08, 1.32)  # V


def row_run(chip: SpiceChip, res, temp: float, vdd: float, run_id: str) -> dict:
    """One run at the trimmed codes; the row's figures at this temperature and supply."""
    chip.set_conditions(temp, vdd)
    rec = chip.run(run_id)
    check_meta(rec, res.ft, res.gt, temp, vdd, run_id, chip.rng)
    s = check_sustained(rec, span=SUSTAIN_SPAN * chip.time_scale)
    f = s.freq.f
    thd = thd_from(harmonics(rec, PHASES, f))
    return {"temp": rec.meta.temp, "vdd": rec.meta.vdd, "f": f,
            "drift_pct": abs(f / res.f_hz - 1) * 100, "thd_pct": max(thd.values()),
            "t_start_us": startup_time(rec, f, chip.t_en) * 1e6}


def main(argv) -> int:
    env = os.environ
    # --box trims once and runs the box's four corners, printing the worst of them, so that the
    # trim rows of each range share one trim
    box = "--box" in argv[1:]
    # --trim-only stops after the trim, for rows that read only trim_flags and the codes
    trim_only = "--trim-only" in argv[1:]
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    rng = int(float(env.get("SIGNOFF_RNG", "0")))
    chip = SpiceChip(Path(env["SIGNOFF_DIR"]) / "chip", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    chip.set_range(rng)
    where = ("none" if trim_only else "the box's four corners" if box
             else f"{temp:g} C {vdd:g} V")
    print(f"trim: corner {env.get('SIGNOFF_CORNER', '?')}, rng = {rng}, trim at "
          f"{nominal.TRIM_TEMP:g} C {nominal.TRIM_VDD:g} V, rows at {where}")
    # 24 us a verify run at 1 MHz: it starts within 10 us (the chip scales record lengths by the
    # range). 32 us the reading at ft = 32: a slow part runs at 0.72 MHz there and is steady only
    # from 14 us, and the frequency check wants ten steady cycles after that
    chip.t_stop = 24e-6
    try:
        res = trim(chip, prefix="trim", t_read=32e-6)
    except TrimError as e:
        print(f"trim: refused: {e}")
        print("trim_flags = 1")
        return 1
    for line in res.lines():
        print(line)
    print("trim_flags = 0")
    if trim_only:
        return 0

    # ROW RUNS
    # 34 us: at the box's low end k may be near K_START, and the ring takes up to 13 us to
    # 200 mVpp, which leaves the sustained check two spans of 5 us and more
    chip.t_stop = 34e-6
    points = list(itertools.product(BOX_TEMPS, BOX_VDDS)) if box else [(temp, vdd)]
    rows = []
    for i, (t, v) in enumerate(points):
        row = row_run(chip, res, t, v, f"row{i + 1}" if box else "row")
        rows.append(row)
        if box:
            print(f"trim: row at {row['temp']:g} C {row['vdd']:g} V: f {row['f'] / 1e6:.6f} MHz, "
                  f"drift {row['drift_pct']:.4f}%, THD {row['thd_pct']:.4f}%, "
                  f"start {row['t_start_us']:.3f} us")
    if not box:
        print(f"temp_row = {rows[0]['temp']:g}")
        print(f"vdd_row = {rows[0]['vdd']:g}")
        print(f"f_row_mhz = {rows[0]['f'] / 1e6:.6f}")
    print(f"drift_pct = {max(r['drift_pct'] for r in rows):.4f}")
    print(f"thd_pct = {max(r['thd_pct'] for r in rows):.4f}")
    print(f"t_start_row_us = {max(r['t_start_us'] for r in rows):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, RecordError, MeasureError) as e:
        print(f"trim: no figure: {type(e).__name__}: {e}")
        sys.exit(1)
