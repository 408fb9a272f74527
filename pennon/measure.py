"""Ring figures from one record, each taken only after the shared sustained-oscillation check."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from .record import PHASES, Record, RecordError

DIFF_PAIRS = (("ph000", "ph180"), ("ph045", "ph225"), ("ph090", "ph270"), ("ph135", "ph315"))
QUAD_PAIRS = (("ph000", "ph090"), ("ph045", "ph135"), ("ph180", "ph270"), ("ph225", "ph315"))
MIN_CYCLES = 10
H_MAX = 10  # THD over harmonics 2..10

# SUSTAINED CHECK
SUSTAIN_MIN_PP = 0.200  # V, each differential pair over the last 10 cycles
SUSTAIN_RATIO = 0.98  # envelope of the last span against the span before
SUSTAIN_SPAN = 5e-6  # s, at 1 MHz; times scale with the period in the 250 kHz range
SUSTAIN_CYCLES = 10

IREF = 10e-6  # A, counted as drawn from VDD in the power figure


class MeasureError(ValueError):
    """A figure that cannot be taken from this record."""


class NotSustained(MeasureError):
    """The ring does not oscillate steadily, so no ring figure may be taken."""


# COMMON
def differential(rec: Record, pair) -> np.ndarray:
    return rec[pair[0]] - rec[pair[1]]


def _mean_over(t: np.ndarray, x: np.ndarray) -> float:
    """Time average by the trapezoid rule."""
    return float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def rising_crossings(t: np.ndarray, x: np.ndarray, level: float, hyst: float = 0.0) -> np.ndarray:
    """Interpolated times where x rises through level, each after x has been below level-hyst."""
    offset = x - level
    index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    if hyst > 0 and len(index):
        armed = np.zeros(len(index), dtype=bool)
        low = np.nonzero(offset < -hyst)[0]
        last = -1
        for j, i in enumerate(index):
            k = np.searchsorted(low, last + 1)
            if k < len(low) and low[k] <= i:
                armed[j] = True
                last = i
        index = index[armed]
    fraction = -offset[index] / (offset[index + 1] - offset[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _until(rec: Record, t_end):
    if t_end is None:
        return slice(None)
    return slice(0, int(np.searchsorted(rec.t, t_end, side="right")))


# FREQUENCY
@dataclass
class Frequency:
    f: float  # Hz
    t0: float  # first and last crossing of the window
    t1: float
    n_cycles: int
    spread: float  # (longest - shortest period) / mean period


def frequency(rec: Record, n_cycles: int = MIN_CYCLES, pair=DIFF_PAIRS[0], t_end=None) -> Frequency:
    """Frequency from the rising crossings of a differential pair over its last whole cycles."""
    if n_cycles < MIN_CYCLES:
        raise ValueError(f"frequency needs at least {MIN_CYCLES} cycles, asked {n_cycles}")
    span = _until(rec, t_end)
    t, x = rec.t[span], differential(rec, pair)[span]
    late = t >= t[0] + 0.5 * (t[-1] - t[0])
    level = float(x[late].mean())
    crossings = np.empty(0)

    # Two passes: crossings about the late half's mean find the whole cycles, then crossings
    # about the mean over those cycles give the frequency.
    for _ in range(2):
        hyst = 0.1 * 0.5 * float(np.ptp(x[late]))
        crossings = rising_crossings(t, x, level, hyst)
        if len(crossings) < n_cycles + 1:
            raise RecordError(f"record too short for the frequency: {max(len(crossings) - 1, 0)} "
                              f"whole cycles of {pair[0]}-{pair[1]}, {n_cycles} needed")
        crossings = crossings[-(n_cycles + 1):]
        window = (t >= crossings[0]) & (t <= crossings[-1])
        level = _mean_over(t[window], x[window])

    periods = np.diff(crossings)
    spread = float((periods.max() - periods.min()) / periods.mean())
    if spread > 0.05:
        raise MeasureError(f"irregular cycles on {pair[0]}-{pair[1]}: periods spread "
                           f"{spread * 100:.1f}% over the last {n_cycles} cycles")
    return Frequency(n_cycles / float(crossings[-1] - crossings[0]), float(crossings[0]),
                     float(crossings[-1]), n_cycles, spread)


# HARMONICS, PHASE, THD
def harmonics(rec: Record, names, f: float, n_cycles: int = MIN_CYCLES, t_end=None,
              h_max: int = H_MAX) -> dict:
    """Phasors X[h] of each named column over the last whole cycles, h = 0..h_max.

    x(t) ~ sum Re(X[h] * exp(j*h*w*(t - t0))), with t0 the window's start.
    """
    t1 = rec.t_end if t_end is None else float(t_end)
    t0 = t1 - n_cycles / f
    rec.require_span(t0, f"{n_cycles} cycles at {f / 1e6:.4g} MHz")
    window = (rec.t >= t0 - 1e-3 * rec.dt) & (rec.t < t1 - 1e-3 * rec.dt)
    time = rec.t[window] - t0
    if len(time) < 4 * h_max + 4:
        raise RecordError(f"record too coarse: {len(time)} samples in {n_cycles} cycles")

    samples = np.column_stack([rec[name][window] for name in names])
    x = phasors(time, samples, f, h_max)
    return {name: x[:, j] for j, name in enumerate(names)}


def phasors(time: np.ndarray, samples: np.ndarray, f: float, h_max: int = H_MAX) -> np.ndarray:
    """Phasors X[h, column], h = 0..h_max, of sample columns over whole cycles at f."""
    # A least-squares fit of the harmonics is the DFT over whole cycles, and it stays exact
    # when the window does not hold a whole number of samples.
    w = 2 * math.pi * f
    basis = [np.ones_like(time)]
    for h in range(1, h_max + 1):
        basis += [np.cos(h * w * time), np.sin(h * w * time)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(basis), samples, rcond=None)
    x = np.empty((h_max + 1, samples.shape[1]), dtype=complex)
    x[0] = coefficients[0]
    x[1:] = coefficients[1::2] - 1j * coefficients[2::2]
    return x


@dataclass
class Phases:
    lags: dict  # phase name -> lag behind ph000, degrees 0..360
    steps: list  # 000->045, ..., 315->000, degrees 0..360
    phase_step_err_deg: float
    quad_err_deg: float
    amplitude: dict  # phase name -> fundamental amplitude, V


def phases_from(h: dict) -> Phases:
    amplitude = {name: abs(h[name][1]) for name in PHASES}
    typical = float(np.median(list(amplitude.values())))
    for name in PHASES:
        if amplitude[name] < 0.2 * typical:
            raise MeasureError(f"{name}: no fundamental at the ring's frequency "
                               f"({amplitude[name] * 1e3:.3g} mV against {typical * 1e3:.3g} mV)")
    angle0 = np.angle(h["ph000"][1])
    lags = {name: float(np.degrees(angle0 - np.angle(h[name][1])) % 360.0) for name in PHASES}
    steps = []
    for i, name in enumerate(PHASES):
        following = PHASES[(i + 1) % len(PHASES)]
        steps.append(float((lags[following] - lags[name]) % 360.0))
    step_error = max(abs(step - 45.0) for step in steps)
    quadrature = [float((lags[b] - lags[a]) % 360.0) for a, b in QUAD_PAIRS]
    quad_error = max(abs(q - 90.0) for q in quadrature)
    return Phases(lags, steps, step_error, quad_error, amplitude)


def phases(rec: Record, f: float, n_cycles: int = MIN_CYCLES, t_end=None) -> Phases:
    """Lag of each output's fundamental behind ph000, and the step and quadrature errors."""
    return phases_from(harmonics(rec, PHASES, f, n_cycles, t_end))


def thd_from(h: dict) -> dict:
    """THD (%) from harmonics 2..H_MAX of each output."""
    out = {}
    for name, x in h.items():
        fundamental = abs(x[1])
        if fundamental <= 0:
            raise MeasureError(f"{name}: no fundamental")
        out[name] = float(100.0 * np.sqrt(np.sum(np.abs(x[2:]) ** 2)) / fundamental)
    return out


def thd(rec: Record, f: float, n_cycles: int = MIN_CYCLES, t_end=None, names=PHASES) -> dict:
    """THD (%) of each single-ended output over n_cycles whole cycles."""
    return thd_from(harmonics(rec, names, f, n_cycles, t_end))


# ENVELOPE, SUSTAINED CHECK, START-UP
def cycle_pp(rec: Record, pair, f: float, n: int, t_end=None) -> np.ndarray:
    """Peak-to-peak of a differential pair in each of the last n whole cycles, oldest first."""
    t1 = rec.t_end if t_end is None else float(t_end)
    period = 1.0 / f
    rec.require_span(t1 - n * period, f"{n} cycles at {f / 1e6:.4g} MHz")
    x = differential(rec, pair)
    pp = np.empty(n)
    for i in range(n):
        start = t1 - (n - i) * period
        cycle = (rec.t >= start) & (rec.t <= start + period)
        pp[i] = np.ptp(x[cycle])
    return pp


def envelope(rec: Record, pair, f: float):
    """(t, pp): peak-to-peak of a differential pair over one period centred on each sample."""
    width = max(2, int(round(1.0 / (f * rec.dt))))
    x = differential(rec, pair)
    if len(x) <= width:
        raise RecordError(f"record too short for one cycle at {f / 1e6:.4g} MHz")
    windows = np.lib.stride_tricks.sliding_window_view(x, width)
    pp = windows.max(axis=1) - windows.min(axis=1)
    centres = rec.t[width // 2: width // 2 + len(pp)]
    return centres, pp


@dataclass
class Sustained:
    freq: Frequency
    amp_min_pp: float  # V, smallest differential pp of the four pairs over the last cycles
    pair_min_pp: dict = field(default_factory=dict)
    ratio: dict = field(default_factory=dict)  # envelope, last span against the span before


def check_sustained(rec: Record, t_end=None, min_pp=SUSTAIN_MIN_PP, ratio_min=SUSTAIN_RATIO,
                    n_last=SUSTAIN_CYCLES, span=SUSTAIN_SPAN) -> Sustained:
    """The check that guards every ring figure; raises NotSustained."""
    t1 = rec.t_end if t_end is None else float(t_end)
    rec.require_span(t1 - 2 * span, f"the sustained check ({2 * span * 1e6:.3g} us)")

    # SWING
    late = (rec.t >= t1 - 2 * span) & (rec.t <= t1)
    for pair in DIFF_PAIRS:
        pp = float(np.ptp(differential(rec, pair)[late]))
        if pp < min_pp:
            raise NotSustained(f"not oscillating: {pair[0]}-{pair[1]} only {pp * 1e3:.1f} mVpp "
                               f"over the last {2 * span * 1e6:.3g} us "
                               f"(>= {min_pp * 1e3:.0f} needed)")

    # CYCLE BY CYCLE
    freq = frequency(rec, max(MIN_CYCLES, n_last), t_end=t1)
    k = int(math.floor(span * freq.f + 1e-9))
    if k < 1:
        raise RecordError(f"span {span * 1e6:.3g} us holds no whole cycle at "
                          f"{freq.f / 1e6:.4g} MHz")
    pair_min, ratio = {}, {}
    for pair in DIFF_PAIRS:
        name = f"{pair[0]}-{pair[1]}"
        pp = cycle_pp(rec, pair, freq.f, max(n_last, 2 * k), t1)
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
    return Sustained(freq, amp_min, pair_min, ratio)


def startup_time(rec: Record, f: float, t_en: float, level: float = SUSTAIN_MIN_PP) -> float:
    """Seconds from enable to the last time the smallest differential envelope is below level."""
    smallest = None
    centres = None
    for pair in DIFF_PAIRS:
        centres, pp = envelope(rec, pair, f)
        smallest = pp if smallest is None else np.minimum(smallest, pp)
    below = np.nonzero(smallest < level)[0]
    if len(below) == 0:
        raise MeasureError("the envelope is never below the start-up level: no start to time "
                           "(does the record begin before enable?)")
    i = int(below[-1])
    if i == len(smallest) - 1:
        raise NotSustained(f"the envelope ends below {level * 1e3:.0f} mVpp")

    # interpolate to the level
    e0, e1 = smallest[i], smallest[i + 1]
    fraction = (level - e0) / (e1 - e0) if e1 != e0 else 0.0
    return float(centres[i] + fraction * (centres[i + 1] - centres[i]) - t_en)


# GROWTH RATE AND K
def quadrature_envelope(rec: Record, f: float | None = None):
    """(t, pp): mean of the envelopes 2*sqrt(d000^2 + d090^2) and 2*sqrt(d045^2 + d135^2)."""
    # The growing mode keeps stage i+2 in exact quadrature with stage i, so this envelope has no
    # ripple within a cycle. With f given, each differential loses its one-period moving
    # average first, and the half period at each end reads 0.
    if f is not None:
        d = period_detrend(rec, f)
    else:
        d = {pair[0]: differential(rec, pair) for pair in DIFF_PAIRS}
    e1 = 2 * np.sqrt(d["ph000"] ** 2 + d["ph090"] ** 2)
    e2 = 2 * np.sqrt(d["ph045"] ** 2 + d["ph135"] ** 2)
    env = 0.5 * (e1 + e2)
    return rec.t, np.where(np.isfinite(env), env, 0.0)


def period_detrend(rec: Record, f: float) -> dict:
    """Each differential less its centred moving average over one period, NaN where undefined."""
    # A linear, time-invariant filter scales a growing sine's amplitude and shifts its phase,
    # never its growth rate, so offsets and slow drifts go and sigma stays.
    width = max(2, int(round(1.0 / (f * rec.dt))))
    out = {}
    for pair in DIFF_PAIRS:
        x = differential(rec, pair)
        cumulative = np.concatenate(([0.0], np.cumsum(x)))
        average = np.full_like(x, np.nan)
        half = width // 2
        sums = cumulative[width:] - cumulative[:-width]
        average[half:len(x) - (width - half) + 1] = sums / width
        out[pair[0]] = x - average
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
                resid_tol: float = 0.02, shape_tol: float = 0.25, scale: float = 1.0) -> Growth:
    """Growth rate sigma of the start-up envelope, read in small signal only (below top, V pp).

    The window ends where the quadrature envelope first passes top. It grows back in time while
    one straight line through ln(envelope) holds every point within resid_tol, the envelope
    stays above floor and the time stays after t_release + settle. settle, min_span and the
    window's step are times at 1 MHz and grow by scale in the 250 kHz range. The kick's hold and release,
    where the envelope is flat or dips, end it. A window whose two halves grow at rates more
    than shape_tol apart is refused, because a kick that leaves the ring near top gives an
    approach to a plateau, not a growth.
    """
    # The settle of 0.3 us leaves e^-3.5 of the ring's other three modes, which decay at
    # (1 + k/sqrt(2))/tau or faster.
    settle, min_span = settle * scale, min_span * scale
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

    # WINDOW, BACK FROM THE TOP IN 50 NS STEPS (AT 1 MHZ)
    log_env = np.log(np.maximum(env, 1e-9))
    step = max(1, int(round(0.05e-6 * scale / rec.dt)))
    j = i1 - max(2, int(round(min_span / rec.dt)))
    if j < i0:
        raise MeasureError(f"growth fit: the envelope reaches {top * 1e3:.0f} mVpp within "
                           f"{min_span * 1e6:.3g} us of {start * 1e6:.3g} us: too little "
                           f"small-signal growth to read k from")
    best = None
    while j >= i0 and env[j] >= floor:
        time, log_window = t[j:i1], log_env[j:i1]
        slope, intercept = np.polyfit(time, log_window, 1)
        if np.max(np.abs(log_window - (slope * time + intercept))) > resid_tol:
            break
        best = j
        j -= step
    if best is None:
        raise MeasureError(f"growth fit: the last {min_span * 1e6:.3g} us below "
                           f"{top * 1e3:.0f} mVpp do not follow one exponential")

    # FIT
    time, env_window = t[best:i1], env[best:i1]
    if len(time) < 20 or (time[-1] - time[0]) < min_span:
        length = (time[-1] - time[0]) * 1e6 if len(time) > 1 else 0.0
        raise MeasureError(f"growth fit: only {length:.3g} us of steady growth between the "
                           f"release and {top * 1e3:.0f} mVpp (>= {min_span * 1e6:.3g} us needed)")
    y = np.log(env_window)
    slope, intercept = np.polyfit(time, y, 1)
    half = len(time) // 2
    s1 = np.polyfit(time[:half], y[:half], 1)[0]
    s2 = np.polyfit(time[half:], y[half:], 1)[0]
    if abs(s1 - s2) > shape_tol * abs(slope):
        raise MeasureError(f"growth fit: the envelope does not grow as one exponential between "
                           f"{env_window[0] * 1e3:.0f} and {env_window[-1] * 1e3:.0f} mVpp (rates "
                           f"{s1:.3g} and {s2:.3g} 1/s in its two halves)")
    resid = y - (slope * time + intercept)
    return Growth(float(slope), float(time[0]), float(time[-1]), len(time), float(env_window[0]),
                  float(env_window[-1]), float(np.sqrt(np.mean(resid ** 2))))


# SUPPLY
def supply_power_uw(rec: Record, vdd: float, f: float, n_cycles: int = MIN_CYCLES, t_end=None,
                    iref: float = IREF) -> float:
    """Mean of vdd*(-i(vsup)) over the last whole cycles, plus vdd*iref, in uW."""
    t1 = rec.t_end if t_end is None else float(t_end)
    t0 = t1 - n_cycles / f
    rec.require_span(t0, "the supply power")
    window = (rec.t >= t0) & (rec.t <= t1)
    current = -rec["i(vsup)"][window]
    return (vdd * _mean_over(rec.t[window], current) + vdd * iref) * 1e6


def supply_current_na(rec: Record, t: float, avg: float = 50e-9) -> float:
    """VDD current (-i(vsup)) averaged over [t - avg, t], in nA."""
    rec.require_span(t - avg, "the disabled current")
    window = (rec.t >= t - avg - 1e-3 * rec.dt) & (rec.t <= t + 1e-3 * rec.dt)
    if window.sum() < 2:
        raise RecordError(f"no samples near t = {t:.6g} s for the disabled current")
    return float(-_mean_over(rec.t[window], rec["i(vsup)"][window]) * 1e9)


# RING BENCH FIGURES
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


def ring_figures(rec: Record, t_en: float, vdd: float, n_cycles: int = MIN_CYCLES,
                 scale: float = 1.0) -> RingFigures:
    """Every ring figure from one record, after the sustained check (raises NotSustained)."""
    sustained = check_sustained(rec, span=SUSTAIN_SPAN * scale)
    f = sustained.freq.f
    h = harmonics(rec, PHASES, f, n_cycles)
    ph = phases_from(h)
    return RingFigures(
        f_mhz=f / 1e6,
        phase_step_err_deg=ph.phase_step_err_deg,
        quad_err_deg=ph.quad_err_deg,
        t_start_us=startup_time(rec, f, t_en) * 1e6,
        power_uw=supply_power_uw(rec, vdd, f, n_cycles),
        amp_min_mvpp=sustained.amp_min_pp * 1e3,
        thd_pct=thd_from(h),
        lags=ph.lags,
        sustained=sustained,
    )
