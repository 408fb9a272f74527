"""Post script of the low-frequency supply bench: the sidebands of a 20 kHz tone on VDD."""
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
from pennon.sideband import worst_pair  # noqa: E402

F_TONE = 20e3  # Hz, the deck's tone on VDD
V_TONE = 20e-3  # V peak
LONG = 600e-6  # s, a record at least this long also gets the windowed spectrum


def blackman_harris(n: int) -> np.ndarray:
    x = 2 * np.pi * np.arange(n) / (n - 1)
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def spectrum_sidebands(t, x, f0: float) -> tuple[float, float]:
    """Lower and upper sideband at f0 -+ F_TONE in dBc, from a Blackman-Harris spectrum."""
    n = len(t)
    dt = (t[-1] - t[0]) / (n - 1)
    magnitude = np.abs(np.fft.rfft((x - x.mean()) * blackman_harris(n), 8 * n))
    freqs = np.fft.rfftfreq(8 * n, dt)

    def line(f):
        near = np.abs(freqs - f) <= 0.25 * F_TONE
        return float(magnitude[near].max())

    carrier = line(f0)
    return (20 * math.log10(line(f0 - F_TONE) / carrier),
            20 * math.log10(line(f0 + F_TONE) / carrier))


def main(argv) -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else run_dir / "supply_lf.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", nominal.TRIM_VDD))
    temp = float(os.environ.get("SIGNOFF_TEMP", nominal.TRIM_TEMP))

    try:
        rec = read_record(path)
        check_meta(rec, nominal.FT_DEFAULT, nominal.GT_DEFAULT, temp, vdd)
        tone = float(rec.meta.fields.get("ftone", "nan"))
        if not math.isclose(tone, F_TONE, rel_tol=1e-6):
            raise RecordError(f"the record's tone is {tone:g} Hz, the post reads {F_TONE:g} Hz")
        sustained = check_sustained(rec)

        # LAST TONE PERIOD
        t1 = rec.t_end
        t0 = t1 - 1 / F_TONE
        worst, sidebands, every = worst_pair(rec, F_TONE, t0, t1)
        for name, s in every.items():
            print(f"supply_lf: {name}: lower {s.lower_dbc:.2f} dBc, upper {s.upper_dbc:.2f} dBc, "
                  f"phase {s.phase_dev_rad * 1e3:.3f} mrad, amplitude {s.amp_dev * 1e2:.4f} %")

        # the pushing that the tone shows, signed: the FM in phase with the tone over its amplitude
        pushing = sidebands.freq_in_phase_hz / sidebands.f0 / V_TONE * 100
        print(f"supply_lf: {worst}: df/dVDD at the tone {pushing:+.3f} %/V")

        # SPECTRUM OF A LONG RECORD
        if rec.t_end - LONG >= rec.t_start:
            late = rec.t >= rec.t_end - LONG
            long_worst = -math.inf
            for pair in DIFF_PAIRS:
                lower, upper = spectrum_sidebands(rec.t[late], differential(rec, pair)[late],
                                                  sustained.freq.f)
                print(f"supply_lf: {pair[0]}-{pair[1]} spectrum over {LONG * 1e6:.0f} us: "
                      f"lower {lower:.2f} dBc, upper {upper:.2f} dBc")
                long_worst = max(long_worst, lower, upper)
            print(f"sideband_long_dbc = {long_worst:.3f}")
    except (RecordError, MeasureError) as e:
        print(f"supply_lf_post: no figure: {type(e).__name__}: {e}")
        return 1
    print(f"f_mhz = {sustained.freq.f / 1e6:.6f}")
    print(f"sideband_dbc = {sidebands.worst_dbc:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
