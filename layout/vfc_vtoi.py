# vfc_vtoi layout

from collections import Counter

import draw
from draw import (FIRST_ABOVE, FIRST_BELOW, IMPLANT_OVER_POLY, OXIDE_OVER_POLY,
                  POLY_DROP, TRACK_EDGE)

RING = 1.0
MARGIN = 1.2
GAP = 0.6
PITCH = 0.8
CHANNEL_PITCH = 0.8
SEGMENT_SPACE = 1.0


def size(value):
    return f"{value:g}u"


class Part:
    """One transistor PCell of a row, with the nets of its strips (source first) and gates."""

    def __init__(self, canvas, cell, source, drain, gate):
        self.cell = cell
        self.activ = canvas.extent(cell, "Activ")
        strips = len(canvas.shapes_of(cell, "Metal1", draw.pya.DCplxTrans()))
        self.strip_nets = [source if index % 2 == 0 else drain for index in range(strips)]
        self.gate = gate


def fingers(device):
    return int(device.params.get("ng", "1"))


def finger(device):
    return device.um("w") / fingers(device), device.um("l")


def unit_part(canvas, device):
    """One finger of a device as a PCell of its own."""
    cell = canvas.device_cell(device, w=size(finger(device)[0]), ng="1")
    drain, gate, source = device.nodes[:3]
    return Part(canvas, cell, source, drain, gate)


def whole_part(canvas, device):
    drain, gate, source = device.nodes[:3]
    return Part(canvas, canvas.device_cell(device), source, drain, gate)


def dummy_part(canvas, device, rail):
    cell = canvas.device_cell(device, w=size(finger(device)[0]), ng="1")
    return Part(canvas, cell, rail, rail, rail)


# Matched rows, read left to right: D a dummy, A and B the two devices
PAIR_ROW = "D B A A B B A A B B A A B B A A B B A A B D"
PAIR = {"A": "XAMP.XMP1", "B": "XAMP.XMP2"}
LOAD_ROW = "D B A A B D"
LOAD = {"A": "XAMP.XMN1", "B": "XAMP.XMN2"}


def matched_row(canvas, pattern, devices, rail):
    """Parts of a row of single-finger units laid out as pattern.

    A netlist whose finger counts differ from the pattern gets a plain row with a
    dummy at each end, and a note."""
    letters = pattern.split()
    counts = {letter: letters.count(letter) for letter in devices}
    if any(counts[letter] != fingers(device) for letter, device in devices.items()):
        names = "/".join(device.name for device in devices.values())
        draw.progress(f"note: {names} row is not common-centroid, its finger counts "
                      f"{', '.join(str(fingers(device)) for device in devices.values())} "
                      f"do not fit '{pattern}'")
        letters = ["D"] + [letter for letter, device in devices.items()
                           for _ in range(fingers(device))] + ["D"]
    units = {letter: unit_part(canvas, device) for letter, device in devices.items()}
    dummy = dummy_part(canvas, next(iter(devices.values())), rail)
    draw.progress(f"{'/'.join(device.name for device in devices.values())} row: {' '.join(letters)}")
    return [dummy if letter == "D" else units[letter] for letter in letters]


# Rows of transistors with their Metal2 tracks

class Row:
    def __init__(self, canvas, parts):
        self.canvas, self.parts = canvas, parts
        self.above = list(dict.fromkeys(net for part in parts for net in part.strip_nets))
        self.below = list(dict.fromkeys(part.gate for part in parts))
        self.width = sum(part.activ.width() for part in parts) + GAP * (len(parts) - 1)
        self.height = max(part.activ.height() for part in parts)
        self.depth = FIRST_BELOW + (len(self.below) - 1) * PITCH + TRACK_EDGE
        self.rise = FIRST_ABOVE + (len(self.above) - 1) * PITCH + TRACK_EDGE
        self.span = self.depth + self.height + self.rise

    def draw(self, x, y):
        """Place the row with its lower track edge at y; return the tracks as {net: [(y, x_min, x_max)]}."""
        canvas = self.canvas
        base = y + self.depth
        top = base + self.height
        above = {net: top + FIRST_ABOVE + index * PITCH for index, net in enumerate(self.above)}
        below = {net: base - FIRST_BELOW - index * PITCH for index, net in enumerate(self.below)}
        ends = {}

        def reach(net, ty, tx):
            low, high = ends.get((net, ty), (tx, tx))
            ends[(net, ty)] = (min(low, tx), max(high, tx))

        cursor = x
        self.boxes = []
        for part in self.parts:
            px, py = draw.snap(cursor - part.activ.left), draw.snap(base - part.activ.bottom)
            trans = canvas.place(part.cell, px, py)
            cursor += part.activ.width() + GAP
            activ = part.activ.transformed(trans)
            self.boxes.append((part, trans))

            # strips up to their tracks
            strips = canvas.shapes_of(part.cell, "Metal1", trans)
            for strip, net in zip(strips, part.strip_nets):
                centre = draw.snap(strip.center().x)
                canvas.box("Metal1", strip.left, strip.top, strip.right, above[net])
                canvas.via(centre, above[net], "Metal1", "Metal2")
                reach(net, above[net], centre)

            # gates down to their track
            for gate in canvas.shapes_of(part.cell, "GatPoly", trans):
                centre = draw.gate_to_track(canvas, gate, activ.bottom, below[part.gate])
                reach(part.gate, below[part.gate], centre)

        tracks = {}
        for (net, ty), (low, high) in ends.items():
            tracks.setdefault(net, []).append((ty, low, high))
        self.base = base
        return tracks

    def cover(self, pmos):
        """One thick-oxide box over the row, and one pSD box over a PMOS row."""
        canvas = self.canvas
        oxide = draw.pya.DBox()
        implant = draw.pya.DBox()
        for part, trans in self.boxes:
            oxide += canvas.extent(part.cell, "ThickGateOx").transformed(trans)
            implant += canvas.extent(part.cell, "pSD").transformed(trans)
        low = self.base - POLY_DROP
        canvas.box("ThickGateOx", oxide.left, min(oxide.bottom, low - OXIDE_OVER_POLY), oxide.right, oxide.top)
        if pmos:
            canvas.box("pSD", implant.left, min(implant.bottom, low - IMPLANT_OVER_POLY),
                       implant.right, implant.top)


def tap_rung(canvas, kind, x1, x2, y):
    """A tap bar of ring width across a ring, joining its two sides."""
    canvas.box("Activ", x1, y, x2, y + RING)
    canvas.box("Metal1", x1, y, x2, y + RING)
    canvas.contacts(x1 + 0.3, y + 0.07, x2 - 0.3, y + RING - 0.07)
    if kind == "p":
        canvas.box("pSD", x1, y - 0.03, x2, y + RING + 0.03)


class Region:
    """Rows inside one tap ring, with a tap rung between neighbouring rows."""

    def __init__(self, canvas, kind, rail, rows):
        self.canvas, self.kind, self.rail, self.rows = canvas, kind, rail, rows
        self.inner_width = max(row.width for row in rows) + 2 * MARGIN
        self.inner_height = sum(row.span for row in rows) + 2 * MARGIN \
            + (len(rows) - 1) * (RING + 2 * MARGIN)
        self.outer_width = self.inner_width + 2 * RING
        self.outer_height = self.inner_height + 2 * RING

    def draw(self, x, y):
        """Ring with its outer corner at (x, y); return the tracks of all rows."""
        canvas = self.canvas
        x1, y1 = x + RING, y + RING
        x2, y2 = x1 + self.inner_width, y1 + self.inner_height
        canvas.tap_ring(self.kind, x1, y1, x2, y2, RING)
        self.box = (x1, y1, x2, y2)
        self.side = x2 + RING / 2

        tracks = []
        cursor = y1 + MARGIN
        for index, row in enumerate(self.rows):
            if index:
                tap_rung(canvas, self.kind, x1, x2, cursor)
                cursor += RING + MARGIN
            tracks.append(row.draw(x1 + MARGIN, cursor))
            row.cover(self.kind == "n")
            cursor += row.span + MARGIN
        return tracks


# Resistor chain

def chain_sides(chain):
    """Nets at the (bottom, top) ends of each segment, so that neighbours meet on one side."""
    sides = []
    for index, segment in enumerate(chain):
        ends = segment.nodes[:2]
        if index == 0:
            following = set(chain[1].nodes[:2]) if len(chain) > 1 else set()
            top = ends[1] if ends[1] in following else ends[0]
            sides.append((ends[1] if top == ends[0] else ends[0], top))
            continue
        bottom, top = sides[-1]
        shared = [net for net in ends if net in (bottom, top)]
        if len(shared) != 1:
            raise ValueError(f"vfc_vtoi: {segment.name} does not follow {chain[index - 1].name} in R0")
        other = ends[1] if ends[0] == shared[0] else ends[0]
        sides.append((other, shared[0]) if shared[0] == top else (shared[0], other))
    return sides


# Block

PROBES = ("sense", "gate")


def draw_block():
    ports, devices = draw.read_subckt(draw.NETLIST / "vfc_vtoi.spice", "vfc_vtoi")
    canvas = draw.Canvas("vfc_vtoi")
    named = {device.name.upper(): device for device in devices}
    vdd, vss = ports[0], ports[1]

    def take(name):
        return named.pop(name.upper())

    # input pair and mirror load as common-centroid rows, the other transistors beside them
    pair = matched_row(canvas, PAIR_ROW, {letter: take(name) for letter, name in PAIR.items()}, vdd)
    load = matched_row(canvas, LOAD_ROW, {letter: take(name) for letter, name in LOAD.items()}, vss)
    pair += [whole_part(canvas, take(name)) for name in ("XAMP.XMP0", "XAMP.XMP3", "XAMP.XMP4")]
    load += [whole_part(canvas, take(name)) for name in ("XAMP.XMN3", "XMF")]
    pmos = [Row(canvas, pair)]
    nmos = [Row(canvas, load)]
    nregion = Region(canvas, "p", vss, nmos)
    pregion = Region(canvas, "n", vdd, pmos)

    # resistors and Miller capacitor
    nulling = take("XAMP.XRZ")
    miller = take("XAMP.XCC")
    segments = [take(name) for name in list(named) if name.startswith("XR")]
    if named:
        raise ValueError(f"vfc_vtoi: no place for {', '.join(named)}")
    dummies = [segment for segment in segments if len(set(segment.nodes)) == 1]
    chain = [segment for segment in segments if segment not in dummies]
    half = len(dummies) // 2
    r0_row = dummies[:half] + chain + dummies[half:]
    r0_sides = [(vss, vss)] * half + chain_sides(chain) + [(vss, vss)] * (len(dummies) - half)
    r0_ends = [net for net, count in Counter(net for pair in r0_sides for net in pair).items()
               if count == 1]

    top_net, bottom_net = miller.nodes[0], miller.nodes[1]
    if top_net not in nulling.nodes[:2]:
        raise ValueError("vfc_vtoi: Rz does not meet the Miller capacitor's top plate")
    nulling_net = nulling.nodes[1] if nulling.nodes[0] == top_net else nulling.nodes[0]

    nulling_cell = canvas.device_cell(nulling)
    miller_cell = canvas.device_cell(miller)
    segment_cells = [canvas.device_cell(segment) for segment in r0_row]
    miller_box = miller_cell.dbbox()
    segment_boxes = [cell.dbbox() for cell in segment_cells]

    # Rz along x under the capacitor, its top-plate end under the plate's left edge
    upright = draw.pya.DCplxTrans(1.0, 0, False, MARGIN - miller_box.left, 0)
    plate_x = draw.snap(canvas.shapes_of(miller_cell, "TopMetal1", upright)[0].left
                        + draw.WIRE["TopMetal1"] / 2)
    rotated = draw.pya.DCplxTrans(1.0, 90, False, 0, 0)
    nulling_box = nulling_cell.dbbox().transformed(rotated)
    nulling_x = draw.snap(plate_x - canvas.shapes_of(nulling_cell, "Metal1", rotated)[0].center().x)

    # Floor plan from the inner corner of the outer ring
    column_width = max(nregion.outer_width, pregion.outer_width,
                       nulling_x + nulling_box.right + MARGIN, miller_box.width() + 2 * MARGIN)
    ny = MARGIN
    py = ny + nregion.outer_height + 2 * MARGIN
    zy = py + pregion.outer_height + 2 * MARGIN
    stack_y = zy + nulling_box.height() + 1.5
    my = stack_y + 1.5
    column_height = my + miller_box.height() + MARGIN

    # a net that leaves its track gets a Metal3 line in the channel
    uses = Counter(net for row in nmos + pmos for net in row.above + row.below)
    uses.update([nulling_net, bottom_net] + r0_ends)
    nets = [vss, vdd] + [net for net in uses if uses[net] > 1] + ports
    nets = list(dict.fromkeys(nets))
    channel_x0 = MARGIN + column_width + 1.5
    channel = {net: channel_x0 + index * CHANNEL_PITCH for index, net in enumerate(nets)}
    points = {net: [] for net in nets}

    r0_x0 = channel_x0 + (len(nets) - 1) * CHANNEL_PITCH + 2.0
    r0_pitch = max(box.width() for box in segment_boxes) + SEGMENT_SPACE
    r0_height = max(box.height() for box in segment_boxes)
    inner_width = r0_x0 + len(r0_row) * r0_pitch - SEGMENT_SPACE + MARGIN
    inner_height = max(column_height, r0_height + 2 * MARGIN)

    # outer guard ring
    canvas.tap_ring("p", 0, 0, inner_width, inner_height, RING)

    # transistor regions, tracks to the ring or the channel
    for region, y in ((nregion, ny), (pregion, py)):
        for tracks in region.draw(MARGIN, y):
            for net, lines in tracks.items():
                for ty, low, high in lines:
                    if net == region.rail:
                        canvas.wire("Metal2", [(low, ty), (region.side, ty)])
                        canvas.via(region.side, ty, "Metal1", "Metal2")
                    elif net in channel:
                        canvas.wire("Metal2", [(low, ty), (channel[net], ty)])
                        canvas.via(channel[net], ty, "Metal2", "Metal3")
                        points[net].append(ty)
                    else:
                        canvas.wire("Metal2", [(low, ty), (high, ty)])

        # ring to its rail's channel line
        x1, y1, x2, y2 = region.box
        ty = y1 - RING / 2
        canvas.wire("Metal2", [(region.side, ty), (channel[region.rail], ty)])
        canvas.via(region.side, ty, "Metal1", "Metal2")
        canvas.via(channel[region.rail], ty, "Metal2", "Metal3")
        points[region.rail].append(ty)

    # Miller capacitor, top plate down to a via stack over the end of Rz
    trans = canvas.place(miller_cell, draw.snap(MARGIN - miller_box.left), draw.snap(my - miller_box.bottom))
    top_plate = canvas.shapes_of(miller_cell, "TopMetal1", trans)[0]
    bottom_plate = canvas.shapes_of(miller_cell, "Metal5", trans)[0]
    canvas.wire("TopMetal1", [(plate_x, stack_y), (plate_x, top_plate.bottom + draw.WIRE["TopMetal1"])])
    canvas.via(plate_x, stack_y, "Metal1", "TopMetal1")

    trans = canvas.place(nulling_cell, nulling_x, draw.snap(zy - nulling_box.bottom), rotation=90)
    heads = canvas.shapes_of(nulling_cell, "Metal1", trans)
    canvas.wire("Metal1", [(plate_x, stack_y), (plate_x, draw.snap(heads[0].center().y))])
    hx, hy = draw.snap(heads[-1].center().x), draw.snap(heads[-1].center().y)
    canvas.via(hx, hy, "Metal1", "Metal2")
    canvas.wire("Metal2", [(hx, hy), (channel[nulling_net], hy)])
    canvas.via(channel[nulling_net], hy, "Metal2", "Metal3")
    points[nulling_net].append(hy)

    # bottom plate to its channel line on Metal5
    oy = draw.snap(bottom_plate.center().y)
    canvas.wire("Metal5", [(bottom_plate.right - 1.0, oy), (channel[bottom_net], oy)], width=1.0)
    canvas.via(channel[bottom_net], oy, "Metal3", "Metal5")
    points[bottom_net].append(oy)

    # R0 segments side by side, joined end to end on Metal1
    r0_y = draw.snap(MARGIN - min(box.bottom for box in segment_boxes))
    heads = []
    for index, cell in enumerate(segment_cells):
        trans = canvas.place(cell, draw.snap(r0_x0 + index * r0_pitch - cell.dbbox().left), r0_y)
        heads.append(sorted(canvas.shapes_of(cell, "Metal1", trans), key=lambda box: box.bottom))
    for index in range(len(r0_row) - 1):
        if r0_row[index] in dummies or r0_row[index + 1] in dummies:
            continue
        for side in (0, 1):
            if r0_sides[index][side] == r0_sides[index + 1][side]:
                here, there = heads[index][side], heads[index + 1][side]
                canvas.box("Metal1", here.left, here.bottom, there.right, here.top)

    # chain ends and dummies, vss to the guard ring and others to the channel on Metal4
    for pair, nets_at in zip(heads, r0_sides):
        for head, net, ring_y in zip(pair, nets_at, (-RING / 2, inner_height + RING / 2)):
            hx, hy = draw.snap(head.center().x), draw.snap(head.center().y)
            if net == vss:
                canvas.box("Metal1", head.left, min(head.bottom, ring_y), head.right, max(head.top, ring_y))
            elif net in r0_ends:
                canvas.via(hx, hy, "Metal1", "Metal4")
                canvas.wire("Metal4", [(hx, hy), (channel[net], hy)])
                canvas.via(channel[net], hy, "Metal3", "Metal4")
                points[net].append(hy)

    # guard ring to vss
    canvas.via(channel[vss], -RING / 2, "Metal1", "Metal3")
    points[vss].append(-RING / 2)

    # channel lines, ports down to the lower edge
    for net, x in channel.items():
        ys = points[net] + ([-RING] if net in ports else [])
        if len(ys) == 1:
            ys.append(ys[0] + 2.0)
        canvas.wire("Metal3", [(x, min(ys)), (x, max(ys))])

    # labels
    for port in ports:
        canvas.label(port, "Metal3", channel[port], -RING / 2)
    for probe in PROBES:
        canvas.label(probe, "Metal3", channel[probe], max(points[probe]))

    return canvas
