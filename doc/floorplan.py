#!/usr/bin/env python3
"""Floorplan picture"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import floorplan  # noqa: E402

OUTPUT = ROOT / "doc" / "floorplan.png"
COLOURS = {"vfc_vtoi": "#9ecae1", "vfc_bias": "#c7e9c0", "vfc_trim": "#fdd0a2",
           "vfc_cdc": "#dadaeb", "vfc_vwc": "#fcbba1", "vfc_buf": "#d9d9d9"}
PIN_TEXT = 5


OPPOSITE = {"west": "east", "east": "west", "south": "north", "north": "south"}


def facing_span(name, edge, port):
    """Stretch of an edge that faces a neighbour with the same port on its own facing edge."""
    x, y, width, height = floorplan.CELLS[name]
    vertical = edge in ("west", "east")
    low, high = (y, y + height) if vertical else (x, x + width)
    for other, (ox, oy, other_width, other_height) in floorplan.CELLS.items():
        if other == name or port not in floorplan.EDGES[other].get(OPPOSITE[edge], []):
            continue
        other_low, other_high = (oy, oy + other_height) if vertical else (ox, ox + other_width)
        if other_low < high and other_high > low:
            return max(low, other_low), min(high, other_high)
    return low, high


def pin_points(name, box, edge, names):
    """A point for each pin, spread over the stretch of the edge that its neighbour faces."""
    x, y, width, height = box
    spans = [facing_span(name, edge, port) if name in floorplan.CELLS else
             ((y, y + height) if edge in ("west", "east") else (x, x + width)) for port in names]
    points = []
    for index, (port, span) in enumerate(zip(names, spans)):
        group = [other for other, other_span in zip(names, spans) if other_span == span]
        step = (span[1] - span[0]) / (len(group) + 1)
        along = span[0] + step * (group.index(port) + 1)
        fixed = {"west": x, "east": x + width, "south": y, "north": y + height}[edge]
        points.append((fixed, along) if edge in ("west", "east") else (along, fixed))
    return points


def label_pins(axes, name, box, edges, outside):
    """Write each port name beside its edge, inside the box or outside it."""
    for edge, names in edges.items():
        for (px, py), port in zip(pin_points(name, box, edge, names), names):
            vertical = edge in ("west", "east")
            inward = {"west": 1, "east": -1, "south": 1, "north": -1}[edge] * (-1 if outside else 1)
            offset = 1.5 * inward
            axes.text(px + (offset if vertical else 0), py + (0 if vertical else offset), port,
                      fontsize=PIN_TEXT, rotation=0 if vertical else 90,
                      ha={1: "left", -1: "right"}[inward] if vertical else "center",
                      va="center" if vertical else {1: "bottom", -1: "top"}[inward])


def main():
    width, height = floorplan.MACRO
    band = floorplan.RING_BAND
    figure, axes = plt.subplots(figsize=(7.5, 5.4))

    # Draw the outline and the ring band
    axes.add_patch(Rectangle((0, 0), width, height, facecolor="#f0f0f0", edgecolor="black"))
    axes.add_patch(Rectangle((band, band), width - 2 * band, height - 2 * band,
                             facecolor="white", edgecolor="grey", linestyle="--"))

    # Draw each cell with its name, size and pins
    for name, box in floorplan.CELLS.items():
        x, y, cell_width, cell_height = box
        axes.add_patch(Rectangle((x, y), cell_width, cell_height, facecolor=COLOURS[name],
                                 edgecolor="black"))
        axes.text(x + cell_width / 2, y + cell_height / 2,
                  f"{name}\n{cell_width:g} x {cell_height:g}", ha="center", va="center", fontsize=7)
        label_pins(axes, name, box, floorplan.EDGES[name], outside=False)
    label_pins(axes, "napvfc", (0, 0, width, height), floorplan.PINS, outside=True)

    axes.set_xlim(-25, width + 25)
    axes.set_ylim(-30, height + 20)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"napvfc floorplan, {width:g} x {height:g} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=110)
    print(f"floorplan: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
