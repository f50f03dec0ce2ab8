# ----------------------------------------------------------------------
# powerup.py  start-up from each arrival of the supply, and well junctions
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.junctions import RAIL, SHIFTER, junction_bias
from negrail.rawfile import signal
from negrail.report import run
from negrail.startup import BAND, SETPOINT
from negrail.waveform import MeasurementError, pulses, settle_time

# The supply has arrived once it is within 1 % of its final value.
ARRIVED = 0.99


def arrivals(time, vdd):
    """(arrival, departure) of each time the supply is up, the last one ending with the record."""
    found = pulses(time, vdd, ARRIVED * float(np.max(vdd)))
    if not found:
        raise MeasurementError("the supply never arrives")
    return [(rise, time[-1] if fall is None else fall) for rise, fall in found]


def measure(record):
    """Figures, the junction that set the worst bias, and a note for each arrival that never settles."""
    time = signal(record, "time")
    vout = signal(record, "v(vout)")
    settles, unsettled = [], []
    for number, (start, stop) in enumerate(arrivals(time, signal(record, "v(vdd)")), start=1):
        try:
            settles.append(settle_time(time, vout, SETPOINT - BAND, SETPOINT + BAND, start, stop))
        except MeasurementError as error:
            settles.append(None)
            unsettled.append(f"arrival {number} does not settle: {error}")
    bias, (anode, cathode) = junction_bias(record, RAIL)
    shifter, _ = junction_bias(record, SHIFTER)

    figures = {"junction_fwd_v": bias, "shifter_well_fwd_v": shifter}
    if not unsettled:
        figures["t_settle_us"] = max(settles) * 1e6
    for number, settle in enumerate(settles, start=1):
        if settle is not None:
            figures[f"t_settle_{number}_us"] = settle * 1e6
    return figures, [f"worst junction: {anode} over {cathode}"] + unsettled


def main(argv=None):
    return run("powerup", "powerup.raw", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
