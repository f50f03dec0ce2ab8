# ----------------------------------------------------------------------
# step.py  row-gate step excursion and recovery
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.rail import SETTLE, bursts, settled
from negrail.waveform import MeasurementError, pulses, time_average, trailing_average, window

AVERAGE_SPAN = 0.5e-6
RECOVERY_BAND = 20e-3


def steps(time, row, vdd):
    """(rise, fall) of each row-gate pulse. The fall, towards the rail, is the step."""
    pairs = pulses(time, row, vdd / 2)
    if not pairs:
        raise MeasurementError("the row gate never switches")
    for rise, fall in pairs:
        if fall is None:
            raise MeasurementError(f"row gate rises at {rise * 1e6:.3f} us and never returns")
    return pairs


def measure(record):
    time = signal(record, "time")
    vout = signal(record, "v(vout)")
    vdd = float(np.median(signal(record, "v(vdd)")))
    starts = bursts(time, signal(record, "v(gclk)"), vdd)
    pulses = steps(time, signal(record, "v(row)"), vdd)

    first_rise = pulses[0][0]
    prior = starts[(starts >= SETTLE) & (starts < first_rise)]
    if prior.size < 3:
        raise MeasurementError(f"{prior.size} burst starts before the first step, three are needed")
    drift = settled(time, vout, prior, "the prior window")
    prior_mean = time_average(time, vout, prior[0], prior[-1])
    period = (prior[-1] - prior[0]) / (prior.size - 1)

    average_time, average = trailing_average(time, vout, AVERAGE_SPAN)
    excursions, recoveries, phases = [], [], []
    for index, (rise, fall) in enumerate(pulses):
        end = pulses[index + 1][0] if index + 1 < len(pulses) else time[-1]
        _, samples = window(time, vout, rise, end)
        excursions.append(np.max(np.abs(samples - prior_mean)))

        inside = (average_time >= fall) & (average_time <= end)
        away = np.abs(average[inside] - prior_mean) > RECOVERY_BAND
        if away.size == 0:
            raise MeasurementError(f"step {index + 1} has no averaged samples")
        if away[-1]:
            raise MeasurementError(
                f"step {index + 1} at {fall * 1e6:.3f} us does not recover before {end * 1e6:.3f} us")
        last_away = average_time[inside][np.nonzero(away)[0][-1]] if away.any() else fall
        recoveries.append(last_away - fall)

        before = starts[starts <= fall]
        phases.append(((fall - before[-1]) / period) % 1 if before.size else np.nan)

    return {
        "prior_mean": prior_mean,
        "prior_drift_mv": drift * 1e3,
        "excursion_mv": max(excursions) * 1e3,
        "recovery_us": max(recoveries) * 1e6,
        "steps": len(pulses),
    }, phases


def main(argv=None):
    def with_notes(record):
        figures, phases = measure(record)
        return figures, ["ripple phase of each step: " + " ".join(f"{phase:.2f}" for phase in phases)]
    return run("step", "step.raw", with_notes, argv)


if __name__ == "__main__":
    sys.exit(main())
