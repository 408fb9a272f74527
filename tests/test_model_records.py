"""Measurements of benches/model_records.py on transfers and figures of known answer."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_records", ROOT / "benches" / "model_records.py")
mr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mr)

FREQ = np.logspace(3, 7, 161)  # as the bench sweeps, 40 points a decade


def lossy(k, f0, freq=FREQ, pole=None):
    h = k / (1 + 1j * freq / f0)
    if pole:
        h = h / (1 + 1j * freq / pole)
    return h


def write_transfers(path, freq, columns, head=None):
    head = head or ["frequency"] + [n for n in columns for _ in (0, 1)]
    rows = [[f] + [x for n in columns for x in (columns[n][i].real, columns[n][i].imag)]
            for i, f in enumerate(freq)]
    path.write_text(" ".join(head) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in r) for r in rows) + "\n")


# ONE STAGE
@pytest.mark.parametrize("k, f0", [(1.58, 1.05e6), (3.16, 1.05e6), (1.58, 2.1e6)])
def test_stage_figures_known(k, f0):
    k_read, f45 = mr.stage_figures(FREQ, lossy(k, f0))
    assert k_read == pytest.approx(k, rel=1e-4)
    assert f45 == pytest.approx(f0, rel=2e-3)


def test_stage_figures_with_second_pole():
    # the pair's own lag moves the 45-degree point down: atan(f/f0) + atan(f/fp) = 45 deg
    f0, fp = 1.0e6, 20e6
    _, f45 = mr.stage_figures(FREQ, lossy(1.5, f0, pole=fp))
    x = f45
    assert math.degrees(math.atan(x / f0) + math.atan(x / fp)) == pytest.approx(45, abs=0.05)
    assert f45 < 0.97 * f0


def test_inverted_stage_refused():
    with pytest.raises(mr.RecordsError, match="inverted"):
        mr.stage_figures(FREQ, -lossy(1.58, 1e6))


def test_swapped_ratio_refused():
    with pytest.raises(mr.RecordsError):
        mr.stage_figures(FREQ, 1 / lossy(1.58, 1e6))


def test_no_low_frequency_point_refused():
    freq = np.logspace(5, 7, 81)
    with pytest.raises(mr.RecordsError, match="too near"):
        mr.stage_figures(freq, lossy(1.58, 1e6, freq))


def test_stage_figures_mismatched_lengths_refused():
    with pytest.raises(mr.RecordsError):
        mr.stage_figures(FREQ[:-1], lossy(1.58, 1e6))


# TRANSFER FILE
def test_transfers_read_back(tmp_path):
    columns = {f"h{s}": lossy(1.5 + 0.01 * s, 1e6 * s) for s in mr.STAGES}
    write_transfers(tmp_path / "t.txt", FREQ, columns)
    freq, h = mr.read_transfers(tmp_path / "t.txt")
    assert freq == pytest.approx(FREQ, rel=1e-8)
    for s in mr.STAGES:
        assert h[s] == pytest.approx(columns[f"h{s}"], rel=1e-8)
        assert mr.stage_figures(freq, h[s])[1] == pytest.approx(1e6 * s, rel=2e-3)


def test_missing_transfer_file_refused(tmp_path):
    with pytest.raises(mr.RecordsError, match="no transfer file"):
        mr.read_transfers(tmp_path / "absent.txt")


def test_missing_stage_column_refused(tmp_path):
    columns = {"h2": lossy(1.5, 1e6), "h3": lossy(1.5, 1e6)}
    write_transfers(tmp_path / "t.txt", FREQ, columns)
    with pytest.raises(mr.RecordsError, match="h4"):
        mr.read_transfers(tmp_path / "t.txt")


def test_garbled_transfer_file_refused(tmp_path):
    columns = {f"h{s}": lossy(1.5, 1e6) for s in mr.STAGES}
    write_transfers(tmp_path / "t.txt", FREQ, columns)
    lines = (tmp_path / "t.txt").read_text().splitlines()
    lines[40] = lines[40].replace(lines[40].split()[3], "nan")
    (tmp_path / "t.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(mr.RecordsError, match="garbled"):
        mr.read_transfers(tmp_path / "t.txt")


def test_truncated_transfer_file_refused(tmp_path):
    columns = {f"h{s}": lossy(1.5, 1e6) for s in mr.STAGES}
    write_transfers(tmp_path / "t.txt", FREQ, columns)
    text = (tmp_path / "t.txt").read_text()
    (tmp_path / "t.txt").write_text(text[: len(text) // 2])  # a cut line
    with pytest.raises(mr.RecordsError):
        mr.read_transfers(tmp_path / "t.txt")


# SPREAD AND STATISTICS
def test_relative_spread_known():
    dev = np.array([0.01, -0.01, 0.02, -0.02])
    samples = np.column_stack([1.5 * (1 + dev), 1.6 * (1 + dev), 1.7 * (1 + dev)])
    sigma, means = mr.relative_spread(samples)
    # each stage about its own mean, so the stages' own offsets do not count
    assert sigma == pytest.approx(math.sqrt(3 * np.sum(dev ** 2) / (12 - 3)), rel=1e-9)
    assert means == pytest.approx([1.5, 1.6, 1.7], rel=1e-12)
    sigma_2, _ = mr.relative_spread(np.column_stack([1.5 * (1 + 2 * dev)] * 3))
    assert sigma_2 == pytest.approx(2 * sigma, rel=1e-9)


@pytest.mark.parametrize("samples", [[[1.0, 1.0], [1.1, 0.9]], [[1.0, -1.0]] * 4,
                                     [[1.0, np.nan]] * 4, [1.0, 1.1, 0.9]])
def test_relative_spread_bad_input_refused(samples):
    with pytest.raises(mr.RecordsError):
        mr.relative_spread(samples)


def test_mean_3sigma_known():
    assert mr.mean_3sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert mr.mean_3sigma([2.0, 4.0, 6.0]) == pytest.approx(10.0)
    with pytest.raises(mr.RecordsError):
        mr.mean_3sigma([1.0, 2.0])
    with pytest.raises(mr.RecordsError):
        mr.mean_3sigma([1.0, np.inf, 2.0])


def test_draws_fixed_and_sized():
    a = mr.draw_stages(0.01, 0.02, n=200)
    b = mr.draw_stages(0.01, 0.02, n=200)
    assert a == b
    c = np.array([[s.c_scale for s in r] for r in a])
    g = np.array([[s.gm_scale for s in r] for r in a])
    assert np.std(c - 1) == pytest.approx(0.02, rel=0.1)
    assert np.std(g - 1) == pytest.approx(0.01, rel=0.1)
    assert abs(np.corrcoef(c.ravel(), g.ravel())[0, 1]) < 0.1


# PICKS
@pytest.mark.parametrize("temps, f, worst", [
    ([-40, 27, 85], [0.98, 1.00, 1.01], (-40, -0.02)),
    ([-40, 27, 85], [1.01, 1.00, 0.98], (85, -0.02)),
    ([85, 27, -40], [1.03, 1.00, 0.98], (85, 0.03)),
    ([85, 27, -40], [0.98, 1.00, 1.03], (-40, 0.03)),
])
def test_largest_drift_both_orders(temps, f, worst):
    t, d = mr.largest_drift(temps, f)
    assert t == worst[0]
    assert d == pytest.approx(worst[1], rel=1e-9)


def test_drift_without_reference_refused():
    with pytest.raises(mr.RecordsError, match="27"):
        mr.largest_drift([-40, 25, 85], [1.0, 1.0, 1.0])
    with pytest.raises(mr.RecordsError):
        mr.largest_drift([-40, 27, 85], [1.0, None, 1.0])


@pytest.mark.parametrize("codes, f, code", [
    ([24, 25, 26], [1.02e6, 1.004e6, 0.99e6], 25),
    ([26, 25, 24], [0.99e6, 1.004e6, 1.02e6], 25),
    ([24, 25, 26], [1.02e6, 1.011e6, 0.995e6], 26),
    ([26, 25, 24], [0.995e6, 1.011e6, 1.02e6], 26),
])
def test_nearest_code_both_orders(codes, f, code):
    assert mr.nearest_code(codes, f) == code


# BENCH LOG
def test_bench_figures_read(tmp_path):
    (tmp_path / "command.log").write_text("model: corner tt\nf_ring_mhz = 1.002860\n"
                                          "f_err_pct = 0.3746\n")
    assert mr.bench_figures(tmp_path / "command.log", ("f_ring_mhz", "f_err_pct")) == {
        "f_ring_mhz": 1.00286, "f_err_pct": 0.3746}


@pytest.mark.parametrize("text", ["f_err_pct = 0.3\n", "f_ring_mhz = 1.0\nf_ring_mhz = 1.1\n",
                                  "f_ring_mhz = fast\n", "f_ring_mhz = nan\n"])
def test_bench_figures_bad_log_refused(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(mr.RecordsError):
        mr.bench_figures(tmp_path / "command.log", ("f_ring_mhz",))


def test_bench_figures_missing_log_refused(tmp_path):
    with pytest.raises(mr.RecordsError, match="no bench log"):
        mr.bench_figures(tmp_path / "command.log", ("f_ring_mhz",))


# DIFFERENTIAL QUADRATURE
def ring_phasors(lags, common=None):
    """Phasors of the eight outputs, lag in degrees, 0.3 V each side; common adds to both sides."""
    h = {}
    for i, (a, b) in enumerate(mr.measure.DIFF_PAIRS):
        d = 0.3 * np.exp(-1j * math.radians(lags[i]))
        c = 0 if common is None else common[i]
        h[a] = np.array([0.7, d + c, 0])
        h[b] = np.array([0.7, -d + c, 0])
    return h


def test_differential_quad_known():
    assert mr.differential_quad_err(ring_phasors([0, 45, 90, 135])) == pytest.approx(0, abs=1e-9)
    assert mr.differential_quad_err(ring_phasors([0, 45, 91.5, 135])) == pytest.approx(1.5)
    assert mr.differential_quad_err(ring_phasors([0, 45, 90, 132])) == pytest.approx(3.0)


def test_differential_steps_known():
    steps = mr.differential_steps(ring_phasors([0, 45.5, 89.5, 135]))
    assert steps == pytest.approx([45.5, 44.0, 45.5, 45.0], abs=1e-9)
    assert sum(steps) == pytest.approx(180.0)


def test_common_mode_moves_single_ended_only():
    h = ring_phasors([0, 45, 90, 135], common=[0.01j, 0, 0, 0])  # in quadrature, so it turns the phases
    assert mr.differential_quad_err(h) == pytest.approx(0, abs=1e-9)
    assert mr.measure.phases_from(h).quad_err_deg > 1.0


def test_swapped_pair_caught():
    h = ring_phasors([0, 45, 90, 135])
    h["ph090"], h["ph270"] = h["ph270"], h["ph090"]
    assert mr.differential_quad_err(h) == pytest.approx(180, abs=1e-9)


def test_missing_or_dead_output_refused():
    h = ring_phasors([0, 45, 90, 135])
    del h["ph315"]
    with pytest.raises(mr.RecordsError, match="ph315"):
        mr.differential_quad_err(h)
    h = ring_phasors([0, 45, 90, 135])
    h["ph045"] = h["ph225"].copy()
    with pytest.raises(mr.RecordsError, match="no fundamental"):
        mr.differential_quad_err(h)
