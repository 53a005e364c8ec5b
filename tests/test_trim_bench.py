"""Trim search arithmetic and its ngspice pipe"""

import io
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from napvfc.decks import without_control
from napvfc.errors import MeasurementError
from napvfc.trim_bench import (MARK, Ngspice, Search, best_code, carry_step, check_code,
                                code_commands, interpolate, neighbours, next_step, read_answer)
from tests.stubs import stub_files

ROOT = Path(__file__).resolve().parent.parent
US = 1e-6


def test_codes_inside_the_range_pass():
    print("checking the range of trim codes")
    assert [check_code(code) for code in (0, 57, 64, 127)] == [0, 57, 64, 127]


@pytest.mark.parametrize("code", [-1, 128, 3.5])
def test_code_outside_range_fails(code):
    with pytest.raises(MeasurementError, match="outside 0 to 127"):
        check_code(code)


def test_interpolation_is_linear_in_period():
    # Periods of 1.8 us at code 0 and 3.3 us at code 127
    ends = {0: 1 / 1.8e-6, 127: 1 / 3.3e-6}
    assert interpolate(ends, 1 / 2.5e-6) == pytest.approx(127 * 0.7 / 1.5)
    assert interpolate(ends, 1 / 1.8e-6) == pytest.approx(0)
    assert interpolate(ends, 1 / 3.3e-6) == pytest.approx(127)


def test_interpolation_takes_the_segment_of_the_target():
    # A bent line: 2.60 us at 63 and 2.65 us at 64
    runs = {0: 1 / 1.8e-6, 63: 1 / 2.60e-6, 64: 1 / 2.65e-6, 127: 1 / 3.3e-6}
    assert interpolate(runs, 1 / 2.2e-6) == pytest.approx(63 * 0.4 / 0.8)
    assert interpolate(runs, 1 / 2.625e-6) == pytest.approx(63.5)
    assert interpolate(runs, 1 / 3.0e-6) == pytest.approx(64 + 63 * 0.35 / 0.65)


def test_interpolation_past_the_ends_leaves_the_range():
    runs = {0: 1 / 1.8e-6, 63: 1 / 2.60e-6, 64: 1 / 2.65e-6, 127: 1 / 3.3e-6}
    assert interpolate(runs, 1 / 1.7e-6) < 0
    assert interpolate(runs, 1 / 3.4e-6) > 127


def test_interpolation_with_swapped_ends_fails():
    with pytest.raises(MeasurementError, match="not longer"):
        interpolate({0: 1 / 3.3e-6, 127: 1 / 1.8e-6}, 1 / 2.5e-6)
    with pytest.raises(MeasurementError, match="not longer"):
        interpolate({0: 1 / 1.8e-6, 63: 1 / 2.7e-6, 64: 1 / 2.65e-6, 127: 1 / 3.3e-6}, 1 / 2.2e-6)


def test_interpolation_of_one_code_fails():
    with pytest.raises(MeasurementError, match="two codes"):
        interpolate({64: 385e3})


def test_neighbours_take_the_other_side():
    assert neighbours(57.3) == [57, 58]
    assert neighbours(57.7) == [58, 57]
    assert neighbours(0.2) == [0, 1]
    assert neighbours(126.9) == [127, 126]


@pytest.mark.parametrize("estimate", [-0.6, 127.6, 300.0])
def test_unreachable_target_fails(estimate):
    with pytest.raises(MeasurementError, match="cannot reach"):
        neighbours(estimate)


def test_best_code_in_both_orders():
    assert best_code({57: 400.5e3, 58: 398.9e3}) == 57
    assert best_code({58: 398.9e3, 57: 400.5e3}) == 57
    assert best_code({57: 401.3e3, 58: 399.6e3}) == 58
    assert best_code({58: 399.6e3, 57: 401.3e3}) == 58


def test_best_code_of_nothing_fails():
    with pytest.raises(MeasurementError):
        best_code({})


def test_carry_step_sign():
    # The frequency falls as the code rises, so a healthy carry is positive
    assert carry_step({63: 390.0e3, 64: 387.0e3}) == pytest.approx(3 / 387 * 100)
    assert carry_step({63: 387.0e3, 64: 390.0e3}) == pytest.approx(-3 / 390 * 100)


def test_walk_stops_once_bracketed():
    assert next_step({57: 400.6e3, 58: 399.1e3}) is None
    assert next_step({58: 399.1e3, 57: 400.6e3}) is None


def test_walk_follows_a_bent_line():
    # Both codes above the target: the next code up
    assert next_step({57: 402.9e3, 58: 401.2e3}) == 59
    # Both below: the next code down
    assert next_step({57: 398.9e3, 58: 397.2e3}) == 56


def test_walk_stops_at_the_ends():
    assert next_step({126: 401.5e3, 127: 400.7e3}) is None
    assert next_step({0: 398.0e3, 1: 396.6e3}) is None


@pytest.mark.parametrize("code", [0, 57, 64, 127])
def test_deck_pins_carry_the_code_with_the_msb_inverted(tmp_path, code):
    # Evaluate the deck's own pin expressions in ngspice, with vdd_core at 1 V
    deck = (ROOT / "bench" / "trim_pins.spice").read_text().splitlines()
    levels = [line for line in deck if line.startswith(".csparam level")]
    assert len(levels) == 7
    lines = ["* pins", f".param code={code} vdd_core=1", *levels, "V1 a 0 1", "R1 a 0 1",
             ".control", "echo pins " + " ".join(f"$&level{bit}" for bit in range(7)), ".endc", ".end"]
    (tmp_path / "pins.spice").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "pins.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    printed = [line for line in result.stdout.splitlines() if line.startswith("pins ")]
    assert len(printed) == 1, result.stdout + result.stderr
    pins = [round(float(value)) for value in printed[0].split()[1:]]
    assert pins == [(code ^ 64) >> bit & 1 for bit in range(7)]


# Commands and answers

def test_commands_for_a_code():
    print("checking the commands for code 57")
    assert code_commands(57, 21.5e-6, "code_057.txt") == [
        "alterparam code = 57",
        "reset",
        "save v(fout) v(rst_n)",
        "alter vtrim0 dc = $&level0",
        "alter vtrim1 dc = $&level1",
        "alter vtrim2 dc = $&level2",
        "alter vtrim3 dc = $&level3",
        "alter vtrim4 dc = $&level4",
        "alter vtrim5 dc = $&level5",
        "alter vtrim6 dc = $&level6",
        "tran 2n 2.15e-05 0 20n",
        "wrdata code_057.txt v(fout) v(rst_n)",
        "echo code = $&trim_code",
    ]


def test_commands_refuse_a_code_outside_the_range():
    with pytest.raises(MeasurementError, match="outside 0 to 127"):
        code_commands(128, 20e-6, "code_128.txt")


def answer(*lines):
    return io.StringIO("".join(f"{line}\n" for line in lines))


def test_answer_ends_at_the_mark(tmp_path):
    stream = answer("ngspice 5 -> echo code = $&trim_code", "code = 57",
                    "ngspice 6 -> echo mark 1", "mark 1", "ngspice 7 -> later")
    with (tmp_path / "pipe.log").open("w") as log:
        text = read_answer(stream, "mark 1", log, "pipe")
    assert text == "echo code = $&trim_code\ncode = 57\necho mark 1\n"
    assert stream.readline() == "ngspice 7 -> later\n"
    assert (tmp_path / "pipe.log").read_text().endswith("mark 1\n")


@pytest.mark.parametrize("line", [
    "Error: no such device or model name vtrim7",
    "ngspice 12 -> Error: parameter 'code' not found,",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-06",
    "tran simulation(s) aborted",
    "wrdat: no such command available in ngspice",
])
def test_answer_with_an_error_fails(tmp_path, line):
    print(f"checking that ngspice's {line!r} fails the code")
    stream = answer("ngspice 4 -> tran 2n 2e-05 0 20n", line, "mark 3")
    with (tmp_path / "pipe.log").open("w") as log, pytest.raises(MeasurementError):
        read_answer(stream, "mark 3", log, "pipe")


@pytest.mark.parametrize("lines", [[], ["ngspice 4 -> tran 2n 2e-05 0 20n"], ["mark 2"]])
def test_answer_cut_short_fails(tmp_path, lines):
    with (tmp_path / "pipe.log").open("w") as log, pytest.raises(MeasurementError, match="ended"):
        read_answer(answer(*lines), "mark 3", log, "pipe")


def test_answer_cut_short_names_the_error(tmp_path):
    stream = answer("Error: Could not find include file models.lib", "ERROR: fatal error in ngspice")
    with (tmp_path / "pipe.log").open("w") as log, pytest.raises(MeasurementError, match="models.lib"):
        read_answer(stream, "mark 1", log, "pipe")


def test_pipe_deck_has_no_control_block():
    deck = (ROOT / "bench" / "trim.spice").read_text().splitlines()
    kept = without_control(deck)
    assert not any(line.strip().lower() in (".control", ".endc") for line in kept)
    assert not any(line.lstrip().startswith(("tran", "alter", "wrdata")) for line in kept)
    assert ".param code=64" in kept and "Vin vin 0 0.8" in kept


# Search on a stand-in for ngspice

def write_record(path, period, stop, release=2 * US):
    """fout as a square wave of the given period, rst_n released at 2 us."""
    time = np.arange(0, stop, period / 40)
    time = np.append(time[time < stop], stop)
    fout = np.where((time % period) < period / 2, 1.0, 0.0)
    reset = np.where(time < release, 0.0, 1.0)
    rows = [f"{t:.12e} {f:.3f} {r:.3f}" for t, f, r in zip(time, fout, reset)]
    path.write_text("time v(fout) v(rst_n)\n" + "\n".join(rows) + "\n")


class Standin:
    """Answers a code's commands with a record, as ngspice would, or with a fault."""

    name = "standin.sp"

    def __init__(self, folder, fault=None):
        self.folder, self.fault = folder, fault

    def send(self, commands):
        code = int(commands[0].split()[-1])
        stop = float(commands[-3].split()[2])
        record = self.folder / commands[-2].split()[1]
        if self.fault != "missing record":
            length = stop / 2 if self.fault == "short record" else stop
            write_record(record, 2.5 * US + code * 10e-9, length)
        if self.fault == "missing echo":
            return ""
        return f"code = {code + 1 if self.fault == 'wrong code' else code}\n"


def test_search_measures_each_code_once(tmp_path):
    search = Search(Standin(tmp_path), tmp_path)
    search.measure([0, 64, 0], lambda code: 300e3)
    print(f"frequencies {search.frequencies}")
    assert search.frequencies[0] == pytest.approx(400e3, rel=1e-6)
    assert search.frequencies[64] == pytest.approx(1 / 3.14e-6, rel=1e-6)
    assert sorted(path.name for path in tmp_path.glob("code_*.txt")) == ["code_000.txt", "code_064.txt"]


@pytest.mark.parametrize("fault, message", [
    ("missing record", "no such file"),
    ("short record", "short of"),
    ("wrong code", "ngspice reports 58"),
    ("missing echo", "ngspice reports None"),
])
def test_search_refuses_a_bad_answer(tmp_path, fault, message):
    print(f"checking that a {fault} fails the code")
    search = Search(Standin(tmp_path, fault), tmp_path)
    with pytest.raises(MeasurementError, match=message):
        search.run(57, 30 * US)


def test_search_refuses_a_stale_record(tmp_path):
    write_record(tmp_path / "code_057.txt", 2.5 * US, 30 * US)
    with pytest.raises(MeasurementError, match="no such file"):
        Search(Standin(tmp_path, "missing record"), tmp_path).run(57, 30 * US)


# Search through a real ngspice pipe, without the kit

def pipe_deck(folder):
    """The pin lines of bench/trim.spice around a stand-in converter whose period follows the code."""
    deck = (ROOT / "bench" / "trim.spice").read_text().splitlines()
    deck += (ROOT / "bench" / "trim_pins.spice").read_text().splitlines()
    lines = [line for line in deck
             if line.startswith((".param code", ".param stop_time", ".csparam"))]
    assert len(lines) == 11
    lines = ["* pipe", ".param vdd_core=1", *lines, ".param period={2.5u + code * 10n}"]
    lines += [f"Vtrim{pin} trim{pin} 0 0" for pin in range(7)]
    lines += [f"Rtrim{pin} trim{pin} 0 1k" for pin in range(7)]
    lines += ["Vfout fout 0 pulse(1 0 {period / 2} 1n 1n {period / 2 - 1n} {period})",
              "Vrst rst_n 0 pulse(0 1 2u 10n 10n 1 2)", "Rout fout 0 1k", "Rrst rst_n 0 1k", ".end"]
    path = folder / "pipe.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def pins(spice):
    text = spice.send(["print " + " ".join(f"@vtrim{pin}[dc]" for pin in range(7))])
    levels = dict(re.findall(r"@vtrim(\d)\[dc\] = (\S+)", text))
    return [round(float(levels[str(pin)])) for pin in range(7)]


def test_pipe_steps_the_code_in_one_ngspice(tmp_path):
    with Ngspice(pipe_deck(tmp_path)) as spice:
        spice.send(["set wr_singlescale", "set wr_vecnames"])
        search = Search(spice, tmp_path)
        for code in (0, 57, 127, 64):
            f = search.run(code, 2 * US + 6 * (2.5 * US + code * 10e-9))
            print(f"code {code}: {f / 1e3:.3f} kHz, pins {pins(spice)}")
            assert f == pytest.approx(1 / (2.5 * US + code * 10e-9), rel=1e-4)
            assert pins(spice) == [(code ^ 64) >> pin & 1 for pin in range(7)]
        process = spice.process
    assert process.returncode == 0
    assert f"{MARK} 1" in (tmp_path / "pipe.log").read_text()


def test_pipe_refuses_an_ngspice_error(tmp_path):
    with pytest.raises(MeasurementError, match="no such device") as failure:
        with Ngspice(pipe_deck(tmp_path)) as spice:
            spice.send(["alter vtrim7 dc = 1"])
    print(f"alter of a missing pin: {failure.value}")
    assert spice.process.poll() is not None


def test_pipe_lost_fails(tmp_path):
    with pytest.raises(MeasurementError, match="lost|ended") as failure:
        with Ngspice(pipe_deck(tmp_path)) as spice:
            spice.send(["set wr_vecnames"])
            spice.process.kill()
            spice.process.wait()
            spice.send(code_commands(57, 20 * US, "code_057.txt"))
    print(f"ngspice killed: {failure.value}")
    assert not (tmp_path / "code_057.txt").exists()


def test_bench_fails_without_a_figure_when_ngspice_stops(tmp_path):
    header, netlist = stub_files(tmp_path, models=".include missing_models.lib\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist))
    result = subprocess.run([sys.executable, "-m", "napvfc.trim_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stdout == ""
    assert "error: trim: trim_search.sp:" in result.stderr
    assert "missing_models.lib" in result.stderr
