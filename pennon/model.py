"""Behavioural model of the ring: four lossy integrators, C dv/dt = i(v_prev, v), one crossover."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .measure import phasors, rising_crossings

SQRT2 = math.sqrt(2.0)
CODE_MAX = 63
STEPS_PER_PERIOD = 200
TC_REF = 27.0  # C, the resistors' TC1 reference


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or out of range."""


class ModelError(RuntimeError):
    """The model cannot give the asked figure (no oscillation, beyond the characterised range)."""


@dataclass(frozen=True)
class Params:
    """One corner's parameters, every quantity differential (v = vp - vn, C per side / 2)."""

    corner: str
    temp: float  # C, of the block runs
    vdd: float  # V
    grid: np.ndarray  # V, input and output differential voltages of the DC table
    current: np.ndarray  # A, current into the output node, current[v_in, v_out]
    c_zero: float  # F, C(code) = c_zero + code * c_unit
    c_unit: float  # F
    r_share_sil: float  # rsil's share of the loss resistor at 27 C
    tc_sil: float  # 1/K, about 27 C
    tc_high: float  # 1/K, about 27 C
    noise_freq: np.ndarray = field(default_factory=lambda: np.zeros(0))  # Hz
    noise_current: np.ndarray = field(default_factory=lambda: np.zeros(0))  # A/sqrt(Hz)
    shift_k: tuple = ()  # the model's frequency shift at these k (nominal file only)
    shift: tuple = ()

    # SMALL-SIGNAL VALUES
    @property
    def step(self) -> float:
        return float(self.grid[1] - self.grid[0])

    @property
    def centre(self) -> int:
        return len(self.grid) // 2

    @property
    def g_load(self) -> float:
        """Output conductance at zero signal (S)."""
        c = self.centre
        return float(-(self.current[c, c + 1] - self.current[c, c - 1]) / (2 * self.step))

    @property
    def gm(self) -> float:
        """Transconductance at zero signal (S)."""
        c = self.centre
        return float((self.current[c + 1, c] - self.current[c - 1, c]) / (2 * self.step))

    @property
    def k(self) -> float:
        return self.gm / self.g_load

    def c_code(self, code) -> float:
        return self.c_zero + float(code) * self.c_unit

    def tau(self, code) -> float:
        return self.c_code(code) / self.g_load

    def f_linear(self, code) -> float:
        """Frequency of the linear ring at k = sec(pi/4): 1/(2 pi R C)."""
        return 1.0 / (2 * math.pi * self.tau(code))

    def r_relative(self, temp: float) -> float:
        """R(temp)/R(27 C), from both resistors' TC1 (rsil's share taken at 27 C)."""
        dt = temp - TC_REF
        return self.r_share_sil * (1 + self.tc_sil * dt) + (1 - self.r_share_sil) * (1 + self.tc_high * dt)

    def r_ratio(self, temp: float) -> float:
        """R(temp)/R(self.temp)."""
        return self.r_relative(temp) / self.r_relative(self.temp)

    def at_temperature(self, temp: float) -> "Params":
        """The same part at another temperature: currents scale as 1/R, so k holds (servo)."""
        return replace(self, temp=float(temp), current=self.current / self.r_ratio(temp))


# PARAMETER FILE
_KEYS = ("corner", "temp", "vdd", "grid", "current", "c_zero", "c_unit", "r_share_sil", "tc_sil",
         "tc_high", "noise_freq", "noise_current")


def save(params: Params, path, generator: str) -> None:
    data = {"generator": generator}
    for key in _KEYS + ("shift_k", "shift"):
        value = getattr(params, key)
        data[key] = value.tolist() if isinstance(value, np.ndarray) else value
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def load(path) -> Params:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no parameter file") from None
    except (OSError, ValueError) as e:
        raise ParameterError(f"{path}: not a parameter file ({e})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a parameter file")
    missing = [k for k in _KEYS if k not in data]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    try:
        p = Params(corner=str(data["corner"]), temp=float(data["temp"]), vdd=float(data["vdd"]),
                   grid=np.asarray(data["grid"], dtype=float),
                   current=np.asarray(data["current"], dtype=float),
                   c_zero=float(data["c_zero"]), c_unit=float(data["c_unit"]),
                   r_share_sil=float(data["r_share_sil"]), tc_sil=float(data["tc_sil"]),
                   tc_high=float(data["tc_high"]),
                   noise_freq=np.asarray(data["noise_freq"], dtype=float),
                   noise_current=np.asarray(data["noise_current"], dtype=float),
                   shift_k=tuple(float(x) for x in data.get("shift_k", ())),
                   shift=tuple(float(x) for x in data.get("shift", ())))
    except (TypeError, ValueError) as e:
        raise ParameterError(f"{path}: garbled value ({e})") from None
    check(p, str(path))
    return p


def check(p: Params, where: str = "parameters") -> None:
    """Refuse parameters that no working stage can have."""
    n = len(p.grid)
    if p.grid.ndim != 1 or n < 7 or n % 2 == 0:
        raise ParameterError(f"{where}: the grid needs an odd number (>= 7) of points")
    if not np.all(np.isfinite(p.grid)) or np.any(np.abs(np.diff(p.grid) - p.step) > 1e-9):
        raise ParameterError(f"{where}: the grid is not evenly spaced")
    if abs(p.grid[p.centre]) > 1e-9:
        raise ParameterError(f"{where}: the grid is not centred on zero")
    if p.current.shape != (n, n) or not np.all(np.isfinite(p.current)):
        raise ParameterError(f"{where}: the current table is not {n} x {n} finite values")
    values = (p.c_zero, p.c_unit, p.r_share_sil, p.tc_sil, p.tc_high, p.temp, p.vdd)
    if not all(math.isfinite(x) for x in values):
        raise ParameterError(f"{where}: a value is not finite")
    if not (p.c_zero > 0 and p.c_unit > 0 and 0 < p.r_share_sil < 1):
        raise ParameterError(f"{where}: capacitance or resistor share out of range")
    if not (p.g_load > 0 and p.gm > 0):
        raise ParameterError(f"{where}: the stage has no gain or no loss (gm {p.gm:.3g} S, "
                             f"g {p.g_load:.3g} S)")
    if p.noise_freq.shape != p.noise_current.shape:
        raise ParameterError(f"{where}: noise frequencies and currents differ in length")
    if len(p.shift_k) != len(p.shift):
        raise ParameterError(f"{where}: shift table lengths differ")


# FITS FROM THE BLOCK RUNS
def stage_table(v_in, v_out, i_node):
    """(grid, current[v_in, v_out]) from a DC sweep, made odd about zero as the stage is."""
    v_in, v_out, i_node = (np.asarray(x, dtype=float) for x in (v_in, v_out, i_node))
    grid = np.unique(np.round(v_out, 6))
    n = len(grid)
    if len(i_node) != n * n:
        raise ParameterError(f"the DC sweep has {len(i_node)} points, not {n} x {n}")
    if np.any(np.abs(np.unique(np.round(v_in, 6)) - grid) > 1e-6):
        raise ParameterError("the DC sweep's input and output grids differ")
    table = np.empty((n, n))
    table[np.searchsorted(grid, np.round(v_in, 6)), np.searchsorted(grid, np.round(v_out, 6))] = i_node
    return grid, 0.5 * (table - table[::-1, ::-1])


def f_45(freq, h) -> float:
    """Frequency where one stage's transfer lags 45 degrees (Hz)."""
    lag = -np.unwrap(np.angle(np.asarray(h)))
    freq = np.asarray(freq, dtype=float)
    if not lag[0] < math.pi / 4 < lag[-1]:
        raise ParameterError("the stage's lag does not cross 45 degrees in the AC sweep")
    i = int(np.argmax(lag > math.pi / 4))
    x = (math.pi / 4 - lag[i - 1]) / (lag[i] - lag[i - 1])
    return float(math.exp(math.log(freq[i - 1]) + x * math.log(freq[i] / freq[i - 1])))


def capacitance_line(g_load: float, f45_zero: float, f45_top: float) -> tuple:
    """(c_zero, c_unit) from the 45-degree frequencies at codes 0 and 63; C = G/w45 folds the
    transconductor's own lag into C."""
    c0 = g_load / (2 * math.pi * f45_zero)
    c63 = g_load / (2 * math.pi * f45_top)
    return c0, (c63 - c0) / CODE_MAX


# THE RING
@dataclass(frozen=True)
class Stage:
    """One stage's spread against the parameters: C and the transconductor's current scaled."""

    c_scale: float = 1.0
    gm_scale: float = 1.0


NOMINAL_STAGES = (Stage(), Stage(), Stage(), Stage())


class Ring:
    """The four-stage ring at one code, loop gain and set of stage spreads."""

    def __init__(self, p: Params, code: int, k: float | None = None, stages=NOMINAL_STAGES):
        if len(stages) != 4:
            raise ValueError("the ring has four stages")
        self.p = p
        k_scale = 1.0 if k is None else k / p.k
        c = p.c_code(code)
        self.c = np.array([c * s.c_scale for s in stages])
        self.a = np.array([k_scale * s.gm_scale for s in stages])
        self.load = p.current[p.centre, :]  # current at zero input: the loads alone
        self.trans = p.current - self.load[None, :]  # the rest: the transconductor
        self.v_max = float(p.grid[-1])

    def _lookup(self, table, v_in, v_out):
        g, h = self.p.grid, self.p.step
        x = (v_in - g[0]) / h
        y = (v_out - g[0]) / h
        i = np.minimum(x.astype(int), len(g) - 2)
        j = np.minimum(y.astype(int), len(g) - 2)
        fx, fy = x - i, y - j
        return (table[i, j] * (1 - fx) * (1 - fy) + table[i + 1, j] * fx * (1 - fy)
                + table[i, j + 1] * (1 - fx) * fy + table[i + 1, j + 1] * fx * fy)

    def rhs(self, v):
        """dv/dt of the four nodes: C dv/dt = a * i_trans(v_prev, v) + i_load(v)."""
        if np.max(np.abs(v)) >= self.v_max:
            raise ModelError(f"a node reached {np.max(np.abs(v)):.3f} V, beyond the "
                             f"characterised +-{self.v_max:.2f} V")
        v_prev = np.array([-v[3], v[0], v[1], v[2]])  # the crossover: stage 1 takes -v4
        i = self.a * self._lookup(self.trans, v_prev, v) + np.interp(v, self.p.grid, self.load)
        return i / self.c

    def run(self, v0, t_end: float, dt: float):
        """Fourth-order Runge-Kutta from v0; returns (t, v[4, n])."""
        n = int(round(t_end / dt))
        out = np.empty((4, n + 1))
        v = np.asarray(v0, dtype=float).copy()
        out[:, 0] = v
        for s in range(n):
            k1 = self.rhs(v)
            k2 = self.rhs(v + 0.5 * dt * k1)
            k3 = self.rhs(v + 0.5 * dt * k2)
            k4 = self.rhs(v + dt * k3)
            v = v + dt / 6.0 * (k1 + 2 * k2 + 2 * k3 + k4)
            out[:, s + 1] = v
        return np.arange(n + 1) * dt, out


@dataclass
class Oscillation:
    f: float  # Hz
    amp_pp: float  # V, differential, node 1
    thd_pct: float  # differential, node 1
    lags: tuple  # deg, node j's fundamental behind node 1
    step_err_deg: float
    quad_err_deg: float
    t: np.ndarray = field(repr=False, default=None)
    v: np.ndarray = field(repr=False, default=None)


def steady(p: Params, code: int, k: float | None = None, stages=NOMINAL_STAGES,
           v_start: float = 0.05, max_periods: int = 400, tol: float = 2e-5) -> Oscillation:
    """Integrate until the frequency and amplitude settle; the last ten periods are read."""
    ring = Ring(p, code, k, stages)
    period = 2 * math.pi * p.tau(code)
    dt = period / STEPS_PER_PERIOD
    v = v_start * np.sin(-np.arange(4) * math.pi / 4)  # the oscillating mode's pattern
    last = None
    done = 0
    while done < max_periods:
        t, trace = ring.run(v, 10 * period, dt)
        v = trace[:, -1]
        done += 10
        tz = rising_crossings(t, trace[0], 0.0)
        if len(tz) < 4:
            continue
        f = 1.0 / float(np.mean(np.diff(tz)))
        amp = float(np.ptp(trace[0]))
        if last and abs(f / last[0] - 1) < tol and abs(amp / last[1] - 1) < 10 * tol:
            break
        last = (f, amp)
    else:
        raise ModelError(f"no steady oscillation within {max_periods} periods "
                         f"(k = {ring.a[0] * p.k:.4f})")
    if amp < 1e-3:
        raise ModelError(f"the ring does not oscillate at k = {ring.a[0] * p.k:.4f}")
    # READ THE LAST WHOLE PERIODS
    n = int(len(tz) - 1)
    sel = (t >= tz[0]) & (t < tz[n])
    tt, vv = t[sel] - tz[0], trace[:, sel]
    x = phasors(tt, vv.T, f, h_max=9)[1:]  # [harmonic - 1, node]
    fund = x[0]
    lags = tuple(float(np.degrees(np.angle(fund[0]) - np.angle(fund[j])) % 360.0) for j in range(4))
    thd = float(100 * np.sqrt(np.sum(np.abs(x[1:, 0]) ** 2)) / abs(fund[0]))
    steps = [lags[1] - lags[0], lags[2] - lags[1], lags[3] - lags[2], (lags[0] + 180) - lags[3]]
    step_err = max(abs(((s + 180) % 360) - 180 - 45) for s in steps)
    quads = [lags[2] - lags[0], lags[3] - lags[1], (lags[0] + 180) - lags[2], (lags[1] + 180) - lags[3]]
    quad_err = max(abs(((q + 180) % 360) - 180 - 90) for q in quads)
    return Oscillation(f, amp, thd, lags, step_err, quad_err, tt, vv)


# CLOSED FORMS OF THE LINEAR RING
def growth_rate(k: float, tau: float) -> float:
    """Small-signal growth rate (1/s): sigma = (k/sqrt(2) - 1)/tau."""
    return (k / SQRT2 - 1.0) / tau


def growth_frequency(k: float, tau: float) -> float:
    """Frequency of the growing linear ring (Hz): k/(sqrt(2) 2 pi tau)."""
    return k / (SQRT2 * 2 * math.pi * tau)


def k_from_growth(sigma: float, w0: float) -> float:
    """Loop gain from the growth rate and 1/tau."""
    return SQRT2 * (1.0 + sigma / w0)


# FIGURES
def shift(p: Params, k: float, code: int = 26) -> float:
    """w0*tau - 1: the steady ring against the linear one at loop gain k."""
    return steady(p, code, k).f / p.f_linear(code) - 1.0


def table_shift(p: Params, k: float) -> float:
    """The shift from the parameter file's table (linear between points, flat beyond)."""
    if not p.shift_k:
        raise ParameterError("the parameter file has no shift table")
    return float(np.interp(k, p.shift_k, p.shift))


def ring_sensitivity(n: int = 4) -> float:
    """Gamma_rms^2 of one node of a ring of n lossy integrators at pi/n a stage.

    A charge dq on one node moves the phase by (2/n)(dq/q_max) sin(x) at once, and the amplitude
    that it moves comes back as phase through tan(pi/n) cos(x), so
    Gamma(x) = (2/n)(sin(x) + tan(pi/n) cos(x)) and Gamma_rms^2 = 2/(n^2 cos^2(pi/n)).
    """
    return 2.0 / (n ** 2 * math.cos(math.pi / n) ** 2)


def phase_noise_dbc(p: Params, osc: Oscillation, code: int, offset: float) -> float:
    """Estimate of the white-noise phase noise at an offset (dBc/Hz): four nodes alike and
    uncorrelated, each with the stage's noise current and the ring's impulse sensitivity:
    L = 4 * Gamma_rms^2 * i_n^2 / (2 q_max^2 (2 pi offset)^2)."""
    if len(p.noise_freq) == 0:
        raise ParameterError("the parameters have no noise current")
    i_n = float(np.interp(osc.f, p.noise_freq, p.noise_current))
    q_max = p.c_code(code) * osc.amp_pp / 2
    gamma2 = ring_sensitivity(4)
    return 10 * math.log10(4 * gamma2 * i_n ** 2 / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2))
