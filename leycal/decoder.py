# ---------------------------------------------------------------------------
# decoder.py                   switch-level trace of the DECC tree
# ---------------------------------------------------------------------------
"""Which string node the DECC tree connects to TAP for every code, as leycal_afe wires it.

The channel is flattened from netlist/leycal_afe.sp and the leaves decc_dac and
ls_up. Every tree gate must be driven by a level shifter whose input is a code
pin lg_d0 to lg_d9; a MOS switch conducts when an NMOS gate is high or a PMOS
gate is low.
"""

import re
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

from leycal.measure import MeasureError

BITS = 10
CODES = 1 << BITS
TOP = "leycal_afe"
DAC = "decc_dac"
SHIFTER = "ls_up"
SHIFTER_OUTPUTS = {"y": 0, "yb": 1}
CODE_PIN = re.compile(r"lg_d(\d+)")
NMOS = re.compile(r"sg13_(hv|lv)_nmos")
PMOS = re.compile(r"sg13_(hv|lv)_pmos")
UNIT = "rppd"

Subcircuit = namedtuple("Subcircuit", "ports instances")
Instance = namedtuple("Instance", "path nets cell")
Tree = namedtuple("Tree", "switches lines string tap")


# ---------------------------------------------------------------- netlist text

def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(path):
    """{name: Subcircuit} of every .subckt in a file; only X instances are kept."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found, current = {}, None
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"{path}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = found[words[1]] = Subcircuit(ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(nets) < 2:
                raise MeasureError(f"{path}: instance without nets: {line}")
            current.instances.append(Instance(words[0], nets[:-1], nets[-1]))
    return found


def flatten(subcircuits, top):
    """Primitive devices and subcircuit instances of top, every net named as in top.

    Returns (devices, instances); a net inside an instance is prefixed by the
    instance path (xdac.tn1_0), and an instance carries {port: net}.
    """
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top}")
    devices, instances = [], []

    def expand(name, prefix, bind):
        for instance in subcircuits[name].instances:
            nets = [bind.get(net, prefix + net) for net in instance.nets]
            path = prefix + instance.path
            if instance.cell not in subcircuits:
                devices.append(Instance(path, nets, instance.cell))
                continue
            ports = subcircuits[instance.cell].ports
            if len(ports) != len(nets):
                raise MeasureError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {instance.cell}")
            mapping = dict(zip(ports, nets))
            instances.append(Instance(path, mapping, instance.cell))
            expand(instance.cell, path + ".", mapping)

    expand(top, "", {port: port for port in subcircuits[top].ports})
    return devices, instances


# ---------------------------------------------------------------- channel

def string_chain(units, bottom, top):
    """Nets of the resistor string from bottom to top, one unit between neighbours."""
    ends = defaultdict(list)
    for number, (plus, minus) in enumerate(units):
        ends[plus].append((number, minus))
        ends[minus].append((number, plus))
    chain, used, net = [bottom], set(), bottom
    while net != top:
        onward = [(number, other) for number, other in ends[net] if number not in used]
        if len(onward) != 1:
            raise MeasureError(f"the string branches or stops at {net} after {len(chain) - 1} units")
        number, net = onward[0]
        used.add(number)
        chain.append(net)
    if len(chain) != CODES + 1 or len(used) != len(units):
        raise MeasureError(f"the string has {len(chain) - 1} units from {bottom} to {top}, expected {CODES}")
    return chain


def code_lines(gates, instances):
    """{gate net: (bit, inverted)} from the level shifter that drives each tree gate."""
    drivers = defaultdict(list)
    for instance in instances:
        if instance.cell == SHIFTER:
            for port, inverted in SHIFTER_OUTPUTS.items():
                drivers[instance.nets[port]].append((instance, inverted))
    lines = {}
    for gate in sorted(gates):
        driving = drivers.get(gate, [])
        if len(driving) != 1:
            raise MeasureError(f"tree gate net {gate} is driven by {len(driving)} level-shifter outputs, expected 1")
        shifter, inverted = driving[0]
        pin = CODE_PIN.fullmatch(shifter.nets["a"])
        if not pin or int(pin[1]) >= BITS:
            raise MeasureError(f"tree gate net {gate} comes from {shifter.path} on {shifter.nets['a']}, not a code pin")
        lines[gate] = (int(pin[1]), inverted)
    return lines


def trace(afe="netlist/leycal_afe.sp", leaves=None):
    """The decc_dac tree as the channel wires it."""
    afe = Path(afe)
    leaves = Path(leaves) if leaves is not None else afe.parent
    subcircuits = read_subcircuits(afe)
    if TOP not in subcircuits:
        raise MeasureError(f"{afe}: no {TOP} subcircuit")
    for leaf in (DAC, SHIFTER):
        found = read_subcircuits(leaves / f"{leaf}.sp")
        if leaf not in found:
            raise MeasureError(f"{leaves / leaf}.sp: no {leaf} subcircuit")
        subcircuits[leaf] = found[leaf]
    devices, instances = flatten(subcircuits, TOP)

    dacs = [instance for instance in instances if instance.cell == DAC]
    if len(dacs) != 1:
        raise MeasureError(f"{afe}: {len(dacs)} {DAC} instances, expected 1")
    dac = dacs[0]
    inside = [device for device in devices if device.path.startswith(dac.path + ".")]

    switches = []
    for device in inside:
        if NMOS.fullmatch(device.cell) or PMOS.fullmatch(device.cell):
            drain, gate, source = device.nets[:3]
            switches.append((drain, gate, source, bool(NMOS.fullmatch(device.cell))))
    if not switches:
        raise MeasureError(f"no switches in {dac.path}")
    units = [tuple(device.nets[:2]) for device in inside if device.cell == UNIT]
    string = string_chain(units, dac.nets["vss"], dac.nets["vexc"])
    lines = code_lines({gate for _, gate, _, _ in switches}, instances)
    return Tree(switches, lines, string, dac.nets["tap"])


def selected_node(tree, code):
    """Position on the string (0 = VSS, 1024 = VEXC) of the one node that TAP reaches at this code."""
    return reach(links(tree), tree, code)


def links(tree):
    """{net: [(other net, bit, level that closes the switch)]} of the tree's switches."""
    found = defaultdict(list)
    for drain, gate, source, is_nmos in tree.switches:
        bit, inverted = tree.lines[gate]
        closing = int(is_nmos) ^ inverted
        found[drain].append((source, bit, closing))
        found[source].append((drain, bit, closing))
    return found


def reach(switches, tree, code):
    position = {net: index for index, net in enumerate(tree.string)}
    seen, stack, reached = {tree.tap}, [tree.tap], set()
    while stack:
        net = stack.pop()
        if net in position:
            reached.add(position[net])
            continue
        for other, bit, closing in switches.get(net, ()):
            if (code >> bit) & 1 == closing and other not in seen:
                seen.add(other)
                stack.append(other)
    if len(reached) != 1:
        raise MeasureError(f"code {code} connects TAP to string nodes {sorted(reached)}")
    return reached.pop()


def decode_all(afe="netlist/leycal_afe.sp", leaves=None):
    """String node of every code 0 to 1023, and the traced tree."""
    tree = trace(afe, leaves)
    switches = links(tree)
    return [reach(switches, tree, code) for code in range(CODES)], tree


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2:
        print("usage: python3 -m leycal.decoder [leycal_afe.sp [leaf folder]]", file=sys.stderr)
        return 2
    try:
        nodes, _ = decode_all(*argv)
    except MeasureError as error:
        print(f"error: decoder: {error}", file=sys.stderr)
        return 1
    wrong = sum(node != code for code, node in enumerate(nodes))
    print(f"codes_traced = {len(nodes)}")
    print(f"codes_misrouted = {wrong}")
    return 0 if wrong == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
