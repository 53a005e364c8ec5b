"""Latch-up tie distance and wide-metal spacing on GDS files"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# Kit layers
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

# Layers whose shapes are checked; a GDS with none of them has nothing to check
CHECKED = ("Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

LU_B_DISTANCE = 20.0  # um, LU_b
DIGISUB_GAP = 0.001  # um, digisub_drw.not(digisub_drw.sized(-1.nm))


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float  # a line is wide where it is wider than this (um)
    run: float  # parallel run must be longer than this (um)
    space: float  # minimum space (um)
    exclude: str | None = None  # layer whose area never makes a wide part


WIDE_RULES = (
    WideRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    WideRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(rule
      for n in range(2, 6)
      for rule in (WideRule(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                   WideRule(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60))),
    WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"),
)


class RuleError(Exception):
    """A rule cannot be checked on the file at hand."""


@dataclass
class Violation:
    rule: str
    layer: str
    box: tuple  # (x1, y1, x2, y2) in um
    space: float | None = None  # um
    run: float | None = None  # um

    def __str__(self):
        x1, y1, x2, y2 = self.box
        where = f"({x1:.3f}, {y1:.3f})-({x2:.3f}, {y2:.3f}) um"
        if self.space is None:
            return f"{self.rule} {self.layer}: N+ beyond {LU_B_DISTANCE:g} um of any tie at {where}"
        return (f"{self.rule} {self.layer}: space {self.space:.3f} um over run "
                f"{self.run:.3f} um at {where}")


@dataclass
class FileResult:
    path: Path
    top: str = ""
    counts: dict = field(default_factory=dict)
    lu_b: list = field(default_factory=list)
    wide: list = field(default_factory=list)
    error: str | None = None

    @property
    def passed(self):
        return self.error is None and not self.lu_b and not self.wide

    def summary(self):
        if self.error is not None:
            return f"{self.path.name}: ERROR {self.error}"
        return (f"{self.path.name}: LU.b {len(self.lu_b)} violations, "
                f"wide-metal {len(self.wide)} violations")


def progress(message):
    print(message, flush=True)


def dbu_int(value, dbu):
    return int(round(value / dbu))


def box_um(box, dbu):
    return (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def load(path):
    """The layout and its single top cell, or RuleError."""
    path = Path(path)
    if not path.exists():
        raise RuleError(f"{path}: no such file")
    if not path.is_file():
        raise RuleError(f"{path}: not a file")
    if path.stat().st_size == 0:
        raise RuleError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as exc:  # klayout raises RuntimeError on anything it cannot read
        raise RuleError(f"{path}: cannot read as a layout: {exc}") from None
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        shown = ", ".join(names[:5]) + (", ..." if len(names) > 5 else "")
        raise RuleError(f"{path}: {len(tops)} top cells ({shown}), expected one")
    return layout, tops[0]


def read_regions(layout, top):
    """Flat regions of the kit layers under the top cell, with raw shape counts."""
    regions, counts = {}, {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        counts[name] = region.count()
        regions[name] = region
    return regions, counts


def circle(radius):
    """A polygon inscribed in a circle of the radius (dbu), within about 2 dbu of it."""
    if radius <= 1:
        return db.Polygon(db.Box(-radius, -radius, radius, radius))
    n = math.ceil(math.pi / math.acos(1.0 - 1.0 / radius))
    n = max(8, 8 * math.ceil(n / 8))  # a multiple of 8: vertices on the axes and diagonals
    points = []
    for i in range(n):
        angle = 2.0 * math.pi * i / n
        # truncate towards the centre so every vertex stays inside the circle
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_lu_b(regions, chip, dbu):
    """LU.b: pieces of N+ active in p-well further than 20 um from every ptap tie.

    The layers are derived as in the kit's KLayout deck, where neither nBuLay nor
    ThickGateOx counts as a well. The deck flags only whole N+ polygons that touch
    no grown tie, while this check flags every part beyond 20 um, as the rule reads.
    """
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, dbu_int(DIGISUB_GAP, dbu)))
    pwell = db.Region(chip) - regions["PWell.block"] - regions["NWell"] - digisub_gap
    activ = regions["Activ"]
    nactiv = activ - (regions["pSD"] + regions["nSD.block"])
    pactiv = activ & regions["pSD"]
    nact = (nactiv & pwell).merged()
    ptap = (pactiv & pwell).merged()
    progress(f"  LU.b: {nact.count()} N+ active polygons in p-well, "
             f"{ptap.count()} substrate tie (ptap) polygons")
    if nact.is_empty():
        progress("  LU.b: no N+ active in p-well, nothing to check")
        return []
    if ptap.is_empty():
        reach = db.Region()
    else:
        reach = ptap.minkowski_sum(circle(dbu_int(LU_B_DISTANCE, dbu))).merged()
    beyond = (nact - reach).merged()
    return [Violation("LU.b", "N+ Activ", box_um(polygon.bbox(), dbu))
            for polygon in sorted(beyond.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))]


def check_wide(rule, regions, dbu):
    """One wide-metal spacing rule on one layer.

    The wide part of a layer is its opening by half the width limit, which keeps
    the parts strictly wider than the limit.
    """
    metal = regions[rule.layer].merged()
    source = metal if rule.exclude is None else metal - regions[rule.exclude]
    half = dbu_int(rule.width / 2.0, dbu)
    wide = source.sized(-half).sized(half).merged()
    # As the deck: metal.sep(wide, projection_limits(run + 1 dbu, nil)).  Unshielded,
    # because the wide part coincides with its own metal and would shield a wide
    # neighbour; each gap between two wide parts then comes twice, kept once.
    pairs = metal.separation_check(
        wide, dbu_int(rule.space, dbu), metrics=db.Metrics.Projection,
        min_projection=dbu_int(rule.run, dbu) + 1,  # run strictly above the limit
        shielded=False, zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top, pair.distance())
        if key not in found:
            run = min(pair.first.length(), pair.second.length())
            found[key] = Violation(rule.name, rule.layer, box_um(box, dbu),
                                   space=pair.distance() * dbu, run=run * dbu)
    violations = sorted(found.values(), key=lambda v: (v.box[0], v.box[1], v.box[2], v.box[3]))
    progress(f"  {rule.name} {rule.layer}: {wide.count()} wide parts (> {rule.width:g} um), "
             f"space >= {rule.space:g} um over run > {rule.run:g} um: "
             f"{len(violations)} violations")
    return violations


def check_file(path):
    result = FileResult(Path(path))
    progress(f"{result.path}: reading")
    try:
        layout, top = load(result.path)
        result.top = top.name
        dbu = layout.dbu
        progress(f"  top cell {top.name}, dbu {dbu:g} um")
        regions, result.counts = read_regions(layout, top)
        for name, count in result.counts.items():
            layer, datatype = LAYERS[name]
            progress(f"  {name} ({layer}/{datatype}): {count} shapes")
        if not any(result.counts[name] for name in CHECKED):
            raise RuleError(f"{result.path}: none of the checked layers "
                            f"({', '.join(CHECKED)}) holds a shape, nothing to check")
        result.lu_b = check_lu_b(regions, top.bbox(), dbu)
        for violation in result.lu_b:
            progress(f"  violation: {violation}")
        for rule in WIDE_RULES:
            found = check_wide(rule, regions, dbu)
            for violation in found:
                progress(f"  violation: {violation}")
            result.wide += found
    except RuleError as exc:
        result.error = str(exc)
        print(f"error: {exc}", file=sys.stderr, flush=True)
    except Exception as exc:  # a check that cannot run is never a pass
        result.error = f"{result.path}: check failed: {type(exc).__name__}: {exc}"
        print(f"error: {result.error}", file=sys.stderr, flush=True)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m napvfc.rules",
        description="Check LU.b and the wide-metal spacing rules of IHP SG13G2 on GDS files.")
    parser.add_argument("gds", nargs="+", help="GDS file, read flat from its single top cell")
    args = parser.parse_args(argv)

    results = [check_file(path) for path in args.gds]
    for result in results:
        print(result.summary())
    passed = all(result.passed for result in results)
    print(f"rules: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
