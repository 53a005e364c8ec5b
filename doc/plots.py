#!/usr/bin/env python3
"""napvfc datasheet plots"""

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from functools import partial
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "napvfc.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
DRAWN = ("vfc_vtoi", "vfc_cdc")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["vin_v", "f_khz", "residual_khz"]
MODEL_HEADER = "vin_v,f_khz"
MODEL_POINTS = 701
PLOTS = ("transfer", "temperature", "supply", "offset", "duty")
WIDTH, HEIGHT, DPI = 7.5, 4.6, 110


class InputError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_text(path):
    if not path.is_file():
        raise InputError(f"{shown(path)}: no such file")
    text = path.read_text()
    if not text.strip():
        raise InputError(f"{shown(path)}: empty file")
    return text


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{shown(path)}, line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{shown(path)}, line {line}: {text!r} is not a finite number")
    return value


# Inputs

def read_values(folder):
    """Rows of a run folder's spec/values.csv as (row, where, value) tuples."""
    path = folder / "spec" / "values.csv"
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader)
    if header != VALUES_HEADER:
        raise InputError(f"{shown(path)}: header {','.join(header)}, expected {','.join(VALUES_HEADER)}")

    rows = []
    for line, fields in enumerate(reader, start=2):
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{shown(path)}, line {line}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        rows.append((fields[0], fields[1], number(fields[2], path, line)))
    print(f"read {shown(path)} ({len(rows)} values)")
    return rows


def row_values(rows, name, folder):
    found = [(where, value) for row, where, value in rows if row == name]
    if not found:
        raise InputError(f"{shown(folder / 'spec' / 'values.csv')}: no values of row {name}")
    return found


def conditions(where):
    """Corner, changed conditions and sample of a values.csv place such as 'tt vin=0.1 sample 3'."""
    words = where.split()
    if not words:
        raise InputError("a values.csv row has no place")
    corner, changes, sample = words[0], {}, None
    rest = words[1:]
    while rest:
        word = rest.pop(0)
        if word == "sample" and rest and rest[0].isdigit():
            sample = int(rest.pop(0))
        elif "=" in word:
            name, value = word.split("=", 1)
            try:
                changes[name] = float(value)
            except ValueError:
                raise InputError(f"place {where!r}: {value!r} is not a number") from None
        else:
            raise InputError(f"place {where!r}: {word!r} not understood")
    return corner, changes, sample


def netlist_source(folder, bench):
    """Whether the runs of a bench simulated the drawn blocks extracted or from their schematics."""
    runs = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise InputError(f"{shown(folder / 'spec' / bench)}: no run folder with cells.spice")

    kinds = set()
    for path in runs:
        headers = re.findall(r"(?m)^\* (vfc_\w+)(, extracted by Magic)?$", read_text(path))
        drawn = {cell: bool(extracted) for cell, extracted in headers if cell in DRAWN}
        if not drawn:
            raise InputError(f"{shown(path)}: neither {' nor '.join(DRAWN)} is in the cells")
        if all(drawn.values()):
            kinds.add("extracted core")
        elif not any(drawn.values()):
            kinds.add("schematic")
        else:
            raise InputError(f"{shown(path)}: only part of the drawn blocks is extracted")
    if len(kinds) > 1:
        raise InputError(f"{shown(folder / 'spec' / bench)}: some runs extracted, some schematic")
    kind = kinds.pop()
    print(f"read {len(runs)} cells.spice under {shown(folder / 'spec' / bench)} ({kind})")
    return kind


def read_transfer_table(path):
    lines = read_text(path).splitlines()
    if lines[0].split() != TABLE_HEADER:
        raise InputError(f"{shown(path)}: header {lines[0]!r}, expected {' '.join(TABLE_HEADER)}")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(TABLE_HEADER):
            raise InputError(f"{shown(path)}, line {line}: {len(fields)} fields, expected {len(TABLE_HEADER)}")
        rows.append([number(field, path, line) for field in fields])
    if len(rows) < 3:
        raise InputError(f"{shown(path)}: {len(rows)} transfer points, at least 3 needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{shown(path)}: inputs not in rising order")
    print(f"read {shown(path)} ({len(rows)} points)")
    return table


def read_model_sweep(path):
    if not path.is_file():
        raise InputError(f"{shown(path)}: no model sweep, which the model bench writes at each corner")
    lines = read_text(path).splitlines()
    if lines[0].strip() != MODEL_HEADER:
        raise InputError(f"{shown(path)}: header {lines[0]!r}, expected {MODEL_HEADER}")
    rows = []
    for line, text in enumerate(lines[1:], start=2):
        fields = text.split(",")
        if len(fields) != 2:
            raise InputError(f"{shown(path)}, line {line}: {len(fields)} fields, expected 2")
        rows.append([number(field, path, line) for field in fields])
    sweep = np.array(rows)

    # Check the 1 mV grid from 0.1 to 0.8 V
    expected = np.arange(MODEL_POINTS) * 1e-3 + 0.1
    if len(rows) != MODEL_POINTS or np.max(np.abs(sweep[:, 0] - expected)) > 1e-6:
        raise InputError(f"{shown(path)}: {len(rows)} rows, expected {MODEL_POINTS} inputs from 0.1 to 0.8 V in 1 mV steps")
    print(f"read {shown(path)} ({len(rows)} points)")
    return sweep


def limits(row):
    with open(LIMITS, "rb") as stream:
        specification = tomllib.load(stream)
    for entry in specification.get("spec", []):
        if entry.get("name") == row:
            return entry
    raise InputError(f"{shown(LIMITS)}: no row {row}")


# Figures

def figure(rows=1, height=HEIGHT, ratios=None):
    import matplotlib.pyplot as pyplot
    kwargs = {"gridspec_kw": {"height_ratios": ratios}} if ratios else {}
    fig, axes = pyplot.subplots(rows, 1, figsize=(WIDTH, height), sharex=rows > 1, **kwargs)
    return fig, axes


def save(fig, out, name, title, source):
    import matplotlib.pyplot as pyplot
    from PIL import Image, PngImagePlugin
    fig.suptitle(title, fontsize=11)
    fig.text(0.01, 0.01, f"Source: {source}. Drawn by doc/plots.py.", fontsize=7, color="0.35")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(fig)

    # Reduce to a palette, which keeps line art exact and the file a few tens of kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py")
    info.add_text("Description", source)
    path = out / name
    image.save(path, optimize=True, pnginfo=info)
    print(f"wrote {shown(path)} ({image.width} x {image.height} px, {path.stat().st_size // 1024} kB)")


def load_transfer(run, model):
    kind = netlist_source(run, "transfer")
    tables = {corner: read_transfer_table(run / "spec" / "transfer" / corner / "transfer_table.txt")
              for corner in CORNERS}
    sweeps = {corner: read_model_sweep(run / "spec" / "model" / corner / "model_sweep.csv")
              for corner in CORNERS} if model else {}
    return partial(draw_transfer, run, kind, tables, sweeps)


def draw_transfer(run, kind, tables, sweeps, out):
    model = bool(sweeps)
    fig, (upper, lower) = figure(2, height=5.6, ratios=(3, 2))
    for corner, table in tables.items():
        vin, f, residual = table.T
        full_scale = np.max(f)
        linearity = np.max(np.abs(residual)) / full_scale * 100
        colour = COLOURS[corner]

        # Draw the transistor points and their residuals, as bare points under a model curve
        style = "o" if model else "o-"
        upper.plot(vin, f, style, color=colour, markersize=4, linewidth=1,
                   label=f"{corner}, {f[-1]:.1f} kHz at {vin[-1]:g} V")
        lower.plot(vin, residual / full_scale * 100, style, color=colour, markersize=4, linewidth=1,
                   label=f"{corner}, linearity {linearity:.3f} % FS")

        # Add the model and its distance from the transistors' line
        if corner in sweeps:
            slope, intercept = np.polyfit(vin, f, 1)
            model_vin, model_f = sweeps[corner].T
            upper.plot(model_vin, model_f, "--", color=colour, linewidth=0.9)
            lower.plot(model_vin, (model_f - (slope * model_vin + intercept)) / full_scale * 100, "--",
                       color=colour, linewidth=0.9)
    if model:
        upper.plot([], [], "--", color="0.3", linewidth=0.9, label="model, 1 mV steps")

    upper.set_ylabel("f (kHz)")
    upper.grid(alpha=0.3)
    upper.legend(fontsize=8)
    lower.axhline(0, color="0.5", linewidth=0.6)
    lower.set_xlabel("vin (V)")
    lower.set_ylabel("residual (% FS)")
    lower.grid(alpha=0.3)
    lower.legend(fontsize=8, loc="lower center")

    source = f"{shown(run)}, bench transfer, {kind}, transistor runs"
    title = f"Transfer and best-fit residual, {kind}, transistor runs"
    if model:
        source += "; dashed: model, 1 mV steps"
        title += " and model"
    save(fig, out, "transfer.png", title, source)


def sweep_points(folder, name):
    """Frequency at 0.8 V against one swept condition, from a fullscale sweep folder."""
    if not folder.is_dir():
        raise InputError(f"{shown(folder)}: no such sweep folder (make sweep-supply-temp writes it)")
    rows = read_values(folder)
    points = []
    for where, value in row_values(rows, "f_fullscale", folder):
        corner, changes, sample = conditions(where)
        if corner != "tt" or sample is not None or list(changes) != [name]:
            raise InputError(f"{shown(folder)}: place {where!r}, expected tt with only {name} changed")
        points.append((changes[name], value))
    if len(points) < 3:
        raise InputError(f"{shown(folder)}: {len(points)} values of {name}, at least 3 needed")
    points.sort()
    return np.array(points), netlist_source(folder, "fullscale")


def load_sweep(folder, name, label, unit, fixed, file_name):
    points, kind = sweep_points(folder, name)
    return partial(draw_sweep, folder, points, kind, limits("f_fullscale"), label, unit, fixed, file_name)


def draw_sweep(folder, points, kind, row, label, unit, fixed, file_name, out):
    fig, axis = figure(height=4.2)
    axis.plot(points[:, 0], points[:, 1], "o-", color="tab:blue", markersize=5, linewidth=1)
    for x, y in points:
        axis.annotate(f"{y:.2f}", (x, y), textcoords="offset points", xytext=(0, 7),
                      ha="center", fontsize=8)
    mean = points[:, 1].mean()
    spread = (points[:, 1].max() - points[:, 1].min()) / mean * 100
    slope = np.polyfit(points[:, 0], points[:, 1], 1)[0] / mean * 100
    axis.set_xlabel(f"{label} ({unit})")
    axis.set_ylabel("f at 0.8 V (kHz)")
    axis.margins(y=0.25)
    axis.grid(alpha=0.3)
    axis.text(0.02, 0.04, f"spread {spread:.2f} % of the mean, fitted slope {slope:.3g} %/{unit}, "
              f"limit {row['min']:g} to {row['max']:g} kHz",
              transform=axis.transAxes, fontsize=8)

    source = f"{shown(folder)}/spec/values.csv, row f_fullscale, tt, {fixed}, {kind}, transistor runs"
    save(fig, out, file_name, f"Frequency at 0.8 V against {label.lower()}, tt at {fixed}, {kind}, transistor runs", source)


def load_histogram(run, row, bench, split, label, file_name, draw_limits):
    rows = read_values(run)
    entry = limits(row)
    kind = netlist_source(run, bench)

    # Group the samples by the swept condition
    groups = {}
    for where, value in row_values(rows, row, run):
        corner, changes, sample = conditions(where)
        if sample is None:
            raise InputError(f"{shown(run)}: row {row} has {where!r}, which is not a mismatch sample")
        key = f"{split} = {changes[split]:g} V" if split else f"{corner} samples"
        groups.setdefault(key, []).append(value)
    for key, values in groups.items():
        if len(values) != entry["samples"]:
            raise InputError(f"{shown(run)}: row {row} has {len(values)} samples at {key}, expected {entry['samples']}")
    return partial(draw_histogram, run, row, entry, kind, groups, label, file_name, draw_limits)


def draw_histogram(run, row, entry, kind, groups, label, file_name, draw_limits, out):
    fig, axis = figure(height=4.2)
    everything = np.concatenate([np.array(values) for values in groups.values()])
    bins = np.linspace(everything.min(), everything.max(), 13)
    labels = [f"{key}: mean {np.mean(values):.3f}, sigma {np.std(values, ddof=1):.3f}, "
              f"{np.min(values):.3f} to {np.max(values):.3f}" for key, values in groups.items()]
    axis.hist(list(groups.values()), bins=bins, edgecolor="black", linewidth=0.5, label=labels)
    low, high = entry.get("min"), entry.get("max")
    if draw_limits:
        for limit in (low, high):
            axis.axvline(limit, color="tab:red", linewidth=1)
    axis.set_xlabel(f"{label} ({entry['unit']})")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left", title=f"limit {low:g} to {high:g} {entry['unit']}",
                title_fontsize=8)
    axis.margins(y=0.3)

    count = sum(len(values) for values in groups.values())
    source = f"{shown(run)}/spec/values.csv, row {row}, {count} runs, {kind}, transistor runs"
    save(fig, out, file_name,
         f"{label}, {entry['samples']} mismatch samples at tt, {kind}, transistor runs", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from sign-off run folders.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"some of {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "napvfc",
                        help="sign-off run folder with spec/values.csv (default: build/signoff/napvfc)")
    parser.add_argument("--temperature", type=Path, default=ROOT / "build" / "sweep_temperature",
                        help="fullscale temperature sweep folder")
    parser.add_argument("--supply", type=Path, default=ROOT / "build" / "sweep_supply",
                        help="fullscale supply sweep folder")
    parser.add_argument("--model", action="store_true",
                        help="draw the model sweep on the transfer plot, which must then exist")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs (default: doc)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")

    try:
        import matplotlib
        matplotlib.use("Agg")
    except ImportError:
        print("error: matplotlib is not installed (make install-plots)", file=sys.stderr)
        return 1

    try:
        # Check the folders before drawing anything
        if not args.run.is_dir():
            raise InputError(f"{shown(args.run)}: no such run folder")
        if not args.out.is_dir():
            raise InputError(f"{shown(args.out)}: no such output folder")

        chosen = args.plots or list(PLOTS)
        if args.model and "transfer" not in chosen:
            raise InputError("--model draws on the transfer plot, which was not chosen")

        # Take the model when asked for, or when the model bench ran
        model = args.model or (args.run / "spec" / "model").is_dir()
        if "transfer" in chosen and not args.model:
            found = "found" if model else "no"
            print(f"{found} {shown(args.run / 'spec' / 'model')}, transfer drawn {'with' if model else 'without'} the model")
        # Read every input before drawing, so a bad file leaves the old PNGs in place
        loaders = {
            "transfer": lambda: load_transfer(args.run, model),
            "temperature": lambda: load_sweep(args.temperature, "temp", "Temperature", "C", "3.3 V",
                                              "f_temperature.png"),
            "supply": lambda: load_sweep(args.supply, "vdd", "Supply", "V", "27 C", "f_supply.png"),
            "offset": lambda: load_histogram(args.run, "vtoi_offset", "offset", "vin", "V-to-I offset",
                                             "offset_histogram.png", True),
            "duty": lambda: load_histogram(args.run, "duty_cycle", "fullscale", None, "Duty cycle at 0.8 V",
                                           "duty_histogram.png", False),
        }
        drawings = []
        for name in chosen:
            print(f"reading plot {name}")
            drawings.append(loaders[name]())
    except InputError as exc:
        print(f"error: {exc}", file=sys.stderr)
        print("error: no plot written", file=sys.stderr)
        return 1

    for draw in drawings:
        draw(args.out)
    print(f"{len(drawings)} plots written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
