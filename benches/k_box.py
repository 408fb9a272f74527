"""k of one stage over the temperature and supply box at one process corner."""
from __future__ import annotations

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

USAGE = """usage: python3 benches/k_box.py [--terms] CORNER [NAME=VALUE ...]
Runs benches/k_box.sp through tools/simrun at T = -40, 27, 85 C and V = 1.08, 1.2, 1.32 V and
prints, at each point, k at gt = 11 and 00, the differential output resistance, the replica's
drain level and the output common mode, then the spans of k and of the output resistance.
--terms runs benches/k_terms.sp instead and prints the factors of k at gt = 11 and their spans.
NAME=VALUE overrides go to tools/simrun. A point that fails or prints no figure fails the bench."""

ROOT = Path(__file__).resolve().parents[1]
TEMPS = (-40, 27, 85)
VDDS = (1.08, 1.2, 1.32)
FIGURES = ("k_gt11", "k_gt00", "zout_gt11", "zout_gt00", "rep_dr", "out_cm")
TERMS = ("mn", "mirror", "ratio", "comp", "drain", "out", "k", "k_product", "vx")


def run_point(deck: str, corner: str, temp: int, vdd: float, extra: list[str],
              names) -> dict[str, float]:
    run = ROOT / "build" / "run" / f"{Path(deck).stem}_{corner}" / f"t{temp}_v{vdd}"
    command = [str(ROOT / "tools" / "simrun"), corner, deck, str(run),
               f"temp={temp}", f"vdd={vdd}", *extra]
    figures = run / "figures.txt"
    figures.unlink(missing_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not figures.exists():
        raise RuntimeError(f"{corner} {temp} C {vdd} V: simrun failed\n{done.stderr}")

    values = {}
    for line in figures.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise RuntimeError(f"{corner} {temp} C {vdd} V: unparsed line {line!r}")
        values[name.strip()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"{corner} {temp} C {vdd} V: no {', '.join(missing)}")
    return values


def span(values) -> float:
    """max/min - 1, in %."""
    return (max(values) / min(values) - 1) * 100


def main(argv) -> int:
    if len(argv) < 2:
        print(USAGE)
        return 2
    terms = argv[1] == "--terms"
    if terms:
        argv = argv[1:]
        if len(argv) < 2:
            print(USAGE)
            return 2
    corner, extra = argv[1], argv[2:]
    points = [(t, v) for t in TEMPS for v in VDDS]
    deck, names = ("benches/k_terms.sp", TERMS) if terms else ("benches/k_box.sp", FIGURES)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda point: run_point(deck, corner, *point, extra, names),
                                points))
    if terms:
        return print_terms(corner, points, results)

    # TABLE AND SPANS
    print(f"k over the box at {corner} (schematic)")
    print("   T      V    k gt=11   k gt=00   zout 11   rep_dr   out_cm")
    for (t, v), f in zip(points, results):
        print(f"{t:4d} C {v:5.2f} V  {f['k_gt11']:.5f}   {f['k_gt00']:.5f}  "
              f"{f['zout_gt11'] / 1e3:6.2f} k  {f['rep_dr']:.4f}   {f['out_cm']:.4f}")
    for name in ("k_gt11", "k_gt00", "zout_gt11"):
        print(f"span_{name}_pct = {span([f[name] for f in results]):.3f}")
    typical = results[points.index((27, 1.2))]
    print(f"k_gt11_nom = {typical['k_gt11']:.5f}")
    print(f"k_gt00_nom = {typical['k_gt00']:.5f}")
    return 0


def print_terms(corner, points, results) -> int:
    print(f"terms of k at gt = 11 over the box at {corner} (schematic)")
    print("   T      V    " + "".join(f"{name:>9s}" for name in TERMS))
    for (t, v), f in zip(points, results):
        print(f"{t:4d} C {v:5.2f} V " + "".join(f"{f[name]:9.5f}" for name in TERMS))
    for name in TERMS:
        print(f"span_{name}_pct = {span([f[name] for f in results]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
