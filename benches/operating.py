import math
import re
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

NODE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")
REGULATOR = re.compile(r"(?m)^xldo\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+ldo\s*$")
NODESET_WIDTH = 8
# a block's own power-up: 1 ns of ramp and the divider's rebias, which settles in about 14 ns
BLOCK_STOP = 20e-9
NETLIST_LOCK = threading.Lock()
SHUNT = ".options rshunt=1e12"
# ngspice's first iteration and gmin stepping alone, without its source stepping and
# transient operating point (a step of 0 turns that off), which took about 420 of the 450 s
# that the whole held IP took to fail at ss_hot; a transient operating point is never taken
GMIN_ONLY = "optran 1 1 0 0 10u 0"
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


def nodeset(voltages, card=".nodeset"):
    items = [f"v({name})={value:.6f}" for name, value in sorted(voltages.items())]
    lines = [" ".join(items[k : k + NODESET_WIDTH]) for k in range(0, len(items), NODESET_WIDTH)]
    return f"{card} " + "\n+ ".join(lines)


def final_state(text):
    """Node voltages at the last point of an ASCII rawfile, without currents and device-internal nodes."""
    lines = text.splitlines()
    try:
        first = lines.index("Variables:") + 1
        values = lines.index("Values:")
    except ValueError:
        raise spice.SimulationError("the rawfile has no variables or values") from None
    names = []
    for line in lines[first:values]:
        words = line.split()
        if len(words) != 3:
            raise spice.SimulationError(f"unreadable rawfile variable '{line.strip()}'")
        names.append((words[1], words[2]))
    numbers = " ".join(lines[values + 1 :]).split()
    points = len(numbers) // (len(names) + 1)
    if points == 0 or len(numbers) != points * (len(names) + 1):
        raise spice.SimulationError(f"the rawfile holds {len(numbers)} numbers for {len(names)} variables")
    last = numbers[(points - 1) * (len(names) + 1) + 1 : points * (len(names) + 1)]
    found = {}
    for (name, kind), number in zip(names, last):
        if kind != "voltage" or "#" in name:
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        value = float(number)
        if not math.isfinite(value):
            raise spice.SimulationError(f"the rawfile ends with {name} = {number}")
        found[name.lower()] = value
    if not found:
        raise spice.SimulationError("the rawfile holds no node voltage")
    return found


def group_nets(circuit, group):
    """The top-level nets that the instances of group touch, ground left out."""
    nets = instance_nets(circuit)
    missing = sorted(set(group) - set(nets))
    if missing:
        raise spice.SimulationError(f"the circuit has no instance {', '.join(missing)}")
    return sorted(set().union(*(nets[instance] for instance in group)) - {"0"})


def block_text(name, circuit, group, held, folder, stop, toggled=()):
    """A group of instances alone, its supplies and held ports ramped from zero in 1 ns, run to stop with uic.

    Each pair of held nets in toggled swaps at 5 ns and swaps back at 10 ns, which gives
    each differential input one rising edge before it settles at its held value.
    """
    group = {instance.lower() for instance in group}
    nets = set(group_nets(circuit, group))
    lines = [f"* {name}: {' '.join(sorted(group))} alone", f'.include "{spice.corner()["header"]}"',
             f'.include "{cool_netlist(folder)}"']
    lines += [line for line in circuit.splitlines() if line.lower().startswith(".include")]
    lines.append(".options method=trap")
    lines.append("* supplies and held ports ramp from zero")
    swapped = {}
    for first, second in toggled:
        swapped[first], swapped[second] = held[second], held[first]
    for net, value in sorted(held.items()):
        if net in swapped:
            other = swapped[net]
            lines.append(f"vramp_{net} {net} 0 pwl(0 0 1n {value:.6f} 5n {value:.6f} 5.05n {other:.6f} 10n {other:.6f} "
                         f"10.05n {value:.6f})")
        else:
            lines.append(f"vramp_{net} {net} 0 pwl(0 0 1n {value:.6f})")
    for line in circuit.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() in group or words[0].lower().startswith("xwire_") and words[1].lower() in nets:
            lines.append(line)
    # 5 ps steps, because a divider latch stopped the solver at 20 ps steps at ff_cold
    lines += [".control", "set num_threads=1", f"tran 5p {stop:.4e} {stop - 50e-12:.4e} 5p uic", "set filetype=ascii",
              f"write {name}.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def held_ports(name, circuit, group, known, outputs, references):
    """The values at which a group's ports are held in its own run: every port but its outputs.

    A bias current's net takes the reference seed's value, solved into a diode like the
    block's own, because the part without the group leaves that net unloaded at the supply.
    """
    held = {}
    for net in group_nets(circuit, group):
        if net in outputs:
            continue
        if net.startswith("iref_") and net in references:
            held[net] = references[net]
        elif net in known:
            held[net] = known[net]
        else:
            raise spice.SimulationError(f"{name}: the part holds no value for the port {net}")
    return held


def block_state(name, circuit, group, held, outputs, folder, stop=BLOCK_STOP, toggled=()):
    """Every node of a group of instances and its outputs, from its own power-up with its other ports held."""
    spice.run(name, block_text(name, circuit, group, held, folder, stop, toggled), folder=folder)
    raw = Path(folder) / f"{name}.raw"
    if not raw.exists():
        raise spice.SimulationError(f"{name}: no rawfile written")
    state = final_state(raw.read_text())
    prefixes = tuple(f"{instance.lower()}." for instance in group)
    inside = {node: value for node, value in state.items() if node.startswith(prefixes) or node in outputs}
    if not any(node.startswith(prefixes) for node in inside):
        raise spice.SimulationError(f"{name}: the run gave no node inside {', '.join(sorted(group))}")
    missing = sorted(set(outputs) - set(inside))
    if missing:
        raise spice.SimulationError(f"{name}: the run gave no value for {', '.join(missing)}")
    return inside


def solve(name, circuit, folder, references, removed=frozenset(), shunt=False, stepping=True):
    """Node voltages of the circuit less the removed instances, with self-heating off, from the references' voltages.

    Without stepping, ngspice stops after gmin stepping.
    """
    part = without(circuit, {instance.lower() for instance in removed})
    inside = instance_nets(part)
    start = {key: value for key, value in references.items()
             if key == "vbg" or key.split(".", 1)[0] in ("xbandgap", "xbias") and key.split(".", 1)[0] in inside}
    text = "\n".join([f"* {name} operating point", f'.include "{spice.corner()["header"]}"', f'.include "{cool_netlist(folder)}"',
                      part, SHUNT if shunt else "", nodeset(start), ".control"]
                     + ([] if stepping else [GMIN_ONLY]) + ["op", "print all", ".endc", ".end", ""])
    return node_voltages(spice.run(name, text, folder=folder))


def source_nets(circuit):
    """Nets that the circuit's own voltage sources drive, which take no initial condition."""
    nets = set()
    for line in circuit.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0].lower() == "v" and not words[0].lower().startswith(("vhold_", "vheld_")):
            nets.update(word.lower() for word in words[1:3])
    return nets - {"0"}


def groups_of(part):
    """A part as a tuple of groups: a set of instance names is one group, a sequence of such sets several."""
    if all(isinstance(member, str) for member in part):
        return (frozenset(instance.lower() for instance in part),)
    return tuple(frozenset(instance.lower() for instance in group) for group in part)


def holding(values):
    return "\n".join(f"vhold_{net} {net} 0 {value:.6f}" for net, value in sorted(values.items()))


def block_start(name, circuit, folder, references, parts, outputs, starts, toggled):
    """Every node of the held circuit from the first part that has an operating point, and the rest from its groups' power-up.

    A part is the circuit less one or more groups of instances, solved with a 1 Tohm shunt on
    every node (1 pA a volt), without which no part converged at ff_cold. Each group is then
    run alone, in turn, with its supplies and inputs held at the values known so far, and its
    outputs (outputs maps an instance to the nets that it sets, an AC-coupled input's bias
    among them) come from that run, with the input pairs that toggled names for its
    instances given one edge each. The nets in starts are held at the deck's own initial
    conditions in the part, so that the capacitors on them start charged to those values.
    """
    for k, part in enumerate(parts):
        groups = groups_of(part)
        removed = frozenset().union(*groups)
        driven = [set().union(*(outputs.get(instance, ()) for instance in group)) for group in groups]
        try:
            base = solve(f"{name}_seed{k}", f"{circuit}\n{holding(starts)}\n", folder, references, removed, shunt=True)
        except spice.SimulationError:
            continue
        prefixes = tuple(f"{instance}." for instance in removed)
        state = {node: value for node, value in base.items() if not node.startswith(prefixes) and node not in set().union(*driven)}
        for j, (group, nets) in enumerate(zip(groups, driven)):
            held = held_ports(f"{name}_block{k}_{j}", circuit, group, state, nets, references)
            pairs = [pair for instance in sorted(group) for pair in toggled.get(instance, ()) if set(pair) <= set(held)]
            state.update(block_state(f"{name}_block{k}_{j}", circuit, group, held, nets, folder, toggled=pairs))
            state.update({net: value for net, value in held.items() if net.startswith("iref_")})
        return state
    raise spice.SimulationError(f"{name}: no part of the held circuit has an operating point")


def seed(name, circuit, folder, references, parts=(), fixed=(), outputs=None, toggled=None, stepping=True, whole=True):
    """The start of a deck: a .nodeset line from its held operating point, or an .ic line on every node where it has none.

    The whole IP finds no operating point from ngspice's own start: the oscillator's
    reference transistor stops Newton's iteration with the regulator in place. So the
    circuit is solved first with the regulator's output held at the references' own value
    and self-heating off, and those voltages seed the deck.
    Where the held circuit has no operating point either, the deck starts from initial
    conditions on every node instead (block_start), because seeds merged from parts still
    left the deck without an operating point at ss_hot. The deck's own operating point then
    only solves the transistors' inner and thermal nodes, so the thermal nodes start at the
    self-heating of that state. outputs names the nets that the parts' instances set, and
    toggled the differential input pairs that each must see one edge of in its own run
    (a flip-flop's clock, so that it settles in its reset state), by instance.
    Thermal nodes are never seeded, because seeding them without the transistors' inner
    nodes sent the first iteration to NaN. Nodes in fixed carry the deck's own .ic; where
    fixed maps them to those values, the parts are solved with them held there.
    Without stepping, the held circuit's solve stops after gmin stepping, so that a circuit
    that then has no operating point goes to its parts at once; the parts keep ngspice's
    every method. Without whole, the deck starts from its parts without trying the held
    circuit, for a deck that has no operating point from the held circuit's node sets.
    """
    regulated = REGULATOR.search(circuit) is not None
    circuit = held_regulator(circuit, references["vreg"])
    starts = dict(fixed) if isinstance(fixed, dict) else {}
    card = ".nodeset"
    if not whole and not parts:
        raise spice.SimulationError(f"{name}: a start from parts needs the parts")
    try:
        if not whole:
            raise spice.SimulationError(f"{name}: started from its parts")
        chosen = solve(f"{name}_seed", circuit, folder, references, stepping=stepping)
    except spice.SimulationError:
        if not parts:
            raise
        chosen = block_start(name, circuit, folder, references, parts, outputs or {}, starts, toggled or {})
        card = ".ic"
    if regulated:
        chosen.update({key: value for key, value in references.items() if key.startswith("xldo.")})
        chosen["vreg"] = references["vreg"]
    kept = {key: value for key, value in chosen.items() if not key.endswith(".t") and key not in fixed and not key.startswith("vhold_")}
    if card == ".ic":
        kept = {key: value for key, value in kept.items() if key not in source_nets(circuit)}
        needed = set().union(*instance_nets(circuit).values()) - {"0"} - source_nets(circuit) - set(fixed)
        missing = sorted(needed - set(kept))
        if missing:
            raise spice.SimulationError(f"{name}: no initial condition for {', '.join(missing[:8])}")
    return nodeset(kept, card)
