"""Magic's finger-by-finger netlist of a drawn cell, rewritten for simulation.

Each schematic MOS device becomes one instance of its total width, with its finger count as
ng and the junction areas summed, because the kit draws one mismatch value for each instance
and m copies share theirs. Resistor and capacitor units stay apart for the same reason.

usage: extract_netlist.py MAGIC_SPICE SCHEMATIC_SPICE OUT_SPICE
"""

import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MOS_PINS = {"D": 0, "G": 1, "S": 2}
CAP_PINS = {"C1": 0, "C2": 1}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
             "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
# coupling capacitors under this many fF are lumped to vss
LUMP_BELOW_FF = 1.0
# the core's nets meet only through resistors, and its hundreds of small couplings would fill
# the circuit matrix, so all of its coupling is lumped
LUMP_ALL = {"dac_core"}


class NetlistError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: float = 0.0


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SCALE.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text, origin):
    """The one .subckt of a flat netlist."""
    subcircuit = None
    ended = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subcircuit is not None:
                raise NetlistError(f"{origin}: more than one .subckt")
            subcircuit = Subcircuit(words[1], words[2:], [])
            continue
        if keyword.startswith(".ends"):
            ended = True
            continue
        if keyword.startswith("."):
            continue
        if subcircuit is None or ended:
            raise NetlistError(f"{origin}: element outside the .subckt: {line}")
        subcircuit.elements.append(element(words, origin))
    if subcircuit is None or not ended:
        raise NetlistError(f"{origin}: no complete .subckt")
    return subcircuit


def element(words, origin):
    name = words[0]
    kind = name[0].upper()
    if kind == "X":
        positional = [word for word in words[1:] if "=" not in word]
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        if len(positional) < 2:
            raise NetlistError(f"{origin}: instance without a model: {' '.join(words)}")
        return Element(name, positional[:-1], positional[-1], params)
    if kind in "CR" and len(words) >= 4:
        return Element(name, words[1:3], kind, value=number(words[3]))
    raise NetlistError(f"{origin}: element that a drawn cell cannot hold: {' '.join(words)}")


def schematic_name(instance, devices):
    """Schematic device of a layout instance: xm6p_a, xm6p and xccp_10 are parts of XM6P and XCCP."""
    key = instance.upper()
    if key in devices:
        return key
    base = key.rsplit("_", 1)[0]
    return base if "_" in key and base in devices else None


def net_names(magic, schematic):
    """Magic's net names mapped to the schematic's, where a MOS or capacitor terminal label tells."""
    devices = {device.name.upper(): device for device in schematic.elements if device.model}
    names = {}
    for node in {node for item in magic.elements for node in item.nodes}:
        if node in magic.ports:
            names[node] = node
            continue
        if "." not in node:
            continue
        instance, terminal = node.rsplit(".", 1)
        device = devices.get(schematic_name(instance, devices) or "")
        if device is None:
            continue
        if device.model in MOS_MODELS:
            pin = MOS_PINS.get(terminal.rstrip("0123456789"))
        elif device.model == "cap_cmim":
            pin = CAP_PINS.get(terminal)
        else:
            # a resistor drawn as series segments has inner nodes that no schematic pin names
            pin = None
        if pin is not None:
            names[node] = device.nodes[pin]
    seen = {}
    for node, name in sorted(names.items()):
        if name in seen:
            raise NetlistError(f"drawn nets {seen[name]} and {node} both take the schematic's {name}: an open in the layout")
        seen[name] = node
    taken = set(names.values()) | {node for device in schematic.elements for node in device.nodes}
    for node in sorted({node for item in magic.elements for node in item.nodes} - set(names)):
        local = "n_" + re.sub(r"[^a-z0-9_]", "_", node.lower()).strip("_")
        while local in taken:
            local += "_"
        names[node] = local
        taken.add(local)
    return names


def merge_mos(fingers):
    """Parallel MOS fingers summed into one device for each gate, bulk, length and source-drain pair."""
    groups = defaultdict(list)
    for finger in fingers:
        drain, gate, source, bulk = finger.nodes
        key = (finger.model, gate, bulk, frozenset((drain, source)), round(number(finger.params["l"]) * 1e9))
        groups[key].append(finger)
    merged = []
    for key, members in groups.items():
        # fingers in name order, so that the merged device's orientation and sums do not depend
        # on the order in which Magic writes them
        members.sort(key=lambda finger: (finger.name, finger.nodes))
        drain, source = members[0].nodes[0], members[0].nodes[2]
        total = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger in members:
            count = number(finger.params.get("m", "1"))
            if count != int(count) or count < 1:
                raise NetlistError(f"{finger.name}: m={finger.params.get('m')} is no whole count")
            count = int(count)
            width = number(finger.params["w"])
            total["w"] += count * width
            total["ng"] += count * int(number(finger.params.get("ng", "1")))
            flipped = finger.nodes[0] != drain
            for side, other in (("ad", "as"), ("pd", "ps")):
                mine, theirs = (other, side) if flipped else (side, other)
                total[side] += count * number(finger.params.get(mine, "0"))
                total[other] += count * number(finger.params.get(theirs, "0"))
        merged.append(Element("", [drain, key[1], source, key[2]], key[0],
                              {"l": number(members[0].params["l"]), **total}))
    return merged


def match_mos(merged, schematic):
    """Each merged device paired with its schematic device, which must be exactly one and alike."""
    wanted = [device for device in schematic.elements if device.model in MOS_MODELS]
    paired = []
    for device in merged:
        drain, gate, source, bulk = device.nodes
        found = []
        for target in wanted:
            d, g, s, b = target.nodes
            if target.model != device.model or (g, b) != (gate, bulk) or {d, s} != {drain, source}:
                continue
            found.append(target)
        if len(found) != 1:
            raise NetlistError(f"{device.model} d={drain} g={gate} s={source} b={bulk}: "
                               f"{len(found)} schematic devices share its nets")
        target = found[0]
        wanted.remove(target)
        expected_w = number(target.params["w"]) * number(target.params.get("m", "1"))
        expected_l = number(target.params["l"])
        expected_ng = int(number(target.params.get("ng", "1")))
        if abs(device.params["w"] / expected_w - 1) > 0.01 or abs(device.params["l"] / expected_l - 1) > 0.01:
            raise NetlistError(f"{target.name}: drawn w={device.params['w']:.4g} l={device.params['l']:.4g}, "
                               f"schematic w={expected_w:.4g} l={expected_l:.4g}")
        if device.params["ng"] != expected_ng:
            raise NetlistError(f"{target.name}: {device.params['ng']} drawn fingers, schematic ng={expected_ng}")
        if target.nodes[0] != drain:
            params = device.params
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
            device.nodes = [source, gate, drain, bulk]
        device.name = target.name
        paired.append(device)
    if wanted:
        raise NetlistError("schematic devices with no drawn fingers: " + " ".join(t.name for t in wanted))
    return paired


def lump(capacitors, connected, ground, lump_below):
    """Capacitance by node pair, with small couplings and couplings to floating nodes moved to ground.

    A floating node is a resistor body, whose capacitance to vss the kit's resistor model holds
    already; what couples a net to it is kept as that net's capacitance to vss.
    """
    # contributions are summed with fsum, whose result does not depend on the order in which
    # Magic happens to write its coupling capacitors, so the netlist is the same on every run
    parts = defaultdict(list)
    dropped_parts = []

    def add(first, second, value):
        parts[tuple(sorted((first, second)))].append(value)

    for capacitor in capacitors:
        first, second = capacitor.nodes
        value = capacitor.value
        if value <= 0 or first == second:
            continue
        real = [node for node in (first, second) if node in connected]
        if len(real) < 2:
            if real and real[0] != ground:
                add(real[0], ground, value)
            else:
                dropped_parts.append(value)
        elif ground in real or value >= lump_below:
            add(first, second, value)
        else:
            add(first, ground, value)
            add(second, ground, value)
    capacitance = {pair: math.fsum(values) for pair, values in sorted(parts.items())}
    return capacitance, math.fsum(dropped_parts)


def engineering(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


def rewrite(magic_text, schematic_text):
    schematic = parse(schematic_text, "schematic")
    magic = parse(magic_text, "magic")
    if magic.name not in (schematic.name, schematic.name + "_flat"):
        raise NetlistError(f"magic wrote {magic.name}, the schematic is {schematic.name}")
    if sorted(magic.ports) != sorted(schematic.ports):
        raise NetlistError(f"ports {' '.join(magic.ports)} differ from the schematic's {' '.join(schematic.ports)}")
    ground = "vss" if "vss" in schematic.ports else None
    if ground is None:
        raise NetlistError("the schematic has no vss port")

    devices = [item for item in magic.elements if item.model not in "CR"]
    unknown = [item for item in devices if item.model not in TERMINALS]
    if unknown:
        raise NetlistError(f"unknown device {unknown[0].model} in {unknown[0].name}")
    if not devices:
        raise NetlistError("magic found no devices")
    for item in devices:
        if len(item.nodes) != TERMINALS[item.model]:
            raise NetlistError(f"{item.name}: {len(item.nodes)} terminals for {item.model}")
        if item.model in MOS_MODELS and not {"w", "l"} <= set(item.params):
            raise NetlistError(f"{item.name}: no w or l")

    names = net_names(magic, schematic)
    for item in magic.elements:
        item.nodes = [names[node] for node in item.nodes]
    shorted = [item for item in devices if len(set(item.nodes)) == 1]
    devices = [item for item in devices if len(set(item.nodes)) > 1]

    mos = match_mos(merge_mos([item for item in devices if item.model in MOS_MODELS]), schematic)
    units = [item for item in devices if item.model not in MOS_MODELS]
    connected = {node for item in mos + units for node in item.nodes} | set(schematic.ports)

    lump_below = float("inf") if schematic.name in LUMP_ALL else LUMP_BELOW_FF * 1e-15
    capacitors = [item for item in magic.elements if item.model == "C"]
    capacitance, dropped = lump(capacitors, connected, ground, lump_below)

    lines = [f"* {schematic.name}, extracted by Magic, fingers merged by schematic device",
             f".subckt {schematic.name} {' '.join(schematic.ports)}"]
    for device in sorted(mos, key=lambda item: item.name):
        p = device.params
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} w={engineering(p['w'], 'u')} "
                     f"l={engineering(p['l'], 'u')} ng={p['ng']} ad={engineering(p['ad'], 'p')} "
                     f"as={engineering(p['as'], 'p')} pd={engineering(p['pd'], 'u')} ps={engineering(p['ps'], 'u')}")
    count = defaultdict(int)
    for unit in units:
        prefix = "XC" if unit.model.startswith("cap") else "XR"
        count[prefix] += 1
        params = " ".join(f"{key}={value}" for key, value in unit.params.items())
        lines.append(f"{prefix}{count[prefix]} {' '.join(unit.nodes)} {unit.model} {params}")
    for index, (pair, value) in enumerate(sorted(capacitance.items())):
        lines.append(f"C{index} {pair[0]} {pair[1]} {value:.6g}")
    lines.append(f".ends {schematic.name}")
    summary = (f"{schematic.name}: {len(mos)} MOS, {len(units)} units, {len(capacitance)} capacitors "
               f"({sum(capacitance.values()) * 1e15:.1f} fF), {dropped * 1e15:.1f} fF on resistor bodies left out, "
               f"{len(shorted)} shorted dummies dropped")
    return "\n".join(lines) + "\n", summary


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__.strip().splitlines()[-1])
    magic_path, schematic_path, out_path = (Path(arg) for arg in argv[1:])
    try:
        text, summary = rewrite(magic_path.read_text(), schematic_path.read_text())
    except (OSError, NetlistError) as problem:
        sys.exit(f"extract_netlist: {problem}")
    out_path.write_text(text)
    print(summary)


if __name__ == "__main__":
    main(sys.argv)
