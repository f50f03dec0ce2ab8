# ----------------------------------------------------------------------
# powerup.py  start-up from each arrival of the supply, and well junctions
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.startup import high_windows, windowed

# The supply has arrived once it is within 1 % of its final value.
ARRIVED = 0.99


def arrivals(time, vdd):
    """(arrival, departure) of each time the supply is up, the last one ending with the record."""
    return high_windows(time, vdd, ARRIVED * float(np.max(vdd)), "the supply never arrives")


def measure(record):
    """Figures from each arrival of the supply, and notes: the worst junction and each arrival that never settles."""
    time = signal(record, "time")
    figures, junction, unsettled = windowed(record, arrivals(time, signal(record, "v(vdd)")), "arrival")
    return figures, [f"worst junction: {junction}"] + unsettled


def main(argv=None):
    return run("powerup", "powerup.raw", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
