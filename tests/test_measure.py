"""Ring measurements on synthetic waveforms of known answer."""
import math

import pytest

from gen_cases import load_case
from pennon import measure as m
from pennon import model
from pennon.record import PHASES, RecordError

# float32 samples at 5 ns of exact sines
F_TOL_REL = 1e-5
PHASE_TOL = 0.02  # deg
THD_TOL = 0.01  # %, absolute


def ring_rows_pass(rec):
    """Sustained, within 1% of 1 MHz, and steps and quadrature within 2 degrees."""
    sustained = m.check_sustained(rec)
    ph = m.phases(rec, sustained.freq.f)
    return (0.99e6 <= sustained.freq.f <= 1.01e6 and ph.phase_step_err_deg <= 2
            and ph.quad_err_deg <= 2)


def test_known_sine_frequency():
    rec, truth = load_case("sine_good")
    freq = m.frequency(rec)
    assert freq.f == pytest.approx(truth["f_hz"], rel=F_TOL_REL)
    assert freq.n_cycles == 10


def test_frequency_over_fewer_than_ten_cycles_not_allowed():
    rec, _ = load_case("sine_good")
    with pytest.raises(ValueError, match="at least 10"):
        m.frequency(rec, n_cycles=5)


def test_frequency_of_each_pair_agrees():
    rec, truth = load_case("sine_good")
    for pair in m.DIFF_PAIRS:
        assert m.frequency(rec, pair=pair).f == pytest.approx(truth["f_hz"], rel=F_TOL_REL)


def test_known_phases_recovered():
    rec, truth = load_case("sine_good")
    ph = m.phases(rec, m.frequency(rec).f)
    for p in PHASES:
        assert ph.lags[p] == pytest.approx(truth["lags"][p], abs=PHASE_TOL), p
    assert ph.phase_step_err_deg == pytest.approx(truth["phase_step_err_deg"], abs=PHASE_TOL)
    assert ph.quad_err_deg == pytest.approx(truth["quad_err_deg"], abs=PHASE_TOL)


def test_known_thd_recovered():
    rec, truth = load_case("sine_good")
    thd = m.thd(rec, m.frequency(rec).f)
    for p in PHASES:
        assert thd[p] == pytest.approx(truth["thd_pct"][p], abs=THD_TOL), p


def test_good_ring_passes_the_checks():
    rec, _ = load_case("sine_good")
    assert ring_rows_pass(rec)


def test_swapped_phase_sign_caught():
    rec, truth = load_case("sine_swapped")
    ph = m.phases(rec, m.frequency(rec).f)
    # each step is -45 deg, read as 315, so 270 deg from a 45-degree step
    assert ph.phase_step_err_deg == pytest.approx(270.0, abs=PHASE_TOL)
    assert not ring_rows_pass(rec)


def test_doubled_frequency_caught():
    rec, truth = load_case("sine_doubled")
    assert m.frequency(rec).f == pytest.approx(truth["f_hz"], rel=F_TOL_REL)
    assert not ring_rows_pass(rec)


def test_one_output_at_double_frequency_caught():
    rec, _ = load_case("one_doubled")
    with pytest.raises(m.MeasureError, match="ph090: no fundamental"):
        m.phases(rec, m.frequency(rec).f)


def test_decaying_sine_not_sustained():
    # 480 mVpp at the end, so an amplitude check alone would pass it
    rec, truth = load_case("decay_large")
    pp = m.cycle_pp(rec, m.DIFF_PAIRS[0], 1e6, 10)
    assert pp.min() > 0.4
    with pytest.raises(m.NotSustained, match="decaying"):
        m.check_sustained(rec)
    with pytest.raises(m.NotSustained):
        m.ring_figures(rec, t_en=1e-6, vdd=1.2)


def test_dead_ring_not_sustained():
    rec, _ = load_case("dead")
    with pytest.raises(m.NotSustained, match="not oscillating"):
        m.check_sustained(rec)


def test_growing_ring_is_sustained():
    rec, truth = load_case("growing")
    sustained = m.check_sustained(rec)
    assert min(sustained.ratio.values()) > 1.0
    assert sustained.amp_min_pp >= 0.2


def test_k_recovered_from_growing_sine():
    # exact growth for k = 1.52, so sigma within 0.5% and k within 0.002
    rec, truth = load_case("startup")
    f = m.check_sustained(rec).freq.f
    g = m.growth_rate(rec, truth["t_release"], f)
    assert g.sigma == pytest.approx(truth["sigma"], rel=5e-3)
    assert model.k_from_growth(g.sigma, 2 * math.pi * f) == pytest.approx(truth["k"], abs=2e-3)
    assert 0.020 <= g.env0 and g.env1 <= 0.150


def test_k_read_through_the_kick_hold_and_release():
    # the fit is told only the earliest release and must find the growth itself
    rec, truth = load_case("startup_hold")
    f = m.check_sustained(rec).freq.f
    g = m.growth_rate(rec, truth["t_release_min"], f)
    assert model.k_from_growth(g.sigma, 2 * math.pi * f) == pytest.approx(truth["k"], abs=5e-3)
    assert g.t0 >= 2.3e-6 and g.env1 <= 0.150


def test_growth_refuses_a_kick_above_small_signal():
    # a hold that carries the ring over the fit's top leaves no growth at k to read
    rec, truth = load_case("kick_big")
    with pytest.raises(m.MeasureError):
        m.growth_rate(rec, truth["t_release_min"], truth["f_hz"])


def test_growth_needs_a_small_signal_start():
    # the envelope is already over the fit's 150 mVpp top at the release given
    rec, truth = load_case("startup")
    with pytest.raises(m.MeasureError, match="already"):
        m.growth_rate(rec, t_release=6.5e-6, f=1e6)


def test_startup_figures():
    # t_start within 0.3 us, because the envelope is taken over one period
    rec, truth = load_case("startup")
    fig = m.ring_figures(rec, t_en=truth["t_en"], vdd=truth["vdd"])
    assert fig.f_mhz == pytest.approx(truth["f_hz"] / 1e6, rel=F_TOL_REL)
    assert fig.t_start_us == pytest.approx(truth["t_start_s"] * 1e6, abs=0.3)
    assert fig.power_uw == pytest.approx(truth["power_uw"], abs=0.5)
    assert fig.amp_min_mvpp == pytest.approx(truth["amp_pp"] * 1e3, abs=2)
    assert fig.phase_step_err_deg < PHASE_TOL and fig.quad_err_deg < PHASE_TOL
    assert m.supply_current_na(rec, 0.9e-6) == pytest.approx(truth["idis_na"], abs=0.5)


def test_supply_power_of_steady_ring():
    rec, truth = load_case("sine_good")
    f = m.frequency(rec).f
    assert m.supply_power_uw(rec, truth["vdd"], f) == pytest.approx(truth["power_uw"], abs=0.5)


def test_figures_need_whole_cycles_in_the_record():
    rec, _ = load_case("sine_good")
    with pytest.raises(RecordError, match="too short"):
        m.harmonics(rec, PHASES, 1e6, n_cycles=40)
