import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "cpump.sp"
PORTS = "vdda vssa up_p up_n dn_p dn_n icp0 icp1 icp2 icp3 fl pre iref ctrl_p ctrl_n".split()

# layers (number, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, THICK_OXIDE = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA, TOP_METAL = (125, 0), (126, 0)

# wiring
GRID = 0.005
VIA_SIZE = 0.19
WIRE = 0.30
TRACK_PITCH = 0.60
TRUNK_PITCH = 0.70
RING = 0.50
RING_CLEARANCE = 0.60
CHANNEL_MARGIN = 0.60
# units stand apart by this much of diffusion, so that implants and wells of neighbours merge or clear
UNIT_GAP = {"nmos": 0.60, "nmosHV": 0.80, "pmos": 0.80, "pmosHV": 0.80}
GROUP_GAP = 4.0
PASSIVE_GAP = 1.5
PAIRS = [("return_up", "return_dn"), ("ctrl_n", "ctrl_p")]
SHIELD = "shield"
# The steering tails take the tracks nearest their pins, on tracks of their own pins' length,
# with a shield between them and an empty track on their other side, because every femtofarad
# on a tail raises the charge gain near lock, and a tail's edges coupled into the other tail
# raise it most.
QUIET = ("tail_dn", "tail_up")
SPACE = "space"
# Up and dn nets never run on neighbouring tracks or trunks, because a steering tail's edge
# coupled into the other side's tail or tail gate bends the charge curve at lock.
APART_TRUNKS = 3 * 0.70

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
          "npn13G2": "npn13G2", "rppd": "rppd", "cap_cmim": "cmim"}


def schematic():
    """Each device of the schematic as (model, nets, parameters), wire loads left out."""
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if nodes[-1] == "cparasitic":
            continue
        devices[words[0]] = (nodes[-1], nodes[:-1], values)
    return devices


def write_schematic(target):
    """The schematic that the layout is matched against: the wire loads give way to the drawn wires."""
    kept = [line for line in SCHEMATIC.read_text().splitlines()
            if not re.search(r"\bcparasitic\b", line) and not line.lstrip().startswith("*")]
    target.write_text("\n".join(line for line in kept if line.strip()) + "\n")


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.]+)([unp]?)", value)
    return float(match[1]) * scale.get(match[2], 1e6)


def snap(value):
    return round(value / GRID) * GRID


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    rectangle(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Unit:
    """One drawn device: its kit cell, its place, and its pins as (net, x, y, side)."""

    def __init__(self, name, pcell, parameters, nets, kind):
        self.name, self.pcell, self.parameters, self.nets, self.kind = name, pcell, parameters, nets, kind
        self.x = self.y = 0.0
        self.pins = []


def mos_unit(name, model, nets, values):
    pcell = MODELS[model]
    parameters = {"w": values["w"], "l": values["l"], "ng": "1"}
    return Unit(name, pcell, parameters, {"d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3]}, "mos")


def units_of(devices, name):
    model, nets, values = devices[name]
    return [mos_unit(f"{name}_{k}", model, nets, values) for k in range(int(values.get("m", "1")))]


def dummy(model, w, l, net):
    return mos_unit("dummy", model, [net, net, net, net], {"w": w, "l": l})


def device_geometry(units):
    """Write every distinct kit cell through KLayout's PCells and read them back."""
    build = ROOT / "build" / "layout"
    build.mkdir(parents=True, exist_ok=True)
    variants = {}
    for unit in units:
        key = (unit.pcell, json.dumps(unit.parameters, sort_keys=True))
        unit.cell_name = variants.setdefault(key, f"{unit.pcell}_{len(variants)}")
    request = build / "devices.json"
    request.write_text(json.dumps([[name, pcell, json.loads(parameters)] for (pcell, parameters), name in variants.items()]))
    python = os.environ.get("PYTHON_EXE", "python3")
    done = subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(request), str(build / "devices.gds")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"the kit's PCells failed: {done.stderr.strip()[-400:]}")
    return {cell.name: cell for cell in gdstk.read_gds(str(build / "devices.gds")).cells}


def activ_box(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == ACTIV]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)), (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def via1_pad(cell, x, y):
    rectangle(cell, METAL[1], x - WIRE / 2, y - VIA_SIZE / 2 - 0.06, x + WIRE / 2, y + VIA_SIZE / 2 + 0.06)
    square(cell, VIA[1], x, y, VIA_SIZE)
    rectangle(cell, METAL[2], x - WIRE / 2, y - VIA_SIZE / 2 - 0.02, x + WIRE / 2, y + VIA_SIZE / 2 + 0.02)


def draw_mos(top, unit, kit):
    """Source and drain reach up from the top of their stripes, the gate down from a contact below the channel."""
    _, (x1, height) = activ_box(kit)
    x, y = unit.x, unit.y
    left, right = x + 0.15, x + x1 - 0.15
    via1_pad(top, left, y + height - 0.155)
    via1_pad(top, right, y + height - 0.155)
    unit.pins += [(unit.nets["s"], left, y + height - 0.155, "up"), (unit.nets["d"], right, y + height - 0.155, "up")]

    length = microns(unit.parameters["l"])
    middle = x + x1 / 2
    half = max(length, 0.30) / 2
    rectangle(top, GATPOLY, middle - length / 2, y - 0.18, middle + length / 2, y - 0.30)
    rectangle(top, GATPOLY, middle - half, y - 0.30, middle + half, y - 0.72)
    square(top, CONT, middle, y - 0.51, 0.16)
    rectangle(top, METAL[1], middle - WIRE / 2, y - 0.37, middle + WIRE / 2, y - 1.10)
    gate_y = y - 0.90
    square(top, VIA[1], middle, gate_y, VIA_SIZE)
    rectangle(top, METAL[2], middle - WIRE / 2, gate_y - VIA_SIZE / 2 - 0.02, middle + WIRE / 2, gate_y + VIA_SIZE / 2 + 0.02)
    unit.pins.append((unit.nets["g"], middle, gate_y, "down"))


def draw_npn(top, unit, kit):
    """The cell is turned over: collector and emitter reach down, the base up; the emitters share the cell's Metal2 bar.
    A mirrored cell has its emitter strap on the other side. A one-emitter cell's bar is too short to reach the
    second emitter's place, so its strap sits just clear of the collector's."""
    x, y = unit.x, unit.y
    side = 1 if getattr(unit, "mirrored", False) else -1
    emitter = 1.85 if unit.parameters["Nx"] > 1 else 0.60
    via1_pad(top, x, y - 1.24)
    via1_pad(top, x, y + 1.14)
    unit.pins += [(unit.nets["c"], x, y - 1.24, "down"), (unit.nets["e"], x + side * emitter, y - 0.60, "down"),
                  (unit.nets["b"], x, y + 1.14, "up")]


def draw_resistor(top, unit, kit):
    """One segment; its pads are the kit cell's two Metal1 ends."""
    pads = sorted((polygon.bounding_box() for polygon in kit.polygons if (polygon.layer, polygon.datatype) == METAL[1]),
                  key=lambda box: box[0][1])
    ends = []
    for (px0, py0), (px1, py1) in (pads[0], pads[-1]):
        ends.append((unit.x + (px0 + px1) / 2, unit.y + (py0 + py1) / 2, unit.x + px0, unit.x + px1))
    unit.ends = ends


def draw_capacitor(top, unit, kit):
    """The bottom plate (Metal5) and the top plate (TopMetal1) each come down a via stack to Metal2 below the plate."""
    x, y = unit.x, unit.y
    (_, plate_bottom), (plate_right, _) = next(polygon.bounding_box() for polygon in kit.polygons
                                                if (polygon.layer, polygon.datatype) == TOP_METAL)
    bottom_x, top_x = x + 1.2, x + plate_right - 0.82

    rectangle(top, METAL[5], bottom_x - 0.5, y - 0.6, bottom_x + 0.5, y - 3.0)
    stack_y = y - 2.5
    for level in (4, 3, 2):
        rectangle(top, METAL[level], bottom_x - WIRE / 2 - 0.05, stack_y - 0.25, bottom_x + WIRE / 2 + 0.05, stack_y + 0.25)
    for level in (4, 3, 2):
        square(top, VIA[level], bottom_x, stack_y, VIA_SIZE)

    rectangle(top, TOP_METAL, top_x - 0.82, y + plate_bottom + 1.0, top_x + 0.82, y - 4.9)
    plate_y = y - 4.2
    square(top, TOP_VIA, top_x, plate_y, 0.42)
    rectangle(top, METAL[5], top_x - 0.45, plate_y - 0.45, top_x + 0.45, plate_y + 0.45)
    for level in (4, 3, 2):
        rectangle(top, METAL[level], top_x - WIRE / 2 - 0.05, plate_y - 0.25, top_x + WIRE / 2 + 0.05, plate_y + 0.25)
        square(top, VIA[level], top_x, plate_y, VIA_SIZE)
    unit.pins += [(unit.nets["top"], top_x, plate_y, "down"), (unit.nets["bottom"], bottom_x, stack_y, "down")]
    unit.blocked = [(top_x, plate_y), (bottom_x, stack_y)]


def ring(cell, box, net, tap):
    """A tap ring of the given net around box; ptap rings carry their own implant."""
    (x0, y0), (x1, y1) = box
    outer = ((x0 - RING, y0 - RING), (x1 + RING, y1 + RING))
    for (a, b), (c, d) in (((x0 - RING, y0 - RING), (x1 + RING, y0)), ((x0 - RING, y1), (x1 + RING, y1 + RING)),
                           ((x0 - RING, y0), (x0, y1)), ((x1, y0), (x1 + RING, y1))):
        rectangle(cell, ACTIV, a, b, c, d)
        rectangle(cell, METAL[1], a, b, c, d)
        if tap == "p":
            rectangle(cell, PSD, a - 0.1, b - 0.1, c + 0.1, d + 0.1)
    pitch = 0.50
    for y in (y0 - RING / 2, y1 + RING / 2):
        count = int((x1 - x0 + RING) / pitch)
        for k in range(count):
            square(cell, CONT, x0 - RING / 2 + (k + 0.5) * (x1 - x0 + RING) / count, y, 0.16)
    for x in (x0 - RING / 2, x1 + RING / 2):
        count = int((y1 - y0 - 0.4) / pitch)
        for k in range(count):
            square(cell, CONT, x, y0 + 0.2 + (k + 0.5) * (y1 - y0 - 0.4) / count, 0.16)
    pin = (net, x1 + RING / 2, y1 + RING / 2, "up")
    square(cell, VIA[1], pin[1], pin[2], VIA_SIZE)
    rectangle(cell, METAL[2], pin[1] - WIRE / 2, pin[2] - VIA_SIZE / 2 - 0.02, pin[1] + WIRE / 2, pin[2] + VIA_SIZE / 2 + 0.02)
    return outer, pin


def spread(*groups):
    """Units of several devices in one line, each device's units spread evenly so that all share a centroid.

    Units at one place come in the groups' order left of the centre and in the reverse order right of it, so
    that the line reads the same from both ends."""
    placed = []
    for order, units in enumerate(groups):
        for index, unit in enumerate(units):
            place = (index + 0.5) / len(units)
            placed.append((place, order if place <= 0.5 else -order, unit))
    return [unit for *_, unit in sorted(placed, key=lambda item: item[:2])]


def chain(devices, name, segments):
    """A long resistor as equal segments in series, each segment a kit rppd."""
    model, nets, values = devices[name]
    length = microns(values["l"]) / segments
    units = [Unit(f"{name}_{k}", "rppd", {"w": values["w"], "l": f"{length:.3f}u", "b": "0"}, {}, "resistor")
             for k in range(segments)]
    units[0].chain = (nets[0], nets[1], units)
    return units


def floorplan(devices):
    """Rows from the bottom up, each a list of groups (kind, body net, thick oxide, units[, anchor])."""
    def one(name):
        model, nets, values = devices[name]
        if model == "npn13G2":
            return Unit(name, "npn13G2", {"Nx": int(values["Nx"])}, dict(zip("cbes", nets)), "npn")
        if model == "cap_cmim":
            return Unit(name, "cmim", {"w": values["w"], "l": values["l"]}, {"top": nets[0], "bottom": nets[1]}, "capacitor")
        return mos_unit(name, model, nets, values)

    rows = []
    edge = lambda w, l: dummy("sg13_lv_nmos", w, l, "vssa")  # noqa: E731

    # reference diode, scale mirror and code bits on one common centroid
    mirror = spread(*(units_of(devices, name) for name in ("XMref", "XMscale", "XMbit0", "XMbit1", "XMbit2", "XMbit3")))
    rows.append([("nmos", "vssa", False, [edge("1u", "2u")] + mirror + [edge("1u", "2u")])])

    # fixed, amplifier, bleed, line and keep-alive sinks on their own centroid, then the code and preset
    # switches, and the amplifier's input pair between dummies
    sinks = spread(*(units_of(devices, name) for name in ("XMfixed", "XMamp_tail", "XMbleed", "XMsink_p", "XMsink_n",
                                                          "XMkeep")))
    switches = [one(name) for name in ("XMswitch0", "XMswitch1", "XMswitch2", "XMswitch3", "XMpreset_up", "XMpreset_dn",
                                       "XMbleed_switch", "XMshort_n", "XMshort_inv")]
    pair = [edge("10u", "1u"), one("XMamp_sense"), one("XMamp_ref"), edge("10u", "1u")]
    rows.append([("nmos", "vssa", False, [edge("1u", "2u")] + sinks + [edge("1u", "2u")] + switches + pair),
                 ("nmos", "vssa", True, [one("XMfl_in")])])

    # scale, tail and fast-lock PMOS mirrors of both sides on one centroid, then the fixed-current mirrors
    sources = spread(*(units_of(devices, name) for name in ("XPtail_up", "XPfast_up", "XPscale", "XPfast_dn", "XPtail_dn")))
    fixed = [one(name) for name in ("XPfixed", "XPreference", "XPlevel", "XPamp_sense", "XPamp_ref")]
    pmos_edge = lambda w: dummy("sg13_hv_pmos", w, "1u", "vdda")  # noqa: E731
    rows.append([("pmos", "vdda", True, [pmos_edge("10u")] + sources + fixed + [pmos_edge("10u")])])

    # the return mirror's two outputs interleaved about its diode, between the common-mode sources
    returns = spread(*(units_of(devices, name) for name in ("XPreturn_p", "XPreturn", "XPreturn_n")))
    line_sources = ([pmos_edge("6u"), one("XPsource_p")] + returns + [one("XPsource_n"), pmos_edge("6u"),
                    one("XPfast_switch_up"), one("XPfast_switch_dn"), one("XPfl_load")])
    # the reference and level capacitors fill the row's free end, which keeps the top row short
    rows.append([("pmos", "vdda", True, line_sources), ("pmos", "vdda", False, [one("XPshort_p")]),
                 ("pmos", "level", False, [one("XPshort_inv")]),
                 ("capacitor", None, False, [one("XCreference"), one("XClevel")])])

    # Tails in four blocks of eight, interdigitated ABBA, each block with one side's diode and replica
    # units at both ends beside that side's tails. The blocks go up, dn, dn, up, so that the row reads
    # the same from both ends and all six devices share one centroid, right under the steering pairs.
    up, down = units_of(devices, "XMtail_up"), units_of(devices, "XMtail_dn")
    diodes = {"up": units_of(devices, "XMdiode_up"), "dn": units_of(devices, "XMdiode_dn")}
    replicas = {"up": units_of(devices, "XMreturn_up"), "dn": units_of(devices, "XMreturn_dn")}
    tails = []
    for side in ("up", "dn", "dn", "up"):
        own, other = (up, down) if side == "up" else (down, up)
        inner = [own.pop(), other.pop(), other.pop(), own.pop(), own.pop(), other.pop(), other.pop(), own.pop()]
        tails += [replicas[side].pop(), diodes[side].pop()] + inner + [diodes[side].pop(), replicas[side].pop()]
    rows.append([("nmos", "vssa", False, [edge("10u", "2u")] + tails + [edge("10u", "2u")])])

    # steering pairs turned over, so that their bases meet the level-shift networks above them, each
    # with its three level-shift sinks and its quarter-scale replica beside it inside one tap ring;
    # the on devices sit in the middle and the row is mirrored, so that ctrl_n and ctrl_p see equal wiring
    sinks = {name: units_of(devices, f"XMshift_{name}") for name in ("up_p", "up_n", "dn_p", "dn_n")}
    pairs = {name: one(name) for name in ("XQup_off", "XQup_return_off", "XQup_return", "XQup_on",
                                          "XQdn_on", "XQdn_return", "XQdn_return_off", "XQdn_off")}
    for name in ("XQdn_on", "XQdn_return", "XQdn_return_off", "XQdn_off"):
        pairs[name].mirrored = True
    steering = ([edge("1u", "2u")] + sinks["up_n"] + [pairs["XQup_return_off"], pairs["XQup_off"]] + sinks["up_p"]
                + [pairs["XQup_return"], pairs["XQup_on"], pairs["XQdn_on"], pairs["XQdn_return"]] + sinks["dn_p"]
                + [pairs["XQdn_off"], pairs["XQdn_return_off"]] + sinks["dn_n"] + [edge("1u", "2u")])
    rows.append([("npn", "vssa", False, steering)])

    # each input's shift resistor and capacitor right over its sinks and base, which keeps the base
    # nodes short, because every femtofarad there slows the detector's minimum pulse
    networks = []
    for name, anchor in (("up_n", "XMshift_up_n_0"), ("up_p", "XMshift_up_p_0"), ("dn_p", "XQdn_on"), ("dn_n", "XQdn_off")):
        networks += [("resistor", None, False, chain(devices, f"XRshift_{name}", 2), anchor),
                     ("capacitor", None, False, [one(f"XCshift_{name}")])]
    others = chain(devices, "XRsense_p", 10) + chain(devices, "XRsense_n", 10) + chain(devices, "XRreference", 2)
    others += chain(devices, "XRlevel", 4)
    rows.append(networks + [("resistor", None, False, others)])
    return rows


def build_row(groups, kits, index, placed):
    """Draw one row at y = 0; returns its cell, its pins and its vertical extent.

    A group may name a unit of a row below, and then starts no further left than that unit."""
    cell = gdstk.Cell(f"row{index}")
    pins, x = [], 0.0
    bottom, top = 0.0, 0.0
    for kind, body, thick, units, *anchor in groups:
        if anchor:
            x = max(x, placed[anchor[0]])
        start = x
        low, high = 0.0, 0.0
        for unit in units:
            kit = kits[unit.cell_name]
            (bx0, by0), (bx1, by1) = kit.bounding_box()
            turn = math.pi if unit.kind == "npn" and not getattr(unit, "mirrored", False) else 0.0
            reflect = getattr(unit, "mirrored", False)
            if turn:
                (bx0, by0), (bx1, by1) = (-bx1, -by1), (-bx0, -by0)
            if reflect:
                (bx0, by0), (bx1, by1) = (bx0, -by1), (bx1, -by0)
            if unit.kind == "mos":
                (ax0, _), (ax1, _) = activ_box(kit)
                unit.x, unit.y = x - ax0, 0.0
                x = unit.x + ax1 + UNIT_GAP[unit.pcell]
            else:
                unit.x, unit.y = x - bx0, 0.0
                x = unit.x + bx1 + {"npn": 0.8, "resistor": 1.2, "capacitor": 3.0}[unit.kind]
            cell.add(gdstk.Reference(kit, (unit.x, unit.y), rotation=turn, x_reflection=reflect))
            placed[unit.name] = unit.x + bx0
            {"mos": draw_mos, "npn": draw_npn, "resistor": draw_resistor, "capacitor": draw_capacitor}[unit.kind](cell, unit, kit)
            low, high = min(low, by0, -1.2 if unit.kind == "mos" else by0), max(high, by1)
            if unit.kind == "capacitor":
                low = min(low, -5.0)
            pins += unit.pins
        finish = x - (UNIT_GAP.get(units[-1].pcell, 0.0) if units[-1].kind == "mos" else 0.0)

        if kind == "resistor":
            pins += resistor_wiring(cell, units)
            low -= 0.2
            high += 0.2
        if kind in ("nmos", "pmos", "npn"):
            box = ((start - RING_CLEARANCE, low - RING_CLEARANCE), (finish + RING_CLEARANCE, high + RING_CLEARANCE))
            outer, pin = ring(cell, box, body, "n" if kind == "pmos" else "p")
            pins.append(pin)
            if kind == "pmos":
                devices_box = (start - 0.2, -0.45, finish + 0.2, max(microns(u.parameters["w"]) for u in units) + 0.45)
                rectangle(cell, PSD, *devices_box)
                rectangle(cell, NWELL, outer[0][0] - 0.8, outer[0][1] - 0.8, outer[1][0] + 0.8, outer[1][1] + 0.8)
            if thick:
                rectangle(cell, THICK_OXIDE, outer[0][0] - 1.0, outer[0][1] - 1.0, outer[1][0] + 1.0, outer[1][1] + 1.0)
            low, high = outer[0][1] - (1.0 if thick or kind == "pmos" else 0.0), outer[1][1] + (1.0 if thick or kind == "pmos" else 0.0)
            x = outer[1][0] + GROUP_GAP
        else:
            x = finish + PASSIVE_GAP
        bottom, top = min(bottom, low), max(top, high)
    return cell, pins, bottom, top, x


def resistor_wiring(cell, units):
    """Join each chain's segments end to end in Metal1 and give the chain's two ends as pins."""
    pins = []
    for unit in units:
        if not hasattr(unit, "chain"):
            continue
        first_net, last_net, segments = unit.chain
        for k in range(len(segments) - 1):
            end = 1 if k % 2 == 0 else 0
            (_, ay, ax0, _), (_, by, _, bx1) = segments[k].ends[end], segments[k + 1].ends[end]
            rectangle(cell, METAL[1], ax0, ay - 0.15, bx1, by + 0.15)
        for net, (x, y, _, _), side in ((first_net, segments[0].ends[0], "down"),
                                        (last_net, segments[-1].ends[len(segments) % 2], "up" if len(segments) % 2 else "down")):
            via1_pad(cell, x, y)
            pins.append((net, x, y, side))
    return pins


def net_of(key):
    return "vssa" if key[0] == SHIELD else key[1]


def pump_side(net):
    """The side of the pump that a net belongs to, up or dn, or None for a net of both."""
    if net is None:
        return None
    for side in ("up", "dn"):
        if net.endswith(f"_{side}") or net.startswith(f"base_{side}_") or net in (f"{side}_p", f"{side}_n"):
            return side
    return None


def opposite(first, second):
    return {pump_side(first), pump_side(second)} == {"up", "dn"}


def channel_tracks(lower, upper):
    """Track order in a channel: nets of the row below, then nets of the row above, so that no strap crosses
    another strap's track on its way. A matched pair runs side by side between two vssa shields, so that
    both of its nets see the same neighbours."""
    tracks = []
    for side, pins in (("up", lower), ("down", upper)):
        nets = sorted({net for net, *_ in pins})
        for pair in PAIRS:
            if all(net in nets for net in pair):
                nets = [net for net in nets if net not in pair]
                nets += [SHIELD, pair[0], SHIELD, pair[1], SHIELD] if opposite(*pair) else [SHIELD, *pair, SHIELD]
        quiet = [net for net in QUIET if net in nets]
        if quiet:
            nets = [net for net in nets if net not in quiet]
            tails = [quiet[0], SHIELD, quiet[1]] if len(quiet) == 2 else quiet
            # a supply stands beside the space, so that no tail faces a gate or a switching net
            supply = [net for net in nets if net in ("vssa", "vdda")]
            nets = [net for net in nets if net not in supply]
            nets = tails + [SPACE] + supply + nets if side == "up" else nets + supply + [SPACE] + tails
        # a shield between neighbours of opposite sides
        kept = []
        for net in nets:
            if kept and opposite(kept[-1], net):
                kept.append(SHIELD)
            kept.append(net)
        nets = kept
        # every shield keeps its own key, or the pair's upper shield takes the lower one's place
        tracks += [(side, net) if net != SHIELD else (SHIELD, f"{side}{len(tracks) + index}")
                   for index, net in enumerate(nets)]
    return tracks


def main():
    devices = schematic()
    rows = floorplan(devices)
    drawn = {unit.name.rsplit("_", 1)[0] if unit.name not in devices else unit.name
             for row in rows for _, _, _, units, *_ in row for unit in units}
    missing = set(devices) - drawn
    if missing:
        sys.exit(f"devices of the schematic with no place: {', '.join(sorted(missing))}")

    kits = device_geometry([unit for row in rows for _, _, _, units, *_ in row for unit in units])
    placed = {}
    built = [build_row(groups, kits, index, placed) for index, groups in enumerate(rows)]

    top = gdstk.Cell("cpump")
    library = gdstk.Library("cpump", unit=1e-6, precision=1e-9)

    # stack channels and rows from the bottom
    channels, offsets, below_pins, y = [], [], [], 0.0
    for cell, pins, bottom, height, _ in built + [(None, [], 0.0, 0.0, 0.0)]:
        down_pins = [pin for pin in pins if pin[3] == "down"]
        y += CHANNEL_MARGIN
        positions = {}
        for track in channel_tracks(below_pins, down_pins):
            if track[1] != SPACE:
                positions[track] = y + WIRE / 2
            y += TRACK_PITCH
        y += CHANNEL_MARGIN - (TRACK_PITCH - WIRE)
        if cell is None:
            channels.append((positions, below_pins, []))
            break
        offset = y - bottom
        top.add(gdstk.Reference(cell, (0.0, offset)))
        offsets.append(offset)
        channels.append((positions, below_pins, [(net, x, py + offset, side) for net, x, py, side in down_pins]))
        below_pins = [(net, x, py + offset, side) for net, x, py, side in pins if side == "up"]
        y = offset + height

    blocked = [(x, y + offset - 0.5, y + offset + 0.5) for groups, offset in zip(rows, offsets)
               for _, _, _, units, *_ in groups for unit in units for x, y in getattr(unit, "blocked", [])]

    # a vertical Metal4 trunk for each net on more than one track, placed near its pins
    spans, xs_of = {}, {}
    for number, (positions, lower, upper) in enumerate(channels):
        for key in positions:
            spans.setdefault(net_of(key), set()).add((number, key))
        for net, x, *_ in lower + upper:
            xs_of.setdefault(net, []).append(x)
    missing_ports = [port for port in PORTS if port not in spans]
    if missing_ports:
        sys.exit(f"ports with no wire: {', '.join(missing_ports)}")
    heights = {}
    for positions, _, _ in channels:
        for key, track_y in positions.items():
            low, high = heights.get(net_of(key), (track_y, track_y))
            heights[net_of(key)] = (min(low, track_y), max(high, track_y))
    for pair in PAIRS:
        if all(net in heights for net in pair):
            low, high = min(heights[net][0] for net in pair), max(heights[net][1] for net in pair)
            for net in pair:
                heights[net] = (low, high)
    trunks, taken = {}, [(*place, None) for place in blocked]
    for net in sorted((net for net in spans if len(spans[net]) > 1), key=lambda net: heights[net][0] - heights[net][1]):
        low, high = heights[net]
        wanted = sorted(xs_of[net])[len(xs_of[net]) // 2]
        for step in range(400):
            x = snap(wanted + (step + 1) // 2 * TRUNK_PITCH * (1 if step % 2 else -1))
            if all(abs(x - other) >= (APART_TRUNKS if opposite(net, other_net) or net in QUIET or other_net in QUIET
                                      else TRUNK_PITCH)
                   or high < other_low - 1.0 or low > other_high + 1.0
                   for other, other_low, other_high, other_net in taken):
                break
        else:
            sys.exit(f"no room for the trunk of {net}")
        trunks[net] = x
        taken.append((x, low, high, net))

    # straps from pins to tracks, and tracks out to their trunks
    labels = {}
    for positions, lower, upper in channels:
        landed = {}
        for group, side in ((lower, "up"), (upper, "down")):
            for net, x, py, _ in group:
                track_y = positions[(side, net)]
                rectangle(top, METAL[2], x - WIRE / 2, py, x + WIRE / 2, track_y + (VIA_SIZE / 2 + 0.02) * (1 if side == "up" else -1))
                near = [other for other in landed.get((side, net), []) if abs(other - x) < 0.6]
                if near:
                    # two straps of one net that land this close share one via
                    rectangle(top, METAL[2], min(near[0], x) - WIRE / 2, track_y - VIA_SIZE / 2 - 0.02,
                              max(near[0], x) + WIRE / 2, track_y + VIA_SIZE / 2 + 0.02)
                    continue
                square(top, VIA[2], x, track_y, VIA_SIZE)
                landed.setdefault((side, net), []).append(x)
        ordered = list(positions)

        def extent(key):
            net = net_of(key)
            pins = lower if key[0] == "up" else upper
            xs = [x for net_, x, *_ in pins if net_ == net] + ([trunks[net]] if net in trunks else [])
            # both nets of a matched pair run the length of the two together
            for pair in PAIRS:
                if net in pair and all((key[0], other) in positions for other in pair):
                    for other in pair:
                        xs += [x for net_, x, *_ in pins if net_ == other]
                        xs += [trunks[other]] if other in trunks else []
            return xs

        for index, (key, track_y) in enumerate(positions.items()):
            net = net_of(key)
            if key[0] == SHIELD:
                # a shield runs the length of the tracks either side of it
                xs = [x for near in ordered[max(0, index - 1):index + 2] if near[0] != SHIELD for x in extent(near)]
                xs += [trunks[net]] if net in trunks else []
            else:
                xs = extent(key)
            if net in trunks:
                square(top, VIA[3], trunks[net], track_y, VIA_SIZE)
            left, right = min(xs) - WIRE / 2 - 0.05, max(xs) + WIRE / 2 + 0.05
            right = max(right, left + 0.6)
            box = (left, track_y - WIRE / 2, right, track_y + WIRE / 2)
            rectangle(top, METAL[3], *box)
            labels.setdefault(net, (3, box))

    # trunks, and the port labels on a trunk or on the net's one track
    for net, x in trunks.items():
        low, high = heights[net]
        high = max(high, low + 0.4)
        box = (x - WIRE / 2, low - WIRE / 2 - 0.05, x + WIRE / 2, high + WIRE / 2 + 0.05)
        rectangle(top, METAL[4], *box)
        labels[net] = (4, box)
    for port in PORTS:
        level, (x0, y0, x1, y1) = labels[port]
        rectangle(top, (METAL[level][0], 2), x0, y0, x1, y1)
        top.add(gdstk.Label(port, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=METAL[level][0], texttype=25))

    top.flatten()
    library.add(top)
    target = ROOT / "build" / "layout" / "cpump.gds"
    write_schematic(target.with_suffix(".sp"))
    library.write_gds(str(target))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"cpump: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, written to {target.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
