# ----------------------------------------------------------------------
# clockloss.py  well bias, detection, off time and restart after a lost clock
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.startup import BAND, SETPOINT, junction_bias
from negrail.waveform import MeasurementError, crossings, first_crossing, settle_time

# A pause in CLK longer than this is the lost clock; a running 10 MHz clock
# has an edge every 50 ns.
SHORTEST_LOSS = 1e-6


def clock_gap(time, clock, vdd):
    """Last CLK edge before the longest pause, and the first edge after it."""
    level = float(np.median(vdd)) / 2
    edges = np.sort(np.concatenate((crossings(time, clock, level, "rise"),
                                    crossings(time, clock, level, "fall"))))
    if edges.size < 2:
        raise MeasurementError(f"CLK has {edges.size} edges, a running clock is needed on both sides of the loss")
    pauses = np.diff(edges)
    longest = int(np.argmax(pauses))
    if pauses[longest] < SHORTEST_LOSS:
        raise MeasurementError(
            f"CLK never stops: its longest pause is {pauses[longest] * 1e9:.0f} ns, "
            f"less than {SHORTEST_LOSS * 1e6:g} us")
    return edges[longest], edges[longest + 1]


def span(record, start, stop):
    """The record's samples from start to stop."""
    time = signal(record, "time")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two samples from {start:g} to {stop:g} s")
    return {name: values[inside] for name, values in record.items()}


def measure(record):
    """Figures and the junction that set each bias figure."""
    time = signal(record, "time")
    vdd = signal(record, "v(vdd)")
    stop, back = clock_gap(time, signal(record, "v(clk)"), vdd)

    enable = signal(record, "v(enr)")
    half = float(np.median(vdd)) / 2
    fall = first_crossing(time, enable, half, "fall", after=stop, name="ENR")
    if fall > back:
        raise MeasurementError(f"ENR falls only at {fall * 1e6:.3f} us, after the clock returns at {back * 1e6:.3f} us")
    rise = first_crossing(time, enable, half, "rise", after=fall, name="ENR after its fall")

    loss, loss_at = junction_bias(span(record, stop, back))
    restart, restart_at = junction_bias(span(record, back, time[-1]))
    settle = settle_time(time, signal(record, "v(vout)"), SETPOINT - BAND, SETPOINT + BAND, back, time[-1])

    figures = {
        "junction_loss_v": loss,
        "junction_restart_v": restart,
        "detect_ns": (fall - stop) * 1e9,
        "restart_us": settle * 1e6,
        "enr_low_us": (rise - fall) * 1e6,
    }
    return figures, {"loss": loss_at, "restart": restart_at}


def main(argv=None):
    def with_notes(record):
        figures, where = measure(record)
        notes = [f"worst junction while lost: {' over '.join(where['loss'])}",
                 f"worst junction after return: {' over '.join(where['restart'])}"]
        return figures, notes
    return run("clockloss", "clockloss.raw", with_notes, argv)


if __name__ == "__main__":
    sys.exit(main())
