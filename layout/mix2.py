import math
import os
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = Path(os.environ.get("MIX2_SCHEMATIC", ROOT / "design" / "mix2.spice"))
OUTPUT = Path(os.environ.get("MIX2_GDS", ROOT / "build" / "gds" / "mix2.gds"))

# LAYERS (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
SUBSTRATE = (40, 0)         # marks a p+ tap as a substrate tie, as the kit's ptap1 does
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# RULES AND PITCHES (um)
CUT = 0.19                  # Via1 and Via2
CONTACT = 0.16
TRACK = 0.30                # Metal2 tracks and Metal3 spines
TRACK_PITCH = 1.30          # 1 um between wires keeps their coupling under 0.03 fF/um
POLY_BAR = 0.30             # contact plus 0.07 of poly each side
UNIT_GAP = 0.40             # Activ to Activ between units, above the 0.21 rule with room for the M1 pads
CHANNEL_CLEAR = 0.50        # device edge to the nearest track
TAP = 0.60                  # substrate ring and tap column width
TAP_EVERY = 12              # units between tap columns, so no device is 20 um from a tie (LU.b)
TAP_CLEAR = 1.20            # ring to anything it does not contact
ROW_TARGET = 45.0           # row length that sets how many rows a class takes


def snap(value, grid=0.005):
    """Every edge on the 5 nm manufacturing grid, which Magic's extraction also needs."""
    return round(value / grid) * grid


class LayoutError(Exception):
    pass


# SCHEMATIC
def read_devices(path=SCHEMATIC, cell="mix2"):
    """Ports, and (name, drain, gate, source, w, l, ng) of each MOS in the subcircuit, sizes in um."""
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise LayoutError(f"{path} has no .subckt {cell}")
    devices = []
    for line in match[2].splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X") or "sg13_lv_nmos" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        size = {key: float(re.sub(r"u$", "", values[key])) for key in ("w", "l")}
        devices.append((words[0].lower(), words[1], words[2], words[3], size["w"], size["l"], int(values["ng"])))
    if not devices:
        raise LayoutError(f"{cell} has no sg13_lv_nmos")
    return match[1].split(), devices


def device_class(device):
    gate = device[2]
    if gate.startswith("gl"):
        return "tail"
    if gate.startswith("gu"):
        return "upper"
    if gate == "vdd":
        return "cascode"
    raise LayoutError(f"{device[0]} has a gate on {gate}, which no class of the core has")


# FLOORPLAN
def unit_geometry(length):
    """Activ width and the x of the source, drain and source strips of a two-finger PCell unit."""
    pitch = length + 0.38
    return 2 * pitch + 0.30, [0.15, 0.15 + pitch, 0.15 + 2 * pitch]


def common_centroid(devices):
    """Rows of two-finger units for one class. The second half of the rows is the first half turned by
    180 degrees, so every device has its centroid at the middle of the class."""
    if any(device[6] % 4 for device in devices):
        raise LayoutError("every device needs a finger count divisible by four, for mirrored rows of whole units")
    names = [device[0] for device in devices]
    half_units = {device[0]: device[6] // 4 for device in devices}
    activ, _ = unit_geometry(devices[0][5])
    length = sum(half_units.values()) * 2 * (activ + UNIT_GAP)
    pairs = max(1, math.ceil(length / (2 * ROW_TARGET)))
    rows = []
    for index in range(pairs):
        counts = {name: half_units[name] // pairs + (index < half_units[name] % pairs) for name in names}
        row = []
        for turn in range(max(counts.values())):
            order = names if turn % 2 == 0 else names[::-1]
            row += [name for name in order if row.count(name) < counts[name]]
        rows.append(with_taps(row))
    return rows + [row[::-1] for row in reversed(rows)]


def with_taps(sequence):
    """A row framed by dummies, with tap columns at its ends and evenly between."""
    pieces = -(-len(sequence) // TAP_EVERY)
    cuts = [0] + [round(index * len(sequence) / pieces) for index in range(1, pieces)] + [len(sequence)]
    row = ["tap", "dummy"]
    for index in range(pieces):
        row += sequence[cuts[index]:cuts[index + 1]] + (["tap"] if index < pieces - 1 else [])
    return row + ["dummy", "tap"]


SHARED = {"vss", "vdd", "rf_p", "rf_n"}


def cells_of(devices):
    """The nets of each mixing cell (I and Q): the nets that the cell's devices join, less the shared ones."""
    groups = []
    for device in devices:
        nets = {device[1], device[2], device[3]} - SHARED
        joined = [group for group in groups if group & nets]
        for group in joined:
            groups.remove(group)
            nets |= group
        groups.append(nets)
    return sorted(groups, key=sorted)


def track_order(nets, cells):
    """vss first, for the taps and dummies, then each cell's signals with a vss track between the cells,
    then the shared nets."""
    order = ["vss"]
    for index, cell in enumerate(cells):
        present = sorted(nets & cell)
        if present and len(order) > 1 and order[-1] != "vss":
            order.append("vss")
        order += present
    return order + sorted(nets - set().union(*cells) - {"vss"})


def row_width(row, activ):
    return sum(TAP if name == "tap" else activ for name in row) + UNIT_GAP * (len(row) - 1)


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("mix2")
        self.pcells = {}

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(*(snap(value) for value in (left, bottom, right, top))))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def nmos(self, finger_width, length):
        # One PCell variant a size, each made once
        key = (round(finger_width, 3), round(length, 3))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(
                "nmos", "SG13_dev", {"w": f"{2 * finger_width:.3f}u", "l": f"{length:.3f}u", "ng": 2})
            if self.pcells[key] is None:
                raise LayoutError(f"the kit's nmos PCell did not draw w={2 * finger_width}u l={length}u")
        return self.pcells[key]

    def label(self, net, x, y):
        self.box(METAL3_PIN, x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, y + TRACK / 2)
        self.top.shapes(self.layout.layer(*METAL3_TEXT)).insert(pya.DText(net, x, y))


def draw_tap(drawing, x0, y0, x1, y1):
    """p+ Activ under pSD and the substrate marker, with contacts and Metal1, as the kit's ptap1 draws it."""
    drawing.box(ACTIV, x0, y0, x1, y1)
    drawing.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    drawing.box(SUBSTRATE, x0, y0, x1, y1)
    drawing.box(METAL1, x0, y0, x1, y1)
    # Contacts stay 0.2 um inside, so the arrays of two ring sides never meet at a corner
    columns = int((x1 - x0 - 0.4 + 0.18) // 0.34)
    rows = int((y1 - y0 - 0.4 + 0.18) // 0.34)
    for column in range(columns):
        for row in range(rows):
            cx = snap(x0 + (x1 - x0 - (columns * 0.34 - 0.18)) / 2) + column * 0.34
            cy = snap(y0 + (y1 - y0 - (rows * 0.34 - 0.18)) / 2) + row * 0.34
            drawing.box(CONT, cx, cy, cx + CONTACT, cy + CONTACT)


def stack(drawing, x, y):
    """Via1 and Via2 on one spot, from Metal1 to Metal3."""
    drawing.box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    drawing.cut(VIA1, x, y)
    drawing.cut(VIA2, x, y)


def place_rows(devices):
    """Rows bottom up (tails, uppers, cascodes), each with its gate channel below and its drain and source
    channel above. Returns the rows, their tracks and the array's width and height."""
    by_name = {device[0]: device for device in devices}
    groups = {name: [device for device in devices if device_class(device) == name]
              for name in ("tail", "upper", "cascode")}
    if not groups["tail"] or not groups["upper"]:
        raise LayoutError("the core needs tails and uppers")
    rows = [row for group in groups.values() if group for row in common_centroid(group)]
    cells = cells_of(devices)
    placed = []
    y = 0.0
    for row in rows:
        members = [by_name[name] for name in row if name in by_name]
        sizes = {(round(device[4] / device[6], 3), device[5]) for device in members}
        if len(sizes) != 1:
            raise LayoutError(f"the devices of one row differ in finger width or length: {sorted(sizes)}")
        (finger, length), = sizes
        gate_nets = track_order({device[2] for device in members}, cells)
        channel_nets = track_order({device[1] for device in members} | {device[3] for device in members}, cells)
        y = snap(y)
        gate_tracks = [(net, y + TRACK_PITCH * (index + 0.5)) for index, net in enumerate(gate_nets)]
        y += TRACK_PITCH * len(gate_nets) + CHANNEL_CLEAR + POLY_BAR + 0.18
        bottom = y = snap(y)
        y += finger
        channel_tracks = [(net, y + CHANNEL_CLEAR + TRACK_PITCH * (index + 0.5))
                          for index, net in enumerate(channel_nets)]
        y += CHANNEL_CLEAR + TRACK_PITCH * len(channel_nets) + CHANNEL_CLEAR
        placed.append({"row": row, "bottom": bottom, "finger": finger, "length": length,
                       "gate_tracks": gate_tracks, "channel_tracks": channel_tracks})
    width = max(row_width(entry["row"], unit_geometry(entry["length"])[0]) for entry in placed)
    for entry in placed:
        entry["left"] = snap((width - row_width(entry["row"], unit_geometry(entry["length"])[0])) / 2)
        entry["right"] = entry["left"] + row_width(entry["row"], unit_geometry(entry["length"])[0])
    return placed, width, y, cells


def draw_units(drawing, placed, by_name):
    """Units, their gate bars and their strips down or up to their tracks."""
    for entry in placed:
        finger, length, bottom = entry["finger"], entry["length"], entry["bottom"]
        # A unit lands on the first track of its net; vss has several
        gate_tracks = {net: track for net, track in reversed(entry["gate_tracks"])}
        channel_tracks = {net: track for net, track in reversed(entry["channel_tracks"])}
        activ, strips = unit_geometry(length)
        pcell = drawing.nmos(finger, length)
        x = entry["left"]
        for name in entry["row"]:
            if name == "tap":
                draw_tap(drawing, x, bottom, x + TAP, bottom + finger)
                track = channel_tracks["vss"]
                drawing.box(METAL1, x + TAP / 2 - 0.105, bottom + finger - 0.1, x + TAP / 2 + 0.105, track + 0.145)
                drawing.cut(VIA1, x + TAP / 2, track)
                x += TAP + UNIT_GAP
                continue
            drain, gate, source = ("vss", "vss", "vss") if name == "dummy" else by_name[name][1:4]
            drawing.top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, bottom)))
            bar_top = bottom - 0.18
            drawing.box(GATPOLY, x + 0.34, bar_top - POLY_BAR, x + 0.34 + (length + 0.38) + length, bar_top)
            middle = x + strips[1]
            drawing.box(CONT, middle - CONTACT / 2, bar_top - POLY_BAR + 0.07, middle + CONTACT / 2, bar_top - 0.07)
            track = gate_tracks[gate]
            drawing.box(METAL1, middle - 0.105, track - 0.145, middle + 0.105, bar_top - 0.02)
            drawing.cut(VIA1, middle, track)
            for strip, net in zip(strips, (source, drain, source)):
                track = channel_tracks[net]
                center = x + strip
                drawing.box(METAL1, center - 0.08, bottom + finger - 0.1, center + 0.08, track)
                drawing.box(METAL1, center - 0.105, track - 0.145, center + 0.105, track + 0.145)
                drawing.cut(VIA1, center, track)
            x += activ + UNIT_GAP


def draw_spines(drawing, placed, ports, width, height, cells):
    """One Metal3 spine a net on the two sides of the array, the I cell's on one side and the Q cell's on
    the other, with vss outermost on both. Tracks reach from their own row to their net's spine. Ports
    leave through the nearer of the top and bottom edges to their labels beyond the ring."""
    tracks = {}
    for entry in placed:
        for net, track in entry["gate_tracks"] + entry["channel_tracks"]:
            tracks.setdefault(net, []).append((track, entry["left"], entry["right"]))
    missing = [port for port in ports if port not in tracks]
    if missing:
        raise LayoutError(f"ports with no device: {missing}")
    signals = sorted(net for net in tracks if net != "vss")
    if len(cells) != 2:
        raise LayoutError(f"the core should hold two mixing cells, not {len(cells)}")
    shared = [net for net in signals if not any(net in cell for cell in cells)]
    sides = {"left": sorted(cells[0]) + shared[0::2] + ["vss"], "right": sorted(cells[1]) + shared[1::2] + ["vss"]}
    spine_x = {}
    for side, nets in sides.items():
        for index, net in enumerate(nets):
            offset = TAP_CLEAR + TRACK_PITCH * index
            spine_x[side, net] = -offset if side == "left" else width + offset
    count = max(len(nets) for nets in sides.values())
    ring_bottom, ring_top = -TAP_CLEAR - TAP, height + TAP_CLEAR + TAP

    # vss runs to both sides and ties the ring at the top and bottom of both its spines
    for track, left, right in tracks["vss"]:
        drawing.box(METAL2, spine_x["left", "vss"] - TRACK / 2, track - TRACK / 2, spine_x["right", "vss"] + TRACK / 2,
                    track + TRACK / 2)
        drawing.cut(VIA2, spine_x["left", "vss"], track)
        drawing.cut(VIA2, spine_x["right", "vss"], track)
    for side in sides:
        x = spine_x[side, "vss"]
        drawing.box(METAL3, x - TRACK / 2, ring_bottom + TAP / 2 - 0.2, x + TRACK / 2, ring_top - TAP / 2 + 0.2)
        stack(drawing, x, ring_bottom + TAP / 2)
        stack(drawing, x, ring_top - TAP / 2)
    drawing.box(METAL3, spine_x["left", "vss"] - TRACK / 2, ring_bottom - 0.8, spine_x["left", "vss"] + TRACK / 2,
                ring_bottom + TAP / 2)
    drawing.label("vss", spine_x["left", "vss"], ring_bottom - 0.8 + TRACK / 2)

    for net in signals:
        spine = spine_x["left" if net in sides["left"] else "right", net]
        for track, left, right in tracks[net]:
            drawing.box(METAL2, min(spine - TRACK / 2, left), track - TRACK / 2, max(spine + TRACK / 2, right),
                        track + TRACK / 2)
            drawing.cut(VIA2, spine, track)
        low = min(track for track, _, _ in tracks[net]) - TRACK / 2
        high = max(track for track, _, _ in tracks[net]) + TRACK / 2
        if net in ports:
            if (low + high) / 2 < height / 2:
                low = ring_bottom - 0.8
                drawing.label(net, spine, low + TRACK / 2)
            else:
                high = ring_top + 0.8
                drawing.label(net, spine, high - TRACK / 2)
        drawing.box(METAL3, spine - TRACK / 2, low, spine + TRACK / 2, high)
    return TAP_CLEAR + TRACK_PITCH * (count - 1) + TAP_CLEAR


def main():
    try:
        ports, devices = read_devices()
        drawing = Drawing()
        placed, width, height, cells = place_rows(devices)
        draw_units(drawing, placed, {device[0]: device for device in devices})
        outer = draw_spines(drawing, placed, ports, width, height, cells)
        left, right = -outer - TAP, width + outer + TAP
        bottom, top = -TAP_CLEAR - TAP, height + TAP_CLEAR + TAP
        for side in ((left, bottom, right, bottom + TAP), (left, top - TAP, right, top),
                     (left, bottom + TAP, left + TAP, top - TAP), (right - TAP, bottom + TAP, right, top - TAP)):
            draw_tap(drawing, *side)
    except LayoutError as error:
        print(f"mix2 layout: {error}", file=sys.stderr)
        sys.exit(1)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    print(f"mix2 layout: {len(devices)} devices, {right - left:.1f} x {top - bottom:.1f} um, written to {OUTPUT}")


main()
