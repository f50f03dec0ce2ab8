# ----------------------------------------------------------------------
# startup.py  settling time and well junction bias
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.waveform import MeasurementError, pulses, settle_time

SETPOINT = -1.20
BAND = 0.05 * 1.20

# Junctions as (anode, cathode); "0" is VSS, which also biases the deep n-well and the substrate
JUNCTIONS = (
    ("pwa", "fa"), ("pwa", "vout"), ("pwa", "0"),
    ("pwb", "fb"), ("pwb", "vout"), ("pwb", "0"),
    ("fa", "nwa"), ("0", "nwa"), ("nwa", "vdd"),
    ("fb", "nwb"), ("0", "nwb"), ("nwb", "vdd"),
    ("vout", "0"),
)


def junction_bias(record, junctions=JUNCTIONS):
    """Largest forward bias over every junction and instant, and the junction that set it."""
    worst, where = -np.inf, None
    zero = np.zeros_like(signal(record, "time"))
    for anode, cathode in junctions:
        high = zero if anode == "0" else signal(record, f"v({anode})")
        low = zero if cathode == "0" else signal(record, f"v({cathode})")
        bias = np.max(high - low)
        if bias > worst:
            worst, where = bias, (anode, cathode)
    return worst, where


def enable_windows(time, enable, vdd):
    """(rise, fall) of each enable pulse, the last one ending with the record."""
    found = pulses(time, enable, float(np.max(vdd)) / 2)
    if not found:
        raise MeasurementError("EN never rises")
    return [(rise, time[-1] if fall is None else fall) for rise, fall in found]


def measure(record):
    """Figures, the junction that set the worst bias, and a note for each enable that never settles.

    An enable that never settles gives no settling figure, so its row goes
    unmeasured and fails, while the junction figure is still reported.
    """
    time = signal(record, "time")
    vout = signal(record, "v(vout)")
    settles, unsettled = [], []
    windows = enable_windows(time, signal(record, "v(en)"), signal(record, "v(vdd)"))
    for number, (rise, fall) in enumerate(windows, start=1):
        try:
            settles.append(settle_time(time, vout, SETPOINT - BAND, SETPOINT + BAND, rise, fall))
        except MeasurementError as error:
            settles.append(None)
            unsettled.append(f"enable {number} does not settle: {error}")
    bias, (anode, cathode) = junction_bias(record)

    figures = {"junction_fwd_v": bias}
    if not unsettled:
        figures["t_settle_us"] = max(settles) * 1e6
    for number, settle in enumerate(settles, start=1):
        if settle is not None:
            figures[f"t_settle_{number}_us"] = settle * 1e6
    return figures, f"{anode} over {cathode}", unsettled


def main(argv=None):
    def with_notes(record):
        figures, junction, unsettled = measure(record)
        return figures, [f"worst junction: {junction}"] + unsettled
    return run("startup", "startup.raw", with_notes, argv)


if __name__ == "__main__":
    sys.exit(main())
