# ----------------------------------------------------------------------
# rail.py  mean, ripple, supply current and stress of the rail
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.waveform import MeasurementError, burst_starts, time_average, window

SETTLE = 2e-6
CLOCK_PERIOD = 100e-9


def bursts(time, gclk, vdd):
    """Start of every burst: a GCLK rise after more than one quiet clock period."""
    return burst_starts(time, gclk, vdd / 2, 1.5 * CLOCK_PERIOD)


def ripple_periods(time, gclk, vdd, settle=SETTLE):
    """Start and stop of the whole ripple periods after settle."""
    starts = bursts(time, gclk, vdd)
    starts = starts[starts >= settle]
    if starts.size < 2:
        raise MeasurementError(
            f"{starts.size} burst starts after {settle * 1e6:g} us, two are needed for a whole period")
    return starts[0], starts[-1], starts.size - 1


def measure(record):
    time = signal(record, "time")
    vout = signal(record, "v(vout)")
    gclk = signal(record, "v(gclk)")
    vdd = signal(record, "v(vdd)")
    idd = signal(record, "i(idd)")
    iload = signal(record, "i(iload)")
    fa = signal(record, "v(fa)")
    fb = signal(record, "v(fb)")

    start, stop, periods = ripple_periods(time, gclk, float(np.median(vdd)))
    _, samples = window(time, vout, start, stop)
    supply = time_average(time, idd, start, stop)
    load = time_average(time, iload, start, stop)
    if supply <= 0:
        raise MeasurementError(f"supply current {supply:g} A is not positive")

    # Gate to source and gate to drain of the transfer switches and clamps
    stress = np.max(np.abs(np.concatenate((fa - fb, fa - vout, fb - vout, fa, fb))))

    return {
        "vout_mean": time_average(time, vout, start, stop),
        "ripple_mv": (samples.max() - samples.min()) * 1e3,
        "idd_ua": supply * 1e6,
        "efficiency_pct": 100 * load / supply,
        "gate_stress_v": stress,
        "periods": periods,
        "window_us": (stop - start) * 1e6,
    }


def main(argv=None):
    return run("rail", "rail.raw", lambda record: (measure(record), []), argv)


if __name__ == "__main__":
    sys.exit(main())
