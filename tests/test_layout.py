"""Layout script tests: matched rows as written, plain rows under a fault, the trim cell's outline and pins"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import floorplan  # noqa: E402

CELLS = "vfc_vtoi,vfc_cdc"
NOTE = "layout: note:"


def copy_project(target):
    for folder in ("layout", "netlist", "tests/faults"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def build(project, cells=CELLS):
    """Run the layout script in project with a temporary folder of its own."""
    scratch = project / "tmp"
    scratch.mkdir()
    env = dict(os.environ)
    env["TMPDIR"] = str(scratch)
    env["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    done = subprocess.run(["klayout", "-zz", "-rd", f"cells={cells}", "-r", "layout/build.py"],
                          cwd=project, env=env, capture_output=True, text=True, timeout=600)
    print(done.stdout)
    print(done.stderr)
    return done


def notes(done):
    return [line for line in done.stdout.splitlines() if line.startswith(NOTE)]


def test_product_build_prints_no_note(tmp_path):
    project = copy_project(tmp_path)
    done = build(project, CELLS + ",vfc_trim")
    assert done.returncode == 0
    assert notes(done) == []
    for cell in CELLS.split(","):
        assert (project / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
    assert "XAMP.XMP1/XAMP.XMP2 row: D B A A B B A A B B A A B B A A B B A A B D" in done.stdout
    assert "vfc_cdc: PMOS mirror rows D C B A C B A D / D A B C A B C D" in done.stdout
    assert "vfc_cdc: capacitor D 3 4 2 4 3 4 1 4 0 4 3 4 2 4 3 4 D" in done.stdout


def test_trim_fault_draws_a_plain_array(tmp_path):
    # Delete the MSB's units, as the trim fault does
    project = copy_project(tmp_path)
    array = project / "netlist" / "vfc_cdc_array.spice"
    lines = array.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("XCU6_")]
    assert len(lines) - len(kept) == 64
    array.write_text("\n".join(kept) + "\n")

    done = build(project, "vfc_cdc")
    assert done.returncode == 0
    found = notes(done)
    assert len(found) == 1 and "capacitor array is not common-centroid" in found[0]
    assert (project / "build" / "gds" / "vfc_cdc.gds").stat().st_size > 0


def draw_with_fault(tmp_path, fault, cell):
    """Apply a fault's patch to a copy of the project, draw one cell, return its one note."""
    project = copy_project(tmp_path)
    patch = project / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, timeout=60)

    done = build(project, cell)
    assert done.returncode == 0
    found = notes(done)
    assert len(found) == 1
    assert (project / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
    return found[0]


def test_charge_mirror_fault_draws_plain_rows(tmp_path):
    note = draw_with_fault(tmp_path, "charge_mirror_half", "vfc_cdc")
    assert "PMOS mirror rows are not common-centroid" in note


def test_trim_fault_draws_without_the_detector(tmp_path):
    note = draw_with_fault(tmp_path, "trim_no_detector", "vfc_trim")
    assert "vfc_trim has no vdd_core detector" in note


def pins_of(path):
    """Each labelled pin box of the top cell, as (net, box in um)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        boxes = [shape.dbbox() for shape in top.shapes(layout.layer(info.layer, 2)).each()]
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = db.DPoint(shape.dtext.x, shape.dtext.y)
                pins.extend((shape.dtext.string, box) for box in boxes if box.contains(point))
    return top.dbbox(), pins


def test_trim_cell_fills_its_outline_with_pins_in_edge_order(tmp_path):
    project = copy_project(tmp_path)
    done = build(project, "vfc_trim")
    assert done.returncode == 0
    outline, pins = pins_of(project / "build" / "gds" / "vfc_trim.gds")
    width, height = floorplan.outline("vfc_trim")
    print(f"vfc_trim: bounding box {outline}, {len(pins)} pins")
    assert (outline.left, outline.bottom, outline.right, outline.top) == pytest.approx((0, 0, width, height))

    # Check the rails, then the signal pins edge by edge
    found = {"south": [], "north": [], "east": [], "west": []}
    for net, box in pins:
        assert min(box.width(), box.height()) >= 0.5 and max(box.width(), box.height()) >= 1.0, net
        if net in ("vdd", "vss"):
            assert box.width() == pytest.approx(width) and box.height() >= 1.0
            assert (box.top if net == "vdd" else box.bottom) == pytest.approx(height if net == "vdd" else 0)
            continue
        sides = {"south": box.bottom == pytest.approx(0), "north": box.top == pytest.approx(height),
                 "west": box.left == pytest.approx(0), "east": box.right == pytest.approx(width)}
        assert sum(sides.values()) == 1, f"{net} at {box}"
        edge = next(side for side, touches in sides.items() if touches)
        found[edge].append(((box.center().x if edge in ("south", "north") else box.center().y), net))
    for edge in found:
        names = [net for _, net in sorted(found[edge])]
        print(f"vfc_trim: {edge} edge {' '.join(names)}")
        assert names == floorplan.EDGES["vfc_trim"].get(edge, [])
