# ----------------------------------------------------------------------
# reenable.py  well junctions from a re-enable through EN
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.clockloss import span
from negrail.junctions import RAIL, junction_bias, node
from negrail.rawfile import signal
from negrail.report import run
from negrail.startup import enable_windows
from negrail.waveform import MeasurementError


def measure(record):
    """Worst junction from the last rise of EN to the end of the record, and where it fell."""
    time = signal(record, "time")
    windows = enable_windows(time, signal(record, "v(en)"), signal(record, "v(vdd)"))
    if len(windows) < 2:
        raise MeasurementError(f"EN rises {len(windows)} time(s), and a re-enable needs two")
    again = windows[-1][0]
    after = span(record, again, time[-1])
    bias, (anode, cathode) = junction_bias(after, RAIL)
    instant = signal(after, "time")[np.argmax(node(after, anode) - node(after, cathode))]
    figures = {"junction_fwd_v": bias, "reenable_us": again * 1e6}
    return figures, [f"worst junction: {anode} over {cathode} at {instant * 1e6:.3f} us"]


def main(argv=None):
    return run("reenable", "reenable.raw", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
