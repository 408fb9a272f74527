"""Command bench `model`: the model's parameters from block runs at the corner, against the transistor ring."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pennon import model, nominal  # noqa: E402
from pennon.chip import SimulationError, SpiceChip  # noqa: E402
from pennon.measure import MeasureError, check_sustained  # noqa: E402
from pennon.record import RecordError, check_meta  # noqa: E402

GENERATOR = "benches/model.py (the `model` bench)"
SHIFT_K = (1.42, 1.44, 1.47, 1.50, 1.53, 1.56, 1.59, 1.62, 1.66, 1.70)


def deck(template: Path, header: str, netlist: str) -> str:
    """The bench deck with the corner's header and cells, and the project's levels by path."""
    head, _, body = template.read_text().partition("\n")
    body = re.sub(r"(?m)^\.include (spice/\S+)", lambda m: f".include {ROOT / m[1]}", body)
    return "\n".join([head, f".include {header}", f".include {netlist}", body])


def ngspice(folder: Path, name: str, text: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b", log_text):
        raise SimulationError(f"ngspice failed on {name}.sp in {folder}: see {name}.log")
    return log_text


def columns(path: Path, names) -> list:
    """Named columns of an ngspice wrdata file (complex columns come as two)."""
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path}: empty")
    head = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: garbled")
    out = []
    for n in names:
        idx = [i for i, h in enumerate(head) if h == n]
        if not idx:
            raise RecordError(f"{path}: no column {n}")
        out.append(data[:, idx[0]] if len(idx) == 1 else data[:, idx[0]] + 1j * data[:, idx[1]])
    return out


def figures(log_text: str, names) -> dict:
    out = {}
    for n in names:
        m = re.search(rf"(?m)^\s*{n}\s*=\s*(\S+)", log_text)
        if not m:
            raise RecordError(f"res_tc printed no {n}")
        out[n] = float(m[1])
    return out


def fit(folder: Path, corner: str, temp: float, vdd: float, res_log: str) -> model.Params:
    """Parameters from the stage's DC table and transfer, and the resistors' run."""
    v_in, v_out, i_node = columns(folder / "model_dc.txt", ("v_in", "v_out", "i_node"))
    grid, table = model.stage_table(v_in, v_out, i_node)
    f0, h0 = columns(folder / "model_ac_0.txt", ("frequency", "h"))
    f63, h63 = columns(folder / "model_ac_63.txt", ("frequency", "h"))
    fn, vn = columns(folder / "model_noise.txt", ("frequency", "vn"))
    fz, z = columns(folder / "model_z.txt", ("frequency", "z"))
    res = figures(res_log, ("rsil_27", "rhigh_27", "tc1_rsil_ppm", "tc1_rhigh_ppm"))
    p = model.Params(corner=corner, temp=temp, vdd=vdd, grid=grid, current=table, c_zero=1.0,
                     c_unit=1.0, r_share_sil=res["rsil_27"] / (res["rsil_27"] + res["rhigh_27"]),
                     tc_sil=res["tc1_rsil_ppm"] * 1e-6, tc_high=res["tc1_rhigh_ppm"] * 1e-6,
                     noise_freq=np.real(fn), noise_current=np.abs(vn) / np.abs(np.interp(np.real(fn), np.real(fz), np.abs(z))))
    c_zero, c_unit = model.capacitance_line(p.g_load, model.f_45(np.real(f0), h0),
                                            model.f_45(np.real(f63), h63))
    p = model.replace(p, c_zero=c_zero, c_unit=c_unit)
    model.check(p, "fitted parameters")
    return p


def main() -> int:
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    corner = env.get("SIGNOFF_CORNER", "?")
    temp, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    print(f"model: corner {corner}, {temp:g} C, {vdd:g} V")

    # BLOCK RUNS
    ngspice(folder, "model_stage", deck(ROOT / "benches/model_stage.sp", header, netlist))
    res_log = ngspice(folder, "res_tc", deck(ROOT / "benches/res_tc.sp", header, netlist))
    p = fit(folder, corner, temp, vdd, res_log)

    # MODEL AT DEFAULT CODES
    osc = model.steady(p, nominal.FT_DEFAULT)
    shift = [model.shift(p, k, nominal.FT_DEFAULT) for k in SHIFT_K]
    p = model.replace(p, shift_k=SHIFT_K, shift=tuple(round(s, 6) for s in shift))
    model.save(p, folder / "model_params.json", GENERATOR)

    # TRANSISTOR RING AT DEFAULT CODES
    chip = SpiceChip(folder / "chip", header, netlist)
    chip.set_conditions(temp, vdd)
    rec = chip.run("ring")
    check_meta(rec, chip.ft, chip.gt, temp, vdd, "ring")
    f_ring = check_sustained(rec).freq.f

    print(f"k_stage = {p.k:.5f}")
    print(f"r_eff_kohm = {0.5e-3 / p.g_load:.4f}")
    print(f"c_zero_pf = {2e12 * p.c_zero:.5f}")
    print(f"c_unit_ff = {2e15 * p.c_unit:.5f}")
    print(f"f_linear_mhz = {p.f_linear(nominal.FT_DEFAULT) / 1e6:.6f}")
    print(f"f_model_mhz = {osc.f / 1e6:.6f}")
    print(f"f_ring_mhz = {f_ring / 1e6:.6f}")
    print(f"amp_model_mvpp = {osc.amp_pp * 1e3:.2f}")
    print(f"thd_model_pct = {osc.thd_pct:.4f}")
    for offset in (1e4, 1e5):
        print(f"pn_{offset / 1e3:.0f}k_dbc_hz_estimate = "
              f"{model.phase_noise_dbc(p, osc, nominal.FT_DEFAULT, offset):.2f}")
    print(f"f_err_pct = {abs(osc.f / f_ring - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, RecordError, MeasureError, model.ParameterError, model.ModelError) as e:
        print(f"model: no figure: {type(e).__name__}: {e}")
        sys.exit(1)
