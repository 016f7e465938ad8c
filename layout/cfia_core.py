import os

import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cfia_core")

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0),
    "m1.text": (8, 25), "m3.text": (30, 25), "m4.text": (50, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4"]


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    # 0.4 um pads keep a lone landing above the 0.144 um2 minimum metal area
    first, last = METALS.index(low), METALS.index(high)
    for i in range(first, last + 1):
        square(METALS[i], x, y, 0.4)
    for i in range(first, last):
        square("via%d" % (i + 1), x, y, 0.19)


def horizontal(name, y, x1, x2, width=0.4):
    box(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)


def vertical(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y):
    top.shapes(layer[name + ".text"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contacts(x1, y1, x2, y2):
    size, pitch, margin = 0.16, 0.34, 0.07
    columns = max(1, int((x2 - x1 - 2 * margin + 0.18) / pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + 0.18) / pitch))
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    for i in range(columns):
        for j in range(rows):
            square("cont", x0 + i * pitch, y0 + j * pitch, size)


def tap(x1, y1, x2, y2, p_plus):
    box("activ", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)
    if p_plus:
        box("psd", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def mos(kind, x, y, w, l, ng, mirror=1, gates=("left", "right"), bus=True):
    # sources up, drains down, gate bar below
    pcell = layout.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng})
    trans = db.DTrans(db.DTrans.M90 if mirror < 0 else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(pcell.cell_index(), trans))
    finger = w / ng
    pitch = l + 0.38
    width = ng * pitch + 0.3
    strips = [0.15 + k * pitch for k in range(ng + 1)]

    def at(u):
        return x + mirror * u

    for k, u in enumerate(strips):
        if k % 2 == 0:
            box("m1", at(u - 0.08), y + finger, at(u + 0.08), y + finger + 0.4)
        else:
            box("m1", at(u - 0.08), y, at(u + 0.08), y - 1.1)
    sources, drains = strips[0::2], strips[1::2]
    if bus:
        box("m1", at(sources[0] - 0.15), y + finger + 0.4, at(sources[-1] + 0.15), y + finger + 0.8)
        box("m1", at(drains[0] - 0.15), y - 1.5, at(drains[-1] + 0.15), y - 1.1)

    box("poly", at(-0.62), y - 0.62, at(width + 0.62), y - 0.18)
    pads = {"left": -0.44, "right": width + 0.44}
    gate = {}
    for side in gates:
        pad_x = at(pads[side])
        square("cont", pad_x, y - 0.40, 0.16)
        square("m1", pad_x, y - 0.40, 0.36)
        gate[side] = (pad_x, y - 0.40)
    return {
        "width": width,
        "source": (at((sources[0] + sources[-1]) / 2), y + finger + 0.6),
        "drain": (at((drains[0] + drains[-1]) / 2), y - 1.3),
        "drains": [at(u) for u in drains],
        "gate": gate,
    }


# chopper, one transmission gate per row
CHOPPER_ROWS = [("in_p", "gate_p", "ck", "ckb"), ("in_n", "gate_n", "ck", "ckb"),
                ("in_p", "gate_n", "ckb", "ck"), ("in_n", "gate_p", "ckb", "ck")]
TG_OFFSET = 3.2
TG_PITCH = 7.0
LINE_X = {"in_p": 0.4, "in_n": 1.2, "gate_p": 2.0, "gate_n": 2.8,
          "ck_n": -3.0, "ckb_n": -3.8, "ck_p": TG_OFFSET + 3.6, "ckb_p": TG_OFFSET + 4.4}


def chopper(x0, y0, mirror, reach):
    # reach: the y where a line leaves the chopper for the wiring around it
    def at(u):
        return x0 + mirror * u

    spans = {name: [] for name in LINE_X}
    for row, (drain_net, source_net, gate_n, gate_p) in enumerate(CHOPPER_ROWS):
        y = y0 + row * TG_PITCH
        n = mos("nmos", at(0), y, 4, 0.13, 1, mirror, gates=("left",), bus=False)
        p = mos("pmos", at(TG_OFFSET), y, 4, 0.13, 1, mirror, gates=("right",), bus=False)
        box("m1", at(0), y + 4.4, at(TG_OFFSET + 0.3), y + 4.8)
        box("m1", at(0.51), y - 1.5, at(TG_OFFSET + 0.81), y - 1.1)
        stack(at(LINE_X[drain_net]), y - 1.3, "m1", "m3")
        stack(at(LINE_X[source_net]), y + 4.6, "m1", "m3")
        spans[drain_net].append(y - 1.3)
        spans[source_net].append(y + 4.6)
        for device, net, suffix in ((n, gate_n, "_n"), (p, gate_p, "_p")):
            (gate_x, gate_y), = device["gate"].values()
            line = at(LINE_X[net + suffix])
            stack(gate_x, gate_y, "m1", "m2")
            horizontal("m2", gate_y, min(gate_x, line), max(gate_x, line))
            stack(line, gate_y, "m2", "m3")
            spans[net + suffix].append(gate_y)

    for name, ys in spans.items():
        ys = ys + [reach[name]] if name in reach else ys
        vertical("m3", at(LINE_X[name]), min(ys) - 0.2, max(ys) + 0.2)
        if name in reach:
            stack(at(LINE_X[name]), reach[name], "m3", "m4")

    # wells and taps
    bottom, top_y = y0 - 1.5, y0 + 3 * TG_PITCH + 4.8
    box("nwell", at(TG_OFFSET - 0.5), bottom - 0.5, at(TG_OFFSET + 3.0), top_y + 0.5)
    tap(min(at(TG_OFFSET + 1.9), at(TG_OFFSET + 2.3)), bottom, max(at(TG_OFFSET + 1.9), at(TG_OFFSET + 2.3)), top_y, False)
    tap(min(at(-2.0), at(-1.6)), bottom, max(at(-2.0), at(-1.6)), top_y, True)
    return {name: at(u) for name, u in LINE_X.items()} | {
        "ntap": at(TG_OFFSET + 2.1), "ptap": at(-1.8), "bottom": bottom, "top": top_y}


# pair array: input and feedback pairs cross-coupled, tails in one row above
PAIR_W, PAIR_L, PAIR_NG = 208, 1.3, 16
COLUMNS = [0.0, 31.0]
ROWS = [0.0, 19.0]
pairs = {}
for name, column, row in (("mi1", 0, 0), ("mf1", 1, 0), ("mf2", 0, 1), ("mi2", 1, 1)):
    x, y = COLUMNS[column], ROWS[row]
    device = mos("pmos", x, y, PAIR_W, PAIR_L, PAIR_NG)
    finger = PAIR_W / PAIR_NG
    tap(x, y + finger + 0.9, x + device["width"], y + finger + 1.3, False)
    box("m1", x, y + finger + 0.4, x + device["width"], y + finger + 1.3)
    box("nwell", x - 0.31, y - 0.31, x + device["width"] + 0.31, y + finger + 1.61)
    pairs[name] = device

TAIL_W, TAIL_L, TAIL_NG = 16, 2, 2
TAIL_ORDER = ["ti1", "tf1", "ti2", "tf2", "ti3", "tf3", "tf4", "ti4", "tf5", "ti5", "tf6", "ti6"]
TAIL_PITCH = 5.66
TAIL_Y = 38.0
array_width = COLUMNS[1] + pairs["mf1"]["width"]
tail_x0 = array_width / 2 - (TAIL_PITCH * 11 + 5.06) / 2
tails = []
for i, name in enumerate(TAIL_ORDER):
    device = mos("pmos", tail_x0 + i * TAIL_PITCH, TAIL_Y, TAIL_W, TAIL_L, TAIL_NG, gates=("left",) if i == 0 else ())
    tails.append((name, device))
tail_x1 = tail_x0 + 11 * TAIL_PITCH + 5.06
box("poly", tail_x0 - 0.62, TAIL_Y - 0.62, tail_x1 + 0.62, TAIL_Y - 0.18)
# cover the row with one pSD, because the pcells' own leave 0.24 um gaps (pSD.b)
box("psd", tail_x0 - 0.18, TAIL_Y - 0.3, tail_x1 + 0.18, TAIL_Y + 8.3)
tap(tail_x0, TAIL_Y + 8.9, tail_x1, TAIL_Y + 9.3, False)
box("m1", tail_x0, TAIL_Y + 8.4, tail_x1, TAIL_Y + 9.3)
box("nwell", tail_x0 - 0.31, TAIL_Y - 0.31, tail_x1 + 0.31, TAIL_Y + 9.61)
vbt = tails[0][1]["gate"]["left"]
label("m1", "VBT", *vbt)

# tail drains: input tail on SI, feedback tail on SF
SI_Y, SF_Y = 34.5, 35.5
bus_x = {"SI": [], "SF": []}
for name, device in tails:
    net, bus_y = ("SI", SI_Y) if name.startswith("ti") else ("SF", SF_Y)
    drain_x, drain_y = device["drain"]
    stack(drain_x, drain_y, "m1", "m3")
    vertical("m3", drain_x, bus_y, drain_y)
    stack(drain_x, bus_y, "m3", "m4")
    bus_x[net].append(drain_x)

# pair sources
for name, offset in (("mi1", 10.0), ("mf1", 10.0), ("mf2", 16.5), ("mi2", 16.5)):
    device = pairs[name]
    net, bus_y = ("SI", SI_Y) if name.startswith("mi") else ("SF", SF_Y)
    source_x = COLUMNS[0 if name in ("mi1", "mf2") else 1] + offset
    source_y = device["source"][1]
    stack(source_x, source_y, "m1", "m3")
    vertical("m3", source_x, source_y, bus_y)
    stack(source_x, bus_y, "m3", "m4")
    bus_x[net].append(source_x)
for net, bus_y in (("SI", SI_Y), ("SF", SF_Y)):
    horizontal("m4", bus_y, min(bus_x[net]), max(bus_x[net]))

# pair drains, crossed so that mi1 and mf2 drive XP
for net, upper, lower in (("XP", "mf2", "mi1"), ("XN", "mi2", "mf1")):
    drain_x = pairs[lower]["drains"][1]
    y1, y2 = pairs[lower]["drain"][1], pairs[upper]["drain"][1]
    stack(drain_x, y1, "m1", "m3")
    stack(drain_x, y2, "m1", "m3")
    vertical("m3", drain_x, y1, y2)
    label("m3", net, drain_x, y1)

# choppers on both sides of the array, the feedback one mirrored
LOWER_GATE_Y, UPPER_INPUT_GATE_Y, UPPER_FEEDBACK_GATE_Y = -3.0, 16.0, 15.2
CK_Y, CKB_Y, FBP_Y, FBN_Y = 49.0, 50.0, -6.0, -5.0
CHOPPER_X = 16.0
CHOPPER_Y = -1.0
ch_in = chopper(-CHOPPER_X, CHOPPER_Y, 1, {
    "gate_p": LOWER_GATE_Y, "gate_n": UPPER_INPUT_GATE_Y, "ck_n": CK_Y, "ck_p": CK_Y, "ckb_n": CKB_Y, "ckb_p": CKB_Y})
ch_fb = chopper(array_width + CHOPPER_X, CHOPPER_Y, -1, {
    "gate_p": LOWER_GATE_Y, "gate_n": UPPER_FEEDBACK_GATE_Y, "in_p": FBP_Y, "in_n": FBN_Y,
    "ck_n": CK_Y, "ck_p": CK_Y, "ckb_n": CKB_Y, "ckb_p": CKB_Y})
label("m3", "INP", ch_in["in_p"], CHOPPER_Y - 1.3)
label("m3", "INN", ch_in["in_n"], CHOPPER_Y + TG_PITCH - 1.3)
horizontal("m4", CK_Y, ch_in["ck_n"], ch_fb["ck_n"])
horizontal("m4", CKB_Y, ch_in["ckb_n"], ch_fb["ckb_n"])
label("m4", "CK", array_width / 2, CK_Y)
label("m4", "CKB", array_width / 2, CKB_Y)

# pair gates
for name, side, chop, line, wire_y in (("mi1", "left", ch_in, "gate_p", LOWER_GATE_Y),
                                      ("mi2", "left", ch_in, "gate_n", UPPER_INPUT_GATE_Y),
                                      ("mf1", "right", ch_fb, "gate_p", LOWER_GATE_Y),
                                      ("mf2", "right", ch_fb, "gate_n", UPPER_FEEDBACK_GATE_Y)):
    gate_x, gate_y = pairs[name]["gate"][side]
    stack(gate_x, gate_y, "m1", "m3")
    vertical("m3", gate_x, wire_y, gate_y)
    stack(gate_x, wire_y, "m3", "m4")
    horizontal("m4", wire_y, min(gate_x, chop[line]), max(gate_x, chop[line]))

# supplies: chopper well taps join the tail row, substrate taps go down to the resistor row
for chop, x_end in ((ch_in, tail_x0), (ch_fb, tail_x1)):
    box("m1", chop["ntap"] - 0.2, chop["top"], chop["ntap"] + 0.2, TAIL_Y + 9.3)
    box("m1", min(chop["ntap"], x_end), TAIL_Y + 8.4, max(chop["ntap"], x_end), TAIL_Y + 9.3)
label("m1", "VDD", array_width / 2, TAIL_Y + 9.1)

# gain network, P and N strings interdigitated, the centre pair between them
UNIT_W, UNIT_L, UNIT_PITCH = 2.0, 9.4, 3.0
RES_Y = -19.0
DUMMIES = 2
units = 40 + 2 * DUMMIES
resistor_x0 = array_width / 2 - (units * UNIT_PITCH - 1.0) / 2
order = []
for p in range(40):
    if p in (19, 20):
        order.append("c")
    elif p < 19:
        order.append("p" if p % 2 == 0 else "n")
    else:
        order.append("n" if p % 2 == 1 else "p")
order = ["d"] * DUMMIES + order + ["d"] * DUMMIES
rppd = layout.create_cell("rppd", "SG13_dev", {"w": "%gu" % UNIT_W, "l": "%gu" % UNIT_L, "b": "0"})
PAD_LOW, PAD_HIGH = RES_Y - 0.28, RES_Y + UNIT_L + 0.28
centres = []
for j, kind in enumerate(order):
    x = resistor_x0 + j * UNIT_PITCH
    top.insert(db.DCellInstArray(rppd.cell_index(), db.DTrans(db.DVector(x, RES_Y))))
    centres.append(x + UNIT_W / 2)
TAP_Y = RES_Y - 3.8
tap(resistor_x0 - 1.0, TAP_Y - 0.2, resistor_x0 + units * UNIT_PITCH, TAP_Y + 0.2, True)
label("m1", "VSS", resistor_x0, TAP_Y)

# dummies: both ends on VSS
for j, kind in enumerate(order):
    if kind == "d":
        vertical("m1", centres[j], TAP_Y, PAD_HIGH + 0.15, width=0.4)

# series links, P on the inner M2 track and N on the outer one
TRACK = {"p": 1.22, "n": 2.22}
members = {kind: [j for j, k in enumerate(order) if k == kind] for kind in "pnc"}
for kind in "pn":
    chain = members[kind]
    for k in range(len(chain) - 1):
        side = 1 if k % 2 == 0 else -1
        pad = PAD_HIGH if side > 0 else PAD_LOW
        track = pad + side * TRACK[kind]
        for j in chain[k:k + 2]:
            vertical("m1", centres[j], pad, track + side * 0.2, width=0.4)
            square("via1", centres[j], track, 0.19)
        horizontal("m2", track, centres[chain[k]], centres[chain[k + 1]])
label("m1", "OUTP", centres[members["p"][0]], PAD_LOW)
label("m1", "OUTN", centres[members["n"][0]], PAD_LOW)

# centre pair and feedback taps
first, second = members["c"]
box("m1", centres[first] - 0.98, PAD_LOW - 0.15, centres[second] + 0.98, PAD_LOW + 0.15)
label("m1", "CMS", (centres[first] + centres[second]) / 2, PAD_LOW)
for net, ends, bus_y in (("FBP", (first, members["p"][-1]), FBP_Y), ("FBN", (second, members["n"][-1]), FBN_Y)):
    for j in ends:
        stack(centres[j], PAD_HIGH, "m1", "m3")
        vertical("m3", centres[j], PAD_HIGH, bus_y)
        stack(centres[j], bus_y, "m3", "m4")
    horizontal("m4", bus_y, centres[ends[0]], centres[ends[1]])
    label("m4", net, centres[ends[0]], bus_y)

# chopper substrate taps reach the resistor tap row on M3
for chop in (ch_in, ch_fb):
    x, y = chop["ptap"], chop["bottom"] + 0.2
    stack(x, y, "m1", "m3")
    vertical("m3", x, TAP_Y, y)
    stack(x, TAP_Y, "m1", "m3")

output = os.environ.get("CFIA_CORE_GDS", "build/layout/cfia_core.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
