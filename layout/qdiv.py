"""Quadrature divider layout"""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

# Layers of the kit (number, datatype)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# Wiring rules and pitches, in um
VIA = 0.19
PAD = 0.29
WIRE = 0.30
LARGE_PAD = 0.40
TRACK_PITCH = 0.60
RISER_PITCH = 0.70
CHANNEL_MARGIN = 0.60
ROW_GAP = 0.60
DEVICE_GAP = 0.80
NWELL_MARGIN = 0.60

# Nets of the master and I side against their images on the slave and Q side
MIRROR = dict(mp="sp", mn="sn", ip="qp", ckp="ckn", mtail="stail", mtrack="strack", mhold="shold",
              itail="qtail", div2="tqp3", tiph="tqph", tinh="tqnh", **{"in": "qn"})
MIRROR.update({f"tip{n}": f"tqp{n}" for n in range(3)})
MIRROR.update({f"tin{n}": f"tqn{n}" for n in range(3)})
LEFT = set(MIRROR)
MIRROR.update({image: net for net, image in list(MIRROR.items())})

# Nets whose tracks are drawn to one length in each channel, so that each sees the same wire
MATCHED = [["mp", "mn", "sp", "sn"], ["ckp", "ckn"], ["ip", "in", "qp", "qn"], ["ib_div", "ib_buf"]]

# The two wires of each differential signal. They never take neighbouring tracks or riser lanes:
# side by side over the latch nodes' 120 um they coupled 19 fF, which counts twice in the swing and
# took the extracted divider below its division level at ss in 4G.
PARTNER = dict(mp="mn", sp="sn", ip="in", qp="qn", ckp="ckn")
PARTNER.update({b: a for a, b in list(PARTNER.items())})

# Track order in the latches' gate channel: a free track between every two signals, the clocks
# in the middle so that they reach both latches alike, and the bias lines on the outside.
TRACK_ORDER = {("core", 0): ["ib_buf", None, None, "mn", None, "mp", None, "ckp", None, "ckn", None, "sp", None,
                             "sn", None, None, "ib_div"]}

PORTS = ["vdd", "vss", "ib_div", "ib_buf", "ckp", "ckn", "ip", "in", "qp", "qn", "div2"]


# Device lists: MOS nets are (d, g, s), two-terminal devices (bottom, top)
def nmos(name, w, l, ng, d, g, s):
    return dict(name=name, kind="nmos", params=dict(w=w, l=l, ng=str(ng)), nets=(d, g, s))


def pmos(name, w, l, ng, d, g, s):
    return dict(name=name, kind="pmos", params=dict(w=w, l=l, ng=str(ng)), nets=(d, g, s))


def nmos_pair(name_a, name_b, l, fingers, a, b, source, finger=2):
    """Two NMOS of fingers finger um wide on one common source, drawn as one kit device: a dummy finger
    at each end, then two-finger units in the order ABBA, so that both devices share one centroid. a
    and b are each (drain, gate)."""
    return dict(name=f"{name_a}/{name_b}", kind="pair",
                params=dict(w=f"{finger * (2 * fingers + 2):g}u", l=l, ng=str(2 * fingers + 2)),
                nets=(a[0], b[0], a[1], b[1], source))


def resistor(name, kind, w, l, bottom, top):
    return dict(name=name, kind=kind, params=dict(w=w, l=l), nets=(bottom, top))


def cmim(name, w, bottom, top):
    return dict(name=name, kind="cmim", params=dict(w=w, l=w), nets=(bottom, top))


def tap(kind, net):
    return dict(name=None, kind=kind, params=dict(w="1u", l="1u"), nets=(net,))


def slot_like(device):
    return dict(name=None, kind="slot", like=device, nets=())


# Latches and output buffers: the master and I buffer left of the axis, the slave and Q buffer
# mirrored on the right. Clock pairs sit at the axis, so ckp and ckn reach both latches alike, and
# the pairs that the latch nodes drive come next, so that those nodes stay short. The tails go
# outside, where only their common-mode nodes run long. Each differential pair is one interdigitated
# device (see pair below), so its two halves share one centroid and their edge fingers a dummy.
def core_row(side):
    if side == "left":
        latch, out, clock, other = "m", "i", "ckp", "ckn"
        track = [("mn", "sn"), ("mp", "sp")]
        hold = [("mn", "mp"), ("mp", "mn")]
        pair = [("xnip", "in", "mp"), ("xnin", "ip", "mn")]
    else:
        latch, out, clock, other = "s", "q", "ckn", "ckp"
        track = [("sn", "mp"), ("sp", "mn")]
        hold = [("sn", "sp"), ("sp", "sn")]
        pair = [("xnqp", "qn", "sp"), ("xnqn", "qp", "sn")]
    tail, tracking, holding = f"{latch}tail", f"{latch}track", f"{latch}hold"
    return [
        nmos_pair(f"xn{latch}ck", f"xn{latch}ckb", "0.13u", 8, (tracking, clock), (holding, other), tail),
        nmos_pair(f"xn{latch}dp", f"xn{latch}dn", "0.13u", 8, track[0], track[1], tracking),
        tap("ptap1", "vss"),
        nmos_pair(f"xn{latch}hp", f"xn{latch}hn", "0.13u", 8, hold[0], hold[1], holding, finger=2.5),
        nmos_pair(pair[0][0], pair[1][0], "0.26u", 12, pair[0][1:], pair[1][1:], f"{out}tail"),
        tap("ptap1", "vss"),
        nmos(f"xn{latch}tail", "56u", "0.5u", 14, tail, "ib_div", "vss"),
        tap("ptap1", "vss"),
        nmos(f"xn{out}tail", "80u", "0.5u", 20, f"{out}tail", "ib_buf", "vss"),
        tap("ptap1", "vss"),
    ]


# Loads above their pairs: about 500 Ohm on the latches, 200 Ohm on the buffers
def load_row(side):
    if side == "left":
        latch, outputs = ["mn", "mp"], ["in", "ip"]
    else:
        latch, outputs = ["sn", "sp"], ["qn", "qp"]
    return [
        resistor(f"xr{latch[0]}", "rppd", "2u", "3.6u", latch[0], "vdd"),
        resistor(f"xr{latch[1]}", "rppd", "2u", "3.6u", latch[1], "vdd"),
        resistor(f"xr{outputs[0]}", "rppd", "3u", "2.04u", outputs[0], "vdd"),
        resistor(f"xr{outputs[1]}", "rppd", "3u", "2.04u", outputs[1], "vdd"),
    ]


# Tap couplers and bias resistors: the div2 tap on I mirrors the dummy tap on Q
def coupler_row(side):
    taps = [("tip", "ip"), ("tin", "in")] if side == "left" else [("tqp", "qp"), ("tqn", "qn")]
    row = []
    for name, source in taps:
        row.append(cmim(f"xc{name}", "8.16u", source, f"{name}0"))
        row.append(resistor(f"xr{name}", "rhigh", "0.5u", "15u", f"{name}0", f"{name}1"))
    return row


# Tap inverters: each chain's first stage, its power-down pull-down and its second stage, then the div2
# driver on I and its copy on Q with the copy's load, which the I side leaves as an empty slot
def tap_row(side, kind, rail, chain, driver, load):
    """One tap row: the two chains of the side between well taps, the div2 driver on I, and on Q
    its copy with the copy's load, which the I side leaves as an empty slot"""
    first, second = ("tip", "tin") if side == "left" else ("tqp", "tqn")
    last = "div2" if side == "left" else "tqp3"
    return [tap(kind, rail), *chain(first), driver(first, last), load if side == "right" else slot_like(load),
            tap(kind, rail), *chain(second), tap(kind, rail)]


def tap_nmos_row(side):
    def chain(name):
        return [nmos(f"xn{name}0", "3u", "0.13u", 1, f"{name}1", f"{name}0", "vss"),
                nmos(f"xnd{name}", "0.5u", "0.13u", 1, f"{name}0", "enb", "vss"),
                nmos(f"xn{name}1", "3u", "0.13u", 1, f"{name}2", f"{name}1", "vss")]

    def driver(name, out):
        return nmos(f"xn{name}2", "3u", "0.13u", 1, out, f"{name}2", "vss")

    return tap_row(side, "ptap1", "vss", chain, driver, nmos("xntqpl", "6u", "0.13u", 3, "tqp4", "tqp3", "vss"))


def tap_pmos_row(side):
    def chain(name):
        return [pmos(f"xp{name}0", "6u", "0.13u", 1, f"{name}1", f"{name}0", f"{name}h"),
                pmos(f"xph{name}", "24u", "0.13u", 4, f"{name}h", "enb", "vdd"),
                pmos(f"xp{name}1", "6u", "0.13u", 1, f"{name}2", f"{name}1", "vdd")]

    def driver(name, out):
        return pmos(f"xp{name}2", "6u", "0.13u", 2, out, f"{name}2", "vdd")

    return tap_row(side, "ntap1", "vdd", chain, driver, pmos("xptqpl", "12u", "0.13u", 6, "tqp4", "tqp3", "vdd"))


# Reference diodes at the axis, between the two latch tails that copy them
CORE_CENTRE = [
    nmos("xnrefdiv", "4u", "0.5u", 1, "ib_div", "ib_div", "vss"),
    tap("ptap1", "vss"),
    nmos("xnrefbuf", "4u", "0.5u", 1, "ib_buf", "ib_buf", "vss"),
]
# Power-down sense and enable inverters, once, at the axis
TAP_NMOS_CENTRE = [
    nmos("xnpdsense", "1u", "0.5u", 1, "pdb", "ib_div", "vss"),
    nmos("xnpdinv", "0.5u", "0.13u", 1, "en", "pdb", "vss"),
    nmos("xnpdbuf", "0.5u", "0.13u", 1, "enb", "en", "vss"),
]
TAP_PMOS_CENTRE = [
    pmos("xppdpull", "0.15u", "10u", 1, "pdb", "vss", "vdd"),
    pmos("xppdinv", "1u", "0.13u", 1, "en", "pdb", "vdd"),
    pmos("xppdbuf", "1u", "0.13u", 1, "enb", "en", "vdd"),
]

# Rows from the bottom up
ROWS = [
    ("tap_pmos", TAP_PMOS_CENTRE, tap_pmos_row),
    ("tap_nmos", TAP_NMOS_CENTRE, tap_nmos_row),
    ("coupler", [], coupler_row),
    ("core", CORE_CENTRE, core_row),
    ("load", [], load_row),
]


class Devices:
    """Kit PCells made static, with the places of their terminals read from their own shapes"""

    def __init__(self, workdir):
        # Keep the kit's preprocessed PCell modules in this build's own folder: under the shared
        # temporary folder, two builds at once overwrite each other's.
        private = (workdir / "pycell").resolve()
        private.mkdir(parents=True, exist_ok=True)
        os.environ["TMPDIR"] = str(private)
        tempfile.tempdir = str(private)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
        sys.path += [str(kit), str(kit / "pycell4klayout-api" / "source" / "python")]
        import pya
        import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev
        self.pya = pya
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def cell(self, kind, params):
        key = (kind,) + tuple(sorted(params.items()))
        if key not in self.cells:
            name = "_".join([kind] + [f"{k}{v}" for k, v in sorted(params.items())]).replace(".", "p")
            pcell = self.layout.create_cell(kind, "SG13_dev", dict(params))
            if pcell is None:
                raise RuntimeError(f"the kit has no PCell {kind}")
            static = self.layout.cell(self.layout.convert_cell_to_static(pcell.cell_index()))
            static.name = name
            self.cells[key] = (name, self.shapes(static))
        return self.cells[key]

    def shapes(self, cell):
        found = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            boxes = []
            for item in cell.begin_shapes_rec(index):
                shape = item.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    box = shape.bbox().transformed(item.trans())
                    boxes.append((box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3))
            if boxes:
                found[(info.layer, info.datatype)] = boxes
        return found

    def write(self, path):
        options = self.pya.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        for name, _ in self.cells.values():
            options.add_cell(self.layout.cell(name).cell_index())
        self.layout.write(str(path), options)


class Geometry:
    """A device's wiring in its own frame: extra shapes and terminal stubs (x, y, direction)"""

    def __init__(self, spec, shapes):
        self.shapes = []
        self.stubs = []
        self.bbox = None
        kind = spec["kind"]
        getattr(self, kind if kind in ("nmos", "pmos") else kind if kind != "ntap1" else "ptap1")(spec, shapes)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        """A shape in the device's frame; net names the wiring that the short check compares"""
        self.shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net))

    def via(self, layer, x, y, size=VIA):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pad(self, layer, x, y, size=PAD, net=None):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def nmos(self, spec, shapes):
        height = max(box[3] for box in shapes[(1, 0)])
        strips = sorted({tuple(round(v, 3) for v in box) for box in shapes[METAL1]})
        fingers = sorted({tuple(round(v, 3) for v in box) for box in shapes[GATPOLY]})
        centre = [(box[0] + box[2]) / 2 for box in strips]
        gates = [(box[0] + box[2]) / 2 for box in fingers]
        poly_bottom = min(box[1] for box in fingers)
        sources, drains = centre[0::2], centre[1::2]
        drain_net, gate_net, source_net = spec["nets"]

        # gate fingers tied by a poly bar, a contact on each
        self.rect(GATPOLY, gates[0] - 0.2, -0.55, gates[-1] + 0.2, poly_bottom + 0.01)
        for x in gates:
            self.rect(CONT, x - 0.08, -0.48, x + 0.08, -0.32)
        self.rect(METAL1, gates[0] - 0.2, -0.55, gates[-1] + 0.2, -0.26)
        gate_x = gates[len(gates) // 2]
        self.via(VIA1, gate_x, -0.405)
        self.stubs.append((gate_net, gate_x, -0.405, -1))

        # sources joined above the device on Metal1
        top = height + 0.26
        for box in strips[0::2]:
            self.rect(METAL1, box[0], box[3] - 0.01, box[2], top)
        self.rect(METAL1, sources[0] - 0.145, top, sources[-1] + 0.145, top + 0.32)
        self.via(VIA1, sources[0], top + 0.16)
        self.stubs.append((source_net, sources[0], top + 0.16, 1))

        # drains joined across the middle on Metal2
        middle = height / 2
        for x in drains:
            self.rect(METAL1, x - PAD / 2, middle - 0.16, x + PAD / 2, middle + 0.16)
            self.via(VIA1, x, middle)
        self.rect(METAL2, drains[0] - PAD / 2, middle - PAD / 2, drains[-1] + PAD / 2, middle + PAD / 2, drain_net)
        drain_x = drains[len(drains) // 2]
        self.stubs.append((drain_net, drain_x, middle, 1))
        self.bbox = (min(shapes_x0(shapes), gates[0] - 0.2), -0.6, shapes_x1(shapes), top + 0.35)

    pmos = nmos

    def pair(self, spec, shapes):
        """Interdigitated pair (see nmos_pair). Gates: each finger has its own poly contact; A's join on
        a Metal2 bar just below the device, B's drop on Metal1 to a Metal3 bar below that, so neither
        crosses the other's stub on its own layer. Drains: A's bar low in the device, B's high and only
        over B's strips, with A's stub taken up from its outermost strip, outside B's bar."""
        height = max(box[3] for box in shapes[(1, 0)])
        strips = sorted({tuple(round(v, 3) for v in box) for box in shapes[METAL1]})
        gates = sorted((box[0] + box[2]) / 2 for box in {tuple(round(v, 3) for v in b) for b in shapes[GATPOLY]})
        poly_bottom = min(box[1] for box in shapes[GATPOLY])
        drain_a, drain_b, gate_a, gate_b, source = spec["nets"]
        units = (len(gates) - 2) // 2
        owner = ["ABBA"[unit % 4] for unit in range(units)]
        if units % 4 or len(strips) != 2 * units + 3:
            raise RuntimeError(f"{spec['name']}: {len(gates)} fingers do not make whole ABBA groups")
        finger_owner = ["dummy"] + [owner[unit] for unit in range(units) for _ in range(2)] + ["dummy"]
        centre = [(box[0] + box[2]) / 2 for box in strips]

        # a poly contact on every finger
        for x in gates:
            self.rect(GATPOLY, x - 0.15, -0.55, x + 0.15, poly_bottom + 0.01)
            self.rect(CONT, x - 0.08, -0.48, x + 0.08, -0.32)
            self.rect(METAL1, x - 0.15, -0.6, x + 0.15, -0.26)  # 0.10 um2, above Metal1's least area
        # dummies: gate tied to the outer strip, which is on the common source, so they stay off
        for finger, strip in ((0, strips[0]), (len(gates) - 1, strips[-1])):
            x = gates[finger]
            self.rect(METAL1, min(strip[0], x - 0.15), -0.6, max(strip[2], x + 0.15), -0.26)
            self.rect(METAL1, strip[0], -0.6, strip[2], strip[1] + 0.01)
        a_gates = [x for x, who in zip(gates, finger_owner) if who == "A"]
        b_gates = [x for x, who in zip(gates, finger_owner) if who == "B"]
        for x in a_gates:
            self.via(VIA1, x, -0.405)
        self.rect(METAL2, a_gates[0] - PAD / 2, -0.405 - PAD / 2, a_gates[-1] + PAD / 2, -0.405 + PAD / 2, gate_a)
        low = -1.05
        for x in b_gates:
            self.rect(METAL1, x - 0.15, low - 0.16, x + 0.15, -0.26)
            self.via(VIA1, x, low)
            # drawn down from the via to Metal2's least area, clear of A's bar above
            self.rect(METAL2, x - PAD / 2, low - 0.36, x + PAD / 2, low + 0.16, gate_b)
            self.via(VIA2, x, low)
        # as long as A's bar, so that the two gates carry equal wire
        self.rect(METAL3, a_gates[0] - 0.2, low - WIRE / 2, a_gates[-1] + 0.2, low + WIRE / 2, gate_b)
        self.stubs.append((gate_a, a_gates[len(a_gates) // 2], -0.405, -1))
        self.stubs.append((gate_b, b_gates[len(b_gates) // 2], low, -1))

        # sources: the outer strips and every strip between two units, joined above on Metal1
        sources = [0] + [1 + 2 * unit for unit in range(units)] + [2 * units + 1, 2 * units + 2]
        top = height + 0.26
        for index in sources:
            box = strips[index]
            self.rect(METAL1, box[0], box[3] - 0.01, box[2], top)
        self.rect(METAL1, centre[0] - 0.145, top, centre[-1] + 0.145, top + 0.32)
        self.via(VIA1, centre[0], top + 0.16)
        self.stubs.append((source, centre[0], top + 0.16, 1))

        # drains: each unit's middle strip, on its device's bar
        levels = dict(A=height * 0.3, B=height * 0.7)
        xs = dict(A=[], B=[])
        for unit in range(units):
            x, y = centre[2 + 2 * unit], levels[owner[unit]]
            self.rect(METAL1, x - PAD / 2, y - 0.16, x + PAD / 2, y + 0.16)
            self.via(VIA1, x, y)
            xs[owner[unit]].append(x)
        # both bars over every unit, so that the two drains carry equal wire; A's stub hops over B's
        # bar on Metal3 from its outermost strip
        for who, net in (("A", drain_a), ("B", drain_b)):
            y = levels[who]
            self.rect(METAL2, xs["A"][0] - PAD / 2, y - PAD / 2, xs["A"][-1] + PAD / 2, y + PAD / 2, net)
        hop = top + 0.16
        self.via(VIA2, xs["A"][0], levels["A"])
        self.rect(METAL3, xs["A"][0] - WIRE / 2, levels["A"] - WIRE / 2, xs["A"][0] + WIRE / 2, hop + WIRE / 2, drain_a)
        self.via(VIA2, xs["A"][0], hop)
        self.stubs.append((drain_a, xs["A"][0], hop, 1))
        self.stubs.append((drain_b, xs["B"][len(xs["B"]) // 2], levels["B"], 1))
        self.bbox = (min(shapes_x0(shapes), gates[0] - 0.2), low - 0.5, shapes_x1(shapes), top + 0.35)

    def rppd(self, spec, shapes):
        terminals = sorted(shapes[METAL1], key=lambda box: box[1])
        bottom, top = terminals[0], terminals[-1]
        x = (bottom[0] + bottom[2]) / 2
        for box, net, direction in ((bottom, spec["nets"][0], -1), (top, spec["nets"][1], 1)):
            y = (box[1] + box[3]) / 2
            self.via(VIA1, x, y)
            self.stubs.append((net, x, y, direction))
        self.bbox = (shapes_x0(shapes), min(b[1] for v in shapes.values() for b in v),
                     shapes_x1(shapes), max(b[3] for v in shapes.values() for b in v))

    rhigh = rppd

    def cmim(self, spec, shapes):
        mim = shapes[(36, 0)][0]
        side = mim[2] - mim[0]
        x = (mim[0] + mim[2]) / 2
        bottom_net, top_net = spec["nets"]

        # bottom plate: a Metal5 tab below the plate, stacked down to Metal2
        plate_bottom = min(b[1] for b in shapes[METAL5])
        y = plate_bottom - 0.8
        self.rect(METAL5, x - 0.3, y - 0.3, x + 0.3, plate_bottom)
        self.stack_down(x, y)
        self.stubs.append((bottom_net, x, y, -1))

        # top plate: a TopMetal1 tab above the plate onto a Metal5 island, stacked down to Metal2
        plate_top = max(b[3] for b in shapes[METAL5])
        y = plate_top + 1.2
        self.rect(TOPMETAL1, x - 0.82, side / 2, x + 0.82, y + 0.63)
        self.via(TOPVIA1, x, y, 0.42)
        self.pad(METAL5, x, y, 0.62)
        self.stack_down(x, y)
        self.stubs.append((top_net, x, y, 1))
        self.bbox = (shapes_x0(shapes), plate_bottom - 1.2, shapes_x1(shapes), y + 0.7)
        self.obstacles = [(x - 0.5, plate_bottom - 1.2, x + 0.5, plate_bottom),
                          (x - 0.5, plate_top + 0.6, x + 0.5, y + 0.7)]

    def stack_down(self, x, y):
        for layer in (VIA4, VIA3, VIA2):
            self.via(layer, x, y)
        for layer in (METAL4, METAL3):
            self.pad(layer, x, y, LARGE_PAD)

    def ptap1(self, spec, shapes):
        box = max(shapes[METAL1], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.via(VIA1, x, y)
        self.stubs.append((spec["nets"][0], x, y, 1))
        self.bbox = (shapes_x0(shapes), -0.3, shapes_x1(shapes), max(b[3] for v in shapes.values() for b in v))


def shapes_x0(shapes):
    return min(b[0] for boxes in shapes.values() for b in boxes)


def shapes_x1(shapes):
    return max(b[2] for boxes in shapes.values() for b in boxes)


class Placed:
    def __init__(self, spec, cell, geometry, x, y, mirror):
        self.spec, self.cell, self.geometry = spec, cell, geometry
        self.x, self.y, self.mirror = x, y, mirror

    def point(self, x, y):
        return (self.x - x if self.mirror else self.x + x, self.y + y)

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return (min(a, c), min(b, d), max(a, c), max(b, d))


def build(workdir):
    devices = Devices(workdir)
    library = gdstk.Library("qdiv", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("qdiv")
    placed = []
    rows = []

    # place each row: the centre devices about the axis, the left side outward, the right side mirrored
    y = 0.0
    for name, centre, side_row in ROWS:
        specs = {"centre": centre, "left": side_row("left"), "right": side_row("right")}
        made = {}
        for part, items in specs.items():
            for spec in items:
                if spec["kind"] == "slot":
                    spec["cell"], spec["geometry"] = made_device(devices, spec["like"])
                else:
                    spec["cell"], spec["geometry"] = made_device(devices, spec)
        low = min(spec["geometry"].bbox[1] for items in specs.values() for spec in items)
        high = max(spec["geometry"].bbox[3] for items in specs.values() for spec in items)
        gate_nets = {s[0] for items in specs.values() for spec in items if spec["kind"] != "slot"
                     for s in spec["geometry"].stubs if s[3] < 0}
        below = 2 * CHANNEL_MARGIN + TRACK_PITCH * max(capacity(gate_nets) + TRACK_ORDER.get((name, 0), []).count(None), 1)
        gate_channel = (y, y + below)
        origin = y + below + ROW_GAP - low
        row_placed = []
        centre_width = sum(width(spec) for spec in centre) + DEVICE_GAP * max(len(centre) - 1, 0)
        x = -centre_width / 2
        for spec in centre:
            row_placed.append(Placed(spec, spec["cell"], spec["geometry"], x - spec["geometry"].bbox[0], origin, False))
            x += width(spec) + DEVICE_GAP
        edge = max(centre_width / 2 + DEVICE_GAP, 1.5 if name == "core" else 3.0)
        for spec_left, spec_right in zip(specs["left"], specs["right"]):
            geometry = spec_left["geometry"]
            x_left = -edge - geometry.bbox[2]
            for spec, mirror in ((spec_left, False), (spec_right, True)):
                if spec["kind"] == "slot":
                    continue
                at = -x_left if mirror else x_left
                row_placed.append(Placed(spec, spec["cell"], spec["geometry"], at, origin, mirror))
            edge += width(spec_left) + DEVICE_GAP
        top_of_row = origin + high
        sd_nets = {s[0] for p in row_placed for s in p.geometry.stubs if s[3] > 0}
        above = 2 * CHANNEL_MARGIN + TRACK_PITCH * max(capacity(sd_nets), 1)
        sd_channel = (top_of_row + ROW_GAP, top_of_row + ROW_GAP + above)
        rows.append(dict(name=name, placed=row_placed, channels=(gate_channel, sd_channel),
                         origin=origin, low=origin + low, high=top_of_row, edge=edge))
        placed += row_placed
        y = sd_channel[1]

    # device instances and their own wiring
    obstacles = []
    for item in placed:
        reference = gdstk.Reference(item.cell, (item.x, item.y), rotation=3.141592653589793 if item.mirror else 0,
                                    x_reflection=item.mirror)
        top.add(reference)
        for layer, x0, y0, x1, y1, _ in item.geometry.shapes:
            add_box(top, layer, item.box(x0, y0, x1, y1))
        for box in getattr(item.geometry, "obstacles", []):
            obstacles.append(item.box(*box))

    wires = [(box[0], box[5], item.box(*box[1:5])) for item in placed
             for box in item.geometry.shapes if box[5] is not None]

    # each net's side of the axis, over every stub of the cell, or None for a net that crosses it
    reach = {}
    for item in placed:
        for net, x, y, _ in item.geometry.stubs:
            x = item.point(x, y)[0]
            low, high = reach.get(net, (x, x))
            reach[net] = (min(low, x), max(high, x))
    sides = {net: side_of(span) for net, span in reach.items()}

    # tracks: each channel gives its nets one track each, shared only by nets on opposite sides
    tracks = {}
    for row in rows:
        for index, channel in enumerate(row["channels"]):
            direction = -1 if index == 0 else 1
            stubs = [(net, *item.point(x, y)) for item in row["placed"]
                     for net, x, y, d in item.geometry.stubs if d == direction]
            spans = {}
            for net, x, _ in stubs:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            local = {net: side_of(span) if net in MIRROR else None for net, span in spans.items()}
            match_lengths(spans, local)
            order = TRACK_ORDER.get((row["name"], index), [])
            slots = [[net] for net in order if net in spans or net is None]
            for net in sorted(spans, key=lambda n: (spans[n][0], n)):
                if net in order:
                    continue
                for slot in slots:
                    if local[net] and all(local.get(other) and local[other] != local[net] for other in slot):
                        slot.append(net)
                        break
                else:
                    slots.append([net])
            slots = apart(slots)
            if len(slots) > round((channel[1] - channel[0] - 2 * CHANNEL_MARGIN) / TRACK_PITCH):
                raise RuntimeError(f"{len(slots)} tracks do not fit channel {index} of row {row['name']}")
            # order tracks so that a stub from the row meets the nearest track first for wide nets
            for number, slot in enumerate(slots):
                track_y = channel[0] + CHANNEL_MARGIN + TRACK_PITCH * (number + 0.5)
                for net in filter(None, slot):
                    tracks.setdefault(net, []).append(dict(y=track_y, xs=[spans[net][0], spans[net][1]],
                                                            side=local[net]))
            for net, x, y in stubs:
                track_y = next(t["y"] for t in tracks[net] if channel[0] <= t["y"] <= channel[1])
                stub = (x - PAD / 2, min(y, track_y) - PAD / 2, x + PAD / 2, max(y, track_y) + PAD / 2)
                add_box(top, METAL2, stub)
                wires.append((METAL2, net, stub))
                add_via(top, VIA2, x, track_y)

    # risers: a Metal4 column for every net that has tracks in more than one channel
    lanes = []
    riser_lanes = {}
    for net in sorted(tracks, key=lambda n: (-len(tracks[n]), n)):
        net_tracks = tracks[net]
        if len(net_tracks) < 2:
            continue
        low = min(t["y"] for t in net_tracks) - 0.3
        high = max(t["y"] for t in net_tracks) + 0.3
        xs = [x for t in net_tracks for x in t["xs"]]
        track_sides = {t["side"] for t in net_tracks} - {None}
        if len(track_sides) > 1:
            raise RuntimeError(f"{net} has tracks on both sides of the axis and no track across it")
        side = track_sides.pop() if track_sides else None
        wanted = [sum(xs) / len(xs)] if net not in ("vdd", "vss") else [min(xs) + 1.0, max(xs) - 1.0]
        image = riser_lanes.get(MIRROR.get(net))
        if image and len(image) == len(wanted):
            wanted = [-x for x in image]
        riser_lanes[net] = []
        for target in wanted:
            x = free_lane(target, side, low, high, lanes, obstacles, PARTNER.get(net))
            riser_lanes[net].append(x)
            lanes.append((x, low, high, net))
            add_box(top, METAL4, (x - WIRE / 2, low, x + WIRE / 2, high))
            wires.append((METAL4, net, (x - WIRE / 2, low, x + WIRE / 2, high)))
            for track in net_tracks:
                add_via(top, VIA3, x, track["y"])
                track["xs"].append(x)

    # tracks themselves, with the risers' ends included
    for net, net_tracks in tracks.items():
        for track in net_tracks:
            x0, x1 = min(track["xs"]) - 0.25, max(track["xs"]) + 0.25
            add_box(top, METAL3, (x0, track["y"] - WIRE / 2, x1, track["y"] + WIRE / 2))
            wires.append((METAL3, net, (x0, track["y"] - WIRE / 2, x1, track["y"] + WIRE / 2)))
    check_shorts(wires)

    # NWell over the whole PMOS row
    pmos_row = rows[0]
    xs = [item.box(*item.geometry.bbox) for item in pmos_row["placed"]]
    add_box(top, NWELL, (min(b[0] for b in xs) - NWELL_MARGIN, pmos_row["low"] - 0.1,
                         max(b[2] for b in xs) + NWELL_MARGIN, pmos_row["high"] + 0.1))

    # ports, labelled on their widest Metal3 track
    for port in PORTS:
        if port not in tracks:
            raise RuntimeError(f"port {port} has no track")
        track = max(tracks[port], key=lambda t: max(t["xs"]) - min(t["xs"]))
        x = (min(track["xs"]) + max(track["xs"])) / 2
        add_box(top, METAL3_PIN, (x - 0.15, track["y"] - 0.15, x + 0.15, track["y"] + 0.15))
        top.add(gdstk.Label(port, (x, track["y"]), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    # devices written by KLayout, read back and referenced by the top cell
    device_file = workdir / "qdiv_devices.gds"
    devices.write(device_file)
    device_library = gdstk.read_gds(str(device_file))
    by_name = {cell.name: cell for cell in device_library.cells}
    for reference in top.references:
        reference.cell = by_name[reference.cell]
    library.add(top, *top.dependencies(True))
    return library, top


def match_lengths(spans, sides):
    """Give each matched net the same track, mirrored for the nets of the other side"""
    for group in MATCHED:
        present = [net for net in group if net in spans]
        if not present:
            continue

        # nets of the master and I side as they are, their images mirrored onto that side
        seen = [spans[net] if net in LEFT else (-spans[net][1], -spans[net][0]) for net in present]
        low, high = min(span[0] for span in seen), max(span[1] for span in seen)
        for net in present:
            spans[net] = (low, high) if net in LEFT else (-high, -low)


def check_shorts(wires):
    """Fail where wires of two nets touch on one layer"""
    for index, (layer, net, box) in enumerate(wires):
        for other_layer, other_net, other in wires[index + 1:]:
            if layer == other_layer and net != other_net and not (
                    box[2] < other[0] or other[2] < box[0] or box[3] < other[1] or other[3] < box[1]):
                raise RuntimeError(f"{net} touches {other_net} on layer {layer[0]} at {box} and {other}")


def made_device(devices, spec):
    name, shapes = devices.cell("nmos" if spec["kind"] == "pair" else spec["kind"], spec["params"])
    return name, Geometry(spec, shapes)


def width(spec):
    box = spec["geometry"].bbox
    return box[2] - box[0]


def side_of(span):
    if span[1] < -0.5:
        return "left"
    if span[0] > 0.5:
        return "right"
    return None


def capacity(nets):
    """Tracks that a channel needs at most: one a net and a free one for each differential pair"""
    return len(nets) + sum(1 for net in nets if PARTNER.get(net) in nets) // 2


def apart(slots):
    """Slots with a free one put between any two that hold the two wires of a differential signal"""
    spaced = []
    for slot in slots:
        if spaced and any(PARTNER.get(net) in spaced[-1] for net in slot if net):
            spaced.append([None])
        spaced.append(slot)
    return spaced


def free_lane(target, side, low, high, lanes, obstacles, partner=None):
    """The lane nearest target, on the net's own side, that no other riser or via stack holds,
    with a free lane between it and its differential partner's riser"""
    start = round(target / RISER_PITCH)
    for step in range(400):
        for sign in (1, -1):
            x = (start + sign * step) * RISER_PITCH
            if side == "left" and x > -0.7 or side == "right" and x < 0.7:
                continue
            taken = any(abs(x - lane) < (2 if owner == partner else 1) * RISER_PITCH - 0.01
                        and not (high < lane_low or low > lane_high) for lane, lane_low, lane_high, owner in lanes)
            blocked = any(x0 - 0.3 < x < x1 + 0.3 and not (high < y0 or low > y1) for x0, y0, x1, y1 in obstacles)
            if not taken and not blocked:
                return x
    raise RuntimeError(f"no free riser lane near x = {target:.2f}")


def add_box(cell, layer, box):
    x0, y0, x1, y1 = box
    cell.add(gdstk.rectangle((round(x0, 3), round(y0, 3)), (round(x1, 3), round(y1, 3)),
                             layer=layer[0], datatype=layer[1]))


def add_via(cell, layer, x, y):
    add_box(cell, layer, (x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/qdiv.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"drawing qdiv into {out}", flush=True)
    library, top = build(out.parent)
    library.write_gds(str(out))
    box = top.bounding_box()
    print(f"qdiv: {box[1][0] - box[0][0]:.2f} um by {box[1][1] - box[0][1]:.2f} um, "
          f"{len(top.references)} devices", flush=True)


if __name__ == "__main__":
    main()
