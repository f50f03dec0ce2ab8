# ----------------------------------------------------------------------
# clockloss.py  well bias, detection, off time and restart after a lost clock
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.junctions import RAIL, junction_bias
from negrail.rawfile import signal
from negrail.report import run
from negrail.startup import BAND, SETPOINT
from negrail.waveform import MeasurementError, crossings, first_crossing, settle_time

# A pause in CLK longer than this is a lost clock; a running 10 MHz clock
# has an edge every 50 ns.
SHORTEST_LOSS = 1e-6


def clock_gaps(time, clock, vdd):
    """(last edge, first edge after) of every pause in CLK longer than SHORTEST_LOSS."""
    level = float(np.median(vdd)) / 2
    edges = np.sort(np.concatenate((crossings(time, clock, level, "rise"),
                                    crossings(time, clock, level, "fall"))))
    if edges.size < 2:
        raise MeasurementError(f"CLK has {edges.size} edges, a running clock is needed on both sides of the loss")
    pauses = np.diff(edges)
    found = np.nonzero(pauses >= SHORTEST_LOSS)[0]
    if found.size == 0:
        raise MeasurementError(
            f"CLK never stops: its longest pause is {pauses.max() * 1e9:.0f} ns, "
            f"less than {SHORTEST_LOSS * 1e6:g} us")
    return [(edges[index], edges[index + 1]) for index in found]


def span(record, start, stop):
    """The record's samples from start to stop."""
    time = signal(record, "time")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} to {stop:g} s")
    return {name: values[inside] for name, values in record.items()}


def loss(record, stop, back, end):
    """Figures of one loss, from its last edge to the next loss or the end of the record.

    The loss window runs until ENR rises again, because after a short pause
    the disable hold and the lone plate fall come after the clock's return.
    A restart that has not settled by the end of its window is given as None.
    """
    time = signal(record, "time")
    enable = signal(record, "v(enr)")
    half = float(np.median(signal(record, "v(vdd)"))) / 2
    fall = first_crossing(time, enable, half, "fall", after=stop, name="ENR")
    if fall > back:
        raise MeasurementError(f"ENR falls only at {fall * 1e6:.3f} us, after the clock returns at {back * 1e6:.3f} us")
    rise = first_crossing(time, enable, half, "rise", after=fall, name="ENR after its fall")
    if rise > end:
        raise MeasurementError(f"ENR rises only at {rise * 1e6:.3f} us, after the next loss at {end * 1e6:.3f} us")

    lost, lost_at = junction_bias(span(record, stop, rise), RAIL)
    again, again_at = junction_bias(span(record, rise, end), RAIL)
    try:
        settle = settle_time(time, signal(record, "v(vout)"), SETPOINT - BAND, SETPOINT + BAND, back, end) * 1e6
    except MeasurementError:
        settle = None
    return {
        "junction_loss_v": lost,
        "junction_restart_v": again,
        "detect_ns": (fall - stop) * 1e9,
        "restart_us": settle,
        "enr_low_us": (rise - fall) * 1e6,
        "pause_us": (back - stop) * 1e6,
        "level": "high" if signal(record, "v(clk)")[np.searchsorted(time, (stop + back) / 2)] > half else "low",
        "loss_at": lost_at,
        "restart_at": again_at,
    }


def measure(record):
    """Worst figures over every loss, and the figures of each loss."""
    time = signal(record, "time")
    gaps = clock_gaps(time, signal(record, "v(clk)"), signal(record, "v(vdd)"))
    ends = [stop for stop, _ in gaps[1:]] + [time[-1]]
    cases = [loss(record, stop, back, end) for (stop, back), end in zip(gaps, ends)]
    restarts = [case["restart_us"] for case in cases if case["restart_us"] is not None]
    if not restarts:
        raise MeasurementError(f"VOUT settles after none of the {len(cases)} losses")

    # Detection has a window, so both its shortest and its longest are printed.
    detect = [case["detect_ns"] for case in cases]
    figures = {
        "junction_loss_v": max(case["junction_loss_v"] for case in cases),
        "junction_restart_v": max(case["junction_restart_v"] for case in cases),
        "detect_ns": sorted({min(detect), max(detect)}),
        "restart_us": max(restarts),
        "enr_low_us": min(case["enr_low_us"] for case in cases),
        "losses": len(cases),
    }
    return figures, cases


def main(argv=None):
    def with_notes(record):
        figures, cases = measure(record)
        notes = []
        for number, case in enumerate(cases, start=1):
            notes.append(
                f"loss {number}, CLK {case['level']} for {case['pause_us']:.2f} us: "
                f"detect {case['detect_ns']:.1f} ns, ENR low {case['enr_low_us']:.3f} us, "
                f"junction {case['junction_loss_v']:.3f} V ({' over '.join(case['loss_at'])}) while lost, "
                f"{case['junction_restart_v']:.3f} V ({' over '.join(case['restart_at'])}) after, "
                + (f"restart {case['restart_us']:.2f} us" if case["restart_us"] is not None
                   else "restart not settled within its window"))
        return figures, notes
    return run("clockloss", "clockloss.raw", with_notes, argv)


if __name__ == "__main__":
    sys.exit(main())
