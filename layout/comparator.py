# Comparator core layout

import os

import pya

# Device sizes
PAIR_W, PAIR_L, PAIR_NG = 28.8, 0.6, 8
TAIL_W, TAIL_NG = 28.8, 8
BIAS_L = 0.6
REF_W, REF_NG = 4.0, 1
WIDE_W, WIDE_NG = 16.0, 4
MIRROR_W, MIRROR_L, MIRROR_NG = 2.0, 2.0, 1
DEC_W, DEC_L = 4.0, 12.0
PULL_W, PULL_L = 0.15, 10.0
SENSE_W, KICK_W, STARTUP_L = 2.0, 0.5, 0.5
RES_W, RES_L = 1.0, 7.5
LOAD_UNITS, BIAS_UNITS = 7, 6
OUT_CAP_SIDE = 4.4
FOLLOWER_W, FOLLOWER_L, FOLLOWER_NG = 4.0, 0.5, 2
SINK_W = 0.8
REG_TAIL_W, REG_TAIL_NG = 16.2, 4
REG_PAIR_W, REG_PAIR_L, REG_PAIR_NG = 6.0, 1.0, 2
LOAD_FINGER_W, LOAD_L, SPARE_NG, CROSS_NG = 0.9, 0.6, 20, 19
PASS_FINGER_W, PASS_L, DIODE_NG, PASS_NG = 1.8, 0.2, 5, 64
RAIL_CAP_W, RAIL_CAP_L, RAIL_CAP_NG = 162.0, 10.0, 6
SLOW_TAIL_W = 0.6
SLOW_PAIR_W, SLOW_PAIR_L = 4.0, 2.0
SLOW_LOAD_W, SLOW_LOAD_L = 1.0, 2.0
SLOW_CAP_SIDE = 16.0
INJECT_W, INJECT_L, INJECT_NG = 8.0, 1.0, 2
LMIN = 0.13
# Space before the clock buffer's second NMOS, so that the clkc and clkb gate stubs do not run
# side by side up the channel
CLOCK_SPACE = 1.5
LATCH_IN_W, LATCH_IN_L = 1.5, 0.75
FOOT_W = 4.0
CINT_SIZE = (14.0, 30.4)
TRIM_BITS = 5
# The wiring of a group's node (via stack, tab, stubs) is about 2.6 fF whatever the group's
# size, so the unit is made large against it: a 2.7 um unit (11.4 fF) keeps it near 0.23
# of a unit. The groups stand in columns of up to eight units, spaced so that their tall
# sheets couple little.
TRIM_UNIT_DRAWN = (2.7, 2.7)
TRIM_GROUP_ROWS = 8
TRIM_GROUP_GAP = 4.0
TRIM_LOGIC_W = 0.3
SWITCH_W = [0.3, 0.6, 1.2, 2.4, 4.8]
# The schematic gives bits 3 and 4 two fingers. Draw bit 4 with four: with two its n-well
# island is 3.02 um tall, and the deck then generates a buried layer under it whose notch
# with the tap's nBuLay fails NBL.a.
SWITCH_FINGERS = [1, 1, 1, 2, 4]

# Drawing rules of this script
GRID = 0.005
DEVICE_GAP = 0.6
RES_GAP = 1.0
RING_WIDTH = 1.0
RING_MARGIN = 0.6
WIRE = 0.29
TRACK = 0.26
TRACK_PITCH = 1.2
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 0.5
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


def cap_group(name, net, columns, rows, size=TRIM_UNIT_DRAWN, gap=CAP_GROUP_GAP):
    return {"name": name, "pcell": "cmim", "net": net, "columns": columns, "rows": rows, "gap": gap,
            "params": {"w": f"{size[0]}u", "l": f"{size[1]}u"}}


# Blocks

def regulator_rows():
    """Load regulator: output capacitors at the bottom, the rail's gate-oxide capacitor, the
    fast path's loads and pass device, the slow path's loads, then the followers, pair and
    tail, and the slow pair."""
    caps = [cap_group("xcoutp", "outp", 1, 1, (OUT_CAP_SIDE, OUT_CAP_SIDE)),
            cap_group("xcoutn", "outn", 1, 1, (OUT_CAP_SIDE, OUT_CAP_SIDE))]
    rail_cap = [nmos("xmcap", RAIL_CAP_W, RAIL_CAP_L, "vssa", "rail", "vssa", RAIL_CAP_NG)]
    fast_loads = [
        pmos("xmspare", LOAD_FINGER_W * SPARE_NG, LOAD_L, "spare", "spare", "vdda", SPARE_NG),
        pmos("xmcross", LOAD_FINGER_W * CROSS_NG, LOAD_L, "drive", "spare", "vdda", CROSS_NG),
        pmos("xmdiode", PASS_FINGER_W * DIODE_NG, PASS_L, "drive", "drive", "vdda", DIODE_NG),
        pmos("xmpass", PASS_FINGER_W * PASS_NG, PASS_L, "rail", "drive", "vdda", PASS_NG),
    ]
    slow_loads = [
        pmos("xmcslow", SLOW_CAP_SIDE, SLOW_CAP_SIDE, "vdda", "slow", "vdda"),
        pmos("xmsdiode", SLOW_LOAD_W, SLOW_LOAD_L, "sdiode", "sdiode", "vdda"),
        pmos("xmsload", SLOW_LOAD_W, SLOW_LOAD_L, "slow", "sdiode", "vdda", mirror=True),
        pmos("xminject", INJECT_W, INJECT_L, "spare", "slow", "vdda", INJECT_NG, mirror=True),
    ]
    n = [
        nmos("xmsinkref", SINK_W, BIAS_L, "shref", "nbias", "vssa"),
        nmos("xmfref", FOLLOWER_W, FOLLOWER_L, "shref", "vref", "vdda", FOLLOWER_NG),
        nmos("xmrref", REG_PAIR_W, REG_PAIR_L, "drive", "shref", "rtail", REG_PAIR_NG),
        nmos("xmrtail", REG_TAIL_W, BIAS_L, "rtail", "nbias", "vssa", REG_TAIL_NG),
        nmos("xmrsense", REG_PAIR_W, REG_PAIR_L, "spare", "shsense", "rtail", REG_PAIR_NG, mirror=True),
        nmos("xmfsense", FOLLOWER_W, FOLLOWER_L, "shsense", "rail", "vdda", FOLLOWER_NG, mirror=True),
        nmos("xmsinksense", SINK_W, BIAS_L, "shsense", "nbias", "vssa", mirror=True),
    ]
    slow_pair = [
        nmos("xmsref", SLOW_PAIR_W, SLOW_PAIR_L, "slow", "shref", "stail"),
        nmos("xmstail", SLOW_TAIL_W, BIAS_L, "stail", "nbias", "vssa"),
        nmos("xmssense", SLOW_PAIR_W, SLOW_PAIR_L, "sdiode", "shsense", "stail", mirror=True),
    ]
    return [("cap_base", caps, None), ("nmos", rail_cap, 0), ("pmos", fast_loads, 2.5),
            ("pmos", slow_loads, 1.5), ("nmos", n, 3), ("nmos", slow_pair, 1)]


def interleave(units_a, units_r):
    """Order of a, b and r units in one row: the r units spread in mirrored pairs, each b unit
    the mirror image of an a unit, and the split of the half row the one whose centroids
    differ least."""
    count = 2 * units_a + units_r
    order = [""] * count
    for i in range((units_r + 1) // 2):
        position = int((i + 0.5) * count / units_r)
        order[position] = order[count - 1 - position] = "r"
    free = [i for i in range(count) if not order[i] and i < (count - 1) / 2]
    best = None
    for mask in range(2 ** len(free)):
        a = [p for k, p in enumerate(free) if mask >> k & 1]
        a += [count - 1 - p for k, p in enumerate(free) if not mask >> k & 1]
        error = abs(sum(a) - units_a * (count - 1) / 2)
        runs = sum(1 for k in range(1, len(free)) if (mask >> k & 1) == (mask >> (k - 1) & 1))
        if best is None or (error, runs) < best[0]:
            best = ((error, runs), set(a))
    for p in range(count):
        if not order[p]:
            order[p] = "a" if p in best[1] else "b"
    return "".join(order)


def bias_preamp_rows():
    """Preamplifier with its bias: PMOS mirror, tail and pair, resistors."""
    half_pair = PAIR_W / 2
    pair = [nmos("dummy_left", half_pair / (PAIR_NG // 2), PAIR_L, "vssa", "vssa", "vssa")]
    for half, (name, gate, drain) in enumerate([("xmina", "inp", "outn"), ("xminb", "inn", "outp"),
                                                ("xminb", "inn", "outp"), ("xmina", "inp", "outn")]):
        pair.append(nmos(f"{name}_{half}", half_pair, PAIR_L, drain, gate, "tail", PAIR_NG // 2,
                         mirror=half >= 2))
    pair.append(nmos("dummy_right", half_pair / (PAIR_NG // 2), PAIR_L, "vssa", "vssa", "vssa"))

    # Centre the reference between the halves of the tail and of the wide device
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
        pmos("xmdec", DEC_W, DEC_L, "vdda", "pbias", "vdda"),
    ]

    # Interleave the loads (a, b) with the bias units (r). Each b unit mirrors the a unit of
    # the same place in its chain, and the chains turn at every unit, so that each inner net
    # stays in one channel.
    order = interleave(LOAD_UNITS, BIAS_UNITS)
    chains = {"a": ["rail"] + [f"la{k}" for k in range(1, LOAD_UNITS)] + ["outn"],
              "b": ["rail"] + [f"lb{k}" for k in range(1, LOAD_UNITS)] + ["outp"],
              "r": ["source"] + [f"tap{k}" for k in range(1, BIAS_UNITS)] + ["vssa"]}
    place_in_chain = {}
    for letter in "ar":
        for k, position in enumerate(i for i, c in enumerate(order) if c == letter):
            place_in_chain[position] = k
            if letter == "a":
                place_in_chain[len(order) - 1 - position] = k
    resistors = []
    for position, letter in enumerate(order):
        k = place_in_chain[position]
        chain = chains[letter]
        ends = (chain[k], chain[k + 1]) if k % 2 == 0 else (chain[k + 1], chain[k])
        resistors.append(rppd(f"r{letter}{k + 1}", *ends))

    return [("pmos", mirror, 1.5), ("nmos", tail, 3), ("nmos", pair, 2.5),
            ("res", resistors, (len(order) - 1) / 2)]


def latch_rows():
    """StrongARM latch with the SR latch split about the axis and the clock buffer at the end."""
    n = [
        nmos("xmoutn", 1.0, LMIN, "cmp", "qb", "vssa"),
        nmos("xmqb2", 0.5, LMIN, "qb", "q", "vssa"),
        nmos("xmqb1", 0.5, LMIN, "qb", "set", "vssa"),
        nmos("xmsetn", 0.5, LMIN, "set", "outx", "vssa"),
        nmos("xmcn1", 2.0, LMIN, "outx", "outy", "intp"),
        nmos("xmina", LATCH_IN_W, LATCH_IN_L, "intp", "outp", "foot"),
        nmos("xmfoot_0", FOOT_W / 2, LMIN, "foot", "clk", "vssa"),
        nmos("xmfoot_1", FOOT_W / 2, LMIN, "foot", "clk", "vssa", mirror=True),
        nmos("xminb", LATCH_IN_W, LATCH_IN_L, "intn", "outn", "foot", mirror=True),
        nmos("xmcn2", 2.0, LMIN, "outy", "outx", "intn", mirror=True),
        nmos("xmrstn", 0.5, LMIN, "rst", "outy", "vssa", mirror=True),
        nmos("xmq1", 0.5, LMIN, "q", "rst", "vssa", mirror=True),
        nmos("xmq2", 0.5, LMIN, "q", "qb", "vssa", mirror=True),
        nmos("xmdumn", 1.0, LMIN, "qdum", "q", "vssa", mirror=True),
        nmos("xmck1n", 0.5, LMIN, "clkb", "clkc", "vssa"),
        dict(nmos("xmck2n", 1.5, LMIN, "clk", "clkb", "vssa"), space=CLOCK_SPACE),
    ]
    p = [
        pmos("xmoutp", 2.0, LMIN, "cmp", "qb", "vdda"),
        pmos("xmqb4", 2.0, LMIN, "qb", "q", "qbmid"),
        pmos("xmqb3", 2.0, LMIN, "qbmid", "set", "vdda"),
        pmos("xmsetp", 1.0, LMIN, "set", "outx", "vdda"),
        pmos("xmrp1", 0.5, LMIN, "intp", "clk", "vdda"),
        pmos("xmrp3", 0.5, LMIN, "outx", "clk", "vdda"),
        pmos("xmcp1", 1.5, LMIN, "outx", "outy", "vdda"),
        pmos("xmcp2", 1.5, LMIN, "outy", "outx", "vdda", mirror=True),
        pmos("xmrp4", 0.5, LMIN, "outy", "clk", "vdda", mirror=True),
        pmos("xmrp2", 0.5, LMIN, "intn", "clk", "vdda", mirror=True),
        pmos("xmrstp", 1.0, LMIN, "rst", "outy", "vdda", mirror=True),
        pmos("xmq3", 2.0, LMIN, "qmid", "rst", "vdda", mirror=True),
        pmos("xmq4", 2.0, LMIN, "q", "qb", "qmid", mirror=True),
        pmos("xmdump", 2.0, LMIN, "qdum", "q", "vdda", mirror=True),
        # Put the first stage outermost, so that its clkc gate stays clear of the clkb trunk
        pmos("xmck2p", 3.0, LMIN, "clk", "clkb", "vdda"),
        pmos("xmck1p", 1.0, LMIN, "clkb", "clkc", "vdda"),
    ]
    return [("nmos", n, 6.5), ("pmos", p, 6.5)]


def trim_bit(bit, side, mirror):
    """One magnitude bit on one integration node: NAND, switch, park device and its group."""
    node = "intp" if side == "p" else "intn"
    sign = "trim5" if side == "p" else "trim5b"
    off, stack, top = f"off{side}{bit}", f"stack{side}{bit}", f"top{side}{bit}"
    w = TRIM_LOGIC_W
    n = [nmos(f"xmnand{side}{bit}a", w, LMIN, off, f"trim{bit}", stack, mirror=mirror),
         nmos(f"xmnand{side}{bit}b", w, LMIN, stack, sign, "vssa", mirror=mirror)]
    p = [pmos(f"xmnand{side}{bit}c", w, LMIN, off, f"trim{bit}", "vdda", mirror=mirror),
         pmos(f"xmnand{side}{bit}d", w, LMIN, off, sign, "vdda", mirror=mirror)]
    units = 2 ** bit
    columns = max(1, units // TRIM_GROUP_ROWS)
    group = cap_group(f"xc{side}{bit}", top, columns, units // columns, gap=TRIM_GROUP_GAP)
    cell = {"group": group["name"], "side": side,
            "switch": pmos(f"xmswitch{side}{bit}", SWITCH_W[bit], LMIN, node, off, top, SWITCH_FINGERS[bit]),
            "park": nmos(f"xmpark{side}{bit}", w, LMIN, top, off, "vssa")}
    if mirror:
        n, p = n[::-1], p[::-1]
    return n, p, group, cell


def trim_rows():
    """Trim array: the switches, each right under its own group, the capacitor row, and the NAND
    rows on top, intp bits on the left and intn bits mirrored on the right."""
    n_row, p_row, caps, cells = [], [], [], []
    for bit in reversed(range(TRIM_BITS)):
        n, p, group, cell = trim_bit(bit, "p", False)
        n_row += n
        p_row += p
        caps.append(group)
        cells.append(cell)
    n_row.append(nmos("xmsignn", TRIM_LOGIC_W, LMIN, "trim5b", "trim5", "vssa"))
    p_row.append(pmos("xmsignp", 2 * TRIM_LOGIC_W, LMIN, "trim5b", "trim5", "vdda"))
    caps += [cap_group("xcintp", "intp", 1, 1, CINT_SIZE),
             cap_group("xcintn", "intn", 1, 1, CINT_SIZE)]
    for bit in range(TRIM_BITS):
        n, p, group, cell = trim_bit(bit, "n", True)
        n_row += n
        p_row += p
        caps.append(group)
        cells.append(cell)
    axis = 2 * TRIM_BITS
    return [("bits", {"cells": cells, "groups": caps}, None), ("cap", caps, None),
            ("nmos", n_row, axis), ("pmos", p_row, axis)]


BLOCKS = {"regulator": regulator_rows, "bias_preamp": bias_preamp_rows, "latch": latch_rows,
          "trim": trim_rows}
PORTS = "vdda vssa vref inp inn clkc trim5 trim4 trim3 trim2 trim1 trim0 cmp".split()


# Drawing

class LayoutError(RuntimeError):
    pass


def fail(message):
    """Stop the drawing with an error. KLayout ends a script that calls sys.exit with a
    message with status 0 and prints nothing, so the script raises instead, which ends
    KLayout with status 1 and the message."""
    raise LayoutError(message)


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
        self.labels = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                fail(f"PCell {name} of SG13_dev not found: set KLAYOUT_PATH, and read the library's errors above")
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


def draw_mos(core, device, x, y):
    """Places one transistor with its gate bar and records its pins."""
    cell = core.pcell(device["pcell"], device["params"])
    box = cell.dbbox()
    left = x - box.left if not device["mirror"] else x + box.right
    base = y - box.bottom
    trans = core.place(cell, left, base, device["mirror"])

    strips = sorted({(b.center().x, b.top, b.bottom) for b in core.shapes(cell, "Metal1")})
    activ = max(core.shapes(cell, "Activ"), key=lambda b: b.area())
    polys = [b for b in core.shapes(cell, "GatPoly")]
    poly_top = max(b.top for b in polys)
    poly_left = min(b.left for b in polys)
    poly_right = max(b.right for b in polys)

    # Bring out the source and drain strips, which alternate from the left
    for index, (sx, _, _) in enumerate(strips):
        net = device["nets"]["s" if index % 2 == 0 else "d"]
        side = "up" if net in device.get("up", ()) else "down"
        point = trans * pya.DPoint(sx, activ.top - 0.15 if side == "up" else activ.bottom + 0.15)
        core.via("Metal1", "Metal2", point.x, point.y)
        core.box("Metal1", point.x - 0.145, point.y - 0.18, point.x + 0.145, point.y + 0.18)
        core.pin(point.x, point.y, net, side)

    # Join the fingers with a poly bar above the active and contact it in the middle, or
    # beside the active where strips leave upwards
    centre = (poly_left + poly_right) / 2
    bar_left, bar_right = min(poly_left, centre - 0.15), max(poly_right, centre + 0.15)
    gate_side = device.get("gate_side")
    if gate_side:
        if (gate_side == "right") != device["mirror"]:
            centre = activ.right + 0.4
            bar_right = centre + 0.15
        else:
            centre = activ.left - 0.4
            bar_left = centre - 0.15
    a = trans * pya.DPoint(bar_left, poly_top - 0.05)
    b = trans * pya.DPoint(bar_right, poly_top + 0.45)
    core.box("GatPoly", a.x, a.y, b.x, b.y)
    contact = trans * pya.DPoint(centre, poly_top + 0.25)
    core.via("GatPoly", "Metal2", contact.x, contact.y)
    core.box("Metal1", contact.x - 0.145, contact.y - 0.2, contact.x + 0.145, contact.y + 0.2)
    core.pin(contact.x, contact.y, device["nets"]["g"], "down" if device.get("gate_down") else "up")


def draw_rppd(core, device, x, y):
    cell = core.pcell("rppd", device["params"])
    box = cell.dbbox()
    trans = core.place(cell, x - box.left, y - box.bottom)
    pads = sorted(core.shapes(cell, "Metal1"), key=lambda b: b.bottom)
    for pad, net, side in ((pads[0], device["nets"]["bottom"], "down"),
                           (pads[-1], device["nets"]["top"], "up")):
        point = trans * pad.center()
        core.via("Metal1", "Metal2", point.x, point.y)
        core.pin(point.x, point.y, net, side)


def cap_group_size(group):
    unit = (float(group["params"]["w"][:-1]), float(group["params"]["l"][:-1]))
    pitch = (max(CAP_PITCH, unit[0] + 1.0), max(CAP_PITCH, unit[1] + 1.0))
    return group["columns"] * pitch[0], group["rows"] * pitch[1], pitch, unit


def sheet_box(group, left, bottom, pitch, unit):
    """The TopMetal1 sheet that joins a group's top plates, 0.06 um outside its MIMs."""
    right = left + 0.6 + (group["columns"] - 1) * pitch[0] + unit[0]
    top = bottom + 0.6 + (group["rows"] - 1) * pitch[1] + unit[1]
    return (left + 0.54, bottom + 0.54,
            max(right + 0.06, left + 0.54 + TM1_MIN), max(top + 0.06, bottom + 0.54 + TM1_MIN))


def cap_columns(groups):
    """Left edges and centres of the groups, packed about x = 0."""
    sizes = [cap_group_size(group) for group in groups]
    gaps = [max(a.get("gap", CAP_GROUP_GAP), b.get("gap", CAP_GROUP_GAP)) for a, b in zip(groups, groups[1:])]
    width = sum(size[0] for size in sizes) + sum(gaps)
    lefts, centres, x = [], {}, -width / 2
    for group, (w, _, pitch, side), gap in zip(groups, sizes, gaps + [0.0]):
        lefts.append(x)
        sheet_left, _, sheet_right, _ = sheet_box(group, x, 0.0, pitch, side)
        centres[group["name"]] = snap((sheet_left + sheet_right) / 2)
        x += w + gap
    return sizes, lefts, centres


def draw_cap_row(core, groups, y, side="down"):
    """Places the capacitor groups on one Metal5 plate, each group under one TopMetal1 sheet,
    and brings every top plate to Metal2 below the plate, or above it for side "up"."""
    sizes, lefts, centres = cap_columns(groups)
    height = max(h for _, h, _, _ in sizes)
    if side == "down":
        via_y = y + 0.92
        plate_bottom = via_y + 1.0
    else:
        plate_bottom = y
        via_y = plate_bottom + height + 1.0
    top_edge = plate_bottom + height
    for group, x, (w, h, pitch, unit) in zip(groups, lefts, sizes):
        cell = core.pcell("cmim", group["params"])
        for column in range(group["columns"]):
            for row in range(group["rows"]):
                core.place(cell, x + column * pitch[0] + 0.6, plate_bottom + row * pitch[1] + 0.6)
        sheet_left, sheet_bottom, sheet_right, sheet_top = sheet_box(group, x, plate_bottom, pitch, unit)
        core.box("TopMetal1", sheet_left, sheet_bottom, sheet_right, sheet_top)

        # Run a tab from the sheet to the via stack
        centre = centres[group["name"]]
        if side == "down":
            core.box("TopMetal1", centre - TM1_MIN / 2, via_y - 0.82, centre + TM1_MIN / 2, sheet_bottom + 0.46)
        else:
            core.box("TopMetal1", centre - TM1_MIN / 2, sheet_top - 1.0, centre + TM1_MIN / 2, via_y + 0.82)
        core.via("Metal2", "TopMetal1", centre, via_y)
        for layer in ("Metal3", "Metal4"):
            core.box(layer, centre - WIRE / 2, via_y - 0.3, centre + WIRE / 2, via_y + 0.3)
        core.pin(centre, via_y, group["net"], side)
        core.reserved.append(centre)
    plate_left, plate_right = lefts[0], lefts[-1] + sizes[-1][0]
    core.box("Metal5", plate_left, plate_bottom, plate_right, top_edge)

    # Tie the plate to vssa at its top left corner
    x, y_tie = plate_left + 0.5, top_edge - 0.5
    core.via("Metal2", "Metal5", x, y_tie)
    for layer in ("Metal3", "Metal4"):
        core.box(layer, x - WIRE / 2, y_tie - 0.3, x + WIRE / 2, y_tie + 0.3)
    core.pin(x, y_tie, "vssa", "up")
    core.reserved.append(x)
    return y, top_edge if side == "down" else via_y + 0.3


def draw_bit_row(core, spec, y):
    """Places each switch and park device right under its capacitor group, the switch in its
    own n-well with a tap, so that the top plate wiring stays a few microns long."""
    _, _, centres = cap_columns(spec["groups"])
    inner = RING_WIDTH + RING_MARGIN
    base = y + inner
    tap = core.pcell("ntap1", {"w": "1u", "l": "1u"})
    tap_box = tap.dbbox()
    left_edge, right_edge, height = 0.0, 0.0, tap_box.height()
    for cell in spec["cells"]:
        centre = centres[cell["group"]]
        switch, park = cell["switch"], cell["park"]
        switch_w, switch_h = element_size(core, switch)
        park_w, park_h = element_size(core, park)
        height = max(height, switch_h, park_h)

        # Send the top plate up to its group and the node down, so the two never run side by
        # side, and contact the gates beside the active. The park device's drain sits right
        # under the group's via stack.
        switch["up"] = {switch["nets"]["s"]}
        park["up"] = {park["nets"]["d"]}
        switch["gate_side"] = park["gate_side"] = "right" if cell["side"] == "p" else "left"
        switch["gate_down"] = park["gate_down"] = True
        if cell["side"] == "p":
            switch["mirror"] = park["mirror"] = True
            park_left = centre - 0.15
            switch_left = park_left - DEVICE_GAP - switch_w
            tap_left = switch_left - 0.3 - tap_box.width()
        else:
            park_left = centre - park_w + 0.15
            switch_left = park_left + park_w + DEVICE_GAP
            tap_left = switch_left + switch_w + 0.3
        draw_mos(core, switch, snap(switch_left), base)
        draw_mos(core, park, snap(park_left), base)
        core.place(tap, snap(tap_left - tap_box.left), snap(base - tap_box.bottom))
        well_left, well_right = min(switch_left, tap_left), max(switch_left + switch_w, tap_left + tap_box.width())
        core.box("NWell", well_left, base, well_right, base + max(switch_h, tap_box.height()))
        tap_x, tap_y = snap(tap_left + tap_box.width() / 2), snap(base + tap_box.height() / 2)
        core.via("Metal1", "Metal2", tap_x, tap_y)
        core.pin(tap_x, tap_y, "vdda", "down")
        left_edge = min(left_edge, well_left, park_left)
        right_edge = max(right_edge, well_right, park_left + park_w)
    top = base + height + 1.2 + RING_MARGIN + RING_WIDTH
    draw_ring(core, "bits", snap(left_edge - inner), y, snap(right_edge + inner), top, "vssa")
    return y, top


def element_size(core, device):
    cell = core.pcell(device["pcell"], device["params"])
    return cell.dbbox().width(), cell.dbbox().height()


def draw_ring(core, kind, left, bottom, right, top, net, side="down"):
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
    y = bottom + 0.5 if side == "down" else top - 0.5
    core.via("Metal1", "Metal2", left + 0.5, y)
    core.pin(left + 0.5, y, net, side)


def draw_row(core, kind, devices, axis, y):
    """Places one row inside its tap ring with its axis on x = 0, the centre of device `axis`
    or, for a half index, of the gap after it, and returns its vertical extent."""
    if kind == "cap":
        return draw_cap_row(core, devices, y)
    if kind == "cap_base":
        return draw_cap_row(core, devices, y, "up")
    if kind == "bits":
        return draw_bit_row(core, devices, y)
    gap = RES_GAP if kind == "res" else DEVICE_GAP
    sizes = [element_size(core, device) for device in devices]
    lefts, x = [], 0.0
    for device, (w, _) in zip(devices, sizes):
        x += device.get("space", 0.0)
        lefts.append(x)
        x += w + gap
    whole = int(axis)
    if axis == whole:
        shift = lefts[whole] + sizes[whole][0] / 2
    else:
        shift = lefts[whole] + sizes[whole][0] + gap / 2
    height = max(h for _, h in sizes)
    inner = RING_WIDTH + RING_MARGIN
    base = y + inner + (0.6 if kind == "res" else 0.0)
    for device, left in zip(devices, lefts):
        if kind == "res":
            draw_rppd(core, device, snap(left - shift), base)
        else:
            draw_mos(core, device, snap(left - shift), base)
    top = base + height + (1.2 if kind != "res" else 0.6) + RING_MARGIN + RING_WIDTH
    net = "vdda" if kind == "pmos" else "vssa"
    draw_ring(core, kind, snap(-shift - inner), y, snap(x - gap - shift + inner), top, net)
    return y, top


# Wiring

def partner(net):
    """The mirror image of a net of the differential path, or None."""
    pairs = [("intp", "intn"), ("outp", "outn"), ("inp", "inn"), ("outx", "outy"), ("set", "rst"),
             ("qb", "q"), ("qbmid", "qmid"), ("cmp", "qdum"), ("shref", "shsense"), ("drive", "spare")]
    pairs += [(f"la{k}", f"lb{k}") for k in range(1, LOAD_UNITS)]
    pairs += [(f"{kind}p{bit}", f"{kind}n{bit}") for kind in ("off", "stack", "top")
              for bit in range(TRIM_BITS)]
    for p, n in pairs:
        if net == p:
            return n
        if net == n:
            return p
    return None


# Trunks are chosen in this order, so the nets that set the offset get the columns they want
TRUNK_PRIORITY = ["clk", "intp", "outx", "outp", "clkb", "foot", "inp", "set"]

# Nets without a partner that switch during a decision, or feed every device: their tracks are
# symmetric about the axis, and they get a trunk on the axis or a mirrored pair of trunks
SYMMETRIC = {"clk", "clkb", "clkc", "foot", "tail", "rail", "vdda", "vssa"}

# In a channel that carries the latch clock, the tracks are stacked outwards from the row
# in these groups, with a grounded shield track between two groups, so that no clock or
# logic track runs beside the latch's outputs and integration nodes and clkc never runs
# beside clkb. The outputs float at vdda for a nanosecond or two after the rising clock,
# and a femtofarad of clock wiring lifts them about 35 mV.
LATCH_CLOCKS = ["clkc", "clk", "clkb"]
QUIET = {"outx", "outy", "intp", "intn", "outp", "outn"}
SHIELD = "vssa"

# The clock coupling left on the outputs (about 0.6 fF each) is cancelled by a clkb finger
# beside each output trunk. A 12 um finger adds 1.15 fF, twice the clk coupling, because
# clkb falls a little ahead of clk while the reset switches still conduct.
CANCEL = {"outx": "clkb", "outy": "clkb"}
CANCEL_LENGTH = 12.0


def pack(intervals):
    """Puts (left, right, net) intervals on tracks, a net and its partner on the same track
    where they do not overlap; returns net -> track and the number of tracks."""
    by_net = {net: (left, right) for left, right, net in intervals}
    items, seen = [], set()
    for left, right, net in sorted(intervals):
        if net in seen:
            continue
        group = [net]
        other = partner(net)
        if other in by_net and other not in seen:
            a, b = by_net[net], by_net[other]
            if a[1] + 0.6 < b[0] or b[1] + 0.6 < a[0]:
                group.append(other)
        seen.update(group)
        items.append(group)
    tracks, assignment = [], {}

    def free(track, net):
        left, right = by_net[net]
        return all(right + 0.6 < l or r + 0.6 < left for l, r in track)

    for group in items:
        for index, track in enumerate(tracks):
            if all(free(track, net) for net in group):
                break
        else:
            tracks.append([])
            index = len(tracks) - 1
        for net in group:
            tracks[index].append(by_net[net])
            assignment[net] = index
    return assignment, len(tracks)


def channels_of(pins):
    channels = {}
    for pin in pins:
        channels.setdefault((pin["row"], pin["side"]), {}).setdefault(pin["net"], []).append(pin)
    return channels


def choose_trunks(pins, reserved):
    """Gives every net that reaches more than one channel Metal4 columns: a partner net the
    mirror image of its own, a symmetric net one column on the axis or two mirrored ones, and
    any other net one column near its pins."""
    channels = channels_of(pins)
    counts, spread = {}, {}
    for nets in channels.values():
        for net, net_pins in nets.items():
            counts[net] = counts.get(net, 0) + 1
            spread.setdefault(net, []).extend(pin["x"] for pin in net_pins)
    taken = list(reserved)

    def free(x):
        return all(abs(x - other) >= TRUNK_PITCH - 0.01 for other in taken)

    def rank(net):
        key = net if net in TRUNK_PRIORITY else partner(net)
        return (TRUNK_PRIORITY.index(key) if key in TRUNK_PRIORITY else len(TRUNK_PRIORITY),
                -counts[net], net)

    trunk_x = {}
    for net in sorted((n for n in counts if counts[n] > 1), key=rank):
        if net in trunk_x:
            continue
        other = partner(net)
        if net in SYMMETRIC and free(0.0):
            trunk_x[net] = [0.0]
            taken.append(0.0)
            continue
        xs = sorted(spread[net])
        wanted = round(xs[len(xs) // 2] / TRUNK_PITCH) * TRUNK_PITCH
        if net in SYMMETRIC:
            wanted = -abs(wanted)
        mirrored = other is not None or net in SYMMETRIC
        for step in range(2000):
            x = snap(wanted + TRUNK_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
            if not mirrored and free(x):
                break
            if mirrored and abs(x) >= TRUNK_PITCH / 2 and free(x) and free(-x):
                break
        if not mirrored:
            trunk_x[net] = [x]
            taken.append(x)
            continue
        if other is None:
            trunk_x[net] = [x, -x]
        else:
            trunk_x[net], trunk_x[other] = [x], [-x]
        taken += [x, -x]
    return trunk_x


def track_plan(nets, trunk_x):
    intervals = []
    for net, pins in nets.items():
        xs = [pin["x"] for pin in pins] + trunk_x.get(net, [])
        left, right = min(xs) - 0.4, max(xs) + 0.4
        if net in SYMMETRIC:
            left, right = min(left, -right), max(right, -left)
        intervals.append((snap(left), snap(max(right, left + 1.0)), net))
    if not any(net in nets for net in LATCH_CLOCKS):
        assignment, count = pack(intervals)
        return intervals, assignment, count
    return shielded_plan(intervals)


def shielded_plan(intervals):
    """Packs the quiet nets, the other nets and each clock in groups of their own, outwards
    from the row, with a shield track over the whole channel between two groups."""
    def group_of(net):
        if net in QUIET:
            return 0
        if net in LATCH_CLOCKS:
            return 2 + LATCH_CLOCKS.index(net)
        return 1

    groups = [[item for item in intervals if group_of(item[2]) == index] for index in range(5)]
    groups = [group for group in groups if group]
    left = min(item[0] for item in intervals)
    right = max(item[1] for item in intervals)
    planned, assignment, count = [], {}, 0
    for index, group in enumerate(groups):
        if index:
            shield = f"{SHIELD}:shield{index}"
            planned.append((left, right, shield))
            assignment[shield] = count
            count += 1
        tracks, used = pack(group)
        planned += group
        assignment.update({net: count + track for net, track in tracks.items()})
        count += used
    return planned, assignment, count


def wire(core, extents, trunk_x):
    """Runs a stub from every pin to its net's track in the channel beside its row, and joins
    the tracks of one net with its trunk."""
    ends, levels = {}, {}
    for (row, side), nets in sorted(channels_of(core.pins).items()):
        intervals, assignment, _ = track_plan(nets, trunk_x)
        bottom, top = extents[row]
        for left, right, track in intervals:
            net = track.split(":")[0]
            if side == "down":
                track_y = snap(bottom - CHANNEL_MARGIN - assignment[track] * TRACK_PITCH)
            else:
                track_y = snap(top + CHANNEL_MARGIN + assignment[track] * TRACK_PITCH)
            core.box("Metal3", left, track_y - TRACK / 2, right, track_y + TRACK / 2)
            levels.setdefault(track, []).append((track_y, left, right))
            for pin in nets.get(track, []):
                core.box("Metal2", pin["x"] - WIRE / 2, pin["y"], pin["x"] + WIRE / 2, track_y)
                core.via("Metal2", "Metal3", pin["x"], track_y)
            for x in trunk_x.get(net, []):
                core.via("Metal3", "Metal4", x, track_y)
                low, high = ends.get(net, (track_y, track_y))
                ends[net] = (min(low, track_y), max(high, track_y))
            if net in PORTS and net not in core.labels:
                core.labels[net] = (left + 0.2, track_y)
    for net, (low, high) in ends.items():
        for x in trunk_x[net]:
            core.box("Metal4", x - WIRE / 2, low - 0.1, x + WIRE / 2, high + 0.1)
    cancel(core, trunk_x, levels)


def cancel(core, trunk_x, levels):
    """Draws a Metal4 finger of the cancelling clock on the outer side of each output trunk,
    centred between the clock's two closest tracks and joined to both."""
    for net, clock in CANCEL.items():
        if net not in trunk_x or len(levels.get(clock, [])) < 2:
            continue
        spans = sorted(levels[clock])
        (low, *_), (high, *_) = min(zip(spans, spans[1:]), key=lambda pair: pair[1][0] - pair[0][0])
        middle = (low + high) / 2
        bottom, top = min(low, middle - CANCEL_LENGTH / 2), max(high, middle + CANCEL_LENGTH / 2)
        for x in trunk_x[net]:
            finger = snap(x + (TRUNK_PITCH if x > 0 else -TRUNK_PITCH))
            if any(abs(finger - other) < TRUNK_PITCH - 0.01 for xs in trunk_x.values() for other in xs):
                fail(f"the {clock} finger beside {net} at x = {finger} meets a trunk")
            if not all(left < finger < right for y, left, right in spans if y in (low, high)):
                fail(f"the {clock} tracks do not reach the finger beside {net}")
            core.box("Metal4", finger - WIRE / 2, bottom, finger + WIRE / 2, top)
            for y in (low, high):
                core.via("Metal3", "Metal4", finger, y)


def assign_row(pins, kind, index):
    """Gives pins their channel; the top plates of a capacitor row share the up channel of the
    row below it."""
    for pin in pins:
        if kind == "cap" and pin["side"] == "down":
            pin["row"], pin["side"] = index - 1, "up"
        else:
            pin["row"] = index


def build(blocks):
    owners = [(block, row) for block in blocks for row in BLOCKS[block]()]
    rows = [row for _, row in owners]

    # Place a trial at y = 0 to learn the pins' columns, the trunks and the channel depths
    trial = Core("trial")
    for index, (kind, devices, axis) in enumerate(rows):
        first = len(trial.pins)
        draw_row(trial, kind, devices, axis, 0.0)
        assign_row(trial.pins[first:], kind, index)
    trunk_x = choose_trunks(trial.pins, trial.reserved)
    depth = {}
    for channel, nets in channels_of(trial.pins).items():
        depth[channel] = CHANNEL_MARGIN + track_plan(nets, trunk_x)[2] * TRACK_PITCH + 0.6

    # Stack the rows bottom-up, each with its down channel below and its up channel above
    core = Core("comparator")
    extents, y = [], 0.0
    for index, (kind, devices, axis) in enumerate(rows):
        first = len(core.pins)
        y = snap(y + depth.get((index, "down"), 0.0))
        bottom, top = draw_row(core, kind, devices, axis, y)
        assign_row(core.pins[first:], kind, index)
        extents.append((bottom, top))
        y = top + depth.get((index, "up"), 0.0)
    wire(core, extents, trunk_x)
    core.blocks = {}
    for (block, _), (bottom, top) in zip(owners, extents):
        low, high = core.blocks.get(block, (bottom, top))
        core.blocks[block] = (min(low, bottom), max(high, top))

    # Label the ports on their first track
    for net, (x, y) in core.labels.items():
        core.box("Metal3.pin", x - 0.1, y - TRACK / 2, x + 0.1, y + TRACK / 2)
        core.top.shapes(core.layer["Metal3.text"]).insert(pya.DText(net, x, y))
    missing = [net for net in PORTS if net not in core.labels]
    if missing and blocks == list(BLOCKS):
        fail(f"ports without a label: {' '.join(missing)}")
    return core


def main():
    blocks = os.environ.get("BLOCKS", " ".join(BLOCKS)).split()
    output = os.environ.get("OUTPUT", OUTPUT)
    print(f"drawing {' '.join(blocks)}")
    core = build(blocks)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    core.layout.write(output)

    # List each block's rows for the layout picture
    with open(os.path.splitext(output)[0] + ".blocks", "w") as listing:
        for block, (bottom, top) in core.blocks.items():
            listing.write(f"{block} {bottom:.3f} {top:.3f}\n")
    box = core.top.dbbox()
    print(f"wrote {output}: {box.width():.2f} um x {box.height():.2f} um, {len(core.pins)} pins")


main()
