"""benches/supply_lf_post.py, run as the supply_lf bench runs it, on a ring record with a known tone."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pennon.record import PHASES, write_record

ROOT = Path(__file__).resolve().parents[1]
F0 = 1.0e6
F_TONE = 20e3
DT = 2e-9


def ring_phases(t, beta):
    """Eight phases 45 degrees apart, 500 mVpp differential, FM of depth beta at the tone."""
    phase = 2 * math.pi * F0 * t + beta * np.sin(2 * math.pi * F_TONE * t - math.pi / 2)
    return [0.7 + 0.125 * np.cos(phase - k * math.pi / 4) for k in range(8)]


def run_post(tmp_path, t_end=70e-6, beta=0.02, sidecar="codes ft=26 gt=11 temp=27 vdd=1.2 rng=0 ftone=20000 run=supply_lf"):
    t = np.arange(0, t_end + DT / 2, DT)
    names = ["time"] + [f"v({p})" for p in PHASES] + ["i(vsup)"]
    write_record(tmp_path / "supply_lf.txt", names, [t, *ring_phases(t, beta), -1e-4 + 0 * t])
    if sidecar is not None:
        (tmp_path / "supply_lf.meta").write_text(sidecar + "\n")
    env = {"PATH": os.environ.get("PATH", ""), "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "supply_lf_post.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line and not line.startswith("supply_lf"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def test_known_fm_gives_its_sideband_and_sign(tmp_path):
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["sideband_dbc"] == pytest.approx(-40.0, abs=0.1)
    # ten cycles of a carrier swept by 400 Hz
    assert figures["f_mhz"] == pytest.approx(1.0, rel=5e-4)
    # +0.02 rad at 20 kHz on 1 MHz from 20 mV is +2%/V
    assert "df/dVDD at the tone +2.00" in done.stdout
    assert "sideband_long_dbc" not in figures


def test_long_record_also_gets_the_spectrum(tmp_path):
    done, figures = run_post(tmp_path, t_end=620e-6)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["sideband_long_dbc"] == pytest.approx(figures["sideband_dbc"], abs=0.2)


def test_record_without_its_tone_refused(tmp_path):
    done, figures = run_post(tmp_path, sidecar="codes ft=26 gt=11 temp=27 vdd=1.2 run=supply_lf")
    assert done.returncode != 0
    assert "tone is nan" in done.stdout
    assert figures == {}


def test_short_record_refused(tmp_path):
    done, figures = run_post(tmp_path, t_end=40e-6)
    assert done.returncode != 0
    assert "no figure" in done.stdout
    assert "sideband_dbc" not in figures
