import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wide_space  # noqa: E402

M1, M2, M3 = (8, 0), (10, 0), (30, 0)


def gds(tmp_path, boxes, name="case.gds", tops=("TOP",)):
    """A layout of boxes (layer, x1, y1, x2, y2 in um) in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(tops[0])
    for extra in tops[1:]:
        layout.create_cell(extra)
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def counts(path, top=None):
    return {name: len(found) for name, found in wide_space.check(path, top).items()}


def only(path, rule, top=None):
    """The places of one rule, with every other rule clean."""
    result = wide_space.check(path, top)
    assert {name: len(found) for name, found in result.items() if name != rule} == {
        name: 0 for name in result if name != rule}
    return result[rule]


# KNOWN ANSWERS

def test_line_beside_wide_metal_at_023_is_found_with_its_space(tmp_path):
    # An emitter-sized block 1.55 um tall and a 0.4 um line 0.23 um above it, 5 um long
    found = only(gds(tmp_path, [(M2, 0, 0, 5, 1.55), (M2, 0, 1.78, 5, 2.18)]), "M2.e")
    assert len(found) == 1
    space, x, y = found[0]
    assert space == pytest.approx(0.23, abs=1e-6)
    assert y == pytest.approx(1.665, abs=1e-6)


def test_space_of_024_passes(tmp_path):
    assert sum(counts(gds(tmp_path, [(M2, 0, 0, 5, 1.55), (M2, 0, 1.79, 5, 2.19)])).values()) == 0


def test_either_order_of_wide_and_narrow_is_found(tmp_path):
    below = gds(tmp_path, [(M2, 0, 0, 5, 0.4), (M2, 0, 0.63, 5, 0.93)], "below.gds")  # wide under a 0.3 line
    above = gds(tmp_path, [(M2, 0, 0, 5, 0.3), (M2, 0, 0.53, 5, 0.93)], "above.gds")  # wide over a 0.3 line
    assert len(only(below, "M2.e")) == 1
    assert len(only(above, "M2.e")) == 1


def test_lines_no_wider_than_039_take_only_the_plain_space(tmp_path):
    assert sum(counts(gds(tmp_path, [(M2, 0, 0, 5, 0.39), (M2, 0, 0.62, 5, 1.01)])).values()) == 0


def test_parallel_run_must_be_longer_than_1um(tmp_path):
    # Two 0.4 um lines 0.23 um apart, overlapping 1.0 um and then 1.1 um in x
    assert sum(counts(gds(tmp_path, [(M2, 0, 0, 5, 0.4), (M2, 4, 0.63, 9, 1.03)], "run10.gds")).values()) == 0
    assert len(only(gds(tmp_path, [(M2, 0, 0, 5, 0.4), (M2, 3.9, 0.63, 9, 1.03)], "run11.gds"), "M2.e")) == 1


def test_metal1_has_its_own_limits(tmp_path):
    # 0.31 um lines are wide on Metal1 (0.3) but not on Metal2 (0.39)
    lines = [(0, 0, 5, 0.31), (0, 0.52, 5, 0.83)]  # 0.21 um apart
    assert len(only(gds(tmp_path, [(M1, *b) for b in lines], "m1.gds"), "M1.e")) == 1
    assert sum(counts(gds(tmp_path, [(M2, *b) for b in lines], "m2.gds")).values()) == 0
    apart = [(M1, 0, 0, 5, 0.31), (M1, 0, 0.53, 5, 0.84)]  # 0.22 um apart
    assert sum(counts(gds(tmp_path, apart, "m1_apart.gds")).values()) == 0


def test_lines_wider_than_10um_need_060(tmp_path):
    blocks = [(M3, 0, 0, 12, 11), (M3, 0, 11.5, 12, 22.5)]  # 0.5 um apart over 12 um
    assert only(gds(tmp_path, blocks, "f.gds"), "M3.f")[0][0] == pytest.approx(0.5, abs=1e-6)
    apart = [(M3, 0, 0, 12, 11), (M3, 0, 11.6, 12, 22.6)]
    assert sum(counts(gds(tmp_path, apart, "f_apart.gds")).values()) == 0


def test_script_exits_1_and_names_the_rule(tmp_path, capsys):
    path = gds(tmp_path, [(M2, 0, 0, 5, 1.55), (M2, 0, 1.78, 5, 2.18)])
    assert wide_space.main([path]) == 1
    out = capsys.readouterr().out
    assert "M2.e     1: 0.230 um at (2.5, 1.665)" in out
    assert "wide_space: 1 violations" in out


# INPUTS THAT MUST FAIL

def test_missing_layout_fails(tmp_path, capsys):
    assert wide_space.main([str(tmp_path / "absent.gds")]) == 2
    assert "no layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert wide_space.main([str(path)]) == 2


def test_rule_values_are_the_kits():
    table = {name: (space, width, run) for name, _, space, width, run in wide_space.rules()}
    assert table["M1.e"] == (0.22, 0.3, 1.0)
    assert table["M2.e"] == table["M5.e"] == (0.24, 0.39, 1.0)
    assert table["M3.f"] == (0.6, 10.0, 10.0)


def test_missing_or_garbled_rule_table_fails(tmp_path):
    path = gds(tmp_path, [(M2, 0, 0, 1, 1)])
    assert wide_space.main([path, "--rules", str(tmp_path / "nokit" / "rules.json")]) == 2
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"drc_rules": {"M1_e": 0.22}}')
    assert wide_space.main([path, "--rules", str(garbled)]) == 2


def test_absent_or_ambiguous_top_cell_fails(tmp_path):
    path = gds(tmp_path, [(M2, 0, 0, 1, 1)], tops=("TOP", "OTHER"))
    assert wide_space.main([path]) == 2
    assert wide_space.main([path, "--top", "nocell"]) == 2
    assert wide_space.main([path, "--top", "TOP"]) == 0


# THE DRAWN CORE

def test_drawn_core_keeps_the_space_beside_wide_lines():
    path = ROOT / "build/layout/comparator_core.gds"
    assert path.is_file(), "build the layout first (make layout)"
    result = wide_space.check(str(path), "comparator_core")
    assert {name: found[:3] for name, found in result.items() if found} == {}


def test_planted_collector_line_near_emitter_is_found(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = ROOT / "tests/faults/collector_line_near_emitter.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = f"{pdk_root}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    env = dict(os.environ, PDK_ROOT=pdk_root, PREAMP_OUT=str(tmp_path / "out"))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "layout/preamp.tcl"], cwd=copy, env=env,
                   stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, check=True, timeout=300)
    result = wide_space.check(str(tmp_path / "out/preamp.gds"), "preamp")
    assert {name: len(found) for name, found in result.items() if found} == {"M2.e": 72}
    assert {round(space, 3) for space, _, _ in result["M2.e"]} == {0.23}
