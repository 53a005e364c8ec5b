"""Command-bench decks on the corner's netlist"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from napvfc.errors import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "bench"

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICE_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|redefinition of \.subckt"
    r"|no such command",
    re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    return [name.lower() for name in SUBCKT.findall(text)]


def param_names(match):
    """Names that a matched .param line sets."""
    return {part.split("=")[0].strip().lower() for part in match.group(1).split()}


def header_params(header):
    """Names that the corner header sets with .param."""
    names = set()
    for line in header.splitlines():
        match = PARAM.match(line)
        if match:
            names |= param_names(match)
    return names


def expand(path, cells, params, seen=(), settings=None):
    """A deck's lines with the listed cells and the models left out.

    An included file whose subcircuits are all listed cells is dropped, because
    those come from the corner's netlist alone. Any other included file (a
    harness, or a level above the cells such as napvfc or vfc_vwc) goes in
    without its own .include lines, so that ngspice never meets a second
    definition of a listed cell.
    """
    path = path.resolve()
    if path in seen:
        raise MeasurementError(f"{path.name} includes itself")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    settings = settings or {}
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip().lower()
        if stripped.startswith(".lib"):
            continue
        match = PARAM.match(line)
        if match:
            names = param_names(match)
            if names <= params:
                continue
            if len(names) == 1 and next(iter(names)) in settings:
                name = next(iter(names))
                lines.append(f".param {name}={settings[name]:.6g}")
                continue
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match.group(1)).resolve()
            if not target.is_file():
                raise MeasurementError(f"{path.name}: included file {match.group(1)} not found")
            defined = subcircuits(target.read_text())
            if defined and set(defined) <= cells:
                continue
            lines.append(f"* from {target.name}")
            lines += expand(target, cells, params, seen + (path,), settings)
            continue
        if stripped == ".end":
            continue
        lines.append(line)
    return lines


def without_control(lines):
    """A deck's lines without its .control blocks."""
    kept, inside = [], False
    for line in lines:
        keyword = line.strip().lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif not inside:
            kept.append(line)
    return kept


def prepare(source, deck, header, netlist, settings=None, control=True):
    """Write deck from the bench source on the corner's header and netlist.

    settings gives new values to .param lines of the source that set one name.
    control=False leaves out the .control blocks, for a deck driven through a pipe.
    """
    netlist_text = netlist.read_text()
    cells = set(subcircuits(netlist_text))
    params = header_params(header.read_text())
    title = source.read_text().splitlines()[0]
    body = expand(source, cells, params, settings=settings)[1:]
    if not control:
        body = without_control(body)
    body_text = "\n".join(body)

    # Refuse a deck that defines a subcircuit twice
    names = subcircuits(netlist_text) + subcircuits(body_text)
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise MeasurementError(f"{source.name}: subcircuit defined twice: {', '.join(twice)}")

    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body_text}\n.end\n")
    return deck


def simulate(deck, progress=None):
    """Run ngspice on a deck in its folder and return its figures."""
    log = deck.with_suffix(".log")
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode} (see {log})")
    check_output(text, deck.name, log)
    if progress:
        progress(f"{deck.name} done")
    return read_figures(text, deck.name)


def check_output(text, name, log):
    """Refuse ngspice output that holds an error."""
    problem = SPICE_ERROR.search(text)
    if problem:
        start = text.rfind("\n", 0, problem.start()) + 1
        end = text.find("\n", problem.end())
        line = text[start:end if end >= 0 else len(text)]
        raise MeasurementError(f"{name}: {line.strip()} (see {log})")


def read_figures(text, name="log"):
    """Figures printed as name = number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{name}: unreadable figure: {line.strip()}") from None
        if not np.isfinite(value):
            raise MeasurementError(f"{name}: figure not finite: {line.strip()}")
        figures[match.group(1)] = value
    return figures


def signoff_files():
    """The run folder, corner header and netlist that signoff hands a command bench."""
    files = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise MeasurementError(f"{key} is not set; run this through signoff")
        files[key] = Path(os.environ[key])
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not files[key].is_file():
            raise MeasurementError(f"{files[key]}: no such file")
    if not files["SIGNOFF_DIR"].is_dir():
        raise MeasurementError(f"{files['SIGNOFF_DIR']}: no such folder")
    return files["SIGNOFF_DIR"], files["SIGNOFF_HEADER"], files["SIGNOFF_NETLIST"]


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    sys.stdout.flush()
