"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np

from napvfc.errors import MeasurementError


def column_key(name):
    """Give a vector name the form v(node), i(source) or time, in lower case.

    ngspice writes a vector's name as the deck spelled it, so fout, V(FOUT) and
    v(fout) all name one node, and vdd#branch is the current i(vdd).
    """
    key = name.strip().lower()
    if key.endswith("#branch"):
        return f"i({key[:-len('#branch')]})"
    if key == "time" or "(" in key:
        return key
    return f"v({key})"


def read_wrdata(path, columns):
    """Read the named columns of a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name, and time, to its column.
    Leading lines that begin with # are taken as comments.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    # Split off comments, header and rows
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    while lines and lines[0].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = [column_key(name) for name in lines[0].split()]
    rows = lines[1:]

    # Check the header
    if header[0] != "time":
        raise MeasurementError(f"{path}: first column is {header[0]}, not time")
    for index, key in enumerate(header):
        if key in header[:index]:
            raise MeasurementError(
                f"{path}: column {key} appears twice (the deck must set wr_singlescale)")
    missing = [name for name in columns if column_key(name) not in header]
    if missing:
        raise MeasurementError(
            f"{path}: no column {', '.join(missing)} (found {' '.join(header)})")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 needed")

    # Parse the numbers
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError as exc:
        raise MeasurementError(f"{path}: unreadable numbers ({exc})") from None
    if data.shape[1] != len(header):
        raise MeasurementError(
            f"{path}: {data.shape[1]} numbers a row under {len(header)} column names")
    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise MeasurementError(f"{path}: value not finite in data row {bad[0] + 1}")

    # Check the time axis
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: time runs backwards at data row {backwards[0] + 2}")
    if time[-1] <= time[0]:
        raise MeasurementError(f"{path}: record spans no time")

    table = {"time": time}
    for name in columns:
        table[name] = data[:, header.index(column_key(name))]
    return table
