"""A synthetic chip made of the ring's equations, for the trim's tests."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import nominal
from .chip import Chip
from .record import PHASES, Meta, Record, read_record, write_record

MODES = ("good", "dead", "low_margin", "decays", "stale", "kick_big", "steep_steps")

VCM = 0.70  # V, output common mode
# The knee gives about 617 mVpp differential at k = 1.574, as the ring at tt. The circuit
# compresses harder than tanh (401 mVpp at k = 1.476 against about 300 here), so the fit holds
# at the default gain code only.
L_KNEE = 0.454  # V
I_ON = 120e-6  # A, supply current enabled
I_DIS = 25e-9  # A, supply current disabled
T_RDY = 0.5e-6  # s, en to rdy
T_HOLD = 1.0e-6  # s, rdy to the kick's release


class SynthChip(Chip):
    """A part made of the ring's equations that writes its records into workdir."""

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

        # A decaying ring just under sec(pi/4) needs a hard kick and a knee far out to stay
        # large while it decays.
        self.kick = 0.8 if mode in ("decays", "kick_big") else float(kick)
        self.knee = 5.0 if mode == "decays" else L_KNEE

        self.t_stop, self.dt = float(t_stop), float(dt)
        self.shift_tc = float(shift_tc)  # relative change of R per C from 27 C
        self.name = name
        self.t_release = self.t_en + T_RDY + T_HOLD
        self.runs = 0
        self.path = self.workdir / f"{name}.txt"

    # THE PART'S OWN VALUES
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

    # THE INSTRUMENT
    def run(self, run_id: str) -> Record:
        self.runs += 1
        if self.mode == "stale" and self.runs > 1 and self.path.exists():
            return read_record(self.path)
        t, v, supply = self.simulate()
        names = ["time"] + [f"v({phase})" for phase in PHASES] + ["i(vsup)"]
        columns = ([t] + [VCM + v[:, i] / 2 for i in range(4)]
                   + [VCM - v[:, i] / 2 for i in range(4)])
        columns.append(-supply)
        meta = Meta(self.ft, self.gt, self.temp, self.vdd, run_id, {"rng": str(self.rng)})
        write_record(self.path, names, columns, meta)
        return read_record(self.path)

    def simulate(self):
        """RK4 at dt; returns t, the four differentials (n x 4) and the supply current."""
        # tau dv_i/dt = -v_i + k L tanh(u_i / L), with u_1 = -v_4 (the crossover), u_i = v_(i-1)
        n = int(round(self.t_stop / self.dt)) + 1
        h = self.dt
        tau = self.tau()
        gain = self.k() * self.knee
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
                continue  # no bias yet, so no gain
            k1 = deriv(v1, v2, v3, v4, gain)
            k2 = deriv(v1 + 0.5 * h * k1[0], v2 + 0.5 * h * k1[1], v3 + 0.5 * h * k1[2],
                       v4 + 0.5 * h * k1[3], gain)
            k3 = deriv(v1 + 0.5 * h * k2[0], v2 + 0.5 * h * k2[1], v3 + 0.5 * h * k2[2],
                       v4 + 0.5 * h * k2[3], gain)
            k4 = deriv(v1 + h * k3[0], v2 + h * k3[1], v3 + h * k3[2], v4 + h * k3[3], gain)
            v1 += h / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
            v2 += h / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
            v3 += h / 6 * (k1[2] + 2 * k2[2] + 2 * k3[2] + k4[2])
            v4 += h / 6 * (k1[3] + 2 * k2[3] + 2 * k3[3] + k4[3])

        # SUPPLY CURRENT
        t = np.arange(n) * h
        on = np.clip((t - self.t_en) / 0.3e-6, 0.0, None)
        supply = I_DIS + np.where(t >= self.t_en, I_ON * (1 - np.exp(-on)), 0.0)
        supply = supply + 4e-6 * np.sum(out ** 2, axis=1) / 0.1
        return t, out, supply
