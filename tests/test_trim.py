"""The production trim on synthetic chips (pennon.synth): the ring's equations with R, C and k
spreads the trim does not know. Limits: 1 MHz within 1% after trim (freq_trimmed), at most
three runs, gt the lowest code with k >= 1.47, default codes left on a refusal."""
import math

import pytest

from pennon import measure as m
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
    assert res.flags == []
    assert res.k11 == pytest.approx(k11, rel=K_TOL)
    assert res.gt == choose_gt(k11)  # the k read picks the gain code the true k would
    assert chip.codes == (res.ft, res.gt)
    # an independent run at the final codes reads the same frequency
    f = m.check_sustained(chip.run("check")).freq.f
    assert abs(f / 1e6 - 1) <= F_TOL
    assert f == pytest.approx(res.f_hz, rel=1e-9)


def test_chip_that_never_oscillates_refused(tmp_path):
    chip = SynthChip(tmp_path, mode="dead")
    chip.set_codes(40, 1)
    with pytest.raises(TrimError, match="no oscillation at gt = 11") as e:
        trim(chip)
    assert chip.codes == (nominal.FT_DEFAULT, nominal.GT_DEFAULT)
    assert len(e.value.result.readings) == 1


def test_decaying_chip_refused(tmp_path):
    chip = SynthChip(tmp_path, mode="decays")
    with pytest.raises(TrimError, match="decaying"):
        trim(chip)
    assert chip.codes == (nominal.FT_DEFAULT, nominal.GT_DEFAULT)


def test_no_gain_code_meets_margin_is_flagged(tmp_path):
    # k = 1.46 at gt = 11: it oscillates, but no code keeps k >= 1.47; gt stays 11 (the
    # default), the part is flagged, and the frequency is still trimmed
    chip = SynthChip(tmp_path, mode="low_margin")
    res = trim(chip)
    assert res.gt == nominal.GT_DEFAULT
    assert any(f.startswith("k_margin") for f in res.flags)
    assert abs(res.f_hz / 1e6 - 1) <= F_TOL


def test_stale_record_refused(tmp_path):
    chip = SynthChip(tmp_path, mode="stale")
    with pytest.raises(TrimError, match="stale record") as e:
        trim(chip)
    assert isinstance(e.value.__context__, StaleRecord)
    assert chip.codes == (nominal.FT_DEFAULT, nominal.GT_DEFAULT)


def test_k_read_from_synthetic_ring(tmp_path):
    for k11 in (1.47, 1.55, 1.65):
        chip = SynthChip(tmp_path, k11=k11)
        chip.set_codes(32, 3)
        rec = chip.run("k")
        f = m.check_sustained(rec).freq.f
        g = m.growth_rate(rec, chip.t_release, f)
        assert m.k_from_growth(g.sigma, 2 * math.pi * f) == pytest.approx(k11, rel=K_TOL)


def test_model_picks_centre_code_for_nominal_part():
    # a nominal part read at ft = 32: the model's own prediction lands on the centre code
    k11 = 1.575
    f32 = nominal.f_nominal(32, k11)
    gt = choose_gt(k11)
    ft, ok = choose_ft(f32, k11, gt, f_target=nominal.f_nominal(nominal.FT_CENTRE,
                                                                   nominal.k_of_gt(k11, gt)))
    assert ok and ft == nominal.FT_CENTRE
    assert predict_f(f32, k11, ft, gt) == pytest.approx(
        nominal.f_nominal(ft, nominal.k_of_gt(k11, gt)), rel=1e-12)


def test_out_of_reach_part_flagged():
    # RC 1.6x nominal: no code reaches 1 MHz
    f32 = nominal.f_nominal(32, 1.575) / 1.6
    ft, ok = choose_ft(f32, 1.575, 3)
    assert not ok and ft == nominal.FT_MIN


def test_gain_code_choice():
    assert choose_gt(1.575) == 1  # 1.475 >= 1.47
    assert choose_gt(1.55) == 2  # 1.452 < 1.47 <= 1.501
    assert choose_gt(1.50) == 3
    assert choose_gt(1.46) is None


def test_trim_array_budget_window():
    # architecture section 3: C(0) <= 0.735, C(63) >= 1.43 of the tt centre, steps <= 1.5%
    c24 = float(nominal.c_code(24))
    assert nominal.c_code(0) / c24 <= 0.735
    assert nominal.c_code(63) / c24 >= 1.43
    assert max(2 * nominal.half_step(ft) for ft in range(63)) <= 0.015
