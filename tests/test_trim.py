"""The production trim on synthetic chips: R, C and k spreads the trim does not know."""
import math

import pytest

from pennon import measure as m
from pennon import model
from pennon import nominal
from pennon.record import StaleRecord
from pennon.synth import SynthChip
from pennon.trim import TrimError, choose_ft, choose_gt, predict_f, trim

F_TOL = 0.01  # the freq_trimmed row
K_TOL = 0.01  # k read from the start-up of a tanh ring, relative

SPREADS = [  # R scale, C scale, k at gt = 11
    (1.00, 1.00, 1.55),
    (0.80, 0.90, 1.55),  # RC x0.72, the fast end of the trim's reach
    (1.20, 1.10, 1.55),  # RC x1.32, the slow end
    (0.90, 1.05, 1.60),
    (1.10, 0.95, 1.50),
    (1.05, 1.02, 1.65),
]


@pytest.mark.parametrize("r, c, k11", SPREADS)
def test_trim_reaches_1mhz(tmp_path, r, c, k11):
    chip = SynthChip(tmp_path, r_scale=r, c_scale=c, k11=k11)
    res = trim(chip)
    assert len(res.readings) <= 3
    assert abs(res.f_hz / 1e6 - 1) <= F_TOL, res
    assert res.k11 == pytest.approx(k11, rel=K_TOL)
    assert res.gt == choose_gt(k11)[0]  # the k read picks the gain code the true k would
    assert chip.codes == (res.ft, res.gt)
    # an independent run at the final codes reads the same frequency
    f = m.check_sustained(chip.run("check")).freq.f
    assert abs(f / 1e6 - 1) <= F_TOL
    assert f == pytest.approx(res.f_hz, rel=1e-9)


@pytest.mark.parametrize("r, c, k11", SPREADS[:3])
def test_trim_reaches_250khz_in_the_low_range(tmp_path, r, c, k11):
    # rng = 1: four times the impedance at the same shape, so four times the time scale
    chip = SynthChip(tmp_path, r_scale=4 * r, c_scale=c, k11=k11, t_stop=100e-6, dt=8e-9)
    chip.set_range(1)
    res = trim(chip)
    assert res.f_target == 250e3
    assert abs(res.f_hz / 250e3 - 1) <= F_TOL, res
    assert res.k11 == pytest.approx(k11, rel=K_TOL)
    assert res.gt == choose_gt(k11)[0]
    assert chip.run("check").meta.rng == 1


def test_record_of_the_other_range_refused(tmp_path):
    chip = SynthChip(tmp_path, mode="stale")
    chip.run("r1")
    chip.set_range(1)
    err = _refused(chip, "record")
    assert "rng=0 (asked 1)" in str(err)


def _refused(chip, reason):
    with pytest.raises(TrimError) as e:
        trim(chip)
    assert e.value.reason == reason, e.value
    assert chip.codes == (nominal.FT_DEFAULT, nominal.GT_DEFAULT)
    return e.value


def test_chip_that_never_oscillates_refused(tmp_path):
    chip = SynthChip(tmp_path, mode="dead")
    chip.set_codes(40, 1)
    err = _refused(chip, "no_oscillation")
    assert len(err.result.readings) == 1


def test_decaying_chip_refused(tmp_path):
    err = _refused(SynthChip(tmp_path, mode="decays"), "no_oscillation")
    assert "decaying" in str(err)


def test_unread_k_refused(tmp_path):
    # a start-up far above small signal: k cannot be read, and gt = 11 is never kept on a guess
    _refused(SynthChip(tmp_path, mode="kick_big"), "k_unread")


def test_no_gain_code_meets_margin_refused(tmp_path):
    # k = 1.46 at gt = 11 oscillates at 27 C, 1.2 V but not with margin over the box
    _refused(SynthChip(tmp_path, mode="low_margin"), "k_margin")


def test_too_much_gain_refused(tmp_path):
    # even gt = 00 leaves k above the THD bound at the box's high end
    _refused(SynthChip(tmp_path, k11=1.85, kick=0.01), "k_window")


def test_out_of_reach_part_refused(tmp_path):
    # RC 1.6x nominal: no code reaches 1 MHz
    _refused(SynthChip(tmp_path, r_scale=1.6, t_stop=40e-6), "ft_range")


def test_part_dead_at_the_chosen_code_refused(tmp_path):
    # the reading at gt = 11 picks a lower code at which this part does not oscillate
    err = _refused(SynthChip(tmp_path, mode="steep_steps", k11=1.58), "verify")
    assert len(err.result.readings) == 2


def test_stale_record_refused(tmp_path):
    err = _refused(SynthChip(tmp_path, mode="stale"), "record")
    assert "stale record" in str(err)
    assert isinstance(err.__context__, StaleRecord)


def test_k_read_from_synthetic_ring(tmp_path):
    for k11 in (1.47, 1.55, 1.65):
        chip = SynthChip(tmp_path, k11=k11)
        chip.set_codes(32, 3)
        rec = chip.run("k")
        f = m.check_sustained(rec).freq.f
        g = m.growth_rate(rec, chip.t_release, f)
        assert model.k_from_growth(g.sigma, 2 * math.pi * f) == pytest.approx(k11, rel=K_TOL)


def test_model_picks_centre_code_for_nominal_part():
    # a nominal part read at ft = 32: the model's own prediction lands on the centre code
    k11 = 1.575
    f32 = nominal.f_nominal(32, k11)
    gt, _ = choose_gt(k11)
    ft, ok = choose_ft(f32, k11, gt, f_target=nominal.f_nominal(nominal.FT_CENTRE,
                                                                   nominal.k_of_gt(k11, gt)))
    assert ok and ft == nominal.FT_CENTRE
    assert predict_f(f32, k11, ft, gt) == pytest.approx(
        nominal.f_nominal(ft, nominal.k_of_gt(k11, gt)), rel=1e-12)


def test_out_of_reach_code_choice():
    f32 = nominal.f_nominal(32, 1.575) / 1.6
    ft, ok = choose_ft(f32, 1.575, 3)
    assert not ok and ft == nominal.FT_MIN


def test_gain_code_choice():
    # the lowest code whose k holds K_START at the box's low end, in both orders of k
    for k11 in (1.66, 1.60, 1.55, 1.51):
        gt, why = choose_gt(k11)
        assert gt is not None, why
        k = nominal.k_of_gt(k11, gt) / nominal.READ_BIAS
        assert k * nominal.BOX_LOW >= nominal.K_START
        assert k * nominal.BOX_HIGH <= nominal.K_THD
        if gt > 0:
            below = nominal.k_of_gt(k11, gt - 1) / nominal.READ_BIAS
            assert below * nominal.BOX_LOW < nominal.K_START
    assert choose_gt(1.66)[0] < choose_gt(1.51)[0]
    assert choose_gt(1.46) == (None, pytest.approx(choose_gt(1.46)[1]))
    assert choose_gt(1.46)[1].startswith("k_margin")
    assert choose_gt(1.85)[1].startswith("k_window")


def test_trim_array_budget_window():
    # the array's budget: reach and step against the tt centre code
    centre = float(nominal.c_code(nominal.FT_CENTRE))
    assert nominal.c_code(0) / centre <= 0.735
    assert max(2 * nominal.half_step(ft) for ft in range(3, 63)) <= 0.015


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending): C(63) is 1.414 of the tt "
                   "centre against 1.43, after the fixed MIM was re-centred for the drawn wiring")
def test_trim_array_reach_above_centre():
    assert nominal.c_code(63) / nominal.c_code(nominal.FT_CENTRE) >= 1.43


@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending): the step is 1.55% at code "
                   "0 1.53% at code 1 and 1.51% at code 2, against 1.5%, after the re-centring")
def test_trim_step_at_every_code():
    assert max(2 * nominal.half_step(ft) for ft in range(63)) <= 0.015
