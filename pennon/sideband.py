"""Sidebands of a low-frequency supply tone, read from one tone period by demodulating phase and amplitude."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .measure import DIFF_PAIRS, MeasureError, differential, rising_crossings
from .record import Record, RecordError

MIN_CYCLES_PER_TONE = 8  # carrier cycles in one tone period, below which the fit is refused


@dataclass
class Sidebands:
    lower_dbc: float
    upper_dbc: float
    phase_dev_rad: float  # peak phase deviation at the tone
    amp_dev: float  # peak relative amplitude deviation at the tone
    f0: float  # Hz, mean carrier frequency over the window
    freq_in_phase_hz: float  # frequency deviation in phase with sin(2 pi f_tone t), signed

    @property
    def worst_dbc(self) -> float:
        return max(self.lower_dbc, self.upper_dbc)


def _tone_fit(t: np.ndarray, y: np.ndarray, f_tone: float) -> tuple[complex, float]:
    """Least squares of y on 1, t, cos and sin of the tone: the tone as Re(c exp(j w t)), and the slope."""
    w = 2 * math.pi * f_tone
    basis = np.column_stack([np.ones_like(t), t - t.mean(), np.cos(w * t), np.sin(w * t)])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return complex(coef[2], -coef[3]), float(coef[1])


def tone_sidebands(t: np.ndarray, x: np.ndarray, f_tone: float, t0: float, t1: float) -> Sidebands:
    """Sidebands at f0 -+ f_tone of the signal x over [t0, t1], which must hold one whole tone period.

    The phase comes from the rising crossings, the amplitude from each cycle's peak-to-peak
    value; both are fitted with the tone and a linear trend. With the phase as Re(p exp(j wm t))
    and the relative amplitude as Re(a exp(j wm t)), the upper sideband is |a + j p| / 2 and
    the lower |a - j p| / 2 of the carrier.
    """
    if t1 - t0 < (1 - 1e-6) / f_tone:
        raise RecordError(f"window of {(t1 - t0) * 1e6:.3g} us holds less than one tone period "
                          f"({1e6 / f_tone:.3g} us)")
    window = (t >= t0) & (t <= t1)
    t, x = t[window], x[window]
    if len(t) < 3:
        raise RecordError("no samples in the sideband window")
    swing = float(np.ptp(x))
    if swing <= 0:
        raise MeasureError("flat signal in the sideband window")
    crossings = rising_crossings(t, x, float(x.mean()), 0.05 * swing)
    cycles = len(crossings) - 1
    if cycles < MIN_CYCLES_PER_TONE:
        raise MeasureError(f"{max(cycles, 0)} carrier cycles in the window, "
                           f"{MIN_CYCLES_PER_TONE} needed")

    # PHASE
    index = np.arange(len(crossings), dtype=float)
    period = float(np.polyfit(index, crossings, 1)[0])
    # Over one tone period the tone and a ramp are not orthogonal, so the period is corrected by
    # the joint fit's slope.
    timing, slope = _tone_fit(crossings, crossings - crossings[0] - index * period, f_tone)
    f0 = 1 / (period * (1 + slope))
    # a late crossing is a phase lag
    phase = -2 * math.pi * f0 * timing

    # AMPLITUDE
    pp = np.empty(cycles)
    for k in range(cycles):
        span = (t >= crossings[k]) & (t < crossings[k + 1])
        pp[k] = np.ptp(x[span])
    middle = 0.5 * (crossings[:-1] + crossings[1:])
    amp, _ = _tone_fit(middle, pp / pp.mean(), f_tone)

    upper = abs(amp + 1j * phase) / 2
    lower = abs(amp - 1j * phase) / 2
    if min(upper, lower) <= 0:
        raise MeasureError("no tone in the phase or amplitude")
    return Sidebands(20 * math.log10(lower), 20 * math.log10(upper), abs(phase), abs(amp), f0,
                     -f_tone * phase.real)


def worst_pair(rec: Record, f_tone: float, t0: float, t1: float) -> tuple[str, Sidebands, dict]:
    """The four differential pairs' sidebands over [t0, t1], and the pair with the larger one."""
    rec.require_span(t0, f"the tone window ({(t1 - t0) * 1e6:.3g} us)")
    if t1 > rec.t_end + 0.5 * rec.dt:
        raise RecordError(f"record ends at {rec.t_end * 1e6:.4g} us, before the tone window's "
                          f"end at {t1 * 1e6:.4g} us")
    every = {}
    for pair in DIFF_PAIRS:
        every[f"{pair[0]}-{pair[1]}"] = tone_sidebands(rec.t, differential(rec, pair), f_tone,
                                                       t0, t1)
    worst = max(every, key=lambda name: every[name].worst_dbc)
    return worst, every[worst], every
