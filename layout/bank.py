# ==============================================================================
# bank.py : layout of the capacitor bank and its switches
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bank.py
# A 6 x 6 array of MIM units sits above one row of transmission gates.  The
# n side lies left of the axis x = 0 and the p side mirrors it on the right.
# Top plates stay on TopMetal1 in the gaps between units, over a vss Metal5
# sea that fills every gap, so nothing crosses a top plate unshielded.
# Bottom plates leave on Metal4 under their own column to Metal3 buses under
# the lowest dummy row.  Each gate's a side rises on Metal2 to a Metal3 bar
# shared by the gates of one capacitor net, its b side and enable fall to
# the Metal3 tracks of the channel below the row.  Above each top-plate bar
# a shielded capacitor to the other side's summing node neutralizes the
# amplify switch.

import os

import pya

OUTPUT = os.environ.get("BANK_GDS", "build/gds/bank.gds")

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Inner 4 x 4, row 0 at the top.  Each capacitor's units are symmetric about
# the centre, and the halves mirror with p and n exchanged.
ARRAY = ["Sp Fp Fn Sn",
         "Fp Sp Sn Fn",
         "Fn Sn Sp Fp",
         "Sn Fn Fp Sp"]
#  unit   top plate  bottom plate
UNIT = {"Sp": ("top_p", "cs_p"), "Fp": ("top_p", "cf_p"),
        "Sn": ("top_n", "cs_n"), "Fn": ("top_n", "cf_n")}

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
#  name     a        b        enable
SWITCH = {
    "XT1":  ("top_p", "vcm",   "topvcm"),
    "XT2":  ("top_n", "vcm",   "topvcm"),
    "XT3":  ("top_p", "sum_p", "amplify"),
    "XT4":  ("top_n", "sum_n", "amplify"),
    "XB01": ("cs_p",  "inp",   "track"),
    "XB02": ("cf_p",  "inp",   "track"),
    "XB03": ("cs_n",  "inn",   "track"),
    "XB04": ("cf_n",  "inn",   "track"),
    "XB05": ("cs_p",  "outp",  "sample"),
    "XB06": ("cs_n",  "outn",  "sample"),
    "XB07": ("cf_p",  "outp",  "feedback"),
    "XB08": ("cf_n",  "outn",  "feedback"),
    "XD1":  ("cs_p",  "vrefp", "dacp"),
    "XD2":  ("cs_n",  "vrefn", "dacp"),
    "XD3":  ("cs_p",  "vrefn", "dacn"),
    "XD4":  ("cs_n",  "vrefp", "dacn"),
    "XD5":  ("cs_p",  "vcm",   "dacz"),
    "XD6":  ("cs_n",  "vcm",   "dacz"),
}

# From the axis outwards.  The gates of one capacitor net sit together, so
# their bars never cross, and the top-plate gates sit under the array's
# top-plate exits.
ROW_P = "XT3 XT1 XD5 XD1 XD3 XB05 XB01 XB02 XB07".split()
ROW_N = "XT4 XT2 XD6 XD2 XD4 XB06 XB03 XB04 XB08".split()

# Channel below the row, from the row down.  Clocks lie next to the gate
# taps, a vss track parts them from the signals, and a p net and its n image
# share a height.
LOWER = ["amplify", "topvcm", "dacz", "dacp", "dacn", "sample", "track", "feedback", "vss",
         "sum_p sum_n", "vcm", "vrefp", "vrefn", "outp outn", "inp inn"]

PORTS = ("inp inn outp outn sum_p sum_n vrefp vrefn vcm track topvcm sample feedback "
         "amplify dacp dacn dacz vddd vss").split()

# ------------------------------------------------------------------------------
# Layers and drawing rules, um
# ------------------------------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
         "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
         "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
         "m1_pin": (8, 2), "m3_pin": (30, 2), "m3_text": (30, 25), "tm1_text": (126, 25)}
SIDE      = 12.02   # MIM unit
GAP       = 5.40    # MIM to MIM, a shielded top-plate route
PITCH     = SIDE + GAP
RIM       = 0.60    # PCell's Metal5 beyond the MIM
SLIT      = 0.62    # plate to sea, Mn.f
ROUTE     = 2.00    # TopMetal1 top-plate routes
HUB       = 4.80    # half side of a quadrant's hub, TM1.a where it meets the plates
TAB       = 1.44    # dummy top-plate tab beyond its MIM
LINE      = 0.80    # Metal4 bottom-plate lines
OFFSET    = [-3.3, -1.1, 1.1, 3.3]   # each row's line in its column, clear of the hubs
BUS       = {"cs_p": 3.0, "cf_p": 1.0, "cs_n": -1.0, "cf_n": -3.0}
BUS_WIDTH = 1.00
WIRE      = 0.26    # Metal2 and Metal3 wires
TRACK     = 0.50    # track pitch below the row
VIA       = 0.19
CONT      = 0.16
TV1       = 0.42
SLOT      = 7.90    # one gate and its inverter
STRIP     = 0.68    # finger pitch at l = 0.3 um
INVERTER  = 6.30    # inverter's left edge in its slot
YP        = 4.60    # PMOS row above the NMOS row at 0
TIE_Y     = -1.19   # Metal1 middle of the substrate tie
Y_BAR     = 10.80   # Metal3 bars of the a sides
Y_PAD     = 13.00   # top-plate stack's Metal5 pad
Y_SEA     = 12.00   # foot of the vss sea
Y_JOG     = 17.00   # top-plate jog to its gates
Y0        = 72.00   # array centre

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bank")
layer = {key: layout.layer(*value) for key, value in LAYER.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    top.shapes(layer[name]).insert(pya.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(name, x1, y1, x2, y2, width):
    """A straight wire between two points, its ends past them by half its width."""
    half = width / 2
    box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pcell(name, params, x, y, mirrored=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} is missing: is KLAYOUT_PATH the kit's?")
    placement = pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, pya.DVector(grid(x), grid(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), placement))


def label(name, text, x, y):
    top.shapes(layer[name]).insert(pya.DText(text, pya.DTrans(grid(x), grid(y))))


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Units (row, column) of the 6 x 6 array, the inner 4 x 4 at 1 to 4.  Gap k
# lies left of column k + 1 and above row k + 1, so gap 2 is the axis.

def centre(row, column):
    return (column - 2.5) * PITCH, Y0 + (2.5 - row) * PITCH


def gap_x(k):
    return (k - 2) * PITCH


def gap_y(k):
    return Y0 + (2 - k) * PITCH


def database_box(x1, y1, x2, y2):
    return pya.Box(*(round(value / layout.dbu) for value in (x1, y1, x2, y2)))


def hole(x1, y1, x2, y2, margin):
    holes.insert(database_box(x1 - margin, y1 - margin, x2 + margin, y2 + margin))


holes = pya.Region()
lines = {}          # net: [x of each bottom-plate line]
half = SIDE / 2
for row in range(6):
    for column in range(6):
        x, y = centre(row, column)
        pcell("cmim", {"w": f"{SIDE}u", "l": f"{SIDE}u"}, x - half, y - half)
        if 1 <= row <= 4 and 1 <= column <= 4:
            net = UNIT[ARRAY[row - 1].split()[column - 1]][1]
            hole(x - half, y - half, x + half, y + half, RIM + SLIT)
            # Bottom plate down its own line, mirrored on the n side
            line = x + OFFSET[row - 1] * (1 if column <= 2 else -1)
            for dy in (-1.0, 0.0, 1.0):
                square("v4", line, y + dy, VIA)
            wire("m4", line, y + 1.0, line, Y0 - 2.5 * PITCH + BUS[net], LINE)
            square("v3", line, Y0 - 2.5 * PITCH + BUS[net], VIA)
            lines.setdefault(net, []).append(line)
            continue
        # Dummy: top plate to the sea through a tab on its outer side
        out_x, out_y = (0, 1) if row == 0 else (0, -1) if row == 5 else (-1, 0) if column == 0 else (1, 0)
        inner, outer, via = half - 1.0, half + TAB - ROUTE / 2, half + 0.6 + TV1 / 2
        wire("tm1", x + out_x * inner, y + out_y * inner, x + out_x * outer, y + out_y * outer, ROUTE)
        square("tv1", x + out_x * via, y + out_y * via, TV1)

# ------------------------------------------------------------------------------
# Top plates
# ------------------------------------------------------------------------------
# A hub joins each quadrant's four units at its centre.  top_p joins its
# quadrants along the axis gap, top_n along the middle row gap, and top_n
# passes under top_p on Metal4 beneath the sea.  Every route runs past as
# many Cs as Cf units of its own side, so both couplings stay equal.

#  hub at gaps   net
HUBS = [((1, 1), "top_p"), ((3, 3), "top_p"), ((3, 1), "top_n"), ((1, 3), "top_n")]
#  from     to       net
ROUTES = [
    ((1, 1), (2, 1), "top_p"),   # upper left quadrant
    ((2, 0), (2, 4), "top_p"),   # axis, all four rows
    ((2, 3), (3, 3), "top_p"),   # lower right quadrant
    ((3, 1), (3, 2), "top_n"),   # upper right quadrant
    ((1, 2), (1, 3), "top_n"),   # lower left quadrant
]
for (column, row), net in HUBS:
    box("tm1", gap_x(column) - HUB, gap_y(row) - HUB, gap_x(column) + HUB, gap_y(row) + HUB)
for (column, row), (to_column, to_row), net in ROUTES:
    wire("tm1", gap_x(column), gap_y(row), gap_x(to_column), gap_y(to_row), ROUTE)

# top_n across the middle row gap, under the axis between its two pads
CROSS = ROUTE / 2 + 1.70                              # top_n's end beside top_p, TM1.b
for sign in (-1, 1):
    box("tm1", sign * CROSS, Y0 - ROUTE / 2, sign * (gap_x(4) + ROUTE / 2), Y0 + ROUTE / 2)
    via = sign * (CROSS + TV1 / 2 + 0.42)
    square("tv1", via, Y0, TV1)
    box("m5", sign * (CROSS + 0.11), Y0 - 0.31, via + sign * 0.31, Y0 + 0.31)
    square("v4", sign * (CROSS + 0.31), Y0, VIA)
    hole(min(sign * (CROSS + 0.11), via + sign * 0.31), Y0 - 0.31,
         max(sign * (CROSS + 0.11), via + sign * 0.31), Y0 + 0.31, SLIT)
wire("m4", -(CROSS + 0.31), Y0, CROSS + 0.31, Y0, 0.6)   # top_n under the axis
label("tm1_text", "top_p", gap_x(2), gap_y(1))
label("tm1_text", "top_n", gap_x(3), gap_y(2) + 0.5 * PITCH)

# ------------------------------------------------------------------------------
# Switch row
# ------------------------------------------------------------------------------
# A slot holds one gate: its NMOS under its PMOS with strips aligned, and
# the inverter at the outer end.  Enable meets the NMOS fingers in a poly bar
# under the row, disable the PMOS fingers in one above it.  Even strips are
# the a side and rise, odd strips the b side and fall.

strip = [0.15 + STRIP * i for i in range(9)]
rises = {}          # (net, mirrored): [x] of a-side lines
falls = {}          # net: [x] of b-side lines and enable risers
track_y = {}
for index, names in enumerate(LOWER):
    for net in names.split():
        track_y[net] = -2.4 - TRACK * index


def riser(x, y_from, y_to, vias, pads=True):
    """Metal2 line from the Metal1 strips at vias to a Metal3 wire at y_to."""
    for y in vias:
        if pads:
            box("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        square("v1", x, y, VIA)
    square("v2", x, y_to, VIA)
    end = VIA / 2 + 0.05
    box("m2", x - WIRE / 2, min(y_from, y_to) - end, x + WIRE / 2, max(y_from, y_to) + end)


def draw_switch(name, origin, mirrored):
    a, b, enable = SWITCH[name]

    def at(u):
        return origin - u if mirrored else origin + u

    pcell("nmos", {"w": "14u", "l": "0.3u", "ng": "4"}, at(0), 0, mirrored)
    pcell("pmos", {"w": "28u", "l": "0.3u", "ng": "8"}, at(0), YP, mirrored)
    pcell("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, at(INVERTER), 0, mirrored)
    pcell("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, at(INVERTER), YP + 1.5, mirrored)

    # Strips
    for i, u in enumerate(strip):
        if i % 2 == 0:
            vias = ([3.3] if i <= 4 else []) + [YP + 3.3]
            riser(at(u), vias[0], Y_BAR, vias)
            rises.setdefault((a, mirrored), []).append(at(u))
        else:
            vias = [YP + 0.2] + ([0.2] if i <= 3 else [])
            riser(at(u), YP + 0.2, track_y[b], vias)
            falls.setdefault(b, []).append(at(u))

    # Enable bar under the NMOS, out to the inverter's gate
    box("poly", at(0.34), -0.50, at(INVERTER + 0.47), -0.14)
    box("m1", at(0.30), -0.43, at(2.72), -0.21)
    for k in range(4):
        square("cont", at(0.49 + STRIP * k), -0.32, CONT)
    riser(at(strip[2]), -0.32, track_y[enable], [-0.32], pads=False)
    falls.setdefault(enable, []).append(at(strip[2]))

    # Disable bar over the PMOS, from the inverter's output
    box("poly", at(0.34), YP + 3.64, at(5.40), YP + 4.00)
    box("m1", at(0.30), YP + 3.71, at(INVERTER + 0.23), YP + 3.93)
    for k in range(8):
        square("cont", at(0.49 + STRIP * k), YP + 3.82, CONT)

    # Inverter: shared gate, drains to the disable bar, sources to the ties
    box("poly", at(INVERTER + 0.34), 1.0, at(INVERTER + 0.47), YP + 1.5)
    box("m1", at(INVERTER + 0.07), 0.0, at(INVERTER + 0.23), YP + 3.93)
    box("m1", at(INVERTER + 0.58), -1.0, at(INVERTER + 0.74), 0.1)
    box("m1", at(INVERTER + 0.58), YP + 3.4, at(INVERTER + 0.74), YP + 4.6)
    box("psd", at(5.5), YP + 1.2, at(INVERTER + 0.5), YP + 3.8)   # pSD.b between the PMOS


for k, name in enumerate(ROW_P):
    draw_switch(name, 0.5 + k * SLOT, False)
for k, name in enumerate(ROW_N):
    draw_switch(name, -0.5 - k * SLOT, True)

# Ties and well
END = 0.5 + len(ROW_P) * SLOT
pcell("ptap1", {"w": f"{2 * END + 3:.2f}u", "l": "0.78u"}, -END - 1.5, TIE_Y - 0.39)
pcell("ntap1", {"w": f"{2 * END + 1:.2f}u", "l": "1u"}, -END - 0.5, YP + 4.3)
box("nwell", -END - 1.0, YP - 0.51, END + 1.0, YP + 5.6)
box("m1", -END, YP + 4.4, -END + 1.0, YP + 5.2)
box("m1_pin", -END, YP + 4.4, -END + 1.0, YP + 5.2)
label("m1_pin", "vddd", -END + 0.5, YP + 4.8)

# ------------------------------------------------------------------------------
# Bars, buses and trunks
# ------------------------------------------------------------------------------
# A bar joins the a sides of one capacitor net's gates.  The top-plate bar
# climbs to TopMetal1 at its middle, and the others reach their bus under
# the lowest dummy row through a Metal4 trunk at their middle.

bus_y = {net: Y0 - 2.5 * PITCH + offset for net, offset in BUS.items()}
for (net, mirrored), places in rises.items():
    low, high = min(places), max(places)
    wire("m3", low, Y_BAR, high, Y_BAR, 0.6)
    middle = grid((low + high) / 2)
    square("v3", middle, Y_BAR, VIA)
    if net.startswith("top"):
        # Stack: Metal4, pad, TopVia1, then TopMetal1 to the array's exit
        exit_x = gap_x(3) if net == "top_p" else gap_x(1)
        wire("m4", middle, Y_BAR, middle, Y_PAD - 0.4, 0.6)
        square("v4", middle, Y_PAD - 0.4, VIA)
        box("m5", middle - 0.7, Y_PAD - 0.7, middle + 0.7, Y_PAD + 1.0)
        square("tv1", middle, Y_PAD + 0.5, TV1)
        hole(middle - 0.7, Y_PAD - 0.7, middle + 0.7, Y_PAD + 1.0, SLIT)
        wire("tm1", middle, Y_PAD + 0.5, middle, Y_JOG, ROUTE)
        wire("tm1", middle, Y_JOG, exit_x, Y_JOG, ROUTE)
        wire("tm1", exit_x, Y_JOG, exit_x, gap_y(3), ROUTE)
        continue
    wire("m4", middle, Y_BAR, middle, bus_y[net], LINE)
    square("v3", middle, bus_y[net], VIA)
    ends = lines[net] + [middle]
    wire("m3", min(ends), bus_y[net], max(ends), bus_y[net], BUS_WIDTH)
    label("m3_text", net, middle, bus_y[net])

# ------------------------------------------------------------------------------
# Neutralization
# ------------------------------------------------------------------------------
# The open amplify switch couples its top plate to its own summing node
# through its interleaved strips and risers, which turns the equalizer's
# reset into a gain error.  An equal drawn capacitor from each top plate to
# the other side's summing node cancels it.  Each one stands on its side's
# top-plate bar under the sea: a Metal3 tongue grown from the bar, inside a
# summing-node hood of Metal2 and Metal4 plates and a Metal3 wall and lid,
# so the top plate adds coupling to nothing but that summing node.  The
# summing node rises on Metal4 from its axis gate and crosses the axis on
# Metal3, sum_n the lower.  The tongue's height sets the value.
NEUTRAL_INNER  = 3.00    # tongue edge nearest the axis
NEUTRAL_OUTER  = 6.40
NEUTRAL_HEIGHT = 4.40    # tongue above the bar, tuned to the switch's coupling
OVERHANG       = 0.30    # hood beyond the tongue
NEUTRAL_STACK  = 2.40    # hood's wall and via stack
NEUTRAL_CROSS  = 14.00   # sum_n across the axis, sum_p one pitch higher
NEUTRAL_TAP    = YP - 0.30   # summing node's tap on its riser

tongue_top = Y_BAR + 0.30 + NEUTRAL_HEIGHT
lid        = tongue_top + 0.30 + WIRE
floor      = Y_BAR + 0.45            # Metal2 clear of the a-side risers
#          side  crossing
for sign, level in ((1, 0), (-1, 1)):
    inner, outer, stack = (sign * value for value in (NEUTRAL_INNER, NEUTRAL_OUTER, NEUTRAL_STACK))
    box("m3", inner, Y_BAR, outer, tongue_top)
    # Hood
    box("m2", stack - sign * OVERHANG, floor, outer + sign * OVERHANG, lid)
    box("m4", stack - sign * OVERHANG, Y_BAR - 0.30, outer + sign * OVERHANG, lid)
    box("m3", stack - sign * WIRE / 2, Y_BAR + 0.60, stack + sign * WIRE / 2, lid)
    box("m3", stack, lid - WIRE, outer + sign * OVERHANG, lid)
    # Summing node from the far side's axis gate
    source = -sign * (0.5 + strip[1])
    y_cross = NEUTRAL_CROSS + level * (WIRE + 0.30)
    for metal in ("m3", "m4"):
        square(metal, source, NEUTRAL_TAP, 0.40)     # V3.c1 and M4.c1 endcaps
        square(metal, source, y_cross, 0.40)
    square("v2", source, NEUTRAL_TAP, VIA)
    square("v3", source, NEUTRAL_TAP, VIA)
    wire("m4", source, NEUTRAL_TAP, source, y_cross, WIRE)
    square("v3", source, y_cross, VIA)
    wire("m3", source, y_cross, stack, y_cross, WIRE)
    square("v2", stack, y_cross, VIA)
    square("v3", stack, y_cross, VIA)

# ------------------------------------------------------------------------------
# Sea
# ------------------------------------------------------------------------------
# vss Metal5 over the gaps, the dummies and the space down to the row, with
# a hole round each unit's plate and each top-plate pad.  Trunks at both ends
# of the row join it to the substrate ties and the vss track.

edge = 3 * PITCH - GAP / 2 + RIM + 1.5
top.shapes(layer["m5"]).insert(pya.Region(database_box(-END - 2.0, Y_SEA, END + 2.0, Y0 + edge)) - holes)
for sign in (-1, 1):
    x = sign * (END + 0.9)
    for metal, via in (("m1", "v1"), ("m2", "v2"), ("m3", "v3")):
        square(metal, x, TIE_Y, 0.5)
        square(via, x, TIE_Y, VIA)
    square("v3", x, track_y["vss"], VIA)
    wire("m4", x, track_y["vss"], x, Y_SEA + 0.5, 0.6)
    square("v4", x, Y_SEA + 0.5, VIA)
falls["vss"] = [-(END + 0.9), END + 0.9]

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------
# Each net of the channel takes its track over the span of its risers.
# Ports are labelled at their track's left end.

for net, places in falls.items():
    y = track_y[net]
    low, high = min(places), max(places)
    box("m3", low - 0.2, y - WIRE / 2, high + 0.2, y + WIRE / 2)      # M3.c1 endcaps
    if net in PORTS:
        box("m3_pin", low - 0.1, y - WIRE / 2, low + 0.4, y + WIRE / 2)
        label("m3_pin", net, low + 0.15, y)

missing = [net for net in PORTS if net not in falls and net != "vddd"]
if missing:
    raise SystemExit(f"ports without a track: {missing}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"bank: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUTPUT}")
