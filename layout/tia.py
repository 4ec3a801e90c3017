import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = "build/gds/tia.gds"

# SIZES (spice/tia.spice)
HEADER_FINGERS = 28          # xhdr
TRIM_FINGERS = 20            # xtrim
HEADER_FINGER_W = 3.0
VSP_PULL_W = 0.5             # xvsp
INV_FINGERS = 24             # each inverter device of each half
INV_L = 0.5
INV_P_FINGER_W = 9.0         # xpp, xpn
INV_N_FINGER_W = 1.4         # xnp, xnn
BYPASS_FINGERS = 8           # xbyp, xbyn
BYPASS_DUMMY_FINGERS = 4     # xdmp, xdmn, xdxp, xdxn
BYPASS_FINGER_W = 5.0
CLAMP_W = 1.0                # xclmp, xclmn
RT_W, RT_L = 1.0, 19.0
RO_W, RO_L = 1.0, 8.25
RCM_W, RCM_L = 0.5, 195.0
CMFB_N_W, CMFB_P_W, CMFB_L = 1.0, 4.0, 3.0   # xm1 xm2, xm3 xm4
DIO_PULL_W = 0.5             # xdio
BYP_INV_P_W, BYP_INV_N_W = 2.0, 1.0          # xbi1, xbi2
TRIM_GATE_N_W, TRIM_GATE_P_W = 2.0, 2.0      # xtgn, xtgp
MIN_L = 0.13
CAP_UNITS = 4                # units of each half's Cin, CL and Co
CIN_UNIT = 45.4              # side of one unit
CL_UNIT = 18.65
CO_UNIT = 11.7
CC_SIDE = 36.5               # xcc

# Two-finger units of both halves go ABBA BAAB along an inverter row, so the halves share
# the centroid and each ends the row once.
assert INV_FINGERS % 8 == 0 and CAP_UNITS == 4

# RULES AND PITCHES (um)
BUS_W, POWER_BUS_W = 0.3, 0.8
BUS_PITCH = 0.6
FIRST_BUS = 1.2              # device edge to the first bus
GATE_PAD = 0.25              # Activ to the poly pad of a gate contact
TRUNK_W, POWER_TRUNK_W = 0.3, 1.2
TRUNK_GAP = 0.4
ROW_GAP = 2.5
DEVICE_GAP = 1.2
RES_GAP = 0.9
CAP_GAP = 2.0
LINE_W = 2.4                 # TopMetal2 lines beside the MIM units
LINE_PITCH = LINE_W + 2.2
EDGE_LINE = 1.0 + LINE_W / 2   # MIM edge to the centre of a line beside it
SHIELD_W = 2 * LINE_W        # VSS lines between the arrays, wide enough to hide each from the next
SHIELD_STEP = (LINE_W + SHIELD_W) / 2 + 2.2
FIELD_TO_CAPS = 6.0
RES_TAP_GAP = 0.82           # outer RCM stripes to their tap strips
WELL_TAP_W = 1.0             # ntap1 width (NBL.a)
SUB_TAP_W = 0.78
RING_GAP = 1.0               # devices and buses to a well ring
GUARD_GAP = 2.0              # everything to the guard ring

SHIELD = "VSS"
POWER = {"VDD", "VSS", "vsp"}
LOGIC = ["PD", "PDB", "BYP", "bypb"]
QUIET = ["VPRE", "dio", "vtrim"]
P_HALF = ["INP", "XP", "GP", "OUTP"]
N_HALF = ["INN", "XN", "GN", "OUTN"]
PARTNER = {**dict(zip(P_HALF, N_HALF)), **dict(zip(N_HALF, P_HALF))}

# Trunks from left to right. Each half's four trunks mirror the other's about the shared
# ones, with a VSS trunk between every group and on each side of a quiet net.
TRUNKS = ["PD", "VSS", "PDB", "BYP", "VSS", "bypb", "VDD", "VSS",
          "XP", "OUTP", "INP", "GP", "VSS",
          "CMG", "CMS", "VCM", "VSS", "VPRE", "VSS", "dio", "VSS", "vtrim", "VSS", "vsp", "VSS",
          "GN", "INN", "OUTN", "XN", "VSS"]

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "Metal3.label": (30, 25), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tia")
variants = {}


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def kit_cell(name, **params):
    """A static copy of one SG13_dev PCell variant, made once."""
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        made = layout.create_cell(name, "SG13_dev", params)
        static = layout.convert_cell_to_static(made.cell_index())
        layout.delete_cell(made.cell_index())
        variants[key] = layout.cell(static)
    return variants[key]


def place(cell, child, x, y, rotation=0):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1, rotation, False, x, y)))


def boxes(child, layer):
    """Merged shapes of one layer of a kit cell, in um, from left to right."""
    region = db.Region(child.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in region.each()), key=lambda box: (box.left, box.bottom))


def via(cell, x, y, bottom, top_layer, columns=1, rows=1):
    place(cell, kit_cell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows), x, y)


def um(value):
    return f"{value:.3f}u"


def tap_strip(cell, kind, x1, y1, x2, y2):
    """An ntap1 or ptap1 over a box, turned upright where it is taller than wide."""
    if x2 - x1 >= y2 - y1:
        place(cell, kit_cell(kind, w=um(x2 - x1), l=um(y2 - y1)), x1, y1)
    else:
        place(cell, kit_cell(kind, w=um(y2 - y1), l=um(x2 - x1)), x2, y1, 90)


def ring(cell, kind, x1, y1, x2, y2, width):
    """A closed tap ring whose outer edge is the box; the sides abut the top and bottom strips.
    The strips stop their Metal1 short of their ends, so a Metal1 frame closes the corners."""
    tap_strip(cell, kind, x1, y1, x2, y1 + width)
    tap_strip(cell, kind, x1, y2 - width, x2, y2)
    tap_strip(cell, kind, x1, y1 + width, x1 + width, y2 - width)
    tap_strip(cell, kind, x2 - width, y1 + width, x2, y2 - width)
    inset = 0.03 if kind == "ntap1" else 0.09
    rect(cell, "Metal1", x1 + inset, y1 + inset, x2 - inset, y1 + width - inset)
    rect(cell, "Metal1", x1 + inset, y2 - width + inset, x2 - inset, y2 - inset)
    rect(cell, "Metal1", x1 + inset, y1 + inset, x1 + width - inset, y2 - inset)
    rect(cell, "Metal1", x2 - width + inset, y1 + inset, x2 - inset, y2 - inset)


# TRUNK FIELD
class Field:
    """Vertical Metal3 trunks, one for each entry of TRUNKS. The buses and capacitor lines of
    both halves run to the farther trunk of their pair, so each crosses the same trunks
    whichever half it belongs to."""

    def __init__(self, left):
        self.trunks = []
        x = left
        for net in TRUNKS:
            width = POWER_TRUNK_W if net in POWER else TRUNK_W
            self.trunks.append((net, x + width / 2, width))
            x += width + TRUNK_GAP
        self.left, self.right = left, x - TRUNK_GAP

    def xs(self, net):
        found = [x for name, x, _ in self.trunks if name == net]
        assert found, f"no trunk for {net}"
        return found

    def main(self, net):
        return self.xs(net)[0]

    def halves(self):
        """The first trunk of either half."""
        return min(self.main(net) for net in PARTNER)

    def reach(self, net):
        """Where a bus ends: past the farther trunk of a half net and its partner, and past
        the last trunk for a net whose trunk lies between or beside the halves, so that it
        crosses the trunks of both halves alike."""
        if min(self.xs(net)) > self.halves() and net not in PARTNER:
            return self.trunks[-1][1]
        return max(self.xs(net) + self.xs(PARTNER.get(net, net)))

    def bus(self, cell, net, y, left, width=BUS_W):
        """A Metal2 bus from left into the field, joined to every trunk of its net."""
        rect(cell, "Metal2", left, y - width / 2, self.reach(net) + max(width, 0.6), y + width / 2)
        for x in self.xs(net):
            via(cell, x, y, "Metal2", "Metal3", *((2, 2) if width >= POWER_BUS_W else (1, 1)))


# ROWS
class Row:
    """Devices side by side on one base line, each pin taken by Metal1 to a Metal2 bus of its
    net, above the devices for gates and upper resistor ends, below for the rest. A tap strip
    lies over the upper buses; in a well it is the top side of a ring around the row."""

    def __init__(self, name, well=None):
        self.cell = layout.create_cell(name)
        self.well = well
        self.x = 0.0
        self.right = 0.0
        self.pins = []
        self.junctions = []

    def mos(self, kind, length, finger_w, gates, strips):
        assert len(strips) == len(gates) + 1
        assert abs(finger_w * 100 - round(finger_w * 100)) < 1e-6, "fingers on a 10 nm grid"
        device = kit_cell(kind, w=um(finger_w * len(gates)), l=um(length), ng=str(len(gates)))
        place(self.cell, device, self.x, 0)
        activ = boxes(device, "Activ")[-1]
        for box, net in zip(boxes(device, "Metal1"), strips):
            self.pins.append((net, self.x + box.center().x, 0.0, "bottom"))
        pad, contact = max(0.3, length), activ.top + GATE_PAD + 0.15
        for box, net in zip(boxes(device, "GatPoly"), gates):
            x = self.x + box.center().x
            rect(self.cell, "GatPoly", self.x + box.left, box.top - 0.01, self.x + box.right, contact - 0.15)
            rect(self.cell, "GatPoly", x - pad / 2, contact - 0.15, x + pad / 2, contact + 0.15)
            via(self.cell, x, contact, "GatPoly", "Metal1")
            self.pins.append((net, x, contact, "top"))
        self.right = self.x + activ.width()
        self.x = self.right + DEVICE_GAP

    def resistor(self, width, length, upper, lower):
        place(self.cell, kit_cell("rppd", w=um(width), l=um(length)), self.x, 0)
        self.pins.append((upper, self.x + width / 2, length + 0.28, "top"))
        self.pins.append((lower, self.x + width / 2, -0.28, "bottom"))
        self.right = self.x + width
        self.x = self.right + RES_GAP

    def gap(self, space):
        self.x += space

    def finish(self, field):
        """Draw buses, drops and taps; return the extent below and above the base line."""
        left = -(RING_GAP + WELL_TAP_W) if self.well else 0.0
        levels = {}
        for side in ("bottom", "top"):
            pins = [(net, x, y) for net, x, y, where in self.pins if where == side]
            start = 0.0 if side == "bottom" else max(y for _, _, y in pins)
            sign = -1 if side == "bottom" else 1
            level, lines = start + sign * FIRST_BUS, []
            for track in bus_order(net for net, _, _ in pins):
                if track is None:
                    level += sign * BUS_PITCH
                    continue
                name, kind = track
                width = POWER_BUS_W if name in POWER and kind != "shield" else BUS_W
                level += sign * width / 2
                lines.append((name, kind, level, width))
                level += sign * (width / 2 + BUS_PITCH - BUS_W)
            levels[side] = level

            # A drop of one half runs on to the level of its partner's bus, so the drops of
            # both halves are equally long and cross the same buses.
            own = {name: y for name, kind, y, _ in lines if kind == name}
            for net, x, y in pins:
                reach = own[net]
                if net in PARTNER:
                    reach = max(reach, own[PARTNER[net]], key=lambda level: abs(level - y))
                rect(self.cell, "Metal1", x - 0.08, y, x + 0.08, reach)
                via(self.cell, x, own[net], "Metal1", "Metal2")

            for name, kind, y, width in lines:
                if kind != name:
                    field.bus(self.cell, name, y, left - 0.2, width)
                else:
                    pair = {name, PARTNER.get(name, name)}
                    start_x = min(x for net, x, _ in pins if net in pair)
                    field.bus(self.cell, name, y, start_x - 0.2, width)
                self.junctions.append((name, y))

        # TAPS
        tap_net = self.well or "VSS"
        tap_y = levels["top"] + 0.6
        kind, height = ("ntap1", WELL_TAP_W) if self.well else ("ptap1", SUB_TAP_W)
        right = self.right + RING_GAP + WELL_TAP_W if self.well else self.right
        if not self.well:
            tap_strip(self.cell, kind, left, tap_y, right, tap_y + height)
        metal_top = tap_y + height - (0.03 if self.well else 0.09)
        metal_bottom = tap_y + (0.03 if self.well else 0.09)
        trunk = field.main(tap_net)
        end = trunk if tap_net == SHIELD else field.reach(tap_net)
        rect(self.cell, "Metal1", right - 0.5, metal_bottom, end + 0.3, metal_top)
        via(self.cell, trunk, (metal_top + metal_bottom) / 2, "Metal1", "Metal3", 2, 2)
        self.junctions.append((tap_net, (metal_top + metal_bottom) / 2))
        bottom = levels["bottom"] - 0.3
        if self.well:
            ring_bottom = levels["bottom"] - RING_GAP + 0.3 - WELL_TAP_W
            ring(self.cell, "ntap1", left, ring_bottom, right, tap_y + height, WELL_TAP_W)
            rect(self.cell, "NWell", left - 0.24, ring_bottom - 0.24, right + 0.24, tap_y + height + 0.24)
            bottom = ring_bottom - 0.24
            return bottom, tap_y + height + 0.24
        return bottom, tap_y + height


def bus_order(nets):
    """Tracks from the devices outward as (net, kind), kind being the net itself for a bus
    with pins, "shield" for a VSS track without, or "copy" for a supply bus without pins.
    The P half's buses, the shared ones, then the N half's in mirror order, with a shield
    before, between and after the groups and on both sides of a quiet net; then the
    supplies, then, after an empty track, the logic. Where the row has both halves, a copy of
    its supplies comes first, so that each half has the same buses beside it out to the
    second track."""
    nets = set(nets)
    first = [net for net in P_HALF if net in nets]
    last = [PARTNER[net] for net in reversed(first)]
    assert set(last) == nets & set(N_HALF), "every half net needs its partner in the same row"
    plain = sorted(net for net in nets if net not in POWER and net not in LOGIC and net not in QUIET
                   and net not in PARTNER)
    quiet = [net for net in QUIET if net in nets]
    supplies = sorted(net for net in nets if net in POWER)
    logic = [net for net in LOGIC if net in nets]

    shield = (SHIELD, "shield")
    tracks = [(net, "copy") for net in reversed(supplies)] if first else []
    if first:
        tracks += [shield] + [(net, net) for net in first] + [shield]
    tracks += [(net, net) for net in plain]
    for net in quiet:
        tracks += [shield, (net, net), shield]
    if last:
        tracks += [shield] + [(net, net) for net in last] + [shield]
    tracks = [track for n, track in enumerate(tracks) if n == 0 or track != shield or tracks[n - 1] != shield]
    tracks += [(net, net) for net in supplies]
    if logic:
        tracks += [None] + [(net, net) for net in logic]
    return tracks


def inverter_units(first, second):
    """The half of each two-finger unit: ABBA, then BAAB, and so on."""
    units = []
    for unit in range(INV_FINGERS):
        a = unit % 4 in (0, 3)
        units.append(first if a == (unit // 4 % 2 == 0) else second)
    return units


def inverter_gates(first, second, dummy):
    return [dummy] + [net for net in inverter_units(first, second) for _ in range(2)] + [dummy]


def inverter_strips(source, first, second):
    return [source, source] + [net for drain in inverter_units(first, second) for net in (drain, source)] + [source]


def bypass(row, inner, outer, mirrored=False):
    """The switch with its input-side dummy on one diffusion, the output-side dummy on its own.
    The N half is drawn as the mirror image of the P half."""
    gates = ["BYP"] * BYPASS_FINGERS + ["bypb"] * BYPASS_DUMMY_FINGERS
    strips = [inner if n % 2 == 0 else outer for n in range(BYPASS_FINGERS + 1)] + [inner] * BYPASS_DUMMY_FINGERS
    dummy = (["bypb"] * BYPASS_DUMMY_FINGERS, [outer] * (BYPASS_DUMMY_FINGERS + 1))
    if mirrored:
        row.mos("nmos", MIN_L, BYPASS_FINGER_W, *dummy)
        row.mos("nmos", MIN_L, BYPASS_FINGER_W, gates[::-1], strips[::-1])
    else:
        row.mos("nmos", MIN_L, BYPASS_FINGER_W, gates, strips)
        row.mos("nmos", MIN_L, BYPASS_FINGER_W, *dummy)


def header(row):
    """Header and trim fingers on one diffusion with a dummy at each end. The dummies are off
    (gate on VDD) and shorted to the strip beside them."""
    fingers = HEADER_FINGERS + TRIM_FINGERS
    strips = ["VDD" if n % 2 == 0 else "vsp" for n in range(fingers + 1)]
    gates = ["VDD"] + ["VPRE"] * HEADER_FINGERS + ["vtrim"] * TRIM_FINGERS + ["VDD"]
    row.mos("pmos", MIN_L, HEADER_FINGER_W, gates, [strips[0]] + strips + [strips[-1]])


# DEVICE ROWS
rows = []

# The clamps have a VSS strip beside them on both sides.
row = Row("row_nmos")
row.mos("nmos", MIN_L, VSP_PULL_W, ["PD"], ["vsp", "VSS"])
row.mos("nmos", MIN_L, CLAMP_W, ["PD", "PD"], ["XP", "VSS", "XN"])
row.mos("nmos", MIN_L, BYP_INV_N_W, ["BYP"], ["VSS", "bypb"])
row.mos("nmos", CMFB_L, CMFB_N_W, ["CMG", "VCM"], ["dio", "VSS", "vtrim"])
row.mos("nmos", MIN_L, TRIM_GATE_N_W, ["BYP"], ["vtrim", "VPRE"])
rows.append(row)

row = Row("row_inverter_n")
row.mos("nmos", INV_L, INV_N_FINGER_W, inverter_gates("GP", "GN", "VSS"), inverter_strips("VSS", "XP", "XN"))
rows.append(row)

row = Row("row_bypass")
bypass(row, "INP", "XP")
bypass(row, "INN", "XN", mirrored=True)
rows.append(row)

row = Row("row_resistors")
row.resistor(RT_W, RT_L, "VSS", "VSS")
row.resistor(RT_W, RT_L, "INP", "XP")
row.resistor(RT_W, RT_L, "INN", "XN")
row.resistor(RT_W, RT_L, "VSS", "VSS")
row.gap(DEVICE_GAP)
row.resistor(RO_W, RO_L, "VSS", "VSS")
row.resistor(RO_W, RO_L, "XP", "OUTP")
row.resistor(RO_W, RO_L, "XN", "OUTN")
row.resistor(RO_W, RO_L, "VSS", "VSS")
rows.append(row)

row = Row("row_inverter_p", well="vsp")
row.mos("pmos", INV_L, INV_P_FINGER_W, inverter_gates("GP", "GN", "vsp"), inverter_strips("vsp", "XP", "XN"))
rows.append(row)

row = Row("row_pmos", well="VDD")
header(row)
row.mos("pmos", CMFB_L, CMFB_P_W, ["dio", "dio"], ["dio", "VDD", "vtrim"])
row.mos("pmos", MIN_L, DIO_PULL_W, ["PDB"], ["dio", "VDD"])
row.mos("pmos", MIN_L, BYP_INV_P_W, ["BYP"], ["bypb", "VDD"])
row.mos("pmos", MIN_L, TRIM_GATE_P_W, ["bypb"], ["vtrim", "VPRE"])
rows.append(row)

field = Field(max(row.right for row in rows) + RING_GAP + WELL_TAP_W + 3.0)

# CIRCUIT COLUMN
y, junctions = 0.0, []
for row in rows:
    below, above = row.finish(field)
    place(top, row.cell, 0, y - below)
    junctions += [(net, y - below + level) for net, level in row.junctions]
    y += above - below + ROW_GAP


# CAPACITORS
def line(net, y, right, width=LINE_W):
    """A TopMetal2 line from the nearer trunk of its pair to the right, with the stack down to
    its own trunk. Other lines start at the first trunk of either half, so the VSS lines
    flank the lines of both halves all the way."""
    x = field.xs(net)[-1]
    start = min(field.xs(PARTNER[net])[-1], x) if net in PARTNER else field.halves()
    rect(top, "TopMetal2", start - 1.0, y - width / 2, right, y + width / 2)
    junctions.append((net, y))
    via(top, x, y, "Metal3", "TopMetal2")
    rect(top, "Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def strap(x_plate, y, net):
    """A bottom plate to a trunk, on Metal5 centred at y."""
    x = field.xs(net)[-1]
    junctions.append((net, y))
    rect(top, "Metal5", x - 0.5, y - 1.0, x_plate, y + 1.0)
    for step in (-0.5, 0.5):
        via(top, x, y + step, "Metal3", "Metal5")
        rect(top, "Metal4", x - 0.25, y + step - 0.25, x + 0.25, y + step + 0.25)


def tap_unit(x, y, reach, count=2):
    """TopVia2 at the unit's edge, and TopMetal2 over the unit itself out to its line."""
    span = (count - 1) * 1.2
    for n in range(count):
        via(top, x - span + 2.4 * n, y, "TopMetal1", "TopMetal2")
    rect(top, "TopMetal2", x - span - 1.0, min(y - 1.0, reach), x + span + 1.0, max(y + 1.0, reach))


def cap_array(x0, y0, side, first, second):
    """Units of both halves in two rows, ABBA over BAAB, with four lines: the first half's
    along the bottom edge and above the middle, the second half's below the middle and along
    the top edge. Each unit reaches the nearer line of its own half over its own plate, so
    both halves have an edge line and a middle line and no line passes over a unit of the
    other half. The bottom plates share one Metal5 plate on VSS."""
    pitch = side + CAP_GAP
    middle = 2 * EDGE_LINE + LINE_PITCH
    rows_y = [y0, y0 + side + middle]
    lines = {"lower": y0 - EDGE_LINE, "middle_second": y0 + side + EDGE_LINE,
             "middle_first": rows_y[1] - EDGE_LINE, "upper": rows_y[1] + side + EDGE_LINE}
    right = x0 + CAP_UNITS * pitch - CAP_GAP
    unit = kit_cell("cmim", w=um(side), l=um(side))
    for r, base in enumerate(rows_y):
        order = [first, second, second, first] if r == 0 else [second, first, first, second]
        for c, net in enumerate(order):
            x = x0 + c * pitch
            place(top, unit, x, base)
            if net == first:
                tap_unit(x + side / 2, base + 1.5, lines["lower" if r == 0 else "middle_first"])
            else:
                tap_unit(x + side / 2, base + side - 1.5, lines["middle_second" if r == 0 else "upper"])
    line(first, lines["lower"], right)
    line(first, lines["middle_first"], right)
    line(second, lines["middle_second"], right)
    line(second, lines["upper"], right)
    rect(top, "Metal5", x0 - 1.0, y0 - 1.0, right + 1.0, rows_y[1] + side + 1.0)
    strap(x0 - 0.5, (lines["middle_second"] + lines["middle_first"]) / 2, "VSS")
    return right, lines["lower"], lines["upper"]


caps_x = field.right + FIELD_TO_CAPS

# CM SENSE RESISTORS
# Four stripes, a dummy on each side, between two tap strips at equal distance, below the lowest bus of the
# column because their Metal2 runs across the trunk field too. The XP and XN ends face the
# trunks; CMS joins at the far end and comes back on Metal2 midway between the two sense
# stripes, so it sees both alike.
res_pitch = RCM_W + 1.0
res_bottom = -1.0 - (4 * res_pitch + RES_TAP_GAP + SUB_TAP_W)
centres = []
for n in range(4):
    edge = res_bottom + (4 - n) * res_pitch
    place(top, kit_cell("rppd", w=um(RCM_W), l=um(RCM_L)), caps_x, edge, 270)
    centres.append(edge - RCM_W / 2)
dummy_upper, sense_p, sense_n, dummy_lower = centres

taps = []
for tap_y in (res_bottom + res_pitch - RCM_W - RES_TAP_GAP - SUB_TAP_W, res_bottom + 4 * res_pitch + RES_TAP_GAP):
    tap = kit_cell("ptap1", w=um(RCM_L + 1.0), l=um(SUB_TAP_W))
    place(top, tap, caps_x - 0.5, tap_y)
    metal = boxes(tap, "Metal1")[0]
    centre = tap_y + metal.center().y
    trunk = field.xs("VSS")[-1]
    rect(top, "Metal1", trunk - 0.3, tap_y + metal.bottom, caps_x - 0.5 + metal.right, tap_y + metal.top)
    via(top, trunk, centre, "Metal1", "Metal3", 2, 2)
    taps.append(centre)
tap_lower, tap_upper = taps
res_top = tap_upper + SUB_TAP_W

near_x, far_x = caps_x - 0.28, caps_x + RCM_L + 0.28
for end_x in (near_x, far_x):
    rect(top, "Metal1", end_x - 0.15, dummy_lower, end_x + 0.15, tap_lower)
    rect(top, "Metal1", end_x - 0.15, dummy_upper, end_x + 0.15, tap_upper)

sense_middle = (sense_p + sense_n) / 2
rect(top, "Metal1", far_x - 0.15, sense_n, far_x + 0.15, sense_p)
via(top, far_x, sense_middle, "Metal1", "Metal2")
rect(top, "Metal2", field.halves() - 0.3, sense_middle - 0.15, far_x + 0.15, sense_middle + 0.15)
via(top, field.main("CMS"), sense_middle, "Metal2", "Metal3")
junctions.append(("CMS", sense_middle))

for centre, net in ((sense_p, "XP"), (sense_n, "XN")):
    via(top, near_x, centre, "Metal1", "Metal2")
    rect(top, "Metal2", field.halves() - 0.3, centre - 0.15, near_x + 0.15, centre + 0.15)
    via(top, field.main(net), centre, "Metal2", "Metal3")
    junctions.append((net, centre))

# CAPACITOR STACK
# Co, CL and Cin from the bottom, each with a VSS line outside its edge lines. Between Co
# and CL the vtrim line to the CMFB capacitor runs between two more VSS lines, over the
# Metal5 strap that ties that capacitor's own plate to VDD.
shield_y = res_top + 2.0 + SHIELD_W / 2
right, _, edge = cap_array(caps_x, shield_y + SHIELD_STEP + EDGE_LINE, CO_UNIT, "OUTP", "OUTN")
shields = [(shield_y, right)]

trim_y = edge + 2 * SHIELD_STEP
supply_y = edge + 1.5 * SHIELD_STEP
shields += [(edge + SHIELD_STEP, None), (trim_y + SHIELD_STEP, None)]
cl_y = trim_y + 2 * SHIELD_STEP + EDGE_LINE
right, _, edge = cap_array(caps_x, cl_y, CL_UNIT, "XP", "XN")
# The CMFB capacitor faces both rows of CL alike.
cc_x, cc_y = right + 8.0, (cl_y + edge - EDGE_LINE - CC_SIDE) / 2
place(top, kit_cell("cmim", w=um(CC_SIDE), l=um(CC_SIDE)), cc_x, cc_y)
tap_unit(cc_x + CC_SIDE / 2, cc_y + 1.5, trim_y, 3)
line("vtrim", trim_y, cc_x + CC_SIDE / 2)
rect(top, "Metal5", cc_x - 1.0, cc_y - 1.0, cc_x + CC_SIDE + 1.0, cc_y + CC_SIDE + 1.0)
rect(top, "Metal5", cc_x - 1.0, supply_y - 1.0, cc_x + 1.0, cc_y)
strap(cc_x, supply_y, "VDD")
shields = [(y, right + 4.0 if end is None else end) for y, end in shields]
cl_right, between = right, edge + SHIELD_STEP

right, _, edge = cap_array(caps_x, edge + 2 * SHIELD_STEP + EDGE_LINE, CIN_UNIT, "INP", "INN")
shields += [(between, max(cl_right, right)), (edge + SHIELD_STEP, right)]
for y, end in shields:
    line(SHIELD, y, end, SHIELD_W)

# GUARD RING AND TRUNKS
# A ptap ring on VSS around the block, with every VSS trunk joined to it at both ends. Any
# other trunk spans its own junctions, and the two trunks of a pair span the junctions of
# both, so the trunks of the two halves are equally long.
box = top.dbbox()
outer = db.DBox(box.left - GUARD_GAP - SUB_TAP_W, box.bottom - GUARD_GAP - SUB_TAP_W,
                box.right + GUARD_GAP + SUB_TAP_W, box.top + GUARD_GAP + SUB_TAP_W)
ring(top, "ptap1", outer.left, outer.bottom, outer.right, outer.top, SUB_TAP_W)
ring_levels = (outer.bottom + SUB_TAP_W / 2, outer.top - SUB_TAP_W / 2)
for net, x, width in field.trunks:
    if net == SHIELD:
        low, high = ring_levels
        for level in ring_levels:
            via(top, x, level, "Metal1", "Metal3", 2, 1)
            rect(top, "Metal2", x - 0.45, level - 0.3, x + 0.45, level + 0.3)
    else:
        levels = [level for name, level in junctions if name in (net, PARTNER.get(net, net))]
        low, high = min(levels), max(levels)
    rect(top, "Metal3", x - width / 2, low - 0.6, x + width / 2, high + 0.6)
    top.shapes(layout.layer(*LAYERS["Metal3.label"])).insert(db.DText(net, x, high))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0))).merged().area() * layout.dbu ** 2
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2, {mim:.0f} um2 of MIM")
