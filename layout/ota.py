# ==============================================================================
# ota.py : layout of the amplifier and its CMFB from kit PCells
# ==============================================================================
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py
# The p side lies left of the axis x = 0 and the n side mirrors it on the
# right.  Each row of devices has a channel above it, where every net of the
# row takes one Metal3 track.  Device terminals rise to their track on
# Metal2, and a net that reaches more than one channel has Metal4 trunks
# beside the rows, or one on the axis for the CMFB sense and gate lines.

import os

import pya

OUTPUT = os.environ.get("OTA_GDS", "build/gds/ota.gds")

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# w is the whole width of the schematic device and ng its fingers.  unit is
# the fingers of one PCell, and the rows below place the units one at a time.
#  size             kind    w      l      ng  unit
SIZE = {
    "tail":        ("nmos", 48.0,  1.0,   12, 12),  # one block on the axis
    "input":       ("nmos", 40.0,  0.5,   8,  1),   # single fingers for ABBA over BAAB
    "cascode":     ("nmos", 30.0,  1.0,   6,  1),   # single fingers, interdigitated
    "load_casc":   ("pmos", 36.0,  0.3,   12, 2),   # pairs of fingers share a drain
    "load":        ("pmos", 60.0,  1.0,   12, 2),   # pairs of fingers share a drain
    "driver":      ("pmos", 120.0, 0.35,  24, 2),   # pairs of fingers share a drain
    "sink":        ("nmos", 96.0,  2.0,   24, 2),   # two rows of twelve units
    "refresh_n":   ("nmos", 0.5,   0.13,  1,  1),   # CMFB refresh switch
    "refresh_p":   ("pmos", 1.0,   0.13,  1,  1),   # mobility ratio
    "tap_n":       ("nmos", 2.0,   0.3,   1,  1),   # sense tap switch
    "tap_p":       ("pmos", 4.0,   0.3,   1,  1),   # mobility ratio
    "preset_n":    ("nmos", 1.0,   0.13,  1,  1),   # preset switch
    "preset_p":    ("pmos", 2.0,   0.13,  1,  1),   # mobility ratio
    "inverter_n":  ("nmos", 0.5,   0.13,  1,  1),   # local inverter
    "inverter_p":  ("pmos", 1.0,   0.13,  1,  1),   # balanced edges
    "miller":      ("cmim", 36.7,  36.7),            # 2.2 pF
    "sense_out":   ("cmim", 11.6,  11.6),            # 240 fF
    "sense_first": ("cmim", 10.2,  10.2),            # 200 fF
}

# ------------------------------------------------------------------------------
# Devices and their nets
# ------------------------------------------------------------------------------
#  name     size         drain   gate        source
DEVICE = {
    "MT":   ("tail",      "tail", "vbn",       "vss"),
    "M1P":  ("input",     "s1p",  "inp",       "tail"),
    "M1N":  ("input",     "s1n",  "inn",       "tail"),
    "M3P":  ("cascode",   "x1p",  "vbn_casc",  "s1p"),
    "M3N":  ("cascode",   "x1n",  "vbn_casc",  "s1n"),
    "M5P":  ("load_casc", "x1p",  "vbp_casc",  "d5p"),
    "M5N":  ("load_casc", "x1n",  "vbp_casc",  "d5n"),
    "M7P":  ("load",      "d5p",  "gate_first", "vdd"),
    "M7N":  ("load",      "d5n",  "gate_first", "vdd"),
    "M6P":  ("driver",    "outp", "x1p",       "vdd"),
    "M6N":  ("driver",    "outn", "x1n",       "vdd"),
    "M8P":  ("sink",      "outp", "gate_out",  "vss"),
    "M8N":  ("sink",      "outn", "gate_out",  "vss"),
    "I1N":  ("inverter_n", "phase1_b", "phase1", "vss"),
    "I1P":  ("inverter_p", "phase1_b", "phase1", "vdd"),
    "I2N":  ("inverter_n", "phase2_b", "phase2", "vss"),
    "I2P":  ("inverter_p", "phase2_b", "phase2", "vdd"),
    "I3N":  ("inverter_n", "preset_b", "preset", "vss"),
    "I3P":  ("inverter_p", "preset_b", "preset", "vdd"),
}

# Transmission gates: the NMOS takes the gate named here, the PMOS its
# complement.
COMPLEMENT = {"phase1": "phase1_b", "phase2": "phase2_b", "preset": "preset_b", "preset_b": "preset"}
#  name    size       drain          gate        source
GATES = [
    ("SO01", "refresh", "oa_p_top",    "phase1",   "vcm"),
    ("SO02", "refresh", "oa_p_bot",    "phase1",   "vbn_sink"),
    ("SO03", "refresh", "oa_p_top",    "phase2",   "out_tap_p"),
    ("SO04", "refresh", "oa_p_bot",    "phase2",   "sense_out"),
    ("SO05", "refresh", "oa_n_top",    "phase1",   "vcm"),
    ("SO06", "refresh", "oa_n_bot",    "phase1",   "vbn_sink"),
    ("SO07", "refresh", "oa_n_top",    "phase2",   "out_tap_n"),
    ("SO08", "refresh", "oa_n_bot",    "phase2",   "sense_out"),
    ("SO09", "refresh", "ob_p_top",    "phase2",   "vcm"),
    ("SO10", "refresh", "ob_p_bot",    "phase2",   "vbn_sink"),
    ("SO11", "refresh", "ob_p_top",    "phase1",   "out_tap_p"),
    ("SO12", "refresh", "ob_p_bot",    "phase1",   "sense_out"),
    ("SO13", "refresh", "ob_n_top",    "phase2",   "vcm"),
    ("SO14", "refresh", "ob_n_bot",    "phase2",   "vbn_sink"),
    ("SO15", "refresh", "ob_n_top",    "phase1",   "out_tap_n"),
    ("SO16", "refresh", "ob_n_bot",    "phase1",   "sense_out"),
    ("SF01", "refresh", "fa_p_top",    "phase1",   "vw_ref"),
    ("SF02", "refresh", "fa_p_bot",    "phase1",   "vbp_load"),
    ("SF03", "refresh", "fa_p_top",    "phase2",   "first_tap_p"),
    ("SF04", "refresh", "fa_p_bot",    "phase2",   "sense_first"),
    ("SF05", "refresh", "fa_n_top",    "phase1",   "vw_ref"),
    ("SF06", "refresh", "fa_n_bot",    "phase1",   "vbp_load"),
    ("SF07", "refresh", "fa_n_top",    "phase2",   "first_tap_n"),
    ("SF08", "refresh", "fa_n_bot",    "phase2",   "sense_first"),
    ("SF09", "refresh", "fb_p_top",    "phase2",   "vw_ref"),
    ("SF10", "refresh", "fb_p_bot",    "phase2",   "vbp_load"),
    ("SF11", "refresh", "fb_p_top",    "phase1",   "first_tap_p"),
    ("SF12", "refresh", "fb_p_bot",    "phase1",   "sense_first"),
    ("SF13", "refresh", "fb_n_top",    "phase2",   "vw_ref"),
    ("SF14", "refresh", "fb_n_bot",    "phase2",   "vbp_load"),
    ("SF15", "refresh", "fb_n_top",    "phase1",   "first_tap_n"),
    ("SF16", "refresh", "fb_n_bot",    "phase1",   "sense_first"),
    ("ST1",  "tap",     "outp",        "preset_b", "out_tap_p"),
    ("ST2",  "tap",     "outn",        "preset_b", "out_tap_n"),
    ("ST3",  "tap",     "x1p",         "preset_b", "first_tap_p"),
    ("ST4",  "tap",     "x1n",         "preset_b", "first_tap_n"),
    ("SP1",  "preset",  "out_tap_p",   "preset",   "vcm"),
    ("SP2",  "preset",  "out_tap_n",   "preset",   "vcm"),
    ("SP3",  "preset",  "first_tap_p", "preset",   "vw_ref"),
    ("SP4",  "preset",  "first_tap_n", "preset",   "vw_ref"),
    ("SP5",  "preset",  "gate_out",    "preset",   "vbn_sink"),
    ("SP6",  "preset",  "gate_first",  "preset",   "vbp_load"),
]
for name, size, drain, gate, source in GATES:
    DEVICE[name + "N"] = (size + "_n", drain, gate, source)
    DEVICE[name + "P"] = (size + "_p", drain, COMPLEMENT[gate], source)

# Dummies are shorted to vss, so LVS drops them.
DUMMY = {"DL": ("input", "vss", "vss", "vss")}

#  name     size           top plate     bottom plate
CAPACITOR = {
    "CCP":  ("miller",      "s1p",         "outp"),
    "CCN":  ("miller",      "s1n",         "outn"),
    "CSOP": ("sense_out",   "out_tap_p",   "sense_out"),
    "CSON": ("sense_out",   "out_tap_n",   "sense_out"),
    "COAP": ("sense_out",   "oa_p_top",    "oa_p_bot"),
    "COAN": ("sense_out",   "oa_n_top",    "oa_n_bot"),
    "COBP": ("sense_out",   "ob_p_top",    "ob_p_bot"),
    "COBN": ("sense_out",   "ob_n_top",    "ob_n_bot"),
    "CSFP": ("sense_first", "first_tap_p", "sense_first"),
    "CSFN": ("sense_first", "first_tap_n", "sense_first"),
    "CFAP": ("sense_first", "fa_p_top",    "fa_p_bot"),
    "CFAN": ("sense_first", "fa_n_top",    "fa_n_bot"),
    "CFBP": ("sense_first", "fb_p_top",    "fb_p_bot"),
    "CFBN": ("sense_first", "fb_n_top",    "fb_n_bot"),
}

PORTS = ("inp inn outp outn sense_out gate_out sense_first gate_first vcm vw_ref vbn vbn_sink "
         "vbn_casc vbp_casc vbp_load phase1 phase2 preset vdd vss").split()
PROBED = ["x1p", "x1n"]

# ------------------------------------------------------------------------------
# Placement, bottom row first
# ------------------------------------------------------------------------------
# Each word places the next unit of a device.  Rows read left to right and
# each is mirrored about the axis with p and n exchanged.  Units right of the
# axis are drawn mirrored, so both halves match to the wire.  The switch rows
# sit between the amplifier's PMOS rows and the sinks, and the CMFB
# capacitors above the sinks, which keeps the loops' sense and gate lines
# short.  The Miller capacitors lie under the tail, beside s1p and s1n.
ROWS = [
    ("cmim", "CCP CCN"),
    ("nmos", "MT"),
    ("nmos", "DL M1P M1N M1N M1P M1P M1N M1N M1P DL"),
    ("nmos", "DL M1N M1P M1P M1N M1N M1P M1P M1N DL"),
    ("nmos", "M3P M3N M3P M3N M3P M3N M3P M3N M3P M3N M3P M3N"),
    ("pmos", "M5P M5N M5P M5N M5P M5N M5P M5N M5P M5N M5P M5N"),
    ("pmos", "M7P M7N M7P M7N M7P M7N M7P M7N M7P M7N M7P M7N"),
    ("pmos", "M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N M6P M6N"),
    ("pmos", "SO12P SO11P SO10P SO09P SO04P SO03P SO02P SO01P ST1P SP1P SP5P "
             "I3P SP2P ST2P SO05P SO06P SO07P SO08P SO13P SO14P SO15P SO16P"),
    ("pmos", "I1P SF12P SF11P SF10P SF09P SF04P SF03P SF02P SF01P ST3P SP3P SP6P "
             "SP4P ST4P SF05P SF06P SF07P SF08P SF13P SF14P SF15P SF16P I2P"),
    ("nmos", "I1N SF12N SF11N SF10N SF09N SF04N SF03N SF02N SF01N ST3N SP3N SP6N "
             "SP4N ST4N SF05N SF06N SF07N SF08N SF13N SF14N SF15N SF16N I2N"),
    ("nmos", "SO12N SO11N SO10N SO09N SO04N SO03N SO02N SO01N ST1N SP1N SP5N "
             "I3N SP2N ST2N SO05N SO06N SO07N SO08N SO13N SO14N SO15N SO16N"),
    ("nmos", "M8P M8N M8P M8N M8P M8N M8P M8N M8P M8N M8P M8N"),
    ("nmos", "M8N M8P M8N M8P M8N M8P M8N M8P M8N M8P M8N M8P"),
    ("cmim", "COAP CSOP CSON COAN"),
    ("cmim", "COBP CSFP CSFN COBN"),
    ("cmim", "CFBP CFAP CFAN CFBN"),
]

# The clock inverters at the switch rows' ends turn their gate taps
# outwards, so a rail strip faces the switches.
TURNED = {"I1N", "I1P", "I2N", "I2P"}

# ------------------------------------------------------------------------------
# Net classes
# ------------------------------------------------------------------------------
# A channel stacks its tracks by class from the row upwards: the clocks just
# above the gate taps, the row's rail, the quiet bias nets, then the signal
# nets.  Gate risers stay short and cross no signal track, and the rail
# parts every signal track from the clocks.  The clocks reach their rows
# through trunks at the switch rows' ends, never past the signal trunks.
CLOCKS = ["phase1", "phase1_b", "preset", "preset_b", "phase2", "phase2_b"]
QUIET = {"vcm", "vw_ref", "vbn", "vbn_sink", "vbn_casc", "vbp_casc", "vbp_load", "tail"}
RAILS = {"vss", "vdd"}
PARTNER = {"outp": "outn", "x1p": "x1n", "s1p": "s1n", "d5p": "d5n", "inp": "inn"}
PARTNER.update({n: p for p, n in list(PARTNER.items())})


def rank(net):
    return 0 if net in CLOCKS else 1 if net in RAILS else 2 if net in QUIET else 3


def partner(net):
    """The mirror image of a p or n net, or None for a net both sides share."""
    if net in PARTNER:
        return PARTNER[net]
    for p_form, n_form in (("_p_", "_n_"), ("_n_", "_p_")):
        if p_form in net:
            return net.replace(p_form, n_form)
    if net.endswith("_p") or net.endswith("_n"):
        return net[:-1] + ("n" if net.endswith("_p") else "p")
    return None


def is_p(net):
    return net in ("outp", "x1p", "s1p", "d5p", "inp") or "_p_" in net or net.endswith("_p")


# ------------------------------------------------------------------------------
# Layers and drawing rules, um
# ------------------------------------------------------------------------------
LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
         "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
         "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
         "nwell": (31, 0), "m3_pin": (30, 2), "m4_pin": (50, 2), "m3_text": (30, 25),
         "m4_text": (50, 25)}
WIRE      = 0.26    # Metal2 to Metal4 wires
PITCH     = 0.50    # track pitch in the crowded channels
SPREAD    = 1.00    # track pitch where a row has at most SPREAD_NETS nets
SPREAD_NETS = 8
TRUNK     = 1.00    # trunk pitch, wide against coupling over their length
VIA       = 0.19
CONT      = 0.16
UNIT_GAP  = 0.80    # gate tap to the next unit's active
TAP_X     = 0.45    # gate tap centre beyond the active
SWITCH_TAP_X = 1.0  # single-finger switches, against gate-to-plate coupling
ROW_GAP   = 1.0     # channel edge to the next row's tie
TIE_BELOW = 1.2     # tie top below the row's active
TIE_END   = 1.5     # tie beyond the row's outer units
CAP_GAP   = 3.0     # between capacitors of a row
CAP_CLEAR = 3.0     # capacitor top to the next row's tie

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
layer = {key: layout.layer(*value) for key, value in LAYER.items()}


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, x2 = min(x1, x2), max(x1, x2)
    top.shapes(layer[name]).insert(pya.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y, mirrored=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"PCell {name} is missing: is KLAYOUT_PATH the kit's?")
    placement = pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, pya.DVector(grid(x), grid(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), placement))
    return cell


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# A unit is one PCell instance.  Its strips alternate source, drain, source
# from the left.  Its fingers meet in a poly bar above the active, which
# ends in the gate tap on its right, or on its left when mirrored.

def unit_cell(size):
    kind, w, l, ng, unit = SIZE[size]
    params = {"w": microns(w / ng * unit), "l": microns(l), "ng": str(unit)}
    return layout.create_cell(kind, "SG13_dev", params)


def unit_geometry(size):
    """Active width, height and strip centres of one unit, from the PCell."""
    cell = unit_cell(size)
    strips = sorted({round(shape.dbbox().center().x, 3) for shape in cell.shapes(layout.layer(8, 0)).each()})
    activ = pya.DBox()
    for shape in cell.shapes(layout.layer(1, 0)).each():
        activ += shape.dbbox()
    return activ.width(), activ.height(), strips


terminals = []   # (row, net, x, y) on Metal1, where a Metal2 riser starts


def tap_x(size):
    """Gate tap centre beyond the active, farther out on a lone switch finger."""
    return SWITCH_TAP_X if SIZE[size][3] == 1 else TAP_X


def size_of(device):
    return (DEVICE.get(device) or DUMMY[device])[0]


def unit_width(device):
    """The unit's slot: active, gate tap and the gap to the next unit."""
    return unit_geometry(size_of(device))[0] + tap_x(size_of(device)) + UNIT_GAP


def draw_unit(row, device, x, y, mirrored):
    size, drain, gate, source = DEVICE.get(device) or DUMMY[device]
    kind, w, l, ng, unit = SIZE[size]
    width, height, strips = unit_geometry(size)
    slot = width + tap_x(size) + UNIT_GAP

    def at(u):
        return x + slot - u if mirrored else x + u

    pcell(kind, {"w": microns(w / ng * unit), "l": microns(l), "ng": str(unit)}, at(0), y, mirrored)
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        box("m1", at(strip - 0.145), y + height - 0.345, at(strip + 0.145), y + height - 0.055)
        terminals.append((row, net, at(strip), y + height - 0.2))

    # Gate bar, one contact above each finger and one on the tap
    tap = width + tap_x(size)
    bar_low, bar_high = y + height + 0.14, y + height + 0.50
    first = (strips[0] + strips[1]) / 2
    box("poly", at(min(0.34, first - 0.15)), bar_low, at(tap + 0.18), bar_high)
    box("m1", at(first - 0.13), bar_low + 0.07, at(tap + 0.145), bar_high - 0.07)
    contact_y = (bar_low + bar_high) / 2
    for finger in range(unit):
        square("cont", at((strips[finger] + strips[finger + 1]) / 2), contact_y, CONT)
    square("cont", at(tap), contact_y, CONT)
    terminals.append((row, gate, at(tap), contact_y))


# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# A p net and its n image share one track height when they stay on their own
# sides of the axis, so the two halves of a channel are mirror images.

def track_key(net):
    """Class first, then a pair under its p name."""
    other = partner(net)
    return (rank(net), other if other and not is_p(net) else net)


def channel_slots(places):
    """Tracks from the row up, each a net or a mirrored p and n pair."""
    slots, taken = [], set()
    for net in sorted(places, key=track_key):
        if net in taken:
            continue
        other = partner(net)
        if other in places and other not in taken:
            left, right = (net, other) if is_p(net) else (other, net)
            if max(places[left]) < -0.3 and min(places[right]) > 0.3:
                slots.append((left, right))
                taken.update(slots[-1])
                continue
        slots.append((net,))
        taken.add(net)
    return slots


def places_of(points, number):
    places = {}
    for row, net, x, _ in points:
        if row == number:
            places.setdefault(net, []).append(x)
    return places


def channel_tracks(slots, low):
    pitch = SPREAD if len(slots) <= SPREAD_NETS else PITCH
    channel = {net: low + index * pitch for index, slot in enumerate(slots) for net in slot}
    return channel, low + len(slots) * pitch


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Each capacitor's bottom plate leaves through a Metal5 tab on its lower
# left, and its top plate through a TopMetal1 tab on its lower right, down to
# a Metal5 pad under a TopVia1.  Both drop to the channel below on Metal4.

placed = {}
rows = []        # (kind, bottom, top of devices, left, right, channel)
cap_stubs = []   # (row, net, x, y of the Metal4 riser's top)
y = 0.0


def draw_capacitors(number, names, y):
    sides = [SIZE[CAPACITOR[name][0]][1] for name in names]
    total = sum(sides) + CAP_GAP * (len(names) - 1)
    height = max(sides)
    nets = sorted({net for name in names for net in CAPACITOR[name][1:]})
    base = y + len(nets) * SPREAD + 0.5 + 3.6
    x = -total / 2
    for index, name in enumerate(names):
        size, top_net, bottom_net = CAPACITOR[name]
        side = SIZE[size][1]
        mirrored = index >= len(names) / 2
        pcell("cmim", {"w": microns(side), "l": microns(side)}, x, base)
        bottom_x = x + side - 1.0 if mirrored else x + 1.0
        top_x = x + 0.45 + 0.85 if mirrored else x + side - 0.45 - 0.85

        # Bottom plate tab
        box("m5", bottom_x - 0.5, base - 2.0, bottom_x + 0.5, base - 0.5)
        square("v4", bottom_x, base - 1.6, VIA)
        cap_stubs.append((number, bottom_net, bottom_x, base - 1.6))

        # Top plate tab, TopVia1 and its Metal5 pad
        box("tm1", top_x - 0.85, base - 3.4, top_x + 0.85, base + 0.45 + 1.0)
        square("tv1", top_x, base - 2.7, 0.42)
        box("m5", top_x - 0.5, base - 3.2, top_x + 0.5, base - 2.2)
        square("v4", top_x, base - 2.45, VIA)
        cap_stubs.append((number, top_net, top_x, base - 2.45))
        x += side + CAP_GAP
    slots = channel_slots(places_of(cap_stubs, number))
    channel = {net: y + index * SPREAD for index, slot in enumerate(slots) for net in slot}
    rows.append(("cmim", base, base + height, -total / 2, total / 2, channel))
    return base + height + CAP_CLEAR


for number, (kind, words) in enumerate(ROWS):
    names = words.split()
    if kind == "cmim":
        y = draw_capacitors(number, names, y)
        continue
    widths = [unit_width(name) for name in names]
    flips = [(index >= len(names) / 2) != (name in TURNED) for index, name in enumerate(names)]
    total = sum(widths) + UNIT_GAP * sum(1 for index in range(1, len(names)) if flips[index - 1] and not flips[index])
    left = -total / 2
    height = max(unit_geometry(size_of(name))[1] for name in names)

    # Tie strip under the row, joined to its rail through the channel at both ends
    tie_top = y - TIE_BELOW
    tie_left, tie_right = left - TIE_END, left + total + TIE_END
    if kind == "nmos":
        pcell("ptap1", {"w": microns(tie_right - tie_left), "l": "0.78u"}, tie_left, tie_top - 0.78)
        rail, tie_mid = "vss", tie_top - 0.39
    else:
        pcell("ntap1", {"w": microns(tie_right - tie_left), "l": "1u"}, tie_left, tie_top - 1.0)
        rail, tie_mid = "vdd", tie_top - 0.5
    terminals.append((number, rail, tie_left + 0.8, tie_mid))
    terminals.append((number, rail, tie_right - 0.8, tie_mid))

    # Units right of the axis are mirrored; an odd row's middle unit is not
    x = left
    for index, (name, width, mirrored) in enumerate(zip(names, widths, flips)):
        if index and flips[index - 1] and not mirrored:
            x += UNIT_GAP
        placed[name] = placed.get(name, 0) + 1
        draw_unit(number, name, x, y, mirrored)
        x += width

    # Channel above the row
    channel, channel_high = channel_tracks(channel_slots(places_of(terminals, number)),
                                           y + height + 0.5 + 0.6)
    rows.append((kind, y, y + height + 0.5, tie_left, tie_right, channel))
    y = channel_high + ROW_GAP + TIE_BELOW + 1.0

for name, (size, *_) in DEVICE.items():
    kind, w, l, ng, unit = SIZE[size]
    if placed.get(name, 0) * unit != ng:
        raise SystemExit(f"{name} has {placed.get(name, 0)} units placed, needs {ng // unit}")

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
# One NWell holds every PMOS row and its channel.

pmos_rows = [row for row in rows if row[0] == "pmos"]
well_low = pmos_rows[0][1] - TIE_BELOW - 1.0 - 0.6
well_high = pmos_rows[-1][2] + 0.6
well_left = min(row[3] for row in pmos_rows) - 0.6
well_right = max(row[4] for row in pmos_rows) + 0.6
box("nwell", well_left, well_low, well_right, well_high)

# ------------------------------------------------------------------------------
# Risers and tracks
# ------------------------------------------------------------------------------

spans = {}       # (row, net): [low x, high x]


def reach(row, net, x):
    low, high = spans.get((row, net), (x, x))
    spans[(row, net)] = (min(low, x), max(high, x))


for row, net, x, y0 in terminals:
    channel = rows[row][5]
    square("v1", x, y0, VIA)
    box("m2", x - WIRE / 2, y0 - VIA / 2 - 0.05, x + WIRE / 2, channel[net] + VIA / 2 + 0.05)
    square("v2", x, channel[net], VIA)
    reach(row, net, x)

for row, net, x, y0 in cap_stubs:
    channel = rows[row][5]
    box("m4", x - WIRE / 2, channel[net] - VIA / 2 - 0.05, x + WIRE / 2, y0 + VIA / 2 + 0.05)
    square("v3", x, channel[net], VIA)
    reach(row, net, x)

# ------------------------------------------------------------------------------
# Trunks
# ------------------------------------------------------------------------------
# A net in more than one channel, and every port, gets Metal4 trunks.  The
# loops' sense and gate lines run up the axis, where no clock passes, and
# join their rows the shortest way.  Every other trunk comes in a mirrored
# pair: a p net's lies left and its n image's at the mirrored place on the
# right, and a net both sides share takes both.  The clocks lie innermost,
# beside the switch rows' ends, and the rails part them from the pairs.

AXIS = {"gate_first": -1.5, "sense_first": -0.5, "gate_out": 0.5, "sense_out": 1.5}

channels_of = {}
for (row, net), (low, high) in spans.items():
    channels_of.setdefault(net, []).append(row)

switch_rows = {row for net in CLOCKS for row in channels_of.get(net, [])}
clock_edge = max(max(abs(rows[row][3]), abs(rows[row][4])) for row in switch_rows) + 1.5
edge = max(max(abs(row[3]), abs(row[4])) for row in rows) + 2.0

trunk_x = {net: [x] for net, x in AXIS.items()}     # net: [x of each trunk]
for index, net in enumerate(CLOCKS):
    trunk_x[net] = [-clock_edge - index * TRUNK, clock_edge + index * TRUNK]
edge = max(edge, clock_edge + len(CLOCKS) * TRUNK)


def trunk_order(net):
    """Rails first as the clocks' shield, then pairs, then quiet nets."""
    group = 0 if net in RAILS else 1 if partner(net) in channels_of else 2
    return (group, min(net, partner(net) or net), net)


needed = [net for net in channels_of
          if net not in trunk_x and (len(channels_of[net]) > 1 or net in PORTS)]
slot = 0
for net in sorted(needed, key=trunk_order):
    if net in trunk_x:
        continue
    other = partner(net)
    if other in needed:
        p_net, n_net = (net, other) if is_p(net) else (other, net)
        trunk_x[p_net] = [-edge - slot * TRUNK]
        trunk_x[n_net] = [edge + slot * TRUNK]
    else:
        trunk_x[net] = [-edge - slot * TRUNK, edge + slot * TRUNK]
    slot += 1

for (row, net), (low, high) in spans.items():
    track = rows[row][5][net]
    for x in trunk_x.get(net, []):
        low, high = min(low, x), max(high, x)
        square("v3", x, track, VIA)
    middle = (low + high) / 2
    low, high = min(low, middle - 0.2), max(high, middle + 0.2)
    box("m3", low - VIA / 2 - 0.05, track - WIRE / 2, high + VIA / 2 + 0.05, track + WIRE / 2)

for net, places in trunk_x.items():
    tracks = [rows[row][5][net] for row in channels_of[net]]
    low, high = min(tracks), max(max(tracks), min(tracks) + 0.4)
    for x in places:
        box("m4", x - WIRE / 2, low - VIA / 2 - 0.05, x + WIRE / 2, high + VIA / 2 + 0.05)

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
# Ports are labelled on their first trunk.  The nets that benches probe carry
# a text label on one of their tracks.

for net in PORTS:
    x = trunk_x[net][0]
    tracks = [rows[row][5][net] for row in channels_of[net]]
    low = min(tracks)
    box("m4_pin", x - WIRE / 2, low - VIA / 2 - 0.05, x + WIRE / 2, low + VIA / 2 + 0.05)
    top.shapes(layer["m4_pin"]).insert(pya.DText(net, pya.DTrans(grid(x), grid(low))))

for net in PROBED:
    row = channels_of[net][0]
    track = rows[row][5][net]
    low, high = spans[(row, net)]
    top.shapes(layer["m3_text"]).insert(pya.DText(net, pya.DTrans(grid(low), grid(track))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"ota: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, written to {OUTPUT}")
