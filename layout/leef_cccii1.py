# leef_cccii1: two device rows around a Metal3 channel, one column for each X stage
import os

import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
OUTPUT = globals().get("output", "build/gds/leef_cccii1.gds")
PORTS = "v1 v2 ibp ihp vgnd io vcl q0 q0b q1 q1b en enb rdyb vdd vss".split()

# local frame of a row: y = 0 is the channel edge, devices above
Y_DEV = 1.6          # active bottom of every MOS
Y_GATE = 1.22        # gate contact centre, channel side
Y_RAIL = {"p": 5.0, "n": 9.0}
RAIL_W = 1.6
TRACK_Y0 = 1.0       # first channel track above the bottom row edge
TRACK_PITCH = 0.7

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("leef_cccii1")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 2),
          "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
          "topmetal1": (126, 0), "nwell": (31, 0), "tgo": (44, 0)}
L = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
VIA = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "cont": 0.16}

# device cells, one PCell evaluation for each size
cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def npn_cell():
    if "npn" not in cells:
        kit = pya.Layout()
        kit.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        cell = layout.create_cell("npn13G2")
        cell.copy_tree(kit.cell("npn13G2"))
        cells["npn"] = cell
    return cells["npn"]


class Frame:
    def __init__(self, x, y, mirror):
        self.x = x
        self.t = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))

    def box(self, layer, x1, y1, x2, y2):
        top.shapes(L[layer]).insert(pya.DBox(x1, y1, x2, y2).transformed(self.t))

    def square(self, layer, x, y, size=None):
        half = (size or VIA[layer]) / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), self.t * pya.DTrans(x, y)))


def stack(f, x, y, low, high):
    """Vias and landing pads from metal `low` up to metal `high` at one point."""
    for level in range(low, high):
        f.square("via%d" % level, x, y)
        if level + 1 < high:
            f.square("m%d" % (level + 1), x, y, 0.38)


def drop(f, x, y, top_y=None):
    """Metal2 from a Via1 at (x, y) down to the channel edge."""
    f.box("m2", x - 0.1, 0, x + 0.1, (top_y if top_y is not None else y) + 0.145)


# elements: each draws itself in a row frame and returns its pins as (x, net)
def mos(kind, nets, w=1.0, l=2.0, strap=False, tap=True):
    drain, gate, source = nets.split()
    rail = "vdd" if kind == "p" else "vss"
    length = l + 0.68
    gx, sx, dx = 0.34 + l / 2, 0.15, length - 0.15
    pin_s, pin_d = min(sx, gx - 0.6), max(dx, gx + 0.6)
    left = min(-0.3, pin_s - 0.25)
    width = max(length + 0.3, pin_d + 0.25) - left + 0.2
    dummy = drain == gate == source == rail

    def draw(f):
        ox = -left
        f.place(pcell("pmosHV" if kind == "p" else "nmosHV", w="%gu" % w, l="%gu" % l, ng="1"),
                ox, Y_DEV)
        pins = []
        if dummy:
            f.box("poly", ox + 0.34, Y_DEV + w + 0.17, ox + 0.34 + l, Y_DEV + w + 0.53)
            f.square("cont", ox + gx, Y_DEV + w + 0.38)
            f.box("m1", ox + 0.07, Y_DEV + w + 0.225, ox + length - 0.07, Y_RAIL[kind] + 0.2)
        else:
            f.box("poly", ox + 0.34, Y_GATE - 0.15, ox + 0.34 + l, Y_DEV - 0.17)
            f.square("cont", ox + gx, Y_GATE)
            f.square("m1", ox + gx, Y_GATE, 0.31)
            if strap:
                f.box("m1", 0, Y_GATE - 0.155, width, Y_GATE + 0.155)
            if tap:
                f.square("via1", ox + gx, Y_GATE)
                drop(f, ox + gx, Y_GATE)
                pins.append((ox + gx, gate))
        for net, strip, pin in ((source, sx, pin_s), (drain, dx, pin_d)):
            if net == rail:
                f.box("m1", ox + strip - 0.08, Y_DEV, ox + strip + 0.08, Y_RAIL[kind] + 0.2)
                continue
            yv = Y_DEV + w / 2
            f.box("m1", ox + strip - 0.13, yv - 0.18, ox + strip + 0.13, yv + 0.18)
            f.square("via1", ox + strip, yv)
            if pin != strip:
                f.box("m2", ox + min(strip, pin) - 0.15, yv - 0.1, ox + max(strip, pin) + 0.15, yv + 0.1)
            drop(f, ox + pin, yv)
            pins.append((ox + pin, net))
        return pins
    return {"kind": kind, "width": width, "draw": draw, "w": w}


def npn(nets):
    collector, base, emitter = nets.split()

    def draw(f):
        cx, cy = 3.5, 3.6
        f.place(npn_cell(), cx, cy)
        f.box("m2", cx - 0.1, 0, cx + 0.1, cy)
        f.box("m1", cx - 1.755, cy - 1.26, cx - 0.9, cy - 1.02)
        f.box("m1", cx + 0.9, cy + 1.01, cx + 1.755, cy + 1.25)
        for x, y in ((cx - 1.6, cy - 1.14), (cx + 1.6, cy + 1.13)):
            f.square("m1", x, y, 0.31)
            f.square("via1", x, y)
            drop(f, x, y)
        return [(cx - 1.6, base), (cx, emitter), (cx + 1.6, collector)]
    return {"kind": "q", "width": 7.6, "draw": draw}


def dbox(x1, y1, x2, y2):
    return pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))


def cap(nets, side, ring=False):
    plate_top, plate_bottom = nets.split()
    margin = 3.95 if ring else 0.9
    width = margin + side + (3.95 if ring else 1.9)

    def draw(f):
        mx, my = margin, 3.6
        f.place(pcell("cmim", w="%gu" % side, l="%gu" % side), mx, my)
        bx, tx = mx + side + 0.1, mx + (1.12 if ring else 0.9)
        f.box("m5", bx - 0.3, 1.0, bx + 0.3, 3.05)
        f.box("m5", mx - 0.6, 3.0, mx + side + 0.6, my + side + 0.6)
        stack(f, bx, 1.4, 2, 5)
        f.square("m4", bx, 1.4, 0.38)

        # TopMetal1 ring on the bottom plate's net, 1.7 um from the top plate, open where the top
        # plate leaves. The top plate's fringe then ends on the ring: 0.3 fF to the substrate
        # instead of 3.6 fF for a 1 pF capacitor in Magic's extraction. A Metal4 plate under the
        # bottom plate does not help, because the fringe leaves from the TopMetal1 edges.
        if ring:
            shape = dbox(mx - 3.1, my - 3.1, mx + side + 3.1, my + side + 3.1)
            shape -= dbox(mx - 1.4, my - 1.4, mx + side + 1.4, my + side + 1.4)
            shape -= dbox(tx - 2.52, 0.0, tx + 2.52, my - 1.4)
            for polygon in shape.each():
                top.shapes(L["topmetal1"]).insert(polygon.to_dtype(layout.dbu).transformed(f.t))
            f.box("m5", bx - 0.5, 0.9, bx + 0.5, 1.95)
            f.square("topvia1", bx, 1.4)
        drop(f, bx, 1.4)
        f.box("topmetal1", tx - 0.82, 0.6, tx + 0.82, my + 1.3)
        f.box("m5", tx - 0.5, 0.9, tx + 0.5, 1.95)
        f.square("topvia1", tx, 1.42)
        stack(f, tx, 1.42, 2, 5)
        f.square("m4", tx, 1.42, 0.38)
        drop(f, tx, 1.42)
        return [(tx, plate_top), (bx, plate_bottom)]
    return {"kind": "c", "width": width, "draw": draw}


def array(kind, gate, drains):
    """Mirror units of one gate line, with a dummy at each end."""
    rail = "vdd" if kind == "p" else "vss"
    dummy = mos(kind, " ".join([rail] * 3))
    drains = drains.split()

    # the gates share a Metal1 strap, so only one unit (the diode, if any) goes down to the track
    tap = drains.index(gate) if gate in drains else len(drains) // 2
    units = [mos(kind, "%s %s %s" % (drain, gate, rail), strap=True, tap=i == tap)
             for i, drain in enumerate(drains)]
    return [dummy] + units + [dummy]


SHORT = dict(w=2.0, l=0.45)
OFF = dict(w=0.5, l=10.0)

# PMOS row, vdd above. Each X stage sits in one column: its Y-shift sources, fold and common
# gate above its npn, and its fold bypass beside them.
TOP_ROW = array("p", "pk", "pk2 nk pk1 pk pk2 pk2 pk pk1 nk pk2") \
  + array("p", "pb", "fv2 pb fv2 av2 fv2 av2 fv2 pb fv2") + [
    # xqv2: common gate and fold bypass
    mos("p", "v2 vcl fv2", **SHORT),
    cap("fv2 v2", 25.8, ring=True),
] + array("p", "pk", "fb fh fd fb fh fd ad fb fh fd fd fh fb ad fd fh fb fd fh fb") + [
    # xqd, BP and HP: common gates and fold bypasses
    mos("p", "v1 vcl fd", **SHORT),
    cap("fd v1", 25.8, ring=True),
    mos("p", "ibp vcl fb", **SHORT),
    cap("fb ibp", 25.8),
    mos("p", "ihp vcl fh", **SHORT),
    cap("fh ihp", 25.8),
    # qsel switches and power-down holds
    mos("p", "pk q0b pk1", **SHORT),
    mos("p", "pk q1b pk2", **SHORT),
    mos("p", "pb en vdd", **OFF),
    mos("p", "pk en vdd", **OFF),
]

# NMOS and npn row, vss below
BOTTOM_ROW = array("n", "nb", "vgnd kn v1 pn vgnd nb v2 nb vgnd pn v1 kn vgnd") + [
    # Y shift and push pair of xqv2, Y-shift bypass
    npn("av2 av2 v1"),
    npn("fv2 av2 vgnd"),
    npn("fv2 av2 vgnd"),
    cap("av2 v1", 18.2, ring=True),
    # Io line cascodes and C1 short
    mos("n", "io io nb", w=2.0),
    mos("n", "pb io pn", w=2.0),
    mos("n", "pk io kn", w=2.0),
    mos("n", "v1 rdyb vgnd", w=1.0, l=0.45),
    # Y shift of xqd, then its push pair and the BP and HP copies in common centroid
    npn("ad ad v1"),
    npn("fd ad vgnd"),
    npn("fb ad vgnd"),
    npn("fh ad vgnd"),
    npn("fh ad vgnd"),
    npn("fb ad vgnd"),
    npn("fd ad vgnd"),
    cap("ad v1", 18.2, ring=True),
] + array("n", "nk", "vgnd ibp vgnd v1 ihp vgnd vgnd nk vgnd vgnd v1 v1 vgnd vgnd nk vgnd vgnd ihp v1 vgnd ibp vgnd") + [
    # C1 and power-down holds
    cap("v1 vgnd", 36.5),
    mos("n", "io enb vss", **OFF),
    mos("n", "nb enb vss", **OFF),
    mos("n", "nk enb vss", **OFF),
]


def build_row(row, y, mirror):
    x, pins, spans = 0.0, [], []
    for element in row:
        f = Frame(x, y, mirror)
        pins += [(f.x + px, net) for px, net in element["draw"](f)]
        spans.append((element["kind"], x, x + element["width"], element.get("w", 0)))
        x += element["width"]
    return pins, spans, x


def wells_and_rails(spans, y, mirror, kind):
    """Thick oxide over each MOS run, the rail with its ties, and the NWell of the PMOS row."""
    f = Frame(0, y, mirror)
    mos_spans = [s for s in spans if s[0] == kind]
    runs = []
    for span in mos_spans:
        if runs and abs(runs[-1][1] - span[1]) < 1e-6:
            runs[-1] = (runs[-1][0], span[2], max(runs[-1][2], span[3]))
        else:
            runs.append((span[1], span[2], span[3]))
    for x1, x2, w in runs:
        f.box("tgo", x1 + 0.1, 0.95, x2 - 0.1, Y_DEV + w + 0.62)
    y_rail = Y_RAIL[kind]
    rail_end = spans[-1][2] if kind == "n" else max(s[2] for s in spans if s[0] == kind)
    f.box("m1", 0.0, y_rail, rail_end, y_rail + RAIL_W)
    f.box("m1pin", 0.0, y_rail, 2.0, y_rail + RAIL_W)
    label(f, "m1pin", "vdd" if kind == "p" else "vss", 1.0, y_rail + RAIL_W / 2)

    # ties every 8 um along each run of devices, none under the capacitors
    tie = pcell("ntap1" if kind == "p" else "ptap1", w="1u", l="1u")
    device_runs = []
    for span in spans:
        if span[0] == "c":
            continue
        if device_runs and abs(device_runs[-1][1] - span[1]) < 1e-6:
            device_runs[-1][1] = span[2]
        else:
            device_runs.append([span[1], span[2]])
    for x1, x2 in device_runs:
        for i in range(max(1, int((x2 - x1 - 2.0) // 8.0) + 1)):
            f.place(tie, x1 + 1.0 + 8.0 * i, y_rail + 0.3)
    if kind == "p":
        well_start = min(s[1] for s in spans if s[0] == kind)
        f.box("nwell", well_start, 0.7, rail_end, y_rail + RAIL_W + 0.4)


def label(f, layer, text, x, y):
    top.shapes(L[layer]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))).transformed(f.t))


# channel: Metal3 tracks, shared by nets whose spans do not overlap. A push-base or fold net
# (av2, ad, fv2, fd) runs between two tracks of the net that its bypass capacitor ties it to, so
# most of its track capacitance lands across that capacitor. "v1@av2" is such a guard: v1 along
# the span of av2, with a via wherever a drop or riser of v1 crosses it. The push-base nets lie
# at the npn side and the folds at the PMOS side, next to the row that holds most of their pins.
# The gate lines pb, pk, nb and nk sit in the middle, behind vgnd, io and vcl, because a signal
# coupled onto a gate line reaches every copy of its mirror. With fh beside pk (11 fF) the Q
# error at Q = 4 was 2 % higher.
TRACKS = [
    "v1@av2/v1@ad", "av2/ad", "v1", "q0", "vgnd", "io", "pn/rdyb/q0b", "q1/nb", "nk", "pb", "pk2",
    "pk1", "pk", "vcl/q1b/en", "kn/enb", "fh", "ihp@fh/ihp", "ibp@fb/ibp", "fb",
    "v2/v1@fd", "fv2/fd", "v2@fv2/v1@fd",
]
TRACK_GAP = 1.0
GUARD_OVERHANG = 0.5

bottom_pins, bottom_spans, _ = build_row(BOTTOM_ROW, 0.0, True)
pins_by_net = {}
for x, net in bottom_pins:
    pins_by_net.setdefault(net, []).append(x)
top_edge = TRACK_Y0 + len(TRACKS) * TRACK_PITCH + 0.3
top_pins, top_spans, _ = build_row(TOP_ROW, top_edge, False)
for x, net in top_pins:
    pins_by_net.setdefault(net, []).append(x)
wells_and_rails(bottom_spans, 0.0, True, "n")
wells_and_rails(top_spans, top_edge, False, "p")

# nets without a pin get a stub for their port label at the left edge; every span is long
# enough for the label and the Metal3 minimum area
span = {}
for net in PORTS + list(pins_by_net):
    xs = pins_by_net.get(net)
    span[net] = (min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 1.0)) if xs else (-3.0, -1.0)

# one Metal3 segment for each net on a track, its own span joined with those it guards
track_y, segments = {}, []
for i, track in enumerate(TRACKS):
    y = TRACK_Y0 + i * TRACK_PITCH
    pieces = {}
    for token in track.split("/"):
        net, _, along = token.partition("@")
        x1, x2 = span[along or net]
        if along:
            x1, x2 = x1 - GUARD_OVERHANG, x2 + GUARD_OVERHANG
        else:
            track_y[net] = y
        old = pieces.get(net, (x1, x2))
        pieces[net] = (min(old[0], x1), max(old[1], x2))
    ordered = sorted(pieces.items(), key=lambda item: item[1][0])
    for (left, (_, end)), (right, (start, _)) in zip(ordered, ordered[1:]):
        assert end + TRACK_GAP <= start, "%s overlaps %s" % (left, right)
    segments += [(net, x1, x2, y) for net, (x1, x2) in ordered]
missing = set(span) - set(track_y) - {"vdd", "vss"}
assert not missing, "no track for %s" % sorted(missing)

# bottom row rises on Metal4 through a stack at its edge, the top row comes down on Metal2
chip = Frame(0, 0, False)
for x, net in bottom_pins:
    y = track_y[net]
    chip.square("via2", x, -0.45)
    chip.box("m3", x - 0.1, -0.81, x + 0.1, -0.09)
    chip.square("via3", x, -0.45)
    chip.box("m4", x - 0.1, -0.6, x + 0.1, y + 0.15)
    chip.square("via3", x, y)
for x, net in top_pins:
    y = track_y[net]
    chip.box("m2", x - 0.1, y - 0.15, x + 0.1, top_edge)
    chip.square("via2", x, y)

# a guard takes a via from every drop or riser of its net that crosses it
for net, x1, x2, y in segments:
    chip.box("m3", x1, y - 0.1, x2, y + 0.1)
    if y == track_y[net]:
        continue
    taps = 0
    for x, pin_net in top_pins + bottom_pins:
        if pin_net != net or not x1 <= x <= x2:
            continue
        if (x, pin_net) in top_pins and track_y[net] < y:
            chip.square("via2", x, y)
            taps += 1
        elif (x, pin_net) in bottom_pins and y < track_y[net]:
            chip.square("via3", x, y)
            taps += 1
    assert taps, "guard of %s at y = %g has no via" % (net, y)

# Long crossings of the push-base and fold nets run between two lines of their bypass partner,
# on the same metal, from the partner's nearest track to the row edge. Without them each
# crossing puts about 1 fF on a node whose every femtofarad adds lag to the integrator.
FLANKED = {"av2": "v1", "ad": "v1", "fv2": "v2", "fd": "v1"}
FLANK_OFFSET = 0.45
FLANK_MIN = 6.0
verticals = [("m2", x, track_y[net] - 0.15, top_edge) for x, net in top_pins]
verticals += [("m4", x, -0.6, track_y[net] + 0.15) for x, net in bottom_pins]
flanks = []
for x, net in top_pins + bottom_pins:
    partner = FLANKED.get(net)
    from_top = (x, net) in top_pins
    if partner is None or (top_edge - track_y[net] if from_top else track_y[net]) < FLANK_MIN:
        continue
    ys = [y for other, x1, x2, y in segments if other == partner and x1 <= x - FLANK_OFFSET
          and x + FLANK_OFFSET <= x2 and (track_y[net] < y if from_top else y < track_y[net])]
    assert ys, "no track of %s beside the crossing of %s at x = %g" % (partner, net, x)
    if from_top:
        y = min(ys)
        flanks += [("m2", x + sign * FLANK_OFFSET, y - 0.15, top_edge, y) for sign in (-1, 1)]
    else:
        y = max(ys)
        flanks += [("m4", x + sign * FLANK_OFFSET, 0.0, y + 0.15, y) for sign in (-1, 1)]
for layer, x, y1, y2, y_via in flanks:
    for other_layer, other_x, z1, z2 in verticals + [flank[:4] for flank in flanks]:
        if other_layer == layer and (other_x, z1) != (x, y1) and z1 < y2 and y1 < z2:
            assert abs(other_x - x) >= 0.41, "%s flank at x = %g meets x = %g" % (layer, x, other_x)
    chip.box(layer, x - 0.1, y1, x + 0.1, y2)
    chip.square("via2" if layer == "m2" else "via3", x, y_via)

# every port is labelled at the left end of its own track
for net, x1, x2, y in segments:
    if net in PORTS and y == track_y[net]:
        chip.box("m3pin", x1, y - 0.1, x1 + 1.0, y + 0.1)
        label(chip, "m3pin", net, x1 + 0.5, y)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
