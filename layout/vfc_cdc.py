# vfc_cdc layout

import math

import pya

import draw

NAME = "vfc_cdc"

PMOS_MIRROR = ["XMP0", "XMP1", "XMP2"]
NMOS_MIRROR = ["XMN0", "XMN1"]
CAPACITOR = "XC0"
ROWS = 2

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
MIM_GAP = 1.2
TOP_PLATE_INSET = 0.24
TOP_WIDTH = 1.64
TIE_PITCH = 6.0
TIE_WIDTH = 2.0
STACK_CLEARANCE = 1.5
WELL_PAST_TAP = 0.24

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


# Common-centroid grid

def centroid_grid(groups, rows):
    """Rows of devices (None for a dummy) in which a slot and its point
    reflection hold the same group, so every group shares one centroid."""
    # A group short of units keeps the slots of the largest one, filled with dummies
    largest = max(len(group) for group in groups)
    pairs = [list(group) + [None] * (largest - len(group)) for group in groups]
    count = largest * len(groups)
    sequence = []
    while any(len(group) >= 2 for group in pairs):
        for group in pairs:
            if len(group) >= 2:
                sequence.append((group.pop(0), group.pop(0)))
    singles = [group.pop() for group in pairs if group and group[-1]]

    # Grow the grid until every pair fits, and every odd unit opposite a dummy
    columns = max(1, math.ceil(count / rows))
    while True:
        slots = rows * columns
        spare = 1 if slots % 2 else 0
        if len(sequence) + max(0, len(singles) - spare) <= slots // 2:
            break
        columns += 1

    grid = [None] * slots
    for position, (first, second) in enumerate(sequence):
        grid[position] = first
        grid[slots - 1 - position] = second
    position = len(sequence)
    if spare and singles:
        grid[slots // 2] = singles.pop(0)
    for single in singles:
        grid[position] = single
        position += 1
    return [[None] + grid[row * columns:(row + 1) * columns] + [None] for row in range(rows)]


def dummy(template, supply):
    return draw.Device("dummy", [supply] * 4, template.model, dict(template.params))


class Array:
    """Two rows of mirror units facing one gate band, with their Metal3 tracks."""

    def __init__(self, canvas, groups, supply):
        self.supply = supply
        self.template = groups[0][0]
        for device in (device for group in groups for device in group):
            if device.nodes[2:] != [supply, supply]:
                raise ValueError(f"{NAME}: mirror unit {device.name} must have source and body on {supply}")
        self.grid = centroid_grid(groups, ROWS)
        cells = [canvas.device_cell(device) for group in groups for device in group]
        self.pitch = max(canvas.extent(cell, "Activ").width() for cell in cells) + UNIT_GAP
        self.heights = [max(canvas.extent(canvas.device_cell(device or self.template), "Activ").height()
                            for device in row) for row in self.grid]
        self.width = len(self.grid[0]) * self.pitch - UNIT_GAP
        self.drains = [sorted({device.nodes[0] for device in row if device}) for row in self.grid]
        gates = {device.nodes[1] for row in self.grid for device in row if device}
        if len(gates) != 1:
            raise ValueError(f"{NAME}: mirror {groups[0][0].name} has gate nets {sorted(gates)}")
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

def draw_capacitors(canvas, caps, x_right, y_bottom):
    """MIM units in a square array above y_bottom, the top plate of the lower
    right one reaching x_right. Returns that top plate and the Metal5 extent."""
    columns = math.ceil(math.sqrt(len(caps)))
    cells = [canvas.device_cell(cap) for cap in caps]
    pitch_x = max(canvas.extent(cell, "MIM").width() for cell in cells) + MIM_GAP
    pitch_y = max(canvas.extent(cell, "MIM").height() for cell in cells) + MIM_GAP
    last = min(columns, len(caps)) - 1
    x0 = draw.snap(x_right + TOP_PLATE_INSET - canvas.extent(cells[last], "MIM").width() - last * pitch_x)
    y0 = draw.snap(y_bottom + MIM_ENCLOSURE)
    plates, bottoms = {}, []
    for index, cell in enumerate(cells):
        column, row = index % columns, index // columns
        trans = canvas.place(cell, draw.snap(x0 + column * pitch_x), draw.snap(y0 + row * pitch_y))
        plates[column, row] = canvas.extent(cell, "TopMetal1").transformed(trans)
        bottoms.append(canvas.extent(cell, "Metal5").transformed(trans))

    # Merge the bottom plates
    bottom = bound(bottoms)
    canvas.box("Metal5", *box_values(bottom))

    # Bridge neighbouring top plates
    for (column, row), plate in plates.items():
        right, above = plates.get((column + 1, row)), plates.get((column, row + 1))
        if right:
            middle = draw.snap(plate.center().y)
            canvas.box("TopMetal1", plate.right - 2 * TOP_WIDTH, middle - TOP_WIDTH,
                       right.left + 2 * TOP_WIDTH, middle + TOP_WIDTH)
        if above:
            middle = draw.snap(plate.center().x)
            canvas.box("TopMetal1", middle - TOP_WIDTH, plate.top - 2 * TOP_WIDTH,
                       middle + TOP_WIDTH, above.bottom + 2 * TOP_WIDTH)
    return plates[last, 0], bottom


def draw_block():
    ports, devices = draw.read_subckt(draw.NETLIST / f"{NAME}.spice", NAME)
    canvas = draw.Canvas(NAME)
    draw.progress(f"{NAME}: {len(devices)} devices")

    # Sort the devices
    pmos_groups = [group for group in (draw.group(devices, prefix) for prefix in PMOS_MIRROR) if group]
    nmos_groups = [group for group in (draw.group(devices, prefix) for prefix in NMOS_MIRROR) if group]
    caps = draw.group(devices, CAPACITOR)
    placed = {device.name for group in pmos_groups + nmos_groups for device in group}
    placed |= {cap.name for cap in caps}
    rest = [device for device in devices if device.name not in placed]
    pswitches = [device for device in rest if device.model == "sg13_hv_pmos"]
    nswitches = [device for device in rest if device.model == "sg13_hv_nmos"]
    stray = [device.name for device in rest if device not in pswitches + nswitches]
    if stray:
        raise ValueError(f"{NAME}: no place for {', '.join(stray)}")
    vdd, vss = pmos_groups[0][0].nodes[3], nmos_groups[0][0].nodes[3]
    top_net, bottom_net = caps[0].nodes
    if any(cap.nodes != caps[0].nodes for cap in caps) or bottom_net != vss:
        raise ValueError(f"{NAME}: the capacitor units must lie between {top_net} and {vss}")

    parray, narray = Array(canvas, pmos_groups, vdd), Array(canvas, nmos_groups, vss)
    pcolumn, ncolumn = Column(canvas, pswitches, vdd, top_net), Column(canvas, nswitches, vss, top_net)
    for array in (parray, narray):
        draw.progress(f"{NAME}: {array.template.name[:4]} rows " + " / ".join(
            " ".join(device.name[3:] if device else "-" for device in row) for row in array.grid))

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

    # Draw the capacitor and take its top plate down to the lane
    draw.progress(f"{NAME}: C0 from {len(caps)} MIM units")
    y_stack = draw.snap(p_top + RING + WELL_PAST_TAP + STACK_CLEARANCE)
    plate, bottom_plate = draw_capacitors(canvas, caps, x_cap + TOP_WIDTH / 2 + 1.0,
                                          draw.snap(y_stack + TOP_WIDTH / 2 + 1.0))
    canvas.via(x_cap, y_stack, "Metal2", "TopMetal1")
    canvas.wire("TopMetal1", [(x_cap, y_stack), (x_cap, plate.bottom + TOP_WIDTH)], TOP_WIDTH)
    lanes[top_net].reach(y_stack)
    for lane in lanes.values():
        lane.draw(canvas)

    # Ring the block with substrate ties
    drawn = canvas.top.dbbox()
    inner = pya.DBox(drawn.left - MARGIN, -RING - MARGIN, drawn.right + MARGIN, drawn.top + MARGIN)
    canvas.tap_ring("p", *box_values(inner), RING)

    # Strap the NMOS ring to the block ring
    for x in (x_ring * 0.25, x_ring * 0.5, x_ring * 0.75):
        x = draw.snap(x)
        canvas.box("Metal1", x - 1.0, inner.bottom, x + 1.0, -RING)

    # Tie the bottom plate to the block ring
    # Straps stay narrow, because Metal5 wider than 30 um needs slits (Slt.c.M5).
    x_tie = draw.snap(inner.left - RING / 2)
    y = bottom_plate.bottom + TIE_PITCH / 2
    while y < bottom_plate.top - TIE_WIDTH:
        y = draw.snap(y)
        canvas.box("Metal5", x_tie - RING / 2, y - TIE_WIDTH / 2, bottom_plate.left, y + TIE_WIDTH / 2)
        canvas.via(x_tie, y, "Metal1", "Metal5", rows=2)
        y += TIE_PITCH

    # Label the ports
    for net in ports:
        if net == vdd:
            canvas.label(net, "Metal1", -RING / 2, draw.snap((p_bottom + p_top) / 2))
        elif net == vss:
            canvas.label(net, "Metal1", draw.snap(inner.center().x), inner.bottom - RING / 2)
        elif net in lanes and lanes[net].ys:
            lane = lanes[net]
            canvas.label(net, "Metal2", lane.x, draw.snap((min(lane.ys) + max(lane.ys)) / 2))
        else:
            raise ValueError(f"{NAME}: port {net} has no wire to label")

    # Move the lower left corner to the origin
    corner = canvas.top.dbbox()
    canvas.top.transform(pya.DTrans(-corner.left, -corner.bottom))
    return canvas
