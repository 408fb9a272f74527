"""Sidebands of a supply tone from one tone period, on modulated sines of known spectrum."""
import math

import numpy as np
import pytest

from pennon import sideband as sb
from pennon.measure import MeasureError
from pennon.record import PHASES, Record, RecordError

F0 = 1.0e6
F_TONE = 20e3
DT = 2e-9
T_END = 70e-6
DB_TOL = 0.1


def modulated(t, m=0.0, beta=0.0, theta_a=0.0, theta_p=0.0, amplitude=0.25, start=0.0):
    """A (1 + m cos(wm t + theta_a)) cos(w0 t + start + beta sin(wm t + theta_p))."""
    wm = 2 * math.pi * F_TONE
    return (amplitude * (1 + m * np.cos(wm * t + theta_a))
            * np.cos(2 * math.pi * F0 * t + start + beta * np.sin(wm * t + theta_p)))


def spectrum_dbc(m, beta, theta_a, theta_p):
    """Lower and upper sideband of the same signal from an exact DFT over 50 carrier cycles."""
    n = int(round(1 / F_TONE / DT))
    t = np.arange(n) * DT
    x = np.fft.rfft(modulated(t, m, beta, theta_a, theta_p))
    bins = np.fft.rfftfreq(n, DT)
    at = [int(np.argmin(np.abs(bins - f))) for f in (F0 - F_TONE, F0, F0 + F_TONE)]
    lower, carrier, upper = (abs(x[i]) for i in at)
    return 20 * math.log10(lower / carrier), 20 * math.log10(upper / carrier)


def read(x, t, t0=T_END - 1 / F_TONE, t1=T_END):
    return sb.tone_sidebands(t, x, F_TONE, t0, t1)


@pytest.fixture
def t():
    return np.arange(0, T_END + DT / 2, DT)


def test_fm_alone_gives_beta_over_two(t):
    s = read(modulated(t, beta=0.02), t)
    assert s.lower_dbc == pytest.approx(-40.0, abs=DB_TOL)
    assert s.upper_dbc == pytest.approx(-40.0, abs=DB_TOL)
    assert s.phase_dev_rad == pytest.approx(0.02, rel=0.01)
    assert s.f0 == pytest.approx(F0, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_deviation_keeps_its_sign(t, sign):
    # f rising with the tone's sine is a phase of -cos: beta sin(wm t - pi/2)
    s = read(modulated(t, beta=0.02, theta_p=-sign * math.pi / 2), t)
    assert s.freq_in_phase_hz == pytest.approx(sign * 0.02 * F_TONE, rel=0.01)


def test_am_alone_gives_m_over_two(t):
    s = read(modulated(t, m=0.01), t)
    assert s.lower_dbc == pytest.approx(-46.02, abs=DB_TOL)
    assert s.upper_dbc == pytest.approx(-46.02, abs=DB_TOL)
    assert s.amp_dev == pytest.approx(0.01, rel=0.01)


@pytest.mark.parametrize("theta_a, theta_p", [(0.0, 0.0), (math.pi, 0.0), (0.7, 2.1)])
def test_am_and_fm_split_as_the_spectrum_does(t, theta_a, theta_p):
    s = read(modulated(t, 0.01, 0.02, theta_a, theta_p), t)
    lower, upper = spectrum_dbc(0.01, 0.02, theta_a, theta_p)
    assert s.lower_dbc == pytest.approx(lower, abs=DB_TOL)
    assert s.upper_dbc == pytest.approx(upper, abs=DB_TOL)


def test_in_phase_am_and_fm_raise_the_upper_sideband(t):
    s = read(modulated(t, 0.01, 0.02), t)
    assert s.upper_dbc == pytest.approx(20 * math.log10(0.015), abs=DB_TOL)
    assert s.lower_dbc == pytest.approx(20 * math.log10(0.005), abs=DB_TOL)


def test_window_shorter_than_a_tone_period_refused(t):
    with pytest.raises(RecordError, match="less than one tone period"):
        read(modulated(t, beta=0.02), t, t0=T_END - 40e-6)


def test_flat_or_too_few_cycles_refused(t):
    with pytest.raises(MeasureError, match="flat"):
        read(np.zeros_like(t), t)
    slow = np.cos(2 * math.pi * 100e3 * t)
    with pytest.raises(MeasureError, match="carrier cycles"):
        read(slow, t)


def ring_record(t, betas, t_end=None):
    """Eight phases whose four differential pairs carry FM of the given depths."""
    columns = [t]
    diffs = [modulated(t, beta=b, start=-k * math.pi / 4) for k, b in enumerate(betas)]
    for k in range(8):
        x = diffs[k % 4]
        columns.append(0.7 + (0.5 if k < 4 else -0.5) * x)
    names = ["time"] + [f"v({p})" for p in PHASES]
    return Record(names, np.column_stack(columns))


@pytest.mark.parametrize("betas, worst", [((0.01, 0.03, 0.02, 0.01), "ph045-ph225"),
                                          ((0.01, 0.02, 0.01, 0.03), "ph135-ph315")])
def test_worst_pair_in_either_order(t, betas, worst):
    rec = ring_record(t, betas)
    name, s, every = sb.worst_pair(rec, F_TONE, T_END - 1 / F_TONE, T_END)
    assert name == worst
    assert s.worst_dbc == pytest.approx(20 * math.log10(0.015), abs=DB_TOL)
    assert len(every) == 4


def test_truncated_record_refused(t):
    late = t[t >= 40e-6]
    rec = ring_record(late, (0.02,) * 4)
    with pytest.raises(RecordError, match="too short"):
        sb.worst_pair(rec, F_TONE, T_END - 1 / F_TONE, T_END)
    rec = ring_record(t[t <= 60e-6], (0.02,) * 4)
    with pytest.raises(RecordError, match="before the tone window"):
        sb.worst_pair(rec, F_TONE, T_END - 1 / F_TONE, T_END)
    rec = ring_record(t, (0.02,) * 4)
    with pytest.raises(RecordError, match="before the tone window"):
        sb.worst_pair(rec, F_TONE, T_END - 1 / F_TONE + 10e-6, T_END + 10e-6)
