"""The production trim (architecture section 5; design-review R4, R5, R9).

Against a Chip (pennon.chip), with only what a tester reads from the part's records and the
design's nominal model (pennon.nominal), at 27 C and 1.2 V, in at most three runs:

1. Enable at ft = 32, gt = 11. Read f and the start-up growth rate sigma;
   k11 = sqrt(2)*(1 + sigma/w0), w0 = 2*pi*f/(1 + shift(k11)). With the designed steps of the
   gain code pick the lowest gt whose k stays >= 1.47. If gt = 11 does not oscillate (the
   sustained check fails), stop with TrimError and leave the default codes. If no code meets
   the margin, keep gt = 11 and flag the part (a flag, not an error).
2. ft from f(32), the model's C(code) ratio and its w0(k) shift:
   f(ft, gt) = f(32) * C(32)/C(ft) * (1 + shift(k(gt)))/(1 + shift(k11)); the code whose
   prediction is nearest the target. Write both codes.
3. Verify; if the reading is further than half a step from 1 MHz, recompute ft from it with
   the C(code) ratio alone (same gain code, so no shift enters) and read that code (the third
   run). If the verify run does not oscillate at the chosen gt,
   go back to gt = 11 (flag) and read that instead.

Every record must match its request (codes, T, V, run id): a stale record is refused (R5).
"""
from __future__ import annotations

import itertools
import math
import os
from dataclasses import dataclass, field

from . import nominal
from .chip import Chip
from .measure import MeasureError, check_sustained, growth_rate, k_from_growth
from .record import RecordError, check_meta

MAX_RUNS = 3
_SERIAL = itertools.count(1)


class TrimError(RuntimeError):
    """The part cannot be trimmed; the chip is left at the default codes."""

    def __init__(self, message: str, result: "TrimResult | None" = None):
        super().__init__(message)
        self.result = result


@dataclass
class Reading:
    """One run of the part, as read from its record."""

    run: str
    ft: int
    gt: int
    sustained: bool
    f_hz: float = math.nan
    amp_min_pp: float = math.nan  # V
    sigma: float = math.nan  # 1/s, first run only
    k: float = math.nan  # first run only
    note: str = ""


@dataclass
class TrimResult:
    ft: int
    gt: int
    f_hz: float  # from the last run (at the final codes)
    k11: float
    flags: list = field(default_factory=list)
    readings: list = field(default_factory=list)
    f_target: float = nominal.F_TARGET
    f_predicted_hz: float = math.nan  # the model's prediction for the final codes

    @property
    def error_pct(self) -> float:
        return (self.f_hz / self.f_target - 1.0) * 100.0

    def lines(self) -> list:
        return [f"ft_code = {self.ft}", f"gt_code = {self.gt}",
                f"f_trim_mhz = {self.f_hz / 1e6:.6f}", f"k11 = {self.k11:.4f}",
                f"trim_runs = {len(self.readings)}", f"trim_flags = {len(self.flags)}"]


def _ratio_w(k11: float, gt: int) -> float:
    """The model's frequency ratio from the shift with k, gain code gt against gt = 11."""
    return (1.0 + nominal.shift(nominal.k_of_gt(k11, gt))) / (1.0 + nominal.shift(k11))


def predict_f(f32: float, k11: float, ft: int, gt: int, ft_meas: int = nominal.FT_MEASURE) -> float:
    """The nominal model's frequency at (ft, gt), scaled from the reading at (ft_meas, 11)."""
    return f32 * float(nominal.c_code(ft_meas) / nominal.c_code(ft)) * _ratio_w(k11, gt)


def _nearest_code(f_read: float, ft_read: int, f_target: float, ratio_w: float = 1.0) -> tuple:
    """(ft, in_range): the code whose frequency, scaled from a reading at ft_read by the
    capacitance ratio and by ratio_w, is nearest f_target."""
    c_need = float(nominal.c_code(ft_read)) * f_read / f_target * ratio_w
    x = (c_need - nominal.C0) / nominal.CU
    lo = min(max(int(math.floor(x)), nominal.FT_MIN), nominal.FT_MAX)
    hi = min(lo + 1, nominal.FT_MAX)

    def f_at(c):
        return f_read * float(nominal.c_code(ft_read) / nominal.c_code(c)) * ratio_w

    ft = min((lo, hi), key=lambda c: abs(f_at(c) - f_target))
    return ft, nominal.FT_MIN - 0.5 <= x <= nominal.FT_MAX + 0.5


def choose_ft(f32: float, k11: float, gt: int, f_target: float = nominal.F_TARGET,
              ft_meas: int = nominal.FT_MEASURE) -> tuple:
    """(ft, in_range): the code whose predicted frequency is nearest f_target."""
    return _nearest_code(f32, ft_meas, f_target, _ratio_w(k11, gt))


def choose_ft_from(f_read: float, ft_read: int, f_target: float = nominal.F_TARGET) -> tuple:
    """(ft, in_range): from a reading at (ft_read, gt), the code of the same gt nearest the
    target by the capacitance ratio alone."""
    return _nearest_code(f_read, ft_read, f_target)


def choose_gt(k11: float) -> int | None:
    """Lowest gain code whose k stays >= the margin, or None."""
    for gt in range(nominal.GT_MIN, nominal.GT_MAX + 1):
        if nominal.k_of_gt(k11, gt) >= nominal.K_MARGIN:
            return gt
    return None


def k_from_reading(sigma: float, f: float) -> float:
    """k11 from sigma and the steady frequency: w0 = 2*pi*f/(1 + shift(k)), solved by iteration."""
    k = k_from_growth(sigma, 2 * math.pi * f)
    for _ in range(4):
        k = k_from_growth(sigma, 2 * math.pi * f / (1.0 + nominal.shift(k)))
    return k


class _Session:
    def __init__(self, chip: Chip, temp: float, vdd: float, prefix: str):
        self.chip, self.temp, self.vdd, self.prefix = chip, temp, vdd, prefix
        self.readings = []

    def run(self, ft: int, gt: int):
        if len(self.readings) >= MAX_RUNS:
            raise AssertionError("the trim takes at most three runs")  # a bug, not a part
        run_id = f"{self.prefix}r{len(self.readings) + 1}"
        self.chip.set_codes(ft, gt)
        rec = self.chip.run(run_id)
        check_meta(rec, ft, gt, self.temp, self.vdd, run_id)  # StaleRecord
        rd = Reading(run_id, ft, gt, sustained=False)
        self.readings.append(rd)
        try:
            s = check_sustained(rec)
        except MeasureError as e:  # NotSustained, or cycles too irregular to be a ring
            rd.note = str(e)
            return rec, rd
        rd.sustained = True
        rd.f_hz = s.freq.f
        rd.amp_min_pp = s.amp_min_pp
        return rec, rd


def _fail(chip: Chip, message: str, result: TrimResult):
    chip.set_codes(nominal.FT_DEFAULT, nominal.GT_DEFAULT)
    result.ft, result.gt = nominal.FT_DEFAULT, nominal.GT_DEFAULT
    raise TrimError(message, result)


def trim(chip: Chip, f_target: float = nominal.F_TARGET, temp: float = nominal.TRIM_TEMP,
         vdd: float = nominal.TRIM_VDD, prefix: str | None = None) -> TrimResult:
    """Trim one part; returns a TrimResult, or raises TrimError with the default codes set."""
    if prefix is None:
        prefix = f"t{os.getpid()}x{next(_SERIAL)}"
    chip.set_conditions(temp, vdd)
    ses = _Session(chip, temp, vdd, prefix)
    res = TrimResult(nominal.FT_DEFAULT, nominal.GT_DEFAULT, math.nan, math.nan,
                     readings=ses.readings, f_target=f_target)
    try:
        # 1. measure at ft = 32, gt = 11
        rec, rd = ses.run(nominal.FT_MEASURE, nominal.GT_MAX)
        if not rd.sustained:
            _fail(chip, f"no oscillation at gt = 11: {rd.note}", res)
        f32 = rd.f_hz
        try:
            g = growth_rate(rec, chip.t_release, f32)
            rd.sigma = g.sigma
            rd.k = k_from_reading(g.sigma, f32)
            res.k11 = rd.k
            gt = choose_gt(res.k11)
            if gt is None:
                gt = nominal.GT_MAX
                res.flags.append(f"k_margin: k at gt = 11 is {res.k11:.3f}, no gain code keeps "
                                 f"k >= {nominal.K_MARGIN}")
        except MeasureError as e:
            gt = nominal.GT_MAX
            res.flags.append(f"k_unread: {e}; gt = 11 kept")
        # k for the w0 shift; the nominal k at gt = 11 (1.575, section 3) when it was not read
        k11 = res.k11 if math.isfinite(res.k11) else 1.575

        # 2. frequency code from the model
        ft, in_range = choose_ft(f32, k11, gt, f_target)
        if not in_range:
            res.flags.append(f"ft_range: the target needs a code outside 0..63; ft = {ft}")
        res.f_predicted_hz = predict_f(f32, k11, ft, gt)

        # 3. verify, step once if further than half a step
        rec, rd = ses.run(ft, gt)
        if not rd.sustained:
            if gt == nominal.GT_MAX:
                _fail(chip, f"no oscillation at the trimmed codes: {rd.note}", res)
            res.flags.append(f"gt_fallback: no oscillation at gt = {gt}; gt = 11 used")
            gt = nominal.GT_MAX
            ft, _ = choose_ft(f32, k11, gt, f_target)
            res.f_predicted_hz = predict_f(f32, k11, ft, gt)
            rec, rd = ses.run(ft, gt)
            if not rd.sustained:
                _fail(chip, f"no oscillation at the trimmed codes: {rd.note}", res)
        else:
            err = rd.f_hz / f_target - 1.0
            if abs(err) > nominal.half_step(ft):
                # same gain code: only the capacitance ratio moves the frequency, so the code
                # is recomputed from this reading (as many codes as it takes), not stepped by one
                new, in_range = choose_ft_from(rd.f_hz, ft, f_target)
                if not in_range:
                    res.flags.append(f"ft_range: the target needs a code outside 0..63; ft = {new}")
                if new != ft:
                    res.f_predicted_hz = rd.f_hz * float(nominal.c_code(ft) / nominal.c_code(new))
                    ft = new
                    rec, rd = ses.run(ft, gt)
                    if not rd.sustained:
                        _fail(chip, f"no oscillation after the step: {rd.note}", res)
        res.ft, res.gt, res.f_hz = ft, gt, rd.f_hz
        return res
    except RecordError as e:
        _fail(chip, f"record refused: {e}", res)
        raise  # not reached
