"""Post script of the stage noise bench: the output noise at 1 MHz and each device group's share."""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

BAND = 20e3  # Hz, the deck's noise band about 1 MHz

# device groups of the stage under test (instance Xs), first match wins
GROUPS = (
    ("loss_r", r"^n\.xs\.xr[pn][1-4]\."),
    ("range_gates", r"^n\.xs\.xmb[pn][12]\."),
    ("pair", r"^n\.xs\.xgm\.xm[12]t?\."),
    ("rs", r"^n\.xs\.xgm\.xrs[1-4]\."),
    ("tails", r"^n\.xs\.xgm\.xm[34]t?\."),
    ("loads", r"^n\.xs\.xm[56]t?\."),
    ("cmfb_share", r"^n\.xs\.xm([78]t?|g[1-3])\."),
    ("cmfb_amp", r"^n\.xs\.xcmfb\."),
    ("rest", r"."),
)
# Device totals carry every part once more, so only the parts are summed.
DEVICE_TOTAL = re.compile(r"(nsg13_lv_[np]mos|\.nr1)$")


class NoiseError(ValueError):
    """A run log without the noise analysis's integrated figures."""


def read_parts(text: str) -> tuple[float, dict]:
    total = re.search(r"^onoise_total = (\S+)$", text, re.M)
    if not total:
        raise NoiseError("no onoise_total in the log")
    parts = {}
    for m in re.finditer(r"^onoise_total_(.+?) = (\S+)$", text, re.M):
        if not DEVICE_TOTAL.search(m.group(1)):
            parts[m.group(1)] = float(m.group(2))
    if not parts:
        raise NoiseError("no per-device noise in the log")
    return float(total.group(1)), parts


def budget(total: float, parts: dict) -> dict:
    """Each group's share of the output noise power, and what the parts leave unexplained."""
    power = {name: 0.0 for name, _ in GROUPS}
    for device, value in parts.items():
        for name, pattern in GROUPS:
            if re.search(pattern, device):
                power[name] += value ** 2
                break
    covered = sum(power.values())
    if not math.isfinite(covered) or abs(covered / total ** 2 - 1) > 0.01:
        raise NoiseError(f"the parts sum to {covered:.4g} V^2 against the total's {total ** 2:.4g}")
    return {name: p / total ** 2 for name, p in power.items()}


def main(argv) -> int:
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(argv[1]) if len(argv) > 1 else run_dir / "run.log"
    try:
        total, parts = read_parts(path.read_text())
        shares = budget(total, parts)
    except (OSError, NoiseError) as e:
        print(f"stage_noise_post: {e}")
        return 1
    print(f"out_noise_nv = {total / math.sqrt(BAND) * 1e9:.3f}")
    for name, share in shares.items():
        print(f"share_{name}_pct = {100 * share:.2f}")
    print(f"noise_factor = {1 / shares['loss_r']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
