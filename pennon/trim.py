"""Production trim at 27 C, 1.2 V: at most three runs, tester readings and the nominal model only."""
from __future__ import annotations

import itertools
import math
import os
from dataclasses import dataclass, field

from . import model, nominal
from .chip import Chip
from .measure import SUSTAIN_SPAN, Growth, MeasureError, check_sustained, growth_rate
from .record import RecordError, check_meta

MAX_RUNS = 3
_SERIAL = itertools.count(1)


class TrimError(RuntimeError):
    """The part is refused and left at the default codes; reason is one of REASONS."""

    def __init__(self, reason: str, message: str, result: "TrimResult | None" = None):
        if reason not in REASONS:
            raise ValueError(f"unknown refusal reason {reason!r}")
        super().__init__(f"{reason}: {message}")
        self.reason = reason
        self.result = result


REASONS = ("no_oscillation", "k_unread", "k_margin", "k_window", "ft_range", "verify", "record")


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
    growth: Growth | None = None  # first run only
    note: str = ""


@dataclass
class TrimResult:
    ft: int
    gt: int
    f_hz: float  # from the last run (at the final codes)
    k11: float
    readings: list = field(default_factory=list)
    f_target: float = nominal.F_TARGET
    f_predicted_hz: float = math.nan  # the model's prediction for the final codes

    @property
    def error_pct(self) -> float:
        return (self.f_hz / self.f_target - 1.0) * 100.0

    def lines(self) -> list:
        return [f"ft_code = {self.ft}", f"gt_code = {self.gt}",
                f"f_trim_mhz = {self.f_hz / 1e6:.6f}", f"k11 = {self.k11:.4f}",
                f"trim_runs = {len(self.readings)}", *self.growth_lines()]

    def growth_lines(self) -> list:
        g = self.readings[0].growth if self.readings else None
        if g is None:
            return []
        return [f"k_fit_from_mvpp = {g.env0 * 1e3:.2f}", f"k_fit_us = {(g.t1 - g.t0) * 1e6:.4f}"]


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


def choose_gt(k11: float) -> tuple:
    """(gt, why): the lowest gain code whose k keeps the start-up margin at the low end of the
    box and stays under the THD bound at its high end; gt is None (and why says so) if none."""
    for gt in range(nominal.GT_MIN, nominal.GT_MAX + 1):
        k = nominal.k_of_gt(k11, gt) / nominal.READ_BIAS
        if k * nominal.BOX_LOW < nominal.K_START:
            continue
        if k * nominal.BOX_HIGH > nominal.K_THD:
            return None, (f"k_window: at gt = {gt} k is {k:.3f}, {k * nominal.BOX_HIGH:.3f} at "
                          f"the box's high end, above {nominal.K_THD}")
        return gt, ""
    k = k11 / nominal.READ_BIAS
    return None, (f"k_margin: k at gt = 11 is {k:.3f}, {k * nominal.BOX_LOW:.3f} at the "
                  f"box's low end, below {nominal.K_START}")


def k_from_reading(sigma: float, f: float) -> float:
    """k11 from sigma and the steady frequency: w0 = 2*pi*f/(1 + shift(k)), solved by iteration."""
    k = model.k_from_growth(sigma, 2 * math.pi * f)
    for _ in range(4):
        k = model.k_from_growth(sigma, 2 * math.pi * f / (1.0 + nominal.shift(k)))
    return k


class _Runs:
    def __init__(self, chip: Chip, temp: float, vdd: float, prefix: str):
        self.chip, self.temp, self.vdd, self.prefix = chip, temp, vdd, prefix
        self.readings = []

    def run(self, ft: int, gt: int, t_stop: float | None = None):
        if len(self.readings) >= MAX_RUNS:
            raise AssertionError("the trim takes at most three runs")  # a bug, not a part
        run_id = f"{self.prefix}r{len(self.readings) + 1}"
        self.chip.set_codes(ft, gt)
        keep = self.chip.t_stop
        if t_stop:
            self.chip.t_stop = t_stop
        try:
            rec = self.chip.run(run_id)
        finally:
            self.chip.t_stop = keep
        check_meta(rec, ft, gt, self.temp, self.vdd, run_id, self.chip.rng)  # StaleRecord
        rd = Reading(run_id, ft, gt, sustained=False)
        self.readings.append(rd)
        try:
            s = check_sustained(rec, span=SUSTAIN_SPAN * self.chip.time_scale)
        except MeasureError as e:  # NotSustained, or cycles too irregular to be a ring
            rd.note = str(e)
            return rec, rd
        rd.sustained = True
        rd.f_hz = s.freq.f
        rd.amp_min_pp = s.amp_min_pp
        return rec, rd


def _refuse(chip: Chip, reason: str, message: str, result: TrimResult):
    chip.set_codes(nominal.FT_DEFAULT, nominal.GT_DEFAULT)
    result.ft, result.gt = nominal.FT_DEFAULT, nominal.GT_DEFAULT
    raise TrimError(reason, message, result)


def trim(chip: Chip, f_target: float | None = None, temp: float = nominal.TRIM_TEMP,
         vdd: float = nominal.TRIM_VDD, prefix: str | None = None,
         t_read: float | None = None) -> TrimResult:
    """Trim one part in the range its rng pin selects; returns a TrimResult, or raises TrimError
    with the default codes set. f_target defaults to the range's own (1 MHz or 250 kHz). t_read is
    the record length at 1 MHz of the reading at ft = 32; None keeps the chip's own."""
    if f_target is None:
        f_target = nominal.f_target(chip.rng)
    if prefix is None:
        prefix = f"t{os.getpid()}x{next(_SERIAL)}"
    chip.set_conditions(temp, vdd)
    ses = _Runs(chip, temp, vdd, prefix)
    res = TrimResult(nominal.FT_DEFAULT, nominal.GT_DEFAULT, math.nan, math.nan,
                     readings=ses.readings, f_target=f_target)
    try:
        # MEASURE AT FT = 32, GT = 11
        rec, rd = ses.run(nominal.FT_MEASURE, nominal.GT_MAX, t_stop=t_read)
        if not rd.sustained:
            _refuse(chip, "no_oscillation", f"no oscillation at gt = 11: {rd.note}", res)
        f32 = rd.f_hz
        try:
            g = growth_rate(rec, chip.t_release, f32, scale=chip.time_scale)
        except MeasureError as e:
            _refuse(chip, "k_unread", str(e), res)
        rd.sigma, rd.growth = g.sigma, g
        rd.k = res.k11 = k_from_reading(g.sigma, f32)
        gt, why = choose_gt(res.k11)
        if gt is None:
            reason, _, message = why.partition(": ")
            _refuse(chip, reason, message, res)

        # FREQUENCY CODE FROM THE MODEL
        ft, in_range = choose_ft(f32, res.k11, gt, f_target)
        if not in_range:
            _refuse(chip, "ft_range", f"{f_target / 1e6:g} MHz needs a code outside 0..63 "
                    f"(nearest {ft})", res)
        res.f_predicted_hz = predict_f(f32, res.k11, ft, gt)

        # VERIFY, ONE STEP IF FURTHER THAN HALF A STEP
        rec, rd = ses.run(ft, gt)
        if not rd.sustained:
            _refuse(chip, "verify", f"no oscillation at ft = {ft}, gt = {gt}: {rd.note}", res)
        if abs(rd.f_hz / f_target - 1.0) > nominal.half_step(ft):
            # same gain code, so only the capacitance ratio moves f: recompute from this reading
            new, in_range = choose_ft_from(rd.f_hz, ft, f_target)
            if not in_range:
                _refuse(chip, "ft_range", f"{f_target / 1e6:g} MHz needs a code outside 0..63 "
                        f"(nearest {new})", res)
            if new != ft:
                res.f_predicted_hz = rd.f_hz * float(nominal.c_code(ft) / nominal.c_code(new))
                ft = new
                rec, rd = ses.run(ft, gt)
                if not rd.sustained:
                    _refuse(chip, "verify", f"no oscillation after the step to ft = {ft}: "
                            f"{rd.note}", res)
        res.ft, res.gt, res.f_hz = ft, gt, rd.f_hz
        return res
    except RecordError as e:
        _refuse(chip, "record", f"record refused: {e}", res)
        raise  # not reached
