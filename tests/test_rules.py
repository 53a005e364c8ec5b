"""Layout rule script tests, on small layouts built here with klayout.db"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from napvfc import rules

ROOT = Path(__file__).resolve().parent.parent


def write_gds(path, shapes, top="TOP", sub=None):
    """A GDS with one top cell; shapes maps a layer name of rules.LAYERS to boxes in um.

    sub: optional (shapes, (dx, dy)) placed as an instance of a subcell.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    def fill(target, boxes_by_layer):
        for name, boxes in boxes_by_layer.items():
            index = layout.layer(*rules.LAYERS[name])
            for box in boxes:
                target.shapes(index).insert(db.DBox(*box))

    fill(cell, shapes)
    if sub is not None:
        sub_shapes, (dx, dy) = sub
        child = layout.create_cell("SUB")
        fill(child, sub_shapes)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return path


def run(capsys, *paths):
    code = rules.main([str(path) for path in paths])
    out = capsys.readouterr()
    return code, out.out, out.err


def summary(out, name):
    lines = [line for line in out.splitlines() if line.startswith(f"{name}: ")]
    assert lines, out
    return lines[-1]


def violations(out, rule):
    return [line for line in out.splitlines()
            if line.strip().startswith(f"violation: {rule} ")]


# A tie (p+ Activ in pSD) at the origin, and N+ Activ beside it
TIE = {"Activ": [(0, 0, 1, 1)], "pSD": [(-0.2, -0.2, 1.2, 1.2)]}


def with_tie(**layers):
    shapes = {name: list(boxes) for name, boxes in TIE.items()}
    for name, boxes in layers.items():
        shapes.setdefault(name, []).extend(boxes)
    return shapes


def clean_shapes():
    return with_tie(
        # N+ active 5 um from the tie, N+ far away but inside NWell (an n-tap)
        Activ=[(6, 0, 16, 2), (60, 0, 62, 2)],
        NWell=[(58, -2, 64, 4)],
        # Metal1: 1 um wide lines at 0.22 um over a 10 um run
        Metal1=[(0, 10, 1, 20), (1.22, 10, 2.22, 20)],
        # Metal2, Metal4, Metal5: 1 um wide lines at 0.24 um
        Metal2=[(0, 10, 1, 20), (1.24, 10, 2.24, 20)],
        Metal4=[(0, 10, 1, 20), (1.24, 10, 2.24, 20)],
        Metal5=[(0, 10, 1, 20), (1.24, 10, 2.24, 20)],
        # Metal3: 12 um wide, 20 um long at 0.6 um from a 1 um line
        Metal3=[(0, 10, 12, 30), (12.6, 10, 13.6, 30)],
        # TopMetal2: 6 um wide, 60 um long at 5 um from a 2 um line
        TopMetal2=[(0, 100, 6, 160), (11, 100, 13, 160)],
    )


def test_clean_layout_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "clean.gds", clean_shapes())
    code, out, _ = run(capsys, gds)
    assert code == 0, out
    assert summary(out, "clean.gds") == "clean.gds: LU.b 0 violations, wide-metal 0 violations"
    assert out.splitlines()[-1] == "rules: PASS"
    assert "top cell TOP" in out
    assert "Metal1 (8/0): 2 shapes" in out
    assert "Activ (1/0): 3 shapes" in out
    assert "TopMetal2 (134/0): 2 shapes" in out


def test_command_line(tmp_path):
    gds = write_gds(tmp_path / "clean.gds", clean_shapes())
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    done = subprocess.run([sys.executable, "-m", "napvfc.rules", str(gds), str(tmp_path / "none.gds")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert "clean.gds: LU.b 0 violations, wide-metal 0 violations" in lines
    assert any(line.startswith("none.gds: ERROR") for line in lines)
    assert lines[-1] == "rules: FAIL"
    assert "no such file" in done.stderr


# LU.b

def test_lu_b_n_plus_25um_from_only_tie_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "lub.gds", with_tie(Activ=[(26, 0, 28, 2)]))
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert summary(out, "lub.gds") == "lub.gds: LU.b 1 violations, wide-metal 0 violations"
    assert "(26.000, 0.000)-(28.000, 2.000)" in violations(out, "LU.b")[0]
    assert out.splitlines()[-1] == "rules: FAIL"


def test_lu_b_every_part_of_n_plus_counts(tmp_path, capsys):
    # One N+ strip from 5 um to 30 um of the tie: the part beyond 20 um fails
    gds = write_gds(tmp_path / "strip.gds", with_tie(Activ=[(6, 0, 31, 1)]))
    code, out, _ = run(capsys, gds)
    assert code == 1
    found = violations(out, "LU.b")
    assert len(found) == 1
    assert "(21.000, 0.000)-(31.000, 1.000)" in found[0]


def test_lu_b_just_inside_20um_passes(tmp_path, capsys):
    # Far edge of the N+ at 19.9 um from the tie edge
    gds = write_gds(tmp_path / "near.gds", with_tie(Activ=[(15, 0, 20.9, 1)]))
    code, out, _ = run(capsys, gds)
    assert code == 0, out


def test_lu_b_distance_is_euclidean(tmp_path, capsys):
    # Corner 14 um right and 14 um up of the tie corner: 19.8 um, passes
    gds = write_gds(tmp_path / "diag_ok.gds", with_tie(Activ=[(13, 13, 15, 15)]))
    assert run(capsys, gds)[0] == 0
    # Corner 15 um right and 15 um up: 21.2 um, fails though each axis is under 20 um
    gds = write_gds(tmp_path / "diag_bad.gds", with_tie(Activ=[(14, 14, 16, 16)]))
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert len(violations(out, "LU.b")) == 1


def test_lu_b_ignores_n_plus_in_well_or_pwell_block(tmp_path, capsys):
    shapes = with_tie(Activ=[(40, 0, 42, 2), (80, 0, 82, 2)],
                      NWell=[(38, -2, 44, 4)], **{"PWell.block": [(78, -2, 84, 4)]})
    gds = write_gds(tmp_path / "wells.gds", shapes)
    code, out, _ = run(capsys, gds)
    assert code == 0, out


def test_lu_b_tie_must_be_outside_nwell(tmp_path, capsys):
    # The only p+ active sits in NWell: it is no substrate tie
    shapes = {"Activ": [(0, 0, 1, 1), (5, 0, 7, 2)], "pSD": [(-0.2, -0.2, 1.2, 1.2)],
              "NWell": [(-2, -2, 3, 3)]}
    gds = write_gds(tmp_path / "notie.gds", shapes)
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert len(violations(out, "LU.b")) == 1


def test_layout_is_read_flat(tmp_path, capsys):
    # The far N+ sits in a subcell instance
    gds = write_gds(tmp_path / "flat.gds", TIE, sub=({"Activ": [(0, 0, 2, 2)]}, (26, 0)))
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert "(26.000, 0.000)-(28.000, 2.000)" in violations(out, "LU.b")[0]


# Wide-metal spacing

def test_wide_metal1_at_0u2_over_2um_run_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "m1.gds", {"Metal1": [(0, 0, 1, 5), (1.2, 1, 1.4, 3)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert summary(out, "m1.gds") == "m1.gds: LU.b 0 violations, wide-metal 1 violations"
    found = violations(out, "M1.e")
    assert len(found) == 1
    assert "space 0.200 um over run 2.000 um at (1.000, 1.000)-(1.200, 3.000) um" in found[0]


def test_metal1_not_wide_at_0u29_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "m1n.gds", {"Metal1": [(0, 0, 0.29, 5), (0.49, 0, 0.78, 5)]})
    assert run(capsys, gds)[0] == 0


def test_metal1_run_of_0u9_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "m1r.gds", {"Metal1": [(0, 0, 1, 5), (1.2, 1, 1.4, 1.9)]})
    assert run(capsys, gds)[0] == 0


def test_metal1_run_of_exactly_1um_passes(tmp_path, capsys):
    gds = write_gds(tmp_path / "m1r1.gds", {"Metal1": [(0, 0, 1, 5), (1.2, 1, 1.4, 2)]})
    assert run(capsys, gds)[0] == 0


def test_metal1_notch_beside_wide_part_fails(tmp_path, capsys):
    # A U of two wide arms 0.2 um apart: one polygon
    gds = write_gds(tmp_path / "notch.gds", {"Metal1": [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5),
                                                         (0, -0.5, 1.2, 0)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert len(violations(out, "M1.e")) == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_wide_metal_n_at_0u23_fails(tmp_path, capsys, layer):
    gds = write_gds(tmp_path / "mn.gds", {layer: [(0, 0, 0.4, 5), (0.63, 0, 0.83, 5)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    rule = f"M{layer[-1]}.e"
    found = violations(out, rule)
    assert len(found) == 1 and f"{rule} {layer}: space 0.230 um" in found[0]


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_metal_n_0u39_wide_passes(tmp_path, capsys, layer):
    gds = write_gds(tmp_path / "mn.gds", {layer: [(0, 0, 0.39, 5), (0.6, 0, 0.99, 5)]})
    assert run(capsys, gds)[0] == 0


def test_metal3_over_10um_at_0u5_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "m3.gds", {"Metal3": [(0, 0, 12, 20), (12.5, 0, 13.5, 20)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert summary(out, "m3.gds") == "m3.gds: LU.b 0 violations, wide-metal 1 violations"
    found = violations(out, "M3.f")
    assert len(found) == 1
    assert "space 0.500 um over run 20.000 um" in found[0]


@pytest.mark.parametrize("shapes", [
    [(0, 0, 9.9, 20), (10.4, 0, 11.4, 20)],  # 9.9 um wide: not wide for M3.f
    [(0, 0, 12, 9.9), (12.5, 0, 13.5, 9.9)],  # 9.9 um run
])
def test_metal3_just_inside_10um_passes(tmp_path, capsys, shapes):
    gds = write_gds(tmp_path / "m3ok.gds", {"Metal3": shapes})
    assert run(capsys, gds)[0] == 0


def test_topmetal2_at_4um_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "tm2.gds", {"TopMetal2": [(0, 0, 6, 60), (10, 0, 12, 60)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    found = violations(out, "TM2.bR")
    assert len(found) == 1
    assert "space 4.000 um over run 60.000 um" in found[0]


@pytest.mark.parametrize("shapes", [
    {"TopMetal2": [(0, 0, 5, 60), (9, 0, 11, 60)]},  # 5 um wide: not wide
    {"TopMetal2": [(0, 0, 6, 50), (10, 0, 12, 50)]},  # 50 um run
    {"TopMetal2": [(0, 0, 6, 60), (10, 0, 12, 60)], "IND": [(-1, -1, 7, 61)]},  # inductor
])
def test_topmetal2_just_inside_passes(tmp_path, capsys, shapes):
    gds = write_gds(tmp_path / "tm2ok.gds", shapes)
    assert run(capsys, gds)[0] == 0


# Files that cannot be checked

def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "missing.gds")
    assert code == 1
    assert summary(out, "missing.gds").startswith("missing.gds: ERROR")
    assert "no such file" in err
    assert out.splitlines()[-1] == "rules: FAIL"


def test_garbage_file_fails(tmp_path, capsys):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(b"this is not a layout\n" * 20)
    code, out, err = run(capsys, gds)
    assert code == 1
    assert "cannot read" in err
    assert out.splitlines()[-1] == "rules: FAIL"


def test_zero_byte_file_fails(tmp_path, capsys):
    gds = tmp_path / "zero.gds"
    gds.write_bytes(b"")
    code, _, err = run(capsys, gds)
    assert code == 1
    assert "empty file" in err


def test_empty_layout_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "empty.gds", {})
    code, out, err = run(capsys, gds)
    assert code == 1
    assert "nothing to check" in err
    assert out.splitlines()[-1] == "rules: FAIL"


def test_only_unchecked_layers_fails(tmp_path, capsys):
    gds = write_gds(tmp_path / "nwell.gds", {"NWell": [(0, 0, 5, 5)], "pSD": [(0, 0, 1, 1)]})
    code, _, err = run(capsys, gds)
    assert code == 1
    assert "nothing to check" in err


def test_no_cell_fails(tmp_path, capsys):
    gds = tmp_path / "nocell.gds"
    db.Layout().write(str(gds))
    code, _, err = run(capsys, gds)
    assert code == 1
    assert "no top cell" in err


def test_several_top_cells_fail(tmp_path, capsys):
    layout = db.Layout()
    for name in ("A", "B"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))
    code, _, err = run(capsys, gds)
    assert code == 1
    assert "2 top cells" in err


def test_one_bad_file_fails_the_run(tmp_path, capsys):
    good = write_gds(tmp_path / "good.gds", clean_shapes())
    code, out, _ = run(capsys, good, tmp_path / "missing.gds")
    assert code == 1
    assert summary(out, "good.gds") == "good.gds: LU.b 0 violations, wide-metal 0 violations"
    assert out.splitlines()[-1] == "rules: FAIL"


def test_two_wide_metal1_lines_count_once(tmp_path, capsys):
    gds = write_gds(tmp_path / "two.gds", {"Metal1": [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    assert summary(out, "two.gds") == "two.gds: LU.b 0 violations, wide-metal 1 violations"
    assert "space 0.200 um over run 5.000 um" in violations(out, "M1.e")[0]


def test_run_beside_a_line_only_partly_wide_counts_whole(tmp_path, capsys):
    # The neighbour is 0.2 um wide for 0.5 um, then 0.5 um wide for 0.8 um:
    # the wide line sees it over a 1.3 um run, though no part of it is 1 um long
    gds = write_gds(tmp_path / "partly.gds", {"Metal1": [(0, 0, 1, 5), (1.2, 1, 1.4, 2.3),
                                                          (1.2, 1.5, 1.7, 2.3)]})
    code, out, _ = run(capsys, gds)
    assert code == 1
    found = violations(out, "M1.e")
    assert len(found) == 1 and "space 0.200 um over run 1.300 um" in found[0]
