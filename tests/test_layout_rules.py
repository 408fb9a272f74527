"""tools/layout_rules on small layouts of known answer, drawn here in the kit's layer numbers."""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "layout_rules"

LAYERS = {  # the kit's GDS numbers
    "activ": (1, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# contacted substrate tie at the origin, 2 um square
TIE = [
    ("activ", (0, 0, 2, 2)),
    ("psd", (-0.2, -0.2, 2.2, 2.2)),
    ("cont", (0.92, 0.92, 1.08, 1.08)),
    ("metal1", (0.85, 0.85, 1.15, 1.15)),
]
NEAR_NPLUS = [("activ", (4, 0.5, 5, 1.5))]  # 3 um from the tie
BASE = TIE + NEAR_NPLUS


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_rules(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()
    heads = {}
    for line in lines:
        match = re.match(r"(LU\.b|M\d\.[ef]|TM2\.bR): ", line)
        if match:
            heads[match.group(1)] = line
    return result.returncode, lines, heads


def check(tmp_path, shapes):
    return run_rules(write_gds(tmp_path / "case.gds", shapes), "--cell", "top")


def lu_b_worst(head):
    return float(re.search(r"worst ([0-9.]+) um", head).group(1))


def violations(lines, rule):
    return [line for line in lines if line.startswith(f"  {rule} ")]


# LU.B

def test_lu_b_area_15um_from_tie_passes(tmp_path):
    code, lines, heads = check(tmp_path, TIE + [("activ", (16, 0.5, 17, 1.5))])
    assert code == 0, "\n".join(lines)
    assert heads["LU.b"].startswith("LU.b: PASS")
    assert lu_b_worst(heads["LU.b"]) == pytest.approx(15.0, abs=0.01)
    assert "over 1 N+ areas" in heads["LU.b"]
    assert lines[-1] == "layout_rules: PASS"


def test_lu_b_area_25um_from_tie_fails(tmp_path):
    code, lines, heads = check(tmp_path, TIE + [("activ", (26, 0.5, 27, 1.5))])
    assert code == 1
    assert heads["LU.b"].startswith("LU.b: FAIL")
    assert lu_b_worst(heads["LU.b"]) == pytest.approx(25.0, abs=0.01)
    found = violations(lines, "LU.b")
    assert len(found) == 1 and "at (26.500, 1.000) um" in found[0]
    assert lines[-1] == "layout_rules: FAIL"


def test_lu_b_area_inside_nwell_ignored(tmp_path):
    shapes = BASE + [("activ", (26, 0.5, 27, 1.5)), ("nwell", (24, -2, 29, 4))]
    code, lines, heads = check(tmp_path, shapes)
    assert code == 0, "\n".join(lines)
    assert "over 1 N+ areas" in heads["LU.b"]
    assert lu_b_worst(heads["LU.b"]) == pytest.approx(3.0, abs=0.01)


def test_lu_b_every_part_of_an_area_counts(tmp_path):
    # a strip 8 um to 23 um from the tie, so only its near end is in reach
    code, lines, heads = check(tmp_path, TIE + [("activ", (10, 0.5, 25, 1.5))])
    assert code == 1
    assert lu_b_worst(heads["LU.b"]) == pytest.approx(23.0, abs=0.01)
    found = violations(lines, "LU.b")
    assert len(found) == 1 and "at (23.500, 1.000) um" in found[0]


def test_lu_b_uncontacted_p_area_is_no_tie(tmp_path):
    shapes = [shape for shape in BASE if shape[0] != "cont"]
    code, lines, heads = check(tmp_path, shapes)
    assert code == 1
    assert "0 substrate ties" in heads["LU.b"]
    assert "no substrate tie at all" in violations(lines, "LU.b")[0]


# WIDE-METAL SPACING

def pair(layer, width, length, space, neighbour_width):
    """A wide line at x = 100 and a neighbour over the same run, `space` to its right."""
    right = 100 + width
    return [(layer, (100, 0, right, length)),
            (layer, (right + space, 0, right + space + neighbour_width, length))]


@pytest.mark.parametrize("space, passes", [(0.25, True), (0.20, False)])
def test_metal1_wide_line(tmp_path, space, passes):
    code, lines, heads = check(tmp_path, BASE + pair("metal1", 1.0, 2.0, space, 0.16))
    assert heads["M1.e"].startswith("M1.e: PASS" if passes else "M1.e: FAIL")
    assert heads["M1.f"].startswith("M1.f: PASS")
    assert code == (0 if passes else 1)
    found = violations(lines, "M1.e")
    if passes:
        assert "closest 0.250 um" in heads["M1.e"] and not found
    else:
        assert len(found) == 1 and "space 0.200 um" in found[0]
        assert "metal1 at (101.100, 1.000)" in found[0]


def test_metal1_two_wide_lines_facing(tmp_path):
    # the kit's shielded check passes this pair, because a wide line's own edge hides it
    code, lines, heads = check(tmp_path, BASE + pair("metal1", 1.0, 2.0, 0.20, 1.0))
    assert code == 1
    found = violations(lines, "M1.e")
    assert len(found) == 1 and "space 0.200 um" in found[0]


@pytest.mark.parametrize("width, passes", [(0.30, True), (0.31, False)])
def test_metal1_wide_means_wider_than(tmp_path, width, passes):
    code, lines, heads = check(tmp_path, BASE + pair("metal1", width, 2.0, 0.20, 0.16))
    assert code == (0 if passes else 1), "\n".join(lines)


def test_metal1_narrow_pair_not_this_rule(tmp_path):
    code, lines, heads = check(tmp_path, BASE + pair("metal1", 0.2, 2.0, 0.18, 0.2))
    assert code == 0, "\n".join(lines)
    assert heads["M1.e"].startswith("M1.e: PASS metal1, 0 below 0.22 um beside 0 lines")


def test_metal1_short_run_not_this_rule(tmp_path):
    shapes = BASE + [("metal1", (100, 0, 101, 2)), ("metal1", (101.2, 0, 101.36, 0.9))]
    code, lines, heads = check(tmp_path, shapes)
    assert code == 0, "\n".join(lines)
    assert heads["M1.e"].startswith("M1.e: PASS")


@pytest.mark.parametrize("space, passes", [(0.24, True), (0.23, False)])
def test_metal3_wide_line(tmp_path, space, passes):
    code, lines, heads = check(tmp_path, BASE + pair("metal3", 1.0, 2.0, space, 0.2))
    assert heads["M3.e"].startswith("M3.e: PASS" if passes else "M3.e: FAIL")
    assert code == (0 if passes else 1)
    if not passes:
        assert "space 0.230 um" in violations(lines, "M3.e")[0]


@pytest.mark.parametrize("space, passes", [(0.60, True), (0.55, False)])
def test_metal2_over_10um(tmp_path, space, passes):
    code, lines, heads = check(tmp_path, BASE + pair("metal2", 12.0, 12.0, space, 0.3))
    assert heads["M2.e"].startswith("M2.e: PASS")
    assert heads["M2.f"].startswith("M2.f: PASS" if passes else "M2.f: FAIL")
    assert code == (0 if passes else 1)
    if not passes:
        assert "space 0.550 um" in violations(lines, "M2.f")[0]


def test_metal2_over_10um_needs_the_run(tmp_path):
    # 12 um wide but only 9 um of run, so only the 0.24 um rule applies
    code, lines, heads = check(tmp_path, BASE + pair("metal2", 12.0, 9.0, 0.3, 0.3))
    assert code == 0, "\n".join(lines)


@pytest.mark.parametrize("space, passes", [(5.0, True), (4.9, False)])
def test_topmetal2_wide_line(tmp_path, space, passes):
    code, lines, heads = check(tmp_path, BASE + pair("topmetal2", 6.0, 60.0, space, 2.0))
    assert heads["TM2.bR"].startswith("TM2.bR: PASS" if passes else "TM2.bR: FAIL")
    assert code == (0 if passes else 1)
    if not passes:
        assert "space 4.900 um" in violations(lines, "TM2.bR")[0]


# HIERARCHY

def test_instances_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    for layer, (x1, y1, x2, y2) in TIE + pair("metal1", 1.0, 2.0, 0.20, 0.16):
        child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*LAYERS["activ"])).insert(db.DBox(66, 0.5, 67, 1.5))
    for x in (0, 40):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    gds = tmp_path / "hier.gds"
    layout.write(str(gds))

    code, lines, heads = run_rules(gds, "--cell", "top")
    assert code == 1
    assert lu_b_worst(heads["LU.b"]) == pytest.approx(25.0, abs=0.01)  # from the tie at x = 40
    found = violations(lines, "M1.e")
    assert sorted(line.split(" um:")[0] for line in found) == [
        "  M1.e metal1 at (101.100, 1.000)", "  M1.e metal1 at (141.100, 1.000)"]


# REFUSALS

def refused(code, lines, reason):
    assert code not in (0, 1)
    assert reason in "\n".join(lines)
    assert lines[-1] == "layout_rules: FAIL"


def test_missing_file_refused(tmp_path):
    refused(*run_rules(tmp_path / "none.gds", "--cell", "top")[:2], "no such file")
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    refused(*run_rules(text, "--cell", "top")[:2], "unreadable")


def test_empty_layout_refused(tmp_path):
    gds = write_gds(tmp_path / "metal.gds", pair("metal1", 1.0, 2.0, 0.25, 0.16))
    refused(*run_rules(gds, "--cell", "top")[:2], "holds no Activ")


def test_missing_top_cell_refused(tmp_path):
    gds = write_gds(tmp_path / "case.gds", BASE)
    refused(*run_rules(gds, "--cell", "pr_core")[:2], "has no cell pr_core")


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    refused(*run_rules(gds)[:2], "name one with --cell")


def test_unreadable_layer_map_refused(tmp_path):
    gds = write_gds(tmp_path / "case.gds", BASE)
    garbage = tmp_path / "garbage.lyp"
    garbage.write_text("Activ 1/0\n")
    refused(*run_rules(gds, "--cell", "top", "--layers", garbage)[:2], "unreadable")
    partial = tmp_path / "partial.lyp"
    partial.write_text("<layer-properties><properties><name>Metal1.drawing</name>"
                       "<source>8/0</source></properties></layer-properties>\n")
    refused(*run_rules(gds, "--cell", "top", "--layers", partial)[:2], "has no Activ.drawing")
