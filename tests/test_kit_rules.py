import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
CASES = Path(__file__).parent / "cases" / "kit_rules"

specification = importlib.util.spec_from_file_location("kit_rules", SCRIPT)
kit_rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(kit_rules)


def build(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for line in (CASES / case).read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "cell":
            cell = layout.cell(words[1]) or layout.create_cell(words[1])
        elif words[0] == "place":
            child = layout.cell(words[1])
            offset = db.DTrans(float(words[2]), float(words[3]))
            cell.insert(db.DCellInstArray(child.cell_index(), offset))
        else:
            number, datatype = kit_rules.LAYERS[words[0]]
            left, bottom, right, top = (float(word) for word in words[1:5])
            index = layout.layer(number, datatype)
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def result(case, rule, folder):
    results = kit_rules.measure(build(case, folder))
    return next(item for item in results if item.rule == rule)


# latch-up

@pytest.mark.parametrize("case, worst, violations", [
    ("lu_tie_far.txt", 25.0, 1),
    ("lu_tie_near.txt", 15.0, 0),
    ("lu_at_limit.txt", 20.0, 0),
    ("lu_diagonal.txt", 15 * 2 ** 0.5, 1),
    ("lu_long_strip.txt", 29.0, 1),
    ("lu_uncontacted_tie.txt", 25.0, 1),
    ("lu_hierarchy.txt", 14.0, 0),
    ("lu_strip_into_nwell.txt", 17.0, 0),
])
def test_latchup_distance(case, worst, violations, tmp_path):
    found = result(case, "LU.b", tmp_path)
    assert found.checked
    assert found.figure == pytest.approx(worst, abs=0.003)
    assert len(found.violations) == violations
    for x, y, distance, _ in found.violations:
        assert distance > kit_rules.LU_B


def test_latchup_violation_place(tmp_path):
    found = result("lu_long_strip.txt", "LU.b", tmp_path)
    x, y, distance, _ = found.violations[0]
    assert x == pytest.approx(30.0, abs=0.01)
    assert distance == pytest.approx(29.0, abs=0.003)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    found = result("lu_in_nwell.txt", "LU.b", tmp_path)
    assert not found.checked
    assert "nothing to check" in found.note


@pytest.mark.parametrize("case", ["lu_no_tie.txt", "lu_tie_in_nwell.txt"])
def test_latchup_without_tie_cannot_be_measured(case, tmp_path):
    with pytest.raises(kit_rules.MeasureError, match="substrate tie"):
        kit_rules.measure(build(case, tmp_path))


# wide-metal spacing

@pytest.mark.parametrize("case, rule, smallest, violations", [
    ("m1_wide_close.txt", "M1.e", 0.2, 1),
    ("m1_wide_at_limit.txt", "M1.e", 0.22, 0),
    ("m1_run_above_one.txt", "M1.e", 0.2, 1),
    ("m1_notch.txt", "M1.e", 0.2, 1),
    ("mn_wide_close.txt", "M1.e", 0.23, 0),
    ("m1_plates_close.txt", "M1.f", 0.5, 1),
    ("m1_plates_at_limit.txt", "M1.f", 0.6, 0),
    ("m2_plates_close.txt", "M2.f", 0.5, 1),
    ("m2_plates_close.txt", "M2.e", None, 0),
    ("m2_plates_at_limit.txt", "M2.f", 0.6, 0),
    ("tm2_close.txt", "TM2.bR", 4.0, 1),
    ("tm2_at_limit.txt", "TM2.bR", 5.0, 0),
    ("m1_run_at_one.txt", "M1.e", None, 0),
    ("m1_plates_short_run.txt", "M1.f", None, 0),
    ("tm2_run_at_fifty.txt", "TM2.bR", None, 0),
])
def test_spacing(case, rule, smallest, violations, tmp_path):
    found = result(case, rule, tmp_path)
    assert found.checked
    if smallest is None:
        assert found.figure is None
    else:
        assert found.figure == pytest.approx(smallest, abs=1e-6)
    assert len(found.violations) == violations


@pytest.mark.parametrize("layer", [2, 3, 4, 5])
def test_spacing_metal_n(layer, tmp_path):
    close = result("mn_wide_close.txt", f"M{layer}.e", tmp_path)
    assert close.figure == pytest.approx(0.23, abs=1e-6)
    assert len(close.violations) == 1
    at_limit = result("mn_wide_at_limit.txt", f"M{layer}.e", tmp_path)
    assert at_limit.figure == pytest.approx(0.24, abs=1e-6)
    assert not at_limit.violations


def test_spacing_violation_place_and_run(tmp_path):
    x, y, space, run = result("m1_wide_close.txt", "M1.e", tmp_path).violations[0]
    assert (x, y) == pytest.approx((0.6, 2.5), abs=1e-6)
    assert space == pytest.approx(0.2, abs=1e-6)
    assert run == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("case, rule", [
    ("m1_narrow_pair.txt", "M1.e"),
    ("mn_width_at_threshold.txt", "M2.e"),
    ("tm2_in_inductor.txt", "TM2.bR"),
    ("lu_tie_far.txt", "M1.e"),
])
def test_nothing_to_check(case, rule, tmp_path):
    found = result(case, rule, tmp_path)
    assert not found.checked
    assert "nothing to check" in found.note


# command line

def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def test_command_line_status(tmp_path):
    clean = run(build("lu_tie_near.txt", tmp_path), build("m1_wide_at_limit.txt", tmp_path))
    assert clean.returncode == 0, clean.stdout
    assert re.search(r"lu_tie_near.gds LU.b: 0 violations, farthest N\+ 15.000 um", clean.stdout)
    assert re.search(r"m1_wide_at_limit.gds M1.e: 0 violations, smallest space 0.220 um", clean.stdout)
    assert re.search(r"m1_wide_at_limit.gds LU.b: nothing to check", clean.stdout)

    failing = run(build("m1_wide_close.txt", tmp_path))
    assert failing.returncode == 1
    assert "M1.e at (0.600, 2.500) um: space 0.200 um over 5.000 um" in failing.stdout


def test_command_line_cannot_measure(tmp_path):
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"not a layout")
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    for path in (tmp_path / "missing.gds", garbage, empty, build("lu_no_tie.txt", tmp_path)):
        outcome = run(path)
        assert outcome.returncode == 2, outcome.stdout
        assert "cannot measure" in outcome.stdout

    mixed = run(build("lu_tie_far.txt", tmp_path), tmp_path / "missing.gds")
    assert mixed.returncode == 2
    assert "LU.b: 1 violation," in mixed.stdout


# the kit's own numbers, where the PDK is installed

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"


@pytest.mark.skipif(not KIT.is_dir(), reason="no IHP SG13G2 KLayout deck")
def test_layers_and_values_match_the_kit():
    definitions = (KIT / "rule_decks" / "layers_def.drc").read_text()
    names = {
        "Activ": "activ_drw", "Cont": "cont_drw", "nSD.block": "nsd_block", "pSD": "psd_drw",
        "NWell": "nwell_drw", "PWell.block": "pwell_block", "IND": "ind_drw",
        "Metal1": "metal1_drw", "Metal2": "metal2_drw", "Metal3": "metal3_drw",
        "Metal4": "metal4_drw", "Metal5": "metal5_drw", "TopMetal2": "topmetal2_drw",
    }
    assert set(names) == set(kit_rules.LAYERS)
    for name, variable in names.items():
        match = re.search(rf"^{variable} = get_polygons\((\d+), (\d+)\)", definitions, re.M)
        assert (int(match[1]), int(match[2])) == kit_rules.LAYERS[name], name

    values = json.loads((KIT / "rule_decks" / "sg13g2_tech_default.json").read_text())
    values = {key: value for section in values.values() if isinstance(section, dict)
              for key, value in section.items()}
    assert float(values["LU_b"]) == kit_rules.LU_B
    for rule in kit_rules.SPACING:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule.name, "Mn_" + rule.name[-1])
        assert (float(values[key]), float(values[key + "_w"]), float(values[key + "_cr"])) == \
            (rule.space, rule.width, rule.run), rule.name
