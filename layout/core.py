# DAMSEL core layout

import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "lvtn": (125, 44), "poly": (66, 20),
    "polyres": (66, 13), "rpm": (86, 20), "npc": (95, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "met3_pin": (70, 16), "met4_pin": (71, 16), "met3_text": (70, 5), "met4_text": (71, 5),
}

# Diffusion, poly and local interconnect
SD = 0.29
CONTACT = 0.17
ENDCAP = 0.13
TAP_WIDTH = 0.41
TAP_GAP = 0.4
SEGMENT_GAP = 0.34
GATE_ROW_TOP = -0.40
GATE_ROW_PITCH = 0.5

# Metal straps and trunks
STUB = 0.26
BAR_PITCH = 0.46
BAR_HALF = 0.16
GATE_BAR_HALF = 0.145
TRUNK_WIDTH = 0.4
TRUNK_PITCH = 0.72
SUPPLY_TRUNK_WIDTH = 1.0
ROW_GAP = 1.0
CHANNEL_MARGIN = 2.0

# Resistor heads
HEAD = 2.16
SLOT_WIDTH = 0.19
SLOT_LENGTH = 2.0
LEG_GAP = 0.6

# MIM plates
CAP_GAP = 2.2

# Fingers as wide as the latch-up distance to the tap strip allows, which keeps
# the extracted device count and so the simulation time down
FINGER_MAX = 30.0
# Short fingers keep the output buffer's rows close, so its CMOS nets stay light
OUTBUF_FINGER_MAX = 6.0
ROW_MAX = 40.0
# Narrow rows keep every interpolator finger within the latch-up distance of a tap column
INTERP_ROW_MAX = 20.0
TAP_RUN = 20.0

SUPPLIES = ("vdd", "vss")


def snap(value):
    return round(value / GRID) * GRID


def dbu(value):
    return int(round(snap(value) * 1000))


def parse_value(text):
    text = text.strip().lower().strip("{}")
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


# Netlist reading

class Device:
    def __init__(self, name, nodes, model, params, order):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.order = order
        short = model.replace("sky130_fd_pr__", "")
        if short.startswith(("nfet", "pfet")):
            self.kind = "mos"
        elif short.startswith("res_high_po"):
            self.kind = "res"
        elif short.startswith("cap_mim"):
            self.kind = "cap"
        elif model.startswith("sky130"):
            raise ValueError(f"{name}: no drawing for model {model}")
        else:
            self.kind = "sub"
        self.w = params.get("w", 0.0)
        self.l = params.get("l", 0.0)
        self.m = int(round(params.get("m", 1.0)))

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]

    @property
    def body(self):
        return self.nodes[3]


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.devices = []


def read_netlist(paths):
    subckts = {}
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = Subckt(words[1], [w for w in words[2:] if "=" not in w])
                subckts[current.name] = current
            elif head == ".ends":
                current = None
            elif current is not None and head[0] in "xcr":
                if head[0] in "cr" and not any("sky130" in w for w in words):
                    raise ValueError(f"{path}: {words[0]} is an ideal element and cannot be drawn")
                plain = [w for w in words[1:] if "=" not in w]
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        key, value = word.split("=", 1)
                        params[key.lower()] = parse_value(value)
                device = Device(words[0], plain[:-1], plain[-1], params, len(current.devices))
                current.devices.append(device)
    return subckts


# Drawing

class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.layer(name)).insert(db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layer(name)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))


def column(start, stop, size, pitch):
    """Centres of cuts of one size that fit between start and stop at a least pitch."""
    span = stop - start
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    used = (count - 1) * pitch + size
    first = snap(start + (span - used) / 2 + size / 2)
    return [round(first + k * snap(pitch), 3) for k in range(count)]


def via1(canvas, x, y):
    canvas.square("via1", x, y, 0.15)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 0.2)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 0.2)


def stack_1_to_3(canvas, x, y):
    via1(canvas, x, y)
    canvas.square("met2", x, y, 0.37)
    via2(canvas, x, y)


class Bar:
    """A horizontal strap of one net, in the coordinates of its row."""

    def __init__(self, net, layer, y, x1, x2):
        self.net = net
        self.layer = layer
        self.y = y
        self.x1 = x1
        self.x2 = x2


class Row:
    def __init__(self, canvas, bars, x1, x2, y1, y2, wells=None):
        self.canvas = canvas
        self.bars = bars
        self.x1, self.x2, self.y1, self.y2 = x1, x2, y1, y2
        self.wells = wells or {}


# Least spacing between the wells of two rows
WELL_SPACING = {("nwell", "nwell"): 1.4, ("dnwell", "nwell"): 4.6, ("nwell", "dnwell"): 4.6,
                ("dnwell", "dnwell"): 6.4}


def close_implants(canvas):
    """Fill implant gaps narrower than the spacing rule, keeping each type off the other."""
    regions = {}
    for name in ("nsdm", "psdm"):
        region = db.Region(canvas.cell.shapes(canvas.layer(name)))
        regions[name] = region.merged().sized(dbu(0.2)).sized(dbu(-0.2))
    for name, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
        shapes = canvas.cell.shapes(canvas.layer(name))
        original = db.Region(canvas.cell.shapes(canvas.layer(other)))
        shapes.clear()
        canvas.region(name, regions[name] - original if name == "nsdm" else regions[name] - regions["nsdm"])


# Transistor rows

class Gate:
    def __init__(self, net, length, device):
        self.net = net
        self.length = length
        self.device = device


class Piece:
    """Alternating regions and gates that share one diffusion."""

    def __init__(self, regions, gates, width, model):
        self.regions = regions
        self.gates = gates
        self.width = width
        self.model = model

    def flipped(self):
        return Piece(self.regions[::-1], self.gates[::-1], self.width, self.model)


def finger_count(total, pair, finger_max):
    count = max(1, int(math.ceil(total / finger_max - 1e-9)))
    if pair and count > 1 and count % 2:
        count += 1
    return count


def finger_width(device, count):
    return snap(device.w * device.m / count)


def find_pairs(devices):
    """Pair equal devices on one source: mirrors by their shared gate, then the rest."""
    pairs = []
    left = list(devices)

    def key(device):
        return (device.model, device.w, device.l, device.m, device.source, device.body)

    for same_gate in (True, False):
        index = 0
        while index < len(left):
            first = left[index]
            partner = None
            for other in left[index + 1:]:
                if key(other) != key(first) or first.source in SUPPLIES and not same_gate:
                    continue
                if (other.gate == first.gate) == same_gate and other.drain != first.drain:
                    partner = other
                    break
            if partner:
                pairs.append((first, partner))
                left.remove(first)
                left.remove(partner)
            else:
                index += 1
    return pairs, left


def build_pieces(devices, finger_max):
    pairs, singles = find_pairs(devices)
    pieces = []

    # Interleave pairs that share their drains, unit by unit
    groups = []
    for pair in pairs:
        drains = frozenset((pair[0].drain, pair[1].drain))
        for group in groups:
            if group[0] == drains and key_size(group[1][0][0]) == key_size(pair[0]):
                group[1].append(pair)
                break
        else:
            groups.append((drains, [pair]))
    for _, group in groups:
        counts = [finger_count(a.w * a.m, True, finger_max) for a, _ in group]
        units = []
        for round_index in range(max(counts)):
            for (first, second), count in zip(group, counts):
                if round_index < count:
                    units.append((first, second, count))
        for first, second, count in units:
            width = finger_width(first, count)
            pieces.append(Piece([first.drain, first.source, second.drain],
                                [Gate(first.gate, first.l, first), Gate(second.gate, second.l, second)],
                                width, first.model))

    # Fold single devices into fingers
    for device in singles:
        count = finger_count(device.w * device.m, False, finger_max)
        width = finger_width(device, count)
        regions = [device.source if k % 2 == 0 else device.drain for k in range(count + 1)]
        gates = [Gate(device.gate, device.l, device) for _ in range(count)]
        pieces.append(Piece(regions, gates, width, device.model))
    return pieces


def key_size(device):
    return (device.model, device.w, device.l, device.m)


def join_pieces(pieces):
    segments = []
    for piece in pieces:
        if segments:
            last = segments[-1]
            for candidate in (piece, piece.flipped()):
                length = sum(g.length + SD for g in last.gates + candidate.gates)
                if (candidate.regions[0] == last.regions[-1] and abs(candidate.width - last.width) < 1e-6
                        and candidate.model == last.model and length < TAP_RUN):
                    last.regions.extend(candidate.regions[1:])
                    last.gates.extend(candidate.gates)
                    break
            else:
                segments.append(Piece(list(piece.regions), list(piece.gates), piece.width, piece.model))
        else:
            segments.append(Piece(list(piece.regions), list(piece.gates), piece.width, piece.model))
    return segments


def draw_region(canvas, x, width, net, wf, stubs):
    """Contacts and a met1 stub on one source, drain or tap region."""
    centre = x + width / 2
    licons = column(0.06, wf - 0.06, CONTACT, 0.34)
    for y in licons:
        canvas.square("licon", centre, y, CONTACT)
    li_bottom = licons[0] - 0.085 - 0.08
    li_top = licons[-1] + 0.085 + 0.08
    canvas.box("li", centre - 0.085, li_bottom, centre + 0.085, li_top)
    mcons = column(li_bottom, li_top, CONTACT, 0.36)
    for y in mcons:
        canvas.square("mcon", centre, y, CONTACT)
    stubs.append((net, centre, mcons[0] - 0.085 - 0.06))


def draw_mos_row(layout, name, devices, finger_max, iso=False):
    polarity = devices[0].polarity
    canvas = Canvas(layout, name)
    diff_implant = "psdm" if polarity == "p" else "nsdm"
    tap_implant = "nsdm" if polarity == "p" else "psdm"
    body_of_row = "vdd" if polarity == "p" else "vss"

    # Group devices by body into pockets
    if iso:
        bodies = []
        for device in devices:
            if device.body not in bodies:
                bodies.append(device.body)
        left = [b for b in bodies if b.endswith("p")]
        right = [b for b in bodies if b.endswith("n")]
        middle = [b for b in bodies if b not in left and b not in right]
        pockets = [(b, [d for d in devices if d.body == b]) for b in left + middle + right]
    else:
        pockets = [(body_of_row, devices)]

    stubs = []
    gate_plan = []
    x = 0.0
    diff_top = 0.0
    for _, members in pockets:
        for segment in join_pieces(build_pieces(members, finger_max)):
            diff_top = max(diff_top, segment.width)
    strip_bottom = snap(diff_top + 0.3)
    tap_height = snap(strip_bottom + TAP_WIDTH)
    pocket_boxes = []
    diff_boxes = []

    columns = []

    def tap(net, x_start, implant):
        columns.append(x_start + TAP_WIDTH / 2)
        canvas.box("tap", x_start, 0, x_start + TAP_WIDTH, tap_height)
        canvas.box(implant, x_start - 0.125, -0.125, x_start + TAP_WIDTH + 0.125, tap_height + 0.125)
        draw_region(canvas, x_start, TAP_WIDTH, net, tap_height, stubs)

    # Join the body taps at both ends by a strip above the fingers, which keeps
    # every finger within the latch-up distance of a tap.
    def strip(x_start, x_stop, implant):
        canvas.box("tap", x_start, strip_bottom, x_stop, tap_height)
        canvas.box(implant, x_start - 0.125, strip_bottom - 0.125, x_stop + 0.125, tap_height + 0.125)
        y = strip_bottom + TAP_WIDTH / 2
        for cx in column(x_start + TAP_WIDTH + 0.1, x_stop - TAP_WIDTH - 0.1, CONTACT, 0.34):
            if all(abs(cx - c) > 0.5 for c in columns):
                canvas.square("licon", cx, y, CONTACT)
        canvas.box("li", x_start + TAP_WIDTH / 2 - 0.085, y - 0.085, x_stop - TAP_WIDTH / 2 + 0.085, y + 0.085)

    for index, (body, members) in enumerate(pockets):
        if iso:
            if index == 0:
                tap("vdd", x, diff_implant)
                x += TAP_WIDTH + 0.8
            pocket_start = x
        tap(body, x, tap_implant)
        strip_start = x
        x += TAP_WIDTH + TAP_GAP
        segments = join_pieces(build_pieces(members, finger_max))

        # Add a dummy at each end of the pocket or row
        # Its gate goes to its own drain and source: LVS drops a dummy shorted that way,
        # but keeps one whose gate sits on the body.
        first, last = segments[0], segments[-1]
        first.regions.insert(0, first.regions[0])
        first.gates.insert(0, Gate(first.regions[0], first.gates[0].length, None))
        last.regions.append(last.regions[-1])
        last.gates.append(Gate(last.regions[-1], last.gates[-1].length, None))
        last_tap = x
        for number, segment in enumerate(segments):
            if number and x - last_tap > TAP_RUN:
                x += TAP_GAP
                tap(body, x, tap_implant)
                x += TAP_WIDTH + TAP_GAP
                last_tap = x
            elif number:
                x += SEGMENT_GAP if segment.model == segments[number - 1].model else 0.6
            start = x
            for k, net in enumerate(segment.regions):
                draw_region(canvas, x, SD, net, segment.width, stubs)
                x += SD
                if k < len(segment.gates):
                    gate = segment.gates[k]
                    gate_plan.append((x, gate, segment.width))
                    x += gate.length
            canvas.box("diff", start, 0, x, segment.width)
            canvas.box(diff_implant, start - 0.125, -0.125, x + 0.125, segment.width + 0.125)
            diff_boxes.append((start, x, segment.width, segment.model))
        x += TAP_GAP
        tap(body, x, tap_implant)
        x += TAP_WIDTH
        strip(strip_start, x, tap_implant)
        if iso:
            pocket_boxes.append((pocket_start, x))
            x += 0.8
            tap("vdd", x, diff_implant)
            x += TAP_WIDTH + 0.8
    row_x2 = x - (0.8 if iso else 0.0)
    row_x1 = 0.0

    # Gate contact rows
    gate_nets = []
    for _, gate, _ in gate_plan:
        if gate.net not in gate_nets:
            gate_nets.append(gate.net)
    row_y = {net: GATE_ROW_TOP - k * GATE_ROW_PITCH for k, net in enumerate(gate_nets)}
    pads = {net: [] for net in gate_nets}
    for gx, gate, wf in gate_plan:
        yc = row_y[gate.net]
        half = max(gate.length, 0.27) / 2
        centre = gx + gate.length / 2
        canvas.box("poly", gx, yc - 0.165, gx + gate.length, wf + ENDCAP)
        canvas.box("poly", centre - half, yc - 0.165, centre + half, yc + 0.165)
        canvas.square("licon", centre, yc, CONTACT)
        canvas.square("mcon", centre, yc, CONTACT)
        pads[gate.net].append((centre, half))
    bars = []
    for net in gate_nets:
        yc = row_y[net]
        entries = sorted(pads[net])
        for (c1, h1), (c2, h2) in zip(entries, entries[1:]):
            if c2 - c1 < h1 + h2 + 0.21 + 1e-6:
                canvas.box("poly", c1, yc - 0.165, c2, yc + 0.165)
        canvas.box("li", entries[0][0] - 0.165, yc - 0.085, entries[-1][0] + 0.165, yc + 0.085)
        x1, x2 = entries[0][0] - 0.3, entries[-1][0] + 0.3
        canvas.box("met1", x1, yc - GATE_BAR_HALF, x2, yc + GATE_BAR_HALF)
        bars.append(Bar(net, "met1", yc, x1, x2))
    lowest = row_y[gate_nets[-1]]
    canvas.box("npc", gate_plan[0][0] - 0.2, lowest - 0.185, gate_plan[-1][0] + gate_plan[-1][1].length + 0.2,
               GATE_ROW_TOP + 0.185)

    # Source and drain straps
    top = tap_height
    strap_nets = []
    for net, _, _ in stubs:
        if net not in strap_nets:
            strap_nets.append(net)
    strap_y = {net: top + 0.6 + k * BAR_PITCH for k, net in enumerate(strap_nets)}
    for net, centre, bottom in stubs:
        y = strap_y[net]
        canvas.box("met1", centre - STUB / 2, bottom, centre + STUB / 2, y + 0.16)
        via1(canvas, centre, y)
    for net in strap_nets:
        y = strap_y[net]
        centres = [c for n, c, _ in stubs if n == net]
        x1, x2 = min(centres) - 0.3, max(centres) + 0.3
        canvas.box("met2", x1, y - BAR_HALF, x2, y + BAR_HALF)
        bars.append(Bar(net, "met2", y, x1, x2))

    # Wells and threshold implant
    y_top = strap_y[strap_nets[-1]] + 0.3
    y_bottom = lowest - 0.35
    wells = {}
    close_implants(canvas)
    if polarity == "p":
        canvas.box("nwell", row_x1 - 0.25, -0.25, row_x2 + 0.25, top + 0.25)
        wells["nwell"] = (-0.25, top + 0.25)
    if any(model.endswith("_lvt") for *_, model in diff_boxes):
        for start, stop, width, model in diff_boxes:
            if model.endswith("_lvt"):
                canvas.box("lvtn", start - 0.2, -0.2, stop + 0.2, width + 0.2)
        merged = db.Region()
        merged.insert(canvas.cell.shapes(canvas.layer("lvtn")))
        canvas.cell.shapes(canvas.layer("lvtn")).clear()
        canvas.region("lvtn", merged.sized(dbu(0.2)).sized(dbu(-0.2)))
    if iso:
        # Keep each hole in the ring wider than the nwell spacing rule
        extra = max(0.0, (1.4 - (top + 0.68)) / 2)
        hole_bottom, hole_top = -0.34 - extra, top + 0.34 + extra
        holes = db.Region()
        for start, stop in pocket_boxes:
            holes.insert(db.Box(dbu(start - 0.34), dbu(hole_bottom), dbu(stop + 0.34), dbu(hole_top)))
        deep_bottom, deep_top = hole_bottom - 1.1, hole_top + 1.1
        deep = db.Region(db.Box(dbu(row_x1 - 1.0), dbu(deep_bottom), dbu(row_x2 + 1.0), dbu(deep_top)))
        canvas.region("dnwell", deep)
        canvas.region("nwell", deep.sized(dbu(0.4)) - holes)
        y_bottom = min(y_bottom, deep_bottom - 0.8)
        y_top = max(y_top, deep_top + 0.8)
        wells["nwell"] = (deep_bottom - 0.4, deep_top + 0.4)
        wells["dnwell"] = (deep_bottom, deep_top)
    return Row(canvas, bars, row_x1, row_x2, y_bottom, y_top, wells)


# Resistor rows

def resistor_legs(resistors):
    """Split each resistor into parallel legs and interleave equal ones."""
    legs = []
    groups = []
    for resistor in resistors:
        for group in groups:
            if (group[0].w, group[0].l, group[0].m) == (resistor.w, resistor.l, resistor.m):
                group.append(resistor)
                break
        else:
            groups.append([resistor])
    for group in groups:
        split = 2 if len(group) > 1 and group[0].m == 1 and group[0].w / 2 >= 0.35 else 1
        width = snap(group[0].w / split)
        for k in range(split * group[0].m):
            for resistor in (group if k % 2 == 0 else group[::-1]):
                legs.append((resistor, resistor.nodes[0], resistor.nodes[1], width, resistor.l))
    return legs


def split_legs(legs, row_max):
    """Cut a long run of legs into rows of about equal width."""
    total = sum(width + LEG_GAP for *_, width, _ in legs)
    count = max(1, int(math.ceil(total / row_max)))
    size = int(math.ceil(len(legs) / count))
    return [legs[k:k + size] for k in range(0, len(legs), size)]


def draw_res_row(layout, name, real_legs):
    canvas = Canvas(layout, name)

    # Add a shorted dummy leg at each end
    first, last = real_legs[0], real_legs[-1]
    legs = ([(None, first[1], first[1], first[3], first[4])] + real_legs +
            [(None, last[1], last[1], last[3], last[4])])
    longest = max(length for *_, length in legs)
    x = 0.0
    top_stubs = []
    bottom_stubs = []
    for resistor, top_net, bottom_net, width, length in legs:
        body_bottom = (longest - length) / 2 + HEAD
        body_top = body_bottom + length
        bottom = body_bottom - HEAD
        top = body_top + HEAD
        canvas.box("poly", x, bottom, x + width, top)
        canvas.box("polyres", x, body_bottom, x + width, body_top)
        slots = column(x + min(0.255, (width - SLOT_WIDTH) / 2), x + width - min(0.255, (width - SLOT_WIDTH) / 2),
                       SLOT_WIDTH, SLOT_WIDTH + 0.35)
        for head_inner, head_outer, sign in ((body_top, top, 1), (body_bottom, bottom, -1)):
            for slot in slots:
                canvas.box("licon", slot - SLOT_WIDTH / 2, head_inner, slot + SLOT_WIDTH / 2, head_inner + sign * SLOT_LENGTH)
            canvas.box("li", x, head_inner - sign * 0.08, x + width, head_outer)
            canvas.box("met1", x + 0.05, head_inner - sign * 0.055, x + width - 0.05, head_outer - sign * 0.03)
            low, high = sorted((head_inner, head_outer))
            for cx in column(x + 0.11, x + width - 0.11, CONTACT, 0.36):
                for cy in column(low + 0.12, high - 0.12, CONTACT, 0.36):
                    canvas.square("mcon", cx, cy, CONTACT)
        if resistor is None:
            canvas.box("met1", x + 0.05, bottom + 0.03, x + width - 0.05, top - 0.03)
        centre = x + width / 2
        top_stubs.append((top_net, centre, top))
        if resistor is not None:
            bottom_stubs.append((bottom_net, centre, bottom))
        x += width + LEG_GAP
    x -= LEG_GAP
    height = longest + 2 * HEAD
    canvas.box("psdm", -0.11, -0.11, x + 0.11, height + 0.11)
    canvas.box("npc", -0.095, -0.095, x + 0.095, height + 0.095)
    canvas.box("rpm", -0.2, -0.2, x + 0.2, height + 0.2)

    # Straps above and below
    bars = []
    row_x1, row_x2 = -0.3, x + 0.3
    for stubs, sign, base in ((top_stubs, 1, height + 0.7), (bottom_stubs, -1, -0.7)):
        nets = []
        for net, _, _ in stubs:
            if net not in nets:
                nets.append(net)
        ys = {net: base + sign * k * BAR_PITCH for k, net in enumerate(nets)}
        for net, centre, edge in stubs:
            y = ys[net]
            canvas.box("met1", centre - STUB / 2, edge - sign * 0.3, centre + STUB / 2, y + sign * 0.16)
            via1(canvas, centre, y)
        for net in nets:
            centres = [c for n, c, _ in stubs if n == net]
            x1, x2 = min(centres) - 0.3, max(centres) + 0.3
            canvas.box("met2", x1, ys[net] - BAR_HALF, x2, ys[net] + BAR_HALF)
            bars.append(Bar(net, "met2", ys[net], x1, x2))
    y_top = max(b.y for b in bars) + 0.4
    y_bottom = min(b.y for b in bars) - 0.4
    return Row(canvas, bars, row_x1, row_x2, y_bottom, y_top)


# MIM capacitor rows

def draw_cap_row(layout, name, caps):
    canvas = Canvas(layout, name)
    sizes = []
    for cap in caps:
        if (cap.w, cap.l) not in sizes:
            sizes.append((cap.w, cap.l))
    sizes.sort(reverse=True)
    left, right, middle = [], [], []
    for size in sizes:
        for cap in sorted((c for c in caps if (c.w, c.l) == size), key=lambda c: c.name):
            if cap.name.lower().endswith("p"):
                left.append(cap)
            elif cap.name.lower().endswith("n"):
                right.append(cap)
            else:
                middle.append(cap)
    order = left[::-1] + middle + right
    tallest = max(c.l for c in order)
    x = 0.0
    top_stubs = []
    bottom_stubs = []
    for cap in order:
        width, height = cap.w, cap.l
        y0 = (tallest - height) / 2
        canvas.box("capm", x, y0, x + width, y0 + height)
        canvas.box("met3", x - 0.2, y0 - 1.6, x + width + 0.2, y0 + height + 0.2)
        for cx in column(x + 0.35, x + width - 0.35, 0.2, 0.4):
            for cy in column(y0 + 0.35, y0 + height - 0.35, 0.2, 0.4):
                via3(canvas, cx, cy)
        canvas.box("met4", x + 0.2, y0 + 0.2, x + width - 0.2, y0 + height + 3.0)
        canvas.box("met3", x + 0.2, y0 + height + 1.6, x + width - 0.2, y0 + height + 2.8)
        for cx in column(x + 0.4, x + width - 0.4, 0.2, 0.4):
            for cy in column(y0 + height + 1.75, y0 + height + 2.65, 0.2, 0.4):
                via3(canvas, cx, cy)
        centre = x + width / 2
        for cx in column(centre - 1.0, centre + 1.0, 0.2, 0.4):
            via2(canvas, cx, y0 + height + 2.2)
            via2(canvas, cx, y0 - 1.0)
        canvas.box("met2", centre - 1.1, y0 + height + 1.95, centre + 1.1, y0 + height + 2.45)
        canvas.box("met2", centre - 1.1, y0 - 1.25, centre + 1.1, y0 - 0.75)
        top_stubs.append((cap.nodes[0], centre, y0 + height + 2.2))
        bottom_stubs.append((cap.nodes[1], centre, y0 - 1.0))
        x += width + CAP_GAP
    x -= CAP_GAP
    bars = []
    row_x1, row_x2 = -0.5, x + 0.5
    for stubs, sign, base in ((top_stubs, 1, tallest + 3.6), (bottom_stubs, -1, -2.2)):
        nets = []
        for net, _, _ in stubs:
            if net not in nets:
                nets.append(net)
        ys = {net: base + sign * k * 0.5 for k, net in enumerate(nets)}
        for net, centre, edge in stubs:
            y = ys[net]
            canvas.box("met2", centre - 0.16, edge, centre + 0.16, y + sign * 0.16)
            via1(canvas, centre, y)
        for net in nets:
            centres = [c for n, c, _ in stubs if n == net]
            x1, x2 = min(centres) - 0.3, max(centres) + 0.3
            canvas.box("met1", x1, ys[net] - GATE_BAR_HALF, x2, ys[net] + GATE_BAR_HALF)
            bars.append(Bar(net, "met1", ys[net], x1, x2))
    y_top = max(b.y for b in bars) + 0.5
    y_bottom = min(b.y for b in bars) - 0.5
    return Row(canvas, bars, row_x1, row_x2, y_bottom, y_top)


# Blocks

class Block:
    def __init__(self, canvas, pins, x1, x2, y1, y2, labels):
        self.canvas = canvas
        self.pins = pins
        self.x1, self.x2, self.y1, self.y2 = x1, x2, y1, y2
        self.labels = labels


def row_groups(subckt):
    """Rows of one block, in the order of their first device in the netlist."""
    groups = {}
    for device in subckt.devices:
        if device.kind == "mos":
            iso = device.polarity == "n" and device.body != "vss"
            key = ("mos", device.polarity, iso)
        elif device.kind == "res":
            key = ("res",)
        elif device.kind == "cap":
            key = ("cap", device.w, device.l)
        else:
            raise ValueError(f"{subckt.name}: {device.name} is a subcircuit inside a drawn block")
        groups.setdefault(key, []).append(device)
    return sorted(groups.items(), key=lambda item: item[1][0].order)


def split_row(devices, row_max, finger_max):
    """Split a wide row into rows of about equal width, keeping pairs together."""
    pairs, singles = find_pairs(devices)
    items = [list(pair) for pair in pairs] + [[d] for d in singles]
    items.sort(key=lambda item: min(d.order for d in item))

    def width(item):
        return sum(finger_count(d.w * d.m, len(item) > 1, finger_max) * (d.l + SD) for d in item)

    total = sum(width(item) for item in items)
    count = max(1, int(math.ceil(total / row_max)))
    chunks = [[]]
    filled = 0.0
    for item in items:
        if chunks[-1] and filled + width(item) / 2 > total / count and len(chunks) < count:
            chunks.append([])
            filled = 0.0
        chunks[-1].extend(item)
        filled += width(item)
    return chunks


def channel_sides(nets, left_first, right_first, centres):
    """Trunk sides: named pairs mirror each other, the rest go to the nearer side."""
    left = [n for n in left_first if n in nets]
    right = [n for n in right_first if n in nets]
    for net in sorted(nets):
        if net in left or net in right:
            continue
        if net.endswith("p") and net[:-1] + "n" in nets:
            left.append(net)
            right.append(net[:-1] + "n")
    for net in sorted(nets):
        if net in left or net in right:
            continue
        (left if centres[net] < 0 else right).append(net)
    return left, right


def draw_block(layout, subckt, top_ports, bottom_ports, left_first=(), right_first=(), labels=(),
               row_max=ROW_MAX, finger_max=FINGER_MAX):
    block = Canvas(layout, subckt.name)
    rows = []
    for key, devices in row_groups(subckt):
        name = f"{subckt.name}_row{len(rows)}"
        if key[0] == "mos" and not key[2]:
            for chunk in split_row(devices, row_max, finger_max):
                rows.append(draw_mos_row(layout, f"{subckt.name}_row{len(rows)}", chunk, finger_max))
        elif key[0] == "mos":
            rows.append(draw_mos_row(layout, name, devices, finger_max, iso=True))
        elif key[0] == "res":
            for chunk in split_legs(resistor_legs(devices), row_max):
                rows.append(draw_res_row(layout, f"{subckt.name}_row{len(rows)}", chunk))
        else:
            rows.append(draw_cap_row(layout, name, devices))

    # Stack the rows, centred
    width = max(r.x2 - r.x1 for r in rows)
    placed = []
    height = 0.0
    for row in reversed(rows):
        dx = snap(-(row.x1 + row.x2) / 2)
        dy = 0.0
        if placed:
            below, _, below_dy = placed[-1]
            dy = below_dy + below.y2 + ROW_GAP - row.y1
            for (lower, upper), spacing in WELL_SPACING.items():
                if lower in below.wells and upper in row.wells:
                    dy = max(dy, below_dy + below.wells[lower][1] + spacing - row.wells[upper][0])
        else:
            dy = -row.y1
        dy = snap(dy)
        block.cell.insert(db.CellInstArray(row.canvas.cell.cell_index(), db.Trans(dbu(dx), dbu(dy))))
        placed.append((row, dx, dy))
        height = dy + row.y2

    # Count where each net appears
    places = {}
    for row, dx, dy in placed:
        for bar in row.bars:
            places.setdefault(bar.net, []).append((bar, dx, dy))
    ports = set(subckt.ports)
    trunk_nets = [n for n, where in places.items() if len(where) > 1 or n in ports]
    centres = {}
    for net in trunk_nets:
        xs = [(bar.x1 + bar.x2) / 2 + dx for bar, dx, _ in places[net]]
        centres[net] = sum(xs) / len(xs)
    left, right = channel_sides(trunk_nets, left_first, right_first, centres)
    y_top = height + 2.0
    y_bottom = -2.0
    spans = {}
    for net in trunk_nets:
        ys = [bar.y + dy for bar, _, dy in places[net]]
        low, high = min(ys) - 0.3, max(ys) + 0.3
        spans[net] = (y_bottom if net in bottom_ports else low, y_top if net in top_ports else high)

    # Share one track between trunks whose spans do not overlap
    # The first nets and the supplies keep tracks of their own, so that the A and B
    # pins mirror each other whatever the rest of the block holds.
    edge = width / 2 + CHANNEL_MARGIN
    trunk_x = {}
    edges = []
    for side, sign, first in ((left, -1, left_first), (right, 1, right_first)):
        tracks = []
        position = edge
        own = [n for n in first if n in side] + [n for n in side if n in SUPPLIES and n not in first]
        shared = sorted((n for n in side if n not in own), key=lambda n: spans[n])
        for net in own + shared:
            half = (SUPPLY_TRUNK_WIDTH if net in SUPPLIES else TRUNK_WIDTH) / 2
            if net in shared:
                free = [t for t in tracks if t["shared"] and t["high"] + 0.8 < spans[net][0]]
                if free:
                    free[0]["high"] = spans[net][1]
                    trunk_x[net] = free[0]["x"]
                    continue
            trunk_x[net] = sign * (position + half)
            tracks.append({"x": trunk_x[net], "high": spans[net][1], "shared": net in shared})
            position += 2 * half + TRUNK_PITCH - TRUNK_WIDTH
        edges.append(position)
    left_edge, right_edge = edges

    # Extend bars into the channels and drop vias onto the trunks
    pins = {}
    for net in trunk_nets:
        xt = trunk_x[net]
        half = (SUPPLY_TRUNK_WIDTH if net in SUPPLIES else TRUNK_WIDTH) / 2
        ys = []
        for bar, dx, dy in places[net]:
            yb = bar.y + dy
            ys.append(yb)
            x1, x2 = bar.x1 + dx, bar.x2 + dx
            if xt < x1:
                start, stop = xt - 0.25, x1
            else:
                start, stop = x2, xt + 0.25
            if bar.layer == "met2":
                block.box("met2", start, yb - BAR_HALF, stop, yb + BAR_HALF)
                via2(block, xt, yb)
            else:
                block.box("met1", start, yb - GATE_BAR_HALF, stop, yb + GATE_BAR_HALF)
                stack_1_to_3(block, xt, yb)
        low, high = spans[net]
        if net in top_ports:
            pins.setdefault(net, []).append(("top", xt, y_top, 2 * half))
        if net in bottom_ports:
            pins.setdefault(net, []).append(("bottom", xt, y_bottom, 2 * half))
        block.box("met3", xt - half, low, xt + half, high)
    missing = [p for p in list(top_ports) + list(bottom_ports) if p not in pins]
    if missing:
        raise ValueError(f"{subckt.name}: ports {missing} have no trunk")
    points = {}
    for net in labels:
        if net in trunk_x:
            ys = [bar.y + dy for bar, dx, dy in places[net]]
            points[net] = (trunk_x[net], (min(ys) + max(ys)) / 2)
    return Block(block, pins, -left_edge, right_edge, y_bottom, y_top, points)


# Core

def draw_core(netlist):
    layout = db.Layout()
    layout.dbu = 0.001
    core_sub = netlist["core"]
    instances = {d.name.lower(): d for d in core_sub.devices if d.kind == "sub"}
    for device in core_sub.devices:
        if device.kind != "sub":
            raise ValueError(f"core: {device.name} is not a block and cannot be drawn at the top level")
    direct, delayed = instances["xdirect"], instances["xdelayed"]
    xor_inst, outbuf_inst = instances["xxor"], instances["xoutbuf"]
    interp_sub = netlist[delayed.model]
    xor_sub = netlist[xor_inst.model]
    outbuf_sub = netlist[outbuf_inst.model]

    # Draw each block once
    # Keep the outputs on the side that faces the XOR
    interp_outputs = [delayed.nodes.index(xor_inst.nodes[2]), delayed.nodes.index(xor_inst.nodes[3])]
    interp_outputs = [interp_sub.ports[k] for k in interp_outputs]
    interp = draw_block(layout, interp_sub, top_ports=[p for p in interp_sub.ports], bottom_ports=[],
                        left_first=interp_outputs, row_max=INTERP_ROW_MAX)
    xor_ports = xor_sub.ports
    xor_a, xor_b = xor_ports[0:2], xor_ports[2:4]
    xor_out = xor_ports[4:6]
    xor_supplies = xor_ports[6:]
    xor_block = draw_block(layout, xor_sub, top_ports=list(xor_a) + list(xor_b) + list(xor_supplies),
                           bottom_ports=list(xor_out) + list(xor_supplies),
                           left_first=list(xor_a), right_first=list(xor_b), labels=["tail"])
    outbuf_block = draw_block(layout, outbuf_sub, top_ports=[outbuf_sub.ports[0], outbuf_sub.ports[1]] +
                              outbuf_sub.ports[-3:], bottom_ports=outbuf_sub.ports[2:6],
                              finger_max=OUTBUF_FINGER_MAX)
    for name, block in (("interp", interp), ("xor", xor_block), ("outbuf", outbuf_block)):
        print(f"layout: {name} {block.x2 - block.x1:.1f} x {block.y2 - block.y1:.1f} um")

    top = Canvas(layout, "core")
    gap = 4.0
    outbuf_y = 0.0
    xor_y = outbuf_block.y2 - xor_block.y1 + 8.0
    interp_y = xor_y + xor_block.y2 - interp.y2
    xor_half = max(-xor_block.x1, xor_block.x2)
    interp_x = xor_half + gap - interp.x1
    placements = {
        "delayed": (interp, db.Trans(dbu(interp_x), dbu(interp_y)), 1),
        "direct": (interp, db.Trans(db.Trans.M90, dbu(-interp_x), dbu(interp_y)), -1),
        "xor": (xor_block, db.Trans(0, dbu(xor_y)), 1),
        "outbuf": (outbuf_block, db.Trans(0, dbu(outbuf_y)), 1),
    }
    for block, trans, _ in placements.values():
        top.cell.insert(db.CellInstArray(block.canvas.cell.cell_index(), trans))

    def pins_of(name, sub_ports, inst_nodes, side):
        block, trans, sign = placements[name]
        dx = trans.disp.x / 1000
        dy = trans.disp.y / 1000
        result = []
        for port, node in zip(sub_ports, inst_nodes):
            for where, px, py, width in block.pins.get(port, []):
                if where == side:
                    result.append((node, port, sign * px + dx, py + dy, width))
        return result

    # Connect at the top with met4 buses
    top_pins = (pins_of("direct", interp_sub.ports, direct.nodes, "top") +
                pins_of("delayed", interp_sub.ports, delayed.nodes, "top") +
                pins_of("xor", xor_sub.ports, xor_inst.nodes, "top"))
    bus_base = max(y for *_, y, _ in top_pins) + 1.5
    a_nodes = [xor_inst.nodes[0], xor_inst.nodes[1]]
    b_nodes = [xor_inst.nodes[2], xor_inst.nodes[3]]
    routed = a_nodes + [n for n in core_sub.ports if n not in a_nodes + b_nodes]
    bus_y = {}
    level = 0
    for node in routed:
        pins = [p for p in top_pins if p[0] == node]
        if len(pins) < 2 and node not in ("limp", "limn"):
            continue
        bus_y[node] = bus_base + level * 1.2
        level += 1
    for node in b_nodes:
        bus_y[node] = bus_y[a_nodes[b_nodes.index(node)]]
    top_edge = bus_base + level * 1.2 + 1.0
    labels = {}
    for node, port, x, y, width in top_pins:
        if node in bus_y:
            yb = bus_y[node]
            top.box("met3", x - width / 2, y - 0.5, x + width / 2, yb + 0.6)
            for vx in column(x - width / 2 + 0.06, x + width / 2 - 0.06, 0.2, 0.4):
                via3(top, vx, yb)
        else:
            top.box("met3", x - width / 2, y - 0.5, x + width / 2, top_edge)
            labels.setdefault(node, ("met3", x, top_edge - 0.3))
    for node, yb in bus_y.items():
        xs = [x for n, _, x, _, _ in top_pins if n == node]
        if node in a_nodes + b_nodes:
            xs = [x for x in xs if (x < 0) == (node in a_nodes)]
        x1, x2 = min(xs) - 0.6, max(xs) + 0.6
        height = 0.8 if node in SUPPLIES else 0.5
        top.box("met4", x1, yb - height / 2, x2, yb + height / 2)
        labels.setdefault(node, ("met4", x1 + 0.3, yb))

    # Connect the XOR to the output buffer
    xor_pins = pins_of("xor", xor_sub.ports, xor_inst.nodes, "bottom")
    out_pins = pins_of("outbuf", outbuf_sub.ports, outbuf_inst.nodes, "top")
    gap_pins = xor_pins + out_pins
    y_high = min(y for *_, y, _ in xor_pins)
    y_low = max(y for *_, y, _ in out_pins)
    nodes = []
    for node, *_ in gap_pins:
        if node not in nodes:
            nodes.append(node)
    for k, node in enumerate(nodes):
        yb = y_low + 1.5 + k * 1.2
        pins = [p for p in gap_pins if p[0] == node]
        for _, _, x, y, width in pins:
            top.box("met3", x - width / 2, min(y, yb - 0.6), x + width / 2, max(y, yb + 0.6))
            for vx in column(x - width / 2 + 0.06, x + width / 2 - 0.06, 0.2, 0.4):
                via3(top, vx, yb)
        xs = [p[2] for p in pins]
        top.box("met4", min(xs) - 0.6, yb - 0.25, max(xs) + 0.6, yb + 0.25)
        labels.setdefault(node, ("met4", min(xs) - 0.3, yb))
    if y_low + 1.5 + len(nodes) * 1.2 > y_high:
        raise ValueError("the XOR and the output buffer overlap their buses")

    # Bring the output buffer's own ports out at the bottom
    for node, port, x, y, width in pins_of("outbuf", outbuf_sub.ports, outbuf_inst.nodes, "bottom"):
        top.box("met3", x - width / 2, y - 1.0, x + width / 2, y + 0.5)
        labels.setdefault(node, ("met3", x, y - 0.7))

    # Label ports and probed nets in the top cell
    for node, (layer, x, y) in labels.items():
        if node in core_sub.ports or node in a_nodes + b_nodes + list(xor_inst.nodes[4:6]):
            top.label(layer + "_pin" if node in core_sub.ports else layer + "_text", node, x, y)
            if node in core_sub.ports:
                top.box(layer + "_pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for net, (x, y) in xor_block.labels.items():
        top.label("met3_text", f"xxor_{net}", x, y + xor_y)
    missing = [p for p in core_sub.ports if p not in labels]
    if missing:
        raise ValueError(f"core ports {missing} are not brought out")
    return layout, top.cell


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else ROOT / "build/layout/core.gds"
    netlist = read_netlist([ROOT / "spice" / f"{name}.spice" for name in ("core", "interp", "xor", "outbuf")])
    print("layout: read core, interp, xor and outbuf")
    layout, cell = draw_core(netlist)
    output.parent.mkdir(parents=True, exist_ok=True)
    box = cell.dbbox()
    layout.write(str(output))
    print(f"layout: wrote {output} ({box.width():.1f} x {box.height():.1f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
