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
INV_FINGERS = 24             # each inverter device of each half, even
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
CIN_UNIT = 45.6              # side of one unit
CL_UNIT = 18.9
CO_UNIT = 11.9
CC_SIDE = 36.5               # xcc

# The ABBA patterns need even counts.
assert INV_FINGERS % 2 == 0 and CAP_UNITS % 2 == 0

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
EDGE_LINE = 1.0 + LINE_W / 2   # MIM edge to the centre of a line outside it
FIELD_TO_CAPS = 6.0
POWER = {"VDD", "VSS", "vsp"}
P_HALF = {"INP", "GP", "XP", "OUTP"}
N_HALF = {"INN", "GN", "XN", "OUTN"}
LOGIC = {"PD", "PDB", "BYP", "bypb"}

# Trunks from left to right. The logic nets have supplies beside them, and the two halves'
# nets are kept apart by quiet ones.
TRUNKS = ["PD", "PDB", "BYP", "VSS", "bypb", "VDD", "vsp", "VPRE", "dio", "CMG", "GP", "CMS", "GN",
          "vtrim", "XP", "OUTP", "INP", "VCM", "INN", "OUTN", "XN"]
PORTS = ["VDD", "VSS", "INP", "INN", "GP", "GN", "XP", "XN", "OUTP", "OUTN", "CMS", "CMG",
         "VCM", "VPRE", "PD", "PDB", "BYP"]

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


# ROWS
class Row:
    """Devices side by side on one base line, each pin taken by Metal1 to a Metal2 bus of its
    net, above the devices for gates and upper resistor ends, below for the rest. Every bus
    runs right to its net's trunk. A tap strip lies over the upper buses."""

    def __init__(self, name, well=None):
        self.cell = layout.create_cell(name)
        self.well = well
        self.x = 0.0
        self.right = 0.0
        self.pins = []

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

    def finish(self, trunk_x):
        """Draw buses, drops and the tap; return the junctions with the trunks and the extent."""
        junctions = []
        sides = {}
        for side in ("bottom", "top"):
            nets = bus_order(net for net, _, _, where in self.pins if where == side)
            start = 0.0 if side == "bottom" else max(y for _, _, y, where in self.pins if where == side)
            sign = -1 if side == "bottom" else 1
            level, lines = start + sign * FIRST_BUS, {}
            for net in nets:
                if net is None:
                    level += sign * BUS_PITCH
                    continue
                width = POWER_BUS_W if net in POWER else BUS_W
                level += sign * width / 2
                lines[net] = level
                level += sign * (width / 2 + BUS_PITCH - BUS_W)
            sides[side] = (lines, level)
            for net, x, y, where in self.pins:
                if where == side:
                    rect(self.cell, "Metal1", x - 0.08, y, x + 0.08, lines[net])
                    via(self.cell, x, lines[net], "Metal1", "Metal2")
            for net, y in lines.items():
                width = POWER_BUS_W if net in POWER else BUS_W
                left = min(x for pin_net, x, _, where in self.pins if pin_net == net and where == side)
                right = trunk_x[net] + (0.45 if net in POWER else 0.2)
                rect(self.cell, "Metal2", left - 0.2, y - width / 2, right, y + width / 2)
                via(self.cell, trunk_x[net], y, "Metal2", "Metal3", *((2, 2) if net in POWER else (1, 1)))
                junctions.append((net, y))

        # TAP STRIP
        tap_net = self.well or "VSS"
        tap_y = sides["top"][1] + 0.6
        kind, height = ("ntap1", 1.0) if self.well else ("ptap1", 0.78)
        tap = kit_cell(kind, w=um(self.right), l=um(height))
        place(self.cell, tap, 0, tap_y)
        metal = boxes(tap, "Metal1")[0]
        rect(self.cell, "Metal1", metal.right - 0.5, tap_y + metal.bottom, trunk_x[tap_net] + 0.3, tap_y + metal.top)
        center = tap_y + metal.center().y
        via(self.cell, trunk_x[tap_net], center, "Metal1", "Metal3", 2, 2)
        junctions.append((tap_net, center))
        if self.well:
            rect(self.cell, "NWell", -0.6, -0.6, self.right + 0.6, tap_y + height + 0.4)
        return junctions, sides["bottom"][1] - 0.3, tap_y + height + (0.4 if self.well else 0)


def bus_order(nets):
    """The P half's buses, the quiet analog ones, the N half's, the supplies, then the logic,
    so that no bus of one half runs beside one of the other and no logic bus beside an
    analog one. An empty track parts them where nothing else can."""
    nets = list(dict.fromkeys(nets))
    groups = [[net for net in nets if net in group] for group in (P_HALF, N_HALF, POWER, LOGIC)]
    first, last, supplies, logic = groups
    middle = [net for net in nets if not any(net in group for group in groups)]
    if first and last and not middle:
        middle, supplies = (supplies[:1], supplies[1:]) if supplies else ([None], [])
    analog = first + middle + last
    return analog + supplies + ([None] if analog and logic and not supplies else []) + logic


def inverter_gates(first, second, dummy):
    """Fingers of the two halves in two-finger units, ABBA along the row, a dummy at each end."""
    gates = [dummy]
    for unit in range(INV_FINGERS):
        net = first if unit % 4 in (0, 3) else second
        gates += [net, net]
    return gates + [dummy]


def inverter_strips(source, first, second):
    strips = [source, source]
    for unit in range(INV_FINGERS):
        strips += [first if unit % 4 in (0, 3) else second, source]
    return strips + [source]


def bypass(row, inner, outer):
    """The switch with its input-side dummy on one diffusion, the output-side dummy on its own."""
    gates = ["BYP"] * BYPASS_FINGERS + ["bypb"] * BYPASS_DUMMY_FINGERS
    strips = [inner if n % 2 == 0 else outer for n in range(BYPASS_FINGERS + 1)] + [inner] * BYPASS_DUMMY_FINGERS
    row.mos("nmos", MIN_L, BYPASS_FINGER_W, gates, strips)
    row.mos("nmos", MIN_L, BYPASS_FINGER_W, ["bypb"] * BYPASS_DUMMY_FINGERS, [outer] * (BYPASS_DUMMY_FINGERS + 1))


# DEVICE ROWS
rows = []

row = Row("row_nmos")
row.mos("nmos", MIN_L, CLAMP_W, ["PD", "PD"], ["XP", "VSS", "XN"])
row.mos("nmos", MIN_L, VSP_PULL_W, ["PD"], ["vsp", "VSS"])
row.mos("nmos", CMFB_L, CMFB_N_W, ["CMG", "VCM"], ["dio", "VSS", "vtrim"])
row.mos("nmos", MIN_L, BYP_INV_N_W, ["BYP"], ["bypb", "VSS"])
row.mos("nmos", MIN_L, TRIM_GATE_N_W, ["BYP"], ["vtrim", "VPRE"])
rows.append(row)

row = Row("row_inverter_n")
row.mos("nmos", INV_L, INV_N_FINGER_W, inverter_gates("GP", "GN", "VSS"), inverter_strips("VSS", "XP", "XN"))
rows.append(row)

row = Row("row_bypass")
bypass(row, "INP", "XP")
bypass(row, "INN", "XN")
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
row.mos("pmos", MIN_L, HEADER_FINGER_W, ["VPRE"] * HEADER_FINGERS + ["vtrim"] * TRIM_FINGERS,
        ["VDD" if n % 2 == 0 else "vsp" for n in range(HEADER_FINGERS + TRIM_FINGERS + 1)])
row.mos("pmos", CMFB_L, CMFB_P_W, ["dio", "dio"], ["dio", "VDD", "vtrim"])
row.mos("pmos", MIN_L, DIO_PULL_W, ["PDB"], ["dio", "VDD"])
row.mos("pmos", MIN_L, BYP_INV_P_W, ["BYP"], ["bypb", "VDD"])
row.mos("pmos", MIN_L, TRIM_GATE_P_W, ["bypb"], ["vtrim", "VPRE"])
rows.append(row)

# TRUNK FIELD
trunk_x, x = {}, max(row.right for row in rows) + 3.0
for net in TRUNKS:
    width = POWER_TRUNK_W if net in POWER else TRUNK_W
    trunk_x[net] = x + width / 2
    x += width + TRUNK_GAP
field_right = x
junctions = []

# CIRCUIT COLUMN
y = 0.0
for row in rows:
    found, below, above = row.finish(trunk_x)
    base = y - below
    place(top, row.cell, 0, base)
    junctions += [(net, base + level) for net, level in found]
    y = base + above + ROW_GAP


# CAPACITORS
def line(net, y, right):
    """A TopMetal2 line from the right back to its net's trunk, with the stack down to it."""
    rect(top, "TopMetal2", trunk_x[net] - 1.0, y - LINE_W / 2, right, y + LINE_W / 2)
    via(top, trunk_x[net], y, "Metal3", "TopMetal2")
    rect(top, "Metal4", trunk_x[net] - 0.25, y - 0.25, trunk_x[net] + 0.25, y + 0.25)
    junctions.append((net, y))


def strap(x_plate, y, net):
    """A bottom plate to its trunk, on Metal5 centred at y."""
    rect(top, "Metal5", trunk_x[net] - 0.5, y - 1.0, x_plate, y + 1.0)
    for step in (-0.5, 0.5):
        via(top, trunk_x[net], y + step, "Metal3", "Metal5")
        rect(top, "Metal4", trunk_x[net] - 0.25, y + step - 0.25, trunk_x[net] + 0.25, y + step + 0.25)
        junctions.append((net, y + step))


def tap_unit(x, y, reach, count=2):
    """TopVia2 at the unit's edge, and TopMetal2 over the unit itself out to its line."""
    span = (count - 1) * 1.2
    for n in range(count):
        via(top, x - span + 2.4 * n, y, "TopMetal1", "TopMetal2")
    rect(top, "TopMetal2", x - span - 1.0, min(y - 1.0, reach), x + span + 1.0, max(y + 1.0, reach))


def cap_array(x0, y0, side, first, second):
    """Units of both halves in two rows, ABBA over BAAB. The first half's line runs between
    the rows and the second half's lines along the outer edges, so no line passes over a
    unit of the other half. The bottom plates share one Metal5 plate on VSS."""
    pitch = side + CAP_GAP
    unit = kit_cell("cmim", w=um(side), l=um(side))
    rows_y = [y0, y0 + side + LINE_W + 2.0]
    middle = y0 + side + LINE_W / 2 + 1.0
    lower, upper = y0 - EDGE_LINE, rows_y[1] + side + EDGE_LINE
    right = x0 + CAP_UNITS * pitch - CAP_GAP
    for r, base in enumerate(rows_y):
        order = [first, second, second, first] if r == 0 else [second, first, first, second]
        for c in range(CAP_UNITS):
            x = x0 + c * pitch
            place(top, unit, x, base)
            toward_middle = order[c % 4] == first
            at_top = toward_middle == (r == 0)
            reach = middle if toward_middle else (lower if r == 0 else upper)
            tap_unit(x + side / 2, base + side - 1.5 if at_top else base + 1.5, reach)
    line(first, middle, right)
    line(second, lower, right)
    line(second, upper, right)
    rect(top, "Metal5", x0 - 1.0, y0 - 1.0, right + 1.0, rows_y[1] + side + 1.0)
    strap(x0 - 0.5, y0, "VSS")
    return right, upper


caps_x = field_right + FIELD_TO_CAPS
right, edge = cap_array(caps_x, 2.0, CO_UNIT, "OUTP", "OUTN")

# CMFB capacitor beside CL. Its own plate is on VDD, strapped in below CL, and its vtrim
# line runs in the gap under CL.
supply_y = edge + LINE_PITCH / 2
trim_y = edge + LINE_PITCH
cl_y = trim_y + LINE_PITCH + EDGE_LINE
right, edge = cap_array(caps_x, cl_y, CL_UNIT, "XP", "XN")
cc_x = right + 8.0
place(top, kit_cell("cmim", w=um(CC_SIDE), l=um(CC_SIDE)), cc_x, cl_y)
tap_unit(cc_x + CC_SIDE / 2, cl_y + 1.5, trim_y, 3)
line("vtrim", trim_y, cc_x + CC_SIDE / 2)
rect(top, "Metal5", cc_x - 1.0, cl_y - 1.0, cc_x + CC_SIDE + 1.0, cl_y + CC_SIDE + 1.0)
rect(top, "Metal5", cc_x - 1.0, supply_y - 1.0, cc_x + 1.0, cl_y)
strap(cc_x, supply_y, "VDD")

right, edge = cap_array(caps_x, edge + LINE_PITCH + EDGE_LINE, CIN_UNIT, "INP", "INN")

# CM SENSE RESISTORS
# Four stripes under the capacitors, a dummy on each side, between two tap strips. The XP
# and XN ends face the trunks; CMS joins at the far end and comes back on Metal2 over the
# upper dummy.
res_bottom, res_pitch = -12.0, RCM_W + 1.0
centres = []
for n in range(4):
    edge = res_bottom + (4 - n) * res_pitch
    place(top, kit_cell("rppd", w=um(RCM_W), l=um(RCM_L)), caps_x, edge, 270)
    centres.append(edge - RCM_W / 2)
dummy_upper, sense_p, sense_n, dummy_lower = centres

taps = []
for tap_y in (res_bottom - 0.6, res_bottom + 5 * res_pitch - 0.2):
    tap = kit_cell("ptap1", w=um(RCM_L + 1.0), l=um(0.78))
    place(top, tap, caps_x - 0.5, tap_y)
    metal = boxes(tap, "Metal1")[0]
    centre = tap_y + metal.center().y
    rect(top, "Metal1", trunk_x["VSS"] - 0.3, tap_y + metal.bottom, caps_x - 0.5 + metal.right, tap_y + metal.top)
    via(top, trunk_x["VSS"], centre, "Metal1", "Metal3", 2, 2)
    junctions.append(("VSS", centre))
    taps.append(centre)
tap_lower, tap_upper = taps

near_x, far_x = caps_x - 0.28, caps_x + RCM_L + 0.28
for end_x in (near_x, far_x):
    rect(top, "Metal1", end_x - 0.15, dummy_lower, end_x + 0.15, tap_lower)
    rect(top, "Metal1", end_x - 0.15, dummy_upper, end_x + 0.15, tap_upper)

rect(top, "Metal1", far_x - 0.15, sense_n, far_x + 0.15, sense_p)
via(top, far_x, sense_p, "Metal1", "Metal2")
rect(top, "Metal2", far_x - 0.15, sense_p, far_x + 0.15, dummy_upper)
rect(top, "Metal2", trunk_x["CMS"] - 0.2, dummy_upper - 0.15, far_x + 0.15, dummy_upper + 0.15)
via(top, trunk_x["CMS"], dummy_upper, "Metal2", "Metal3")
junctions.append(("CMS", dummy_upper))

for centre, net in ((sense_p, "XP"), (sense_n, "XN")):
    via(top, near_x, centre, "Metal1", "Metal2")
    rect(top, "Metal2", trunk_x[net] - 0.2, centre - 0.15, near_x + 0.15, centre + 0.15)
    via(top, trunk_x[net], centre, "Metal2", "Metal3")
    junctions.append((net, centre))

# TRUNKS AND PORT LABELS
for net in TRUNKS:
    levels = [level for name, level in junctions if name == net]
    width = POWER_TRUNK_W if net in POWER else TRUNK_W
    x = trunk_x[net]
    rect(top, "Metal3", x - width / 2, min(levels) - 0.6, x + width / 2, max(levels) + 0.6)
    if net in PORTS:
        top.shapes(layout.layer(*LAYERS["Metal3.label"])).insert(db.DText(net, x, max(levels) + 0.3))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
