"""Post script of the `supply` bench: the sidebands that a 20 mV, 200 kHz tone on VDD makes.

Reads $SIGNOFF_DIR/supply.txt (and supply.meta), runs the shared sustained-oscillation check
(pennon.measure, R5), then for each differential pair takes the spectrum of the last 40 us
(4-term Blackman-Harris window, zero-padded 8x), the carrier at the ring's frequency f0 and the
two sidebands at f0 - 200 kHz and f0 + 200 kHz (each the largest bin within +-20 kHz of where it
should be), and prints the largest sideband of the four pairs against its carrier:
sideband_dbc = ... (and the carrier frequency, f_mhz). Exits non-zero with no figure otherwise.
"""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon import nominal  # noqa: E402
from pennon.measure import DIFF_PAIRS, MeasureError, check_sustained, differential  # noqa: E402
from pennon.record import RecordError, check_meta, read_record  # noqa: E402

F_TONE = 200e3  # Hz, the supply tone
SPAN = 40e-6  # s analysed (architecture section 4: >= 40 us)


def blackman_harris(n: int) -> np.ndarray:
    x = 2 * np.pi * np.arange(n) / (n - 1)
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def line_level(freqs, mag, f, width=20e3) -> float:
    m = np.abs(freqs - f) <= width
    if not m.any():
        raise MeasureError(f"no spectrum bin near {f / 1e3:.1f} kHz")
    return float(mag[m].max())


def sidebands(t, x, f0):
    n = len(t)
    dt = (t[-1] - t[0]) / (n - 1)
    w = blackman_harris(n)
    spec = np.abs(np.fft.rfft((x - x.mean()) * w, 8 * n))
    freqs = np.fft.rfftfreq(8 * n, dt)
    c = line_level(freqs, spec, f0)
    lo = line_level(freqs, spec, f0 - F_TONE)
    hi = line_level(freqs, spec, f0 + F_TONE)
    return 20 * math.log10(lo / c), 20 * math.log10(hi / c)


def main(argv) -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else run_dir / "supply.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", nominal.TRIM_VDD))
    temp = float(os.environ.get("SIGNOFF_TEMP", nominal.TRIM_TEMP))
    try:
        rec = read_record(path)
        check_meta(rec, nominal.FT_DEFAULT, nominal.GT_DEFAULT, temp, vdd)
        s = check_sustained(rec)
        rec.require_span(rec.t_end - SPAN, "the sideband window (40 us)")
        m = rec.t >= rec.t_end - SPAN
        worst = -math.inf
        for p in DIFF_PAIRS:
            lo, hi = sidebands(rec.t[m], differential(rec, p)[m], s.freq.f)
            print(f"supply: {p[0]}-{p[1]}: lower {lo:.2f} dBc, upper {hi:.2f} dBc")
            worst = max(worst, lo, hi)
    except (RecordError, MeasureError) as e:
        print(f"supply_post: no figure: {type(e).__name__}: {e}")
        return 1
    print(f"f_mhz = {s.freq.f / 1e6:.6f}")
    print(f"sideband_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
