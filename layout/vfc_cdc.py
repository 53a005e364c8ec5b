# vfc_cdc layout

import math
import re

import pya

import draw

NAME = "vfc_cdc"

# Mirror rows, top row first: D a dummy, each letter a group of units
PMOS_ROWS = ("D C B A C B A D",
             "D A B C A B C D")
PMOS_GROUPS = {"A": "XMP0", "B": "XMP1", "C": "XMP2"}
NMOS_ROWS = ("D B A B A D",
             "D A B A B D")
NMOS_GROUPS = {"A": "XMN0", "B": "XMN1"}

# Timing capacitor, top row first: a digit is a unit of that trim bit, D a
# dummy unit with both plates on vss, F a plate of the fixed part Cf.
# Bits 5 and 6 fill whole rows, so that the Metal4 track under a row runs
# under its own bit's plates: a track under other bits couples them and bends
# the code line by several units at mid-scale.
CAPACITOR = """
                F   F
D D D D D D D D D D D D D D D D D D
D 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 D
D 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 D
D 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 D
D 3 4 2 4 3 4 1 4 0 4 3 4 2 4 3 4 D
D 4 3 4 2 4 3 4 D 4 1 4 3 4 2 4 3 D
D 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 D
D 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 D
D 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 6 D
D D D D D D D D D D D D D D D D D D
                F   F
"""
UNIT_NETS = {"0": "b0", "1": "b1", "2": "b2", "3": "b3", "4": "b4", "5": "b5", "6": "b6"}

# Trim transistors of one bit, by name
TRIM = re.compile(r"XM(PI|NI|NO|NT|PT)(\d+)$", re.IGNORECASE)

RING = 1.0
MARGIN = 1.0
RING_GAP = 2.0
UNIT_GAP = 1.0
LANE_PITCH = 1.0
LANE_EDGE = 1.2
TRACK_PITCH = 0.8
TRACK_FIRST = 1.0
TRACK_EDGE = 0.8
GATE_BAND = 1.6
SWITCH_GAP = 0.8
STUB_DEPTH = 0.5
MIM_ENCLOSURE = 0.6
TOP_WIDTH = 1.64
STACK_CLEARANCE = 1.5
WELL_PAST_TAP = 0.24

# Capacitor array
UNIT_SPACE = 2.0
BIT_LANE_PITCH = 1.0
CF_GAP = 2.4
CF_SPACE = 3.0
CF_STRAP = 2.0
CF_STRAP_PITCH = 8.0
M4_FIRST = 0.5
M4_PITCH = 0.8
M4_TRACKS = 8
SPINE = 2.0
TOP_VIA = 0.9
TOP_VIA_PAD = 0.95
VSS_STACK_CLEARANCE = 2.2
VSS_STRAP = 1.0
JOG_CLEARANCE = 1.5

# Trim columns, bottom to top once turned beside the array
TRIM_ORDER = (6, 3, 1, 0, 2, 4, 5)
TRIM_CLEARANCE = 1.5
BIT_CONNECTOR_SPACE = 1.6
VDD_FEED = 0.6
TRIM_GAP = 3.0
DEVICE_GAP = 1.0
BIT_GAP = 2.0
GATE_FIRST = 1.2
CONNECTOR_FIRST = 0.5
CONNECTOR_PITCH = 0.8

# Tracks as wide as the via pads on them, which leave no notch between pads
PAD_TRACK = 0.4

# Thick oxide reaches 0.34 um past any poly (TGO.c), kept at 0.4
THICK_PAST_POLY = 0.4
POLY_PAST_CONTACT = 0.07

# Gate pad beyond the channel's gate side, from the active edge
POLY_START, POLY_END = 0.1, 0.5
CONTACT_START, CONTACT_END = 0.26, 0.42
PAD_START, PAD_END = 0.21, 0.47


def grown(box, margin):
    return pya.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def bound(boxes):
    total = pya.DBox()
    for box in boxes:
        total += box
    return total


class Unit:
    """One placed transistor with its gate pad, in top-cell um.

    The active area starts at x and its gate side lies on edge: above the
    channel for side +1, below it for side -1 (the PCell mirrored)."""

    def __init__(self, canvas, device, x, edge, side):
        self.side = side
        cell = canvas.device_cell(device)
        activ = canvas.extent(cell, "Activ")
        if side > 0:
            trans = canvas.place(cell, x - activ.left, edge - activ.top)
        else:
            trans = canvas.place(cell, x - activ.left, edge + activ.bottom + activ.height(), mirror=True)
        self.activ = activ.transformed(trans)
        self.strips = canvas.shapes_of(cell, "Metal1", trans)
        self.thick = canvas.extent(cell, "ThickGateOx").transformed(trans)
        drain, gate, source = device.nodes[:3]
        self.nets = [source if index % 2 == 0 else drain for index in range(len(self.strips))]

        # Join every finger in one gate pad
        poly = canvas.shapes_of(cell, "GatPoly", trans)
        left, right = min(box.left for box in poly), max(box.right for box in poly)
        self.edge = self.activ.top if side > 0 else self.activ.bottom
        canvas.box("GatPoly", left, self.at(POLY_START), right, self.at(POLY_END))
        low, high = sorted((self.at(CONTACT_START), self.at(CONTACT_END)))
        canvas.contacts(left + POLY_PAST_CONTACT, low, right - POLY_PAST_CONTACT, high)
        self.pad = canvas.box("Metal1", left, self.at(PAD_START), right, self.at(PAD_END))
        self.gate = pya.DPoint(draw.snap((left + right) / 2), self.at((PAD_START + PAD_END) / 2))
        self.outline = bound([self.thick, grown(self.pad, THICK_PAST_POLY)])

    def at(self, distance):
        return draw.snap(self.edge + self.side * distance)

    @property
    def far(self):
        """The active edge away from the gate pad."""
        return self.activ.bottom if self.side > 0 else self.activ.top

    def drop(self, canvas, strip, y):
        """Run a source or drain strip on Metal1 from the far edge to y."""
        canvas.box("Metal1", strip.left, y, strip.right, self.far)

    def tie(self, canvas):
        """Join every strip to the gate pad, for a dummy."""
        canvas.box("Metal1", self.strips[0].left, self.at(-0.1), self.strips[-1].right, self.at(PAD_END))


# Matched rows from their written pattern

def pattern_grid(title, pattern, groups):
    """Rows of devices (None for a dummy), bottom row first, from a pattern
    written top row first. A netlist whose unit counts differ from the pattern
    gets plain rows with a dummy at each end, and a note."""
    rows = [line.split() for line in reversed(pattern)]
    letters = [letter for row in rows for letter in row if letter != "D"]
    if set(letters) == set(groups) and all(letters.count(letter) == len(group)
                                           for letter, group in groups.items()):
        queues = {letter: list(group) for letter, group in groups.items()}
        return [[queues[letter].pop(0) if letter != "D" else None for letter in row] for row in rows]

    counts = ", ".join(f"{letter} {len(group)}" for letter, group in groups.items())
    draw.progress(f"note: {title} rows are not common-centroid, the netlist has {counts} units "
                  f"against '{' / '.join(pattern)}'")
    devices = [device for group in groups.values() for device in group]
    width = max(1, math.ceil(len(devices) / len(rows)))
    grid = []
    for index in range(len(rows)):
        chunk = devices[index * width:(index + 1) * width]
        grid.append([None] + chunk + [None] * (width - len(chunk)) + [None])
    return grid


def row_text(grid, groups):
    """A grid as its pattern, top row first."""
    letter = {device.name: key for key, group in groups.items() for device in group}
    return " / ".join(" ".join(letter[device.name] if device else "D" for device in row)
                      for row in reversed(grid))


def dummy(template, supply):
    return draw.Device("dummy", [supply] * 4, template.model, dict(template.params))


class Array:
    """Two rows of mirror units facing one gate band, with their Metal3 tracks."""

    def __init__(self, canvas, title, pattern, groups, supply):
        self.supply = supply
        self.template = next(group[0] for group in groups.values() if group)
        for device in (device for group in groups.values() for device in group):
            if device.nodes[2:] != [supply, supply]:
                raise ValueError(f"{NAME}: mirror unit {device.name} must have source and body on {supply}")
        self.grid = pattern_grid(title, pattern, groups)
        self.text = row_text(self.grid, groups)
        cells = [canvas.device_cell(device) for group in groups.values() for device in group]
        self.pitch = max(canvas.extent(cell, "Activ").width() for cell in cells) + UNIT_GAP
        self.heights = [max(canvas.extent(canvas.device_cell(device or self.template), "Activ").height()
                            for device in row) for row in self.grid]
        self.width = len(self.grid[0]) * self.pitch - UNIT_GAP
        self.drains = [sorted({device.nodes[0] for device in row if device}) for row in self.grid]
        gates = {device.nodes[1] for row in self.grid for device in row if device}
        if len(gates) != 1:
            raise ValueError(f"{NAME}: mirror {title} has gate nets {sorted(gates)}")
        self.gate_net = gates.pop()

    def nets(self):
        return [self.gate_net] + [net for row in self.drains for net in row]

    def track_y(self, row, index):
        """Centre of a drain track, counted outwards from the row."""
        if row == 0:
            return self.far[0] - TRACK_FIRST - index * TRACK_PITCH
        return self.far[1] + TRACK_FIRST + index * TRACK_PITCH

    @property
    def height(self):
        below = TRACK_EDGE + TRACK_FIRST + max(0, len(self.drains[0]) - 1) * TRACK_PITCH
        above = TRACK_EDGE + TRACK_FIRST + max(0, len(self.drains[1]) - 1) * TRACK_PITCH
        return below + self.heights[0] + GATE_BAND + self.heights[1] + above

    def draw(self, canvas, x0, bottom, top, lanes, points):
        """Place both rows between ring edges bottom and top, and wire them."""
        below = TRACK_EDGE + TRACK_FIRST + max(0, len(self.drains[0]) - 1) * TRACK_PITCH
        edge = draw.snap(bottom + (top - bottom - self.height) / 2 + below + self.heights[0])
        self.far = [draw.snap(edge - self.heights[0]), draw.snap(edge + GATE_BAND + self.heights[1])]
        self.units = []
        for row, devices in enumerate(self.grid):
            side = 1 if row == 0 else -1
            row_edge = edge if row == 0 else draw.snap(edge + GATE_BAND)
            units = []
            for column, device in enumerate(devices):
                x = draw.snap(x0 + column * self.pitch)
                unit = Unit(canvas, device or dummy(self.template, self.supply), x, row_edge, side)
                unit.dummy = device is None
                units.append(unit)
            self.units.append(units)
            ring_edge = bottom if row == 0 else top

            # Drop sources to the ring and drains to their tracks
            for unit in units:
                if unit.dummy:
                    unit.tie(canvas)
                for strip, net in zip(unit.strips, unit.nets):
                    if net == self.supply:
                        unit.drop(canvas, strip, ring_edge)
                    else:
                        y = self.track_y(row, self.drains[row].index(net))
                        unit.drop(canvas, strip, y)
                        canvas.via(draw.snap(strip.center().x), y, "Metal1", "Metal3")
                        points.setdefault((net, row), []).append(strip.center().x)

            # Join the gates on their own track
            gate_y = units[1].gate.y
            for unit in units:
                if not unit.dummy:
                    canvas.via(unit.gate.x, unit.gate.y, "Metal1", "Metal3")
                    points.setdefault((self.gate_net, f"gate{row}"), []).append(unit.gate.x)
            self.draw_track(canvas, self.gate_net, gate_y, points[(self.gate_net, f"gate{row}")], lanes)
            for index, net in enumerate(self.drains[row]):
                self.draw_track(canvas, net, self.track_y(row, index), points[(net, row)], lanes)

        canvas.box("ThickGateOx", *box_values(bound(unit.outline for row in self.units for unit in row)))

    @staticmethod
    def draw_track(canvas, net, y, xs, lanes):
        lane = lanes[net]
        canvas.wire("Metal3", [(min(xs + [lane.x]), y), (max(xs + [lane.x]), y)])
        canvas.via(lane.x, y, "Metal2", "Metal3")
        lane.reach(y)


class Lane:
    """A vertical Metal2 wire of one net."""

    def __init__(self, net, x):
        self.net, self.x, self.ys = net, draw.snap(x), []

    def reach(self, y):
        self.ys.append(y)

    def draw(self, canvas):
        if self.ys:
            canvas.wire("Metal2", [(self.x, min(self.ys)), (self.x, max(self.ys))])


# Switch column

class Column:
    """Switches, inverter and charge dummies stacked over one x, wired left to
    the lanes and right to the rail or the capacitor lane."""

    def __init__(self, canvas, devices, supply, right_net):
        self.devices, self.supply, self.right_net = devices, supply, right_net
        for device in devices:
            if device.params.get("ng", "1") != "1":
                raise ValueError(f"{NAME}: switch {device.name} must have one finger")
            if device.nodes[3] != supply:
                raise ValueError(f"{NAME}: switch {device.name} has its body on {device.nodes[3]}")
        self.cells = [canvas.device_cell(device) for device in devices]
        self.width = max(canvas.extent(cell, "Activ").width() for cell in self.cells)
        self.height = sum(STUB_DEPTH + canvas.extent(cell, "Activ").height() + POLY_END + SWITCH_GAP
                          for cell in self.cells) + SWITCH_GAP

    def left_nets(self):
        nets = []
        for device in self.devices:
            nets += [net for net in (self.sides(device)[0], device.nodes[1])
                     if net not in (self.supply, self.right_net)]
        return nets

    def sides(self, device):
        """Nets of the left and right strips: the rail or the capacitor on the right."""
        drain, gate, source = device.nodes[:3]
        right = (self.supply, self.right_net)
        if source in right:
            return drain, source
        if drain in right:
            return source, drain
        raise ValueError(f"{NAME}: switch {device.name} touches neither {self.supply} nor {self.right_net}")

    def draw(self, canvas, x, bottom, ring_right, lanes):
        y = draw.snap(bottom + SWITCH_GAP + STUB_DEPTH)
        outlines = []
        for device, cell in zip(self.devices, self.cells):
            height = canvas.extent(cell, "Activ").height()
            unit = Unit(canvas, device, x, draw.snap(y + height), 1)
            outlines.append(unit.outline)
            left_net, right_net = self.sides(device)
            left, right = unit.strips[0], unit.strips[-1]
            stub = draw.snap(unit.activ.top - STUB_DEPTH) if height > 2 * STUB_DEPTH else \
                draw.snap(unit.activ.center().y)

            # Join strips of one net under the channel
            if left_net == right_net:
                low = draw.snap(unit.activ.bottom - STUB_DEPTH)
                for strip in (left, right):
                    unit.drop(canvas, strip, low)
                canvas.box("Metal1", left.left, low, right.right, draw.snap(low + 0.3))
            else:
                self.stub_left(canvas, left_net, left.left, stub, lanes)

            # Run the right strip to the rail or the capacitor lane
            if right_net == self.supply:
                canvas.wire("Metal1", [(right.left, stub), (ring_right + RING / 2, stub)])
            else:
                lane = lanes[right_net]
                canvas.wire("Metal1", [(right.left, stub), (lane.x, stub)])
                canvas.via(lane.x, stub, "Metal1", "Metal2")
                lane.reach(stub)

            # Run the gate pad to its lane, above the strips
            self.stub_left(canvas, device.nodes[1], unit.gate.x, unit.gate.y, lanes, width=PAD_END - PAD_START)
            y = draw.snap(unit.activ.top + POLY_END + SWITCH_GAP + STUB_DEPTH)
        canvas.box("ThickGateOx", *box_values(bound(outlines)))

    @staticmethod
    def stub_left(canvas, net, x, y, lanes, width=None):
        lane = lanes[net]
        canvas.wire("Metal1", [(lane.x, y), (x, y)], width)
        canvas.via(lane.x, y, "Metal1", "Metal2")
        lane.reach(y)


def box_values(box):
    return box.left, box.bottom, box.right, box.top


def unique(nets):
    return list(dict.fromkeys(nets))


# Timing capacitor

def top_via(canvas, x, y):
    """TopVia2 from TopMetal1 to TopMetal2, with both pads."""
    half = TOP_VIA / 2
    canvas.box("TopVia2", x - half, y - half, x + half, y + half)
    for layer, pad in (("TopMetal1", TOP_VIA_PAD), ("TopMetal2", SPINE / 2)):
        canvas.box(layer, x - pad, y - pad, x + pad, y + pad)


class Capacitor:
    """Cf and the trim units as one MIM array laid out as the written pattern."""

    def __init__(self, canvas, caps, vss):
        self.vc, self.vss = caps[0].nodes[0], vss
        if any(cap.nodes[0] != self.vc for cap in caps):
            raise ValueError(f"{NAME}: every capacitor must have its top plate on {self.vc}")
        fixed = [cap for cap in caps if cap.nodes[1] == vss]
        units = [cap for cap in caps if cap.nodes[1] != vss]
        self.units = {}
        for unit in units:
            self.units.setdefault(unit.nodes[1], []).append(unit)
        if not units or not fixed:
            raise ValueError(f"{NAME}: the capacitor needs both Cf plates and trim units")
        self.template = units[0]

        # Read the pattern
        lines = [line.split() for line in CAPACITOR.splitlines() if line.strip()]
        rows = [line for line in lines if set(line) != {"F"}]
        first = lines.index(rows[0])
        above = sum(len(line) for line in lines[:first])
        below = sum(len(line) for line in lines[first + len(rows):])
        digits = [char for row in rows for char in row if char != "D"]
        written = {UNIT_NETS[char]: digits.count(char) for char in set(digits)}
        counts = {net: len(group) for net, group in self.units.items()}
        if written == counts and above + below == len(fixed):
            self.grid = [[None if char == "D" else UNIT_NETS[char] for char in row] for row in reversed(rows)]
            self.fixed = [fixed[:below], fixed[below:]]
        else:
            # Draw every unit in netlist order, ringed by dummies
            draw.progress(f"note: {NAME} capacitor array is not common-centroid, the netlist has "
                          + ", ".join(f"{count} units on {net}" for net, count in counts.items())
                          + f" and {len(fixed)} Cf plates against the written pattern")
            width = len(rows[0]) - 2
            nets = [unit.nodes[1] for unit in units]
            inner = [nets[index:index + width] for index in range(0, len(nets), width)]
            # Pad on the left, away from the TopMetal2 bridge to the trim ties on the right
            inner[-1] = [None] * (width - len(inner[-1])) + inner[-1]
            ring = [None] * (width + 2)
            self.grid = [ring] + [[None] + row + [None] for row in reversed(inner)] + [ring]
            half = len(fixed) // 2
            self.fixed = [fixed[:half], fixed[half:]]
        self.columns, self.rows = len(self.grid[0]), len(self.grid)

        # Nets of the lanes, in bit order
        known = [net for net in UNIT_NETS.values() if net in self.units]
        self.lane_nets = known + sorted(net for net in self.units if net not in known)

    def text(self):
        char = {net: key for key, net in UNIT_NETS.items()}
        rows = [" ".join(char.get(net, "?") if net else "D" for net in row) for row in reversed(self.grid)]
        return [" ".join("F" * len(self.fixed[1]))] + rows + [" ".join("F" * len(self.fixed[0]))]

    def ring(self, row, column):
        return row in (0, self.rows - 1) or column in (0, self.columns - 1)

    def reach(self, canvas):
        """How far the array and its vss stacks reach left of its centre."""
        unit_cell = canvas.device_cell(self.template)
        size, metal = canvas.extent(unit_cell, "MIM"), canvas.extent(unit_cell, "Metal5")
        width = self.columns * (size.width() + UNIT_SPACE) - UNIT_SPACE
        return width / 2 + size.left - metal.left + VSS_STACK_CLEARANCE + TOP_WIDTH / 2

    def draw(self, canvas, xc, y0):
        """Place the array centred on x = xc with the MIM of the lower Cf plates at y0."""
        unit_cell = canvas.device_cell(self.template)
        size = canvas.extent(unit_cell, "MIM")
        pitch_x, pitch_y = size.width() + UNIT_SPACE, size.height() + UNIT_SPACE
        fixed_cells = [[canvas.device_cell(cap) for cap in side] for side in self.fixed]
        fixed_height = max(canvas.extent(cell, "MIM").height() for side in fixed_cells for cell in side)
        ax = draw.snap(xc - (self.columns * pitch_x - UNIT_SPACE) / 2)
        ay = draw.snap(y0 + fixed_height + CF_SPACE) if fixed_cells[0] else y0
        queues = {net: list(group) for net, group in self.units.items()}
        dummy = draw.Device("dummy", [self.vss, self.vss], self.template.model, dict(self.template.params))

        # Place the units
        cells = {}
        for row, nets in enumerate(self.grid):
            for column, net in enumerate(nets):
                device = queues[net].pop(0) if net else dummy
                cell = canvas.device_cell(device)
                trans = canvas.place(cell, draw.snap(ax + column * pitch_x), draw.snap(ay + row * pitch_y))
                cells[row, column] = {layer: canvas.extent(cell, layer).transformed(trans)
                                      for layer in ("MIM", "Metal5", "TopMetal1")}

        # Join the ring's plates, both of them on vss
        for (row, column), shapes in cells.items():
            if not self.ring(row, column):
                continue
            for neighbour in ((row, column + 1), (row + 1, column)):
                if neighbour in cells and self.ring(*neighbour):
                    for layer in ("Metal5", "TopMetal1"):
                        canvas.box(layer, *box_values(bound([shapes[layer], cells[neighbour][layer]])))

        # Join the top plates of each row on TopMetal1, a strip between dummies
        segments = []
        for row in range(1, self.rows - 1):
            start = None
            for column in range(1, self.columns):
                live = column < self.columns - 1 and self.grid[row][column] is not None
                if live and start is None:
                    start = column
                if not live and start is not None:
                    strip = bound([cells[row, start]["TopMetal1"], cells[row, column - 1]["TopMetal1"]])
                    canvas.box("TopMetal1", *box_values(strip))
                    segments.append((row, start, column - 1))
                    start = None

        # Keep the right end of each row's strip for the trim ties
        ends = [cells[row, last]["MIM"].center() for row, first, last in segments if last == self.columns - 2]
        self.strip_ends = [(draw.snap(end.x), draw.snap(end.y)) for end in ends]

        # Take each inner dummy's top plate up to the ring on TopMetal2
        for row in range(1, self.rows - 1):
            for column in range(1, self.columns - 1):
                if self.grid[row][column] is None:
                    x = draw.snap(cells[row, column]["MIM"].center().x)
                    low = draw.snap(cells[row, column]["MIM"].center().y)
                    high = draw.snap(cells[self.rows - 1, column]["MIM"].center().y)
                    top_via(canvas, x, low)
                    top_via(canvas, x, high)
                    canvas.box("TopMetal2", x - SPINE / 2, low - SPINE / 2, x + SPINE / 2, high + SPINE / 2)

        self.middle = draw.snap((cells[1, 0]["MIM"].bottom + cells[self.rows - 2, 0]["MIM"].top) / 2)

        # Place Cf below and above, centred
        self.plates = [[], []]
        for side, (caps, side_cells) in enumerate(zip(self.fixed, fixed_cells)):
            if not caps:
                continue
            widths = [canvas.extent(cell, "MIM").width() for cell in side_cells]
            x = draw.snap(xc - (sum(widths) + CF_GAP * (len(widths) - 1)) / 2)
            y = y0 if side == 0 else draw.snap(ay + self.rows * pitch_y - UNIT_SPACE + CF_SPACE)
            for cell, width in zip(side_cells, widths):
                trans = canvas.place(cell, x, y)
                self.plates[side].append({layer: canvas.extent(cell, layer).transformed(trans)
                                          for layer in ("MIM", "Metal5", "TopMetal1")})
                x = draw.snap(x + width + CF_GAP)

        # Strap the Cf bottom plates to the ring on Metal5
        ring_bottom = cells[0, 0]["Metal5"].bottom
        ring_top = cells[self.rows - 1, 0]["Metal5"].top
        for side, plates in enumerate(self.plates):
            for plate in plates:
                m5 = plate["Metal5"]
                count = max(2, int(m5.width() / CF_STRAP_PITCH))
                for index in range(count):
                    x = draw.snap(m5.left + (index + 0.5) * m5.width() / count)
                    if side == 0:
                        canvas.box("Metal5", x - CF_STRAP / 2, m5.top - 0.5, x + CF_STRAP / 2, ring_bottom + 0.5)
                    else:
                        canvas.box("Metal5", x - CF_STRAP / 2, ring_top - 0.5, x + CF_STRAP / 2, m5.bottom + 0.5)

        # Join the rows and Cf on TopMetal2 spines, one over the middle of each Cf plate
        columns = [column for column in range(1, self.columns - 1)
                   if all(self.grid[row][column] is not None for row in range(1, self.rows - 1))]
        spines = sorted({min(columns, key=lambda column: abs(cells[1, column]["MIM"].center().x
                                                              - plate["MIM"].center().x))
                         for plates in self.plates for plate in plates})
        for column in spines:
            x = draw.snap(cells[1, column]["MIM"].center().x)
            ys = [draw.snap(cells[row, column]["MIM"].center().y)
                  for row, first, last in segments if first <= column <= last]
            for side, plates in enumerate(self.plates):
                for plate in plates:
                    top = plate["TopMetal1"]
                    if top.left + TOP_VIA_PAD <= x - SPINE / 2 and x + SPINE / 2 <= top.right - TOP_VIA_PAD:
                        ys.append(draw.snap(top.top - SPINE if side == 0 else top.bottom + SPINE))
            for y in ys:
                top_via(canvas, x, y)
            canvas.box("TopMetal2", x - SPINE / 2, min(ys) - SPINE / 2, x + SPINE / 2, max(ys) + SPINE / 2)
        missed = [segment for segment in segments if not any(segment[1] <= column <= segment[2]
                                                             for column in spines)]
        if missed:
            raise ValueError(f"{NAME}: no TopMetal2 spine reaches the top-plate strips {missed}")

        # Take each row's bottom plates down to Metal4 tracks, and the tracks to the lanes
        right = cells[0, self.columns - 1]["Metal5"].right
        self.lanes = {net: Lane(net, right + LANE_EDGE + index * BIT_LANE_PITCH)
                      for index, net in enumerate(self.lane_nets)}
        for row in range(1, self.rows - 1):
            columns = range(1, self.columns - 1)
            nets = [net for net in self.lane_nets if net in self.grid[row]]
            dummies = [column for column in columns if self.grid[row][column] is None]
            tracks = nets + ([self.vss] if dummies else [])
            if len(tracks) > M4_TRACKS:
                raise ValueError(f"{NAME}: row {row} of the capacitor needs {len(tracks)} Metal4 tracks")
            # Spread the tracks over the plate, because neighbouring tracks of two bits couple them
            plate = cells[row, 0]["Metal5"]
            pitch = max(M4_PITCH, (plate.height() - 2 * M4_FIRST) / max(1, len(tracks) - 1))
            ys = {net: draw.snap(plate.bottom + M4_FIRST + index * pitch) for index, net in enumerate(tracks)}
            xs = {}
            for column in columns:
                net = self.grid[row][column] or self.vss
                x = draw.snap(cells[row, column]["MIM"].center().x)
                canvas.via(x, ys[net], "Metal4", "Metal5", columns=2)
                xs.setdefault(net, []).append(x)
            for net in nets:
                lane = self.lanes[net]
                canvas.wire("Metal4", [(min(xs[net]), ys[net]), (lane.x, ys[net])])
                canvas.via(lane.x, ys[net], "Metal3", "Metal4")
                lane.reach(ys[net])
            if dummies:
                x = draw.snap(cells[row, self.columns - 1]["MIM"].center().x)
                canvas.wire("Metal4", [(min(xs[self.vss]), ys[self.vss]), (x, ys[self.vss])])
                canvas.via(x, ys[self.vss], "Metal4", "Metal5", columns=2)

        # Tie the ring to vss stacks at its left side
        self.stacks = []
        x = draw.snap(cells[0, 0]["Metal5"].left - VSS_STACK_CLEARANCE)
        for row in sorted({min(2, self.rows - 2), max(1, self.rows - 3)}):
            y = draw.snap(cells[row, 0]["MIM"].center().y)
            canvas.via(x, y, "Metal1", "TopMetal1")
            canvas.box("TopMetal1", x - TOP_WIDTH / 2, y - TOP_WIDTH / 2,
                       cells[row, 0]["TopMetal1"].left + 1.0, y + TOP_WIDTH / 2)
            canvas.box("Metal5", x, y - VSS_STRAP / 2, cells[row, 0]["Metal5"].left + 0.5, y + VSS_STRAP / 2)
            self.stacks.append((x, y))
        self.right = right + LANE_EDGE + len(self.lane_nets) * BIT_LANE_PITCH
        return self


# Trim switches

class TrimRow:
    """Trim transistors of one type, bit by bit, each bit in its own column.

    Strips run to Metal2 tracks on the side away from the gates, vc on the
    outermost one and every other net of a bit on a short track of its own;
    the gate pads run to short tracks on the other side."""

    def __init__(self, canvas, clusters, rail, vc, side):
        self.clusters, self.rail, self.vc, self.side = clusters, rail, vc, side
        self.cells = [[canvas.device_cell(device) for device in devices] for devices in clusters]
        self.widths = [sum(canvas.extent(cell, "Activ").width() for cell in cells)
                       + DEVICE_GAP * (len(cells) - 1) for cells in self.cells]
        self.activ = max(canvas.extent(cell, "Activ").height() for cells in self.cells for cell in cells)
        self.strip_nets, self.gate_nets = [], []
        for devices in clusters:
            strips, gates = [], []
            for device in devices:
                drain, gate, source = device.nodes[:3]
                strips += [net for net in (drain, source) if net not in (rail, vc) and net not in strips]
                if gate not in gates:
                    gates.append(gate)
            self.strip_nets.append(strips)
            self.gate_nets.append(gates)
        self.strip_tracks = 1 + max(len(nets) for nets in self.strip_nets)
        self.gate_tracks = max(len(nets) for nets in self.gate_nets)
        self.height = (2 * TRACK_EDGE + TRACK_FIRST + (self.strip_tracks - 1) * TRACK_PITCH + self.activ
                       + GATE_FIRST + (self.gate_tracks - 1) * TRACK_PITCH)

    def nets(self, index):
        return self.strip_nets[index] + [net for net in self.gate_nets[index]
                                         if net not in self.strip_nets[index]]

    def draw(self, canvas, starts, bottom, top, connectors, points):
        """Place the bits from x = starts[i] between ring edges bottom and top.

        connectors maps (bit, net) to the x of its Metal3 connector; points
        gathers the y of every track that a connector must reach."""
        side = self.side
        if side > 0:
            far = draw.snap(bottom + TRACK_EDGE + TRACK_FIRST + (self.strip_tracks - 1) * TRACK_PITCH)
            edge, ring_edge = draw.snap(far + self.activ), bottom
        else:
            far = draw.snap(top - TRACK_EDGE - TRACK_FIRST - (self.strip_tracks - 1) * TRACK_PITCH)
            edge, ring_edge = draw.snap(far - self.activ), top

        def strip_y(index):
            return draw.snap(far - side * (TRACK_FIRST + index * TRACK_PITCH))

        def gate_y(index):
            return draw.snap(edge + side * (GATE_FIRST + index * TRACK_PITCH))

        outlines, vc_xs = [], []
        for index, (devices, cells) in enumerate(zip(self.clusters, self.cells)):
            x = starts[index]
            spans = {}
            for device, cell in zip(devices, cells):
                unit = Unit(canvas, device, x, edge, side)
                outlines.append(unit.outline)
                x = draw.snap(x + canvas.extent(cell, "Activ").width() + DEVICE_GAP)

                # Run the strips to the rail or their tracks
                for strip, net in zip(unit.strips, unit.nets):
                    centre = draw.snap(strip.center().x)
                    if net == self.rail:
                        unit.drop(canvas, strip, ring_edge)
                        continue
                    y = strip_y(0 if net == self.vc else 1 + self.strip_nets[index].index(net))
                    unit.drop(canvas, strip, y)
                    canvas.via(centre, y, "Metal1", "Metal2")
                    if net == self.vc:
                        vc_xs.append(centre)
                    else:
                        spans.setdefault((net, y), []).append(centre)

                # Run the gate pad to its track
                gate = device.nodes[1]
                y = gate_y(self.gate_nets[index].index(gate))
                canvas.wire("Metal1", [(unit.gate.x, unit.gate.y), (unit.gate.x, y)])
                canvas.via(unit.gate.x, y, "Metal1", "Metal2")
                spans.setdefault((gate, y), []).append(unit.gate.x)

            # Draw the short tracks out to their connectors
            for (net, y), xs in spans.items():
                x = connectors[index, net]
                canvas.wire("Metal2", [(min(xs + [x]), y), (max(xs + [x]), y)], PAD_TRACK)
                canvas.via(x, y, "Metal2", "Metal3")
                points.setdefault((index, net), []).append(y)
        canvas.box("ThickGateOx", *box_values(bound(outlines)))
        return strip_y(0), vc_xs


def trim_clusters(devices):
    """Trim transistors by bit: NMOS (inverter, on switch, tie) and PMOS (inverter, tie)."""
    bits = {}
    for device in devices:
        match = TRIM.match(device.name)
        if match:
            bits.setdefault(int(match.group(2)), {})[match.group(1).upper()] = device
    nmos = [[bit[kind] for kind in ("NI", "NO", "NT") if kind in bit] for _, bit in sorted(bits.items())]
    pmos = [[bit[kind] for kind in ("PI", "PT") if kind in bit] for _, bit in sorted(bits.items())]
    return nmos, pmos


class Trim:
    """Both trim rows in a cell of their own, turned a quarter left into place
    beside the array: the bits run upwards and the PMOS row faces the bit lanes."""

    def __init__(self, canvas, nmos, pmos, vss, vdd, vc, lanes):
        # Put the small bits in the middle, beside their rows
        position = {bit: index for index, bit in enumerate(TRIM_ORDER)}

        def key(cluster):
            bit = int(TRIM.match(cluster[0].name).group(2))
            return position.get(bit, len(position) + bit)

        nmos, pmos = sorted(nmos, key=key), sorted(pmos, key=key)
        self.ntrim = TrimRow(canvas, nmos, vss, vc, -1)
        self.ptrim = TrimRow(canvas, pmos, vdd, vc, 1)
        self.count = len(nmos)
        self.lanes = lanes

    def draw(self, canvas):
        """Draw in the cell's own frame, the vc line at x = 0 and the bits along x."""
        ntrim, ptrim = self.ntrim, self.ptrim
        x_trim = draw.snap(TRIM_GAP / 2 + RING)
        starts, connectors, bit_nets = [], {}, {}
        x = draw.snap(x_trim + MARGIN)
        for index in range(self.count):
            starts.append(x)
            nets = unique(ntrim.nets(index) + ptrim.nets(index))

            # Keep the bit's own connector apart from its gate nets
            bit = [net for net in nets if net in self.lanes]
            others = [net for net in nets if net not in bit]
            offset = CONNECTOR_FIRST
            for net in bit:
                connectors[index, net] = draw.snap(x + offset)
                bit_nets[index] = net
                offset += BIT_CONNECTOR_SPACE
            for net in others:
                connectors[index, net] = draw.snap(x + offset)
                offset += CONNECTOR_PITCH
            width = max(ntrim.widths[index], ptrim.widths[index], offset - CONNECTOR_PITCH + CONNECTOR_FIRST)
            x = draw.snap(x + width + BIT_GAP)
        x_ring = draw.snap(x - BIT_GAP + MARGIN)

        n_top = draw.snap(ntrim.height)
        p_bottom = draw.snap(n_top + 2 * RING + RING_GAP)
        p_top = draw.snap(p_bottom + ptrim.height)
        points, vc_ys = {}, []
        for row, bottom, top, kind in ((ntrim, 0, n_top, "p"), (ptrim, p_bottom, p_top, "n")):
            y, xs = row.draw(canvas, starts, bottom, top, connectors, points)
            canvas.wire("Metal2", [(0, y), (max(xs), y)], PAD_TRACK)
            canvas.via(0, y, "Metal2", "Metal3")
            vc_ys.append(y)
            canvas.tap_ring(kind, x_trim, bottom, x_ring, top, RING)
        canvas.wire("Metal3", [(0, min(vc_ys)), (0, max(vc_ys))])

        # Run each bit's connector out past the well ring, and join the other tracks
        self.exit = draw.snap(p_top + RING + WELL_PAST_TAP + JOG_CLEARANCE)
        self.exits, self.labels = {}, {}
        for (index, net), ys in points.items():
            x = connectors[index, net]
            if bit_nets.get(index) == net and self.lanes[net].ys:
                canvas.via(x, self.exit, "Metal2", "Metal3")
                self.exits[net] = x
                ys = ys + [self.exit]
            if len(ys) == 1:
                ys = ys + [ys[0] + 1.0]
            canvas.wire("Metal3", [(x, min(ys)), (x, max(ys))])
            self.labels.setdefault(net, (x, draw.snap((min(ys) + max(ys)) / 2)))

        self.frame = pya.DBox(0, -RING, x_ring + RING, self.exit)
        self.vc_frame = (0, max(vc_ys))
        self.vdd_frame = (draw.snap(x_trim - RING / 2), draw.snap((p_bottom + p_top) / 2))
        self.strap_frame = [draw.snap(x_trim + (x_ring - x_trim) * share) for share in (0.25, 0.5, 0.75)]

    def place(self, canvas, left, middle, lanes):
        """Draw the cell with its exit side at x = left, centred on y = middle, and
        join each bit to its lane by a Metal2 jog."""
        cell = canvas.layout.create_cell(f"{NAME}_trim")
        top, canvas.top = canvas.top, cell
        try:
            self.draw(canvas)
        finally:
            canvas.top = top
        frame = self.frame
        trans = pya.DCplxTrans(1.0, 90, False, draw.snap(left + frame.top),
                               draw.snap(middle - (frame.left + frame.right) / 2))
        instance = canvas.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        instance.flatten(1)
        canvas.layout.delete_cell(cell.cell_index())

        def moved(x, y):
            point = trans * pya.DPoint(x, y)
            return draw.snap(point.x), draw.snap(point.y)

        for net, x in self.exits.items():
            x_exit, y = moved(x, self.exit)
            lane = lanes[net]
            canvas.wire("Metal2", [(lane.x, y), (x_exit, y)], PAD_TRACK)
            canvas.via(lane.x, y, "Metal2", "Metal3")
            lane.reach(y)
        self.labels = {net: moved(*point) for net, point in self.labels.items()}
        self.vc_point = moved(*self.vc_frame)
        self.vdd_point = moved(*self.vdd_frame)
        box = frame.transformed(trans)
        self.right = box.right
        self.strap_ys = [moved(x, 0)[1] for x in self.strap_frame]


def draw_block():
    ports, devices = draw.read_subckt(draw.NETLIST / f"{NAME}.spice", NAME)
    canvas = draw.Canvas(NAME)
    canvas.layers["TopVia2"] = canvas.layout.layer(133, 0)
    canvas.layers["TopMetal2"] = canvas.layout.layer(134, 0)
    draw.progress(f"{NAME}: {len(devices)} devices")

    # Sort the devices
    pmos_groups = {letter: draw.group(devices, prefix) for letter, prefix in PMOS_GROUPS.items()}
    nmos_groups = {letter: draw.group(devices, prefix) for letter, prefix in NMOS_GROUPS.items()}
    caps = [device for device in devices if device.model == "cap_cmim"]
    nmos_trim, pmos_trim = trim_clusters(devices)
    placed = {device.name for group in list(pmos_groups.values()) + list(nmos_groups.values())
              for device in group}
    placed |= {device.name for device in caps}
    placed |= {device.name for cluster in nmos_trim + pmos_trim for device in cluster}
    rest = [device for device in devices if device.name not in placed]
    pswitches = [device for device in rest if device.model == "sg13_hv_pmos"]
    nswitches = [device for device in rest if device.model == "sg13_hv_nmos"]
    stray = [device.name for device in rest if device not in pswitches + nswitches]
    if stray:
        raise ValueError(f"{NAME}: no place for {', '.join(stray)}")
    pfirst = next(group[0] for group in pmos_groups.values() if group)
    nfirst = next(group[0] for group in nmos_groups.values() if group)
    vdd, vss = pfirst.nodes[3], nfirst.nodes[3]
    capacitor = Capacitor(canvas, caps, vss)
    top_net = capacitor.vc

    parray = Array(canvas, "PMOS mirror", PMOS_ROWS, pmos_groups, vdd)
    narray = Array(canvas, "NMOS mirror", NMOS_ROWS, nmos_groups, vss)
    pcolumn, ncolumn = Column(canvas, pswitches, vdd, top_net), Column(canvas, nswitches, vss, top_net)
    for array, title in ((parray, "PMOS mirror"), (narray, "NMOS mirror")):
        draw.progress(f"{NAME}: {title} rows {array.text}")

    # Assign lanes left and right of the mirrors
    switch_nets = unique(pcolumn.left_nets() + ncolumn.left_nets())
    array_nets = unique(parray.nets() + narray.nets())
    left_nets = [net for net in array_nets if net not in switch_nets]
    right_nets = [net for net in switch_nets if net in array_nets] + \
        [net for net in switch_nets if net not in array_nets]
    lanes = {}
    x = LANE_EDGE
    for net in left_nets:
        lanes[net] = Lane(net, x)
        x += LANE_PITCH
    x_array = draw.snap(x - LANE_PITCH + LANE_EDGE) if left_nets else LANE_EDGE
    span = max(parray.width, narray.width)
    x = x_array + span + LANE_EDGE
    for net in right_nets:
        lanes[net] = Lane(net, x)
        x += LANE_PITCH
    x_switch = draw.snap(x - LANE_PITCH + LANE_EDGE)
    x_cap = draw.snap(x_switch + max(pcolumn.width, ncolumn.width) + LANE_EDGE)
    lanes[top_net] = Lane(top_net, x_cap)
    x_ring = draw.snap(x_cap + LANE_EDGE)

    # Draw the NMOS region
    draw.progress(f"{NAME}: NMOS mirror and switches")
    n_top = draw.snap(max(narray.height, ncolumn.height))
    points = {}
    narray.draw(canvas, draw.snap(x_array + (span - narray.width) / 2), 0, n_top, lanes, points)
    ncolumn.draw(canvas, x_switch, 0, x_ring, lanes)
    canvas.tap_ring("p", 0, 0, x_ring, n_top, RING)

    # Draw the PMOS region
    draw.progress(f"{NAME}: PMOS mirror and switches")
    p_bottom = draw.snap(n_top + 2 * RING + RING_GAP)
    p_top = draw.snap(p_bottom + max(parray.height, pcolumn.height))
    points = {}
    parray.draw(canvas, draw.snap(x_array + (span - parray.width) / 2), p_bottom, p_top, lanes, points)
    pcolumn.draw(canvas, x_switch, p_bottom, x_ring, lanes)
    canvas.tap_ring("n", 0, p_bottom, x_ring, p_top, RING)

    # Place the capacitor above the mirrors
    y_stack = draw.snap(p_top + RING + WELL_PAST_TAP + STACK_CLEARANCE)
    y_cap = draw.snap(y_stack + TOP_WIDTH / 2 + 1.0 + MIM_ENCLOSURE)

    # Move it as far left as the vc lane still meets the lower right Cf plate
    fixed_top = canvas.extent(canvas.device_cell(capacitor.fixed[0][0]), "TopMetal1")
    xc = draw.snap(min(x_cap - CF_GAP / 2 - fixed_top.left - TOP_WIDTH,
                       max(capacitor.reach(canvas) - RING, x_cap - CF_GAP / 2 - fixed_top.right + TOP_WIDTH)))
    draw.progress(f"{NAME}: capacitor from {len(caps)} MIM plates")
    for line in capacitor.text():
        draw.progress(f"{NAME}: capacitor {line}")
    capacitor.draw(canvas, xc, y_cap)

    # Take the top plate down to the vc lane
    plate = next(plate["TopMetal1"] for plate in capacitor.plates[0]
                 if plate["TopMetal1"].left + TOP_WIDTH / 2 <= x_cap <= plate["TopMetal1"].right - TOP_WIDTH / 2)
    canvas.via(x_cap, y_stack, "Metal2", "TopMetal1")
    canvas.wire("TopMetal1", [(x_cap, y_stack), (x_cap, plate.bottom + TOP_WIDTH)], TOP_WIDTH)
    lanes[top_net].reach(y_stack)
    for lane in lanes.values():
        lane.draw(canvas)

    # Draw the trim switches beside the array, turned so that each bit faces its rows
    draw.progress(f"{NAME}: trim switches of {len(nmos_trim)} bits")
    trim = Trim(canvas, nmos_trim, pmos_trim, vss, vdd, top_net, capacitor.lanes)
    lane_right = max(lane.x for lane in capacitor.lanes.values())
    trim.place(canvas, draw.snap(lane_right + TRIM_CLEARANCE), capacitor.middle, capacitor.lanes)
    for lane in capacitor.lanes.values():
        canvas.wire("Metal3", [(lane.x, min(lane.ys)), (lane.x, max(lane.ys))])

    # Bridge the ties' vc line to the nearest top-plate strip on TopMetal2, over the ring
    x, y = trim.vc_point
    x_strip, y_strip = min(capacitor.strip_ends, key=lambda end: abs(end[1] - y))
    canvas.via(x, y, "Metal3", "TopMetal1")
    top_via(canvas, x, y)
    top_via(canvas, x_strip, y_strip)
    canvas.wire("TopMetal2", [(x_strip, y_strip), (x, y_strip), (x, y)], SPINE)

    # Feed the trim PMOS well from the mirror's well ring on Metal2
    x, y = trim.vdd_point
    y_feed = draw.snap((p_bottom + p_top) / 2)
    canvas.via(x_ring + RING / 2, y_feed, "Metal1", "Metal2", rows=2)
    canvas.via(x, y, "Metal1", "Metal2", rows=2)
    canvas.wire("Metal2", [(x_ring + RING / 2, y_feed), (x, y_feed), (x, y)], VDD_FEED)

    # Ring the block with substrate ties
    drawn = canvas.top.dbbox()
    inner = pya.DBox(drawn.left - MARGIN, -RING - MARGIN, drawn.right + MARGIN, drawn.top + MARGIN)
    canvas.tap_ring("p", *box_values(inner), RING)

    # Strap the NMOS rings to the block ring
    for x in (x_ring * 0.25, x_ring * 0.5, x_ring * 0.75):
        x = draw.snap(x)
        canvas.box("Metal1", x - 1.0, inner.bottom, x + 1.0, -RING)
    for y in trim.strap_ys:
        canvas.box("Metal1", trim.right - RING / 2, y - 1.0, inner.right, y + 1.0)

    # Tie the capacitor's ring to the block ring
    for x, y in capacitor.stacks:
        canvas.wire("Metal1", [(inner.left, y), (x, y)], VSS_STRAP)

    # Label the ports
    for net in ports:
        if net == vdd:
            canvas.label(net, "Metal1", -RING / 2, draw.snap((p_bottom + p_top) / 2))
        elif net == vss:
            canvas.label(net, "Metal1", draw.snap(inner.center().x), inner.bottom - RING / 2)
        elif net in lanes and lanes[net].ys:
            lane = lanes[net]
            canvas.label(net, "Metal2", lane.x, draw.snap((min(lane.ys) + max(lane.ys)) / 2))
        elif net in trim.labels:
            canvas.label(net, "Metal3", *trim.labels[net])
        else:
            raise ValueError(f"{NAME}: port {net} has no wire to label")

    # Move the lower left corner to the origin
    corner = canvas.top.dbbox()
    canvas.top.transform(pya.DTrans(-corner.left, -corner.bottom))
    return canvas
