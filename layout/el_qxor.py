# ---------------------------------------------------------------------------
# el_qxor.py   layout of the dual-path quadrature XOR detector
# ---------------------------------------------------------------------------

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL1 = (126, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
VIA3      = (49, 0)
NWELL     = (31, 0)
M3_PIN    = (30, 2)
M3_TEXT   = (30, 25)

# Pads are the via plus 0.05 um on every side. Tracks are as wide as a pad,
# so a spine's via never leaves a notch beside a stub's via.
VIA       = 0.19
PAD       = 0.29
STUB      = 0.20
TRACK     = 0.29
PITCH     = 0.60
SPINE_GAP = 0.80
GAP       = 0.70
CAP_GAP   = 0.90
MARGIN    = 0.70
SHIELD    = "vss_shield"
SHIELDED  = [("pd_p", "pd_n"), ("avg_f", "avg_fx"), ("avg_q", "avg_qx")]
JOIN      = "mid_"

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("el_qxor")


def layer(spec):
    return layout.layer(*spec)


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(spec, x, y, size):
    box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cut, lower, upper, x, y):
    square(cut, x, y, VIA)
    square(lower, x, y, PAD)
    square(upper, x, y, PAD)


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def merged_boxes(cell, spec):
    region = db.Region(cell.begin_shapes_rec(layer(spec))).merged()
    return sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each()),
                  key=lambda b: (b.left, b.bottom))


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

class Device:
    """One PCell with its terminals in local um: (x, y, net, 'up' or 'down')."""

    def __init__(self, cell, terminals, extras=None):
        self.cell = cell
        self.terminals = terminals
        self.extras = extras or (lambda x, y: None)
        bbox = cell.dbbox()
        self.left, self.right = bbox.left, bbox.right
        ys = [t[1] for t in terminals]
        self.bottom = min([bbox.bottom] + [y - 0.5 for y in ys])
        self.top = max([bbox.top] + [y + 0.5 for y in ys])


def mos(kind, nets, w, l, ng=1):
    """nets: (drain, gate, source); strips alternate source, drain, source."""
    cell = pcell(kind, w=w, l=l, ng=ng)
    drain, gate, source = nets
    terminals = []
    for index, strip in enumerate(merged_boxes(cell, METAL1)):
        y = max(strip.bottom + PAD / 2, strip.top - PAD / 2)
        terminals.append((strip.center().x, y, source if index % 2 == 0 else drain, "up"))
    fingers = merged_boxes(cell, GATPOLY)
    contact_y = fingers[0].bottom - 0.25
    for finger in fingers:
        terminals.append((finger.center().x, contact_y, gate, "down"))

    def extras(x, y):
        # poly contact under each finger, Via1 stacked on it
        for finger in fingers:
            cx = x + finger.center().x
            yb = y + finger.bottom
            cy = y + contact_y
            box(GATPOLY, x + finger.left, yb - 0.10, x + finger.right, yb)
            square(GATPOLY, cx, cy, 0.30)
            square(CONT, cx, cy, 0.16)
            box(METAL1, cx - PAD / 2, cy - 0.215, cx + PAD / 2, cy + PAD / 2)
            square(VIA1, cx, cy, VIA)
            square(METAL2, cx, cy, PAD)
        # M1.d: a tall pad keeps the 0.3 um strips above the Metal1 minimum area
        for tx, ty, _, direction in terminals:
            if direction == "up":
                via(VIA1, METAL1, METAL2, x + tx, y + ty)
                box(METAL1, x + tx - PAD / 2, y + ty - 0.18, x + tx + PAD / 2, y + ty + 0.18)

    return Device(cell, terminals, extras)


def rppd(upper, lower, w, l):
    cell = pcell("rppd", w=w, l=l)
    pads = merged_boxes(cell, METAL1)
    pads.sort(key=lambda b: b.bottom)
    terminals = [(pads[0].center().x, pads[0].center().y, lower, "down"),
                 (pads[1].center().x, pads[1].center().y, upper, "up")]

    def extras(x, y):
        for tx, ty, net, _ in terminals:
            if not net.startswith(JOIN):
                via(VIA1, METAL1, METAL2, x + tx, y + ty)

    return Device(cell, terminals, extras)


def tap(kind, net, size):
    cell = pcell(kind, w=size, l=size)
    pad = merged_boxes(cell, METAL1)[0]
    terminals = [(pad.center().x, pad.center().y, net, "up")]

    def extras(x, y):
        via(VIA1, METAL1, METAL2, x + terminals[0][0], y + terminals[0][1])

    return Device(cell, terminals, extras)


def cmim(upper, lower, size, both_down=False):
    """Top plate up and bottom plate down; both_down brings a pair to one channel."""
    cell = pcell("cmim", w=f"{size}u", l=f"{size}u")
    centre = size / 2
    top_y = size + 0.6 + 1.5
    bottom_y = -0.6 - 1.2
    top_x = bottom_x = centre
    if both_down:
        top_x, bottom_x = centre - 2.5, centre + 2.5
        top_y = bottom_y - 0.5
    terminals = [(top_x, top_y, upper, "down" if both_down else "up"),
                 (bottom_x, bottom_y, lower, "down")]
    to_top = pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=1, vn_rows=1)
    to_bottom = pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=1, vn_rows=1)

    def extras(x, y):
        # top plate out on a TopMetal1 tab to a via stack clear of the bottom plate
        if both_down:
            box(TOPMETAL1, x + top_x - 0.9, y + top_y - 0.82, x + top_x + 0.9, y + 1.0)
        else:
            box(TOPMETAL1, x + top_x - 0.9, y + size - 1.0, x + top_x + 0.9, y + top_y + 0.82)
        top.insert(db.DCellInstArray(to_top.cell_index(), db.DTrans(x + top_x, y + top_y)))
        box(METAL5, x + bottom_x - 0.5, y + bottom_y - 0.4, x + bottom_x + 0.5, y)
        top.insert(db.DCellInstArray(to_bottom.cell_index(), db.DTrans(x + bottom_x, y + bottom_y)))
        # M3.d, M4.d: the stacks' own landing pads are below the minimum area
        for stack_x, stack_y in ((top_x, top_y), (bottom_x, bottom_y)):
            square(METAL3, x + stack_x, y + stack_y, 0.4)
            square(METAL4, x + stack_x, y + stack_y, 0.4)

    return Device(cell, terminals, extras)


# ---------------------------------------------------------------------------
# Device rows
# ---------------------------------------------------------------------------

def nmos(nets, w, l="0.13u", ng=1):
    return mos("nmos", nets, w, l, ng)


def pmos(nets, w, l="0.13u", ng=1):
    return mos("pmos", nets, w, l, ng)


def ptap():
    return tap("ptap1", "vss", "0.78u")


def ntap():
    # NBL.a: a 1 um ntap1, because the default 0.78 um one draws a short buried layer
    return tap("ntap1", "vdd", "1u")


NDUMMY = ("vss", "vss", "vss")
PDUMMY = ("vdd", "vdd", "vdd")

# Detector switches. Bottom switches m a a m and top quads m m a a a a m m,
# so both paths share one centroid, with shorted dummies at the row ends.
switch = dict(w="8u", ng=2)
quad = dict(w="6u", ng=2)
detector_row = [
    ptap(),
    nmos(NDUMMY, **switch),
    nmos(("main_a", "ref_i", "tail_m"), **switch),
    nmos(("aux_a", "ref_q", "tail_a"), **switch),
    nmos(("aux_b", "ref_qb", "tail_a"), **switch),
    nmos(("main_b", "ref_ib", "tail_m"), **switch),
    nmos(NDUMMY, **switch),
    ptap(),
    nmos(NDUMMY, **quad),
    nmos(("pd_p", "div_i", "main_a"), **quad),
    nmos(("pd_n", "div_ib", "main_a"), **quad),
    nmos(("pd_n", "div_qb", "aux_a"), **quad),
    nmos(("pd_p", "div_q", "aux_a"), **quad),
    nmos(("pd_p", "div_qb", "aux_b"), **quad),
    nmos(("pd_n", "div_q", "aux_b"), **quad),
    nmos(("pd_n", "div_i", "main_b"), **quad),
    nmos(("pd_p", "div_ib", "main_b"), **quad),
    nmos(NDUMMY, **quad),
    ptap(),
]

# Tails m a a m and loads p n n p, each between grounded dummies
tail = dict(w="1u", l="2.5u")
load = dict(w="1u", l="3.75u")
resistor_row = [
    ptap(),
    rppd("vss", "vss", **tail),
    rppd("vss", "tail_m", **tail),
    rppd("vss", "tail_a", **tail),
    rppd("vss", "tail_a", **tail),
    rppd("vss", "tail_m", **tail),
    rppd("vss", "vss", **tail),
    ptap(),
    rppd("vss", "vss", **load),
    rppd("vdd", "pd_p", **load),
    rppd("vdd", "pd_n", **load),
    rppd("vdd", "pd_n", **load),
    rppd("vdd", "pd_p", **load),
    rppd("vss", "vss", **load),
    ptap(),
    cmim("pd_p", "pd_n", 12.0, both_down=True),
]

# F and Q averages f x x f between grounded dummies
unit = 7.07
f_cap_row = [
    cmim("vss", "vss", unit),
    cmim("avg_f", "vss", unit),
    cmim("avg_fx", "vss", unit),
    cmim("avg_fx", "vss", unit),
    cmim("avg_f", "vss", unit),
    cmim("vss", "vss", unit),
]
q_cap_row = [
    cmim("vss", "vss", unit),
    cmim("avg_q", "vss", unit),
    cmim("avg_qx", "vss", unit),
    cmim("avg_qx", "vss", unit),
    cmim("avg_q", "vss", unit),
    cmim("vss", "vss", unit),
]

# Average resistors, two series halves joined at the bottom by Metal1, XOR
# and XNOR in a b b a order between grounded dummies
half = dict(w="0.5u", l="38.5u")
average_pairs = [
    ("xor_f1", "avg_f"), ("xnor_f1", "avg_fx"), ("xnor_f2", "avg_fx"), ("xor_f2", "avg_f"),
    ("xor_q1", "avg_q"), ("xnor_q1", "avg_qx"), ("xnor_q2", "avg_qx"), ("xor_q2", "avg_q"),
]
average_row = [ptap(), rppd("vss", "vss", **half)]
joins = []
for gate_net, average in average_pairs:
    middle = f"{JOIN}{len(joins)}"
    average_row.append(rppd(gate_net, middle, **half))
    average_row.append(rppd(average, middle, **half))
    joins.append(middle)
average_row += [rppd("vss", "vss", **half), ptap()]

# Pass gates: every XOR device sits beside its XNOR copy, a b b a per pair
pass_n = dict(w="0.3u")
pass_p = dict(w="0.6u")
gates = [
    ("xor_f1", "ref_ib", "ref_i", "div_i"), ("xnor_f1", "ref_ib", "ref_i", "div_ib"),
    ("xnor_f1", "ref_i", "ref_ib", "div_i"), ("xor_f1", "ref_i", "ref_ib", "div_ib"),
    ("xor_f2", "ref_qb", "ref_q", "div_q"), ("xnor_f2", "ref_qb", "ref_q", "div_qb"),
    ("xnor_f2", "ref_q", "ref_qb", "div_q"), ("xor_f2", "ref_q", "ref_qb", "div_qb"),
    ("xor_q1", "ref_ib", "ref_i", "div_q"), ("xnor_q1", "ref_ib", "ref_i", "div_qb"),
    ("xnor_q1", "ref_i", "ref_ib", "div_q"), ("xor_q1", "ref_i", "ref_ib", "div_qb"),
    ("xor_q2", "ref_qb", "ref_q", "div_ib"), ("xnor_q2", "ref_qb", "ref_q", "div_i"),
    ("xnor_q2", "ref_q", "ref_qb", "div_ib"), ("xor_q2", "ref_q", "ref_qb", "div_i"),
]

# Comparators and latches, F then Q
latch_n = []
latch_p = []
for beat in ("f", "q"):
    latch_n += [
        nmos((f"reset_{beat}", f"avg_{beat}", "vss"), w="1u", l="0.5u"),
        nmos((f"set_{beat}", f"avg_{beat}x", "vss"), w="1u", l="0.5u"),
        nmos((f"beat{beat}", f"reset_{beat}", "vss"), w="0.5u"),
        nmos((f"beat{beat}", f"beat{beat}_b", "vss"), w="0.5u"),
        nmos((f"beat{beat}_b", f"set_{beat}", "vss"), w="0.5u"),
        nmos((f"beat{beat}_b", f"beat{beat}", "vss"), w="0.5u"),
    ]
    latch_p += [
        pmos((f"reset_{beat}", f"avg_{beat}", "vdd"), w="0.3u", l="1u"),
        pmos((f"set_{beat}", f"avg_{beat}x", "vdd"), w="0.3u", l="1u"),
        pmos((f"stack_{beat}", f"reset_{beat}", "vdd"), w="1u"),
        pmos((f"beat{beat}", f"beat{beat}_b", f"stack_{beat}"), w="1u"),
        pmos((f"stbk_{beat}", f"set_{beat}", "vdd"), w="1u"),
        pmos((f"beat{beat}_b", f"beat{beat}", f"stbk_{beat}"), w="1u"),
    ]

beat_n_row = [ptap(), nmos(NDUMMY, **pass_n)]
beat_n_row += [nmos((out, on, source), **pass_n) for out, on, _, source in gates]
beat_n_row += [nmos(NDUMMY, **pass_n), ptap()] + latch_n + [ptap()]
beat_p_row = [ntap(), pmos(PDUMMY, **pass_p)]
beat_p_row += [pmos((out, on, source), **pass_p) for out, _, on, source in gates]
beat_p_row += [pmos(PDUMMY, **pass_p), ntap()] + latch_p + [ntap()]

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
#
# Rows run bottom to top. Every terminal drops a Metal2 stub, up from a drain,
# source or upper resistor end and down from a gate or lower end, to a Metal3
# track of its net in the channel beside the row. Nets on more than one
# channel join on a Metal4 spine.

# the three rows that take ref and div sit together
rows = [q_cap_row, f_cap_row, average_row, beat_p_row, beat_n_row, detector_row, resistor_row]
well_rows = {3}
cap_rows = {0, 1}

placed = []    # (row, device, x, y)
channels = {}  # (row, direction) -> {net: track y}
y_cursor = 0.0
row_spans = []
for index, row in enumerate(rows):
    down_nets = []
    for device in row:
        for _, _, net, direction in device.terminals:
            if direction == "down" and net not in down_nets and net not in joins:
                down_nets.append(net)
    up_nets = []
    for device in row:
        for _, _, net, direction in device.terminals:
            if direction == "up" and net not in up_nets and net not in joins:
                up_nets.append(net)

    # Each group takes neighbouring tracks between two vss tracks, so a pair
    # sees the same neighbours and no latch edge couples into an average.
    for nets in (down_nets, up_nets):
        for number, group in enumerate(SHIELDED):
            members = [net for net in group if net in nets]
            if members:
                for net in members:
                    nets.remove(net)
                nets += [f"{SHIELD}{number}a"] + members + [f"{SHIELD}{number}b"]

    channel_bottom = y_cursor
    down_tracks = {net: channel_bottom + MARGIN + k * PITCH for k, net in enumerate(down_nets)}
    row_low = min(d.bottom for d in row)
    row_high = max(d.top for d in row)
    origin_y = channel_bottom + 2 * MARGIN + len(down_nets) * PITCH - row_low
    up_base = origin_y + row_high + MARGIN
    up_tracks = {net: up_base + k * PITCH for k, net in enumerate(up_nets)}
    y_cursor = up_base + len(up_nets) * PITCH + MARGIN
    row_spans.append((origin_y + row_low, origin_y + row_high))

    gap = CAP_GAP if index in cap_rows else GAP
    x = 0.0
    for device in row:
        dx = x - device.left
        placed.append((index, device, dx, origin_y))
        x = dx + device.right + gap
    channels[(index, "down")] = down_tracks
    channels[(index, "up")] = up_tracks

# ---------------------------------------------------------------------------
# Devices and stubs
# ---------------------------------------------------------------------------

track_x = {}  # (row, direction, net) -> [x, ...]
for index, device, x, y in placed:
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, y)))
    device.extras(x, y)
    for tx, ty, net, direction in device.terminals:
        if net in joins:
            continue
        ax, ay = x + tx, y + ty
        track_y = channels[(index, direction)][net]
        box(METAL2, ax - STUB / 2, ay, ax + STUB / 2, track_y)
        via(VIA2, METAL2, METAL3, ax, track_y)
        track_x.setdefault((index, direction, net), []).append(ax)

# Metal1 joins of the series halves at the foot of the bank
join_points = {}
for index, device, x, y in placed:
    for tx, ty, net, _ in device.terminals:
        if net in joins:
            join_points.setdefault(net, []).append((x + tx, y + ty))
for net, points in join_points.items():
    (x1, y1), (x2, y2) = sorted(points)
    box(METAL1, x1 - 0.25, y1 - 0.15, x2 + 0.25, y1 + 0.15)

# one well for each PMOS row
for index in well_rows:
    xs = [x + d.left for i, d, x, _ in placed if i == index]
    xe = [x + d.right for i, d, x, _ in placed if i == index]
    low, high = row_spans[index]
    box(NWELL, min(xs) - 0.6, low - 0.2, max(xe) + 0.6, high + 0.2)

# ---------------------------------------------------------------------------
# Tracks and spines
# ---------------------------------------------------------------------------

rows_left = min(x + d.left for _, d, x, _ in placed)
tracks_of = {}
for (index, direction, net), xs in track_x.items():
    y = channels[(index, direction)][net]
    tracks_of.setdefault(net, []).append((y, min(xs), max(xs)))

# Supplies and the beat averages take spines left of the rows, each average
# pair behind an empty column, so no signal spine runs beside an average.
# Every other net gets its own spine near its devices, which keeps the wire
# load on the converter outputs and on the XOR nodes short.
averages = [net for group in SHIELDED[1:] for net in group]
spine_x = {}
spine_next = rows_left - 2.0
for net in ["vss", "vdd"] + averages:
    if len(tracks_of.get(net, [])) > 1:
        if any(net == group[0] for group in SHIELDED[1:]):
            spine_next -= SPINE_GAP
        spine_x[net] = spine_next
        spine_next -= SPINE_GAP

columns = []  # (x, low, high) of the local spines


def column_free(x, low, high):
    return all(abs(x - cx) >= SPINE_GAP or high < cl - PAD or low > ch + PAD
               for cx, cl, ch in columns)


def local_spine(net, want):
    ys = [t[0] for t in tracks_of[net]]
    low, high = min(ys), max(ys)
    for step in range(2000):
        x = want + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
        if x > 0 and column_free(x, low, high):
            columns.append((x, low, high))
            spine_x[net] = x
            return
    raise RuntimeError(f"no spine column for {net}")


stub_x = {}
for (_, _, net), xs in track_x.items():
    stub_x.setdefault(net, []).extend(xs)

# the pd pair first, on neighbouring columns at the centre of the quads
pair_x = sorted(stub_x["pd_p"] + stub_x["pd_n"])
for net in ("pd_p", "pd_n"):
    local_spine(net, pair_x[len(pair_x) // 2])
for net in sorted(tracks_of, key=lambda n: -len(stub_x.get(n, []))):
    if net not in spine_x and len(tracks_of[net]) > 1:
        xs = sorted(stub_x[net])
        local_spine(net, xs[len(xs) // 2])

for (index, direction), tracks in channels.items():
    for number, group in enumerate(SHIELDED):
        keys = [(index, direction, net) for net in group if (index, direction, net) in track_x]
        if not keys:
            continue
        span = sum((track_x[key] for key in keys), [])
        if group == SHIELDED[0]:
            for net in ("pd_p", "pd_n"):
                y = tracks[net]
                tracks_of[net] = [(ty, min(span), max(span)) if ty == y else (ty, lo, hi)
                                  for ty, lo, hi in tracks_of[net]]
        # both shields span the group and join the vss spine
        spines = [spine_x[net] for net in group if net in spine_x and net in tracks]
        for side in "ab":
            tracks_of["vss"].append((tracks[f"{SHIELD}{number}{side}"],
                                     min(span + spines), max(span + spines)))

for net, tracks in tracks_of.items():
    for y, lo, hi in tracks:
        spine = spine_x.get(net, lo)
        left, right = min(lo, spine), max(hi, spine)
        # M3.d: a short track is stretched to the Metal3 minimum area
        right = max(right, left + 0.5)
        box(METAL3, left - PAD / 2, y - TRACK / 2, right + PAD / 2, y + TRACK / 2)
        if net in spine_x:
            via(VIA3, METAL3, METAL4, spine, y)
    if net in spine_x:
        ys = [t[0] for t in tracks]
        x = spine_x[net]
        width = 0.3 if net in ("pd_p", "pd_n") else 0.2
        box(METAL4, x - width / 2, min(ys) - PAD / 2, x + width / 2, max(ys) + PAD / 2)

# ---------------------------------------------------------------------------
# Port labels on Metal3
# ---------------------------------------------------------------------------

ports = ["ref_i", "ref_ib", "ref_q", "ref_qb", "div_i", "div_ib", "div_q", "div_qb",
         "pd_p", "pd_n", "beatf", "beatq", "vdd", "vss"]
for net in ports:
    y, lo, _ = tracks_of[net][0]
    box(M3_PIN, lo - PAD / 2, y - TRACK / 2, lo + PAD / 2, y + TRACK / 2)
    top.shapes(layer(M3_TEXT)).insert(db.DText(net, db.DTrans(lo, y)))

layout.write(output)
