"""Bench measurement command tests"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args, signoff_dir=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), env.get("PYTHONPATH")]))
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "napvfc.measure", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def figures(text):
    pairs = (line.split(" = ") for line in text.splitlines())
    return {name: float(value) for name, value in pairs}


def copy_case(tmp_path, bench):
    folder = tmp_path / bench
    shutil.copytree(CASES / bench, folder)
    return folder


def assert_passes(result):
    assert result.returncode == 0, result.stderr
    for line in (result.stdout + result.stderr).splitlines():
        assert not line.startswith(("Error", "error:")), line


def assert_fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    errors = [line for line in result.stderr.splitlines() if line.startswith("error:")]
    assert len(errors) == 1 and message in errors[0], result.stderr


def edit_rows(path, change):
    """Rewrite a case file's rows through change(header, rows), which returns the new rows."""
    lines = path.read_text().splitlines()
    header = lines[1].split()
    rows = np.array([line.split() for line in lines[2:]], dtype=float)
    rows = change(header, rows)
    body = ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines[:2] + body) + "\n")


def swap_files(first, second):
    """Exchange the contents of two case files."""
    text_first, text_second = first.read_text(), second.read_text()
    first.write_text(text_second)
    second.write_text(text_first)


def edit_column(path, column, change):
    """Rewrite one column of a case file through change(values)."""
    def change_column(header, rows):
        index = header.index(column)
        rows[:, index] = change(rows[:, index])
        return rows

    edit_rows(path, change_column)


# Figures of the synthetic cases

@pytest.mark.parametrize("bench", ["fullscale", "startup", "transfer", "transfer15", "psens", "trim_range",
                                   "trimmed", "sequencing"])
def test_bench_figures(tmp_path, bench):
    folder = copy_case(tmp_path, bench)
    result = run(bench, folder)
    assert_passes(result)

    expected = figures("\n".join((folder / "expected.txt").read_text().splitlines()[1:]))
    measured = figures(result.stdout)
    assert list(measured) == list(expected)
    for name, value in expected.items():
        assert measured[name] == pytest.approx(value, rel=1e-6), name


def test_transfer_table(tmp_path):
    folder = copy_case(tmp_path, "transfer")
    assert_passes(run("transfer", folder))

    lines = (folder / "transfer_table.txt").read_text().splitlines()
    assert lines[0].split() == ["vin_v", "f_khz", "residual_khz"]
    table = np.array([line.split() for line in lines[1:]], dtype=float)
    np.testing.assert_allclose(table[:, 0], np.linspace(0.1, 0.8, 8))
    assert abs(table[:, 2].sum()) < 1e-3


def test_transfer15_table(tmp_path):
    folder = copy_case(tmp_path, "transfer15")
    assert_passes(run("transfer15", folder))

    lines = (folder / "transfer_table.txt").read_text().splitlines()
    table = np.array([line.split() for line in lines[1:]], dtype=float)
    np.testing.assert_allclose(table[:, 0], np.linspace(0.1, 0.8, 15))
    assert abs(table[:, 2].sum()) < 1e-3


def test_folder_from_signoff_dir(tmp_path):
    folder = copy_case(tmp_path, "startup")
    result = run("startup", signoff_dir=folder)
    assert_passes(result)
    assert "first_period_us" in figures(result.stdout)


# Failures

def test_no_folder_fails():
    assert_fails(run("fullscale"), "SIGNOFF_DIR")


def test_unknown_folder_fails(tmp_path):
    assert_fails(run("fullscale", tmp_path / "nowhere"), "no such folder")


def test_unknown_bench_fails(tmp_path):
    result = run("offset", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("bench", ["fullscale", "startup", "transfer", "transfer15", "psens", "trim_range", "trimmed"])
def test_missing_file_fails(tmp_path, bench):
    assert_fails(run(bench, tmp_path), "txt")


def test_empty_file_fails(tmp_path):
    folder = copy_case(tmp_path, "fullscale")
    (folder / "fullscale.txt").write_text("")
    assert_fails(run("fullscale", folder), "empty file")


@pytest.mark.parametrize("garble", ["1.0e-6x", "nan", "--"])
def test_garbled_numbers_fail(tmp_path, garble):
    folder = copy_case(tmp_path, "psens")
    path = folder / "psens_hi.txt"
    lines = path.read_text().splitlines()
    fields = lines[20].split()
    fields[1] = garble
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("psens", folder), "psens_hi.txt")


def test_missing_column_fails(tmp_path):
    folder = copy_case(tmp_path, "fullscale")
    path = folder / "fullscale.txt"
    path.write_text(path.read_text().replace("i(vdd)", "i(vss)"))
    assert_fails(run("fullscale", folder), "no column i(vdd)")


def test_too_few_edges_fail(tmp_path):
    # Cut the record after the fourth falling edge, one short of periods 2 to 4
    folder = copy_case(tmp_path, "fullscale")
    path = folder / "fullscale.txt"
    lines = path.read_text().splitlines()
    cut = next(index for index, line in enumerate(lines[2:], start=2)
               if float(line.split()[0]) > 13.5e-6)
    path.write_text("\n".join(lines[:cut]) + "\n")
    assert_fails(run("fullscale", folder), "4 falling edges after release, 5 needed")


def test_flat_waveform_fails(tmp_path):
    folder = copy_case(tmp_path, "startup")
    edit_column(folder / "startup.txt", "v(fout)", lambda values: np.full_like(values, 1.65))
    assert_fails(run("startup", folder), "fout swings 0 V")


def test_transfer_with_seven_files_fails(tmp_path):
    folder = copy_case(tmp_path, "transfer")
    (folder / "transfer_8.txt").unlink()
    assert_fails(run("transfer", folder), "transfer_1.txt to transfer_8.txt expected")
    assert not (folder / "transfer_table.txt").exists()


def test_transfer_with_nine_files_fails(tmp_path):
    folder = copy_case(tmp_path, "transfer")
    shutil.copy(folder / "transfer_8.txt", folder / "transfer_9.txt")
    assert_fails(run("transfer", folder), "transfer_1.txt to transfer_8.txt expected")


def test_transfer15_with_fourteen_files_fails(tmp_path):
    folder = copy_case(tmp_path, "transfer15")
    (folder / "transfer_9.txt").unlink()
    assert_fails(run("transfer15", folder), "transfer_1.txt to transfer_15.txt expected")
    assert not (folder / "transfer_table.txt").exists()


def test_eight_points_as_transfer15_fail(tmp_path):
    folder = copy_case(tmp_path, "transfer")
    assert_fails(run("transfer15", folder), "transfer_1.txt to transfer_15.txt expected")


def test_fifteen_points_as_transfer_fail(tmp_path):
    folder = copy_case(tmp_path, "transfer15")
    assert_fails(run("transfer", folder), "transfer_1.txt to transfer_8.txt expected")


def test_transfer_with_repeated_input_fails(tmp_path):
    folder = copy_case(tmp_path, "transfer")
    edit_column(folder / "transfer_2.txt", "v(vin)", lambda values: np.full_like(values, 0.1))
    assert_fails(run("transfer", folder), "round to one input")


def test_psens_with_swapped_supplies_fails(tmp_path):
    folder = copy_case(tmp_path, "psens")
    swap_files(folder / "psens_lo.txt", folder / "psens_hi.txt")
    assert_fails(run("psens", folder), "is not above")


@pytest.mark.parametrize("bench, record", [("fullscale", "fullscale.txt"),
                                           ("sequencing", "sequencing_core_first.txt")])
def test_reset_held_fails(tmp_path, bench, record):
    # A reset that never releases gives no figure, in the power-up bench too
    folder = copy_case(tmp_path, bench)
    edit_column(folder / record, "v(rst_n)", lambda values: np.zeros_like(values))
    assert_fails(run(bench, folder), "rst_n swings")


# Real ngspice output

def test_fullscale_from_ngspice(tmp_path):
    shutil.copy(CASES / "wrdata_format.spice", tmp_path / "deck.spice")
    subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    result = run("fullscale", tmp_path)
    assert_passes(result)
    assert figures(result.stdout) == pytest.approx(
        {"f_khz": 400.0, "duty_pct": 40.4, "idd_ua": 196.68, "f_core_khz": 400.0,
         "core_high_v": 1.2}, rel=1e-6)


@pytest.mark.parametrize("bench, record", [("trim_range", "trim_code127.txt"),
                                           ("sequencing", "sequencing_core_first.txt")])
def test_missing_record_fails(tmp_path, bench, record):
    folder = copy_case(tmp_path, bench)
    (folder / record).unlink()
    assert_fails(run(bench, folder), record)


def test_trim_range_keeps_codes_apart(tmp_path):
    # Swap the two records, so a figure taken from the wrong file shows
    folder = copy_case(tmp_path, "trim_range")
    swap_files(folder / "trim_code0.txt", folder / "trim_code127.txt")
    measured = figures(run("trim_range", folder).stdout)
    assert measured["f_code0_khz"] == pytest.approx(305.188, rel=1e-5)
    assert measured["f_code127_khz"] == pytest.approx(535.714, rel=1e-5)


# Power-up sequencing

def test_sequencing_counts_a_pulse_while_core_is_absent(tmp_path):
    # Pull fout low from 40 to 41 us, while vdd is up and vdd_core absent
    def glitch(header, rows):
        time = rows[:, 0]
        extra = np.array([39.99e-6, 40.0e-6, 41.0e-6, 41.01e-6])
        grid = np.union1d(time, extra)
        new = np.column_stack([np.interp(grid, time, rows[:, index]) for index in range(rows.shape[1])])
        fout = header.index("v(fout)")
        new[(grid >= 40.0e-6) & (grid <= 41.0e-6), fout] = 0.0
        return new

    folder = copy_case(tmp_path, "sequencing")
    edit_rows(folder / "sequencing_vdd_first.txt", glitch)
    measured = figures(run("sequencing", folder).stdout)
    assert measured["absent_edges"] == 2


@pytest.mark.parametrize("order", ["vdd_first", "core_first"])
def test_sequencing_counts_a_wrong_bit_in_either_order(tmp_path, order):
    # Hold tp6 high, the preset level, after vdd_core is up
    folder = copy_case(tmp_path, "sequencing")
    edit_column(folder / f"sequencing_{order}.txt", "v(xdut.tp6)", lambda values: np.maximum(values, 3.3))
    measured = figures(run("sequencing", folder).stdout)
    assert measured["code_errors"] == 1


def test_sequencing_swapped_orders_fail(tmp_path):
    # Swap the two records: vdd_core then comes up first in the vdd-first record
    folder = copy_case(tmp_path, "sequencing")
    swap_files(folder / "sequencing_vdd_first.txt", folder / "sequencing_core_first.txt")
    assert_fails(run("sequencing", folder), "sequencing_vdd_first.txt holds one supply alone")


def test_sequencing_without_absence_fails(tmp_path):
    # Ramp vdd_core with vdd, so that no supply is ever alone
    def together(header, rows):
        rows[:, header.index("v(vdd_core)")] = rows[:, header.index("v(vdd)")] * 1.2 / 3.3
        return rows

    folder = copy_case(tmp_path, "sequencing")
    edit_rows(folder / "sequencing_vdd_first.txt", together)
    assert_fails(run("sequencing", folder), "holds one supply alone")


def test_sequencing_reads_fout_core_while_vdd_is_absent(tmp_path):
    # Hold fout_core at vdd_core throughout, as a shifter that floats high would
    folder = copy_case(tmp_path, "sequencing")
    edit_column(folder / "sequencing_core_first.txt", "v(fout_core)", lambda values: np.full_like(values, 1.2))
    measured = figures(run("sequencing", folder).stdout)
    assert measured["core_alone_fout_core_v"] == pytest.approx(1.2)
