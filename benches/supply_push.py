"""Supply pushing of the ring: frequency and amplitude against VDD at one corner, and the share of each block."""
from __future__ import annotations

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pennon.measure import MeasureError, check_sustained  # noqa: E402
from pennon.record import RecordError, read_record  # noqa: E402

USAGE = """usage: python3 benches/supply_push.py [--terms] [--cells DIR] CORNER [NAME=VALUE ...]
Runs the ring bench at 27 C (or temp=T) and VDD = 1.08, 1.2 and 1.32 V and prints the frequency and the
smallest differential amplitude at each, then df/dVDD and dA/dVDD in %/V of the 1.2 V figure.
--terms also runs the ring at 1.08 and 1.32 V with one group of devices at a time held on a
clean 1.2 V supply, and prints each group's share of df/dVDD (the slope less the slope held).
The codes are the corner's trimmed codes unless ftc= and gtc= are given; NAME=VALUE settings go
to tools/simrun (view=extracted, rng=1, tstop=...). A run that fails or does not oscillate fails
the bench. --cells DIR takes the netlists from DIR in place of spice/, to try a change on a copy."""

ROOT = Path(__file__).resolve().parents[1]
VDDS = (1.08, 1.2, 1.32)
TEMP = 27
HOLD_VDD = 1.2

# codes chosen by the production trim at 27 C, 1.2 V (sign-off trim bench, extracted core)
TRIMMED = {"tt": (25, 1), "slow": (5, 1), "fast": (58, 1), "ss_bcs": (58, 1), "ff_wcs": (5, 1)}

# DEVICE GROUPS
# Each group is a set of (cell, instance) whose vdd terminals move to the held supply. A group
# keeps every PMOS that shares a gate line with another, so no mirror is split across supplies.
GROUPS = {
    "servo": {"pr_bias": ("XMh", "XMd", "XMo", "XMft", "XMup", "XMupt", "XSup", "XMua", "XMuat",
                          "XSua", "XMfc", "XMpd", "XMsr", "XMss", "XMus", "XMpu", "XMe1")},
    "loads": {"pr_stage": ("XM5", "XM5t", "XM6", "XM6t"),
              "pr_bias": ("XMld", "XMlu", "XMcp", "XMrp", "XMl3p", "XMl3u")},
    "cmfb": {"pr_cmfb": ("XM3", "XM4"),
             "pr_stage": ("XM7", "XM7t", "XM8", "XM8t", "XMg2", "XMg3")},
    "bypass": {"pr_stage": ("XMbp2", "XMbn2"),
               "pr_bias": ("XMya2", "XMyb2", "XMr1", "XMr3", "XMt3p")},
    "kick": {"pr_kick": "*", "pr_kick_load": "*"},
    "pins": {},
    "none": {},
}
CELLS = ROOT / "spice"
TAG = ""
EXTRACTED = False


def held_netlists(folder: Path, group: str) -> None:
    """Copies of spice/ in folder/spice with the group's vdd terminals on the global vhold."""
    members = GROUPS[group]
    (folder / "spice").mkdir(parents=True, exist_ok=True)
    for source in sorted(CELLS.glob("*.spice")):
        cell = source.stem
        if cell == "pr_core" and EXTRACTED:
            source = ROOT / "build" / "extracted" / "pr_core.spice"
            if not source.is_file():
                raise RuntimeError(f"no {source} (make extract)")
        chosen = members.get(cell, ())
        lines = []
        for line in source.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "Xx" and (chosen == "*" or words[0] in chosen):
                # node words only: the model name and w=.. settings never read vdd
                line = " ".join("vhold" if word == "vdd" else word for word in words)
            lines.append(line)
        (folder / "spice" / source.name).write_text("\n".join(lines) + "\n")


def held_deck(folder: Path, group: str) -> Path:
    """The ring deck on the held netlists, with vhold at 1.2 V (and the pins on it for 'pins')."""
    text = (ROOT / "benches" / "ring.sp").read_text().splitlines()
    includes = [f".include spice/{path.name}" for path in sorted(CELLS.glob("*.spice"))]
    deck = [text[0], *includes, ".global vhold", f"Vhold vhold 0 pwl(0 0 100n {HOLD_VDD})"]
    for line in text[1:]:
        if line.startswith(".include spice/"):
            continue
        if group == "pins" and re.match(r"^V(en|rng|f\d|g\d)\s", line):
            line = line.replace("{vdd}", "{vpin}").replace("*vdd}", "*vpin}")
        deck.append(line)
    deck.insert(len(includes) + 3, f".param vpin={HOLD_VDD}")
    path = folder / "ring_held.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_point(corner: str, vdd: float, extra: list[str], group: str | None) -> tuple[float, float]:
    name = f"push_{corner}" + (f"_{group}" if group else "") + TAG
    run = ROOT / "build" / "run" / name / f"v{vdd}"
    run.mkdir(parents=True, exist_ok=True)
    held_netlists(run, group or "none")
    deck = held_deck(run, group or "none")
    record = run / "ring.txt"
    record.unlink(missing_ok=True)
    command = [str(ROOT / "tools" / "simrun"), corner, str(deck), str(run), f"temp={TEMP}",
               f"vdd={vdd}", "idle=0", *extra]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not record.exists():
        raise RuntimeError(f"{name} {vdd} V: simrun failed\n{done.stderr}")
    rec = read_record(record, sidecar=False)
    sustained = check_sustained(rec)
    return sustained.freq.f, sustained.amp_min_pp


def slope(low: float, high: float, centre: float) -> float:
    """%/V of the centre value between 1.08 and 1.32 V."""
    return (high - low) / centre / (VDDS[-1] - VDDS[0]) * 100


def main(argv) -> int:
    global CELLS, TAG, EXTRACTED
    args = argv[1:]
    terms = bool(args) and args[0] == "--terms"
    if terms:
        args = args[1:]
    if len(args) > 1 and args[0] == "--cells":
        CELLS, TAG = Path(args[1]).resolve(), "_" + Path(args[1]).name
        args = args[2:]
    if not args or args[0] not in TRIMMED:
        print(USAGE)
        return 2
    corner, extra = args[0], args[1:]
    # The netlists are copied into each run folder, so the view is chosen here and not by simrun.
    views = [setting.split("=", 1)[1] for setting in extra if setting.startswith("view=")]
    extra = [setting for setting in extra if not setting.startswith("view=")]
    if views and views[-1] not in ("schematic", "extracted"):
        print(f"supply_push: view is schematic or extracted, not {views[-1]}")
        return 2
    EXTRACTED = bool(views) and views[-1] == "extracted"
    if EXTRACTED and terms:
        print("supply_push: --terms moves devices inside pr_stage, so it needs view=schematic")
        return 2
    if EXTRACTED:
        TAG += "_extracted"
    ft, gt = TRIMMED[corner]
    if not any(setting.startswith("ftc=") for setting in extra):
        extra.append(f"ftc={ft}")
    if not any(setting.startswith("gtc=") for setting in extra):
        extra.append(f"gtc={gt}")

    jobs = [(vdd, None) for vdd in VDDS]
    if terms:
        jobs += [(vdd, group) for group in GROUPS if group != "none" for vdd in (VDDS[0], VDDS[-1])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run_point(corner, job[0], extra, job[1]), jobs))
    figures = dict(zip(jobs, results))

    # SLOPES
    view = "extracted core" if EXTRACTED else "schematic"
    temps = [setting.split("=", 1)[1] for setting in extra if setting.startswith("temp=")]
    print(f"supply pushing at {corner}, {temps[-1] if temps else TEMP} C, {' '.join(extra)} ({view})")
    for vdd in VDDS:
        f, amp = figures[(vdd, None)]
        print(f"  {vdd:.2f} V: f {f / 1e6:.6f} MHz, amplitude {amp * 1e3:.1f} mVpp")
    f_centre, amp_centre = figures[(VDDS[1], None)]
    df = slope(figures[(VDDS[0], None)][0], figures[(VDDS[-1], None)][0], f_centre)
    da = slope(figures[(VDDS[0], None)][1], figures[(VDDS[-1], None)][1], amp_centre)
    print(f"f_mhz = {f_centre / 1e6:.6f}")
    print(f"dfdv_pct_per_v = {df:.4f}")
    print(f"dadv_pct_per_v = {da:.3f}")
    # the two halves, since the slope steepens at low supply
    low = (f_centre - figures[(VDDS[0], None)][0]) / f_centre / (VDDS[1] - VDDS[0]) * 100
    high = (figures[(VDDS[-1], None)][0] - f_centre) / f_centre / (VDDS[-1] - VDDS[1]) * 100
    print(f"dfdv_low_pct_per_v = {low:.4f}")
    print(f"dfdv_high_pct_per_v = {high:.4f}")

    # SHARES
    if terms:
        for group in (group for group in GROUPS if group != "none"):
            held = slope(figures[(VDDS[0], group)][0], figures[(VDDS[-1], group)][0], f_centre)
            print(f"{group:8s}: df/dVDD {held:+.4f} %/V held, share {df - held:+.4f} %/V")
            print(f"share_{group}_pct_per_v = {df - held:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuntimeError, RecordError, MeasureError) as e:
        print(f"supply_push: no figure: {e}")
        sys.exit(1)
