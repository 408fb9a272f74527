"""A synthetic chip for the trim's tests: the ring's equations, not a circuit.

Four normalised lossy integrators, the differential output v_i of stage i:

    tau * dv_i/dt = -v_i + k * L * tanh(u_i / L),   u_1 = -v_4 (the crossover), u_i = v_(i-1)

with tau = R*C(ft), C(ft) the nominal array scaled by the part's capacitor spread, R the loss
resistor scaled by its spread, and k = k11 * (the designed step of gt). The bias comes up at en,
rdy 0.5 us later, and the kick puts a small step on v1 1 us after rdy (R3). Single-ended phases
are vcm +- v_i/2 (ph000 = o1p, ph045 = o2p, ..., ph180 = o1n, ...). The supply current is a
settling bias current plus a term in the swing. Deterministic: no randomness anywhere.

Modes, for the cases the trim must handle:
  good        oscillates; k11 as given
  dead        k = 1.2 at every code: never oscillates
  low_margin  k11 = 1.46: oscillates at gt = 11, and no gain code keeps k >= 1.47
  decays      k = 1.408 at every code, kicked hard, knee far out (nearly linear): large but
              decaying slowly, as a ring just under sec(pi/4) does (R5)
  stale       the record is written once; later runs return the first run's record
  kick_big    kicked far above small signal: the start-up growth cannot be read
  steep_steps the part's gain steps are four times the designed ones: below gt = 11 it does not
              oscillate, though the trim's reading at gt = 11 promises it will
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import nominal
from .chip import Chip
from .record import PHASES, Meta, Record, read_record, write_record

MODES = ("good", "dead", "low_margin", "decays", "stale", "kick_big", "steep_steps")

VCM = 0.70  # V, output common mode (architecture section 2: 0.62..0.78 V)
# V, tanh knee: ~617 mVpp differential at k = 1.574 as the ring at tt (`make ring`, schematic:
# amp_min_mvpp = 616.7); the circuit's compression is sharper than tanh (401 mVpp at k = 1.476
# against ~300 here), so the knee fits the default gain code only
L_KNEE = 0.454
I_ON = 120e-6  # A, supply current enabled
I_DIS = 25e-9  # A, supply current disabled
T_RDY = 0.5e-6  # s, en to rdy
T_HOLD = 1.0e-6  # s, rdy to the kick's release (R3)


class SynthChip(Chip):
    """A part made of the ring's equations; writes its records into workdir."""

    def __init__(self, workdir, r_scale: float = 1.0, c_scale: float = 1.0, k11: float = 1.55,
                 mode: str = "good", kick: float = 0.040, t_stop: float = 25e-6,
                 dt: float = 2e-9, shift_tc: float = 0.0, name: str = "synth"):
        super().__init__()
        if mode not in MODES:
            raise ValueError(f"mode {mode!r} is not one of {MODES}")
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.r_scale, self.c_scale = float(r_scale), float(c_scale)
        self.mode = mode
        self.k11 = {"low_margin": 1.46}.get(mode, float(k11))
        self.kick = 0.8 if mode in ("decays", "kick_big") else float(kick)
        self.knee = 5.0 if mode == "decays" else L_KNEE
        self.t_stop, self.dt = float(t_stop), float(dt)
        self.shift_tc = float(shift_tc)  # relative change of R per C from 27 C (drift cases)
        self.name = name
        self.t_release = self.t_en + T_RDY + T_HOLD
        self.runs = 0
        self.path = self.workdir / f"{name}.txt"

    # -- the part's own values (a tester never sees these) -----------------------------------
    def k(self, gt=None) -> float:
        if self.mode == "dead":
            return 1.2
        if self.mode == "decays":
            return 1.408
        if self.mode == "steep_steps":
            gt = self.gt if gt is None else gt
            return self.k11 * (1.0 - 4.0 * (1.0 - nominal.K_RATIO[int(gt)]))
        return nominal.k_of_gt(self.k11, self.gt if gt is None else gt)

    def tau(self, ft=None) -> float:
        c = float(nominal.c_code(self.ft if ft is None else ft)) * self.c_scale
        r = nominal.R_LOSS * self.r_scale * (1.0 + self.shift_tc * (self.temp - 27.0))
        return r * c

    # -- the instrument ------------------------------------------------------------------------
    def run(self, run_id: str) -> Record:
        self.runs += 1
        if self.mode == "stale" and self.runs > 1 and self.path.exists():
            return read_record(self.path)
        t, v, isup = self.simulate()
        names = ["time"] + [f"v({p})" for p in PHASES] + ["i(vsup)"]
        cols = [t] + [VCM + v[:, i] / 2 for i in range(4)] + [VCM - v[:, i] / 2 for i in range(4)]
        cols.append(-isup)
        meta = Meta(self.ft, self.gt, self.temp, self.vdd, run_id)
        write_record(self.path, names, cols, meta)
        return read_record(self.path)

    def simulate(self):
        """Integrate the ring (RK4 at dt); returns t, v (n x 4 differentials), supply current."""
        n = int(round(self.t_stop / self.dt)) + 1
        h = self.dt
        tau = self.tau()
        kk = self.k()
        big = kk * self.knee
        inv_l = 1.0 / self.knee
        t_rdy = self.t_en + T_RDY
        i_kick = int(round(self.t_release / h))
        out = np.zeros((n, 4))
        v1 = v2 = v3 = v4 = 0.0
        tanh = math.tanh

        def deriv(a, b, c, d, g):
            return ((-a + g * tanh(-d * inv_l)) / tau, (-b + g * tanh(a * inv_l)) / tau,
                    (-c + g * tanh(b * inv_l)) / tau, (-d + g * tanh(c * inv_l)) / tau)

        for i in range(n):
            if i == i_kick:
                v1 += self.kick
            out[i] = (v1, v2, v3, v4)
            if i * h < t_rdy:
                continue  # bias not ready: no gain, outputs at rest
            g = big
            k1 = deriv(v1, v2, v3, v4, g)
            k2 = deriv(v1 + 0.5 * h * k1[0], v2 + 0.5 * h * k1[1], v3 + 0.5 * h * k1[2],
                       v4 + 0.5 * h * k1[3], g)
            k3 = deriv(v1 + 0.5 * h * k2[0], v2 + 0.5 * h * k2[1], v3 + 0.5 * h * k2[2],
                       v4 + 0.5 * h * k2[3], g)
            k4 = deriv(v1 + h * k3[0], v2 + h * k3[1], v3 + h * k3[2], v4 + h * k3[3], g)
            v1 += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v2 += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            v3 += h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
            v4 += h / 6 * (k1[3] + 2 * k2[3] + 2 * k3[3] + k4[3])
        t = np.arange(n) * h
        on = np.clip((t - self.t_en) / 0.3e-6, 0.0, None)
        isup = I_DIS + np.where(t >= self.t_en, I_ON * (1 - np.exp(-on)), 0.0)
        isup = isup + 4e-6 * np.sum(out ** 2, axis=1) / 0.1
        return t, out, isup
