"""Layout script tests: matched rows as written, plain rows under a fault"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
    done = build(project)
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


def test_charge_mirror_fault_draws_plain_rows(tmp_path):
    project = copy_project(tmp_path)
    patch = project / "tests" / "faults" / "charge_mirror_half.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=project, check=True, timeout=60)

    done = build(project, "vfc_cdc")
    assert done.returncode == 0
    found = notes(done)
    assert len(found) == 1 and "PMOS mirror rows are not common-centroid" in found[0]
    assert (project / "build" / "gds" / "vfc_cdc.gds").stat().st_size > 0
