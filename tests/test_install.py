"""make install leaves napvfc uninstalled, so each checkout runs its own package."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_make_install_names_the_dependencies_alone():
    # make -n prints the command without running pip
    listing = subprocess.run(["make", "-n", "install"], cwd=ROOT, check=True,
                             capture_output=True, text=True).stdout
    assert "pip_install" in listing
    definition = (ROOT / "Makefile").read_text().split("define pip_install")[1]
    definition = definition.split("endef")[0]
    assert '"-e"' not in definition and "'.'" not in definition and '"."' not in definition


def test_two_clones_side_by_side_each_import_their_own_package(tmp_path):
    # Two copies of the package, each started from its own root as signoff starts it
    for name in ("first", "second"):
        shutil.copytree(ROOT / "napvfc", tmp_path / name / "napvfc",
                        ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("first", "second"):
        where = subprocess.run(
            [sys.executable, "-c", "import napvfc; print(napvfc.__file__)"],
            cwd=tmp_path / name, check=True, capture_output=True, text=True).stdout
        assert Path(where.strip()).parent == tmp_path / name / "napvfc"
