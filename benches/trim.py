"""Command bench `trim`: the production trim on the simulated part, then one run at the row's temperature and supply."""
from __future__ import annotations

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon import nominal  # noqa: E402
from pennon.chip import SimulationError, SpiceChip  # noqa: E402
from pennon.measure import (MeasureError, check_sustained, harmonics, startup_time,  # noqa: E402
                            thd_from)
from pennon.record import PHASES, RecordError, check_meta  # noqa: E402
from pennon.trim import TrimError, trim  # noqa: E402


def main() -> int:
    env = os.environ
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    chip = SpiceChip(Path(env["SIGNOFF_DIR"]) / "chip", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    print(f"trim: corner {env.get('SIGNOFF_CORNER', '?')}, trim at {nominal.TRIM_TEMP:g} C "
          f"{nominal.TRIM_VDD:g} V, row at {temp:g} C {vdd:g} V")
    # 26 us a trim run: the reading at ft = 32 and the verify runs start near k11 or at 1 MHz
    chip.t_stop = 26e-6
    try:
        res = trim(chip, prefix="trim")
    except TrimError as e:
        print(f"trim: refused: {e}")
        print("trim_flags = 1")
        return 1
    for line in res.lines():
        print(line)
    print("trim_flags = 0")

    # ROW RUN
    # 40 us: at the box's low end k may be near K_START, and the ring grows slowly to its level
    chip.set_conditions(temp, vdd)
    chip.t_stop = 40e-6
    rec = chip.run("row")
    check_meta(rec, res.ft, res.gt, temp, vdd, "row")
    print(f"temp_row = {rec.meta.temp:g}")
    print(f"vdd_row = {rec.meta.vdd:g}")
    s = check_sustained(rec)
    f = s.freq.f
    thd = thd_from(harmonics(rec, PHASES, f))
    print(f"f_row_mhz = {f / 1e6:.6f}")
    print(f"drift_pct = {abs(f / res.f_hz - 1) * 100:.4f}")
    print(f"thd_pct = {max(thd.values()):.4f}")
    print(f"t_start_row_us = {startup_time(rec, f, chip.t_en) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, RecordError, MeasureError) as e:
        print(f"trim: no figure: {type(e).__name__}: {e}")
        sys.exit(1)
