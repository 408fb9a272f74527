import importlib.util
import math
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "stage_noise_post", Path(__file__).resolve().parents[1] / "benches" / "stage_noise_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def log(loss=3e-6, load=6e-6, pair=2e-6, other=1e-7, total=None):
    parts = {"n.xs.xrp1.nr1_body thermal noise": loss, "n.xs.xm5t.nsg13_lv_pmos_idid": load,
             "n.xs.xgm.xm1.nsg13_lv_nmos_idid": pair, "n.xb.xmld.nsg13_lv_pmos_idid": other}
    if total is None:
        total = math.sqrt(sum(v * v for v in parts.values()))
    lines = [f"onoise_total = {total:.10e}"]
    for name, value in parts.items():
        lines.append(f"onoise_total_{name} = {value:.10e}")
        device = name.rsplit("_", 1)[0] if "nsg13" in name else name.split("_body")[0]
        lines.append(f"onoise_total_{device} = {10 * value:.10e}")  # device totals are skipped
    return "\n".join(lines) + "\n"


def test_known_shares_and_noise_factor():
    total, parts = post.read_parts(log())
    shares = post.budget(total, parts)
    power = 9 + 36 + 4 + 0.01
    assert shares["loss_r"] == pytest.approx(9 / power, rel=1e-6)
    assert shares["loads"] == pytest.approx(36 / power, rel=1e-6)
    assert shares["pair"] == pytest.approx(4 / power, rel=1e-6)
    assert shares["rest"] == pytest.approx(0.01 / power, rel=1e-6)
    assert shares["tails"] == 0.0


def test_swapped_groups_are_told_apart():
    a = post.budget(*post.read_parts(log(loss=6e-6, load=3e-6)))
    b = post.budget(*post.read_parts(log(loss=3e-6, load=6e-6)))
    assert a["loss_r"] > a["loads"] and b["loads"] > b["loss_r"]


def test_parts_that_miss_the_total_are_refused():
    with pytest.raises(post.NoiseError):
        post.budget(*post.read_parts(log(total=2e-5)))


@pytest.mark.parametrize("text", ["", "onoise_total = 1e-6\n", "onoise_total_n.xs.xrp1.nr1_body = 1e-6\n"])
def test_a_log_without_the_figures_is_refused(text):
    with pytest.raises(post.NoiseError):
        post.budget(*post.read_parts(text))


def test_a_missing_log_fails(tmp_path, capsys):
    assert post.main(["post", str(tmp_path / "run.log")]) == 1
    assert "stage_noise_post" in capsys.readouterr().out
