# ---------------------------------------------------------------------------
# el_c2c.py   layout of the CML-to-CMOS converter
# ---------------------------------------------------------------------------

import pya

# ---------------------------------------------------------------------------
# Layers and grid
# ---------------------------------------------------------------------------

LAYERS = {
    "activ":  (1, 0),   "poly":   (5, 0),   "cont":   (6, 0),
    "nwell":  (31, 0),  "metal1": (8, 0),   "via1":   (19, 0),
    "metal2": (10, 0),  "via2":   (29, 0),  "metal3": (30, 0),
    "via3":   (49, 0),  "metal4": (50, 0),  "via4":   (66, 0),
    "metal5": (67, 0),  "top1":   (126, 0),
}
LABELS = {"metal1": (8, 25), "metal3": (30, 25), "top1": (126, 25)}

PITCH    = 0.51   # finger pitch of the kit's MOS PCells
EDGE     = 0.15   # active edge to the first source or drain strip centre
LENGTH   = "0.13u"
HALF_W   = 17.5   # half width of the cell
VIA      = 0.19

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("el_c2c")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

# ---------------------------------------------------------------------------
# Row heights
# ---------------------------------------------------------------------------

# Drains face each other across a channel of three Metal3 tracks, so every
# PMOS and NMOS of a column meet on one short Metal2 link.
VSS_RAIL   = (-2.0, -1.0)
N_TOP      = 6.7            # NMOS active top
N_GATE     = 7.005          # NMOS gate pad centre
N_BAR      = (7.4, 7.7)     # NMOS drain bar
TRACKS     = (8.1, 8.75, 9.4)
P_BAR      = (10.0, 10.3)   # PMOS drain bar
P_GATE     = 10.695         # PMOS gate pad centre
P_BOTTOM   = 11.0           # PMOS active bottom
VDD_RAIL   = (18.8, 19.8)   # 0.5 um clear of the PMOS pSD for the ntap
NWELL      = (10.35, 20.1)

# Right edge of each column's active in the complement half. The weak pair
# sits next to the axis to keep its crossing tracks short, and the driver
# sits outside so the output leaves by the side edge.
CROSS_X  = 4.2
INPUT_X  = 10.2
DRIVER_X = 13.2


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

def rect(layer, x1, y1, x2, y2, side=1):
    xa, xb = sorted((side * x1, side * x2))
    top.shapes(index[layer]).insert(pya.DBox(xa, min(y1, y2), xb, max(y1, y2)))


def square(layer, x, y, half, side=1):
    rect(layer, x - half, y - half, x + half, y + half, side)


def label(layer, text, x, y, side=1):
    top.shapes(layout.layer(*LABELS[layer])).insert(pya.DText(text, side * x, y))


def place(name, params, x, y, side=1, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(rotation, False, pya.DVector(x, y))
    if side < 0:
        trans = pya.DTrans(pya.DTrans.M90) * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def via(lower, x, y, side=1):
    """Via from metal<lower> to metal<lower + 1> with landing pads on both."""
    pad = 0.2
    square(f"via{lower}", x, y, VIA / 2, side)
    square(f"metal{lower}", x, y, pad, side)
    square(f"metal{lower + 1}", x, y, pad, side)


# Wires are as wide as the via landings, because 0.3 um links left Metal2
# notches (M2.b) between two landings on one link.
def wire(layer, x1, y1, x2, y2, side=1, width=0.4):
    """Straight wire between two centre points, ending past each point by half its width."""
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half, side)


def gate_pad(x, y, side=1):
    square("poly", x, y, 0.18, side)
    square("cont", x, y, 0.08, side)
    square("metal1", x, y, 0.18, side)


# ---------------------------------------------------------------------------
# Transistor with strapped gate, drain bar and source strips
# ---------------------------------------------------------------------------

def mos(kind, width, fingers, right, side):
    """Place a MOS by its active's right edge; return the gate and drain landing points.

    Drains point towards the middle of the cell and sources to the rail. The
    drain strip at 0.66 um from the right edge is kept on every device, so a
    column's PMOS and NMOS drains line up for one vertical link.
    """
    finger = width / fingers
    active = 0.3 + PITCH * fingers
    left = right - active
    if kind == "pmos":
        bottom, gate_y, bar, rail = P_BOTTOM, P_GATE, P_BAR, VDD_RAIL[0]
        strap = (P_BOTTOM - 0.43, P_BOTTOM - 0.18)
        drain_end, source_end = bar[0], rail + 0.3
        drain_from, source_from = P_BOTTOM, P_BOTTOM + finger
    else:
        bottom, gate_y, bar, rail = N_TOP - finger, N_GATE, N_BAR, VSS_RAIL[1]
        strap = (N_TOP + 0.18, N_TOP + 0.43)
        drain_end, source_end = bar[1], rail - 0.3
        drain_from, source_from = N_TOP, N_TOP - finger
    place(kind, {"w": f"{width:g}u", "l": LENGTH, "ng": str(fingers)}, left, bottom, side)

    strips = [left + EDGE + PITCH * k for k in range(fingers + 1)]
    drains = [strips[0]] if fingers == 1 else strips[1::2]
    sources = [strips[1]] if fingers == 1 else strips[0::2]
    for x in sources:
        rect("metal1", x - 0.08, source_from, x + 0.08, source_end, side)
    for x in drains:
        rect("metal1", x - 0.08, drain_from, x + 0.08, drain_end, side)

    drain_x = right - 0.66
    rect("metal1", min(drains[0] - 0.08, drain_x - 0.2), bar[0],
         max(drains[-1] + 0.08, drain_x + 0.2), bar[1], side)
    via(1, drain_x, sum(bar) / 2, side)

    gate_x = right + 0.38
    rect("poly", left + 0.34, strap[0], gate_x, strap[1], side)
    gate_pad(gate_x, gate_y, side)
    via(1, gate_x, gate_y, side)
    return (gate_x, gate_y), (drain_x, sum(bar) / 2)


# ---------------------------------------------------------------------------
# Supply rails and taps
# ---------------------------------------------------------------------------

rect("metal1", -HALF_W, VSS_RAIL[0], HALF_W, VSS_RAIL[1])
rect("metal1", -HALF_W, VDD_RAIL[0], HALF_W, VDD_RAIL[1])
rect("nwell", -HALF_W, NWELL[0], HALF_W, NWELL[1])
# taps about every 4.5 um under both rails, clear of the axis link
for x in (-16.5, -12.0, -7.0, -2.5, 1.5, 6.0, 11.0, 15.5):
    place("ptap1", {"w": "1u", "l": "1u"}, x, VSS_RAIL[0])
    place("ntap1", {"w": "1u", "l": "1u"}, x, VDD_RAIL[0])
label("metal1", "vss", 0.0, sum(VSS_RAIL) / 2)
label("metal1", "vdd", 0.0, sum(VDD_RAIL) / 2)

# ---------------------------------------------------------------------------
# Replica inverter on the axis
# ---------------------------------------------------------------------------

# Both devices are centred on the axis with a gate pad on each side, so the
# replica loads both halves alike. Each has its drain strip on the axis.
place("pmos", {"w": "14u", "l": LENGTH, "ng": "2"}, -0.66, P_BOTTOM)
place("nmos", {"w": "7u", "l": LENGTH, "ng": "2"}, -0.66, N_TOP - 3.5)
for x in (-0.51, 0.51):
    rect("metal1", x - 0.08, P_BOTTOM + 7.0, x + 0.08, VDD_RAIL[0] + 0.3)
    rect("metal1", x - 0.08, VSS_RAIL[1] - 0.3, x + 0.08, N_TOP - 3.5)
rect("metal1", -0.08, P_BAR[0], 0.08, P_BOTTOM)
rect("metal1", -0.08, N_TOP, 0.08, N_BAR[1])
rect("poly", -1.04, P_BOTTOM - 0.43, 1.04, P_BOTTOM - 0.18)
rect("poly", -1.04, N_TOP + 0.18, 1.04, N_TOP + 0.43)
rect("metal1", -1.22, P_BAR[0], 1.22, P_BAR[1])
rect("metal1", -1.22, N_BAR[0], 1.22, N_BAR[1])
for side in (1, -1):
    gate_pad(1.04, P_GATE, side)
    gate_pad(1.04, N_GATE, side)
    rect("metal1", 0.86, P_BAR[0], 1.22, P_GATE, side)
    rect("metal1", 0.86, N_GATE, 1.22, N_BAR[1], side)
via(1, 0.0, sum(P_BAR) / 2)
via(1, 0.0, sum(N_BAR) / 2)

# ---------------------------------------------------------------------------
# Bias resistors and coupling capacitors
# ---------------------------------------------------------------------------

# The capacitors and resistors sit below the vss rail, so the coupled node
# and vm reach the rows on straight Metal2 links.
CAP_X, CAP_Y = 2.0, -19.0        # MIM corner nearest the axis
RES_X, RES_Y = 16.5, -21.0       # origin of the resistor turned by 180 degrees
PIN_Y = -20.72                   # both resistor ends face the capacitor
VM_PIN_X, AN_PIN_X = 2.25, 16.25

# vm runs down the axis to the inner end of both resistors
wire("metal2", 0.0, sum(P_BAR) / 2, 0.0, PIN_Y)
wire("metal2", -VM_PIN_X, PIN_Y, VM_PIN_X, PIN_Y)

# ---------------------------------------------------------------------------
# One half, drawn for the complement path and mirrored for the true path
# ---------------------------------------------------------------------------

# Each path has 300 fF of cap_cmim and 50 kohm of rppd. The resistor is
# eight serial 12 um segments, because the kit's PCell failed with bends
# (b = 3, ps = 0.5 um) and a straight 96 um bar would set the cell height.
HALVES = ((1, "in_n", "out_b"), (-1, "in_p", "out"))

for side, input_name, output_name in HALVES:
    place("cmim", {"w": "14u", "l": "14u"}, CAP_X, CAP_Y, side)
    label("top1", input_name, CAP_X + 7.0, CAP_Y + 7.0, side)
    place("rppd", {"w": "0.5u", "l": "12u", "b": "0", "NumberOfSegments": "8",
                   "SegmentConnection": "Serial", "SegmentSpacing": "2u"},
          RES_X, RES_Y, side, rotation=2)

    # Fingers are 7 um wide where the device allows, because each finger is
    # its own PSP instance in the extracted netlist and sets the CPU time of
    # the loop benches.

    # inner column: weak cross-coupled device, one seventh of the input
    # inverter, gate from the other half
    cross_p_gate, cross_p_drain = mos("pmos", 4, 1, CROSS_X, side)
    cross_n_gate, cross_n_drain = mos("nmos", 2, 1, CROSS_X, side)
    # middle column: input inverter, twice the replica at the same ratio
    input_p_gate, input_p_drain = mos("pmos", 28, 4, INPUT_X, side)
    input_n_gate, input_n_drain = mos("nmos", 14, 2, INPUT_X, side)
    # outer column: output driver for one detector input and its route
    driver_p_gate, driver_p_drain = mos("pmos", 4, 1, DRIVER_X, side)
    driver_n_gate, driver_n_drain = mos("nmos", 2, 1, DRIVER_X, side)

    # vertical links between the PMOS and NMOS rows
    for upper, lower in ((cross_p_gate, cross_n_gate), (cross_p_drain, cross_n_drain),
                         (input_p_drain, input_n_drain),
                         (driver_p_gate, driver_n_gate), (driver_p_drain, driver_n_drain)):
        wire("metal2", upper[0], upper[1], lower[0], lower[1], side)

    # coupled node: resistor end, capacitor bottom plate and input gates
    gate_x = input_p_gate[0]
    wire("metal2", gate_x, input_p_gate[1], gate_x, PIN_Y, side)
    wire("metal2", gate_x, PIN_Y, AN_PIN_X, PIN_Y, side)
    via(1, AN_PIN_X, PIN_Y, side)
    via(1, VM_PIN_X, PIN_Y, side)
    rect("metal5", gate_x - 0.3, CAP_Y + 14.0, gate_x + 0.3, CAP_Y + 15.2, side)
    for lower in (2, 3, 4):
        via(lower, gate_x, CAP_Y + 14.9, side)

    # inverter output to the driver gate, on its own track
    bn_y = TRACKS[2]
    wire("metal3", cross_p_drain[0], bn_y, driver_p_gate[0], bn_y, side)
    for x in (cross_p_drain[0], input_p_drain[0], driver_p_gate[0]):
        via(2, x, bn_y, side)

    # output to the cell's side edge on Metal3
    out_y = TRACKS[0]
    wire("metal3", driver_p_drain[0], out_y, HALF_W - 0.15, out_y, side)
    via(2, driver_p_drain[0], out_y, side)
    label("metal3", output_name, HALF_W - 0.3, out_y, side)

# ---------------------------------------------------------------------------
# Cross coupling over the axis
# ---------------------------------------------------------------------------

# Each inverter output crosses to the gate of the other half's weak pair. The
# two tracks are mirror images one pitch apart, so both have equal length.
drain_x, gate_x = CROSS_X - 0.66, CROSS_X + 0.38
for side, track in ((-1, TRACKS[0]), (1, TRACKS[1])):
    wire("metal3", side * drain_x, track, -side * gate_x, track)
    via(2, side * drain_x, track)
    via(2, -side * gate_x, track)

layout.write(output)
