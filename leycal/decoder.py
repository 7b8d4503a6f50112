# ---------------------------------------------------------------------------
# decoder.py                   switch-level trace of the DECC tree
# ---------------------------------------------------------------------------
"""Which string node the decc_dac tree connects to TAP, for every code.

Each MOS switch of the subcircuit conducts when an NMOS gate is high or a
PMOS gate is low; the trace follows conducting switches from TAP to the string.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from leycal.measure import MeasureError

BITS = 10
CODES = 1 << BITS
SWITCH = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_hv_nmos|sg13_hv_pmos)\b", re.I)


def string_index(node):
    """Position of a string node (0 = VSS, 1024 = VEXC), or None for a tree node."""
    fixed = {"vss": 0, "vref": CODES // 2, "vref1": CODES // 2 + 1, "vexc": CODES}
    name = node.lower()
    if name in fixed:
        return fixed[name]
    match = re.fullmatch(r"s(\d+)", name)
    return int(match[1]) if match else None


def read_switches(path):
    """(drain, gate, source, is_nmos) of every MOS in the decc_dac subcircuit."""
    text = Path(path).read_text()
    body = re.search(r"^\.subckt\s+decc_dac\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise MeasureError(f"{path}: no decc_dac subcircuit")
    switches = []
    for line in body[1].splitlines():
        match = SWITCH.match(line.strip())
        if match:
            drain, gate, source, model = match.groups()
            switches.append((drain.lower(), gate.lower(), source.lower(), model.lower().endswith("nmos")))
    if not switches:
        raise MeasureError(f"{path}: no switches in decc_dac")
    return switches


def gate_level(gate, code):
    match = re.fullmatch(r"d(b?)(\d+)", gate)
    if not match:
        raise MeasureError(f"switch gate {gate!r} is not a code line")
    bit = (code >> int(match[2])) & 1
    return bit ^ 1 if match[1] else bit


def selected_node(switches, code):
    """The one string node that TAP reaches at this code."""
    links = defaultdict(list)
    for drain, gate, source, is_nmos in switches:
        if gate_level(gate, code) == (1 if is_nmos else 0):
            links[drain].append(source)
            links[source].append(drain)
    seen, stack, reached = {"tap"}, ["tap"], set()
    while stack:
        node = stack.pop()
        index = string_index(node)
        if index is not None:
            reached.add(index)
            continue
        for other in links[node]:
            if other not in seen:
                seen.add(other)
                stack.append(other)
    if len(reached) != 1:
        raise MeasureError(f"code {code} connects TAP to string nodes {sorted(reached)}")
    return reached.pop()


def decode_all(path):
    switches = read_switches(path)
    return [selected_node(switches, code) for code in range(CODES)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "netlist/decc_dac.sp"
    try:
        nodes = decode_all(path)
    except MeasureError as error:
        print(f"error: decoder: {error}", file=sys.stderr)
        return 1
    wrong = sum(node != code for code, node in enumerate(nodes))
    print(f"codes_traced = {len(nodes)}")
    print(f"codes_misrouted = {wrong}")
    return 0 if wrong == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
