"""Post script of the supply bench, which prints the sidebands that a tone on VDD makes."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon import nominal  # noqa: E402
from pennon.measure import (DIFF_PAIRS, SUSTAIN_SPAN, MeasureError, check_sustained,  # noqa: E402
                            differential)
from pennon.record import RecordError, check_meta, read_record  # noqa: E402

F_TONE = 200e3  # Hz, the deck's tone on VDD
SPAN = 40e-6  # s, analysed at the end of the record, four times as long at 250 kHz


def blackman_harris(n: int) -> np.ndarray:
    """Four-term Blackman-Harris window."""
    x = 2 * np.pi * np.arange(n) / (n - 1)
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def line_level(freqs, magnitude, f, width=20e3) -> float:
    """The largest bin within width of f."""
    near = np.abs(freqs - f) <= width
    if not near.any():
        raise MeasureError(f"no spectrum bin near {f / 1e3:.1f} kHz")
    return float(magnitude[near].max())


def sidebands(t, x, f0):
    """Lower and upper sideband at f0 -+ F_TONE, in dBc."""
    n = len(t)
    dt = (t[-1] - t[0]) / (n - 1)

    # windowed, zero-padded eight times
    spectrum = np.abs(np.fft.rfft((x - x.mean()) * blackman_harris(n), 8 * n))
    freqs = np.fft.rfftfreq(8 * n, dt)

    carrier = line_level(freqs, spectrum, f0)
    lower = line_level(freqs, spectrum, f0 - F_TONE)
    upper = line_level(freqs, spectrum, f0 + F_TONE)
    return 20 * math.log10(lower / carrier), 20 * math.log10(upper / carrier)


def main(argv) -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else run_dir / "supply.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", nominal.TRIM_VDD))
    temp = float(os.environ.get("SIGNOFF_TEMP", nominal.TRIM_TEMP))
    rng = int(float(os.environ.get("SIGNOFF_RNG", 0)))
    scale = nominal.RANGE_SCALE[rng]

    # RECORD AND SUSTAINED CHECK
    try:
        rec = read_record(path)
        check_meta(rec, nominal.FT_DEFAULT, nominal.GT_DEFAULT, temp, vdd, rng=rng)
        sustained = check_sustained(rec, span=SUSTAIN_SPAN * scale)
        span = SPAN * scale
        rec.require_span(rec.t_end - span, f"the sideband window ({span * 1e6:g} us)")

        # WORST SIDEBAND OF THE FOUR PAIRS
        late = rec.t >= rec.t_end - span
        worst = -math.inf
        for pair in DIFF_PAIRS:
            lower, upper = sidebands(rec.t[late], differential(rec, pair)[late],
                                     sustained.freq.f)
            print(f"supply: {pair[0]}-{pair[1]}: lower {lower:.2f} dBc, upper {upper:.2f} dBc")
            worst = max(worst, lower, upper)
    except (RecordError, MeasureError) as e:
        print(f"supply_post: no figure: {type(e).__name__}: {e}")
        return 1
    print(f"f_mhz = {sustained.freq.f / 1e6:.6f}")
    print(f"sideband_dbc = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
