import json
import math

import numpy as np
import pytest

from pennon import model
from pennon.measure import rising_crossings

G = 1.0 / 76e3  # S, differential: 38 kOhm a side
C0, CU = 2.0e-12, 23.5e-15  # F, differential


def params(k=math.sqrt(2.0), shape="linear", step=0.04, **kw):
    grid = np.round(np.arange(-0.6, 0.6001, step), 6)
    v_in, v_out = np.meshgrid(grid, grid, indexing="ij")
    gm = k * G
    if shape == "linear":
        current = gm * v_in - G * v_out
    else:  # a pair that saturates at 0.2 V
        current = gm * 0.2 * np.tanh(v_in / 0.2) - G * v_out
    values = dict(corner="test", temp=27.0, vdd=1.2, grid=grid, current=current, c_zero=C0,
                  c_unit=CU, r_share_sil=0.428, tc_sil=3100e-6, tc_high=-2300e-6)
    values.update(kw)
    return model.Params(**values)


# CLOSED FORMS
def test_linear_ring_runs_at_one_over_2_pi_rc():
    p = params()
    osc = model.steady(p, 26)
    assert osc.f == pytest.approx(G / (2 * math.pi * (C0 + 26 * CU)), rel=2e-4)
    assert p.k == pytest.approx(math.sqrt(2.0), rel=1e-9)


def test_linear_ring_grows_at_the_closed_form_rate():
    k = 1.5
    p = params(k)
    tau = p.tau(0)
    ring = model.Ring(p, 0)
    period = 2 * math.pi * tau
    t, v = ring.run(1e-4 * np.sin(-np.arange(4) * math.pi / 4), 12 * period, period / 200)
    peaks = [np.max(np.abs(v[0][(t >= n * period) & (t < (n + 1) * period)])) for n in range(4, 12)]
    sigma = math.log(peaks[-1] / peaks[0]) / (7 * period)
    assert sigma == pytest.approx(model.growth_rate(k, tau), rel=0.01)
    assert model.growth_rate(k, tau) == pytest.approx((k / math.sqrt(2) - 1) / tau, rel=1e-12)
    crossings = rising_crossings(t, v[0], 0.0)
    f = 1 / np.mean(np.diff(crossings[-6:]))
    assert f == pytest.approx(model.growth_frequency(k, tau), rel=2e-3)
    assert model.k_from_growth(model.growth_rate(k, tau), 1 / tau) == pytest.approx(k, rel=1e-12)


def test_saturating_ring_settles_and_shifts_up():
    p = params(1.58, shape="tanh")
    osc = model.steady(p, 26)
    assert 0.1 < osc.amp_pp < 1.0
    assert osc.f > p.f_linear(26)
    assert osc.thd_pct > 0.1
    assert osc.step_err_deg < 0.05 and osc.quad_err_deg < 0.05


def test_no_oscillation_below_sec_pi_over_4():
    with pytest.raises(model.ModelError):
        model.steady(params(1.3, shape="tanh"), 26, max_periods=60)


def test_linear_ring_above_threshold_leaves_the_table():
    with pytest.raises(model.ModelError):
        model.steady(params(1.6), 26)


def test_one_heavy_stage_makes_phase_error():
    p = params(1.58, shape="tanh")
    heavy = (model.Stage(1.03, 1.0), model.Stage(), model.Stage(), model.Stage())
    light = (model.Stage(0.97, 1.0), model.Stage(), model.Stage(), model.Stage())
    a, b = model.steady(p, 26, stages=heavy), model.steady(p, 26, stages=light)
    assert 0.3 < a.quad_err_deg < 3 and 0.3 < b.quad_err_deg < 3
    assert a.lags[1] != pytest.approx(b.lags[1], abs=0.2)


# FITS
def test_f_45_of_a_single_pole():
    f = np.logspace(5, 7, 161)
    h = 1.58 / (1 + 1j * f / 1.0e6)
    assert model.f_45(f, h) == pytest.approx(1.0e6, rel=1e-3)
    with pytest.raises(model.ParameterError):
        model.f_45(f[:40], h[:40])  # the sweep ends before 45 degrees


def test_capacitance_line_from_the_end_codes():
    c0, cu = model.capacitance_line(G, G / (2 * math.pi * C0), G / (2 * math.pi * (C0 + 63 * CU)))
    assert c0 == pytest.approx(C0, rel=1e-12) and cu == pytest.approx(CU, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_stage_table_in_either_order(order):
    grid = np.array([-0.08, -0.04, 0.0, 0.04, 0.08])
    v_in, v_out = (x.ravel()[::order] for x in np.meshgrid(grid, grid, indexing="ij"))
    i_node = 2e-5 * v_in - 1e-5 * v_out
    got_grid, table = model.stage_table(v_in, v_out, i_node)
    assert np.allclose(got_grid, grid)
    assert table[4, 2] == pytest.approx(2e-5 * 0.08) and table[2, 0] == pytest.approx(1e-5 * 0.08)


def test_stage_table_refuses_a_short_sweep():
    grid = np.array([-0.04, 0.0, 0.04])
    v_in, v_out = (x.ravel() for x in np.meshgrid(grid, grid, indexing="ij"))
    with pytest.raises(model.ParameterError):
        model.stage_table(v_in[:-1], v_out[:-1], v_in[:-1])


def test_resistor_tcs_cancel_at_the_designed_share():
    p = params()
    hot = p.r_ratio(85.0)
    assert hot == pytest.approx(1 + (0.428 * 3100e-6 - 0.572 * 2300e-6) * 58, rel=1e-9)
    rsil_only = params(r_share_sil=0.999999)
    assert rsil_only.r_ratio(85.0) == pytest.approx(1 + 3100e-6 * 58, rel=1e-5)
    cold = p.at_temperature(-40.0)
    assert cold.g_load == pytest.approx(p.g_load / p.r_ratio(-40.0), rel=1e-9)
    assert cold.k == pytest.approx(p.k, rel=1e-9)


# PARAMETER FILES
def test_parameter_file_round_trip(tmp_path):
    p = params(1.58, shape="tanh", shift_k=(1.45, 1.6), shift=(0.001, 0.01))
    model.save(p, tmp_path / "p.json", "tests")
    q = model.load(tmp_path / "p.json")
    assert q.k == pytest.approx(p.k) and q.c_unit == CU
    assert model.table_shift(q, 1.525) == pytest.approx(0.0055)


def test_missing_parameter_file_is_refused(tmp_path):
    with pytest.raises(model.ParameterError, match="no parameter file"):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("damage", ["not json", "drop c_unit", "nan current", "short current",
                                    "uneven grid", "negative c", "no gain"])
def test_garbled_parameter_file_is_refused(tmp_path, damage):
    path = tmp_path / "p.json"
    model.save(params(1.58, shape="tanh"), path, "tests")
    data = json.loads(path.read_text())
    if damage == "not json":
        path.write_text(path.read_text()[:200])
    else:
        if damage == "drop c_unit":
            del data["c_unit"]
        elif damage == "nan current":
            data["current"][3][4] = float("nan")
        elif damage == "short current":
            data["current"] = data["current"][:-1]
        elif damage == "uneven grid":
            data["grid"][2] += 0.01
        elif damage == "negative c":
            data["c_zero"] = -1e-12
        elif damage == "no gain":
            data["current"] = (-G * np.meshgrid(data["grid"], data["grid"], indexing="ij")[1]).tolist()
        path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.load(path)


def test_the_nominal_file_loads():
    from pennon import nominal
    assert 1.5 < nominal.PARAMS.k < 1.65
    assert nominal.CU == pytest.approx(47.1e-15, rel=0.02)
    assert nominal.shift(1.4142) == pytest.approx(0.0, abs=5e-4)
    assert nominal.shift(1.59) > nominal.shift(1.5) > 0


# PHASE NOISE
def test_ring_sensitivity_closed_form():
    assert model.ring_sensitivity(4) == pytest.approx(0.25, rel=1e-12)
    assert model.ring_sensitivity(3) == pytest.approx(2 / (9 * 0.25), rel=1e-12)
    assert model.ring_sensitivity(8) < model.ring_sensitivity(4)


def kicked_sensitivity(p, code, node, phases, kick_rel=1e-2, periods_after=8, steps=200):
    """Gamma at each phase from charge kicks on the model's own ring: the phase that a small
    step dv on one node leaves once the amplitude has settled, times A/dv."""
    osc = model.steady(p, code)
    period = 1.0 / osc.f
    dt = period / steps
    ring = model.Ring(p, code)
    start = osc.v[:, 0]
    amp = osc.amp_pp / 2
    n_end = (periods_after + 1) * steps
    window = 4 * steps

    # fundamental phase of node 1 over the last four periods, on the reference's time grid
    def phase(v0, n_start):
        _, v = ring.run(v0, (n_end - n_start) * dt, dt)
        t = (np.arange(n_end - window, n_end + 1)[:-1]) * dt
        x = v[0, -window - 1:-1]
        return float(np.angle(np.sum(x * np.exp(-2j * math.pi * osc.f * t))))

    reference = phase(start, 0)
    gammas = []
    for j in range(phases):
        n_kick = j * steps // phases
        state = ring.run(start, n_kick * dt, dt)[1][:, -1].copy() if n_kick else start.copy()
        state[node] += kick_rel * amp
        shift = (phase(state, n_kick) - reference + math.pi) % (2 * math.pi) - math.pi
        gammas.append(shift / kick_rel)
    return np.array(gammas)


@pytest.mark.parametrize("node", [0, 2])
def test_kicked_ring_sensitivity_matches_the_equation(node):
    # A fine table, because the bilinear lookup's kinks on the coarse one move the kicked phase
    # by a few percent of the small kick.
    p = params(1.58, shape="tanh", step=0.01)
    gammas = kicked_sensitivity(p, 26, node, phases=12)
    assert np.mean(gammas ** 2) == pytest.approx(model.ring_sensitivity(4), rel=0.08)
    # an LC tank's 1/2 is twice as much, and would fail
    assert abs(np.mean(gammas ** 2) - 0.5) > 0.15
    # the sensitivity swings through zero twice a cycle
    assert gammas.max() > 0.4 and gammas.min() < -0.4


def test_phase_noise_uses_the_ring_sensitivity():
    freq = np.array([1e5, 1e7])
    p = params(1.58, shape="tanh", noise_freq=freq, noise_current=np.array([1e-12, 1e-12]))
    osc = model.steady(p, 26)
    q_max = p.c_code(26) * osc.amp_pp / 2
    want = 10 * math.log10(4 * 0.25 * 1e-24 / (2 * q_max ** 2 * (2 * math.pi * 1e4) ** 2))
    assert model.phase_noise_dbc(p, osc, 26, 1e4) == pytest.approx(want, abs=1e-9)
    assert model.phase_noise_dbc(p, osc, 26, 1e5) == pytest.approx(want - 20, abs=1e-9)
