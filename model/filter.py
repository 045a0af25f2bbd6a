import math
from dataclasses import dataclass, fields

import numpy


@dataclass(frozen=True)
class Filter:
    """Values of the differential half circuit in farads and ohms.

    With the full Icp injected at the pump node, the half circuit gives ctrl_p - ctrl_n
    directly. A capacitor floating across the pair appears here at twice its drawn value
    and a floating resistor at half, while R3 (one in each line) and the capacitance
    from each line to ground appear as drawn. The oscillator's control-input capacitance
    belongs in c3. sense is the conductance from the pump node to the half circuit's
    ground, twice that of a resistor drawn across the pair.
    """

    c1: float
    r1: float
    c2: float
    r3: float
    c3: float
    line: float = 0.0
    sense: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"filter {field.name} = {value!r} is not a number")
            if value < 0 or (value == 0 and field.name not in ("line", "sense")):
                raise ValueError(f"filter {field.name} = {value!r} must be positive")

    @classmethod
    def from_mapping(cls, values):
        names = {field.name for field in fields(cls)}
        required = names - {"line", "sense"}
        missing = required - set(values)
        unknown = set(values) - names
        if missing or unknown:
            raise ValueError(f"filter values missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**values)

    @classmethod
    def from_drawn(cls, c1, r1, c2, r3, c3, line=0.0, sense=math.inf):
        """The half circuit of C1 and R1 floating across the pair, C2, R3 and C3 in each line,
        and a sense resistance across the pair (infinite for none)."""
        if not isinstance(sense, (int, float)) or math.isnan(sense) or sense <= 0:
            raise ValueError(f"sense resistance {sense!r} must be positive")
        return cls(c1=2 * c1, r1=r1 / 2, c2=c2, r3=r3, c3=c3, line=line, sense=2 / sense)

    def drawn(self):
        sense = math.inf if self.sense == 0 else 2 / self.sense
        return {"c1": self.c1 / 2, "r1": 2 * self.r1, "c2": self.c2, "r3": self.r3, "c3": self.c3, "line": self.line,
                "sense": sense}

    def scaled(self, resistance=1.0, capacitance=1.0):
        """The network at a process corner: every resistor and drawn capacitor scaled, with c3
        (the oscillator's port) and the sense load left as they are."""
        return type(self)(c1=self.c1 * capacitance, r1=self.r1 * resistance, c2=self.c2 * capacitance,
                          r3=self.r3 * resistance, c3=self.c3, line=self.line, sense=self.sense)

    def capacitances(self):
        """Node capacitances of the zero node (C1), the pump node and the oscillator node."""
        return numpy.array([self.c1, self.c2 + self.line, self.c3])

    def conductances(self):
        """Nodal conductance matrix; without a sense load the network has no DC path to ground."""
        g1 = 1 / self.r1
        g3 = 1 / self.r3
        return numpy.array([[g1, -g1, 0.0], [-g1, g1 + g3 + self.sense, -g3], [0.0, -g3, g3]])

    def transimpedance(self, s):
        """Oscillator-node voltage per ampere into the pump node."""
        s = numpy.asarray(s, dtype=complex)
        zero_branch = 1 / (self.r1 + 1 / (s * self.c1))
        pole_branch = 1 / (self.r3 + 1 / (s * self.c3))
        pump_node = 1 / (s * (self.c2 + self.line) + self.sense + zero_branch + pole_branch)
        return pump_node / (1 + s * self.r3 * self.c3)


def design(crossover, pump_current, vco_gain, ratio, c3=5e-12, zero_ratio=6.0, pole_ratio=6.0, extra_ratio=8.0):
    """Half-circuit values for a crossover in hertz, with the zero and poles placed by ratio.

    The ratios set R1 C1, R1 (C1 series C2) and R3 C3. The C3 branch loads the pump node,
    so the true poles sit lower than these time constants and the phase margin comes out
    below the ideal figure when C3 is comparable to C2. C1 and C2 are scaled together,
    R1 inversely, until the loaded network crosses over exactly at the design frequency.
    """
    for name, value in (("crossover", crossover), ("pump_current", pump_current), ("vco_gain", vco_gain),
                        ("ratio", ratio), ("c3", c3), ("zero_ratio", zero_ratio), ("pole_ratio", pole_ratio),
                        ("extra_ratio", extra_ratio)):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"design {name} = {value!r} must be positive")

    omega = 2 * math.pi * crossover
    zero_time = zero_ratio / omega
    pole_time = 1 / (pole_ratio * omega)
    extra_time = 1 / (extra_ratio * omega)

    def network(total):
        c2 = total * pole_time / zero_time
        c1 = total - c2
        return Filter(c1=c1, r1=zero_time / c1, c2=c2, r3=extra_time / c3, c3=c3)

    def gain(total):
        return abs(pump_current * vco_gain * network(total).transimpedance(1j * omega) / (ratio * 1j * omega))

    # unloaded estimate, then bisection on the loaded gain
    lead = math.hypot(1, omega * zero_time)
    lag = math.hypot(1, omega * pole_time) * math.hypot(1, omega * extra_time)
    estimate = pump_current * vco_gain / (ratio * omega**2) * lead / lag
    low, high = estimate / 4, estimate * 4
    for _ in range(80):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
    return network(math.sqrt(low * high))
