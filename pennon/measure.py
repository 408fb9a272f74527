"""Ring figures from one record (architecture sections 1, 4; design-review R4, R5).

Phases as the architecture names them: ph000 = o1p, ph045 = o2p, ph090 = o3p, ph135 = o4p,
ph180 = o1n, ph225 = o2n, ph270 = o3n, ph315 = o4n; phNNN lags ph000 by NNN degrees.

Every ring figure is guarded by one shared check, check_sustained(): each differential pair at
least 200 mVpp over the last 10 cycles, and the envelope of the last 5 us at least 0.98 of the
5 us before. A ring that fails it raises NotSustained, so no figure comes out of it (R5).

Frequency: interpolated rising zero crossings of a differential pair about its mean, over the last
N >= 10 whole cycles. Phase and THD: the harmonics of each output over an integer number of cycles
at the measured frequency (a DFT over whole cycles, taken as the least-squares fit of harmonics
0..10 to the samples in the window, which is the DFT when the window holds a whole number of
samples and stays exact when it does not). Growth rate: the ring's growing mode has stage i+2 in
exact quadrature with stage i (45 degrees a stage even while it grows), so the envelope of a
quadrature pair of differentials, 2*sqrt(d000^2 + d090^2), is A*exp(sigma*t) with no ripple
within a cycle; sigma is the slope of its logarithm, and k = sqrt(2)*(1 + sigma/w0) (section 1).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .record import PHASES, Record, RecordError

SQRT2 = math.sqrt(2.0)  # sec(pi/4): the ring's gain condition
DIFF_PAIRS = (("ph000", "ph180"), ("ph045", "ph225"), ("ph090", "ph270"), ("ph135", "ph315"))
QUAD_PAIRS = (("ph000", "ph090"), ("ph045", "ph135"), ("ph180", "ph270"), ("ph225", "ph315"))
MIN_CYCLES = 10
H_MAX = 10  # THD over harmonics 2..10

# the shared sustained-oscillation check (architecture section 4, R5)
SUSTAIN_MIN_PP = 0.200  # V, each differential pair over the last 10 cycles
SUSTAIN_RATIO = 0.98  # envelope of the last 5 us against the 5 us before
SUSTAIN_SPAN = 5e-6  # s
SUSTAIN_CYCLES = 10

IREF = 10e-6  # A, the reference counted as drawn from VDD (power row)


class MeasureError(ValueError):
    """A figure that cannot be taken from this record."""


class NotSustained(MeasureError):
    """The ring does not oscillate steadily: no ring figure may be taken (R5)."""


# -- common ----------------------------------------------------------------------------------
def differential(rec: Record, pair) -> np.ndarray:
    return rec[pair[0]] - rec[pair[1]]


def _mean_over(t: np.ndarray, x: np.ndarray) -> float:
    """Time average by the trapezoid rule."""
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def rising_crossings(t: np.ndarray, x: np.ndarray, level: float, hyst: float = 0.0) -> np.ndarray:
    """Interpolated times where x rises through level, each after x has been below level-hyst."""
    s = x - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    if hyst > 0 and len(idx):
        armed = np.zeros(len(idx), dtype=bool)
        low = np.nonzero(s < -hyst)[0]
        # a crossing counts when x went below level-hyst since the last counted crossing
        last = -1
        for j, i in enumerate(idx):
            k = np.searchsorted(low, last + 1)
            if k < len(low) and low[k] <= i:
                armed[j] = True
                last = i
        idx = idx[armed]
    frac = -s[idx] / (s[idx + 1] - s[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def _upto(rec: Record, t_end):
    if t_end is None:
        return slice(None)
    return slice(0, int(np.searchsorted(rec.t, t_end, side="right")))


# -- frequency -------------------------------------------------------------------------------
@dataclass
class Frequency:
    f: float  # Hz
    t0: float  # first and last crossing of the window
    t1: float
    n_cycles: int
    spread: float  # (longest - shortest period) / mean period in the window


def frequency(rec: Record, n_cycles: int = MIN_CYCLES, pair=DIFF_PAIRS[0], t_end=None) -> Frequency:
    """Frequency over the last n_cycles whole cycles of a differential pair."""
    if n_cycles < MIN_CYCLES:
        raise ValueError(f"frequency needs at least {MIN_CYCLES} cycles, asked {n_cycles}")
    sl = _upto(rec, t_end)
    t, x = rec.t[sl], differential(rec, pair)[sl]
    half = t >= t[0] + 0.5 * (t[-1] - t[0])
    level = float(x[half].mean())
    c = np.empty(0)
    for _ in range(2):  # the mean over the whole cycles found, then the crossings about it
        hyst = 0.1 * 0.5 * float(np.ptp(x[half]))
        c = rising_crossings(t, x, level, hyst)
        if len(c) < n_cycles + 1:
            raise RecordError(f"record too short for the frequency: {max(len(c) - 1, 0)} whole "
                              f"cycles of {pair[0]}-{pair[1]}, {n_cycles} needed")
        c = c[-(n_cycles + 1):]
        m = (t >= c[0]) & (t <= c[-1])
        level = _mean_over(t[m], x[m])
    periods = np.diff(c)
    spread = float((periods.max() - periods.min()) / periods.mean())
    if spread > 0.05:
        raise MeasureError(f"irregular cycles on {pair[0]}-{pair[1]}: periods spread "
                           f"{spread * 100:.1f}% over the last {n_cycles} cycles")
    return Frequency(n_cycles / float(c[-1] - c[0]), float(c[0]), float(c[-1]), n_cycles, spread)


# -- harmonics, phase, THD -------------------------------------------------------------------
def harmonics(rec: Record, names, f: float, n_cycles: int = MIN_CYCLES, t_end=None,
              h_max: int = H_MAX) -> dict:
    """Phasors X[h], h = 0..h_max, of each named column over the last n_cycles whole cycles at
    f, with x(t) ~ sum Re(X[h] * exp(j*h*w*(t - t0))), t0 the window's start."""
    t1 = rec.t_end if t_end is None else float(t_end)
    t0 = t1 - n_cycles / f
    rec.require_span(t0, f"{n_cycles} cycles at {f / 1e6:.4g} MHz")
    m = (rec.t >= t0 - 1e-3 * rec.dt) & (rec.t < t1 - 1e-3 * rec.dt)
    tt = rec.t[m] - t0
    if len(tt) < 4 * h_max + 4:
        raise RecordError(f"record too coarse: {len(tt)} samples in {n_cycles} cycles")
    w = 2 * math.pi * f
    cols = [np.ones_like(tt)]
    for h in range(1, h_max + 1):
        cols += [np.cos(h * w * tt), np.sin(h * w * tt)]
    a = np.column_stack(cols)
    y = np.column_stack([rec[n][m] for n in names])
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    out = {}
    for j, n in enumerate(names):
        c = coef[:, j]
        x = np.empty(h_max + 1, dtype=complex)
        x[0] = c[0]
        x[1:] = c[1::2] - 1j * c[2::2]
        out[n] = x
    return out


@dataclass
class Phases:
    lags: dict  # phase name -> lag behind ph000, degrees 0..360
    steps: list  # the eight steps 000->045, ..., 315->000, degrees 0..360
    phase_step_err_deg: float
    quad_err_deg: float
    amplitude: dict  # phase name -> fundamental amplitude, V


def phases_from(h: dict) -> Phases:
    amp = {n: abs(h[n][1]) for n in PHASES}
    ref = float(np.median(list(amp.values())))
    for n in PHASES:
        if amp[n] < 0.2 * ref:
            raise MeasureError(f"{n}: no fundamental at the ring's frequency "
                               f"({amp[n] * 1e3:.3g} mV against {ref * 1e3:.3g} mV)")
    a0 = np.angle(h["ph000"][1])
    lags = {n: float(np.degrees(a0 - np.angle(h[n][1])) % 360.0) for n in PHASES}
    steps = []
    for i, n in enumerate(PHASES):
        nxt = PHASES[(i + 1) % len(PHASES)]
        steps.append(float((lags[nxt] - lags[n]) % 360.0))
    step_err = max(abs(s - 45.0) for s in steps)
    quad = [float((lags[b] - lags[a]) % 360.0) for a, b in QUAD_PAIRS]
    quad_err = max(abs(q - 90.0) for q in quad)
    return Phases(lags, steps, step_err, quad_err, amp)


def phases(rec: Record, f: float, n_cycles: int = MIN_CYCLES, t_end=None) -> Phases:
    """Lag of each output's fundamental behind ph000, and the step and quadrature errors."""
    return phases_from(harmonics(rec, PHASES, f, n_cycles, t_end))


def thd_from(h: dict) -> dict:
    """THD (%) from harmonics 2..H_MAX of each output."""
    out = {}
    for n, x in h.items():
        a1 = abs(x[1])
        if a1 <= 0:
            raise MeasureError(f"{n}: no fundamental")
        out[n] = float(100.0 * np.sqrt(np.sum(np.abs(x[2:]) ** 2)) / a1)
    return out


def thd(rec: Record, f: float, n_cycles: int = MIN_CYCLES, t_end=None, names=PHASES) -> dict:
    """THD (%) of each single-ended output over n_cycles whole cycles."""
    return thd_from(harmonics(rec, names, f, n_cycles, t_end))


# -- envelope, sustained check, start-up -----------------------------------------------------
def cycle_pp(rec: Record, pair, f: float, n: int, t_end=None) -> np.ndarray:
    """Peak-to-peak of a differential pair in each of the last n whole cycles (oldest first)."""
    t1 = rec.t_end if t_end is None else float(t_end)
    period = 1.0 / f
    rec.require_span(t1 - n * period, f"{n} cycles at {f / 1e6:.4g} MHz")
    x = differential(rec, pair)
    pp = np.empty(n)
    for i in range(n):
        a = t1 - (n - i) * period
        m = (rec.t >= a) & (rec.t <= a + period)
        pp[i] = np.ptp(x[m])
    return pp


def envelope(rec: Record, pair, f: float):
    """Sliding peak-to-peak of a differential pair over one period centred on each sample:
    (times, pp)."""
    m = max(2, int(round(1.0 / (f * rec.dt))))
    x = differential(rec, pair)
    if len(x) <= m:
        raise RecordError(f"record too short for one cycle at {f / 1e6:.4g} MHz")
    win = np.lib.stride_tricks.sliding_window_view(x, m)
    pp = win.max(axis=1) - win.min(axis=1)
    tc = rec.t[m // 2: m // 2 + len(pp)]
    return tc, pp


@dataclass
class Sustained:
    freq: Frequency
    amp_min_pp: float  # V, smallest differential pp of the four pairs over the last cycles
    pair_min_pp: dict = field(default_factory=dict)
    ratio: dict = field(default_factory=dict)  # envelope, last span against the span before


def check_sustained(rec: Record, t_end=None, min_pp=SUSTAIN_MIN_PP, ratio_min=SUSTAIN_RATIO,
                    n_last=SUSTAIN_CYCLES, span=SUSTAIN_SPAN) -> Sustained:
    """The one check that guards every ring figure (R5); raises NotSustained."""
    t1 = rec.t_end if t_end is None else float(t_end)
    rec.require_span(t1 - 2 * span, f"the sustained check ({2 * span * 1e6:.3g} us)")
    late = (rec.t >= t1 - 2 * span) & (rec.t <= t1)
    for p in DIFF_PAIRS:
        pp = float(np.ptp(differential(rec, p)[late]))
        if pp < min_pp:
            raise NotSustained(f"not oscillating: {p[0]}-{p[1]} only {pp * 1e3:.1f} mVpp over "
                               f"the last {2 * span * 1e6:.3g} us (>= {min_pp * 1e3:.0f} needed)")
    fr = frequency(rec, max(MIN_CYCLES, n_last), t_end=t1)
    k = int(math.floor(span * fr.f + 1e-9))
    if k < 1:
        raise RecordError(f"span {span * 1e6:.3g} us holds no whole cycle at {fr.f / 1e6:.4g} MHz")
    pair_min, ratio = {}, {}
    for p in DIFF_PAIRS:
        name = f"{p[0]}-{p[1]}"
        pp = cycle_pp(rec, p, fr.f, max(n_last, 2 * k), t1)
        pair_min[name] = float(pp[-n_last:].min())
        ratio[name] = float(pp[-k:].mean() / pp[-2 * k:-k].mean())
    amp_min = min(pair_min.values())
    worst = min(pair_min, key=pair_min.get)
    if amp_min < min_pp:
        raise NotSustained(f"not sustained: {worst} falls to {amp_min * 1e3:.1f} mVpp in the last "
                           f"{n_last} cycles (>= {min_pp * 1e3:.0f} needed)")
    worst = min(ratio, key=ratio.get)
    if ratio[worst] < ratio_min:
        raise NotSustained(f"decaying: the envelope of {worst} over the last {k} cycles is "
                           f"{ratio[worst]:.4f} of the {k} before (>= {ratio_min} needed)")
    return Sustained(fr, amp_min, pair_min, ratio)


def startup_time(rec: Record, f: float, t_en: float, level: float = SUSTAIN_MIN_PP) -> float:
    """Seconds from the enable edge to the last time the smallest of the four differential
    envelopes is below level."""
    env = None
    tc = None
    for p in DIFF_PAIRS:
        tc, e = envelope(rec, p, f)
        env = e if env is None else np.minimum(env, e)
    below = np.nonzero(env < level)[0]
    if len(below) == 0:
        raise MeasureError("the envelope is never below the start-up level: no start to time "
                           "(does the record begin before enable?)")
    i = int(below[-1])
    if i == len(env) - 1:
        raise NotSustained(f"the envelope ends below {level * 1e3:.0f} mVpp")
    # interpolate between the last sample below and the first above
    e0, e1 = env[i], env[i + 1]
    frac = (level - e0) / (e1 - e0) if e1 != e0 else 0.0
    return float(tc[i] + frac * (tc[i + 1] - tc[i]) - t_en)


# -- growth rate and k -----------------------------------------------------------------------
def quadrature_envelope(rec: Record, f: float | None = None):
    """(t, pp): mean of the envelopes 2*sqrt(d000^2 + d090^2) and 2*sqrt(d045^2 + d135^2) of the
    quadrature pairs of differentials; with f given, each differential is first taken less its
    one-period moving average (period_detrend), and the half period at each end, where that
    average is not defined, reads 0."""
    d = period_detrend(rec, f) if f is not None else {p[0]: differential(rec, p)
                                                         for p in DIFF_PAIRS}
    e1 = 2 * np.sqrt(d["ph000"] ** 2 + d["ph090"] ** 2)
    e2 = 2 * np.sqrt(d["ph045"] ** 2 + d["ph135"] ** 2)
    env = 0.5 * (e1 + e2)
    return rec.t, np.where(np.isfinite(env), env, 0.0)


def period_detrend(rec: Record, f: float) -> dict:
    """Each differential less its centred moving average over one period 1/f: offsets and slow
    drifts go, while a growing sine e^(sigma t) sin(w t) stays one (a linear, time-invariant
    filter changes its amplitude and phase by a constant, never its growth rate)."""
    m = max(2, int(round(1.0 / (f * rec.dt))))
    out = {}
    for p in DIFF_PAIRS:
        x = differential(rec, p)
        c = np.concatenate(([0.0], np.cumsum(x)))
        ma = np.full_like(x, np.nan)
        h = m // 2
        ma[h:len(x) - (m - h) + 1] = (c[m:] - c[:-m]) / m
        out[p[0]] = x - ma
    return out


@dataclass
class Growth:
    sigma: float  # 1/s
    t0: float  # fitted span
    t1: float
    n: int
    env0: float  # envelope at t0, t1 (V pp)
    env1: float
    rms_resid: float  # of ln(envelope)


def growth_rate(rec: Record, t_release: float, f: float | None = None, floor: float = 0.020,
                top: float = 0.150, settle: float = 0.3e-6, min_span: float = 0.3e-6,
                resid_tol: float = 0.02, shape_tol: float = 0.25) -> Growth:
    """Growth rate sigma of the start-up envelope, read only in small signal (below top, V pp).

    The fit is the one exponential that carries the envelope up to top: from the first time
    the quadrature envelope passes top, its window grows back in time while a straight line
    through ln(envelope) holds every point within resid_tol, the envelope stays above floor
    and the time after t_release + settle (t_release: the earliest the kick can let go; the
    ring's other three modes decay at least (1 + k/sqrt(2))/tau, so 0.3 us leaves e^-3.5 of
    them). The kick's hold and release, where the envelope is flat or dips, end it. A window
    that does not grow as one exponential (its two halves' rates differ by more than
    shape_tol) is refused: a kick that leaves the ring near or above top at release gives an
    approach to a plateau, not a growth (review case C1)."""
    t, env = quadrature_envelope(rec, f)
    start = t_release + settle
    after = np.nonzero(t >= start)[0]
    if len(after) == 0:
        raise RecordError(f"record ends before the kick's release ({t_release * 1e6:.3g} us)")
    i0 = int(after[0])
    if env[i0] >= top:
        raise MeasureError(f"the envelope is already {env[i0] * 1e3:.0f} mVpp at "
                           f"{start * 1e6:.3g} us, above the {top * 1e3:.0f} mVpp top of the "
                           f"growth fit: the kick leaves no small-signal start-up to read k from")
    over = np.nonzero(env[i0:] > top)[0]
    if len(over) == 0:
        raise MeasureError(f"growth fit: the envelope never reaches {top * 1e3:.0f} mVpp "
                           f"after {start * 1e6:.3g} us")
    i1 = i0 + int(over[0])
    # grow the fit window back from the top, 50 ns at a time, while one straight line through
    # ln(envelope) still holds every point to within resid_tol; the kick's hold and release,
    # where the envelope is flat or dips, break the line and end the window
    lg = np.log(np.maximum(env, 1e-9))
    step = max(1, int(round(0.05e-6 / rec.dt)))
    j = i1 - max(2, int(round(min_span / rec.dt)))
    if j < i0:
        raise MeasureError(f"growth fit: the envelope reaches {top * 1e3:.0f} mVpp within "
                           f"{min_span * 1e6:.3g} us of {start * 1e6:.3g} us: too little "
                           f"small-signal growth to read k from")
    best = None
    while j >= i0 and env[j] >= floor:
        tt_, yy_ = t[j:i1], lg[j:i1]
        a1, b1 = np.polyfit(tt_, yy_, 1)
        if np.max(np.abs(yy_ - (a1 * tt_ + b1))) > resid_tol:
            break
        best = j
        j -= step
    if best is None:
        raise MeasureError(f"growth fit: the last {min_span * 1e6:.3g} us below "
                           f"{top * 1e3:.0f} mVpp do not follow one exponential")
    j = best
    tt, ee = t[j:i1], env[j:i1]
    if len(tt) < 20 or (tt[-1] - tt[0]) < min_span:
        span = (tt[-1] - tt[0]) * 1e6 if len(tt) > 1 else 0.0
        raise MeasureError(f"growth fit: only {span:.3g} us of steady growth between the "
                           f"release and {top * 1e3:.0f} mVpp (>= {min_span * 1e6:.3g} us needed)")
    y = np.log(ee)
    slope, icpt = np.polyfit(tt, y, 1)
    h = len(tt) // 2
    s1 = np.polyfit(tt[:h], y[:h], 1)[0]
    s2 = np.polyfit(tt[h:], y[h:], 1)[0]
    if abs(s1 - s2) > shape_tol * abs(slope):
        raise MeasureError(f"growth fit: the envelope does not grow as one exponential between "
                           f"{ee[0] * 1e3:.0f} and {ee[-1] * 1e3:.0f} mVpp (rates "
                           f"{s1:.3g} and {s2:.3g} 1/s in its two halves)")
    resid = y - (slope * tt + icpt)
    return Growth(float(slope), float(tt[0]), float(tt[-1]), len(tt), float(ee[0]), float(ee[-1]),
                  float(np.sqrt(np.mean(resid ** 2))))


def k_from_growth(sigma: float, w0: float) -> float:
    """Loop gain a stage from the small-signal growth rate: sigma = (k/sqrt(2) - 1)*w0."""
    return SQRT2 * (1.0 + sigma / w0)


# -- supply ----------------------------------------------------------------------------------
def supply_power_uw(rec: Record, vdd: float, f: float, n_cycles: int = MIN_CYCLES, t_end=None,
                    iref: float = IREF) -> float:
    """Mean of vdd*(-i(vsup)) over the last whole cycles, plus vdd*iref, in uW."""
    t1 = rec.t_end if t_end is None else float(t_end)
    t0 = t1 - n_cycles / f
    rec.require_span(t0, "the supply power")
    m = (rec.t >= t0) & (rec.t <= t1)
    i = -rec["i(vsup)"][m]
    return (vdd * _mean_over(rec.t[m], i) + vdd * iref) * 1e6


def supply_current_na(rec: Record, t: float, avg: float = 50e-9) -> float:
    """VDD current (-i(vsup)) averaged over [t - avg, t], in nA."""
    rec.require_span(t - avg, "the disabled current")
    m = (rec.t >= t - avg - 1e-3 * rec.dt) & (rec.t <= t + 1e-3 * rec.dt)
    if m.sum() < 2:
        raise RecordError(f"no samples near t = {t:.6g} s for the disabled current")
    return float(-_mean_over(rec.t[m], rec["i(vsup)"][m]) * 1e9)


# -- the ring bench's figures ----------------------------------------------------------------
@dataclass
class RingFigures:
    f_mhz: float
    phase_step_err_deg: float
    quad_err_deg: float
    t_start_us: float
    power_uw: float
    amp_min_mvpp: float
    thd_pct: dict
    lags: dict
    sustained: Sustained

    def lines(self) -> list:
        return [f"f_mhz = {self.f_mhz:.6f}",
                f"phase_step_err_deg = {self.phase_step_err_deg:.4f}",
                f"quad_err_deg = {self.quad_err_deg:.4f}",
                f"t_start_us = {self.t_start_us:.4f}",
                f"power_uw = {self.power_uw:.3f}",
                f"amp_min_mvpp = {self.amp_min_mvpp:.2f}"]


def ring_figures(rec: Record, t_en: float, vdd: float, n_cycles: int = MIN_CYCLES) -> RingFigures:
    """Every ring figure from one record, after the sustained check (raises NotSustained)."""
    s = check_sustained(rec)
    f = s.freq.f
    h = harmonics(rec, PHASES, f, n_cycles)
    ph = phases_from(h)
    return RingFigures(
        f_mhz=f / 1e6,
        phase_step_err_deg=ph.phase_step_err_deg,
        quad_err_deg=ph.quad_err_deg,
        t_start_us=startup_time(rec, f, t_en) * 1e6,
        power_uw=supply_power_uw(rec, vdd, f, n_cycles),
        amp_min_mvpp=s.amp_min_pp * 1e3,
        thd_pct=thd_from(h),
        lags=ph.lags,
        sustained=s,
    )
