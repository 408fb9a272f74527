"""The design's nominal parameters: the only model the production trim may use (R4).

Never a corner's values: the trim reads the part, and scales from it with these ratios.
Each constant names the run or the section that gave it.
"""
from __future__ import annotations

import math

import numpy as np

F_TARGET = 1.0e6  # Hz, specification
TRIM_TEMP = 27.0  # C, the trim's conditions (specification, freq_trimmed row)
TRIM_VDD = 1.2  # V

# -- capacitance per output against the 6-bit code -------------------------------------------
# Cu: the step per code of one pr_trim array, benches/trim_cap.sp at tt (cu_ff = 44.1565,
# C(63) - C(0) over 63; its worst code-step deviation from Cu is 0.18%).
CU = 44.16e-15  # F
# the array alone at code 0, off residual and its estimated wiring (trim_cap tt, c_ft00_ff).
C_ARRAY0 = 36.19e-15  # F
# whole C per output at the tt centre code (architecture section 3): 3.98 pF at code 24; the
# lead sizes the fixed MIM in pr_stage so that it holds.
FT_CENTRE = 24
C_CENTRE = 3.98e-12  # F
C0 = C_CENTRE - FT_CENTRE * CU  # F, the whole node at code 0 (2.920 pF; Cu/C0 = 1.512%)
R_LOSS = 40e3  # Ohm, loss resistor per output (architecture section 3)

# -- codes -----------------------------------------------------------------------------------
FT_MIN, FT_MAX = 0, 63
GT_MIN, GT_MAX = 0, 3
FT_DEFAULT = FT_CENTRE  # the trim register's reset: the typical design-centre code (section 2)
GT_DEFAULT = 3  # gt = 11, the highest k (section 2)
FT_MEASURE = 32  # the code of the trim's first run (section 5)

# designed k steps of the gain code, k(gt)/k(11) (architecture section 3: m in 4 levels about
# 3.3% of k apart; k = 1.425, 1.475, 1.525, 1.575 at the design centre)
K_RATIO = {0: 1.425 / 1.575, 1: 1.475 / 1.575, 2: 1.525 / 1.575, 3: 1.0}
K_MARGIN = 1.47  # the start-up margin the trim keeps (section 5)

# frequency shift with k, w0*tau - 1, worst compression shape (architecture section 1 table,
# planning integration; to be replaced by the lead's measured values). At k = sec(pi/4) the
# amplitude is zero and the ring is linear: no shift.
SHIFT_K = (math.sqrt(2.0), 1.45, 1.50, 1.60, 1.70)
SHIFT = (0.0, 0.001, 0.006, 0.022, 0.039)


def c_code(ft) -> float:
    """Whole capacitance per output at code ft (F)."""
    return C0 + np.asarray(ft, dtype=float) * CU


def shift(k: float) -> float:
    """w0*tau - 1 at loop gain k (linear between the table's points, flat beyond its ends)."""
    return float(np.interp(k, SHIFT_K, SHIFT))


def k_of_gt(k11: float, gt: int) -> float:
    """k at gain code gt, from k at gt = 11 and the designed steps."""
    return k11 * K_RATIO[int(gt)]


def f_nominal(ft, k: float = 1.50, r: float = R_LOSS) -> float:
    """The nominal ring's frequency at code ft and loop gain k (Hz)."""
    return (1.0 + shift(k)) / (2 * math.pi * r * c_code(ft))


def half_step(ft: int) -> float:
    """Half the relative frequency step between ft and ft + 1, Cu/(C(ft) + Cu) / 2."""
    return 0.5 * CU / (float(c_code(ft)) + CU)
