# Charge-transfer core of the BOORZA stage, drawn from the kit's device cells.
# Run as: klayout -zz -r layout/core.py -rd out=build/layout/core.gds [-rd png=doc/core_layout.png]
#
# Every block is drawn the same way. Devices sit in rows, each row has a channel above it with one
# Metal2 track for every net the row uses, Metal3 risers join each terminal to its track, and Metal3
# lines on the block's right-hand side (the spine) join the channels and carry the ports up to the
# block's top edge. The core places the blocks in rows of its own and wires their ports the same way,
# except X, OUT and the hand-off from the coarse to the fine phase, which are wired individually to keep them
# short and apart. The phase latch is drawn more tightly, with two rows facing one channel (phase_latch()).

import math
import os

import pya

STDCELL_GDS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

TRACK_PITCH = 1.0     # Metal2 tracks and Metal3 spine lines, 0.2 um wide
POWER_WIDTH = 0.8     # VDD and VSS tracks and spine lines
ITEM_GAP = 0.6        # between the drawn edges of neighbouring items in a row
CHANNEL_GAP = 0.6     # between the tallest item of a row and its first track
APART_GAP = 2.0       # either side of a spine line that must stay quiet


def nm(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def is_power(net):
    return net in ("VDD", "VSS")


# vias
# Each via gets the enclosures of the kit's rules: 0.01 um of Metal1 and 0.005 um of Metal2 or 3 on
# every side, and 0.05 um at two opposite ends.
def via1(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def landing(cell, x, y):
    # Metal1 to Metal3 at one point; the Metal2 piece is long enough for the minimum area
    via1(cell, x, y)
    box(cell, "Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.6)
    via2(cell, x, y + 0.4)
    return y + 0.4


class Terminal:
    """A point where a riser starts: x, the y of its Via2 (or of the Metal3 end), and its net."""

    def __init__(self, x, y, net):
        self.x, self.y, self.net = x, y, net


class Item:
    """Something placed in a row: its drawn extent from its origin, and a function that draws it."""

    def __init__(self, left, right, bottom, top, draw, nwell=False):
        self.left, self.right, self.bottom, self.top = left, right, bottom, top
        self.draw = draw
        self.nwell = nwell


# kit devices
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def shapes_of(cell, name):
    found = [it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(layer[name]).each()]
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in found)


def mos(kind, w, l, ng, drain, gate, source):
    """One kit transistor with its fingers strapped: drains and sources on Metal2 bars, gates by a poly
    strap above the channel, contacted at a pad right of the last finger."""
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    finger = w / ng
    strips = [s for s in shapes_of(device, "Metal1")]
    strips = sorted({(s[0], s[2]) for s in strips})
    centres = [(a + b) / 2 for a, b in strips]
    gates = sorted({(s[0], s[2]) for s in shapes_of(device, "GatPoly")})
    if ng > 1 and finger < 0.75:
        raise ValueError(f"{kind} w={w} ng={ng}: fingers under 0.75 um leave no room for two bars")
    gate_x = centres[-1] + 0.5
    gate_y = finger + 0.33
    margin = 0.31 if kind == "pmos" else 0.0

    def draw(cell, x, y):
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(nm(x), nm(y))))
        terminals = []

        # gate strap, a contact on every finger and at the pad
        box(cell, "GatPoly", x + gates[0][0] - 0.12, y + finger + 0.14, x + gate_x + 0.15, y + finger + 0.52)
        for gx in [(a + b) / 2 for a, b in gates] + [gate_x]:
            box(cell, "Cont", x + gx - 0.08, y + gate_y - 0.08, x + gx + 0.08, y + gate_y + 0.08)
        box(cell, "Metal1", x + gates[0][0] - 0.12, y + gate_y - 0.13, x + gate_x + 0.15, y + gate_y + 0.13)
        terminals.append(Terminal(x + gate_x, landing(cell, x + gate_x, y + gate_y), gate))

        # source and drain bars
        for parity, net, bar_y in ((0, source, 0.15), (1, drain, finger - 0.15 if ng > 1 else 0.15)):
            xs = centres[parity::2]
            for sx in xs:
                via1(cell, x + sx, y + bar_y)
                if finger < 0.5:
                    # extend short strips below the channel to meet the Metal1 minimum area (M1.d)
                    box(cell, "Metal1", x + sx - 0.105, y - 0.15, x + sx + 0.105, y + bar_y + 0.145)
            if ng > 1:
                x1, x2 = xs[0] - 0.145, max(xs[-1] + 0.145, xs[0] + 0.6)
                box(cell, "Metal2", x + x1, y + bar_y - 0.1, x + x2, y + bar_y + 0.1)
                via2(cell, x + xs[0], y + bar_y)
                terminals.append(Terminal(x + xs[0], y + bar_y, net))
            else:
                box(cell, "Metal2", x + xs[0] - 0.1, y + bar_y - 0.145, x + xs[0] + 0.1, y + bar_y + 0.6)
                via2(cell, x + xs[0], y + bar_y + 0.4)
                terminals.append(Terminal(x + xs[0], y + bar_y + 0.4, net))
        return terminals

    return Item(-margin, gate_x + 0.15 + margin, -0.18 - margin, gate_y + 0.6 + 0.4, draw, nwell=kind == "pmos")


def nmos(w, l, ng, drain, gate, source):
    return mos("nmos", w, l, ng, drain, gate, source)


def pmos(w, l, ng, drain, gate, source):
    return mos("pmos", w, l, ng, drain, gate, source)


def tap(kind, net):
    """A substrate (kit ptap1) or well contact, one riser to its net."""
    device = pcell("ptap1", w="1u", l="0.3u") if kind == "ptap1" else None

    def draw(cell, x, y):
        if device:
            cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(nm(x), nm(y))))
        else:
            # drawn, not the kit's ntap1, whose buried-layer marker leaves slivers against the row's well
            box(cell, "Activ", x, y, x + 1.0, y + 0.3)
            for cx in (0.16, 0.5, 0.84):
                box(cell, "Cont", x + cx - 0.08, y + 0.07, x + cx + 0.08, y + 0.23)
            box(cell, "Metal1", x + 0.03, y + 0.02, x + 0.97, y + 0.28)
        return [Terminal(x + 0.5, landing(cell, x + 0.5, y + 0.15), net)]

    margin = 0.31 if kind == "ntap1" else 0.03
    return Item(-margin, 1.0 + margin, -margin, 0.15 + 0.6 + 0.4, draw, nwell=kind == "ntap1")


def tapped(devices, kind="ptap1", net="VSS"):
    """Devices with a tap before, between and after them."""
    items = [tap(kind, net)]
    for device in devices:
        items += [device, tap(kind, net)]
    return items


def rppd(w, l, low, high):
    """A kit poly resistor standing upright, one riser from each end."""
    device = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)

    def draw(cell, x, y):
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(nm(x), nm(y))))
        return [Terminal(x + 0.25, landing(cell, x + 0.25, y - 0.28), low),
                Terminal(x + w - 0.25, landing(cell, x + w - 0.25, y + l + 0.28), high)]

    return Item(-0.2, w + 0.2, -0.61, l + 0.61 + 0.5, draw)


# kit standard cells
stdcells = pya.Layout()
stdcells.read(STDCELL_GDS.replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
STD_HEIGHT = 3.78
RISER_PITCH = 0.42    # Metal3 risers above a standard cell, 0.2 um wide


def centre(low, high, half):
    # the middle of low..high on the 5 nm grid, keeping half of a shape inside
    middle = (low + high) * 100
    for value in (math.floor(middle + 1e-6) / 200, math.ceil(middle - 1e-6) / 200):
        if low + half <= value + 1e-6 and value + half <= high + 1e-6:
            return value
    return None


def um_box(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def apart(a, b, space):
    return a[2] + space <= b[0] or b[2] + space <= a[0] or a[3] + space <= b[1] or b[3] + space <= a[1]


def access_metal2(px, py, rx):
    # the landing's own piece, or a jog long enough for the minimum Metal2 area
    if rx == px:
        return (px - 0.1, py - 0.145, px + 0.1, py + 0.6)
    far = max(0.155, math.ceil((0.565 - abs(rx - px)) * 200 - 1e-6) / 200)
    if rx > px:
        return (px - 0.155, py - 0.1, rx + far, py + 0.1)
    return (rx - far, py - 0.1, px + 0.155, py + 0.1)


def pin_access(name, pins, width):
    """Via1 at the centre of each pin shape, and the x of its riser. A riser runs up across the cell, so
    the highest pins go straight up and a lower pin in the way of one is moved sideways on Metal2."""
    source = stdcells.cell(name)
    labels = {s.text_string: s.text.trans.disp for s in source.each_shape(stdcells.layer(8, 25)) if s.is_text()}
    pin_boxes = [s.bbox() for s in source.each_shape(stdcells.layer(8, 2))]
    points = []
    for pin in pins:
        pin_box = um_box(next(b for b in pin_boxes if b.contains(labels[pin])))
        px, py = centre(pin_box[0], pin_box[2], 0.105), centre(pin_box[1], pin_box[3], 0.145)
        if px is None or py is None:
            raise ValueError(f"{name} pin {pin}: no room for a Via1")
        points.append((pin, px, py))

    access = {}
    metal2 = []
    for pin, px, py in sorted(points, key=lambda p: -p[2]):
        risers = [a[2] for a in access.values()]
        candidates = [px] + [round(r + side * RISER_PITCH, 3) for r in risers for side in (-1, 1)]
        for rx in sorted(candidates, key=lambda c: abs(c - px)):
            piece = access_metal2(px, py, rx)
            if (all(abs(rx - r) >= RISER_PITCH - 1e-6 for r in risers)
                    and RISER_PITCH / 2 <= rx <= width - RISER_PITCH / 2
                    and 0.105 <= piece[0] and piece[2] <= width - 0.105
                    and all(apart(piece, other, 0.21) for other in metal2)):
                break
        else:
            raise ValueError(f"{name} pin {pin}: no free riser")
        access[pin] = (px, py, rx)
        metal2.append(piece)
    return access


def stdcell(name, pins):
    """A kit standard cell; pins maps its pin names to nets. VDD and VSS are reached by the row's rails.
    The kit cells carry their own well and substrate ties, so rows of them need no taps."""
    source = stdcells.cell(name)
    target = layout.cell(name)
    if target is None:
        target = layout.create_cell(name)
        target.copy_tree(source)
    width = source.dbbox_per_layer(stdcells.layer(189, 4)).width()
    access = pin_access(name, pins, width)

    def draw(cell, x, y):
        cell.insert(pya.CellInstArray(target.cell_index(), pya.Trans(nm(x), nm(y))))
        terminals = []
        for pin, net in pins.items():
            px, py, rx = access[pin]
            if rx == px:
                terminals.append(Terminal(x + px, landing(cell, x + px, y + py), net))
            else:
                via1(cell, x + px, y + py)
                box(cell, "Metal2", *(v + offset for v, offset in zip(access_metal2(px, py, rx), (x, y, x, y))))
                via2(cell, x + rx, y + py)
                terminals.append(Terminal(x + rx, y + py, net))
        return terminals

    return Item(0, width, 0, STD_HEIGHT, draw, nwell=False)


# blocks
class Block:
    """A cell drawn as rows of items with a channel above each row and a spine on the right."""

    def __init__(self, name, ports, top=False, pitch=TRACK_PITCH, apart=()):
        """apart: nets whose spine lines keep APART_GAP of extra space on either side."""
        self.cell = layout.create_cell(name)
        self.ports = ports
        self.top = top
        self.pitch = pitch
        self.apart = tuple(apart)
        self.rows = []

    def row(self, items, nwell=False, std=False, first=()):
        """first: nets whose tracks go right after the supplies, in this order, on the shortest risers."""
        self.rows.append((items, nwell, std, tuple(first)))

    def build(self):
        cell = self.cell
        y = 0.0
        channels = []

        # rows end at one right edge, next to the spine, to keep the tracks short
        def width(items, std):
            if std:
                return sum(item.right for item in items) + 1.0
            return sum(item.right - item.left for item in items) + ITEM_GAP * (len(items) - 1)
        right_edge = max(width(items, std) for items, _, std, _ in self.rows)

        for items, nwell, std, first in self.rows:
            terminals = []
            x = x_start = right_edge - width(items, std)
            bottom = min(item.bottom for item in items)
            y_row = y - bottom
            top = 0.0
            for item in items:
                if std:
                    terminals += item.draw(cell, x, y_row)
                    x += item.right
                else:
                    x -= item.left
                    terminals += item.draw(cell, x, y_row)
                    x += item.right + ITEM_GAP
                top = max(top, item.top)
            if std:
                # rails carried past the row's right end and taken up there
                box(cell, "Metal1", x, y_row - 0.22, x + 1.0, y_row + 0.22)
                box(cell, "Metal1", x, y_row + STD_HEIGHT - 0.22, x + 1.0, y_row + STD_HEIGHT + 0.22)
                terminals.append(Terminal(x + 0.35, landing(cell, x + 0.35, y_row), "VSS"))
                terminals.append(Terminal(x + 0.8, landing(cell, x + 0.8, y_row + STD_HEIGHT), "VDD"))
            if nwell:
                box(cell, "NWell", x_start - 0.31, y_row + bottom, x - ITEM_GAP + 0.31, y_row + top - 1.0)
            order = {net: index for index, net in enumerate(first)}
            nets = sorted({t.net for t in terminals}, key=lambda n: (not is_power(n), order.get(n, len(first)), n))
            track_y = y_row + top + CHANNEL_GAP
            tracks = {}
            for net in nets:
                half = POWER_WIDTH / 2 if is_power(net) else 0.1
                track_y += half
                tracks[net] = track_y
                track_y += half + self.pitch - 0.2
            for t in terminals:
                box(cell, "Metal3", t.x - 0.1, t.y - 0.145, t.x + 0.1, tracks[t.net] + 0.145)
                via2(cell, t.x, tracks[t.net])
            channels.append((tracks, terminals))
            y = track_y + 0.5

        # spine: a Metal3 line for every net that leaves its channel, in port order first.
        # In a block the ports run up to the top edge, where the level above takes them; at the
        # top level a port is only labelled, on its spine line or else on its track.
        counts = {}
        for tracks, _ in channels:
            for net in tracks:
                counts[net] = counts.get(net, 0) + 1
        ordered = [n for n in self.ports] + sorted(n for n in counts if n not in self.ports)
        spine_nets = [n for n in ordered if counts.get(n, 0) > 1 or (n in self.ports and not self.top)]
        spine_x = {}
        x = right_edge + 1.0
        for net in spine_nets:
            half = POWER_WIDTH / 2 if is_power(net) else 0.1
            extra = APART_GAP if net in self.apart else 0.0
            x += half + extra
            spine_x[net] = x
            x += half + self.pitch - 0.2 + extra
        top_edge = y
        spans = {}
        for net in spine_nets:
            ys = [tracks[net] for tracks, _ in channels if net in tracks]
            half = POWER_WIDTH / 2 if is_power(net) else 0.1
            low = min(ys) if ys else top_edge - 1.0
            high = top_edge if net in self.ports and not self.top else max(ys)
            box(cell, "Metal3", spine_x[net] - half, low - 0.145, spine_x[net] + half, high + 0.145)
            spans[net] = (low, high)
            if net in self.ports:
                box(cell, "Metal3.pin", spine_x[net] - half, high - 0.5, spine_x[net] + half, high + 0.145)
                cell.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans(nm(spine_x[net]), nm(high - 0.2))))

        # tracks, from their first riser to their spine line
        for tracks, terminals in channels:
            for net, track_y in tracks.items():
                xs = [t.x for t in terminals if t.net == net]
                if net in spine_x:
                    xs.append(spine_x[net])
                    via2(cell, spine_x[net], track_y)
                half = POWER_WIDTH / 2 if is_power(net) else 0.1
                x1, x2 = min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.6)
                box(cell, "Metal2", x1, track_y - half, x2, track_y + half)
                if net in self.ports and net not in spine_x:
                    box(cell, "Metal2.pin", x2 - 0.5, track_y - half, x2, track_y + half)
                    cell.shapes(layer["Metal2.pin"]).insert(pya.Text(net, pya.Trans(nm(x2 - 0.25), nm(track_y))))

        self.spine_x = spine_x
        self.spine_span = spans
        self.spine_end = x
        self.tracks = [tracks for tracks, _ in channels]
        self.top_edge = top_edge
        return self


# the blocks
def ramp_coarse():
    block = Block("ramp_coarse", ["OUTP", "OUTN", "EC", "ECB", "VBP", "VBPC", "VBN", "VBNC", "VDD", "VSS"],
                  apart=["OUTN"])

    # sink: 118 fingers of 2 um, the bias unit's own width, so the mirror copies its current
    sink = [nmos(60, 0.5, 30, "SN", "VBN", "VSS"), nmos(58, 0.5, 29, "SN", "VBN", "VSS")]
    block.row(tapped(sink))
    block.row(tapped(sink) + [nmos(50, 0.13, 10, "DN", "VBNC", "SN"), nmos(5, 0.13, 2, "OUTN", "EC", "DN"),
                              tap("ptap1", "VSS")])

    # source: 100 fingers of 2 um
    source = [pmos(50, 0.5, 25, "SP", "VBP", "VDD")] * 2
    block.row(tapped(source, "ntap1", "VDD"), nwell=True)
    block.row(tapped(source, "ntap1", "VDD") + [pmos(100, 0.13, 25, "DP", "VBPC", "SP"),
                                                 pmos(10, 0.13, 2, "OUTP", "ECB", "DP"), tap("ntap1", "VDD")],
              nwell=True)
    return block.build()


def ramp_fine():
    # EF and EFB always move in opposite directions, so a quiet line or track keeps them apart everywhere
    block = Block("ramp_fine", ["OUTP", "OUTN", "EF", "VBN", "EFB", "VBP", "VBPC", "VBNC", "VDD", "VSS"],
                  apart=["OUTP", "OUTN"])

    # sink, with the steering pair and the two cascodes drawn alike
    block.row([tap("ptap1", "VSS"),
               nmos(18, 0.5, 9, "SN", "VBN", "VSS"),
               nmos(4, 0.13, 2, "CN", "EF", "SN"),
               nmos(12, 0.26, 6, "OUTP", "VBNC", "CN"),
               nmos(1, 0.13, 1, "CN", "EFB", "SN"),
               nmos(12, 0.26, 6, "VDD", "VBNC", "CND"),
               nmos(4, 0.13, 2, "CND", "EFB", "SN"),
               tap("ptap1", "VSS")], first=["EF", "CN", "EFB", "SN", "OUTP"])

    # source, the same arrangement
    block.row([tap("ntap1", "VDD"),
               pmos(16, 0.5, 8, "SP", "VBP", "VDD"),
               pmos(8, 0.13, 2, "CP", "EFB", "SP"),
               pmos(28, 0.26, 14, "OUTN", "VBPC", "CP"),
               pmos(2, 0.13, 1, "CP", "EF", "SP"),
               tap("ntap1", "VDD"),
               pmos(28, 0.26, 14, "VSS", "VBPC", "CPD"),
               pmos(8, 0.13, 2, "CPD", "EF", "SP"),
               tap("ntap1", "VDD")], nwell=True, first=["EF", "CP", "EFB", "SP", "OUTN"])
    return block.build()


def latch_group(items, nwell=False, std=False):
    """Items side by side as one item of a row, so that standard cells, NMOS and PMOS can share a row and
    its channel. Standard cells abut and get their own rail ties, and PMOS get a well of their own."""
    origins = []
    x = 0.0
    for item in items:
        if std:
            origins.append(x)
            x += item.right
        else:
            origins.append(x - item.left)
            x += item.right - item.left + ITEM_GAP
    width = x + 1.0 if std else x - ITEM_GAP
    bottom, top = min(item.bottom for item in items), max(item.top for item in items)
    margin = 0.31 if nwell else 0.0
    # the kit cells' wells reach 0.24 um past their boundary, and another well must stay 0.62 um away
    left = -0.3 if std else -margin

    def draw(cell, x0, y):
        terminals = []
        for item, origin in zip(items, origins):
            terminals += item.draw(cell, x0 + origin, y)
        if std:
            end = x0 + width - 1.0
            box(cell, "Metal1", end, y - 0.22, end + 1.0, y + 0.22)
            box(cell, "Metal1", end, y + STD_HEIGHT - 0.22, end + 1.0, y + STD_HEIGHT + 0.22)
            terminals.append(Terminal(end + 0.35, landing(cell, end + 0.35, y), "VSS"))
            terminals.append(Terminal(end + 0.8, landing(cell, end + 0.8, y + STD_HEIGHT), "VDD"))
        if nwell:
            box(cell, "NWell", x0 - margin, y + bottom, x0 + width + margin, y + top - 1.0)
        return terminals

    return Item(left, width + margin, bottom, top, draw)


# phase latch
LATCH_PITCH = 0.7     # its tracks; 0.6 gave 0.2 to 0.4 fF more on EN, START and ARM, 0.8 no less
RAIL_WIDTH = 0.4      # its supply rails on Metal2
RISER_SPACE = 0.41    # Metal3 risers closer than this must not overlap
PORT_SPACE = 0.45     # between port lines, which the core carries on up on risers of its own
PORT_ZONE = 12.0      # ports stand this close to the right edge, clear of the preset switches on the coarse latch


def welled(item):
    """A PMOS item without its own side margins, for a group whose one well encloses it."""
    return Item(item.left + 0.31, item.right - 0.31, item.bottom, item.top, item.draw)


def pad(cell, terminal):
    """Metal3 over a terminal's Via2 that takes no riser, of the minimum area."""
    box(cell, "Metal3", terminal.x - 0.1, terminal.y - 0.145, terminal.x + 0.1, terminal.y + 0.605)


def supplied_row(cell, items, right, supply, joined=()):
    """Items side by side, ending at right, over a Metal2 rail that their supply terminals are strapped down
    to. Neighbouring bars of a joined net at one height are tied on Metal2 and keep one terminal. Returns the
    top of the highest signal landing, which the channel's tracks must clear, the terminals left for the
    channel and all terminals."""
    # items 0.36 um above the rail, where their lowest landings clear it
    width = sum(item.right - item.left for item in items) + ITEM_GAP * (len(items) - 1)
    x, y = right - width, RAIL_WIDTH + 0.36
    terminals = []
    for item in items:
        x -= item.left
        terminals += item.draw(cell, x, y)
        x += item.right + ITEM_GAP
    box(cell, "Metal2", right - width, 0, right, RAIL_WIDTH)
    for t in terminals:
        if t.net == supply:
            box(cell, "Metal3", t.x - 0.1, RAIL_WIDTH / 2 - 0.145, t.x + 0.1, t.y + 0.145)
            via2(cell, t.x, RAIL_WIDTH / 2)

    # The tie runs along the bar height, so nothing may stand between the two terminals near that height. A
    # gate landing above a bar of the same finger width is 0.9 um up and clears it.
    kept = []
    for net in sorted({t.net for t in terminals} - {supply}):
        run = sorted((t for t in terminals if t.net == net), key=lambda t: t.x)
        kept.append(run[0])
        for before, t in zip(run, run[1:]):
            if net in joined and abs(t.y - before.y) < 1e-6 and not any(
                    before.x < other.x < t.x and abs(other.y - t.y) < 0.86 for other in terminals):
                box(cell, "Metal2", before.x - 0.1, t.y - 0.1, t.x + 0.1, t.y + 0.1)
                pad(cell, t)
            else:
                kept.append(t)
    return max(t.y for t in terminals if not is_power(t.net)) + 0.2, kept, terminals


def track_levels(lower, upper, ports):
    """Levels of the channel's tracks, counted from the bottom, packed left edge first. A riser from the row
    below must end under any riser from the row above, or port line, that it would meet."""
    spans = {}
    for t in lower + upper:
        spans.setdefault(t.net, []).append(t.x)
    for net, x in ports.items():
        spans[net].append(x)
    ends = {net: (min(xs) - 0.145, max(max(xs) + 0.145, min(xs) + 0.6)) for net, xs in spans.items()}
    under = {net: set() for net in spans}
    for low in lower:
        for high in upper + [Terminal(x, 0, net) for net, x in ports.items()]:
            if low.net != high.net and abs(low.x - high.x) < RISER_SPACE:
                under[high.net].add(low.net)
    levels, level = {}, 0
    while len(levels) < len(spans):
        reach = None
        for net in sorted(spans, key=lambda n: ends[n][0]):
            if net in levels or not under[net] <= {n for n in levels if levels[n] < level}:
                continue
            if reach is None or ends[net][0] >= reach + 0.21:
                levels[net] = level
                reach = ends[net][1]
        if reach is None:
            raise ValueError(f"phase_latch: the risers of {sorted(set(spans) - set(levels))} block each other")
        level += 1

    # Then each track moves to the free level that shortens its risers and port line most: a net with more
    # terminals below than above wants a low level.
    pull = {net: sum(t.net == net for t in lower) - sum(t.net == net for t in upper) - (net in ports)
            for net in spans}
    moved = True
    while moved:
        moved = False
        for net in sorted(spans):
            for target in sorted(range(level), key=lambda k: k * pull[net]):
                if target * pull[net] >= levels[net] * pull[net]:
                    break
                fits = all(levels[other] != target or ends[other][0] >= ends[net][1] + 0.21
                           or ends[net][0] >= ends[other][1] + 0.21 for other in spans if other != net)
                ordered = (all(levels[low] < target for low in under[net])
                           and all(levels[high] > target for high in spans if net in under[high]))
                if fits and ordered:
                    levels[net] = target
                    moved = True
                    break
    return levels, ends


def port_columns(nets, terminals, upper, right):
    """A column for each port line, up through the upper row where no riser or strap of it stands, as close
    to its net's terminals as the port zone allows. nets are in the order they choose."""
    low = right - PORT_ZONE
    free = [x / 200 for x in range(math.ceil(low * 200), math.floor((right - 0.1) * 200) + 1, 10)
            if all(abs(x / 200 - t.x) >= RISER_SPACE for t in upper)]
    columns = {}
    for net in nets:
        xs = [t.x for t in terminals if t.net == net]
        choices = [x for x in free if all(abs(x - other) >= PORT_SPACE for other in columns.values())]
        if not choices:
            raise ValueError(f"phase_latch: no column left for the port {net}")
        columns[net] = min(choices, key=lambda x: max(0, min(xs) - x) + max(0, x - max(xs)))
    return columns


def phase_latch():
    ports = ["START", "TRIP", "STOP", "EN", "ENB", "DONE", "ARM", "VDD", "VSS"]
    block = Block("phase_latch", ports)
    cell = block.cell
    upper_cell = layout.create_cell("phase_latch_upper")

    # Two rows face one channel: NMOS and kit cells below, PMOS and kit cells above, drawn upside down so that
    # their terminals point down into it. Each row's own supply is a rail along the cell's outer edge. The
    # kit cells of both rows end at one x, where the VSS line and the VDD strap pass through their rail ties.
    # Internal nets are named in lower case.

    # We picked the order and each device's drain side for the least wiring on EN, TRIP, se, sp, off, START
    # and ARM on the extraction. Drain and source are swapped where that joins a net to its neighbour's bar
    # (sf1, sf2, se, sp, EN) or shortens a riser, and the kit cells on TRIP, EN, ARM and START stand right of
    # the enable devices, in the port zone.
    lower = [latch_group([nmos(6, 0.13, 4, "sf2", "doneb", "VSS"),
                          nmos(6, 0.13, 4, "sf2", "stopb", "sf1"),
                          nmos(6, 0.13, 4, "off", "START", "sf1"),
                          nmos(2, 0.13, 1, "VSS", "off", "EN"),
                          nmos(6, 0.13, 2, "VSS", "ARM", "se"),
                          nmos(6, 0.13, 2, "EN", "TRIP", "se")]),
             latch_group([stdcell("sg13g2_inv_1", {"A": "STOP", "Y": "stopb"}),
                          stdcell("sg13g2_inv_1", {"A": "TRIP", "Y": "tripb"}),
                          stdcell("sg13g2_inv_4", {"A": "EN", "Y": "ENB"}),
                          stdcell("sg13g2_nand2_1", {"A": "START", "B": "tripb", "Y": "setarmb"}),
                          stdcell("sg13g2_nand2_2", {"A": "setdoneb", "B": "doneb", "Y": "DONE"})], std=True)]
    upper = [latch_group([tap("ntap1", "VDD"),
                          welled(pmos(1, 0.13, 1, "VDD", "doneb", "off")),
                          welled(pmos(1, 0.13, 1, "off", "stopb", "VDD")),
                          welled(pmos(1, 0.13, 1, "VDD", "START", "off")),
                          welled(pmos(12, 0.13, 6, "VDD", "off", "sp")),
                          welled(pmos(4, 0.13, 2, "EN", "ARM", "sp")),
                          welled(pmos(4, 0.13, 2, "EN", "TRIP", "sp"))], nwell=True),
             latch_group([stdcell("sg13g2_nand2_2", {"A": "ARM", "B": "TRIP", "Y": "setdoneb"}),
                          stdcell("sg13g2_nand2_1", {"A": "setarmb", "B": "armb", "Y": "ARM"}),
                          stdcell("sg13g2_nand2_1", {"A": "START", "B": "ARM", "Y": "armb"}),
                          stdcell("sg13g2_nand2_1", {"A": "START", "B": "DONE", "Y": "doneb"})], std=True)]
    right = max(sum(item.right - item.left for item in row) + ITEM_GAP * (len(row) - 1) for row in (lower, upper))
    joined = ("se", "sp", "sf1", "sf2", "EN", "off")
    lower_top, lower_terminals, _ = supplied_row(cell, lower, right, "VSS", joined)
    upper_top, upper_terminals, upper_all = supplied_row(upper_cell, upper, right, "VDD", joined)
    ties = {t.net: t for t in lower_terminals + upper_terminals if is_power(t.net)}
    lower_terminals = [t for t in lower_terminals if not is_power(t.net)]
    upper_terminals = [t for t in upper_terminals if not is_power(t.net)]

    # nets joined wholly at the devices keep out of the channel
    signal = ["START", "TRIP", "STOP", "EN", "ENB", "DONE", "ARM"]
    count = {}
    for t in lower_terminals + upper_terminals:
        count[t.net] = count.get(t.net, 0) + 1
    for t in lower_terminals:
        if count[t.net] == 1 and t.net not in signal:
            pad(cell, t)
    for t in upper_terminals:
        if count[t.net] == 1 and t.net not in signal:
            pad(upper_cell, t)
    lower_terminals = [t for t in lower_terminals if count[t.net] > 1 or t.net in signal]
    upper_terminals = [t for t in upper_terminals if count[t.net] > 1 or t.net in signal]

    # port lines
    # They rise through the upper row within the port zone, the critical nets choosing first. The core takes
    # DONEC and DONEF along the top edge on Metal4 from START and DONE to the middle of EN and ENB and away
    # from it, so START must lie left of that middle and DONE right of it, both clear of its Metal4.
    blocked = upper_all + [Terminal(ties[net].x, 0, net) for net in ("VSS", "VDD")]
    spine_x = port_columns(["EN", "TRIP", "START", "ARM", "ENB", "DONE", "STOP"],
                           lower_terminals + upper_terminals, blocked, right)
    middle = (spine_x["EN"] + spine_x["ENB"]) / 2
    if not spine_x["START"] + 0.5 <= middle <= spine_x["DONE"] - 0.5:
        raise ValueError(f"phase_latch: ports in an order the core cannot take: {spine_x}")

    # channel
    levels, ends = track_levels(lower_terminals, upper_terminals, spine_x)
    first = lower_top + 0.31
    track_y = {net: first + LATCH_PITCH * level for net, level in levels.items()}
    flip = first + LATCH_PITCH * max(levels.values()) + 0.31 + upper_top
    cell.insert(pya.CellInstArray(upper_cell.cell_index(), pya.Trans(pya.Trans.M0, 0, nm(flip))))
    upper_terminals = [Terminal(t.x, flip - t.y, t.net) for t in upper_terminals]
    for net, (x1, x2) in ends.items():
        box(cell, "Metal2", x1, track_y[net] - 0.1, x2, track_y[net] + 0.1)
    for t in lower_terminals + upper_terminals:
        y = track_y[t.net]
        box(cell, "Metal3", t.x - 0.1, min(t.y, y) - 0.145, t.x + 0.1, max(t.y, y) + 0.145)

    # Risers and port lines of one net can meet the track side by side. They share one Via2 there, under a
    # Metal3 bridge that fills the notch between them.
    for net, y in track_y.items():
        xs = sorted([t.x for t in lower_terminals + upper_terminals if t.net == net]
                    + ([spine_x[net]] if net in spine_x else []))
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < RISER_SPACE:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            box(cell, "Metal3", group[0] - 0.1, y - 0.145, group[-1] + 0.1, y + 0.145)
            via2(cell, group[0], y)

    # ports up to the top edge, the upper rail's outer side
    top_edge = flip
    spine_x.update({"VSS": ties["VSS"].x, "VDD": ties["VDD"].x})
    starts = {net: track_y[net] for net in signal}
    starts.update({"VSS": RAIL_WIDTH / 2, "VDD": ties["VDD"].y})
    for net in ports:
        x = spine_x[net]
        box(cell, "Metal3", x - 0.1, starts[net] - 0.145, x + 0.1, top_edge + 0.145)
        box(cell, "Metal3.pin", x - 0.1, top_edge - 0.5, x + 0.1, top_edge + 0.145)
        cell.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans(nm(x), nm(top_edge - 0.2))))

    block.spine_x = spine_x
    block.spine_span = {net: (starts[net], top_edge) for net in ports}
    block.top_edge = top_edge
    return block


def zcd_fine():
    # X leaves on the right-hand end of the spine, where the core takes it straight up to the coarse detector
    block = Block("zcd_fine", ["VBN", "VBNC", "VDD", "VSS", "XP", "XN"], apart=["XP", "XN"])

    # tails as units of 2 um, the bias unit's own finger: 60 for the first stage with its cascode,
    # then 24, 24 and 12
    block.row(tapped([nmos(60, 0.5, 30, "S1", "VBN", "VSS"), nmos(30, 0.13, 15, "T1", "VBNC", "S1")]))
    block.row(tapped([nmos(60, 0.5, 30, "S1", "VBN", "VSS"), nmos(24, 0.5, 12, "S4", "VBN", "VSS")]))
    block.row(tapped([nmos(48, 0.5, 24, "T2", "VBN", "VSS"), nmos(48, 0.5, 24, "T3", "VBN", "VSS")]))

    # Every signal node lives in one row, in signal order from the output on the left to the input pair
    # on the right, and is joined on a short local track of its own just above the devices. The slicer
    # node N and the mirror node M take the lowest tracks. The mirror is P Q R R Q P (XM15, XM16, XM19), so
    # the replica shares its centroid, and the loads hang down beside the second stage with their signal
    # ends level with the device tops.
    p, q, r = (pmos(2, 0.13, 1, "G", "G", "VDD"), pmos(2, 0.13, 1, "M", "G", "VDD"),
               pmos(2, 0.13, 1, "N", "M", "VDD"))
    mirror = well([tap("ntap1", "VDD"), pmos(4, 0.13, 2, "TRIPF", "N", "VDD"), p, q, r, r, q, p,
                   pmos(2, 0.13, 1, "VDD", "VDD", "VDD"), tap("ntap1", "VDD")])
    c, e = nmos(2, 0.13, 1, "M", "ON2", "T3"), nmos(2, 0.13, 1, "G", "OP2", "T3")
    a, b = nmos(2, 0.13, 1, "OP2", "ON", "T2"), nmos(2, 0.13, 1, "ON2", "OP", "T2")
    dummy = nmos(2, 0.13, 1, "VSS", "VSS", "VSS")
    loads = [hung(rppd(1, 8, "OP2", "VDD")), hung(rppd(1, 8.5, "OP", "VDD")),
             hung(rppd(1, 14.05, "ON", "VDD")), hung(rppd(1, 8, "ON2", "VDD"))]

    # input pair in 12-finger units, ABBA about a centre tap with shorted dummies at the ends
    first, second = nmos(24, 0.2, 12, "OP", "XP", "T1"), nmos(24, 0.2, 12, "ON", "XN", "T1")
    pair_dummy = nmos(4, 0.2, 2, "VSS", "VSS", "VSS")

    # XN takes the channel's lowest track, away from XP, so that the two inputs do not run side by side
    drawn = []
    levels = {"N": 0, "ON2": 0, "M": 1, "ON": 1, "TRIPF": 2, "OP2": 2, "G": 3, "OP": 3}
    block.row([local(
        [tap("ptap1", "VSS"), nmos(6, 0.13, 3, "N", "VBNC", "S4"), nmos(2, 0.13, 1, "TRIPF", "N", "VSS"), mirror,
         tap("ptap1", "VSS"), e, c, c, e, dummy, a, b, b, a, dummy] + loads +
        [tap("ptap1", "VSS"), pair_dummy, first, second, tap("ptap1", "VSS"), second, first, pair_dummy,
         tap("ptap1", "VSS")], levels, drawn)], first=["XN"])
    block.build()

    # TRIPF goes straight up from XM22's drain to the top edge, towards the latch on the left
    out = max((t for t in drawn if t.net == "TRIPF"), key=lambda t: t.x)
    box(block.cell, "Metal3", out.x - 0.1, out.y - 0.145, out.x + 0.1, block.top_edge + 0.145)
    box(block.cell, "Metal3.pin", out.x - 0.1, block.top_edge - 0.5, out.x + 0.1, block.top_edge + 0.145)
    block.cell.shapes(layer["Metal3.pin"]).insert(pya.Text("TRIPF", pya.Trans(nm(out.x), nm(block.top_edge - 0.2))))
    block.spine_x["TRIPF"] = out.x
    return block


LOCAL_PITCH = 1.0
LOCAL_GAP = 2.0      # keeps the row's wide supply tracks off the local tracks


def hung(item, top=3.33):
    """An item lowered so that its top is level with the tops of 2 um devices."""
    drop = item.top - top
    return Item(item.left, item.right, item.bottom - drop, top, lambda cell, x, y: item.draw(cell, x, y - drop))


def local(items, levels, drawn):
    """Items side by side with their signal nets joined on local Metal2 tracks right above them; levels gives
    each such net its track, counted from the lowest. Nets that share a level must not overlap, which is not
    checked. Other nets go on to the row's channel."""
    width = sum(item.right - item.left for item in items) + ITEM_GAP * (len(items) - 1)
    bottom, top = min(item.bottom for item in items), max(item.top for item in items)
    base = top + 0.3
    height = base + LOCAL_PITCH * max(levels.values()) + LOCAL_GAP

    def draw(cell, x, y):
        terminals = []
        for item in items:
            x -= item.left
            terminals += item.draw(cell, x, y)
            x += item.right + ITEM_GAP
        drawn.extend(terminals)
        for net, level in levels.items():
            xs = [t.x for t in terminals if t.net == net]
            track_y = y + base + LOCAL_PITCH * level
            box(cell, "Metal2", min(xs) - 0.145, track_y - 0.1, max(max(xs) + 0.145, min(xs) + 0.6), track_y + 0.1)
            for t in terminals:
                if t.net == net:
                    box(cell, "Metal3", t.x - 0.1, t.y - 0.145, t.x + 0.1, track_y + 0.145)
                    via2(cell, t.x, track_y)
        return [t for t in terminals if t.net not in levels]

    return Item(0, width, bottom, height, draw)


def well(items):
    """PMOS items side by side in an NWell of their own, so they can share a row with NMOS."""
    width = sum(item.right - item.left for item in items) + ITEM_GAP * (len(items) - 1)
    bottom, top = min(item.bottom for item in items), max(item.top for item in items)

    def draw(cell, x, y):
        terminals = []
        for item in items:
            x -= item.left
            terminals += item.draw(cell, x, y)
            x += item.right + ITEM_GAP
        box(cell, "NWell", x - ITEM_GAP - width, y + bottom, x - ITEM_GAP, y + top - 1.0)
        return terminals

    return Item(0, width, bottom, top, draw)


def zcd_coarse():
    block = Block("zcd_coarse", ["ENC", "VBN", "VDD", "VSS", "XP", "XN"], apart=["XP", "XN"])

    # tail of 110 units of 2 um, the bias unit's own finger, alone in the two bottom rows
    for width in (56, 54):
        block.row(tapped([nmos(width, 0.5, width // 2, "S", "VBN", "VSS")] * 2))

    # Everything on A, B and T shares the top row, so none of them needs the spine. From the left: the
    # inverter, the mirror as XM4 split 2 + 2 about XM3, the pair as XM1 split 7 + 7 about XM2, the switch.
    # The row's supplies take local names, which puts their tracks above the signal tracks and keeps the
    # risers of A, B and T short. XM8 has four fingers so that a source, not TRIPC, lies beside its gate
    # pad, and XM5 has 1.6 um fingers to keep the row no taller than the mirror.
    a2, a7 = pmos(3, 0.13, 2, "A", "B", "VDDL"), nmos(7, 0.3, 7, "A", "XP", "T")
    dummy = nmos(1, 0.3, 1, "VSSL", "VSSL", "VSSL")
    drawn = []
    block.row([recorded(item, drawn, hidden=["TRIPC"]) for item in [
        tap("ptap1", "VSSL"), nmos(0.3, 0.13, 1, "TRIPC", "A", "VSSL"),
        well([tap("ntap1", "VDDL"), pmos(6, 0.13, 4, "TRIPC", "A", "VDDL"), pmos(0.5, 0.13, 1, "A", "ENC", "VDDL"),
              a2, pmos(6, 0.13, 4, "B", "B", "VDDL"), a2, tap("ntap1", "VDDL")]),
        tap("ptap1", "VSSL"), dummy, a7, nmos(15, 0.3, 15, "B", "XN", "T"), a7, dummy,
        tap("ptap1", "VSSL"), nmos(8, 0.13, 5, "T", "ENC", "S"), tap("ptap1", "VSSL")]])
    block.build()

    # local supplies out to the spine
    for local, net in (("VDDL", "VDD"), ("VSSL", "VSS")):
        last = max((t for t in drawn if t.net == local), key=lambda t: t.x)
        y, x = riser_end(block, last), block.spine_x[net]
        box(block.cell, "Metal2", last.x, y - 0.1, x + 0.145, y + 0.1)
        via2(block.cell, x, y)
        box(block.cell, "Metal3", x - POWER_WIDTH / 2, y - 0.145, x + POWER_WIDTH / 2, block.top_edge)

    # TRIPC
    # The inverter's drains are joined on Metal2 below the channel, passing under XM9's gate landing, and
    # TRIPC leaves straight up from XM8 towards the latch, which sits left of this block in the core. It
    # must not leave from XM9, where it would run beside A's riser: every fF between A and TRIPC is
    # multiplied by the inverter's gain and costs more loop delay than any other wire.
    near, far = sorted((t for t in drawn if t.net == "TRIPC"), key=lambda t: t.y)
    y, jog = near.y - 0.45, near.x + 1.5
    box(block.cell, "Metal2", near.x - 0.1, y - 0.1, jog + 0.1, y + 0.1)
    box(block.cell, "Metal2", jog - 0.1, y - 0.1, jog + 0.1, far.y + 0.1)
    box(block.cell, "Metal2", jog - 0.1, far.y - 0.1, far.x, far.y + 0.1)
    box(block.cell, "Metal3", near.x - 0.1, near.y - 0.6, near.x + 0.1, near.y + 0.145)
    box(block.cell, "Metal3", far.x - 0.1, far.y - 0.145, far.x + 0.1, block.top_edge + 0.145)
    box(block.cell, "Metal3.pin", far.x - 0.1, block.top_edge - 0.5, far.x + 0.1, block.top_edge + 0.145)
    block.cell.shapes(layer["Metal3.pin"]).insert(pya.Text("TRIPC", pya.Trans(nm(far.x), nm(block.top_edge - 0.2))))
    block.spine_x["TRIPC"] = far.x
    return block


def recorded(item, terminals, hidden=()):
    """The item, keeping a copy of the terminals it draws. Terminals on hidden nets get no riser."""
    draw = item.draw

    def keep(cell, x, y):
        drawn = draw(cell, x, y)
        terminals.extend(drawn)
        return [t for t in drawn if t.net not in hidden]

    item.draw = keep
    return item


def riser_end(block, terminal):
    """The y of the track that the riser from a terminal was drawn to."""
    for shape in block.cell.shapes(layer["Metal3"]).each():
        if shape.box.left == nm(terminal.x - 0.1) and shape.box.bottom == nm(terminal.y - 0.145):
            return shape.box.top / 1000 - 0.145


# capacitor array
layer.update({name: layout.layer(*number) for name, number in {
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}.items()})

UNIT_PITCH_X = 15.5   # one TopMetal1 track in every column gap, 1.64 wide with 3.15 to either plate
UNIT_PITCH_Y = 12.0   # top plates 4.44 apart
# TopMetal1 couples strongly sideways, so the units stand further apart than the rules need, to keep the
# coupling of X to its own tracks, to the other side and to the dummies low.
TOP_WIDTH = 1.64      # TopMetal1 tracks
STUB_HEIGHT = 2.0     # TopMetal1 stubs and straps from a top plate


def cut(cell, name, x, y, size=0.19):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strip(cell, name, x1, y1, x2, y2, half):
    """A horizontal or vertical wire between two points, half its width either side of them."""
    if x1 == x2:
        box(cell, name, x1 - half, y1, x2 + half, y2)
    else:
        box(cell, name, x1, y1 - half, x2, y2 + half)


def caps():
    block = Block("caps", ["XP", "XN", "BSP", "BSN", "BAP", "BAN", "VSS"])
    cell = block.cell
    unit = pcell("cmim", w="8.165u", l="8.165u")
    mim = shapes_of(unit, "MIM")[0][2]
    plate_low, _, plate_high, _ = shapes_of(unit, "TopMetal1")[0]
    centre = (plate_low + plate_high) / 2
    pattern = ["SP AP AN SN", "AN SN SP AP", "AP SP SN AN", "SN AN AP SP"]
    kinds = {(row + 1, column + 1): kind for row, line in enumerate(pattern) for column, kind in enumerate(line.split())}

    def place(row, column):
        return column * UNIT_PITCH_X, (5 - row) * UNIT_PITCH_Y

    def gap_x(gap):
        return gap * UNIT_PITCH_X + (plate_high + UNIT_PITCH_X + plate_low) / 2

    for row in range(6):
        for column in range(6):
            x, y = place(row, column)
            cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(nm(x), nm(y))))

    # dummy ring
    # Every dummy ties its top plate outwards onto a Metal5 frame that also joins the bottom plates.
    # The TopVia1 of a tie stays 0.6 um off its MIM.
    right, top = 5 * UNIT_PITCH_X + mim, 5 * UNIT_PITCH_Y + mim
    for x1, y1, x2, y2 in ((-1.2, -1.2, -0.6, top + 1.2), (right + 0.6, -1.2, right + 1.2, top + 1.2),
                           (-1.2, -1.2, right + 1.2, -0.6), (-1.2, top + 0.6, right + 1.2, top + 1.2)):
        box(cell, "Metal5", x1, y1, x2, y2)
    for row in range(6):
        for column in range(6):
            if (row, column) in kinds:
                continue
            dx, dy = (0, 1) if row == 0 else (0, -1) if row == 5 else (-1, 0) if column == 0 else (1, 0)
            x, y = place(row, column)
            ends = {1: (plate_high, mim + 0.81), -1: (plate_low, -0.81), 0: (centre, centre)}
            (edge_x, via_x), (edge_y, via_y) = ends[dx], ends[dy]
            cut(cell, "TopVia1", x + via_x, y + via_y, 0.42)
            strip(cell, "TopMetal1", x + edge_x, y + edge_y, x + via_x + dx * 0.63, y + via_y + dy * 0.63, 0.85)

    # top plates
    # Both sides are joined on TopMetal1 alone, so their tracks must not cross. Tracks take gaps 0, 1, 2 and 4
    # (gap n lies right of column n) and gap 3 holds one strap per row. Each side then has two tracks, and
    # each capacitor has three stubs, two strap ends and three units facing the other side's track.
    tracks = {0: "XN", 1: "XP", 2: "XN", 4: "XP"}
    track_low = {}
    for (row, column), kind in kinds.items():
        x, y = place(row, column)
        y += centre
        net = "X" + kind[1]
        for gap, edge in ((column - 1, x + plate_low), (column, x + plate_high)):
            if tracks.get(gap) == net:
                strip(cell, "TopMetal1", edge, y, gap_x(gap), y, STUB_HEIGHT / 2)
                track_low[gap] = min(track_low.get(gap, y), y - STUB_HEIGHT / 2)
        if column == 3:
            strip(cell, "TopMetal1", x + plate_high, y, x + UNIT_PITCH_X + plate_low, y, STUB_HEIGHT / 2)

    # the tracks leave between the top dummies and each side's pair is joined on Metal5 above the frame, the
    # two bars 3.4 um apart where they overlap
    bar_y = {"XN": top + 3.2, "XP": top + 6.6}
    port_x = {"XP": gap_x(1) + 1.5, "XN": gap_x(2) - 1.5}
    for net, y in bar_y.items():
        gaps = [gap for gap in tracks if tracks[gap] == net]
        strip(cell, "Metal5", gap_x(min(gaps)) - 0.5, y, gap_x(max(gaps)) + 0.5, y, 0.4)
        for gap in gaps:
            strip(cell, "TopMetal1", gap_x(gap), track_low[gap], gap_x(gap), y + 0.63, TOP_WIDTH / 2)
            cut(cell, "TopVia1", gap_x(gap), y, 0.42)
        cut(cell, "Via4", port_x[net], y)
        box(cell, "Metal4", port_x[net] - 0.3, y - 0.3, port_x[net] + 0.3, y + 0.3)
        cut(cell, "Via3", port_x[net], y)
    top_edge = max(bar_y.values()) + 1.4

    # bottom plates
    # Each unit has a line of its own, in a place under its row set by its column, from its plate to its
    # spine line. A capacitor has one unit in every column, so all four get the same length of line and
    # the same six crossings under other plates. The spine keeps the two sides apart with VSS. The lines run
    # on Metal3, which couples to the plates above far less than Metal4 would, and turn up to Metal4 only
    # to cross the spine.
    spine_x = dict(port_x)
    x = right + 2.0
    for net in ("BSP", "BAP", "VSS", "BAN", "BSN"):
        half = POWER_WIDTH / 2 if is_power(net) else 0.1
        spine_x[net] = x + half
        x += 2 * half + 3.0
    low_end = {}
    turn = right + 1.3
    for (row, column), kind in kinds.items():
        x, y = place(row, column)
        y += centre + 2.4 * column - 6.0
        net = "B" + kind
        strip(cell, "Metal3", x - 0.45, y, turn + 0.15, y, 0.1)
        for via_x in (x - 0.3, x + mim + 0.3):
            cut(cell, "Via4", via_x, y)
            cut(cell, "Via3", via_x, y)
            box(cell, "Metal4", via_x - 0.2, y - 0.2, via_x + 0.2, y + 0.2)
        cut(cell, "Via3", turn, y)
        strip(cell, "Metal4", turn - 0.15, y, spine_x[net] + 0.3, y, 0.1)
        cut(cell, "Via3", spine_x[net], y)
        low_end[net] = min(low_end.get(net, y), y - 0.145)

    # VSS from the frame's top right corner
    y = top + 0.9
    box(cell, "Metal5", right + 0.6, y - 0.3, spine_x["VSS"] + 0.4, y + 0.3)
    box(cell, "Metal4", spine_x["VSS"] - 0.4, y - 0.3, spine_x["VSS"] + 0.4, y + 0.3)
    for dx in (-0.21, 0.21):
        cut(cell, "Via4", spine_x["VSS"] + dx, y)
        cut(cell, "Via3", spine_x["VSS"] + dx, y)
    low_end["VSS"] = y - 0.3
    low_end.update({net: y - 0.145 for net, y in bar_y.items()})

    # ports
    for net in block.ports:
        half = POWER_WIDTH / 2 if is_power(net) else 0.1
        x = spine_x[net]
        box(cell, "Metal3", x - half, low_end[net], x + half, top_edge + 0.145)
        box(cell, "Metal3.pin", x - half, top_edge - 0.5, x + half, top_edge + 0.145)
        cell.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans(nm(x), nm(top_edge - 0.2))))

    block.spine_x = spine_x
    block.top_edge = top_edge
    return block


def placed(block, pins, mirror=False):
    """A finished block as an item of the level above; pins maps its ports to that level's nets.
    A mirrored block keeps its extent and has its ports at mirrored places."""
    left, right = block.cell.bbox().left / 1000, block.cell.bbox().right / 1000

    def draw(cell, x, y):
        if mirror:
            cell.insert(pya.CellInstArray(block.cell.cell_index(), pya.Trans(pya.Trans.M90, nm(x + left + right), nm(y))))
            return [Terminal(x + left + right - block.spine_x[port], y + block.top_edge, net) for port, net in pins.items()]
        cell.insert(pya.CellInstArray(block.cell.cell_index(), pya.Trans(nm(x), nm(y))))
        return [Terminal(x + block.spine_x[port], y + block.top_edge, net) for port, net in pins.items()]

    # a wider gap than between devices, for the wells at the blocks' edges
    return Item(left - 0.5, right + 0.5, block.cell.bbox().bottom / 1000, block.top_edge, draw)


LATCH_ROOM = (44.435, 39.835)   # width and height of the phase latch's first drawing


def roomed(item):
    """A latch standing in the top right corner of the room its first drawing took. The core's wiring around the
    latches (OUT, the hand-off, the preset switches) was laid out for that room and stays as it was."""
    dx = LATCH_ROOM[0] - (item.right - item.left - 1.0)
    dy = LATCH_ROOM[1] - item.top
    return Item(item.left, item.right + dx, item.bottom, item.top + dy,
                lambda cell, x, y: item.draw(cell, x + dx, y + dy))


def core():
    # the long wires between blocks run at three times the pitch, to keep their coupling low
    block = Block("core", ["XP", "XN", "BSP", "BSN", "BAP", "BAN", "OUTP", "OUTN", "PHI2", "PRESET", "E2",
                           "VBN", "VBNC", "VBP", "VBPC", "VBNF", "VBPF", "VBND", "VDD", "VSS"], top=True, pitch=1.5)
    power = {"VDD": "VDD", "VSS": "VSS"}
    latch = phase_latch()

    # each loop in one row (ramp, latch, detector), so the trip and the switch drive stay short
    # X, OUT, the fine switch drive and DONEC into the fine latch are wired individually below, so they take no
    # track in the channels.
    fine, fine_latch, coarse_latch, coarse, switches, drivers, gates, detectors = [], [], [], [], [], [], [], {}
    out, x, drive = ["OUTP", "OUTN"], ["XP", "XN"], ["EF", "EFB"]
    block.row([recorded(placed(ramp_fine(), {"OUTP": "OUTP", "OUTN": "OUTN", "EF": "EF", "EFB": "EFB", "VBP": "VBPF",
                                             "VBPC": "VBPC", "VBN": "VBNF", "VBNC": "VBNC", **power}), fine, out + drive),
               recorded(roomed(placed(latch, {"START": "DONEC", "TRIP": "TRIPF", "STOP": "PHI2B", "EN": "EF",
                                              "ENB": "EFB", "DONE": "DONEF", **power})),
                        fine_latch, ["DONEC", "DONEF"] + drive),
               recorded(placed(zcd_fine(), {"XP": "XP", "XN": "XN", "TRIPF": "TRIPF", "VBN": "VBND", "VBNC": "VBNC",
                                            **power}), detectors.setdefault("fine", []), x)])

    # The preset switches, 20 um NMOS and 40 um PMOS, and their drivers stand on the coarse latch, next to the
    # coarse ramp's outputs and no higher than the ramp, so that the row and its risers keep their height.
    # One tap each is enough for the two switches, which leaves room for the drivers left of the latch's ports.
    presets = recorded(latch_group([tap("ptap1", "VSS"),
                                    recorded(nmos(20, 0.13, 10, "OUTP", "PRESETD", "VSS"), switches, out),
                                    well([tap("ntap1", "VDD"),
                                          recorded(pmos(40, 0.13, 20, "OUTN", "PRESETDB", "VDD"), switches, out)]),
                                    latch_group([stdcell("sg13g2_inv_8", {"A": "PRESETD", "Y": "PRESETDB"}),
                                                 stdcell("sg13g2_inv_4", {"A": "PRESETB", "Y": "PRESETD"})],
                                                std=True)]),
                       drivers, ["PRESETD", "PRESETDB"])

    # Phase control stands on the coarse detector, right of TRIPC, between the coarse latch and ENC's port,
    # raised level with the ramp's top so that its risers to the channel stay short. The two NORs come first,
    # nearest the latches, to keep DONEF and DONEC short.
    control = recorded(latch_group([stdcell("sg13g2_nor2_2", {"A": "PHI2B", "B": "DONEF", "Y": "E2"}),
                                    stdcell("sg13g2_nor2_1", {"A": "PHI2B", "B": "DONEC", "Y": "ENC"}),
                                    stdcell("sg13g2_and3_2", {"A": "PHI2", "B": "PRESETB", "C": "SEEN", "X": "STARTC"}),
                                    stdcell("sg13g2_nand2_2", {"A": "PRESETB", "B": "SEENB", "Y": "SEEN"}),
                                    stdcell("sg13g2_nand2_2", {"A": "PHI2", "B": "SEEN", "Y": "SEENB"}),
                                    stdcell("sg13g2_inv_2", {"A": "PHI2", "Y": "PHI2B"}),
                                    stdcell("sg13g2_inv_2", {"A": "PRESET", "Y": "PRESETB"})], std=True),
                       gates, ["SEEN", "SEENB", "DONEF"])
    ramp, coarse_detector = ramp_coarse(), zcd_coarse()
    block.row([recorded(placed(ramp, {"OUTP": "OUTP", "OUTN": "OUTN", "EC": "EC", "ECB": "ECB", "VBP": "VBP",
                                      "VBPC": "VBPC", "VBN": "VBN", "VBNC": "VBNC", **power}), coarse, out),
               stacked(recorded(roomed(placed(latch, {"START": "STARTC", "TRIP": "TRIPC", "STOP": "PHI2B", "EN": "EC",
                                                      "ENB": "ECB", "DONE": "DONEC", **power})), coarse_latch),
                       presets, 0.0),
               stacked(recorded(placed(coarse_detector, {"XP": "XP", "XN": "XN", "ENC": "ENC", "TRIPC": "TRIPC",
                                                         "VBN": "VBN", **power}), detectors.setdefault("coarse", []), x),
                       control, coarse_detector.spine_x["TRIPC"] + 4.0,
                       ramp.top_edge - coarse_detector.top_edge - control.top + control.bottom)],
              first=["ECB", "TRIPC", "EC", "DONEC", "STARTC", "PRESETB", "PHI2B"])
    block.build()
    wire_out(block, fine, coarse, switches, ramp)
    wire_handoff(block, fine, fine_latch, coarse_latch, gates, latch)

    # The SEEN latch must set within the short preset pulse at ss_cold, so its nets and those of the preset
    # drivers are joined right under their cells instead of up in the channel.
    below(block.cell, gates, {"SEEN": 1.0, "SEENB": 2.0})
    below(block.cell, drivers, {"PRESETDB": 0.6, "PRESETD": 1.1})
    place_caps(block, detectors, coarse_detector)
    return block


def wire_handoff(block, ramp, fine_latch, coarse_latch, gates, latch):
    """EF and EFB from the fine latch straight across to the fine ramp, DONEC from the coarse latch down to the
    fine one and DONEF from the fine latch up to the E2 gate, on their own short wires instead of the channels
    and the spine."""
    cell = block.cell
    ends = {(t.net, t in ramp): t for t in ramp + fine_latch}

    # EF and EFB on Metal2 just above the latch, 3 um apart since they always move in opposite directions
    for net, y in (("EF", 0.8), ("EFB", 3.8)):
        near, far = ends[net, True], ends[net, False]
        level = far.y + y
        box(cell, "Metal3", near.x - 0.1, near.y - 0.145, near.x + 0.1, level + 0.145)
        box(cell, "Metal3", far.x - 0.1, far.y - 0.145, far.x + 0.1, level + 0.145)
        box(cell, "Metal2", near.x - 0.145, level - 0.1, far.x + 0.145, level + 0.1)
        via2(cell, near.x, level)
        via2(cell, far.x, level)

    # DONEC on Metal4, up from the fine latch's START between the EF and EFB stubs, a few um clear of OUTN, and
    # under the coarse latch to the low end of its own DONE line
    start, done = ends["DONEC", False], next(t for t in coarse_latch if t.net == "DONEC")
    base = done.y - latch.top_edge
    low, level = base + latch.spine_span["DONE"][0], base - 0.5
    up = (ends["EF", False].x + ends["EFB", False].x) / 2
    metal4_path(cell, [(start.x, start.y), (up, start.y), (up, level), (done.x, level), (done.x, low)])
    via3(cell, start.x, start.y)
    via3(cell, done.x, low)

    # DONEF on Metal4 up the gaps left of the coarse latch and the fine detector, under DONEC on a short piece
    # of Metal3, and over the coarse latch to the E2 gate
    done, gate = ends["DONEF", False], next(t for t in gates if t.net == "DONEF")
    gap = done.x - latch.spine_x["DONE"] + latch.cell.bbox().right / 1000 + 0.9
    over = base + latch.top_edge + 1.7
    metal4_path(cell, [(done.x, done.y), (gap, done.y), (gap, level - 0.9)])
    metal4_path(cell, [(gap, level + 0.9), (gap, over), (gate.x, over), (gate.x, gate.y + 0.3)])
    box(cell, "Metal3", gap - 0.1, level - 0.9 - 0.145, gap + 0.1, level + 0.9 + 0.145)
    for x, y in ((done.x, done.y), (gap, level - 0.9), (gap, level + 0.9)):
        via3(cell, x, y)
    box(cell, "Metal3", gate.x - 0.1, gate.y - 0.145, gate.x + 0.1, gate.y + 0.6)
    via3(cell, gate.x, gate.y + 0.3)


def below(cell, terminals, depths):
    """Nets joined on Metal2 under a group that ends in standard cells, each at its depth below the cells'
    bottom rail, with the risers turned down."""
    floor = next(t for t in terminals if t.net == "VSS").y - 0.4
    for net, depth in depths.items():
        pins = [t for t in terminals if t.net == net]
        level = floor - depth
        box(cell, "Metal2", min(t.x for t in pins) - 0.145, level - 0.1, max(t.x for t in pins) + 0.145, level + 0.1)
        for t in pins:
            box(cell, "Metal3", t.x - 0.1, level - 0.145, t.x + 0.1, t.y + 0.145)
            via2(cell, t.x, level)


def stacked(lower, upper, shift, gap=1.0):
    """Two items as one, the upper one standing gap above the lower one and moved right by shift."""
    lift = lower.top + gap - upper.bottom

    def draw(cell, x, y):
        return lower.draw(cell, x, y) + upper.draw(cell, x + shift, y + lift)

    return Item(min(lower.left, shift + upper.left), max(lower.right, shift + upper.right), lower.bottom,
                lift + upper.top, draw)


def metal4_path(cell, points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(cell, "Metal4", min(x1, x2) - 0.1, min(y1, y2) - 0.1, max(x1, x2) + 0.1, max(y1, y2) + 0.1)


def via3(cell, x, y):
    cut(cell, "Via3", x, y)
    box(cell, "Metal4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def wire_out(block, fine, coarse, switches, ramp):
    """OUTP and OUTN on Metal4, from the fine ramp to the coarse ramp and on to the preset switches.
    Each runs its own way, with several um between the two, so that their coupling stays small."""
    cell = block.cell
    ends = {}
    for name, terminals in (("fine", fine), ("coarse", coarse), ("switch", switches)):
        for t in terminals:
            if t.net in ("OUTP", "OUTN"):
                ends.setdefault((name, t.net), t)
    fine_p, fine_n = ends["fine", "OUTP"], ends["fine", "OUTN"]
    coarse_p, coarse_n = ends["coarse", "OUTP"], ends["coarse", "OUTN"]
    switch_p, switch_n = ends["switch", "OUTP"], ends["switch", "OUTN"]

    # the switches' drains up to Metal4
    for t in (switch_p, switch_n):
        box(cell, "Metal3", t.x - 0.1, t.y - 0.145, t.x + 0.1, t.y + 0.6)
        via3(cell, t.x, t.y + 0.4)
    for t in (fine_p, fine_n, coarse_p, coarse_n):
        via3(cell, t.x, t.y)

    # Between the ramps they cross the fine channel 6 to 8 um apart, clear of the fine latch's risers, and turn
    # under the coarse ramp onto its own port lines. OUTN stops where its line inside the ramp begins, so that
    # OUTP can pass over that line on its way to the switches.
    base = coarse_p.y - ramp.top_edge
    low, bottom = fine_p.y + 4.0, base - 0.8
    start = base + min(tracks["OUTN"] for tracks in ramp.tracks if "OUTN" in tracks)
    metal4_path(cell, [(fine_n.x, fine_n.y), (fine_n.x, low), (coarse_n.x - 2.0, low), (coarse_n.x - 2.0, bottom),
                       (coarse_n.x, bottom), (coarse_n.x, start)])
    via3(cell, coarse_n.x, start)
    metal4_path(cell, [(fine_p.x, fine_p.y), (fine_p.x, low + 8.0), (coarse_p.x - 5.0, low + 8.0),
                       (coarse_p.x - 5.0, bottom), (coarse_p.x, bottom), (coarse_p.x, coarse_p.y)])

    # on to the switches on the latch, OUTP down its own port line first and OUTN above it
    level = switch_p.y + 0.4
    metal4_path(cell, [(coarse_p.x, coarse_p.y), (coarse_p.x, level), (switch_p.x, level)])
    metal4_path(cell, [(coarse_n.x, coarse_n.y), (switch_n.x, coarse_n.y), (switch_n.x, switch_n.y + 0.4)])

    # ports on the coarse ramp's port lines
    for t in (coarse_p, coarse_n):
        box(cell, "Metal3", t.x - 0.1, t.y - 0.5, t.x + 0.1, t.y + 0.145)
        box(cell, "Metal3.pin", t.x - 0.1, t.y - 0.5, t.x + 0.1, t.y + 0.145)
        cell.shapes(layer["Metal3.pin"]).insert(pya.Text(t.net, pya.Trans(nm(t.x), nm(t.y - 0.2))))


def place_caps(block, detectors, coarse_detector):
    """The capacitor array right of the core's spine, turned so that its ports face the spine and XN comes
    below XP. X runs on Metal4 from the fine detector straight up into the coarse one, 5 um apart, and
    from the array across the spine onto the coarse detector's ports, so that the two never cross."""
    cell = block.cell
    array = caps()
    ends = {(name, t.net): t for name, terminals in detectors.items() for t in terminals if t.net in ("XP", "XN")}
    top = ends["coarse", "XN"].y
    x = block.spine_end + 2.0 + array.top_edge + 0.145
    y = round(top + 3.0 + array.spine_x["XN"], 3)
    cell.insert(pya.CellInstArray(array.cell.cell_index(), pya.Trans(pya.Trans.M135, nm(x), nm(y))))
    edge = x - array.top_edge

    # from the fine detector up to where each line starts inside the coarse one
    bottom = top - coarse_detector.top_edge
    for net in ("XP", "XN"):
        fine, coarse = ends["fine", net], ends["coarse", net]
        start = bottom + coarse_detector.spine_span[net][0]
        metal4_path(cell, [(fine.x, fine.y), (fine.x, bottom - 0.8), (coarse.x, bottom - 0.8), (coarse.x, start)])
        via3(cell, fine.x, fine.y)
        via3(cell, coarse.x, start)

    # X from the array onto the coarse detector's ports, VSS onto its spine line, the rest labelled
    for net in array.ports:
        port_y = y - array.spine_x[net]
        half = POWER_WIDTH / 2 if is_power(net) else 0.1
        if net in ("XP", "XN"):
            coarse = ends["coarse", net]
            metal4_path(cell, [(edge + 0.3, port_y), (coarse.x, port_y), (coarse.x, coarse.y)])
            via3(cell, edge + 0.3, port_y)
            via3(cell, coarse.x, coarse.y)
            box(cell, "Metal3.pin", coarse.x - 0.1, coarse.y - 0.5, coarse.x + 0.1, coarse.y + 0.145)
            cell.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans(nm(coarse.x), nm(coarse.y - 0.2))))
        elif net in block.spine_x:
            spine = block.spine_x[net]
            low, high = block.spine_span[net]
            if not low <= port_y <= high:
                box(cell, "Metal3", spine - half, min(low, port_y - 0.6), spine + half, max(high, port_y + 0.6))
            box(cell, "Metal4", spine - 0.3, port_y - half, edge + 0.6, port_y + half)
            for dy in (-0.21, 0.21):
                cut(cell, "Via3", spine, port_y + dy)
                cut(cell, "Via3", edge + 0.3, port_y + dy)
        else:
            box(cell, "Metal3.pin", edge - 0.145, port_y - half, edge + 0.5, port_y + half)
            cell.shapes(layer["Metal3.pin"]).insert(pya.Text(net, pya.Trans(nm(edge + 0.2), nm(port_y))))
    return block


def picture(gds, png):
    """A PNG of the core with the kit's layer colours, for the datasheet."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.cellview(0).cell = view.cellview(0).layout().cell("core")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1000)


def main():
    out = globals().get("out", "build/layout/core.gds")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    core()
    layout.write(out)
    if globals().get("png"):
        picture(out, png)


main()
