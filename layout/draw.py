# napvfc layout

import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
OUTPUT = ROOT / "build" / "gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
# The kit's PCell for each device model of the netlists, and the sizes it takes from them
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "cap_cmim": "cmim"}
SIZE_KEYS = ("w", "l", "ng", "b")
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# Via sizes and the metal enclosure each side, in um
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
VIA_PAD = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.1}
VIA_SPACE = {"Via1": 0.22, "Via2": 0.22, "Via3": 0.22, "Via4": 0.22, "TopVia1": 0.42}
MIN_PAD = {"Metal1": 0.3, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.4,
           "TopMetal1": 1.64}
CONTACT, CONTACT_SPACE = 0.16, 0.18

# Gate pad below the channel of a transistor row, from the bottom of the active area
POLY_DROP = 0.62
POLY_OVER_CONTACT = 0.07
CONTACT_TOP = 0.39
PAD_TOP = 0.32
OXIDE_OVER_POLY = 0.34
IMPLANT_OVER_POLY = 0.3

# Metal2 tracks above and below a row
FIRST_BELOW = 1.1
FIRST_ABOVE = 0.9
TRACK_EDGE = 0.2

WIRE = {"Metal1": 0.3, "Metal2": 0.3, "Metal3": 0.3, "Metal4": 0.3, "Metal5": 0.3,
        "TopMetal1": 1.64}


def progress(message):
    print(f"layout: {message}", flush=True)


# Netlist reading

class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def um(self, key):
        return to_um(self.params[key])

    def __repr__(self):
        return f"{self.name}({' '.join(self.nodes)} {self.model})"


def to_um(value):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n|p)?", value.strip())
    if not match:
        raise ValueError(f"cannot read size {value!r}")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_subckt(path, name):
    """Ports and devices of one subcircuit, with child subcircuits flattened as PREFIX.net."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif key == ".ends" and inside:
            break
        elif inside and key[0] == "x":
            params = dict(word.split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append(Device(words[0], plain[:-1], plain[-1], params))
        elif inside and key[0] == "c":
            raise ValueError(f"{path}: {words[0]} is an ideal capacitor, which a drawn block cannot hold")
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")

    flat = []
    for device in devices:
        child = NETLIST / f"{device.model}.spice"
        if device.model.startswith("vfc_") and child.exists():
            child_ports, child_devices = read_subckt(child, device.model)
            mapping = dict(zip(child_ports, device.nodes))
            for inner in child_devices:
                nodes = [mapping.get(node, f"{device.name.lower()}.{node}") for node in inner.nodes]
                flat.append(Device(f"{device.name}.{inner.name}", nodes, inner.model, inner.params))
        else:
            flat.append(device)
    return ports, flat


def group(devices, prefix):
    """Devices whose names start with prefix, in netlist order."""
    found = [device for device in devices if device.name.upper().startswith(prefix.upper())]
    return found


# Drawing

class Canvas:
    """A layout of one cell, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.cache = {}
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def layer(self, name, datatype=None):
        if datatype is None:
            return self.layers[name]
        return self.layout.layer(LAYERS[name][0], datatype)

    def box(self, layer, x1, y1, x2, y2):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            values = {name: str(value) for name, value in params.items()}
            cell = self.layout.create_cell(kind, "SG13_dev", values)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            self.cache[key] = cell
        return self.cache[key]

    def device_cell(self, device, **override):
        """The kit's PCell of a netlist device, at its sizes with any given override."""
        params = {key: device.params[key] for key in SIZE_KEYS if key in device.params}
        params.update(override)
        return self.pcell(PCELLS[device.model], **params)

    def extent(self, cell, layer):
        """Bounding box of one layer in a cell, in um."""
        return cell.dbbox_per_layer(self.layer(layer))

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def shapes_of(self, cell, layer, trans, datatype=None):
        """Boxes of one layer in a placed cell, in top-cell um."""
        index = self.layer(layer, datatype)
        boxes = [shape.dbbox().transformed(trans) for shape in cell.shapes(index).each()
                 if not shape.is_text()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """Via stack centred at (x, y) from metal bottom up to metal top, with pads."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last):
            via = VIAS[level]
            size, pad, space = VIA_SIZE[via], VIA_PAD[via], VIA_SPACE[via]
            width = columns * size + (columns - 1) * space
            height = rows * size + (rows - 1) * space
            for column in range(columns):
                for row in range(rows):
                    vx = x - width / 2 + column * (size + space)
                    vy = y - height / 2 + row * (size + space)
                    self.box(via, vx, vy, vx + size, vy + size)
            for metal in (METALS[level], METALS[level + 1]):
                # Grow small pads to the metal's least area
                half_x = max(width / 2 + pad, MIN_PAD[metal] / 2)
                half_y = max(height / 2 + pad, MIN_PAD[metal] / 2)
                self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def wire(self, layer, points, width=None):
        """Straight segments through points, each a box of the given width."""
        width = WIRE[layer] if width is None else width
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: wire {layer} from {x1, y1} to {x2, y2} is not straight")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def contacts(self, x1, y1, x2, y2):
        """Fill a box with contacts on the contact pitch, centred."""
        pitch = CONTACT + CONTACT_SPACE
        columns = max(1, int((x2 - x1 - CONTACT) / pitch) + 1)
        rows = max(1, int((y2 - y1 - CONTACT) / pitch) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + CONTACT) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + CONTACT) / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = snap(x0 + column * pitch), snap(y0 + row * pitch)
                self.box("Cont", cx, cy, cx + CONTACT, cy + CONTACT)

    def tap_ring(self, kind, x1, y1, x2, y2, width=1.0):
        """Substrate (p) or well (n) tap ring whose inner edge is the box given."""
        sides = [(x1 - width, y1 - width, x2 + width, y1), (x1 - width, y2, x2 + width, y2 + width),
                 (x1 - width, y1, x1, y2), (x2, y1, x2 + width, y2)]
        for sx1, sy1, sx2, sy2 in sides:
            self.box("Activ", sx1, sy1, sx2, sy2)
            self.box("Metal1", sx1, sy1, sx2, sy2)
        # Keep contacts of the long sides clear of the short sides' contacts
        inset = 0.07
        for sx1, sy1, sx2, sy2 in sides[:2]:
            self.contacts(sx1 + inset, sy1 + inset, sx2 - inset, sy2 - inset)
        for sx1, sy1, sx2, sy2 in sides[2:]:
            self.contacts(sx1 + inset, sy1 + inset + 0.25, sx2 - inset, sy2 - inset - 0.25)
        if kind == "p":
            grow = 0.03
            for sx1, sy1, sx2, sy2 in sides:
                self.box("pSD", sx1 - grow, sy1 - grow, sx2 + grow, sy2 + grow)
        else:
            self.box("NWell", x1 - width - 0.24, y1 - width - 0.24, x2 + width + 0.24, y2 + width + 0.24)

    def label(self, net, layer, x, y, size=0.3):
        """Port or probe label, with a pin box, on metal."""
        number = LAYERS[layer][0]
        text = pya.DText(net, pya.DTrans(x, y))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)
        self.top.shapes(self.layout.layer(number, 2)).insert(
            pya.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def write(self, folder=OUTPUT):
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{self.name}.gds"
        self.merge()
        self.layout.write(str(path))
        progress(f"wrote {path.relative_to(ROOT)} ({self.top.dbbox().width():.1f} x "
                 f"{self.top.dbbox().height():.1f} um)")
        return path

    def merge(self):
        for name in ("NWell", "ThickGateOx", "pSD", "Activ") + tuple(METALS):
            index = self.layer(name)
            region = pya.Region(self.top.shapes(index)).merged()
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(region)


def gate_to_track(canvas, gate, activ_bottom, track):
    """Bring one poly gate of a row down to its Metal2 track; return its centre."""
    centre = snap(gate.center().x)
    pad = CONTACT / 2 + POLY_OVER_CONTACT
    canvas.box("GatPoly", min(gate.left, centre - pad), activ_bottom - POLY_DROP,
               max(gate.right, centre + pad), gate.bottom + 0.01)
    canvas.box("Cont", centre - CONTACT / 2, activ_bottom - CONTACT_TOP - CONTACT,
               centre + CONTACT / 2, activ_bottom - CONTACT_TOP)
    canvas.box("Metal1", centre - 0.15, activ_bottom - POLY_DROP, centre + 0.15, activ_bottom - PAD_TOP)
    canvas.box("Metal1", centre - 0.08, track, centre + 0.08, activ_bottom - POLY_DROP)
    canvas.via(centre, track, "Metal1", "Metal2")
    return centre


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)
