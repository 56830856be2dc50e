# Comparator core layout

import os
import sys

import pya

# Device sizes
PAIR_W, PAIR_L, PAIR_NG = 14.4, 0.6, 4
TAIL_W, TAIL_NG = 28.8, 8
BIAS_L = 0.6
REF_W, REF_NG = 8.0, 2
WIDE_W, WIDE_NG = 32.0, 8
MIRROR_W, MIRROR_L, MIRROR_NG = 4.0, 2.0, 2
PULL_W, PULL_L = 0.15, 10.0
SENSE_W, KICK_W, STARTUP_L = 2.0, 0.5, 0.5
RES_W, RES_L = 1.0, 7.5
LOAD_UNITS, BIAS_UNITS = 7, 3
LMIN = 0.13
LATCH_IN_W, LATCH_IN_L = 1.5, 0.75
CINT_SIDE = 9.3
TRIM_BITS = 5
TRIM_UNIT_SIDE = 1.14
# Draw the smallest MIM unit 5 nm wider than the schematic's 1.14 um square, because the
# kit's deck wants 1.30 um2 a device (MIM.f) and 1.14 um squared is 1.2996 um2.
TRIM_UNIT_DRAWN = (1.145, 1.14)
TRIM_LOGIC_W = 0.3
SWITCH_W = [0.3, 0.6, 1.2, 2.4, 4.8]
SWITCH_NG = [1, 1, 1, 2, 2]

# Drawing rules of this script
GRID = 0.005
DEVICE_GAP = 0.6
RES_GAP = 1.0
RING_WIDTH = 1.0
RING_MARGIN = 1.0
WIRE = 0.29
TRACK = 0.26
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 1.0
CAP_PITCH = 2.0
CAP_GROUP_GAP = 2.2
TM1_MIN = 1.64
OUTPUT = "build/gds/comparator.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}


def mos(name, kind, w, l, d, g, s, ng=1, mirror=False):
    return {"name": name, "pcell": kind, "mirror": mirror,
            "params": {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": str(ng)},
            "nets": {"d": d, "g": g, "s": s}}


def nmos(name, w, l, d, g, s, ng=1, mirror=False):
    return mos(name, "nmos", w, l, d, g, s, ng, mirror)


def pmos(name, w, l, d, g, s, ng=1, mirror=False):
    return mos(name, "pmos", w, l, d, g, s, ng, mirror)


def rppd(name, top, bottom):
    return {"name": name, "pcell": "rppd", "mirror": False,
            "params": {"w": f"{RES_W}u", "l": f"{RES_L}u", "b": "0"},
            "nets": {"top": top, "bottom": bottom}}


def cap_group(name, net, columns, rows, size=TRIM_UNIT_DRAWN):
    return {"name": name, "pcell": "cmim", "net": net, "columns": columns, "rows": rows,
            "params": {"w": f"{size[0]}u", "l": f"{size[1]}u"}}


# Blocks

def bias_preamp_rows():
    """Preamplifier with its bias: PMOS mirror, tail and pair, resistors."""
    half_pair = PAIR_W / 2
    pair = [nmos("dummy_left", half_pair / (PAIR_NG // 2), PAIR_L, "vssa", "vssa", "vssa")]
    for half, (name, gate, drain) in enumerate([("xmina", "inp", "outn"), ("xminb", "inn", "outp"),
                                                ("xminb", "inn", "outp"), ("xmina", "inp", "outn")]):
        pair.append(nmos(f"{name}_{half}", half_pair, PAIR_L, drain, gate, "tail", PAIR_NG // 2,
                         mirror=half >= 2))
    pair.append(nmos("dummy_right", half_pair / (PAIR_NG // 2), PAIR_L, "vssa", "vssa", "vssa"))

    # Reference centred between the two halves of the tail and of the wide device
    tail = [
        nmos("xmsense", SENSE_W, STARTUP_L, "sense", "nbias", "vssa"),
        nmos("xmwide_0", WIDE_W / 2, BIAS_L, "pbias", "nbias", "source", WIDE_NG // 2),
        nmos("xmtail_0", TAIL_W / 2, BIAS_L, "tail", "nbias", "vssa", TAIL_NG // 2),
        nmos("xmref", REF_W, BIAS_L, "nbias", "nbias", "vssa", REF_NG),
        nmos("xmtail_1", TAIL_W / 2, BIAS_L, "tail", "nbias", "vssa", TAIL_NG // 2, mirror=True),
        nmos("xmwide_1", WIDE_W / 2, BIAS_L, "pbias", "nbias", "source", WIDE_NG // 2, mirror=True),
        nmos("xmkick", KICK_W, STARTUP_L, "pbias", "sense", "vssa"),
    ]

    mirror = [
        pmos("xmpull", PULL_W, PULL_L, "sense", "vssa", "vdda"),
        pmos("xmdiode", MIRROR_W, MIRROR_L, "pbias", "pbias", "vdda", MIRROR_NG),
        pmos("xmmirror", MIRROR_W, MIRROR_L, "nbias", "pbias", "vdda", MIRROR_NG, mirror=True),
    ]

    # Loads interleaved with the bias units in a common-centroid order (a, b, r)
    order = "abbarbaarbbarbaab"
    chains = {"a": ["vref"] + [f"la{k}" for k in range(1, LOAD_UNITS)] + ["outn"],
              "b": ["vref"] + [f"lb{k}" for k in range(1, LOAD_UNITS)] + ["outp"],
              "r": ["source", "tap1", "tap2", "vssa"]}
    used = {"a": 0, "b": 0, "r": 0}
    resistors = []
    for letter in order:
        k = used[letter]
        chain = chains[letter]
        resistors.append(rppd(f"r{letter}{k + 1}", chain[k], chain[k + 1]))
        used[letter] += 1

    return [("pmos", mirror), ("nmos", tail), ("nmos", pair), ("res", resistors)]


def latch_rows():
    """StrongARM latch, output inverters, SR latch and buffers."""
    n = [
        nmos("xmck1n", 0.5, LMIN, "clkb", "clkc", "vssa"),
        nmos("xmck2n", 1.5, LMIN, "clk", "clkb", "vssa"),
        nmos("xmsetn", 0.5, LMIN, "set", "outx", "vssa"),
        nmos("xmcn1", 1.0, LMIN, "outx", "outy", "intp"),
        nmos("xmina", LATCH_IN_W, LATCH_IN_L, "intp", "outp", "foot"),
        nmos("xmfoot", 4.0, LMIN, "foot", "clk", "vssa"),
        nmos("xminb", LATCH_IN_W, LATCH_IN_L, "intn", "outn", "foot", mirror=True),
        nmos("xmcn2", 1.0, LMIN, "outy", "outx", "intn", mirror=True),
        nmos("xmrstn", 0.5, LMIN, "rst", "outy", "vssa", mirror=True),
        nmos("xmq1", 0.5, LMIN, "q", "rst", "vssa"),
        nmos("xmq2", 0.5, LMIN, "q", "qb", "vssa"),
        nmos("xmqb1", 0.5, LMIN, "qb", "set", "vssa"),
        nmos("xmqb2", 0.5, LMIN, "qb", "q", "vssa"),
        nmos("xmoutn", 1.0, LMIN, "cmp", "qb", "vssa"),
        nmos("xmdumn", 1.0, LMIN, "qdum", "q", "vssa"),
    ]
    p = [
        pmos("xmck1p", 1.0, LMIN, "clkb", "clkc", "vdda"),
        pmos("xmck2p", 3.0, LMIN, "clk", "clkb", "vdda"),
        pmos("xmsetp", 1.0, LMIN, "set", "outx", "vdda"),
        pmos("xmrp1", 0.5, LMIN, "intp", "clk", "vdda"),
        pmos("xmrp3", 0.5, LMIN, "outx", "clk", "vdda"),
        pmos("xmcp1", 1.5, LMIN, "outx", "outy", "vdda"),
        pmos("xmcp2", 1.5, LMIN, "outy", "outx", "vdda", mirror=True),
        pmos("xmrp4", 0.5, LMIN, "outy", "clk", "vdda", mirror=True),
        pmos("xmrp2", 0.5, LMIN, "intn", "clk", "vdda", mirror=True),
        pmos("xmrstp", 1.0, LMIN, "rst", "outy", "vdda", mirror=True),
        pmos("xmq3", 2.0, LMIN, "qmid", "rst", "vdda"),
        pmos("xmq4", 2.0, LMIN, "q", "qb", "qmid"),
        pmos("xmqb3", 2.0, LMIN, "qbmid", "set", "vdda"),
        pmos("xmqb4", 2.0, LMIN, "qb", "q", "qbmid"),
        pmos("xmoutp", 2.0, LMIN, "cmp", "qb", "vdda"),
        pmos("xmdump", 2.0, LMIN, "qdum", "q", "vdda"),
    ]
    return [("nmos", n), ("pmos", p)]


def trim_bit(bit, side, mirror):
    """One magnitude bit on one integration node: NAND, switch, park device and its group."""
    node = "intp" if side == "p" else "intn"
    sign = "trim5" if side == "p" else "trim5b"
    off, stack, top = f"off{side}{bit}", f"stack{side}{bit}", f"top{side}{bit}"
    w = TRIM_LOGIC_W
    n = [nmos(f"xmnand{side}{bit}a", w, LMIN, off, f"trim{bit}", stack, mirror=mirror),
         nmos(f"xmnand{side}{bit}b", w, LMIN, stack, sign, "vssa", mirror=mirror),
         nmos(f"xmpark{side}{bit}", w, LMIN, top, off, "vssa", mirror=mirror)]
    p = [pmos(f"xmnand{side}{bit}c", w, LMIN, off, f"trim{bit}", "vdda", mirror=mirror),
         pmos(f"xmnand{side}{bit}d", w, LMIN, off, sign, "vdda", mirror=mirror),
         pmos(f"xmswitch{side}{bit}", SWITCH_W[bit], LMIN, node, off, top, SWITCH_NG[bit],
              mirror=mirror)]
    units = 2 ** bit
    columns = max(1, 2 ** ((bit + 1) // 2))
    group = cap_group(f"xc{side}{bit}", top, columns, units // columns)
    if mirror:
        n, p = n[::-1], p[::-1]
    return n, p, group


def trim_rows():
    """Trim array: intp bits on the left, intn bits mirrored on the right, sign inverter between."""
    n_row, p_row, caps = [], [], []
    for bit in reversed(range(TRIM_BITS)):
        n, p, group = trim_bit(bit, "p", False)
        n_row += n
        p_row += p
        caps.append(group)
    n_row.append(nmos("xmsignn", TRIM_LOGIC_W, LMIN, "trim5b", "trim5", "vssa"))
    p_row.append(pmos("xmsignp", 2 * TRIM_LOGIC_W, LMIN, "trim5b", "trim5", "vdda"))
    caps += [cap_group("xcintp", "intp", 1, 1, (CINT_SIDE, CINT_SIDE)),
             cap_group("xcintn", "intn", 1, 1, (CINT_SIDE, CINT_SIDE))]
    for bit in range(TRIM_BITS):
        n, p, group = trim_bit(bit, "n", True)
        n_row += n
        p_row += p
        caps.append(group)
    return [("nmos", n_row), ("pmos", p_row), ("cap", caps)]


BLOCKS = {"bias_preamp": bias_preamp_rows, "latch": latch_rows, "trim": trim_rows}
PORTS = "vdda vssa vref inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cmp".split()


# Drawing

class Core:
    def __init__(self, name):
        pya.Library.library_by_name("SG13_dev", "sg13g2")
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = {}
        self.pins = []
        self.reserved = []

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                sys.exit(f"PCell {name} of SG13_dev not found: set KLAYOUT_PATH")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirror=False):
        trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return trans

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def via(self, bottom, top, x, y):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        self.place(self.pcell("via_stack", params), snap(x), snap(y))

    def shapes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]

    def pin(self, x, y, net, side):
        self.pins.append({"x": snap(x), "y": snap(y), "net": net, "side": side})


def snap(value):
    return round(value / GRID) * GRID


def dbbox(cell):
    return cell.dbbox()


def draw_mos(core, device, x, y):
    """Places one transistor with its gate bar and returns nothing; pins go to core.pins."""
    cell = core.pcell(device["pcell"], device["params"])
    box = dbbox(cell)
    left = x - box.left if not device["mirror"] else x + box.right
    base = y - box.bottom
    trans = core.place(cell, left, base, device["mirror"])

    strips = sorted({(b.center().x, b.top, b.bottom) for b in core.shapes(cell, "Metal1")})
    activ = max(core.shapes(cell, "Activ"), key=lambda b: b.area())
    polys = [b for b in core.shapes(cell, "GatPoly")]
    poly_top = max(b.top for b in polys)
    poly_left = min(b.left for b in polys)
    poly_right = max(b.right for b in polys)

    # Source and drain strips alternate from the left
    for index, (sx, _, _) in enumerate(strips):
        net = device["nets"]["s" if index % 2 == 0 else "d"]
        point = trans * pya.DPoint(sx, activ.bottom + 0.15)
        core.via("Metal1", "Metal2", point.x, point.y)
        core.box("Metal1", point.x - 0.145, point.y - 0.18, point.x + 0.145, point.y + 0.18)
        core.pin(point.x, point.y, net, "down")

    # Join the fingers with a poly bar above the active and contact it in the middle
    centre = (poly_left + poly_right) / 2
    half = max((poly_right - poly_left) / 2, 0.15)
    a = trans * pya.DPoint(centre - half, poly_top - 0.05)
    b = trans * pya.DPoint(centre + half, poly_top + 0.45)
    core.box("GatPoly", a.x, a.y, b.x, b.y)
    contact = trans * pya.DPoint(centre, poly_top + 0.25)
    core.via("GatPoly", "Metal2", contact.x, contact.y)
    core.box("Metal1", contact.x - 0.145, contact.y - 0.2, contact.x + 0.145, contact.y + 0.2)
    core.pin(contact.x, contact.y, device["nets"]["g"], "up")


def draw_rppd(core, device, x, y):
    cell = core.pcell("rppd", device["params"])
    box = dbbox(cell)
    trans = core.place(cell, x - box.left, y - box.bottom)
    pads = sorted(core.shapes(cell, "Metal1"), key=lambda b: b.bottom)
    for pad, net, side in ((pads[0], device["nets"]["bottom"], "down"),
                           (pads[-1], device["nets"]["top"], "up")):
        point = trans * pad.center()
        core.via("Metal1", "Metal2", point.x, point.y)
        core.pin(point.x, point.y, net, side)


def cap_group_size(group):
    side = max(float(group["params"]["w"][:-1]), float(group["params"]["l"][:-1]))
    pitch = max(CAP_PITCH, side + 1.0)
    return group["columns"] * pitch, group["rows"] * pitch, pitch, side


def draw_cap_row(core, groups, y):
    """Places the capacitor groups on one Metal5 plate, each group under one TopMetal1 sheet."""
    sizes = [cap_group_size(group) for group in groups]
    width = sum(size[0] for size in sizes) + CAP_GROUP_GAP * (len(groups) - 1)
    x = -width / 2
    plate_bottom = y + 1.5
    top_edge = plate_bottom
    tabs = []
    for group, (w, h, pitch, side) in zip(groups, sizes):
        cell = core.pcell("cmim", group["params"])
        for column in range(group["columns"]):
            for row in range(group["rows"]):
                core.place(cell, x + column * pitch + 0.6, plate_bottom + row * pitch + 0.6)
        sheet_left = x + 0.54
        sheet_right = max(x + (group["columns"] - 1) * pitch + side + 0.66, sheet_left + TM1_MIN)
        sheet_top = max(plate_bottom + (group["rows"] - 1) * pitch + side + 0.66,
                        plate_bottom + 0.54 + TM1_MIN)
        centre = (sheet_left + sheet_right) / 2
        core.box("TopMetal1", sheet_left, plate_bottom + 0.54, sheet_right, sheet_top)
        tabs.append((centre, group["net"]))
        top_edge = max(top_edge, plate_bottom + h)
        x += w + CAP_GROUP_GAP
    plate_left, plate_right = -width / 2, x - CAP_GROUP_GAP
    core.box("Metal5", plate_left, plate_bottom, plate_right, top_edge)

    # Drop every top plate to Metal2 below the plate, and tie the plate to vssa at its left end
    via_y = plate_bottom - 1.0
    for centre, net in tabs:
        core.box("TopMetal1", centre - TM1_MIN / 2, via_y - 0.82, centre + TM1_MIN / 2, plate_bottom + 1.0)
        core.via("Metal2", "TopMetal1", centre, via_y)
        for layer in ("Metal3", "Metal4"):
            core.box(layer, centre - WIRE / 2, via_y - 0.3, centre + WIRE / 2, via_y + 0.3)
        core.pin(centre, via_y, net, "down")
        core.reserved.append(centre)
    core.via("Metal2", "Metal5", plate_left + 0.5, plate_bottom + 0.5)
    for layer in ("Metal3", "Metal4"):
        core.box(layer, plate_left + 0.5 - WIRE / 2, plate_bottom + 0.2, plate_left + 0.5 + WIRE / 2,
                 plate_bottom + 0.8)
    core.pin(plate_left + 0.5, plate_bottom + 0.5, "vssa", "down")
    core.reserved.append(plate_left + 0.5)
    return y, top_edge


def element_width(core, device):
    cell = core.pcell(device["pcell"], device["params"])
    return dbbox(cell).width(), dbbox(cell).height()


def draw_ring(core, kind, left, bottom, right, top, net):
    """Draws a tap ring of four pieces joined by Activ and Metal1 bridges."""
    pcell = "ntap1" if kind == "pmos" else "ptap1"
    gap = 0.3
    w = RING_WIDTH
    pieces = [(left, bottom, right, bottom + w), (left, top - w, right, top),
              (left, bottom + w + gap, left + w, top - w - gap),
              (right - w, bottom + w + gap, right, top - w - gap)]
    for x1, y1, x2, y2 in pieces:
        cell = core.pcell(pcell, {"w": f"{snap(x2 - x1):.3f}u", "l": f"{snap(y2 - y1):.3f}u"})
        core.place(cell, snap(x1), snap(y1))
    for x1, x2 in ((left, left + w), (right - w, right)):
        for y1, y2 in ((bottom + w - 0.3, bottom + w + gap + 0.3), (top - w - gap - 0.3, top - w + 0.3)):
            core.box("Activ", x1, y1, x2, y2)
            core.box("Metal1", x1 + 0.08, y1, x2 - 0.08, y2)
            if kind != "pmos":
                core.box("pSD", x1 - 0.03, y1, x2 + 0.03, y2)
    if kind == "pmos":
        core.box("NWell", left - 0.3, bottom - 0.3, right + 0.3, top + 0.3)
    core.via("Metal1", "Metal2", left + 0.5, bottom + 0.5)
    core.pin(left + 0.5, bottom + 0.5, net, "down")


def draw_row(core, kind, devices, y):
    """Places one row centred on x = 0 inside its tap ring and returns its vertical extent."""
    if kind == "cap":
        return draw_cap_row(core, devices, y)
    gap = RES_GAP if kind == "res" else DEVICE_GAP
    sizes = [element_width(core, device) for device in devices]
    width = sum(w for w, _ in sizes) + gap * (len(devices) - 1)
    height = max(h for _, h in sizes)
    inner = RING_WIDTH + RING_MARGIN
    base = y + inner + (0.6 if kind == "res" else 0.0)
    x = -width / 2
    for device, (w, _) in zip(devices, sizes):
        if kind == "res":
            draw_rppd(core, device, x, base)
        else:
            draw_mos(core, device, x, base)
        x += w + gap
    top = base + height + (1.2 if kind != "res" else 0.6) + RING_MARGIN + RING_WIDTH
    net = "vdda" if kind == "pmos" else "vssa"
    draw_ring(core, kind, -width / 2 - inner, y, width / 2 + inner, top, net)
    return y, top


# Wiring

def pack(intervals):
    """Left-edge packing of (left, right, key) intervals onto tracks; returns key -> track."""
    tracks, assignment = [], {}
    for left, right, key in sorted(intervals):
        for index, end in enumerate(tracks):
            if left > end + 0.6:
                tracks[index] = right
                assignment[key] = index
                break
        else:
            tracks.append(right)
            assignment[key] = len(tracks) - 1
    return assignment, len(tracks)


def channels_of(pins):
    channels = {}
    for pin in pins:
        channels.setdefault((pin["row"], pin["side"]), {}).setdefault(pin["net"], []).append(pin)
    return channels


def choose_trunks(pins, reserved):
    """Gives every net that reaches more than one channel its own Metal4 column."""
    channels = channels_of(pins)
    counts, spread = {}, {}
    for nets in channels.values():
        for net, net_pins in nets.items():
            counts[net] = counts.get(net, 0) + 1
            spread.setdefault(net, []).extend(pin["x"] for pin in net_pins)
    trunk_x, taken = {}, list(reserved)
    for net in sorted(counts, key=lambda n: (-counts[n], n)):
        if counts[net] < 2:
            continue
        xs = sorted(spread[net])
        wanted = round(xs[len(xs) // 2] / TRUNK_PITCH) * TRUNK_PITCH
        for step in range(1000):
            candidate = snap(wanted + TRUNK_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
            if all(abs(candidate - other) >= TRUNK_PITCH - 0.01 for other in taken):
                break
        trunk_x[net] = candidate
        taken.append(candidate)
    return trunk_x


def track_plan(nets, trunk_x):
    intervals = []
    for net, pins in nets.items():
        xs = [pin["x"] for pin in pins] + ([trunk_x[net]] if net in trunk_x else [])
        left, right = min(xs) - 0.4, max(xs) + 0.4
        intervals.append((snap(left), snap(max(right, left + 1.0)), net))
    assignment, count = pack(intervals)
    return intervals, assignment, count


def wire(core, extents, trunk_x):
    """Runs a stub from every pin to its net's track in the channel beside its row, and joins
    the tracks of one net with its trunk."""
    ends = {}
    for (row, side), nets in sorted(channels_of(core.pins).items()):
        intervals, assignment, _ = track_plan(nets, trunk_x)
        bottom, top = extents[row]
        for left, right, net in intervals:
            if side == "down":
                track_y = snap(bottom - CHANNEL_MARGIN - assignment[net] * TRACK_PITCH)
            else:
                track_y = snap(top + CHANNEL_MARGIN + assignment[net] * TRACK_PITCH)
            core.box("Metal3", left, track_y - TRACK / 2, right, track_y + TRACK / 2)
            for pin in nets[net]:
                core.box("Metal2", pin["x"] - WIRE / 2, pin["y"], pin["x"] + WIRE / 2, track_y)
                core.via("Metal2", "Metal3", pin["x"], track_y)
            if net in trunk_x:
                core.via("Metal3", "Metal4", trunk_x[net], track_y)
                low, high = ends.get(net, (track_y, track_y))
                ends[net] = (min(low, track_y), max(high, track_y))
            if net in PORTS and net not in core.labels:
                core.labels[net] = (left + 0.2, track_y)
    for net, (low, high) in ends.items():
        x = trunk_x[net]
        core.box("Metal4", x - WIRE / 2, low - 0.1, x + WIRE / 2, high + 0.1)


def build(blocks):
    rows = [row for block in blocks for row in BLOCKS[block]()]

    # Trial placement at y = 0 to learn the pins' columns, the trunks and the channel depths
    trial = Core("trial")
    for index, (kind, devices) in enumerate(rows):
        first = len(trial.pins)
        draw_row(trial, kind, devices, 0.0)
        for pin in trial.pins[first:]:
            pin["row"] = index
    trunk_x = choose_trunks(trial.pins, trial.reserved)
    depth = {}
    for channel, nets in channels_of(trial.pins).items():
        depth[channel] = CHANNEL_MARGIN + track_plan(nets, trunk_x)[2] * TRACK_PITCH + 1.0

    # Rows bottom-up, each with its down channel below and its up channel above
    core = Core("comparator")
    core.labels = {}
    extents, y = [], 0.0
    for index, (kind, devices) in enumerate(rows):
        first = len(core.pins)
        y = snap(y + depth.get((index, "down"), 0.0))
        bottom, top = draw_row(core, kind, devices, y)
        for pin in core.pins[first:]:
            pin["row"] = index
        extents.append((bottom, top))
        y = top + depth.get((index, "up"), 0.0)
    wire(core, extents, trunk_x)

    for net, (x, y) in core.labels.items():
        core.box("Metal3.pin", x - 0.1, y - TRACK / 2, x + 0.1, y + TRACK / 2)
        core.top.shapes(core.layer["Metal3.text"]).insert(pya.DText(net, x, y))
    missing = [net for net in PORTS if net not in core.labels]
    if missing and blocks == list(BLOCKS):
        sys.exit(f"ports without a label: {' '.join(missing)}")
    return core


def main():
    blocks = os.environ.get("BLOCKS", " ".join(BLOCKS)).split()
    output = os.environ.get("OUTPUT", OUTPUT)
    print(f"drawing {' '.join(blocks)}")
    core = build(blocks)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    core.layout.write(output)
    box = core.top.dbbox()
    print(f"wrote {output}: {box.width():.2f} um x {box.height():.2f} um, {len(core.pins)} pins")


main()
