"""Bench figures from wrdata files"""

import argparse
import os
import re
import sys
from functools import partial
from pathlib import Path

import numpy as np

from napvfc.errors import MeasurementError
from napvfc.linearity import best_fit_line, end_ratio, linearity_error, residuals
from napvfc.waveform import (MIN_SWING, average_current, crossings, duty_cycle, edges,
                             edges_after, frequency, high_level, period_window, release_time,
                             time_average)
from napvfc.wrdata import read_wrdata

FOUT = "v(fout)"
FOUT_CORE = "v(fout_core)"
RESET_N = "v(rst_n)"
SUPPLY_CURRENT = "i(vdd)"
SUPPLY = "v(vdd)"
INPUT = "v(vin)"
CORE = "v(vdd_core)"
CORE_CURRENT = "i(vcore)"
TRIM_OUTPUTS = [f"v(xdut.tp{bit})" for bit in range(7)]

# Sequencing: trim outputs at code 63, a supply taken as up at 99% of its end
# value and as absent below 1%, and the least time that a supply is held absent
CODE63_HIGH = [True] * 6 + [False]
SUPPLY_UP = 0.99
SUPPLY_ABSENT = 0.01
MIN_ABSENT_S = 50e-6
SETTLE_S = 10e-6
CODE_CHECK_S = 2e-6

TRANSFER_POINTS = {"transfer": 8, "transfer15": 15}
TRANSFER_FILE = re.compile(r"transfer_(\d+)\.txt")
TRANSFER_TABLE = "transfer_table.txt"


def progress(bench, message):
    print(f"{bench}: {message}", file=sys.stderr)


def read_run(bench, path, columns):
    table = read_wrdata(path, columns)
    progress(bench, f"{path.name}: {table['time'].size} points")
    return table


def falling_after_release(table, column=FOUT, name="fout"):
    """Falling edges of an output after rst_n is released, with the release time."""
    release = release_time(table["time"], table[RESET_N])
    falling = edges(table["time"], table[column], "falling", name=name)
    return edges_after(falling, release), release


def measure_fullscale(folder):
    table = read_run("fullscale", folder / "fullscale.txt",
                     [FOUT, FOUT_CORE, RESET_N, SUPPLY_CURRENT])
    time = table["time"]

    # Measure over periods 2 to 4
    falling, _ = falling_after_release(table)
    start, stop = period_window(falling, 2, 4)
    f = frequency(falling, 2, 4)
    duty = duty_cycle(time, table[FOUT], start, stop, name="fout")
    idd = average_current(time, table[SUPPLY_CURRENT], start, stop)

    # Check the level-shifted copy over its own periods 2 to 4
    core_falling, _ = falling_after_release(table, FOUT_CORE, "fout_core")
    core_start, core_stop = period_window(core_falling, 2, 4)
    f_core = frequency(core_falling, 2, 4)
    core_high = high_level(time, table[FOUT_CORE], core_start, core_stop, name="fout_core")

    return [("f_khz", f / 1e3), ("duty_pct", duty * 100), ("idd_ua", idd * 1e6),
            ("f_core_khz", f_core / 1e3), ("core_high_v", core_high)]


def measure_startup(folder):
    table = read_run("startup", folder / "startup.txt", [FOUT, RESET_N])

    # Take the end of the first full period
    falling, release = falling_after_release(table)
    _, stop = period_window(falling, 1, 1)

    return [("first_period_us", (stop - release) * 1e6)]


def supply_times(time, values, name):
    """First times at which a ramped supply leaves zero and reaches its end value."""
    end = float(np.max(values))
    if end < MIN_SWING:
        raise MeasurementError(f"{name} never rises ({end:.3g} V)")
    leaves = np.flatnonzero(values > SUPPLY_ABSENT * end)
    reaches = np.flatnonzero(values >= SUPPLY_UP * end)
    return float(time[leaves[0]]), float(time[reaches[0]])


def code_errors(table, at):
    """Trim outputs on the wrong side of half vdd at time at, against code 63."""
    half = np.interp(at, table["time"], table[SUPPLY]) / 2
    levels = [np.interp(at, table["time"], table[column]) for column in TRIM_OUTPUTS]
    return sum((level > half) != high for level, high in zip(levels, CODE63_HIGH))


def measure_sequencing(folder):
    columns = [FOUT, FOUT_CORE, RESET_N, SUPPLY, CORE, SUPPLY_CURRENT, CORE_CURRENT] + TRIM_OUTPUTS
    figures, errors = [], 0
    for order in ("vdd_first", "core_first"):
        table = read_run("sequencing", folder / f"sequencing_{order}.txt", columns)
        time = table["time"]
        vdd_leaves, vdd_up = supply_times(time, table[SUPPLY], "vdd")
        core_leaves, core_up = supply_times(time, table[CORE], "vdd_core")

        # Hold vdd up with vdd_core absent, or the reverse
        if order == "vdd_first":
            start, stop = vdd_up, core_leaves
        else:
            start, stop = core_up, vdd_leaves
        if stop - start < MIN_ABSENT_S:
            raise MeasurementError(
                f"sequencing_{order}.txt holds one supply alone for {(stop - start) * 1e6:.3g} us, "
                f"less than {MIN_ABSENT_S * 1e6:.3g} us")

        # Supply current and fout edges while vdd_core is absent
        inside = (time >= start) & (time <= stop)
        if order == "vdd_first":
            total = table[SUPPLY_CURRENT] + table[CORE_CURRENT]
            current = average_current(time, total, start + SETTLE_S, stop)
            threshold = float(np.max(table[SUPPLY])) / 2
            count = sum(crossings(time[inside], table[FOUT][inside], threshold, direction).size
                        for direction in ("rising", "falling"))
            figures += [("absent_current_ua", current * 1e6), ("absent_edges", count)]
        else:
            current = average_current(time, table[CORE_CURRENT], start + SETTLE_S, stop)
            figures += [("core_alone_current_ua", current * 1e6),
                        ("core_alone_fout_core_v", float(np.max(table[FOUT_CORE][inside])))]

        # Check the code with both supplies up, before release
        falling, release = falling_after_release(table)
        if release < max(vdd_up, core_up) + CODE_CHECK_S:
            raise MeasurementError(f"sequencing_{order}.txt releases rst_n before both supplies are up")
        errors += code_errors(table, release - CODE_CHECK_S)

        # Take the end of the first full period after release
        _, end = period_window(falling, 1, 1)
        figures.append((f"first_period_{order}_us", (end - release) * 1e6))

    return figures + [("code_errors", errors)]


def transfer_files(folder, points):
    """A transfer bench's files, in the order of their numbers."""
    numbered = {}
    for path in folder.glob("transfer_*.txt"):
        match = TRANSFER_FILE.fullmatch(path.name)
        if match:
            numbered[int(match.group(1))] = path
    expected = list(range(1, points + 1))
    if sorted(numbered) != expected:
        found = ", ".join(numbered[number].name for number in sorted(numbered)) or "none"
        raise MeasurementError(
            f"transfer_1.txt to transfer_{points}.txt expected in {folder}, found {found}")
    return [numbered[number] for number in expected]


def measure_transfer(folder, bench="transfer"):
    paths = transfer_files(folder, TRANSFER_POINTS[bench])

    # Measure each input point on periods 2 and 3
    inputs, frequencies = [], []
    for path in paths:
        table = read_run(bench, path, [FOUT, RESET_N, INPUT])
        falling, _ = falling_after_release(table)
        inputs.append(time_average(table["time"], table[INPUT]))
        frequencies.append(frequency(falling, 2, 3))
    order = np.argsort(inputs)
    vin = np.asarray(inputs)[order]
    f = np.asarray(frequencies)[order]

    # Name each point by its input in mV
    millivolts = np.rint(vin * 1e3).astype(int)
    if millivolts[0] < 0:
        raise MeasurementError(f"input {vin[0]:.4g} V is negative")
    if np.any(np.diff(millivolts) == 0):
        raise MeasurementError(f"two transfer points round to one input ({millivolts.tolist()} mV)")

    # Fit the line and keep a table for plots
    slope, intercept = best_fit_line(vin, f)
    deviation = residuals(vin, f, slope, intercept)
    linearity = linearity_error(vin, f)
    ratio = end_ratio(vin, f)
    lines = ["vin_v f_khz residual_khz"]
    lines += [f"{v:.6g} {hz / 1e3:.7g} {r / 1e3:.5g}" for v, hz, r in zip(vin, f, deviation)]
    (folder / TRANSFER_TABLE).write_text("\n".join(lines) + "\n")

    figures = [(f"f_khz_{mv}", hz / 1e3) for mv, hz in zip(millivolts, f)]
    return figures + [("linearity_pct", linearity), ("f_ratio", ratio)]


def measure_psens(folder):
    supplies, frequencies = {}, {}
    for side in ("lo", "hi"):
        table = read_run("psens", folder / f"psens_{side}.txt", [FOUT, RESET_N, SUPPLY])
        falling, _ = falling_after_release(table)
        supplies[side] = time_average(table["time"], table[SUPPLY])
        frequencies[side] = frequency(falling, 2, 4)

    # Check the supplies are in order
    step = supplies["hi"] - supplies["lo"]
    if step <= 0:
        raise MeasurementError(
            f"supply of psens_hi.txt ({supplies['hi']:.4g} V) is not above "
            f"that of psens_lo.txt ({supplies['lo']:.4g} V)")

    f_lo, f_hi = frequencies["lo"], frequencies["hi"]
    sensitivity = (f_hi - f_lo) / ((f_hi + f_lo) / 2) / step * 100
    return [("f_khz_lo", f_lo / 1e3), ("f_khz_hi", f_hi / 1e3),
            ("sensitivity_pct_per_v", sensitivity)]


def measure_trim_range(folder):
    figures = []
    for code in (0, 127):
        table = read_run("trim_range", folder / f"trim_code{code}.txt", [FOUT, RESET_N])
        falling, _ = falling_after_release(table)
        figures.append((f"f_code{code}_khz", frequency(falling, 2, 4) / 1e3))
    return figures


def measure_trimmed(folder):
    table = read_run("trimmed", folder / "trim.txt", [FOUT, RESET_N])
    falling, _ = falling_after_release(table)
    return [("f_khz", frequency(falling, 2, 4) / 1e3)]


BENCHES = {
    "fullscale": measure_fullscale,
    "psens": measure_psens,
    "sequencing": measure_sequencing,
    "startup": measure_startup,
    "transfer": measure_transfer,
    "transfer15": partial(measure_transfer, bench="transfer15"),
    "trim_range": measure_trim_range,
    "trimmed": measure_trimmed,
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m napvfc.measure",
        description="Print a bench's figures from the files its deck wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?",
                        help="the bench's run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    # Measure everything before printing a figure
    try:
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasurementError("no folder given and SIGNOFF_DIR is not set")
        folder = Path(folder)
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such folder")
        figures = BENCHES[args.bench](folder)
    except MeasurementError as exc:
        print(f"error: {args.bench}: {exc}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
