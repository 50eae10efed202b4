# tsuga op-amp core with its CMFB, drawn from the kit's PCells into build/layout/opamp.gds
import os
import klayout.db as db

OUT = "build/layout/opamp.gds"
NETLISTS = {"": "spice/opamp.sp", "cmfb.": "spice/cmfb.sp"}


# Device table, read from the schematic so that a resize there is all a new layout needs
def read_devices():
    devices = {}
    for prefix, path in NETLISTS.items():
        for line in open(path):
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            params = dict(f.split("=", 1) for f in fields if "=" in f)
            names = [f for f in fields[1:] if "=" not in f]
            devices[prefix + fields[0].lower()] = dict(
                model=names[-1], nets=names[:-1], ng=int(params.get("ng", 1)),
                **{k: float(v.rstrip("u")) for k, v in params.items() if k in ("w", "l")})
    return devices


DEV = read_devices()

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
              m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0),
              m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0))
PIN = {"m1": (8, 2), "m3": (30, 2), "m4": (50, 2)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("opamp")
L = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


# Drawing helpers, in um on the kit's 5 nm grid
def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(layer, xc, yc, size):
    # The centre is put on the grid first, so every via and contact keeps its exact size.
    x, y, half = nm(xc), nm(yc), nm(size / 2)
    top.shapes(L[layer]).insert(db.Box(x - half, y - half, x + half, y + half))


def label(metal, text, x, y):
    layer = layout.layer(*PIN[metal])
    top.shapes(layer).insert(db.Box(nm(x) - 100, nm(y) - 100, nm(x) + 100, nm(y) + 100))
    top.shapes(layer).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def via_array(via, x1, y1, x2, y2, size=0.19, pitch=0.45):
    nx = max(1, int((x2 - x1 - size) / pitch) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (nx - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            square(via, x0 + i * pitch, y0 + j * pitch, size)


STACK = ["m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5"]


def stack(xc, yc, lower, upper, pad=(0.4, 0.4)):
    i, j = STACK.index(lower), STACK.index(upper)
    for k in range(i, j + 1):
        if STACK[k].startswith("v"):
            square(STACK[k], xc, yc, 0.19)
        elif k not in (i, j):
            rect(STACK[k], xc - pad[0] / 2, yc - pad[1] / 2, xc + pad[0] / 2, yc + pad[1] / 2)


def place(cell, x, y, rotation=0):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))


PCELLS = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(kind, "SG13_dev", params)
    return PCELLS[key]


# Horizontal M3 by net, for the M4 trunks to pick up
TRACKS = {}


def track(net, x1, y1, x2, y2):
    rect("m3", x1, y1, x2, y2)
    TRACKS.setdefault(net, []).append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


TRUNKS = []


def trunk(net, x, width=0.6, y_from=None, y_to=None, extra=()):
    # vertical M4 with Via3 on every track of its own net that it crosses
    x1, x2 = x - width / 2, x + width / 2
    hits = [t for t in TRACKS.get(net, []) if t[0] <= x1 and t[2] >= x2]
    ys = [t[1] for t in hits] + [t[3] for t in hits] + list(extra)
    lo = min(ys) if y_from is None else y_from
    hi = max(ys) if y_to is None else y_to
    rect("m4", x1, lo, x2, hi)
    for t in hits:
        if t[3] >= lo and t[1] <= hi:
            via_array("v3", x1 + 0.05, max(t[1], lo) + 0.05, x2 - 0.05, min(t[3], hi) - 0.05)
    TRUNKS.append((net, x1, lo, x2, hi))


# MOS blocks
#
# A block is a row of PCell units. Every source and drain strip gets M1 and M2 joined by Via1
# over its whole length, and the M3 tracks of the block's source and drain nets run across
# the fingers with Via2 only where a strip belongs to the track's net. Gates are strapped in
# poly under the fingers (over them for the second gate net of a pair) and leave on an M1
# line and an M3 track in that band. A dummy is one M1 sheet from the tie stripe below to
# the one above, which ties its gate, source and drain to the rail.
GAP = 0.5
HALF = 0.145


class Unit:
    def __init__(self, name, nf, s, d, g):
        self.name, self.nf, self.s, self.d, self.g = name, nf, s, d, g


def units_of(name, pieces):
    # a device cut into pieces of as equal a finger count as the total allows
    dev = DEV[name]
    pieces = max(1, min(pieces, dev["ng"]))
    base, extra = divmod(dev["ng"], pieces)
    drain, gate, source = dev["nets"][:3]
    return [Unit(name, base + (1 if k < extra else 0), source, drain, gate) for k in range(pieces)]


def dummy(rail):
    return Unit(None, 1, rail, rail, rail)


def interleave(a, b, pattern="ABBA"):
    out, ia, ib = [], iter(a), iter(b)
    for k in range(len(a) + len(b)):
        out.append(next(ia) if pattern[k % len(pattern)] == "A" else next(ib))
    return out


def finger(name):
    return round(DEV[name]["w"] / DEV[name]["ng"], 3)


def block_width(units, name):
    return sum(u.nf * (DEV[name]["l"] + 0.38) + 0.3 for u in units) + GAP * (len(units) - 1)


class Block:
    def __init__(self, kind, names, units, x0, y0, nets, bottom, top=None, ties=(None, None),
                 extend=(0, 0), gate_extend=(0, 0)):
        self.length, self.wf = DEV[names[0]]["l"], finger(names[0])
        for name in names:
            assert finger(name) == self.wf and DEV[name]["l"] == self.length, name
        # IHP's PCells draw fingers without contacts off the 10 nm grid or under 0.3 um
        assert self.wf >= 0.3 and abs(self.wf * 100 - round(self.wf * 100)) < 1e-6, names
        self.x0, self.y0 = x0, y0
        self.x1 = x0 + block_width(units, names[0])
        self.y1 = y0 + self.wf
        pitch = self.length + 0.38

        # source and drain tracks
        count = len(nets)
        height = (self.wf - 0.2 - 0.3 * (count - 1)) / count
        assert height >= 0.3, (names, height)
        self.tracks = {}
        for k, net in enumerate(nets):
            ya = y0 + 0.1 + k * (height + 0.3)
            self.tracks[net] = (ya, ya + height)
            track(net, x0 - extend[0], ya, self.x1 + extend[1], ya + height)

        lines = {}
        x = x0
        for unit in units:
            place(pcell(kind, w=f"{round(unit.nf * self.wf, 3)}u", l=f"{self.length}u", ng=unit.nf), x, y0)
            unit_x1 = x + unit.nf * pitch + 0.3

            for i in range(unit.nf + 1):
                xc = x + i * pitch + 0.15
                net = unit.s if i % 2 == 0 else unit.d
                rect("m1", xc - HALF, y0, xc + HALF, self.y1)
                rect("m2", xc - HALF, y0, xc + HALF, self.y1)
                via_array("v1", xc - HALF, y0 + 0.05, xc + HALF, self.y1 - 0.05)
                if net in self.tracks:
                    ya, yb = self.tracks[net]
                    via_array("v2", xc - HALF, ya + 0.05, xc + HALF, yb - 0.05)

            # gate strap with a contact on every finger
            side = "top" if unit.name and unit.g == top and unit.g != bottom else "bottom"
            edge, sign = (y0, -1) if side == "bottom" else (self.y1, 1)
            rect("poly", x + 0.34, edge + sign * 0.18, x + 0.34 + (unit.nf - 1) * pitch + self.length, edge + sign * 0.53)
            centres = [x + 0.34 + i * pitch + self.length / 2 for i in range(unit.nf)]
            for xc in centres:
                square("cont", xc, edge + sign * 0.38, 0.16)
            if unit.name:
                lines.setdefault(side, []).append((centres[0], centres[-1], centres[len(centres) // 2]))
            else:
                rect("m1", x + 0.005, ties[0], unit_x1 - 0.005, ties[1])
            x = unit_x1 + GAP

        # gate lines: M1 along the band, a via stack on each unit, and the band's M3 track
        for side, spans in lines.items():
            net = bottom if side == "bottom" else top
            yc = y0 - 0.38 if side == "bottom" else self.y1 + 0.38
            rect("m1", min(spans[0][0] - 0.13, spans[0][2] - 0.3), yc - 0.13,
                 max(spans[-1][1] + 0.13, spans[-1][2] + 0.3), yc + 0.13)
            for _, _, xc in spans:
                stack(xc, yc, "m1", "m3", pad=(0.6, 0.29))
            track(net, x0 - gate_extend[0], yc - 0.15, self.x1 + gate_extend[1], yc + 0.15)

        # one implant and well over the whole PMOS block, so the units' own do not leave slivers
        if kind == "pmos":
            rect("psd", x0 - 0.18, y0 - 0.3, self.x1 + 0.18, self.y1 + 0.3)
            rect("nwell", x0 - 0.31, y0 - 0.31, self.x1 + 0.31, self.y1 + 0.31)


# Tie stripes: diffusion, contacts and M1, p+ in the substrate or n+ in the well
STRIPE = 0.3
ROW = 1.6    # from an active edge to the centre of the stripe beside it


def tie_line(x1, y1, x2, y2, kind, margin=0.0):
    rect("activ", x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)
    if kind == "p":
        rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    along = (x2 - x1) > (y2 - y1)
    length = ((x2 - x1) if along else (y2 - y1)) - 2 * margin
    count = int((length - 0.3) / 0.4) + 1
    start = ((x1 + x2) if along else (y1 + y2)) / 2 - (count - 1) * 0.2
    for k in range(count):
        if along:
            square("cont", start + k * 0.4, (y1 + y2) / 2, 0.16)
        else:
            square("cont", (x1 + x2) / 2, start + k * 0.4, 0.16)


# Arrangements
#
# Input pair: cross-quad, ABBA in the lower row and BAAB in the upper one. The loads,
# cascodes, second stage, sinks and CMFB pair are interdigitated ABBA, with a dummy at each
# end of every row.
quarter = lambda name: units_of(name, 4)[:2]
pair_rows = [
    [dummy("vss")] + interleave(quarter("xm1"), quarter("xm2")) + [dummy("vss")],
    [dummy("vss")] + interleave(quarter("xm2"), quarter("xm1")) + [dummy("vss")],
]
tails = units_of("xm5", 2)
tail_row = [dummy("vss"), tails[0]] + units_of("cmfb.xm5", 1) + [tails[1], dummy("vss")]
cascodes = [dummy("vss")] + interleave(units_of("xm10", 6), units_of("xm11", 6)) + [dummy("vss")]
sinks = [dummy("vss")] + interleave(units_of("xm8", 6), units_of("xm9", 6)) + [dummy("vss")]
sense_pair = [dummy("vss")] + interleave(units_of("cmfb.xm1", 2), units_of("cmfb.xm2", 2)) + [dummy("vss")]
second = [dummy("vdd")] + interleave(units_of("xm6", 8), units_of("xm7", 8)) + [dummy("vdd")]
loads = [dummy("vdd")] + interleave(units_of("xm3", 4), units_of("xm4", 4)) + [dummy("vdd")]
diodes = [dummy("vdd")] + units_of("cmfb.xm3", 1) + units_of("cmfb.xm4", 1) + [dummy("vdd")]
bias_diode = units_of("xm12", 1)

# The CMFB pair and the cascode diode flank the upper pair row, 4 um off the pair.
pair_half = block_width(pair_rows[0], "xm1") / 2
sense_x0 = -pair_half - 4 - block_width(sense_pair, "cmfb.xm1")
diode_x0 = pair_half + 4
x_icas = diode_x0 + 0.6
x_tail_diode = diode_x0 + block_width(bias_diode, "xm12") + 2.5
casc_half = block_width(cascodes, "xm10") / 2
# The PMOS rows keep 2.4 um clear of the n-well's tie ring, whose diffusion would otherwise
# cross the end dummies' gates.
core_half = max(block_width(tail_row, "xm5"), block_width(sinks, "xm8"), 2 * casc_half,
                block_width(second, "xm6") + 6, block_width(loads, "xm3") + 6,
                2 * (x_tail_diode + 2), 2 * (-sense_x0 + 3)) / 2 + 1.5

# Floorplan
#
# NMOS rows from the bottom: tails, the two rows of the input pair, cascodes, output sinks.
# Then the n-well with the second stage and the first-stage loads beside the CMFB diodes,
# the nulling resistors, the Miller capacitors either side of the sense capacitors, and the
# sense resistors along the top. Both halves of the signal path are mirrored about x = 0.
y = 1.0
stripes_p = [y]

y0 = y + ROW
y = y0 + finger("xm5") + ROW
tail_block = Block("nmos", ["xm5", "cmfb.xm5"], tail_row, -block_width(tail_row, "xm5") / 2, y0,
                   ["tail", "ctail", "vss"], "ntail", ties=(stripes_p[-1], y))
stripes_p.append(y)

for k, units in enumerate(pair_rows):
    y0 = y + ROW
    y = y0 + finger("xm1") + ROW
    Block("nmos", ["xm1", "xm2"], units, -pair_half, y0, ["c1p", "tail", "c1n"], "inp", "inn",
          ties=(stripes_p[-1], y))
    stripes_p.append(y)
Block("nmos", ["cmfb.xm1", "cmfb.xm2"], sense_pair, sense_x0, y0, ["pgate", "ctail", "other"], "cms", "vcm",
      ties=(stripes_p[-2], y), gate_extend=(3, 0))
Block("nmos", ["xm12"], bias_diode, diode_x0, y0, ["tail", "icas"], "icas", extend=(0, 4))

y0 = y + ROW
y = y0 + finger("xm10") + ROW
Block("nmos", ["xm10", "xm11"], cascodes, -casc_half, y0, ["c1p", "x1p", "x1n", "c1n"], "icas",
      ties=(stripes_p[-1], y), gate_extend=(0, max(0, x_icas + 1 - casc_half)))
stripes_p.append(y)

y0 = y + ROW
y = y0 + finger("xm8") + ROW
Block("nmos", ["xm8", "xm9"], sinks, -block_width(sinks, "xm8") / 2, y0, ["outp", "vss", "outn"], "nbias",
      ties=(stripes_p[-1], y))
stripes_p.append(y)

# n-well, its tie ring and the PMOS rows
well_y0 = y + STRIPE + 1.4
y = well_y0 + 0.6 + STRIPE
stripes_n = [y]

y0 = y + ROW
y = y0 + finger("xm6") + ROW
second_block = Block("pmos", ["xm6", "xm7"], second, -block_width(second, "xm6") / 2, y0, ["outp", "vdd", "outn"],
                     "x1p", "x1n", ties=(stripes_n[-1], y))
stripes_n.append(y)

y0 = y + ROW
y = y0 + finger("xm3") + ROW
load_x0 = -block_width(loads, "xm3") / 2
Block("pmos", ["xm3", "xm4"], loads, load_x0, y0, ["x1p", "vdd", "x1n"], "pgate", ties=(stripes_n[-1], y))
cmfb_diodes = Block("pmos", ["cmfb.xm3", "cmfb.xm4"], diodes, load_x0 - 2 - block_width(diodes, "cmfb.xm3"), y0,
                    ["pgate", "vdd", "other"], "pgate", "other", ties=(stripes_n[-1], y), gate_extend=(0, 2))
stripes_n.append(y)

well_half = core_half - 1.5
for ys in stripes_n:
    tie_line(-well_half, ys - STRIPE, well_half, ys + STRIPE, "n", margin=0.8)
for xs in (-well_half, well_half - 2 * STRIPE):
    tie_line(xs, stripes_n[0] - STRIPE, xs + 2 * STRIPE, stripes_n[-1] + STRIPE, "n")
well_y1 = y + STRIPE + 0.6
rect("nwell", -well_half - 0.6, well_y0, well_half + 0.6, well_y1)

# Nulling resistors, mirrored, with the cms jog to the centre below them
X_NULL, X_FIRST, X_OUT, X_SENSE = 24.0, 10.0, 19.0, 2.22
x_cms = sense_x0 - 2
nulling = DEV["xr1"]
y_jog = well_y1 + 2.0
yr = y_jog + 1.2
for sign, first in ((-1, "x1p"), (1, "x1n")):
    xc = sign * X_NULL
    place(pcell("rppd", w=f"{nulling['w']}u", l=f"{nulling['l']}u", b=0), xc - nulling["w"] / 2, yr)
    stack(xc, yr - 0.28, "m1", "m3")
    track(first, min(xc, sign * X_FIRST) - 0.3, yr - 0.43, max(xc, sign * X_FIRST) + 0.3, yr - 0.13)
    stack(xc, yr + nulling["l"] + 0.28, "m1", "m4")
track("cms", x_cms - 0.3, y_jog - 0.2, 0.3, y_jog + 0.2)


def top_plate_exit(x, y_plate, down=True):
    # TopMetal1 strap off a MIM top plate to an M5 island with TopVia1 and Via4
    s = -1 if down else 1
    rect("tm1", x - 0.82, y_plate + s * 2.3, x + 0.82, y_plate - s * 2.5)
    rect("m5", x - 0.5, y_plate + s * 1.0, x + 0.5, y_plate + s * 3.2)
    square("tv1", x, y_plate + s * 1.6, 0.42)
    via_array("v4", x - 0.3, y_plate + s * 2.45, x + 0.3, y_plate + s * 3.15)
    return sorted((y_plate + s * 2.4, y_plate + s * 3.2))


# Miller capacitors either side of the sense capacitor column
miller, sense = DEV["xc1"], DEV["cmfb.xc1"]
column = sense["w"] / 2 + 0.6
y_caps = yr + nulling["l"] + 4.5
for sign, out, zero in ((-1, "outp", "zp"), (1, "outn", "zn")):
    x_mim = -column - 2.6 - miller["w"] if sign < 0 else column + 2.6
    place(pcell("cmim", w=f"{miller['w']}u", l=f"{miller['l']}u"), x_mim, y_caps + 0.6)
    xo = sign * X_OUT
    rect("m5", xo - 0.5, y_caps - 1.5, xo + 0.5, y_caps + 0.1)
    via_array("v4", xo - 0.3, y_caps - 1.45, xo + 0.3, y_caps - 0.25)
    island = top_plate_exit(sign * X_NULL, y_caps)
    trunk(zero, sign * X_NULL, y_from=yr + nulling["l"] + 0.1, y_to=island[1])

# Sense capacitors: sensep leaves the lower one downwards, sensen the upper one upwards, and
# their bottom plates (cms) are one piece of M5
y_sense = y_caps + (miller["l"] - 2 * sense["l"] - 3.2) / 2
for k in range(2):
    place(pcell("cmim", w=f"{sense['w']}u", l=f"{sense['l']}u"), -sense["w"] / 2, y_sense + 0.6 + k * (sense["l"] + 3.2))
rect("m5", -column, y_sense + sense["l"] + 1.2, column, y_sense + sense["l"] + 3.2)
via_array("v4", -0.3, y_sense + sense["l"] + 1.3, 0.3, y_sense + sense["l"] + 3.1)
sensep_island = top_plate_exit(-X_SENSE, y_sense)
y_sense_top = y_sense + 2 * sense["l"] + 4.4
sensen_island = top_plate_exit(X_SENSE, y_sense_top, down=False)

# Sense resistors: four series segments each, straight, in rows A B B A. Each resistor runs
# out along one row and back along the other, on both sides, so both of its ends are at the
# centre beside the capacitors.
resistor = DEV["cmfb.xr1"]
SEGMENTS, DELTA = 4, 2.5
seg_l = round(resistor["l"] / SEGMENTS, 3)
bar = pcell("rppd", w=f"{resistor['w']}u", l=f"{seg_l}u", b=0)
y_res = max(y_caps + miller["l"] + 1.2, y_sense_top + 3.2) + 2.0
heads = []
for row in range(4):
    yb = y_res + 1.5 * row
    place(bar, -DELTA, yb, 1)
    place(bar, DELTA + seg_l, yb, 1)
    heads.append(dict(left_out=-DELTA - seg_l - 0.28, left_in=-DELTA + 0.28,
                      right_in=DELTA - 0.28, right_out=DELTA + seg_l + 0.28, y=yb + resistor["w"] / 2))


def head_link(layer, a, b, key):
    x = heads[a][key]
    if layer == "m2":
        stack(x, heads[a]["y"], "m1", "m2")
        stack(x, heads[b]["y"], "m1", "m2")
    rect(layer, x - 0.15, heads[a]["y"] - 0.15, x + 0.15, heads[b]["y"] + 0.15)


for key in ("left_out", "right_out"):
    head_link("m2", 0, 3, key)
    head_link("m1", 1, 2, key)
for row in (2, 3):
    rect("m1", heads[row]["left_in"] - 0.15, heads[row]["y"] - 0.15, heads[row]["right_in"] + 0.15, heads[row]["y"] + 0.15)
y_a, y_b = heads[0]["y"], heads[1]["y"]
rect("m1", -0.15, y_a - 0.15, heads[0]["right_in"], y_a + 0.15)
rect("m1", -0.15, y_a - 0.15, 0.15, y_b + 0.15)
rect("m1", heads[1]["left_in"], y_b - 0.15, 0.15, y_b + 0.15)
stack(0, (y_a + y_b) / 2, "m1", "m4")
stack(-X_SENSE, y_a, "m1", "m4")
stack(X_SENSE, y_b, "m1", "m4")

# Trunks
trunk("cms", 0, y_from=y_jog - 0.2, y_to=(y_a + y_b) / 2 + 0.3)
trunk("cms", x_cms)
trunk("sensep", -X_SENSE, y_from=sensep_island[0], y_to=y_a + 0.3)
trunk("sensen", X_SENSE, y_from=sensen_island[0], y_to=y_b + 0.3)
trunk("tail", 0, width=1.0)
trunk("tail", x_tail_diode, width=1.0)
trunk("icas", x_icas, width=0.5)
trunk("c1p", -6, width=0.8)
trunk("c1n", 6, width=0.8)
trunk("inp", -12)
trunk("inn", 12)
trunk("x1p", -X_FIRST)
trunk("x1n", X_FIRST)
trunk("outp", -X_OUT, width=0.8, extra=(y_caps - 0.25,))
trunk("outn", X_OUT, width=0.8, extra=(y_caps - 0.25,))
trunk("ctail", sense_x0 + 4)
trunk("pgate", cmfb_diodes.x0 + 1.4)
trunk("other", cmfb_diodes.x0 + 3.9)

# Substrate ring, joined by the stripes between the NMOS rows
ring = max(core_half, column + 2.6 + miller["w"], DELTA + seg_l + 1.5) + 1.0
ring_top = y_res + 4.5 + resistor["w"] + 2.0
for ys in stripes_p + [ring_top]:
    tie_line(-ring, ys - STRIPE, ring, ys + STRIPE, "p", margin=0.8)
for xs in (-ring, ring - 2 * STRIPE):
    tie_line(xs, stripes_p[0] - STRIPE, xs + 2 * STRIPE, ring_top + STRIPE, "p")

# Ports
label("m1", "vss", -ring + STRIPE, stripes_p[0])
label("m1", "vdd", -well_half + STRIPE, stripes_n[0])
for net in ("nbias", "ntail", "vcm", "icas"):
    x1, y1, x2, y2 = TRACKS[net][0]
    label("m3", net, x1 + 0.3, (y1 + y2) / 2)
for net in ("inp", "inn", "outp", "outn", "x1p", "x1n", "sensep", "sensen"):
    _, x1, y1, x2, y2 = next(t for t in TRUNKS if t[0] == net)
    label("m4", net, (x1 + x2) / 2, (y1 + y2) / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
