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
# Cu: the step per code of one pr_trim array, benches/trim_cap.sp at tt (`make trim-cap`,
# schematic: cu_ff = 47.150; worst code-step deviation from Cu under 0.2%).
CU = 47.15e-15  # F
# the array alone at code 0: off residual and its estimated wiring (trim_cap tt, residual_ff).
C_ARRAY0 = 36.21e-15  # F
# The whole node as the ring sees it, in units of Cu: the ring at tt, gt = 11, drawn core
# extracted (tools/simrun tt benches/ring.sp view=extracted ftc=0, 24, 63: f = 1.41435,
# 1.02582, 0.70907 MHz), with f taken as 1/C: C(0)/C(24) = 0.7253 and C(63)/C(24) = 1.4467,
# so C(0) = 63.35 Cu. This is the frequency's capacitance, in which the loads' and pairs'
# output resistance (R_eff below R) and every parasitic count.
FT_CENTRE = 26  # 1 MHz at tt, gt = 11
C0 = 63.35 * CU  # F, 2.987 pF (Cu/C0 = 1.579%)
C_CENTRE = C0 + FT_CENTRE * CU  # F, 4.213 pF
# R_eff: the ring's linear frequency at code 24, 1.02582 MHz over 1 + shift(1.5774), so
# R_eff = 1/(2 pi f C(24)) = 38.2 kOhm against the 40.1 kOhm loss resistor
R_LOSS = 38.17e3  # Ohm

# -- codes -----------------------------------------------------------------------------------
FT_MIN, FT_MAX = 0, 63
GT_MIN, GT_MAX = 0, 3
FT_DEFAULT = FT_CENTRE  # the trim register's reset: the typical design-centre code (section 2)
GT_DEFAULT = 3  # gt = 11, the highest k (section 2)
FT_MEASURE = 32  # the code of the trim's first run (section 5)

# k steps of the gain code, k(gt)/k(11): benches/stage_k.sp at tt (`make stage-k`, schematic:
# k = 1.43757, 1.48354, 1.53009, 1.57735 for gt = 00, 01, 10, 11)
K_RATIO = {0: 1.43757 / 1.57735, 1: 1.48354 / 1.57735, 2: 1.53009 / 1.57735, 3: 1.0}

# GAIN WINDOW OVER THE BOX
# The code is chosen at 27 C, 1.2 V but must hold over -40..85 C, 1.08..1.32 V: k at the box's
# low end keeps the start-up margin K_START, at its high end stays under K_THD (THD 3%).
# Window: architecture section 3 (k after trim 1.45..1.58 over the whole box).
K_START = 1.45
K_THD = 1.58
# k over the box against k at 27 C, 1.2 V, worst of the five corners and both ends of the gain
# code: `make k-box` (schematic): 1.5691 at ff_wcs, 85 C, 1.08 V against 1.5754 (gt = 11), and
# 1.5903 at ss_bcs, 85 C, 1.08 V against 1.5829 (gt = 11)
BOX_LOW = 1.5691 / 1.5754
BOX_HIGH = 1.5903 / 1.5829
# k read from the start-up growth against k from the stage AC bench, tt, gt = 11 (design notes,
# item 17: 1.5885 read, 1.5737 AC)
READ_BIAS = 1.5885 / 1.5737

# frequency shift with k, w0*tau - 1 (f = (1 + shift)/(2 pi R C)): the ring at tt, code 24,
# each gain code (`make ring-codes`, schematic): steady f = 0.98402, 0.98328, 0.98840,
# 0.99700 MHz at k = 1.4337, 1.4808, 1.5279, 1.5754, against the linear frequency 0.98405 MHz
# (the growth at gt = 00 over 7..14 us, 0.99766 MHz, divided by k/sqrt(2); the steady ring at
# gt = 00, 211 mVpp, runs at 0.98402). At k = sec(pi/4) the amplitude is zero and the ring is
# linear: no shift; near it the shift is slightly negative (gt = 01 runs 0.08% below). The
# point at k = 1.70 is the last segment's slope carried on (no code reaches it at tt;
# mismatch and the fast corner can).
SHIFT_K = (math.sqrt(2.0), 1.4337, 1.4808, 1.5279, 1.5754, 1.70)
SHIFT = (0.0, 0.0000, -0.0008, 0.0044, 0.0132, 0.0363)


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
