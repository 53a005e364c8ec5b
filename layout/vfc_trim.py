# vfc_trim layout

import draw
from draw import (FIRST_ABOVE, FIRST_BELOW, IMPLANT_OVER_POLY, OXIDE_OVER_POLY,
                  POLY_DROP, TRACK_EDGE)

NAME = "vfc_trim"

RING = 1.0
MARGIN = 1.2
GAP = 0.6
PITCH = 0.8
SLICE_GAP = 1.6
REGION_GAP = 2.0
LINE_PITCH = 0.8
LINE_EDGE = 0.4
PIN_REACH = 1.0

# Tracks as wide as the via pads, to leave no notch between two close pads
TRACK_WIDTH = 0.4


class Part:
    """One transistor PCell, with the nets of its strips (source first) and its gate."""

    def __init__(self, canvas, device):
        self.cell = canvas.device_cell(device)
        self.activ = canvas.extent(self.cell, "Activ")
        strips = len(canvas.shapes_of(self.cell, "Metal1", draw.pya.DCplxTrans()))
        drain, gate, source = device.nodes[:3]
        self.strip_nets = [source if index % 2 == 0 else drain for index in range(strips)]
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
    """One tap ring holding a row of slices, one a bit."""

    def __init__(self, canvas, kind, rail, slices):
        self.canvas, self.kind, self.rail, self.slices = canvas, kind, rail, slices
        self.height = max(piece.height for piece in slices)
        self.depth = FIRST_BELOW + (max(len(piece.below) for piece in slices) - 1) * PITCH + TRACK_EDGE
        self.rise = FIRST_ABOVE + (max(len(piece.above) for piece in slices) - 1) * PITCH + TRACK_EDGE
        self.inner_height = self.depth + self.height + self.rise + 2 * MARGIN
        self.outer_height = self.inner_height + 2 * RING

    def draw(self, origins, x_left, x_right, y):
        """Ring from x_left to x_right with its outer bottom at y; return {(bit, net): [(y, x)]}."""
        canvas = self.canvas
        x1, y1 = x_left + RING, y + RING
        x2, y2 = x_right - RING, y1 + self.inner_height
        canvas.tap_ring(self.kind, x1, y1, x2, y2, RING)
        self.box = (x1, y1, x2, y2)
        base = draw.snap(y1 + MARGIN + self.depth)
        top = base + self.height

        points = {}
        oxide, implant = draw.pya.DBox(), draw.pya.DBox()
        for bit, piece in enumerate(self.slices):
            above = {net: draw.snap(top + FIRST_ABOVE + index * PITCH) for index, net in enumerate(piece.above)}
            below = {net: draw.snap(base - FIRST_BELOW - index * PITCH) for index, net in enumerate(piece.below)}
            cursor = origins[bit]
            for part in piece.parts:
                trans = canvas.place(part.cell, draw.snap(cursor - part.activ.left), draw.snap(base - part.activ.bottom))
                cursor += part.activ.width() + GAP
                activ = part.activ.transformed(trans)
                oxide += canvas.extent(part.cell, "ThickGateOx").transformed(trans)
                implant += canvas.extent(part.cell, "pSD").transformed(trans)

                # Run the strips up to their tracks, or the rail's to the ring
                strips = canvas.shapes_of(part.cell, "Metal1", trans)
                for strip, net in zip(strips, part.strip_nets):
                    centre = draw.snap(strip.center().x)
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


def bit_of(device, bits):
    """The bit of a device, from the last character of its name (XMN13 is bit 3)."""
    last = device.name[-1]
    if not last.isdigit() or int(last) >= bits:
        raise ValueError(f"{NAME}: {device.name} names no bit")
    return int(last)


def draw_block():
    ports, devices = draw.read_subckt(draw.NETLIST / f"{NAME}.spice", NAME)
    canvas = draw.Canvas(NAME)
    vdd, vss, core = ports[:3]
    trims = [port for port in ports if port.startswith("trim")]
    outputs = [port for port in ports if port.startswith("tp")]
    bits = len(trims)
    draw.progress(f"{NAME}: {len(devices)} devices in {bits} bits")

    # Sort the devices by region and bit, in netlist order
    regions = {"core": [[] for _ in range(bits)], "nmos": [[] for _ in range(bits)],
               "pmos": [[] for _ in range(bits)]}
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
        if device.nodes[2] != body:
            raise ValueError(f"{NAME}: {device.name} has its source off its body net {body}")
        regions[key][bit_of(device, bits)].append(Part(canvas, device))
    rails = {"core": core, "nmos": vss, "pmos": vdd}
    slices = {key: [Slice(parts, rails[key]) for parts in groups] for key, groups in regions.items()}

    # Place the bits at one pitch, each with a Metal3 line a net
    nets = [list(dict.fromkeys(net for key in slices for net in slices[key][bit].above + slices[key][bit].below))
            for bit in range(bits)]
    width = max(max(piece.width for key in slices for piece in slices[key]),
                max(len(names) for names in nets) * LINE_PITCH)
    pitch = width + SLICE_GAP
    x0 = RING + MARGIN
    origins = [draw.snap(x0 + bit * pitch) for bit in range(bits)]
    x_right = draw.snap(x0 + bits * pitch - SLICE_GAP + MARGIN + RING)
    lines = {(bit, net): draw.snap(origins[bit] + LINE_EDGE + index * LINE_PITCH)
             for bit in range(bits) for index, net in enumerate(nets[bit])}

    # Stack the regions: vdd_core PMOS, NMOS, vdd PMOS
    order = [("core", "n"), ("nmos", "p"), ("pmos", "n")]
    y = 0.0
    points = {}
    drawn = {}
    for key, kind in order:
        region = Region(canvas, kind, rails[key], slices[key])
        for place, found in region.draw(origins, 0.0, x_right, y).items():
            points.setdefault(place, []).extend(found)
        drawn[key] = region
        y = draw.snap(y + region.outer_height + REGION_GAP)
    bottom = -PIN_REACH
    top = draw.snap(y - REGION_GAP + PIN_REACH)

    # Run each track to its line, and each line over its tracks
    pins = {}
    for (bit, net), x in lines.items():
        found = points.get((bit, net), [])
        ys = sorted({ty for ty, _ in found})
        for ty in ys:
            xs = [px for py, px in found if py == ty] + [x]
            canvas.wire("Metal2", [(min(xs), ty), (max(xs), ty)], TRACK_WIDTH)
            canvas.via(x, ty, "Metal2", "Metal3")
        if net in trims:
            ys.append(bottom)
            pins[net] = (x, bottom + 0.3)
        elif net in outputs:
            ys.append(top)
            pins[net] = (x, top - 0.3)
        if len(ys) < 2:
            raise ValueError(f"{NAME}: net {net} of bit {bit} joins nothing")
        canvas.wire("Metal3", [(x, min(ys)), (x, max(ys))])

    # Label the ports
    for net, key in ((vdd, "pmos"), (vss, "nmos"), (core, "core")):
        x1, y1, x2, y2 = drawn[key].box
        canvas.label(net, "Metal1", RING / 2, draw.snap((y1 + y2) / 2))
    for net in trims + outputs:
        if net not in pins:
            raise ValueError(f"{NAME}: port {net} has no wire to label")
        canvas.label(net, "Metal3", *pins[net])
    return canvas
