"""dml_topology: every DML gate in a netlist from the kit's KLayout LVS, and the rules DML.1 to DML.5.

    klayout -b -r decks/dml_topology.py -rd netlist=CELL_extracted.cir -rd report=CELL.lyrdb
        [-rd top=NAME] [-rd mode=CLK:1,CLKB:0 | -rd mode=none] [-rd scope=cell | -rd scope=block]
        [-rd cells=rules/dml_cells.toml] [-rd rules=rules/dml.toml] [-rd supplies=VDD:1,VSS:0]

The same keys work as KEY=VALUE arguments to a Python that has the klayout module.
Exit status: 0 silent, 1 findings, 2 an input that cannot be read or a gate that cannot be decided.
"""

import re
import sys
from collections import Counter, defaultdict, deque
from fractions import Fraction
from itertools import product
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

KEYS = ("netlist", "report", "top", "mode", "scope", "cells", "rules", "supplies")
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cotter.files import load_toml  # noqa: E402
from decks import command  # noqa: E402

TOPOLOGIES = ("type_a_footless", "type_a_footed", "type_b_headless", "type_b_headed")
TOPOLOGY_NAMES = {"type_a_footless": "footless Type-A", "type_a_footed": "footed Type-A",
                  "type_b_headless": "headless Type-B", "type_b_headed": "headed Type-B"}
RULES = {
    "DML.1": "precharge on output: a precharge device is a PMOS from VDD to the gate's output, "
             "a predischarge device an NMOS from VSS to it",
    "DML.2": "self-restore fraction: summed self-restore width at most F times the summed evaluation width",
    "DML.3": "cascade: no DML gate takes an input that sits at its evaluating level during precharge",
    "DML.4": "clock phase: the precharge device is off, and a footer or header on, at the mode ports' static levels",
    "DML.5": "gate count: each cell holds the DML gates by topology that rules/dml_cells.toml states, a kit cell none",
}
INFO = {
    "gates": "each DML gate found, with its topology, devices and self-restore fraction",
    "requirements": "cell inputs into footless or headless gates, and the level they must hold during precharge",
    "not_classified": "channel-connected groups with a clocked device, or not complementary, that are not DML gates",
}
# gates of one group that are tried exhaustively in the complementarity check
MAX_INPUTS = 12


class DeckError(Exception):
    pass


# options

def read_options(given):
    options = {key: given[key] for key in KEYS if given.get(key) not in (None, "")}
    for key in ("netlist", "report"):
        if key not in options:
            raise DeckError(f"-rd {key}=... is required")
    options.setdefault("cells", str(ROOT / "rules/dml_cells.toml"))
    options.setdefault("rules", str(ROOT / "rules/dml.toml"))
    options.setdefault("supplies", "VDD:1,VSS:0")
    options.setdefault("scope", "block")
    if options["scope"] not in ("cell", "block"):
        raise DeckError(f"scope must be cell or block, found {options['scope']!r}")
    return options


def parse_levels(text, what):
    levels = {}
    for part in text.split(","):
        name, colon, level = part.strip().partition(":")
        if not name or not colon or level not in ("0", "1"):
            raise DeckError(f"{what} must read NAME:0 or NAME:1, comma-separated, found {text!r}")
        if name.upper() in levels:
            raise DeckError(f"{what} names {name} twice")
        levels[name.upper()] = int(level)
    return levels


def read_fraction(path):
    sizing = load_toml(path, "sizing rules", DeckError).get("sizing", {})
    value = sizing.get("self_restore_max_fraction")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value <= 1:
        raise DeckError(f"{path}: [sizing] self_restore_max_fraction must be a number in (0, 1], found {value!r}")
    return Fraction(str(value))


def read_cells(path):
    table = {}
    for name, row in load_toml(path, "cell table", DeckError).items():
        gates = row.get("gates") if isinstance(row, dict) else None
        if not isinstance(gates, dict) or any(key not in TOPOLOGIES for key in gates):
            raise DeckError(f"{path}: [{name}] gates must be a table of {', '.join(TOPOLOGIES)}")
        if any(isinstance(count, bool) or not isinstance(count, int) or count < 0 for count in gates.values()):
            raise DeckError(f"{path}: [{name}] gate counts must be whole numbers")
        pin, level = row.get("mode_pin"), row.get("level")
        if not isinstance(pin, str) or level not in (0, 1) or isinstance(level, bool):
            raise DeckError(f"{path}: [{name}] needs mode_pin and a level of 0 or 1")
        table[name.lower()] = {"gates": {key: gates.get(key, 0) for key in TOPOLOGIES}, "mode": {pin.upper(): level}}
    return table


# netlist

class Mos:
    def __init__(self, key, name, kind, gate, ends, width, owner):
        self.key, self.name, self.kind, self.gate, self.ends = key, name, kind, gate, ends
        self.width, self.owner = width, owner

    def other(self, net):
        return self.ends[1] if self.ends[0] == net else self.ends[0]

    def __repr__(self):
        return f"{self.name} ({'p' if self.kind == 'p' else 'n'}mos {self.ends[0]} {self.gate} {self.ends[1]})"


def read_netlist(path):
    if not Path(path).is_file():
        raise DeckError(f"netlist {path} not found")
    # KLayout's reader drops M= on a subcircuit instance with a warning
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        if re.match(r"\s*X", line, re.I) and re.search(r"\bM\s*=", line, re.I):
            raise DeckError(f"{path}:{number}: a multiplier on a subcircuit instance is not read; flatten it first")
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader())
    except Exception as cause:
        raise DeckError(f"cannot parse netlist {path}: {str(cause).splitlines()[0]}")
    if not list(netlist.each_circuit()):
        raise DeckError(f"netlist {path} holds no circuit")
    return netlist


def top_circuit(netlist, name):
    if name:
        circuit = netlist.circuit_by_name(name.upper())
        if circuit is None:
            raise DeckError(f"the netlist has no circuit {name}")
        return circuit
    tops = list(netlist.each_circuit_top_down())[: netlist.top_circuit_count()]
    if len(tops) != 1:
        raise DeckError(f"the netlist has {len(tops)} top circuits ({', '.join(c.name for c in tops)}); give -rd top=NAME")
    return tops[0]


def device_kind(device):
    name = device.device_class().name.lower()
    if not isinstance(device.device_class(), (kdb.DeviceClassMOS3Transistor, kdb.DeviceClassMOS4Transistor)):
        return None
    if "pmos" in name:
        return "p"
    if "nmos" in name:
        return "n"
    raise DeckError(f"cannot tell whether device model {device.device_class().name} is an NMOS or a PMOS")


def flatten(top, table=None, supplies=None):
    """MOS devices of top and everything below it, on flat net names, a count of other devices, the
    cell of each instance path, and the static level of each mode pin that is tied to a supply.

    An instance path is a tuple of instance names. A tied mode pin keeps a net of its own inside
    the instance, so that it can act as a clock net that never leaves its level.
    """
    devices, others, cells, ties = [], Counter(), {}, {}
    table, supplies = table or {}, supplies or {}

    def joined(path, name):
        # a slash inside a name is escaped, so that no flat name can stand for two things
        return "/".join(part.replace("/", "\\/") for part in (*path, name))

    def walk(circuit, path, outer):
        def flat(net):
            if net is None:
                return None
            return outer.get(net.expanded_name()) or joined(path, net.expanded_name())

        cells[path] = circuit.name.lower()
        for device in circuit.each_device():
            kind = device_kind(device)
            if kind is None:
                others[device.device_class().name] += 1
                continue
            terminal = {t.name: device.net_for_terminal(t.id()) for t in device.device_class().terminal_definitions()}
            ends = (flat(terminal["S"]), flat(terminal["D"]))
            if None in ends or terminal["G"] is None:
                raise DeckError(f"device {device.expanded_name()} in {circuit.name} has an open terminal")
            width = Fraction(repr(device.parameter("W")))
            devices.append(Mos(len(devices), joined(path, device.expanded_name()), kind, flat(terminal["G"]), ends,
                               width, path))
        for sub in circuit.each_subcircuit():
            child = sub.circuit_ref()
            if not list(child.each_device()) and not list(child.each_subcircuit()):
                raise DeckError(f"subcircuit {child.name} of instance {sub.expanded_name()} holds nothing; "
                                f"is it defined in the netlist?")
            inner_path = (*path, sub.expanded_name())
            modes = table.get(child.name.lower(), {}).get("mode", {})
            mapping = {}
            for pin in child.each_pin():
                inner = child.net_for_pin(pin.id())
                here = sub.net_for_pin(pin.id())
                if inner is None or here is None:
                    continue
                name = flat(here)
                if inner.expanded_name().upper() in modes and name.upper() in supplies and gates_only(child, inner):
                    name = joined(inner_path, inner.expanded_name())
                    ties[name] = supplies[flat(here).upper()]
                mapping[inner.expanded_name()] = name
            walk(child, inner_path, mapping)

    walk(top, (), {})
    return devices, others, cells, ties


def gates_only(circuit, net):
    """Whether net reaches nothing but transistor gates in circuit."""
    for device in circuit.each_device():
        for terminal in device.device_class().terminal_definitions():
            found = device.net_for_terminal(terminal.id())
            if terminal.name != "G" and found is not None and found.expanded_name() == net.expanded_name():
                return False
    return True


# switch-level evaluation

def conducts(device, levels, forced):
    if device.key in forced:
        return forced[device.key]
    gate = levels.get(device.gate)
    if gate is None:
        return None
    return gate == (1 if device.kind == "n" else 0)


def resolve(group, levels, forced, rails):
    """Level of each net of the group: 1, 0, or None where it floats, fights or depends on an unknown."""
    adjacent = defaultdict(list)
    for device in group.devices:
        for end in device.ends:
            adjacent[end].append(device)

    def reach(level, sure):
        start = [net for net, value in rails.items() if value == level]
        seen, stack = set(start), list(start)
        while stack:
            net = stack.pop()
            for device in adjacent[net]:
                on = conducts(device, levels, forced)
                if on is False or (sure and on is None):
                    continue
                other = device.other(net)
                if other not in seen and other not in rails:
                    seen.add(other)
                    stack.append(other)
        return seen

    high, maybe_high = reach(1, True), reach(1, False)
    low, maybe_low = reach(0, True), reach(0, False)
    result = {}
    for net in group.nets:
        if net in high and net not in maybe_low:
            result[net] = 1
        elif net in low and net not in maybe_high:
            result[net] = 0
        else:
            result[net] = None
    return result


class Group:
    """A channel-connected group: devices joined through source and drain, never through a rail."""

    def __init__(self, devices, rails):
        self.devices = sorted(devices, key=lambda device: (device.name, device.key))
        self.nets = sorted({end for device in devices for end in device.ends if end not in rails})
        self.gates = sorted({device.gate for device in devices if device.gate not in rails})


def group_devices(devices, rails):
    parent = {}

    def find(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        inner = [end for end in device.ends if end not in rails]
        for end in inner:
            find(end)
        if len(inner) == 2:
            parent[find(inner[0])] = find(inner[1])
    members = defaultdict(list)
    for device in devices:
        inner = [end for end in device.ends if end not in rails]
        key = find(inner[0]) if inner else ("rails", device.key)
        members[key].append(device)
    groups = [Group(found, rails) for found in members.values()]
    return sorted(groups, key=lambda group: group.devices[0].name)


# clock nets

def clock_nets(groups, mode, rails):
    """Static level of every clock net: the mode ports, carried through static gates that only clocks drive."""
    clocks = dict(mode)
    changed = True
    while changed:
        changed = False
        for group in groups:
            if not group.gates or any(net not in clocks for net in group.gates):
                continue
            static = resolve(group, {**rails, **clocks}, {}, rails)
            active = resolve(group, {**rails, **{net: 1 - level for net, level in clocks.items()}}, {}, rails)
            for net in group.nets:
                if net in clocks or static[net] is None or active[net] is None or static[net] == active[net]:
                    continue
                clocks[net] = static[net]
                changed = True
    return clocks


# gate finding

class Gate:
    def __init__(self, devices, kind, output, precharge, feet, misplaced):
        self.devices, self.kind, self.output = devices, kind, output
        self.precharge, self.feet, self.misplaced = precharge, feet, misplaced
        self.footed = bool(feet)
        self.place = ""
        self.tied = False
        clocked = {device.key for device in precharge + feet + misplaced}
        rest = [device for device in devices if device.key not in clocked]
        evaluate = "n" if kind == "A" else "p"
        self.evaluation = [device for device in rest if device.kind == evaluate]
        self.restore = [device for device in rest if device.kind != evaluate]
        self.inputs = sorted({device.gate for device in rest})

    @property
    def topology(self):
        if self.kind == "A":
            return "type_a_footed" if self.footed else "type_a_footless"
        return "type_b_headed" if self.footed else "type_b_headless"

    @property
    def fraction(self):
        evaluation = sum(device.width for device in self.evaluation)
        restore = sum(device.width for device in self.restore)
        return restore / evaluation if evaluation else None

    @property
    def owner(self):
        common = []
        for parts in zip(*(device.owner for device in self.devices)):
            if len(set(parts)) != 1:
                break
            common.append(parts[0])
        return tuple(common)

    def label(self):
        return f"{TOPOLOGY_NAMES[self.topology]} gate at {self.output}{self.place}"


def end_kinds(devices):
    """{net: the kinds, n and p, of the devices whose source or drain is on it}."""
    kinds = defaultdict(set)
    for device in devices:
        for end in device.ends:
            kinds[end].add(device.kind)
    return kinds


def supply_end(device, rails):
    """The device's one end on a rail, or None."""
    ends = [end for end in device.ends if end in rails]
    return ends[0] if len(ends) == 1 else None


def classify(group, clocks, rails):
    """The DML gates of a group, and why the rest of it is not one."""
    clocked = [device for device in group.devices if device.gate in clocks]
    static = [device for device in group.devices if device.gate not in clocks]
    if not static:
        return [], []
    touched = end_kinds(static)
    outputs = {net for net, kinds in touched.items() if kinds == {"n", "p"} and net not in rails}

    if not clocked:
        decided = complementary(group.devices, outputs, {}, clocks, rails)
        if decided is None:
            return [], [f"more than {MAX_INPUTS} inputs, not checked"]
        return [], [] if decided else ["not complementary (a tri-state, transmission gate or latch)"]

    candidates = set()
    for device in clocked:
        end = supply_end(device, rails)
        if end is not None and device.other(end) in outputs:
            candidates.add(device.other(end))
    if not candidates:
        if len(outputs) != 1:
            return [], ["clocked devices, none of them between a rail and an output"]
        candidates = set(outputs)

    gates, reasons = [], []
    for output in sorted(candidates):
        gate, reason = gate_at(output, network(output, group.devices, outputs - {output}, rails), clocks, rails)
        if gate:
            gates.append(gate)
        else:
            reasons.append(reason)
    return gates, reasons


def network(output, devices, stops, rails):
    """The devices on paths from output to a rail that cross no other output.

    A transmission gate or pass device from the output to another net is left out, so that it
    counts neither as evaluation nor as self-restore width.
    """
    members = [device for device in devices if not any(end in stops for end in device.ends)]
    adjacent = defaultdict(list)
    for device in members:
        for end in device.ends:
            adjacent[end].append(device)
    reached, nets, stack = set(), {output}, [output]
    while stack:
        net = stack.pop()
        for device in adjacent[net]:
            reached.add(device.key)
            other = device.other(net)
            if other not in nets and other not in rails:
                nets.add(other)
                stack.append(other)
    members = [device for device in members if device.key in reached]

    # dead ends: a net other than the output and the rails that one device alone reaches
    while True:
        count = Counter(end for device in members for end in device.ends)
        dead = {net for net, number in count.items() if number == 1 and net != output and net not in rails}
        if not dead:
            return members
        members = [device for device in members if not any(end in dead for end in device.ends)]


def gate_at(output, members, clocks, rails):
    """(Gate, None) for the DML gate on output, or (None, reason)."""
    static = [device for device in members if device.gate not in clocks]
    touched = end_kinds(static)

    precharge, series, misplaced, inside = [], [], [], []
    for device in members:
        if device.gate not in clocks:
            continue
        rail = supply_end(device, rails)
        if rail is None:
            inside.append(device)
            continue
        node = device.other(rail)
        parallel = any(other is not device and rail in other.ends and node in other.ends for other in static)
        low = rails[rail] == 0
        if node == output:
            precharge.append(device)
        elif not parallel and touched.get(node) == {device.kind} and low == (device.kind == "n"):
            series.append(device)
        else:
            misplaced.append(device)
    if inside:
        return None, f"at {output}: a clocked device inside a network, away from the rails: " + ", ".join(map(repr, inside))

    if precharge:
        high = [device for device in precharge if rails[supply_end(device, rails)] == 1]
        kind = "A" if high and (len(high) == len(precharge) or any(device.kind == "p" for device in high)) else "B"
        misplaced += [device for device in precharge if (device in high) != (kind == "A")]
        precharge = [device for device in precharge if (device in high) == (kind == "A")]
    elif misplaced:
        sides = {rails[supply_end(device, rails)] for device in misplaced}
        if len(sides) != 1:
            return None, f"at {output}: clocked devices on internal nodes at both rails"
        kind = "A" if sides == {1} else "B"
    else:
        return None, f"at {output}: clocked devices in series only, no precharge device"
    feet = [device for device in series if (device.kind == "n") == (kind == "A")]
    misplaced += [device for device in series if device not in feet]

    forced = {device.key: False for device in precharge + misplaced}
    forced.update({device.key: True for device in feet})
    decided = complementary(members, {output}, forced, clocks, rails)
    if decided is None:
        raise DeckError(f"the gate at {output} has more than {MAX_INPUTS} inputs; the deck cannot decide it")
    if not decided:
        return None, f"not complementary at {output} in static mode"
    return Gate(members, kind, output, precharge, feet, misplaced), None


def complementary(devices, outputs, forced, clocks, rails):
    """Whether every output is driven to exactly one rail for every combination of the non-clock inputs.

    None when there are too many inputs to try them all.
    """
    inputs = sorted({device.gate for device in devices} - set(rails) - set(clocks))
    if len(inputs) > MAX_INPUTS:
        return None
    if not outputs:
        return False
    group = Group(devices, rails)
    for values in product((0, 1), repeat=len(inputs)):
        levels = {**rails, **clocks, **dict(zip(inputs, values))}
        result = resolve(group, levels, forced, rails)
        if any(result.get(net) is None for net in outputs):
            return False
    return True


# precharge levels

def precharge_levels(groups, gates, clocks, static_use, rails):
    """Level of each net while every mode port is away from its static level, or None if unknown.

    Clock nets that come from a tied mode pin keep their static level, and so their gates
    work as static gates.
    """
    levels = {**rails, **{net: level if net in static_use else 1 - level for net, level in clocks.items()}}
    fixed = set(levels)
    # each precharging gate's output holds its level, and its group passes it on like a rail
    pinned = defaultdict(dict)
    for gate in gates:
        if not gate.tied:
            levels[gate.output] = pinned[id(gate.group)][gate.output] = 1 if gate.kind == "A" else 0
            fixed.add(gate.output)
    readers = defaultdict(list)
    for group in groups:
        for net in group.gates:
            readers[net].append(group)

    # a worklist in which a group is evaluated again whenever one of its inputs changes
    queue, waiting = deque(groups), {id(group) for group in groups}
    budget = 50 * len(groups) + 10
    while queue:
        group = queue.popleft()
        waiting.discard(id(group))
        budget -= 1
        if budget < 0:
            raise DeckError("the precharge levels do not settle; the netlist holds a loop that the deck cannot decide")
        for net, level in resolve(group, levels, {}, {**rails, **pinned[id(group)]}).items():
            if net in fixed or levels.get(net) == level:
                continue
            levels[net] = level
            for reader in readers[net]:
                if id(reader) not in waiting:
                    waiting.add(id(reader))
                    queue.append(reader)
    return levels


# rules

def check(devices, cells_of, options, table, fraction, mode_given, ties=None, ports=None):
    rails = {}
    nets = {}
    for device in devices:
        for net in (*device.ends, device.gate):
            nets.setdefault(net.upper(), net)
    supplies = parse_levels(options["supplies"], "supplies")
    for name, level in supplies.items():
        if name not in nets:
            raise DeckError(f"supply {name} is not a net of the top circuit")
        rails[nets[name]] = level

    top_cell = cells_of[()]
    if mode_given is None:
        if top_cell not in table:
            raise DeckError(f"{top_cell} is not in the cell table; give its mode ports as -rd mode=PORT:LEVEL or -rd mode=none")
        mode_given = ",".join(f"{pin}:{level}" for pin, level in table[top_cell]["mode"].items())
    mode = {}
    if mode_given != "none":
        for name, level in parse_levels(mode_given, "mode").items():
            if name in supplies:
                raise DeckError(f"mode port {name} is a supply")
            if name not in nets or "/" in nets[name]:
                raise DeckError(f"mode port {name} is not a net of the top circuit")
            mode[nets[name]] = level

    groups = group_devices(devices, rails)
    clocks = clock_nets(groups, mode, rails)
    tied_clocks = clock_nets(groups, ties or {}, rails)
    static_use = set(tied_clocks)
    clocks = {**tied_clocks, **clocks}
    gates, unclassified = [], []
    for group in groups:
        found, reasons = classify(group, clocks, rails)
        for gate in found:
            gate.group = group
            if gate.owner:
                gate.place = f" in {'/'.join(gate.owner)} ({cells_of[gate.owner]})"
            gate.tied = all(device.gate in static_use for device in gate.precharge + gate.feet + gate.misplaced)
            gates.append(gate)
        unclassified += [(group, reason) for reason in reasons]

    findings = defaultdict(list)
    info = defaultdict(list)

    # DML.1
    for gate in gates:
        rail = "VDD" if gate.kind == "A" else "VSS"
        for device in gate.precharge:
            if device.kind != ("p" if gate.kind == "A" else "n"):
                findings["DML.1"].append(f"{gate.label()}: clocked device {device!r} joins {rail} to the output, "
                                         f"but it is an {device.kind.upper()}MOS")
        other = "VSS" if gate.kind == "A" else "VDD"
        for device in gate.misplaced:
            where = (f"joins the output to {other}" if gate.output in device.ends else
                     f"sits on an internal node, not on the output {gate.output}")
            findings["DML.1"].append(f"{gate.label()}: clocked device {device!r} {where}")

    # DML.2
    for gate in gates:
        share = gate.fraction
        evaluation = sum(device.width for device in gate.evaluation)
        restore = sum(device.width for device in gate.restore)
        text = (f"{gate.label()}: self-restore {float(restore):g} um over evaluation {float(evaluation):g} um"
                + (f" = {float(share):.4f}" if share is not None else ""))
        info["gates"].append(f"{text}; devices {', '.join(device.name for device in gate.devices)}")
        if share is None or share > fraction:
            findings["DML.2"].append(f"{text}, above the limit {float(fraction):g}")

    # DML.3; a gate whose mode pin is tied never precharges
    levels = precharge_levels(groups, gates, clocks, static_use, rails)
    outputs = {gate.output: gate for gate in gates}
    driven = {net for group in groups for net in group.nets}
    ports = ports or set()
    for gate in (gate for gate in gates if not gate.tied):
        evaluating = 1 if gate.kind == "A" else 0
        for net in gate.inputs:
            if net in rails:
                continue
            level = levels.get(net)
            word = "high" if evaluating else "low"
            if net in outputs:
                source = f"{net} is the output of the {outputs[net].label()}"
            elif net in ports:
                source = f"{net} is a port"
            elif net not in driven:
                source = f"{net} has no driver in the netlist"
            else:
                source = f"{net} is driven by static logic"
            if level == evaluating:
                fault = "evaluation glitch" if gate.footed else "precharge contention"
                findings["DML.3"].append(f"{fault}: {gate.label()} takes {net}, which is {word} during precharge "
                                         f"({source})")
            elif level is None and not gate.footed:
                if options["scope"] == "cell" and net in ports:
                    info["requirements"].append(f"{gate.label()} takes {net}, which must be "
                                                f"{'low' if evaluating else 'high'} during precharge")
                else:
                    findings["DML.3"].append(f"precharge contention: {gate.label()} takes {net}, whose level during "
                                             f"precharge is unknown ({source})")

    # DML.4
    for gate in gates:
        for device in gate.precharge + gate.misplaced:
            if clocks[device.gate] == (1 if device.kind == "n" else 0):
                findings["DML.4"].append(f"{gate.label()}: clocked device {device!r} is on at the static level "
                                         f"({device.gate} = {clocks[device.gate]}), so it fights the gate in static mode")
        for device in gate.feet:
            if clocks[device.gate] != (1 if device.kind == "n" else 0):
                findings["DML.4"].append(f"{gate.label()}: {'footer' if gate.kind == 'A' else 'header'} {device!r} "
                                         f"is off at the static level ({device.gate} = {clocks[device.gate]})")

    # DML.5
    counted = {path: cell for path, cell in cells_of.items() if cell in table or cell.startswith("sg13g2_")}
    for path, cell in sorted(counted.items()):
        found = Counter(gate.topology for gate in gates if gate.owner[:len(path)] == path)
        expected = table[cell]["gates"] if cell in table else {key: 0 for key in TOPOLOGIES}
        for key in TOPOLOGIES:
            if found[key] != expected[key]:
                where = f"{'/'.join(path)} ({cell})" if path else cell
                findings["DML.5"].append(f"{where}: {found[key]} {key} gates, the cell table states {expected[key]}")

    for group, reason in unclassified:
        info["not_classified"].append(f"group of {', '.join(device.name for device in group.devices)}: {reason}")
    return gates, findings, info, clocks


# report

def write_report(path, top, netlist_path, findings, info):
    report = krdb.ReportDatabase("dml_topology")
    report.description = "DML topology deck"
    report.original_file = str(netlist_path)
    report.top_cell_name = top
    cell = report.create_cell(top)
    for name, description in {**RULES, **INFO}.items():
        category = report.create_category(name)
        category.description = description
        for text in (findings if name in RULES else info).get(name, []):
            item = report.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(text)
    command.save_report(report, path, DeckError)


def run(given, out=sys.stdout):
    options = read_options(given)
    table = read_cells(options["cells"])
    fraction = read_fraction(options["rules"])
    netlist = read_netlist(options["netlist"])
    top = top_circuit(netlist, options.get("top"))
    devices, others, cells_of, ties = flatten(top, table, parse_levels(options["supplies"], "supplies"))
    if not devices:
        raise DeckError(f"circuit {top.name} holds no MOS device")
    ports = {top.net_for_pin(pin.id()).expanded_name() for pin in top.each_pin() if top.net_for_pin(pin.id())}
    gates, findings, info, clocks = check(devices, cells_of, options, table, fraction, options.get("mode"), ties, ports)
    write_report(options["report"], top.name.lower(), options["netlist"], findings, info)

    for rule in RULES:
        for text in findings.get(rule, []):
            print(f"{rule}: {text}", file=out)
    for text in info.get("requirements", []):
        print(f"requirement: {text}", file=out)
    counts = Counter(gate.topology for gate in gates)
    shares = [gate.fraction for gate in gates if gate.fraction is not None]
    total = sum(len(items) for items in findings.values())
    print(f"dml_topology {top.name.lower()}: {len(gates)} DML gates"
          + "".join(f", {counts[key]} {key}" for key in TOPOLOGIES if counts[key])
          + (f", largest self-restore fraction {float(max(shares)):.4f}" if shares else "")
          + f", {len(clocks)} clock nets"
          + (f", {len(ties)} mode pins tied to a supply" if ties else "")
          + f", {len(info.get('not_classified', []))} groups not classified"
          + (f", {sum(others.values())} other devices left out" if others else "")
          + "; " + ", ".join(f"{rule} {len(findings.get(rule, []))}" for rule in RULES)
          + (": silent" if total == 0 else f": {total} findings"), file=out)
    return 0 if total == 0 else 1


if __name__ == "__main__":
    command.main("dml_topology", run, DeckError, KEYS, globals())
