"""benches/ring_post.py, run as the ring bench runs it, on records written from the cases."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from gen_cases import load_case
from pennon.record import PHASES, Meta, write_record

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ["f_mhz", "phase_step_err_deg", "quad_err_deg", "t_start_us", "power_uw",
           "amp_min_mvpp"]


def run_post(tmp_path, case, meta):
    rec, truth = load_case(case)
    names = ["time"] + [f"v({p})" for p in PHASES] + ["i(vsup)"]
    write_record(tmp_path / "ring.txt", names, [rec[n] for n in names], meta)
    env = {"PATH": os.environ.get("PATH", ""), "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_post.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("ring_post"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures, truth


def test_prints_every_ring_figure(tmp_path):
    done, figures, truth = run_post(tmp_path, "startup", Meta(26, 3, 27.0, 1.2, "r1", {"rng": "0"}))
    assert done.returncode == 0, done.stdout + done.stderr
    assert list(figures) == FIGURES
    assert figures["f_mhz"] == pytest.approx(1.0, rel=1e-5)
    assert figures["t_start_us"] == pytest.approx(truth["t_start_s"] * 1e6, abs=0.3)
    assert figures["power_uw"] == pytest.approx(truth["power_uw"], abs=0.5)
    assert figures["amp_min_mvpp"] == pytest.approx(450, abs=2)


def test_decaying_ring_prints_no_ring_figure(tmp_path):
    done, figures, _ = run_post(tmp_path, "decay_large", Meta(26, 3, 27.0, 1.2, "r1", {"rng": "0"}))
    assert done.returncode != 0
    assert "not sustained" in done.stdout
    assert not set(figures) & set(FIGURES)


def test_dead_ring_prints_the_record_as_a_start_up_bound(tmp_path):
    done, figures, _ = run_post(tmp_path, "dead", Meta(26, 3, 27.0, 1.2, "r1", {"rng": "0"}))
    assert done.returncode == 0, done.stdout
    assert "lower bound" in done.stdout
    assert set(figures) == {"t_start_us"}
    assert figures["t_start_us"] > 20


def test_stale_sidecar_refused(tmp_path):
    done, figures, _ = run_post(tmp_path, "startup", Meta(26, 3, 85.0, 1.2, "r1", {"rng": "0"}))
    assert done.returncode != 0
    assert "stale record" in done.stdout
    assert figures == {}


def test_record_of_the_other_range_is_refused(tmp_path):
    done, figures, _ = run_post(tmp_path, "startup", Meta(26, 3, 27.0, 1.2, "r1", {"rng": "1"}))
    assert done.returncode == 2
    assert "rng=1 (asked 0)" in done.stdout
    assert figures == {}


def test_record_without_range_is_refused(tmp_path):
    done, figures, _ = run_post(tmp_path, "startup", Meta(26, 3, 27.0, 1.2, "r1"))
    assert done.returncode == 2
    assert "rng=nothing" in done.stdout
