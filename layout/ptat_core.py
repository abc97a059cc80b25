import os

import pya

# SIZES
# name: (kind, drain, gate, source, total width um, length um, fingers)
MOS = {
    "XSNPX": ("nmos", "legp_source", "S1B", "x", 10, 0.45, 1),
    "XSNQY": ("nmos", "legq_source", "S1B", "y", 10, 0.45, 1),
    "XSNPY": ("nmos", "legp_source", "S1", "y", 10, 0.45, 1),
    "XSNQX": ("nmos", "legq_source", "S1", "x", 10, 0.45, 1),
    "XNLP": ("nmos", "legp_middle", "vbn", "legp_source", 20, 3, 2),
    "XNLQ": ("nmos", "legq_middle", "vbn", "legq_source", 20, 3, 2),
    "XNCP": ("nmos", "legp_drain", "VBNC", "legp_middle", 8, 2, 1),
    "XNCQ": ("nmos", "legq_drain", "VBNC", "legq_middle", 8, 2, 1),
    "XSNPA": ("nmos", "legp_drain", "C1B", "vbn", 4, 0.45, 1),
    "XSNQB": ("nmos", "legq_drain", "C1B", "VBPO", 4, 0.45, 1),
    "XSNPB": ("nmos", "legp_drain", "C1", "VBPO", 4, 0.45, 1),
    "XSNQA": ("nmos", "legq_drain", "C1", "vbn", 4, 0.45, 1),
    "XSPPA": ("pmos", "legp_drain", "S1", "vbn", 10, 0.4, 1),
    "XSPQB": ("pmos", "legq_drain", "S1", "VBPO", 10, 0.4, 1),
    "XSPPB": ("pmos", "legp_drain", "S1B", "VBPO", 10, 0.4, 1),
    "XSPQA": ("pmos", "legq_drain", "S1B", "vbn", 10, 0.4, 1),
    "XPCA": ("pmos", "vbn", "VBPC", "mirror_a", 10, 2, 1),
    "XPCB": ("pmos", "VBPO", "VBPC", "mirror_b", 10, 2, 1),
    "XSN1A": ("nmos", "mirror1", "C0B", "mirror_a", 4, 0.45, 1),
    "XSN2B": ("nmos", "mirror2", "C0B", "mirror_b", 4, 0.45, 1),
    "XSN1B": ("nmos", "mirror1", "C0", "mirror_b", 4, 0.45, 1),
    "XSN2A": ("nmos", "mirror2", "C0", "mirror_a", 4, 0.45, 1),
    "XSP1A": ("pmos", "mirror1", "C0", "mirror_a", 10, 0.4, 1),
    "XSP2B": ("pmos", "mirror2", "C0", "mirror_b", 10, 0.4, 1),
    "XSP1B": ("pmos", "mirror1", "C0B", "mirror_b", 10, 0.4, 1),
    "XSP2A": ("pmos", "mirror2", "C0B", "mirror_a", 10, 0.4, 1),
    "XPM1": ("pmos", "mirror1", "VBP", "VREG", 40, 8, 4),
    "XPM2": ("pmos", "mirror2", "VBP", "VREG", 40, 8, 4),
    "XPOUT1": ("pmos", "copy_out1", "VBP", "VREG", 40, 8, 4),
    "XPOUT1C": ("pmos", "IOUT", "VBPC", "copy_out1", 10, 2, 1),
    "XPOUT2": ("pmos", "copy_out2", "VBP", "VREG", 40, 8, 4),
    "XPOUT2C": ("pmos", "IOUT", "VBPC", "copy_out2", 10, 2, 1),
    "XPBLEED": ("pmos", "copy_bleed", "VBP", "VREG", 40, 8, 4),
    "XPBLEEDC": ("pmos", "IBL", "VBPC", "copy_bleed", 10, 2, 1),
    "XPBIAS": ("pmos", "VBNC", "VBP", "VREG", 40, 8, 4),
}
RPTAT = {"w": 2.0, "l": 16.0, "strings": 8, "series": 8, "top": "y", "bottom": "z"}
ARRAY = {"columns": 24, "rows": 24, "centre_columns": 8, "centre_rows": 8, "small": "x", "large": "z"}
# ring, rows (the two long sides) or none. Every dummy stays in the extracted netlist as a VBIC instance, and the
# full ring, extracted with self-heating on, stalled the operating point at fast_hot, so the default is rows.
DUMMIES = os.environ.get("PTAT_CORE_DUMMIES", "rows")
PORTS = "VREG VSS C0 C0B C1 C1B S1 S1B VBPO VBP VBPC VBNC IOUT IBL".split()

# FLOORPLAN
# Rows from the bipolar array upward. A name with a half index is drawn as two matched
# halves, placed ABBA or about a common centroid.
MIRROR_ORDER = ["XPBLEED", "XPOUT1", "XPM1", "XPM2", "XPOUT2", "XPBIAS"]
ROWS = [
    ("nmos", [["XSNPX", "XSNPY"], [("XNLP", 0), ("XNLQ", 0), ("XNLQ", 1), ("XNLP", 1)], ["XSNQY", "XSNQX"]]),
    ("nmos", [["XSNPA", "XSNPB"], [("XNCP", 0), ("XNCQ", 0), ("XNCQ", 1), ("XNCP", 1)], ["XSNQB", "XSNQA"],
              ["XSN1A", "XSN1B", "XSN2A", "XSN2B"]]),
    ("pmos", [["XSPPA", "XSPPB"], ["XPCA", "XPCB", "XPOUT1C", "XPOUT2C", "XPBLEEDC"], ["XSPQB", "XSPQA"],
              ["XSP1A", "XSP1B", "XSP2A", "XSP2B"]]),
    ("pmos", [[(name, 0) for name in MIRROR_ORDER]]),
    ("pmos", [[(name, 1) for name in reversed(MIRROR_ORDER)]]),
]

NPN_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
NPN_PITCH = (6.7, 7.11)
NPN_ORIGIN = (3.35, 3.33)  # the cell's origin from the lower left corner of its box
UNIT_GAP, GROUP_GAP = 1.2, 3.0
TRACK_PITCH, TRUNK_PITCH = 0.8, 1.0
HALF = 0.145  # half width of via pads and straps
DRIVES = ["C0", "C0B", "C1", "C1B", "S1", "S1B"]
GUARDED = ["legp_drain", "legq_drain"]
SHIELD = "VSS"

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE = (31, 0), (44, 0)
METAL2_LABEL = (10, 25)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ptat_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - HALF, y - HALF, x + HALF, y + HALF)
    box(METAL2, x - HALF, y - HALF, x + HALF, y + HALF)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - HALF, y - HALF, x + HALF, y + HALF)
    box(METAL3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        values = {field: f"{value:g}u" if isinstance(value, float) else str(value) for field, value in params.items()}
        variants[key] = layout.create_cell(name, "SG13_dev", values)
    return variants[key]


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()), key=lambda each: each.left)


# Terminals wait for their channel: (x, net, "down" or "up", y where the strap starts)
terminals = []


# MOS ROWS


def units(row):
    for group in row:
        for entry in group:
            name, half = (entry, None) if isinstance(entry, str) else entry
            kind, drain, gate, source, width, length, fingers = MOS[name]
            if half is not None:
                width, fingers = width / 2, fingers // 2 if fingers % 2 == 0 else fingers
            yield kind, (drain, gate, source), pcell(kind + "HV", w=float(width), l=float(length), ng=fingers), width / fingers
        yield None


def row_plan(kind, row):
    down, up, tallest = ["VSS" if kind == "nmos" else "VREG"], [], 0.0
    for unit in units(row):
        if unit is not None:
            unit_kind, (drain, gate, source), cell, finger_width = unit
            down += [source, drain]
            up.append(gate)
            tallest = max(tallest, finger_width)
    return down, up, tallest


def draw_unit(nets, cell, finger_width, x, y):
    place(cell, x, y)
    drain, gate, source = nets
    for index, strip in enumerate(shapes_of(cell, METAL1)):
        centre = x + strip.center().x
        box(METAL1, centre - HALF, y, centre + HALF, y + finger_width)
        level = 0.3
        while level + 0.2 <= finger_width:
            box(VIA1, centre - 0.095, y + level - 0.095, centre + 0.095, y + level + 0.095)
            level += 0.6
        box(METAL2, centre - HALF, y, centre + HALF, y + finger_width)
        terminals.append((centre, source if index % 2 == 0 else drain, "down", y + finger_width))
    for finger in shapes_of(cell, POLY):
        centre, head = x + finger.center().x, y + finger_width
        box(POLY, x + finger.left, head, x + finger.right, head + 0.75)
        box(CONT, centre - 0.08, head + 0.45, centre + 0.08, head + 0.61)
        box(METAL1, centre - HALF, head + 0.40, centre + HALF, head + 1.30)
        box(VIA1, centre - 0.095, head + 1.005, centre + 0.095, head + 1.195)
        terminals.append((centre, gate, "up", head + 0.955))


def draw_row(kind, row, x0, y):
    x, gap, tallest = x0, 0.0, 0.0
    for unit in units(row):
        if unit is None:
            gap = GROUP_GAP if x > x0 else 0.0
            continue
        unit_kind, nets, cell, finger_width = unit
        x += gap
        draw_unit(nets, cell, finger_width, x, y)
        x += shapes_of(cell, ACTIV)[0].width()
        tallest, gap = max(tallest, finger_width), UNIT_GAP
    box(THICK_OXIDE, x0 - 0.62, y - 0.62, x + 0.62, y + tallest + 1.45)
    tap = pcell("ptap1" if kind == "nmos" else "ntap1", w=round(x - x0 + 2.5, 3), l=1.0)
    place(tap, x0 - 2.0, y - 2.0)
    via1(x0 - 1.6, y - 1.5)
    terminals.append((x0 - 1.6, "VSS" if kind == "nmos" else "VREG", "down", y - 1.5 + HALF))
    return x


# BIPOLAR ARRAY


def array_plan():
    columns, rows = ARRAY["columns"], ARRAY["rows"]
    side = 1 if DUMMIES == "ring" else 0
    ends = 1 if DUMMIES in ("ring", "rows") else 0
    first_column, first_row = (columns - ARRAY["centre_columns"]) // 2, (rows - ARRAY["centre_rows"]) // 2
    plan = {}
    for column in range(columns + 2 * side):
        for row in range(rows + 2 * ends):
            active_column, active_row = column - side, row - ends
            if not (0 <= active_column < columns and 0 <= active_row < rows):
                plan[column, row] = "VSS"
            elif first_column <= active_column < first_column + ARRAY["centre_columns"] and \
                    first_row <= active_row < first_row + ARRAY["centre_rows"]:
                plan[column, row] = ARRAY["small"]
            else:
                plan[column, row] = ARRAY["large"]
    return plan, columns + 2 * side, rows + 2 * ends


STRIPE = {ARRAY["large"]: 2.45, ARRAY["small"]: 3.10}  # M3 row stripes above each npn13G2 origin


def draw_array(plan, columns, rows, x0, y0):
    kit = pya.Layout()
    kit.read(NPN_GDS)
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    width, height = columns * NPN_PITCH[0], rows * NPN_PITCH[1]
    tap = pcell("ptap1", w=round(width, 3), l=1.0)
    place(tap, x0, y0 - 2.0)
    place(tap, x0, y0 + height + 1.0)
    for (column, row), net in plan.items():
        x, y = x0 + column * NPN_PITCH[0] + NPN_ORIGIN[0], y0 + row * NPN_PITCH[1] + NPN_ORIGIN[1]
        place(npn, x, y)
        if net == "VSS":
            box(METAL1, x + 0.60, y - 1.26, x + 0.90, y + 1.25)
            box(VIA1, x + 0.655, y - 0.095, x + 0.845, y + 0.095)
            continue
        box(METAL1, x + 0.60, y - 1.26, x + 0.90, y + 1.75)
        box(VIA1, x + 0.655, y + 1.455, x + 0.845, y + 1.645)
        box(METAL2, x + 0.605, y + 1.40, x + 0.895, y + 3.30)
        box(VIA2, x + 0.655, y + STRIPE[net] - 0.095, x + 0.845, y + STRIPE[net] + 0.095)
        stripes.setdefault((net, y + STRIPE[net]), []).append(x + 0.75)
    for column in range(columns):
        x = x0 + column * NPN_PITCH[0] + NPN_ORIGIN[0]
        via1(x, y0 - 1.5)
        via1(x, y0 + height + 1.5)
        box(METAL2, x - 0.3, y0 - 1.5 - HALF, x + 0.3, y0 + height + 1.5 + HALF)
        terminals.append((x, "VSS", "up", y0 + height + 1.5))


# RPTAT


def draw_rptat(x0, y):
    resistor = pcell("rhigh", w=RPTAT["w"], l=RPTAT["l"])
    pitch, series = RPTAT["w"] + 1.0, RPTAT["series"]
    count = RPTAT["strings"] * series + 2
    top_head, bottom_head = y + RPTAT["l"] + 0.28, y - 0.28
    for index in range(count):
        x = x0 + index * pitch
        centre = x + RPTAT["w"] / 2
        place(resistor, x, y)
        if index in (0, count - 1):
            via1(centre, bottom_head)
            via1(centre, top_head)
            box(METAL2, centre - HALF, bottom_head, centre + HALF, top_head)
            terminals.append((centre, "VSS", "up", bottom_head))
            continue
        step = (index - 1) % series
        if step < series - 1:
            join = bottom_head if step % 2 == 0 else top_head
            box(METAL1, x + 0.02, join - 0.13, x + pitch + RPTAT["w"] - 0.02, join + 0.13)
        if step == 0:
            via1(centre, top_head)
            terminals.append((centre, RPTAT["top"], "up", top_head))
        if step == series - 1:
            end = top_head if step % 2 else bottom_head
            via1(centre, end)
            box(METAL2, centre - HALF, end, centre + HALF, top_head)
            terminals.append((centre, RPTAT["bottom"], "up", end))


# FLOORPLAN PASS
plan, columns, rows = array_plan()
levels = [{"kind": "array", "down": [], "up": ["VSS"], "below": 2.5, "above": rows * NPN_PITCH[1] + 2.5},
          {"kind": "rptat", "down": [], "up": [RPTAT["top"], RPTAT["bottom"], "VSS"], "below": 1.0,
           "above": RPTAT["l"] + 1.0}]
for kind, row in ROWS:
    down, up, tallest = row_plan(kind, row)
    levels.append({"kind": kind, "row": row, "down": down, "up": up, "below": 2.5, "above": tallest + 1.45})

# A channel holds the nets of the level below on its lower tracks and those of the level above on its upper
# tracks, so straps from below and from above never meet. The chop lines swing the full rail, so they keep to the
# bottom of a channel behind a grounded track, and each leg drain, which trades places between vbn and VBPO at
# every CHOP1 edge, runs between grounded tracks.
def channel_order(lower, upper):
    drives = [("up", net) for net in lower if net in DRIVES]
    order = drives + ([("shield", 0)] if drives else []) + [("up", net) for net in lower if net not in DRIVES]
    for net in upper:
        if net in GUARDED and order and order[-1][0] != "shield":
            order.append(("shield", len(order)))
        order.append(("down", net))
        if net in GUARDED:
            order.append(("shield", len(order)))
    return order


track_y, shields, net_tracks, y = {}, [], {}, 0.0
for index, level in enumerate(levels):
    level["y"] = y + level["below"]
    y = level["y"] + level["above"] + 0.8
    lower = list(dict.fromkeys(level["up"]))
    upper = list(dict.fromkeys(levels[index + 1]["down"])) if index + 1 < len(levels) else []
    order = channel_order(lower, upper)
    for group, net in order:
        if group == "shield":
            shields.append((index, y))
            net = SHIELD
        else:
            track_y[index if group == "up" else index + 1, group, net] = y
        net_tracks[net] = net_tracks.get(net, 0) + 1
        y += TRACK_PITCH
    y += 0.8 - TRACK_PITCH if order else 0.2
for (column, row), net in plan.items():
    if net != "VSS":
        net_tracks[net] = net_tracks.get(net, 0) + 1
trunk_nets = [net for net, count in net_tracks.items() if count > 1 or net in PORTS]
slots = [net for net in sorted(DRIVES) if net in trunk_nets] + [SHIELD]
for net in trunk_nets:
    if net in GUARDED and slots[-1] != SHIELD:
        slots.append(SHIELD)
    if net not in slots:
        slots.append(net)
    if net in GUARDED:
        slots.append(SHIELD)
trunk_x = {}
for index, net in enumerate(slots):
    trunk_x.setdefault(net, []).append(1.0 + index * TRUNK_PITCH)
x0 = 1.0 + len(slots) * TRUNK_PITCH + 4.0

# DRAWING PASS
stripes, spans, reach, nwell = {}, {}, {}, []
for index, level in enumerate(levels):
    start = len(terminals)
    if level["kind"] == "array":
        draw_array(plan, columns, rows, x0, level["y"])
    elif level["kind"] == "rptat":
        draw_rptat(x0, level["y"])
    else:
        right = draw_row(level["kind"], level["row"], x0, level["y"])
        if level["kind"] == "pmos":
            nwell.append((x0 - 3.0, level["y"] - 3.2, right + 1.5, level["y"] + level["above"] + 1.0))
    for x, net, direction, start_y in terminals[start:]:
        y = track_y[index, direction, net]
        box(METAL2, x - HALF, min(start_y, y - HALF), x + HALF, max(start_y, y + HALF))
        via2(x, y)
        spans.setdefault((net, y), []).append(x)
        channel = index if direction == "up" else index - 1
        reach[channel] = max(reach.get(channel, x), x)
for channel, y in shields:
    spans.setdefault((SHIELD, y), []).append(reach[channel])

box(NWELL, min(each[0] for each in nwell), min(each[1] for each in nwell),
    max(each[2] for each in nwell), max(each[3] for each in nwell))

# TRACKS AND TRUNKS
for (net, y), places in list(spans.items()) + list(stripes.items()):
    left = min(trunk_x[net]) if net in trunk_x else min(places)
    box(METAL3, left - 0.15, y - 0.15, max(places) + 0.15, y + 0.15)
    for x in trunk_x.get(net, []):
        via2(x, y)
for net, places in trunk_x.items():
    levels_of_net = [y for (each, y) in list(spans) + list(stripes) if each == net]
    for x in places:
        box(METAL2, x - HALF, min(levels_of_net) - 2.0, x + HALF, max(levels_of_net) + HALF)

# PORT LABELS
for net in PORTS:
    lowest = min(y for (each, y) in spans if each == net)
    top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.DText(net, trunk_x[net][0], lowest - 1.0))

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/ptat_core.gds")
print(f"ptat_core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, dummies {DUMMIES}")
