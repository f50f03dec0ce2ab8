# ----------------------------------------------------------------------
# rail.py  mean, ripple, supply current and stress of the rail
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from negrail.rawfile import RawFileError, read_raw, signal
from negrail.waveform import MeasurementError, burst_starts, time_average, window

SETTLE = 2e-6
CLOCK_PERIOD = 100e-9


def ripple_periods(time, gclk, vdd, settle=SETTLE):
    """Start and stop of the whole ripple periods after settle."""
    starts = burst_starts(time, gclk, vdd / 2, 1.5 * CLOCK_PERIOD)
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
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "rail.raw")
    try:
        figures = measure(read_raw(path))
    except (RawFileError, MeasurementError) as error:
        print(f"rail: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
