# ----------------------------------------------------------------------
# model.py  loop model of the rail's mean output and ripple
# ----------------------------------------------------------------------
import dataclasses
import math
import re

import numpy as np
from scipy.integrate import trapezoid

from negrail.rail import BURST_GAP, CLOCK_PERIOD

# Output level at which the divider bench reads MID
VOUT_REFERENCE = -1.2

# Step overdrives of the comparator bench, in the order of its delay figures
OVERDRIVES = (3e-3, 10e-3)

# Time grid and record length, both as counts
STEPS_PER_CYCLE = 100
STEP = CLOCK_PERIOD / STEPS_PER_CYCLE
SETTLE_BURSTS = 4
MEASURED_BURSTS = 60
PASS_LIMIT = 2_000_000
BURST_LIMIT = 1000

# Figures read from each block bench
DIVIDER_FIGURES = ("mid_mv", "ratio", "idiv_ua")
COMPARATOR_BENCH_FIGURES = ("offset_mv", "hyst_mv", "rise_ns", "fall_ns")
OVERDRIVE_FIGURES = ("rise_10mv_ns", "fall_10mv_ns")
COMPARATOR_FIGURES = COMPARATOR_BENCH_FIGURES + OVERDRIVE_FIGURES
PUMP_FIGURES = ("charge_0v_pc", "charge_1v2_pc")
CAPACITANCE_FIGURES = ("tank_pf", "row_pf")

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------
def read_figures(text, names, source):
    """{name: value} of the lines 'name = number' in a bench log, the last of each.

    A name that is missing, or printed with anything but a finite number,
    raises ModelError.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            found[match[1]] = match[2]
    figures = {}
    for name in names:
        if name not in found:
            raise ModelError(f"{source} prints no {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise ModelError(f"{source} prints {name} = {found[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source} prints {name} = {found[name]}")
        figures[name] = value
    return figures


@dataclasses.dataclass(frozen=True)
class Delay:
    """Comparator delay after its input crosses a trip point, fixed + area / overdrive."""

    fixed: float
    area: float

    @classmethod
    def fit(cls, first, second, edge):
        """Through two (overdrive, delay) points.

        Where the delay does not fall with overdrive, because recovery from
        the far side of the trip dominates, the overdrive term is dropped and
        the delay is held at the smaller overdrive's figure, the nearer of
        the two to the overdrive at which the loop decides.
        """
        (near, slow), (far, fast) = sorted((first, second))
        if fast >= slow:
            return cls(slow, 0.0)
        area = (slow - fast) / (1 / near - 1 / far)
        fixed = slow - area / near
        if fixed < 0:
            raise ModelError(
                f"{edge} delay of {slow * 1e9:.1f} ns at {near * 1e3:g} mV and {fast * 1e9:.1f} ns "
                f"at {far * 1e3:g} mV fits fixed + area / overdrive only with a negative fixed part")
        return cls(fixed, area)

    def at(self, overdrive):
        return self.fixed + self.area / overdrive


@dataclasses.dataclass(frozen=True)
class Blocks:
    ratio: float
    mid_reference: float
    divider_current: float
    offset: float
    hysteresis: float
    rise: Delay
    fall: Delay
    charge_ground: float
    charge_reference: float
    capacitance: float

    @classmethod
    def from_figures(cls, divider, comparator, pump, capacitance):
        """Model parameters from the figures of the block benches, in their printed units."""
        for source, given, names in (("divider", divider, DIVIDER_FIGURES),
                                     ("comparator", comparator, COMPARATOR_FIGURES),
                                     ("pump", pump, PUMP_FIGURES),
                                     ("capacitance", capacitance, CAPACITANCE_FIGURES)):
            missing = [name for name in names if name not in given]
            if missing:
                raise ModelError(f"the {source} figures lack {', '.join(missing)}")
        blocks = cls(
            ratio=divider["ratio"],
            mid_reference=divider["mid_mv"] * 1e-3,
            divider_current=divider["idiv_ua"] * 1e-6,
            offset=comparator["offset_mv"] * 1e-3,
            hysteresis=comparator["hyst_mv"] * 1e-3,
            rise=Delay.fit((OVERDRIVES[0], comparator["rise_ns"] * 1e-9),
                           (OVERDRIVES[1], comparator["rise_10mv_ns"] * 1e-9), "rising"),
            fall=Delay.fit((OVERDRIVES[0], comparator["fall_ns"] * 1e-9),
                           (OVERDRIVES[1], comparator["fall_10mv_ns"] * 1e-9), "falling"),
            charge_ground=pump["charge_0v_pc"] * 1e-12,
            charge_reference=pump["charge_1v2_pc"] * 1e-12,
            capacitance=(capacitance["tank_pf"] + capacitance["row_pf"]) * 1e-12,
        )
        blocks.check()
        return blocks

    def check(self):
        if not 0 < self.ratio < 1:
            raise ModelError(f"divider ratio {self.ratio:g} lies outside 0 to 1")
        if self.divider_current < 0:
            raise ModelError(f"divider current {self.divider_current:g} A flows out of VOUT")
        if self.hysteresis < 0:
            raise ModelError(f"hysteresis {self.hysteresis * 1e3:g} mV is negative, so REQ chatters")
        if self.charge_ground <= 0 or self.charge_reference <= 0:
            raise ModelError("the pump delivers no charge per cycle")
        if self.capacitance <= 0:
            raise ModelError(f"output capacitance {self.capacitance:g} F is not positive")


# ----------------------------------------------------------------------
# Loop equations
# ----------------------------------------------------------------------
def mid(vout, blocks):
    """Divider midpoint at an output level."""
    return blocks.mid_reference + blocks.ratio * (vout - VOUT_REFERENCE)


def vout_at(level, blocks):
    """Output level at which MID reaches a level."""
    return VOUT_REFERENCE + (level - blocks.mid_reference) / blocks.ratio


def setpoint(blocks):
    return vout_at(0.0, blocks)


def trips(blocks):
    """(upper, lower) comparator trip points at MID."""
    return blocks.offset + blocks.hysteresis / 2, blocks.offset - blocks.hysteresis / 2


def charge(vout, blocks):
    """Charge per pumped cycle, straight between the pump bench's two output levels."""
    share = vout / VOUT_REFERENCE
    return blocks.charge_ground + (blocks.charge_reference - blocks.charge_ground) * share


def droop(load, blocks):
    """Rise of VOUT between pumped cycles in V/s, from the load and the divider current."""
    return (load + blocks.divider_current) / blocks.capacitance


def cycle_rate(load, vout, blocks):
    """Pumped cycles per second that hold the output at a level."""
    return (load + blocks.divider_current) / charge(vout, blocks)


class ClockGate:
    """Whole-cycle gate. Once REQ has fallen after its first high, a cycle that passed blocks the next one."""

    def __init__(self):
        self.seen = False
        self.armed = False
        self.past = False

    def request(self, level):
        if level:
            self.seen = True
        elif self.seen:
            self.armed = True

    def cycle(self, level):
        """Whether the cycle starting at this CLK rise passes."""
        passed = level and not (self.armed and self.past)
        self.past = passed
        return passed


# ----------------------------------------------------------------------
# Loop in time
# ----------------------------------------------------------------------
@dataclasses.dataclass
class Record:
    time: np.ndarray
    vout: np.ndarray
    cycles: list
    starts: list
    burst_cycles: list


def simulate(blocks, load, bursts=SETTLE_BURSTS + MEASURED_BURSTS):
    """Output in time from the setpoint with the gate unarmed, until a count of bursts has started.

    VOUT rises with the load between pumped cycles. Each pumped cycle takes
    half its charge at the CLK rise and half at the CLK fall, one flying
    capacitor each. REQ changes once the time since its input crossed a trip
    point reaches the delay at the present overdrive.
    """
    slope = droop(load, blocks)
    if slope <= 0:
        raise ModelError(f"nothing lifts VOUT at a load of {load:g} A, so no cycle is ever asked for")
    upper, lower = trips(blocks)
    half = STEPS_PER_CYCLE // 2
    gate = ClockGate()

    vout = setpoint(blocks)
    request, crossed, passed = False, None, False
    times, values = [], []
    cycles, starts, burst_cycles = [], [], []
    step, previous, passes = 0, 0, 0
    while len(starts) < bursts:
        passes += 1
        if passes > PASS_LIMIT:
            raise ModelError(f"{len(starts)} of {bursts} bursts within {PASS_LIMIT} steps at {load:g} A")
        now = step * STEP
        vout += slope * STEP * (step - previous)
        times.append(now)
        values.append(vout)

        # clock gate and pump
        phase = step % STEPS_PER_CYCLE
        if phase == 0:
            passed = gate.cycle(request)
            if passed:
                if not cycles or now - cycles[-1] > BURST_GAP:
                    starts.append(len(times) - 1)
                    burst_cycles.append(0)
                cycles.append(now)
                burst_cycles[-1] += 1
                if burst_cycles[-1] > BURST_LIMIT:
                    raise ModelError(f"a burst of {BURST_LIMIT} cycles does not hold {load:g} A")
        if passed and phase in (0, half):
            vout -= charge(vout, blocks) / (2 * blocks.capacitance)
            times.append(now)
            values.append(vout)

        # comparator
        level = mid(vout, blocks)
        overdrive = lower - level if request else level - upper
        if overdrive <= 0:
            crossed = None
        elif crossed is None:
            crossed = now
        if crossed is not None:
            delay = (blocks.fall if request else blocks.rise).at(overdrive)
            if now - crossed >= delay:
                request, crossed = not request, None
                gate.request(request)

        # Idle stretches are skipped up to the step before MID reaches the
        # upper trip, since VOUT only ramps there and no cycle can pass.
        previous, step = step, step + 1
        idle = not request and crossed is None and not (passed and phase < half)
        if idle and level < upper:
            ahead = int((upper - level) / (blocks.ratio * slope * STEP)) - 1
            if ahead > 1:
                if (previous + ahead) // STEPS_PER_CYCLE > previous // STEPS_PER_CYCLE:
                    gate.cycle(False)
                    passed = False
                step = previous + ahead

    return Record(np.array(times), np.array(values), cycles, starts, burst_cycles)


@dataclasses.dataclass(frozen=True)
class Prediction:
    vout_mean: float
    ripple: float
    long_bursts: int
    cycle_rate: float
    period: float


def predict(blocks, load, settle_bursts=SETTLE_BURSTS, measured_bursts=MEASURED_BURSTS):
    """Mean output and ripple over whole ripple periods, from burst start to burst start."""
    record = simulate(blocks, load, settle_bursts + measured_bursts)
    first, last = record.starts[settle_bursts], record.starts[-1]
    time = record.time[first:last + 1]
    vout = record.vout[first:last + 1]
    span = time[-1] - time[0]
    if span <= 0:
        raise ModelError("the measured bursts span no time")
    pumped = sum(1 for cycle in record.cycles if time[0] <= cycle < time[-1])
    return Prediction(
        vout_mean=trapezoid(vout, time) / span,
        ripple=float(vout.max() - vout.min()),
        long_bursts=sum(1 for count in record.burst_cycles[settle_bursts:-1] if count > 1),
        cycle_rate=pumped / span,
        period=span / (len(record.starts) - 1 - settle_bursts),
    )
