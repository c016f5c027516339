# ---------------------------------------------------------------------------
# el_ota.py   layout of the 3.3 V PMOS-input OTA
# ---------------------------------------------------------------------------

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and rules
# ---------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
VIA3      = (49, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
THICK_OX  = (44, 0)
M3_PIN    = (30, 2)
M3_TEXT   = (30, 25)

VIA       = 0.19
PAD       = 0.29
STUB      = 0.20
TRACK     = 0.29
PITCH     = 0.60
SPINE_GAP = 0.80
GAP       = 0.70
MARGIN    = 0.70
RING      = 0.50    # guard ring Activ and Metal1 width
RING_GAP  = 0.80    # device extent to the ring's inner edge
CONT_STEP = 0.40
INPUTS    = ["pd_p", "pd_n"]
SHIELDS   = ["vss_shield_a", "vss_shield_b"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("el_ota")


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

    def __init__(self, cell, terminals, extras):
        self.cell = cell
        self.terminals = terminals
        self.extras = extras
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
        for tx, ty, _, _ in terminals:
            via(VIA1, METAL1, METAL2, x + tx, y + ty)

    return Device(cell, terminals, extras)


def nmos(nets, w, l, ng=1):
    return mos("nmosHV", nets, w, l, ng)


def pmos(nets, w, l, ng=1):
    return mos("pmosHV", nets, w, l, ng)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
#
# Each row sits in a guard ring of its own: a ptap ring to vss round NMOS and
# resistor rows, an ntap ring in the row's well round PMOS rows. The well
# ring is the only bulk contact of its well.

ROWS = []


def row(name, devices, ring, well=None, thick=True):
    ROWS.append(dict(name=name, devices=devices, ring=ring, well=well, thick=thick))


# Divider units 3 over 2 between grounded dummies, then the bias resistor
divider = dict(w="0.5u", l="15.2u")
row("resistors", [
    rppd("vss", "vss", **divider),
    rppd("vdd", "hold_b", **divider),
    rppd("hold_b", "hold_a", **divider),
    rppd("hold_a", "hold", **divider),
    rppd("hold", "hold_c", **divider),
    rppd("hold_c", "vss", **divider),
    rppd("vss", "vss", **divider),
    rppd("vdd_hv", "src_b", w="1u", l="22u"),
], ring="vss", thick=False)

# NMOS bias mirror t b1 b2 t, the tail device split in halves round the core
# mirror, then start-up and level shifter pull-downs
NDUMMY = ("vss", "vss", "vss")
bias = dict(l="2u")
row("bias_n", [
    nmos(NDUMMY, w="2u", **bias),
    nmos(("tail_ref", "nbias", "vss"), w="2.5u", **bias),
    nmos(("pbias", "nbias", "vss"), w="2u", **bias),
    nmos(("nbias", "nbias", "vss"), w="2u", **bias),
    nmos(("tail_ref", "nbias", "vss"), w="2.5u", **bias),
    nmos(NDUMMY, w="2u", **bias),
    nmos(("start", "nbias", "vss"), w="2u", **bias),
    nmos(("pbias", "start", "vss"), w="1u", l="1u"),
    nmos(("en_hv_b", "ota_en", "vss"), w="4u", l="0.45u"),
    nmos(("en_hv", "en_lv_b", "vss"), w="4u", l="0.45u"),
], ring="vss")

# Load mirrors in halves, ld ls rd rs rs rd ls ld, so each mirror and each
# side share one centroid, with dummies at the ends
load = dict(w="14u", l="1u")
left_diode = ("left", "left", "vss")
left_sink = ("vf", "left", "vss")
right_diode = ("right", "right", "vss")
right_sink = ("mirror", "right", "vss")
row("mirror_n", [
    nmos(NDUMMY, **load),
    nmos(left_diode, **load),
    nmos(left_sink, **load),
    nmos(right_diode, **load),
    nmos(right_sink, **load),
    nmos(right_sink, **load),
    nmos(right_diode, **load),
    nmos(left_sink, **load),
    nmos(left_diode, **load),
    nmos(NDUMMY, **load),
    nmos(("left", "en_hv_b", "vss"), w="1u", l="0.45u"),
    nmos(("right", "en_hv_b", "vss"), w="1u", l="0.45u"),
    nmos(("vf", "en_hv_b", "hold"), w="4u", l="0.45u"),
], ring="vss")

# 1.2 V inverter of the level shifter, each device in a ring of its own
row("inverter_n", [mos("nmos", ("en_lv_b", "ota_en", "vss"), "0.5u", "0.13u")],
    ring="vss", thick=False)
row("inverter_p", [mos("pmos", ("en_lv_b", "ota_en", "vdd"), "1u", "0.13u")],
    ring="vdd", well="vdd", thick=False)

# Output mirror pd ps ps pd, tail mirror t d t, bias diode, start-up,
# disable switch and level shifter pull-ups
PDUMMY = ("vdd_hv", "vdd_hv", "vdd_hv")
unit = dict(w="28u", l="1u", ng=2)
tail = dict(w="19u", l="1u")
row("mirror_p", [
    pmos(PDUMMY, **unit),
    pmos(("mirror", "mirror", "vdd_hv"), **unit),
    pmos(("vf", "mirror", "vdd_hv"), **unit),
    pmos(("vf", "mirror", "vdd_hv"), **unit),
    pmos(("mirror", "mirror", "vdd_hv"), **unit),
    pmos(PDUMMY, **unit),
    pmos(PDUMMY, w="4u", l="1u"),
    pmos(("tail", "tail_ref", "tail_en"), **tail),
    pmos(("tail_ref", "tail_ref", "vdd_hv"), w="4u", l="1u"),
    pmos(("tail", "tail_ref", "tail_en"), **tail),
    pmos(PDUMMY, w="4u", l="1u"),
    pmos(("tail_en", "en_hv_b", "vdd_hv"), w="10u", l="0.5u"),
    pmos(("pbias", "pbias", "vdd_hv"), w="50u", l="0.5u", ng=5),
    pmos(("start", "vss", "vdd_hv"), w="0.5u", l="20u"),
    pmos(("mirror", "en_hv", "vdd_hv"), w="1u", l="0.4u"),
    pmos(("en_hv_b", "en_hv", "vdd_hv"), w="0.5u", l="1u"),
    pmos(("en_hv", "en_hv_b", "vdd_hv"), w="0.5u", l="1u"),
], ring="vdd_hv", well="vdd_hv")

# Input pair in quarters, A B B A A B B A, in a well tied to the tail
quarter = dict(w="140u", l="0.45u", ng=14)
side_a = ("left", "pd_p", "tail")
side_b = ("right", "pd_n", "tail")
TDUMMY = ("tail", "tail", "tail")
row("pair", [pmos(TDUMMY, w="10u", l="0.45u")]
    + [pmos(nets, **quarter) for nets in (side_a, side_b, side_b, side_a,
                                          side_a, side_b, side_b, side_a)]
    + [pmos(TDUMMY, w="10u", l="0.45u")],
    ring="tail", well="tail")

# Degenerated half of the constant-gm core, in a well tied to its source
row("bias_p", [pmos(("nbias", "pbias", "src_b"), w="200u", l="0.5u", ng=20)],
    ring="src_b", well="src_b")

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
#
# Rows run bottom to top. Every terminal drops a Metal2 stub, up from a drain,
# source or upper resistor end and down from a gate or lower end, to a Metal3
# track of its net in the channel beside the row. Nets on more than one
# channel join on a Metal4 spine.

placed = []    # (row, device, x, y)
channels = {}  # (row, direction) -> {net: track y}
rings = []     # (row, left, bottom, right, top)
y_cursor = 0.0
for index, spec in enumerate(ROWS):
    devices = spec["devices"]
    nets = {"down": [], "up": []}
    for device in devices:
        for _, _, net, direction in device.terminals:
            if net not in nets[direction]:
                nets[direction].append(net)
    if spec["ring"] not in nets["up"]:
        nets["up"].append(spec["ring"])

    # The input pair's tracks sit between two vss shields, so pd_p and pd_n
    # see the same neighbours and load the detector alike.
    if "pd_p" in nets["down"]:
        nets["down"] = [net for net in nets["down"] if net not in INPUTS]
        nets["down"] += [SHIELDS[0]] + INPUTS + [SHIELDS[1]]

    row_low = min(d.bottom for d in devices)
    row_high = max(d.top for d in devices)
    down_tracks = {net: y_cursor + MARGIN + k * PITCH for k, net in enumerate(nets["down"])}
    ring_bottom = y_cursor + 2 * MARGIN + len(nets["down"]) * PITCH
    origin_y = ring_bottom + RING + RING_GAP - row_low
    ring_top = origin_y + row_high + RING_GAP + RING
    up_base = ring_top + MARGIN
    up_tracks = {net: up_base + k * PITCH for k, net in enumerate(nets["up"])}
    y_cursor = up_base + len(nets["up"]) * PITCH + MARGIN

    x = RING + RING_GAP
    for device in devices:
        dx = x - device.left
        placed.append((index, device, dx, origin_y))
        x = dx + device.right + GAP
    ring_right = x - GAP + RING_GAP + RING
    rings.append((index, 0.0, ring_bottom, ring_right, ring_top))
    channels[(index, "down")] = down_tracks
    channels[(index, "up")] = up_tracks

# ---------------------------------------------------------------------------
# Devices and stubs
# ---------------------------------------------------------------------------

track_x = {}  # (row, direction, net) -> [x, ...]


def stub(index, direction, net, x, y):
    track_y = channels[(index, direction)][net]
    box(METAL2, x - STUB / 2, y, x + STUB / 2, track_y)
    via(VIA2, METAL2, METAL3, x, track_y)
    track_x.setdefault((index, direction, net), []).append(x)


for index, device, x, y in placed:
    top.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans(x, y)))
    device.extras(x, y)
    for tx, ty, net, direction in device.terminals:
        stub(index, direction, net, x + tx, y + ty)

# ---------------------------------------------------------------------------
# Guard rings, wells and thick oxide
# ---------------------------------------------------------------------------


def ring_contacts(x1, y1, x2, y2):
    """Contacts along the centre line of one straight ring side."""
    length = max(x2 - x1, y2 - y1)
    count = int((length - 0.3) / CONT_STEP) + 1
    for k in range(count):
        offset = 0.15 + k * CONT_STEP
        if x2 - x1 > y2 - y1:
            square(CONT, x1 + offset, (y1 + y2) / 2, 0.16)
        else:
            square(CONT, (x1 + x2) / 2, y1 + offset, 0.16)


for (index, left, bottom, right, top_y), spec in zip(rings, ROWS):
    sides = [(left, bottom, right, bottom + RING), (left, top_y - RING, right, top_y),
             (left, bottom + RING, left + RING, top_y - RING),
             (right - RING, bottom + RING, right, top_y - RING)]
    for x1, y1, x2, y2 in sides:
        box(ACTIV, x1, y1, x2, y2)
        box(METAL1, x1, y1, x2, y2)
        ring_contacts(x1, y1, x2, y2)
    if spec["well"] is None:
        for x1, y1, x2, y2 in sides:
            box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    else:
        box(NWELL, left - 0.7, bottom - 0.7, right + 0.7, top_y + 0.7)
    if spec["thick"]:
        box(THICK_OX, left - 0.8, bottom - 0.8, right + 0.8, top_y + 0.8)

    # the ring joins its net at its upper left corner
    x, y = left + RING / 2, top_y - RING / 2
    via(VIA1, METAL1, METAL2, x, y)
    stub(index, "up", spec["ring"], x, y)

# ---------------------------------------------------------------------------
# Tracks and spines
# ---------------------------------------------------------------------------

tracks_of = {}
for (index, direction, net), xs in track_x.items():
    y = channels[(index, direction)][net]
    tracks_of.setdefault(net, []).append((y, min(xs), max(xs)))

# both shields span the pair's tracks and join the vss spine
for (index, direction), tracks in channels.items():
    if SHIELDS[0] in tracks:
        span = sum((track_x[(index, direction, net)] for net in INPUTS), [])
        for shield in SHIELDS:
            tracks_of["vss"].append((tracks[shield], min(span), max(span)))

# Supplies take spines left of the rings, every other net its own spine near
# its devices to keep the wire load on the input and output nets short.
spine_x = {}
spine_next = -2.0
for net in ["vss", "vdd_hv", "vdd"]:
    if len(tracks_of.get(net, [])) > 1:
        spine_x[net] = spine_next
        spine_next -= 2 * SPINE_GAP

columns = []  # (x, low, high) of the local spines


def column_free(x, low, high):
    return all(abs(x - cx) >= SPINE_GAP or high < cl - PAD or low > ch + PAD
               for cx, cl, ch in columns)


def local_spine(net, want):
    ys = [t[0] for t in tracks_of[net]]
    low, high = min(ys), max(ys)
    for step in range(4000):
        x = want + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
        if x > 1.0 and column_free(x, low, high):
            columns.append((x, low, high))
            spine_x[net] = x
            return
    raise RuntimeError(f"no spine column for {net}")


stub_x = {}
for (_, _, net), xs in track_x.items():
    stub_x.setdefault(net, []).extend(xs)
for net in sorted(tracks_of, key=lambda n: -len(stub_x.get(n, []))):
    if net not in spine_x and len(tracks_of[net]) > 1:
        xs = sorted(stub_x[net])
        local_spine(net, xs[len(xs) // 2])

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
        width = 0.6 if net in ("vss", "vdd_hv") else 0.2
        box(METAL4, x - width / 2, min(ys) - PAD / 2, x + width / 2, max(ys) + PAD / 2)

# ---------------------------------------------------------------------------
# Port labels on Metal3
# ---------------------------------------------------------------------------

for net in ["pd_p", "pd_n", "vf", "ota_en", "vdd", "vdd_hv", "vss"]:
    y, lo, _ = tracks_of[net][0]
    box(M3_PIN, lo - PAD / 2, y - TRACK / 2, lo + PAD / 2, y + TRACK / 2)
    top.shapes(layer(M3_TEXT)).insert(db.DText(net, db.DTrans(lo, y)))

layout.write(output)
