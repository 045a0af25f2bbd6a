import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
REGULATOR = re.compile(r"(?m)^xldo\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+ldo\s*$")
NODESET_WIDTH = 8
NETLIST_LOCK = threading.Lock()
TRANSISTOR = re.compile(r"(?im)^(x\S+(?:\s+\S+){4}\s+npn13G2\b(?:(?!selft=).)*)$")


def node_voltages(log):
    """Node voltages that 'print all' writes after an operating point, without branch currents."""
    found = {}
    for line in log.splitlines():
        match = NODE.match(line)
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise spice.SimulationError("the operating point printed no node voltage")
    return found


def instance_nets(circuit):
    """The nets of each instance line of a deck's top level, by instance name."""
    nets = {}
    for line in circuit.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+" or words[0][0] == "a":
            continue
        nodes = [word for word in words[1:] if "=" not in word and "(" not in word]
        if words[0][0] == "x":
            nodes = nodes[:-1]
        else:
            nodes = nodes[:2]
        nets[words[0].lower()] = [node.lower() for node in nodes]
    return nets


def without(circuit, removed):
    return "\n".join(line for line in circuit.splitlines() if not line.split() or line.split()[0].lower() not in removed)


def held_regulator(circuit, vreg):
    """The circuit with the regulator replaced by a source at its own seed voltage."""
    return REGULATOR.sub(lambda match: f"vhold_regulator {match[5]} 0 {vreg:.6f}", circuit)


def choose(values, nets, parts):
    """Each node's voltage from the first part that knows it fully.

    A net is known where every instance on it is kept, and a node inside an instance where
    that instance and every instance on its nets are kept. A node that no solved part knows
    fully is left out, for the solver to start from zero. values holds None for a part that
    found no operating point.
    """
    neighbours = {}
    for name, pins in nets.items():
        for pin in pins:
            neighbours.setdefault(pin, set()).add(name)
    chosen = {}
    names = set().union(*(set(part_values) for part_values in values if part_values is not None))
    for node in names:
        owner = node.split(".", 1)[0] if "." in node else None
        if owner is not None and owner in nets:
            needed = {owner}.union(*(neighbours.get(pin, set()) for pin in nets[owner]))
        else:
            needed = neighbours.get(node, set())
        for part_values, removed in zip(values, parts):
            if part_values is not None and not needed & removed and node in part_values:
                chosen[node] = part_values[node]
                break
    return chosen


def cool_netlist(folder):
    """The corner's netlist with the bipolar transistors' self-heating off, for the held operating points alone.

    With self-heating the held operating point of the whole IP ended in NaN from the
    transistors' temperature limit at some pump codes; the deck itself keeps self-heating.
    """
    path = Path(folder) / "seed_cells.spice"
    with NETLIST_LOCK:
        text = TRANSISTOR.sub(lambda match: match[1] + " selft=0", spice.corner()["netlist"].read_text())
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
    return path


def nodeset(voltages):
    items = [f"v({name})={value:.6f}" for name, value in sorted(voltages.items())]
    lines = [" ".join(items[k : k + NODESET_WIDTH]) for k in range(0, len(items), NODESET_WIDTH)]
    return ".nodeset " + "\n+ ".join(lines)


def solve(name, circuit, folder, references, removed=frozenset()):
    """Node voltages of the circuit less the removed instances, with self-heating off, from the references' voltages."""
    part = without(circuit, {instance.lower() for instance in removed})
    inside = instance_nets(part)
    start = {key: value for key, value in references.items()
             if key == "vbg" or key.split(".", 1)[0] in ("xbandgap", "xbias") and key.split(".", 1)[0] in inside}
    text = "\n".join([f"* {name} operating point", f'.include "{spice.corner()["header"]}"', f'.include "{cool_netlist(folder)}"',
                      part, nodeset(start), ".control", "op", "print all", ".endc", ".end", ""])
    return node_voltages(spice.run(name, text, folder=folder))


def seed(name, circuit, folder, references, parts=(), fixed=()):
    """A .nodeset line for every node of a deck, from its held operating point.

    The whole IP finds no operating point from ngspice's own start: the oscillator's
    reference transistor stops Newton's iteration with the regulator in place. So the
    circuit is solved first with the regulator's output held at the references' own value
    and self-heating off, and those voltages seed the deck. Where that fails too, as the
    detector's flip-flops did with the receiver driving them at ss_hot, each of the parts,
    the circuit less the instances named, is solved instead and their voltages are merged;
    a part that finds no operating point adds nothing.
    Thermal nodes are left to the solver, because seeding them without the transistors'
    inner nodes sent the first iteration to NaN. Nodes in fixed carry the deck's own .ic.
    """
    regulated = REGULATOR.search(circuit) is not None
    circuit = held_regulator(circuit, references["vreg"])
    try:
        chosen = solve(f"{name}_seed", circuit, folder, references)
    except spice.SimulationError:
        if not parts:
            raise
        removed = [frozenset(instance.lower() for instance in part) for part in parts]
        values = []
        for k, part in enumerate(removed):
            try:
                values.append(solve(f"{name}_seed{k}", circuit, folder, references, part))
            except spice.SimulationError:
                values.append(None)
        if all(part_values is None for part_values in values):
            raise spice.SimulationError(f"{name}: no part of the held circuit has an operating point")
        chosen = choose(values, instance_nets(circuit), removed)
    if regulated:
        chosen.update({key: value for key, value in references.items() if key.startswith("xldo.")})
        chosen["vreg"] = references["vreg"]
    kept = {key: value for key, value in chosen.items()
            if not key.endswith(".t") and key not in fixed and not key.startswith("vhold_")}
    return nodeset(kept)
