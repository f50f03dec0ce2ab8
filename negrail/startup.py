# ----------------------------------------------------------------------
# startup.py  settling time and well junction bias
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.junctions import RAIL, SHIFTER, junction_bias
from negrail.rawfile import signal
from negrail.report import run
from negrail.waveform import MeasurementError, pulses, settle_time

SETPOINT = -1.20
BAND = 0.05 * 1.20


def high_windows(time, values, level, missing):
    """(rise, fall) of each pulse of values above level, the last one ending with the record."""
    found = pulses(time, values, level)
    if not found:
        raise MeasurementError(missing)
    return [(rise, time[-1] if fall is None else fall) for rise, fall in found]


def enable_windows(time, enable, vdd):
    """(rise, fall) of each enable pulse, the last one ending with the record."""
    return high_windows(time, enable, float(np.max(vdd)) / 2, "EN never rises")


def windowed(record, windows, name):
    """Figures over the record's windows, the junction that set the worst bias, and a note for each window that never settles.

    A window that never settles gives no settling figure, so its row goes
    unmeasured and fails, while the junction figure is still reported.
    """
    time = signal(record, "time")
    vout = signal(record, "v(vout)")
    settles, unsettled = [], []
    for number, (rise, fall) in enumerate(windows, start=1):
        try:
            settles.append(settle_time(time, vout, SETPOINT - BAND, SETPOINT + BAND, rise, fall))
        except MeasurementError as error:
            settles.append(None)
            unsettled.append(f"{name} {number} does not settle: {error}")
    bias, (anode, cathode) = junction_bias(record, RAIL)
    shifter, _ = junction_bias(record, SHIFTER)

    figures = {"junction_fwd_v": bias, "shifter_well_fwd_v": shifter}
    if not unsettled:
        figures["t_settle_us"] = max(settles) * 1e6
    for number, settle in enumerate(settles, start=1):
        if settle is not None:
            figures[f"t_settle_{number}_us"] = settle * 1e6
    return figures, f"{anode} over {cathode}", unsettled


def measure(record):
    """Figures from each enable, the worst junction, and a note for each enable that never settles."""
    time = signal(record, "time")
    windows = enable_windows(time, signal(record, "v(en)"), signal(record, "v(vdd)"))
    return windowed(record, windows, "enable")


def main(argv=None):
    def with_notes(record):
        figures, junction, unsettled = measure(record)
        return figures, [f"worst junction: {junction}"] + unsettled
    return run("startup", "startup.raw", with_notes, argv)


if __name__ == "__main__":
    sys.exit(main())
