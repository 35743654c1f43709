# ==============================================================================
# merge_extracted.py : joins the fingers of Magic's extracted MOSFETs
# ==============================================================================
# Magic writes each finger of a drawn MOSFET as its own instance.  Fingers
# with the same model, gate, bulk, unordered drain-source pair, l and finger
# width become one instance: w summed, ng the finger count, ad/as/pd/ps
# summed per node whichever way round each finger was drawn, no m=.  Every
# other line is written as Magic wrote it, each capacitor with both nodes
# and each cap_cmim as its own instance.
#
# The kit's sg13_lv_* and sg13_hv_* subcircuits (sg13g2_moslv_mod.lib,
# sg13g2_moshv_mod.lib) pass ng to PSP 103 as nf.  PSP takes w as the total
# width (finger width w/nf, SWGEO = 1 in the kit's cards), divides
# as/ad/ps/pd by nf per finger and multiplies every current and charge by
# nf, so w and the junction figures are totals.  Given as > 0 the subcircuit
# passes the areas through with no ng correction of its own.
#
# Hazard: the kit's LV cards set the outer fringe cfrw to 2e-16/ng (NMOS)
# and 1e-16/ng (PMOS) F per um of finger width, so a device of ng fingers
# carries one finger's fringe, not ng fingers'.  Merged alone, a device of n
# fingers would have (n - 1) fingers' fringe less gate-drain and as much
# less gate-source capacitance than Magic's separate fingers, about 226 fF
# over the ota, which moved amp_loop's differential margin by 0.8 degrees.
# So each merged LV device gets that difference back as one fixed
# capacitor from gate to drain and one from gate to source, named
# Cfringe_*.  The fringe is bias-free in PSP, so the capacitors are exact.
# The HV cards scale cfrw by pre_layout, which Magic writes as 0.

# Usage: merge_extracted.py MAGIC_NETLIST MERGED_NETLIST

import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

# ------------------------------------------------------------------------------
# Netlist grammar
# ------------------------------------------------------------------------------

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
SIZE_KEYS  = ("w", "l", "ad", "as", "pd", "ps")
FRINGE     = {"sg13_lv_nmos": Decimal("2e-16"), "sg13_lv_pmos": Decimal("1e-16")}   # F per um, cfrw * ng

SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3",
         "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
NAME   = re.compile(r"^[A-Za-z0-9_.\[\]<>:/#$!|-]+$")
PARAM  = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")


class MergeError(Exception):
    """A line that the merge cannot read."""


def number(text, where):
    """SPICE number with an optional scale suffix, exact."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation:
        raise MergeError(f"{where}: '{text}' is not a number") from None
    suffix = (match.group(2) or "").lower()
    return value * Decimal(SCALE[suffix]) if suffix else value


def spelled(value, unit):
    """Decimal written in one scale suffix, no exponent."""
    text = format((value / Decimal(SCALE[unit])).normalize(), "f")
    return text + unit


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Joins '+' continuations; yields (first line number, physical lines)."""
    current = None
    for number_, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if current is None or current[1][0].lstrip()[:1] in ("", "*"):
                raise MergeError(f"line {number_}: continuation with nothing to continue")
            current[1].append(line)
            continue
        if current is not None:
            yield current
        current = (number_, [line])
    if current is not None:
        yield current


class Finger:
    """One extracted MOSFET instance."""

    def __init__(self, name, nodes, model, params, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.where = where
        values = {}
        self.extras = []
        for key, raw in params:
            lower = key.lower()
            if lower in values or any(lower == k.lower() for k, _ in self.extras):
                raise MergeError(f"{where}: {key} given twice")
            if lower == "m":
                raise MergeError(f"{where}: m= on a MOSFET; Magic writes none")
            if lower in SIZE_KEYS or lower == "ng":
                values[lower] = number(raw, where)
            else:
                self.extras.append((key, raw))
        missing = [key for key in SIZE_KEYS if key not in values]
        if missing:
            raise MergeError(f"{where}: MOSFET without {', '.join(missing)}")
        self.fingers = values.get("ng", Decimal(1))
        if self.fingers != self.fingers.to_integral_value() or self.fingers < 1:
            raise MergeError(f"{where}: ng={self.fingers} is not a finger count")
        self.w = values["w"]
        self.l = values["l"]
        self.l_raw = dict((k.lower(), v) for k, v in params)["l"]
        self.finger_width = self.w / self.fingers
        self.area = {"d": values["ad"], "s": values["as"]}
        self.perimeter = {"d": values["pd"], "s": values["ps"]}

    def key(self):
        return (self.model, self.gate, self.bulk, tuple(sorted((self.drain, self.source))),
                self.l, self.finger_width, tuple(self.extras))

    def at_node(self, node):
        """Area and perimeter of this finger's terminal on node."""
        side = "d" if node == self.drain else "s"
        return self.area[side], self.perimeter[side]


def split_instance(tokens, where):
    """X line: name, nodes, model, parameter pairs."""
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    params = []
    for token in tokens[first_param:]:
        match = PARAM.match(token)
        if not match:
            raise MergeError(f"{where}: '{token}' is not a parameter")
        params.append((match.group(1), match.group(2)))
    positional = tokens[1:first_param]
    if len(positional) < 2:
        raise MergeError(f"{where}: instance without nodes and model")
    nodes, model = positional[:-1], positional[-1]
    for node in nodes + [model]:
        if not NAME.match(node):
            raise MergeError(f"{where}: '{node}' is not a node or model name")
    return nodes, model, params


def check_two_terminal(tokens, where, kind):
    """C or R line: name, two nodes, a value, optional parameters."""
    if len(tokens) < 4:
        raise MergeError(f"{where}: {kind} needs two nodes and a value")
    for node in tokens[1:3]:
        if not NAME.match(node) or "=" in node:
            raise MergeError(f"{where}: '{node}' is not a node name")
    number(tokens[3], where)
    for token in tokens[4:]:
        if not PARAM.match(token):
            raise MergeError(f"{where}: '{token}' is not a parameter")


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def merged_line(group):
    """One instance for a group of parallel fingers."""
    first = group[0]
    drain, source = first.drain, first.source
    if drain == source:
        area = {"d": sum(f.area["d"] for f in group), "s": sum(f.area["s"] for f in group)}
        perimeter = {"d": sum(f.perimeter["d"] for f in group), "s": sum(f.perimeter["s"] for f in group)}
    else:
        area = {side: sum(f.at_node(node)[0] for f in group) for side, node in (("d", drain), ("s", source))}
        perimeter = {side: sum(f.at_node(node)[1] for f in group) for side, node in (("d", drain), ("s", source))}
    width = sum(f.w for f in group)
    fingers = sum(f.fingers for f in group)
    fields = [first.name, drain, first.gate, source, first.bulk, first.model,
              f"ad={spelled(area['d'], 'p')}", f"pd={spelled(perimeter['d'], 'u')}",
              f"as={spelled(area['s'], 'p')}", f"ps={spelled(perimeter['s'], 'u')}",
              f"w={spelled(width, 'u')}", f"l={first.l_raw}", f"ng={int(fingers)}"]
    fields += [f"{key}={raw}" for key, raw in first.extras]
    lines = [" ".join(fields)]

    fringe = FRINGE.get(first.model, Decimal(0)) * (len(group) - 1) * first.finger_width / Decimal("1e-6")
    if fringe:
        lines += [f"Cfringe_d_{first.name} {first.gate} {drain} {spelled(fringe, 'f')}",
                  f"Cfringe_s_{first.name} {first.gate} {source} {spelled(fringe, 'f')}"]
    return lines


def merge(text, source_name="Magic's netlist"):
    """Merged netlist text and (fingers, instances) counts."""
    out = []
    groups = {}
    in_subckt = done = False
    for line_number, physical in logical_lines(text):
        where = f"line {line_number}"
        joined = " ".join([physical[0]] + [p[1:] for p in physical[1:]])
        tokens = joined.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(physical)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if in_subckt or done:
                raise MergeError(f"{where}: a second .subckt; the netlist must be one flat cell")
            if len(tokens) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            in_subckt = True
            out.append(physical)
            continue
        if head == ".ends":
            if not in_subckt:
                raise MergeError(f"{where}: .ends outside a .subckt")
            in_subckt, done = False, True
            out.append(physical)
            continue
        if head == ".end":
            out.append(physical)
            continue
        if not in_subckt:
            raise MergeError(f"{where}: element outside the .subckt: {joined.strip()}")
        letter = head[0]
        if letter == "x":
            nodes, model, params = split_instance(tokens, where)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MergeError(f"{where}: MOSFET with {len(nodes)} nodes, not 4")
                finger = Finger(tokens[0], nodes, model, params, where)
                group = groups.get(finger.key())
                if group is None:
                    groups[finger.key()] = group = []
                    out.append(group)
                group.append(finger)
                continue
            out.append(physical)
        elif letter == "c":
            check_two_terminal(tokens, where, "capacitor")
            out.append(physical)
        elif letter == "r":
            check_two_terminal(tokens, where, "resistor")
            out.append(physical)
        else:
            raise MergeError(f"{where}: unknown element '{tokens[0]}'")
    if in_subckt or not done:
        raise MergeError("netlist has no complete .subckt ... .ends")

    fingers = sum(len(group) for group in groups.values())
    lines = [f"* Generated by scripts/merge_extracted.py from {source_name}: do not edit",
             f"* {fingers} MOSFET fingers merged into {len(groups)} instances"]
    for item in out:
        if isinstance(item, list) and item and isinstance(item[0], Finger):
            lines.extend(merged_line(item))
        else:
            lines.extend(item)
    return "\n".join(lines) + "\n", (fingers, len(groups))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) != 3:
        print("usage: merge_extracted.py MAGIC_NETLIST MERGED_NETLIST", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text, (fingers, instances) = merge(source.read_text(), f"Magic's netlist {source}")
    except MergeError as error:
        print(f"merge_extracted.py: {source}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"merge_extracted.py: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"merge_extracted.py: {fingers} MOSFET fingers into {instances} instances, wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
