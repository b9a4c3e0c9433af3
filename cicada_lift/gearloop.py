"""Cycle-level model of the pulse-skipping loop and its gear law.

We use it to choose K_UP, K_NEXT and K_DN from packet sizes that cicada_lift.packets reads
from closed-loop records. It is a design aid and judges nothing.
"""

from dataclasses import dataclass, field


def units(gear):
    return bin(gear).count("1") and gear


@dataclass
class RunLaw:
    """Gear steps on runs of equal decisions, as in rtl/cicada_ctrl.sv.

    Up after k_up lows in a row, then again every k_next lows while the run lasts (k_next = 0
    means every k_up); down after k_dn highs in a row. The gear saturates at 1 and 7.
    """

    k_up: int
    k_dn: int
    k_next: int = 0
    gear: int = 7
    lows: int = 0
    highs: int = 0
    climbed: bool = False

    def decide(self, low):
        if low:
            self.highs = 0
            self.lows += 1
            limit = self.k_next if (self.climbed and self.k_next) else self.k_up
            if self.lows >= limit:
                self.lows = 0
                self.climbed = True
                self.gear = min(7, self.gear + 1)
        else:
            self.lows = 0
            self.climbed = False
            self.highs += 1
            if self.highs >= self.k_dn:
                self.highs = 0
                self.gear = max(1, self.gear - 1)
        return self.gear


@dataclass
class Pump:
    """Packets as the closed-loop records show them, in mV on VOUT.

    unit: packet of one unit slice in a running cycle; bonus: what each unit slice adds in the
    cycle in which it parks; first: share of a normal packet in the first cycle of a burst.
    """

    unit: float
    bonus: float
    first: float = 0.5

    def packet(self, gear, before, after, running_before):
        """Packet landing in a cycle whose groups ran (before) and run next (after)."""
        if not before:
            return 0.0
        size = self.unit * before * (self.first if not running_before else 1.0)
        parked = before & ~after & 7
        return size + self.bonus * units_of(parked)


def units_of(code):
    return (code & 1) + 2 * ((code >> 1) & 1) + 4 * ((code >> 2) & 1)


@dataclass
class Trace:
    vout: list = field(default_factory=list)
    gear: list = field(default_factory=list)


def simulate(law, pump, droop, cycles, start=0.0, steps=()):
    """VOUT at each decision, relative to the comparator's threshold, in mV.

    A decision taken in cycle n is registered with the gear at the start of cycle n + 1, runs the
    chosen groups through cycle n + 1 and lands in phase 2 of cycle n + 2, so the decision of
    cycle n + 3 is the first to see it.
    """
    trace = Trace()
    vout = start
    running = [0, 0, 0]  # groups run in cycles n - 2, n - 1, n
    for cycle in range(cycles):
        for at, drop in steps:
            if at == cycle:
                vout -= drop
        low = vout < 0
        gear = law.decide(low)
        trace.vout.append(vout)
        trace.gear.append(running[-1])
        landed = pump.packet(gear, running[-2], running[-1], running[-3])
        vout += landed - droop
        running = running[1:] + [gear if low else 0]
    return trace


def ripple(trace, skip=0):
    values = trace.vout[skip:]
    return max(values) - min(values)


def recovery(trace, at, band):
    """Cycles from the step at cycle at until VOUT stays within band of the threshold."""
    outside = [i for i, value in enumerate(trace.vout) if i >= at and abs(value) > band]
    return (outside[-1] + 1 - at) if outside else 0


def gears_used(trace, skip=0):
    used = {}
    for gear in trace.gear[skip:]:
        if gear:
            used[gear] = used.get(gear, 0) + 1
    return used
