# ----------------------------------------------------------------------
# powerup.py  start-up from each arrival of the supply, and well junctions
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.startup import high_windows, windowed

# The supply has arrived once it is within 1 % of its final value, and it
# has left only once it falls below 95 %: on a slow ramp the pump's current
# through the supply's resistance moves it about the 99 % level for a while.
ARRIVED = 0.99
LEFT = 0.95


def arrivals(time, vdd):
    """(arrival, departure) of each time the supply is up, the last one ending with the record."""
    top = float(np.max(vdd))
    windows = []
    for rise, fall in high_windows(time, vdd, ARRIVED * top, "the supply never arrives"):
        if windows and np.min(vdd[(time >= windows[-1][1]) & (time <= rise)]) >= LEFT * top:
            windows[-1] = (windows[-1][0], fall)
        else:
            windows.append((rise, fall))
    return windows


def measure(record):
    """Figures from each arrival of the supply, and notes: the worst junction and each arrival that never settles."""
    time = signal(record, "time")
    figures, junction, unsettled = windowed(record, arrivals(time, signal(record, "v(vdd)")), "arrival")
    return figures, [f"worst junction: {junction}"] + unsettled


def main(argv=None):
    return run("powerup", "powerup.raw", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
