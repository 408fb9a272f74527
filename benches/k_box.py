"""k of one stage over the temperature and supply box at one process corner.

Runs benches/k_box.sp through tools/simrun at the nine points T in (-40, 27, 85) C and
V in (1.08, 1.2, 1.32) V, two ngspice runs at a time, one run folder a point, and prints the
table (k at gt = 11 and 00, the differential output resistance, the replica's drain level and the
output common mode) and, as `name = number`, the span max/min - 1 in % of k and of the output
resistance.
With --terms it runs benches/k_terms.sp instead and prints the factors of k at gt = 11 and their
spans. A point whose run fails or prints no figure fails the whole bench.
usage: python3 benches/k_box.py [--terms] CORNER [NAME=VALUE ...]   (overrides go to tools/simrun)
"""
from __future__ import annotations

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40, 27, 85)
VDDS = (1.08, 1.2, 1.32)
FIGURES = ("k_gt11", "k_gt00", "zout_gt11", "zout_gt00", "rep_dr", "out_cm")
TERMS = ("mn", "mirror", "ratio", "comp", "drain", "out", "k", "k_product", "vx")


def run_point(deck: str, corner: str, temp: int, vdd: float, extra: list[str],
              names) -> dict[str, float]:
    run = ROOT / "build" / "run" / f"{Path(deck).stem}_{corner}" / f"t{temp}_v{vdd}"
    cmd = [str(ROOT / "tools" / "simrun"), corner, deck, str(run),
           f"temp={temp}", f"vdd={vdd}", *extra]
    figures = run / "figures.txt"
    figures.unlink(missing_ok=True)
    out = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if out.returncode != 0 or not figures.exists():
        raise RuntimeError(f"{corner} {temp} C {vdd} V: simrun failed\n{out.stderr}")
    fig = {}
    for line in figures.read_text().splitlines():
        if not line.strip():
            continue
        name, eq, value = line.partition("=")
        if not eq:
            raise RuntimeError(f"{corner} {temp} C {vdd} V: unparsed line {line!r}")
        fig[name.strip()] = float(value)
    missing = [n for n in names if n not in fig]
    if missing:
        raise RuntimeError(f"{corner} {temp} C {vdd} V: no {', '.join(missing)}")
    return fig


def span(values) -> float:
    return (max(values) / min(values) - 1) * 100


def main(argv) -> int:
    if len(argv) < 2:
        print(__doc__)
        return 2
    terms = argv[1] == "--terms"
    if terms:
        argv = argv[1:]
    corner, extra = argv[1], argv[2:]
    points = [(t, v) for t in TEMPS for v in VDDS]
    deck, names = ("benches/k_terms.sp", TERMS) if terms else ("benches/k_box.sp", FIGURES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        figs = list(pool.map(lambda p: run_point(deck, corner, p[0], p[1], extra, names), points))
    if terms:
        return print_terms(corner, points, figs)

    print(f"k over the box at {corner} (schematic)")
    print("   T      V    k gt=11   k gt=00   zout 11   rep_dr   out_cm")
    for (t, v), f in zip(points, figs):
        print(f"{t:4d} C {v:5.2f} V  {f['k_gt11']:.5f}   {f['k_gt00']:.5f}  "
              f"{f['zout_gt11'] / 1e3:6.2f} k  {f['rep_dr']:.4f}   {f['out_cm']:.4f}")
    for name in ("k_gt11", "k_gt00", "zout_gt11"):
        print(f"span_{name}_pct = {span([f[name] for f in figs]):.3f}")
    nominal = figs[points.index((27, 1.2))]
    print(f"k_gt11_nom = {nominal['k_gt11']:.5f}")
    print(f"k_gt00_nom = {nominal['k_gt00']:.5f}")
    return 0


def print_terms(corner, points, figs) -> int:
    print(f"terms of k at gt = 11 over the box at {corner} (schematic)")
    print("   T      V    " + "".join(f"{n:>9s}" for n in TERMS))
    for (t, v), f in zip(points, figs):
        print(f"{t:4d} C {v:5.2f} V " + "".join(f"{f[n]:9.5f}" for n in TERMS))
    for name in TERMS:
        print(f"span_{name}_pct = {span([f[name] for f in figs]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
