# vfc_trim layout

import draw
import floorplan
from draw import (FIRST_ABOVE, FIRST_BELOW, IMPLANT_OVER_POLY, OXIDE_OVER_POLY,
                  POLY_DROP, TRACK_EDGE, snap)

NAME = "vfc_trim"

RING = 1.0
MARGIN = 1.2
GAP = 0.5
PITCH = 0.8
SLICE_GAP = 1.2
LINE_PITCH = 0.8
LINE_EDGE = 0.4
RAIL = 1.2
RING_GAP = 2.0
BUS_PITCH = 1.0
PIN_WIDTH = 0.6
PIN_DEPTH = 1.0
ROW_SPACE = 1.0

# A ring's well reaches 0.24 um past it, and the vdd_core and vdd wells must stay 1.8 um apart (NW.b1)
WELL_OVER_RING = 0.24
WELL_GAP = 2.6

# Tracks as wide as the via pads, to leave no notch between two close pads
TRACK_WIDTH = 0.4

# Fill blocking. Magic reads the no-fill datatype (23) of Metal1 to Metal4 as obstructions that
# hide the wires' capacitance (318 fF of wiring extracted as 42 fF), so those metals are blocked
# with NoMetFiller, which the metal and top-metal fillers both honour. Metal5 and the top metals
# carry no wiring here and get datatype 23 as well.
NO_FILL = 23
METALS_NO_FILL = (67, 126, 134)
NO_METAL_FILLER = (160, 0)

# Activ and GatPoly no-fill keeps 1.1 um clear of Activ, GatPoly and contacts, where neither
# filler can place a tile. Over them Magic would erase the devices and their substrate capacitance.
FRONT_CLEAR = 1.1

# Detector load, two rows of two, lower row first, each row west to east
LOAD_ROWS = (("XMDP3", "XMDP4"), ("XMDP2", "XMDP1"))


class Part:
    """One transistor PCell, with the nets of its strips (source first) and its gate."""

    def __init__(self, canvas, device, strip_nets=None):
        self.cell = canvas.device_cell(device)
        self.activ = canvas.extent(self.cell, "Activ")
        strips = len(canvas.shapes_of(self.cell, "Metal1", draw.pya.DCplxTrans()))
        drain, gate, source = device.nodes[:3]
        self.strip_nets = strip_nets or [source if index % 2 == 0 else drain for index in range(strips)]
        self.gate = gate


class Slice:
    """The devices of one bit in one region, side by side."""

    def __init__(self, parts, rail):
        self.parts, self.rail = parts, rail
        self.above = list(dict.fromkeys(net for part in parts for net in part.strip_nets if net != rail))
        self.below = list(dict.fromkeys(part.gate for part in parts))
        self.width = sum(part.activ.width() for part in parts) + GAP * (len(parts) - 1)
        self.height = max(part.activ.height() for part in parts)


class Region:
    """One tap ring holding a row of slices, one a bit, above a floor kept free for other rows."""

    def __init__(self, canvas, kind, rail, slices, floor=0.0):
        self.canvas, self.kind, self.rail, self.slices, self.floor = canvas, kind, rail, slices, floor
        self.height = max(piece.height for piece in slices)
        self.depth = FIRST_BELOW + (max(len(piece.below) for piece in slices) - 1) * PITCH + TRACK_EDGE
        self.rise = FIRST_ABOVE + (max(len(piece.above) for piece in slices) - 1) * PITCH + TRACK_EDGE
        self.inner_height = floor + self.depth + self.height + self.rise + 2 * MARGIN
        self.outer_height = self.inner_height + 2 * RING

    def draw(self, origins, x_left, x_right, y):
        """Ring from x_left to x_right with its outer bottom at y; return {(bit, net): [(y, x)]}."""
        canvas = self.canvas
        x1, y1 = x_left + RING, y + RING
        x2, y2 = x_right - RING, y1 + self.inner_height
        canvas.tap_ring(self.kind, x1, y1, x2, y2, RING)
        self.box = (x1, y1, x2, y2)
        base = snap(y1 + MARGIN + self.floor + self.depth)
        top = base + self.height

        points = {}
        oxide, implant = draw.pya.DBox(), draw.pya.DBox()
        for bit, piece in enumerate(self.slices):
            above = {net: snap(top + FIRST_ABOVE + index * PITCH) for index, net in enumerate(piece.above)}
            below = {net: snap(base - FIRST_BELOW - index * PITCH) for index, net in enumerate(piece.below)}
            cursor = origins[bit]
            for part in piece.parts:
                trans = canvas.place(part.cell, snap(cursor - part.activ.left), snap(base - part.activ.bottom))
                cursor += part.activ.width() + GAP
                activ = part.activ.transformed(trans)
                oxide += canvas.extent(part.cell, "ThickGateOx").transformed(trans)
                implant += canvas.extent(part.cell, "pSD").transformed(trans)

                # Run the strips up to their tracks, or the rail's to the ring
                strips = canvas.shapes_of(part.cell, "Metal1", trans)
                for strip, net in zip(strips, part.strip_nets):
                    centre = snap(strip.center().x)
                    if net == self.rail:
                        canvas.box("Metal1", strip.left, strip.top, strip.right, y2)
                        continue
                    canvas.box("Metal1", strip.left, strip.top, strip.right, above[net])
                    canvas.via(centre, above[net], "Metal1", "Metal2")
                    points.setdefault((bit, net), []).append((above[net], centre))

                # Bring each gate out below the channel to its track
                for gate in canvas.shapes_of(part.cell, "GatPoly", trans):
                    centre = draw.gate_to_track(canvas, gate, activ.bottom, below[part.gate])
                    points.setdefault((bit, part.gate), []).append((below[part.gate], centre))

        # Cover the row with thick oxide, and a PMOS row with p+ implant
        low = base - POLY_DROP
        canvas.box("ThickGateOx", oxide.left, min(oxide.bottom, low - OXIDE_OVER_POLY), oxide.right, oxide.top)
        if self.kind == "n":
            canvas.box("pSD", implant.left, min(implant.bottom, low - IMPLANT_OVER_POLY), implant.right, implant.top)
        return points


def load_floor(row_height):
    """Height that the two load rows and their three tracks take below the bits' PMOS row."""
    return (TRACK_EDGE + FIRST_BELOW + row_height + ROW_SPACE + FIRST_BELOW + row_height
            + FIRST_ABOVE + PITCH - TRACK_EDGE)


def load_rows(canvas, devices, vdd, vss, hold):
    """The load devices as LOAD_ROWS places them, with each strip on its net."""
    rows, ends = [], []
    for names in LOAD_ROWS:
        west, east = (devices[name] for name in names)
        west_nets, east_nets = {west.nodes[0], west.nodes[2]}, {east.nodes[0], east.nodes[2]}
        shared = west_nets & east_nets
        if len(shared) != 1 or west.nodes[1] != vss or east.nodes[1] != vss:
            raise ValueError(f"{NAME}: {west.name} and {east.name} are no series pair with gates at {vss}")
        middle = shared.pop()
        outer_west, outer_east = (west_nets - {middle}).pop(), (east_nets - {middle}).pop()
        rows.append([Part(canvas, west, [outer_west, middle]), Part(canvas, east, [middle, outer_east])])
        ends.append((outer_west, outer_east))
    (lower_west, lower_east), (upper_west, upper_east) = ends
    if lower_west != upper_west or lower_east != vdd or upper_east != hold:
        raise ValueError(f"{NAME}: the load rows do not run from {vdd} to {hold}")
    return rows


def draw_load(canvas, rows, x_start, y_floor, x_ring):
    """Draw the load rows from y_floor up; return their gate tracks and the hold strip's point."""
    height = max(part.activ.height() for parts in rows for part in parts)
    track = snap(y_floor + TRACK_EDGE)
    first = snap(track + FIRST_BELOW)
    tracks, ends = [], []
    oxide, implant = draw.pya.DBox(), draw.pya.DBox()
    for parts in rows:
        y_row = snap(track + FIRST_BELOW)
        cursor = x_start
        strips, centres = [], []
        for part in parts:
            trans = canvas.place(part.cell, snap(cursor - part.activ.left), snap(y_row - part.activ.bottom))
            cursor += part.activ.width() + GAP
            oxide += canvas.extent(part.cell, "ThickGateOx").transformed(trans)
            implant += canvas.extent(part.cell, "pSD").transformed(trans)
            strips.append(canvas.shapes_of(part.cell, "Metal1", trans))
            for gate in canvas.shapes_of(part.cell, "GatPoly", trans):
                centres.append(draw.gate_to_track(canvas, gate, y_row, track))
        tracks.append((track, centres))

        # Join the two devices of the row
        west, east = strips[0][-1], strips[-1][0]
        canvas.box("Metal1", west.left, west.bottom, east.right, west.top)
        ends.append((strips[0][0], strips[-1][-1]))
        track = snap(y_row + height + ROW_SPACE)

    # Join the rows at their west ends, and tie the lower row's east end to the ring
    (lower_west, lower_east), (upper_west, upper_east) = ends
    if abs(lower_west.left - upper_west.left) > 1e-6:
        raise ValueError(f"{NAME}: the load rows do not start at one x")
    canvas.box("Metal1", lower_west.left, lower_west.bottom, lower_west.right, upper_west.top)
    canvas.box("Metal1", lower_east.left, lower_east.bottom, x_ring, lower_east.top)

    # Take the upper row's east end up to the hold track
    y_hold = snap(y_row + height + FIRST_ABOVE)
    centre = snap(upper_east.center().x)
    canvas.box("Metal1", upper_east.left, upper_east.top, upper_east.right, y_hold)
    canvas.via(centre, y_hold, "Metal1", "Metal2")

    # Cover both rows and their gate pads with thick oxide and p+ implant
    low = first - POLY_DROP
    canvas.box("ThickGateOx", oxide.left, min(oxide.bottom, low - OXIDE_OVER_POLY), oxide.right, oxide.top)
    canvas.box("pSD", implant.left, min(implant.bottom, low - IMPLANT_OVER_POLY), implant.right, implant.top)
    return tracks, (y_hold, centre)


def join(canvas, x, found):
    """Run each track of found to the line at x and drop a via there; return the tracks' y."""
    ys = sorted({y for y, _ in found})
    for y in ys:
        xs = [px for py, px in found if py == y] + [x]
        canvas.wire("Metal2", [(min(xs), y), (max(xs), y)], TRACK_WIDTH)
        canvas.via(x, y, "Metal2", "Metal3")
    return ys


def pin(canvas, net, layer, box):
    """Port shape on metal, with its pin box and its label in the top cell."""
    number = draw.LAYERS[layer][0]
    canvas.box(layer, *box)
    shape = draw.pya.DBox(*box)
    canvas.top.shapes(canvas.layout.layer(number, 2)).insert(shape)
    text = draw.pya.DText(net, draw.pya.DTrans(shape.center().x, shape.center().y))
    canvas.top.shapes(canvas.layout.layer(number, 25)).insert(text)


def bit_of(device, bits):
    """The bit of a device, from the last character of its name (XMN13 is bit 3)."""
    last = device.name[-1]
    if not last.isdigit() or int(last) >= bits:
        raise ValueError(f"{NAME}: {device.name} names no bit")
    return int(last)


def draw_block():
    ports, devices = draw.read_subckt(draw.NETLIST / f"{NAME}.spice", NAME)
    width, height = floorplan.outline(NAME)
    edges = floorplan.EDGES[NAME]
    canvas = draw.Canvas(NAME)
    vdd, vss, core = ports[:3]
    bits = (len(ports) - 3) // 2
    inputs, outputs = ports[3:3 + bits], ports[3 + bits:]
    draw.progress(f"{NAME}: {len(devices)} devices, {bits} level shifters and the detector, "
                  f"outline {width:g} x {height:g} um")

    # Sort the devices by region and bit, the detector apart
    regions = {key: [[] for _ in range(bits)] for key in ("nmos", "core", "pmos")}
    sensor, load = [], {}
    for device in devices:
        body = device.nodes[3]
        if device.model == "sg13_hv_nmos" and body == vss:
            key = "nmos"
        elif device.model == "sg13_hv_pmos" and body == vdd:
            key = "pmos"
        elif device.model == "sg13_hv_pmos" and body == core:
            key = "core"
        else:
            raise ValueError(f"{NAME}: no place for {device.name} ({device.model}, body {body})")
        if device.name.upper().startswith("XMD") and key == "pmos":
            load[device.name.upper()] = device
            continue
        if device.nodes[2] != body:
            raise ValueError(f"{NAME}: {device.name} has its source off its body net {body}")
        if device.name.upper().startswith("XMD") and key == "nmos":
            sensor.append(Part(canvas, device))
            continue
        regions[key][bit_of(device, bits)].append(Part(canvas, device))
    # Draw a netlist without the detector too, as a fault build needs, with a note
    presets = {device.nodes[1] for device in devices if device.name.upper().startswith("XMS")}
    if len(presets) != 1:
        raise ValueError(f"{NAME}: the presets' gates are not on one net ({sorted(presets)})")
    hold = presets.pop()
    if sensor or load:
        if len(sensor) != 1 or sensor[0].gate != core or sorted(load) != sorted(sum(LOAD_ROWS, ())):
            raise ValueError(f"{NAME}: the detector is not one NMOS on {core} and the load {LOAD_ROWS}")
        if sensor[0].strip_nets[1] != hold:
            raise ValueError(f"{NAME}: the detector drives {sensor[0].strip_nets[1]}, not the presets' {hold}")
        load_parts = load_rows(canvas, load, vdd, vss, hold)
    else:
        print(f"layout: note: {NAME} has no vdd_core detector, so {hold} joins the presets' gates alone",
              flush=True)
        load_parts = []
    rails = {"nmos": vss, "core": core, "pmos": vdd}
    slices = {key: [Slice(parts, rails[key]) for parts in groups] for key, groups in regions.items()}
    detector = [Slice(sensor, vss)] if sensor else []

    # Give each bit a Metal3 line a net: its input first, its output last
    nets = []
    for bit in range(bits):
        found = list(dict.fromkeys(net for key in slices for net in slices[key][bit].above + slices[key][bit].below))
        if inputs[bit] not in found or outputs[bit] not in found:
            raise ValueError(f"{NAME}: bit {bit} does not take {inputs[bit]} to {outputs[bit]}")
        inner = [net for net in found if net not in (inputs[bit], outputs[bit], hold)]
        nets.append([inputs[bit]] + inner + [outputs[bit]])

    # Place the bits at one pitch from the west, the detector's column east of them
    slice_width = max(max(piece.width for key in slices for piece in slices[key]),
                      max(len(names) for names in nets) * LINE_PITCH)
    pitch = slice_width + SLICE_GAP
    column = max([piece.width for piece in detector] + [3 * LINE_PITCH])
    ring_width = bits * pitch + column + 2 * (RING + MARGIN)
    x_left = snap((width - ring_width) / 2)
    x_right = snap(x_left + ring_width)
    if x_left < WELL_OVER_RING:
        raise ValueError(f"{NAME}: the rings and their wells need {ring_width + 2 * WELL_OVER_RING:.2f} um, "
                         f"the outline is {width:g} um wide")
    x0 = x_left + RING + MARGIN
    origins = [snap(x0 + bit * pitch) for bit in range(bits + 1)]
    x_hold, x_core, x_vss = (snap(origins[bits] + LINE_EDGE + index * LINE_PITCH) for index in range(3))
    if load_parts:
        load_end = x0 + sum(part.activ.width() for part in load_parts[0]) + GAP
        if load_end > origins[bits]:
            raise ValueError(f"{NAME}: the load rows reach past the detector's column")
        row_height = max(part.activ.height() for parts in load_parts for part in parts)
    else:
        row_height = 0.0

    # Stack the regions: NMOS on the vss rail, vdd PMOS under the vdd rail, vdd_core PMOS between
    nmos = Region(canvas, "p", vss, slices["nmos"] + detector)
    middle = Region(canvas, "n", core, slices["core"])
    pmos = Region(canvas, "n", vdd, slices["pmos"], floor=load_floor(row_height))
    y_nmos = RAIL
    y_pmos = snap(height - RAIL - pmos.outer_height)
    spare = y_pmos - y_nmos - nmos.outer_height - middle.outer_height - RING_GAP - WELL_GAP
    if spare < 0:
        raise ValueError(f"{NAME}: the regions need {-spare:.2f} um more than the outline's {height:g} um")
    y_core = snap(y_nmos + nmos.outer_height + RING_GAP)
    points = {}
    for region, y in ((nmos, y_nmos), (middle, y_core), (pmos, y_pmos)):
        for place, found in region.draw(origins, x_left, x_right, y).items():
            points.setdefault(place, []).extend(found)
    if load_parts:
        load_tracks, load_hold = draw_load(canvas, load_parts, x0, pmos.box[1] + MARGIN, pmos.box[2])

    # Rails along the north and south edges, touching the vdd and NMOS rings
    pin(canvas, vss, "Metal1", (0, 0, width, RAIL))
    pin(canvas, vdd, "Metal1", (0, height - RAIL, width, height))

    # Output bus on Metal4 between the vdd_core and vdd wells, in the east edge's order
    east = edges["east"]
    centre = (y_core + middle.outer_height + y_pmos) / 2
    bus = {net: snap(centre + (index - (len(east) - 1) / 2) * BUS_PITCH) for index, net in enumerate(east)}

    # Run each bit's tracks to its lines, and each line on to its pins
    half = PIN_WIDTH / 2
    pins = []
    for bit in range(bits):
        for index, net in enumerate(nets[bit]):
            x = snap(origins[bit] + LINE_EDGE + index * LINE_PITCH)
            ys = join(canvas, x, points.get((bit, net), []))
            if "south" in edges and net in edges["south"]:
                ys.append(PIN_DEPTH)
                pins.append(("south", x, net, "Metal3", (x - half, 0, x + half, PIN_DEPTH)))
            if "north" in edges and net in edges["north"]:
                ys.append(height - PIN_DEPTH)
                pins.append(("north", x, net, "Metal3", (x - half, height - PIN_DEPTH, x + half, height)))
            if net in bus:
                y = bus[net]
                ys.append(y)
                canvas.via(x, y, "Metal3", "Metal4")
                canvas.wire("Metal4", [(x, y), (width - PIN_DEPTH, y)])
                pins.append(("east", y, net, "Metal4", (width - PIN_DEPTH, y - half, width, y + half)))
            if len(ys) < 2:
                raise ValueError(f"{NAME}: net {net} of bit {bit} joins nothing")
            canvas.wire("Metal3", [(x, min(ys)), (x, max(ys))])

    # Detector: hold from the presets' gate track and the sensor to the load
    presets = [point for bit in range(bits) for point in points.get((bit, hold), [])]
    if len({y for y, _ in presets}) != 1:
        raise ValueError(f"{NAME}: the presets' gates are not on one track")
    if load_parts:
        ys = join(canvas, x_hold, presets + points[(bits, hold)] + [load_hold])
        canvas.wire("Metal3", [(x_hold, min(ys)), (x_hold, max(ys))])
    else:
        join(canvas, x_hold, presets)

    # Detector: the sensor's gate and the west pin on the vdd_core ring
    y_ring = snap(middle.box[1] - RING / 2)
    if load_parts:
        ys = join(canvas, x_core, points[(bits, core)]) + [y_ring]
        canvas.via(x_core, y_ring, "Metal1", "Metal3")
        canvas.wire("Metal3", [(x_core, min(ys)), (x_core, max(ys))])
    x_pin = snap(x_left + RING / 2)
    canvas.via(x_pin, y_ring, "Metal1", "Metal3")
    canvas.wire("Metal3", [(x_pin, PIN_DEPTH), (x_pin, y_ring)])
    pins.append(("south", x_pin, core, "Metal3", (x_pin - half, 0, x_pin + half, PIN_DEPTH)))

    # Detector: the load's gates down to the NMOS ring
    if load_parts:
        y_ring = snap(nmos.box[3] + RING / 2)
        ys = join(canvas, x_vss, [(y, x) for y, centres in load_tracks for x in centres]) + [y_ring]
        canvas.via(x_vss, y_ring, "Metal1", "Metal3")
        canvas.wire("Metal3", [(x_vss, min(ys)), (x_vss, max(ys))])

    # Label the pins, checking their order along each edge
    for edge, names in edges.items():
        found = [net for side, _, net, _, _ in sorted(pins, key=lambda item: item[1]) if side == edge]
        if found != names:
            raise ValueError(f"{NAME}: the {edge} pins run {found}, the floorplan gives {names}")
    for _, _, net, layer, box in pins:
        pin(canvas, net, layer, box)

    # Keep fill out of the cell
    dbu = canvas.layout.dbu
    outline = draw.pya.Region(draw.pya.DBox(0, 0, width, height).to_itype(dbu))
    near = draw.pya.Region()
    for name in ("Activ", "GatPoly", "Cont"):
        near += draw.pya.Region(canvas.top.begin_shapes_rec(canvas.layer(name)))
    front = outline - near.sized(round(FRONT_CLEAR / dbu))
    for number, shapes in [(1, front), (5, front)] + [(number, outline) for number in METALS_NO_FILL]:
        canvas.top.shapes(canvas.layout.layer(number, NO_FILL)).insert(shapes)
    canvas.top.shapes(canvas.layout.layer(*NO_METAL_FILLER)).insert(outline)

    box = canvas.top.dbbox()
    if max(abs(box.left), abs(box.bottom), abs(box.right - width), abs(box.top - height)) > 1e-6:
        raise ValueError(f"{NAME}: the drawing spans {box}, not the outline {width:g} x {height:g} um")
    return canvas
