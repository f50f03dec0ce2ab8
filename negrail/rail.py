# ----------------------------------------------------------------------
# rail.py  mean, ripple, supply current and stress of the rail
# ----------------------------------------------------------------------
import sys

import numpy as np

from negrail.rawfile import signal
from negrail.report import run
from negrail.waveform import MeasurementError, burst_groups, burst_starts, half_drift, time_average, window

# Windows open 6 us after EN rises, because the divider's midpoint settles
# through its 1.2 Mohm legs, and at slow_cold and 20 uA the output takes
# until about 5 us to return.
SETTLE = 6e-6
CLOCK_PERIOD = 100e-9

# The clock gate passes at most every second cycle once armed, so pulses two
# clock periods apart still belong to one burst.
BURST_GAP = 2.5 * CLOCK_PERIOD

# Largest change of the mean between the two halves of a window
DRIFT_LIMIT = 5e-3


def burst_list(time, gclk, vdd):
    """(start, pumped cycles) of every burst of GCLK pulses."""
    return burst_groups(time, gclk, vdd / 2, BURST_GAP)


def bursts(time, gclk, vdd):
    """Start of every burst of GCLK pulses."""
    return burst_starts(time, gclk, vdd / 2, BURST_GAP)


def settled(time, vout, starts, name):
    """Drift of the mean over whole ripple periods, which must stay within DRIFT_LIMIT."""
    drift = half_drift(time, vout, starts)
    if abs(drift) > DRIFT_LIMIT:
        raise MeasurementError(
            f"{name} still drifts: the mean moves {drift * 1e3:+.2f} mV between its halves "
            f"({starts[0] * 1e6:.3f} to {starts[-1] * 1e6:.3f} us), more than {DRIFT_LIMIT * 1e3:g} mV")
    return drift


# Gate of every pump device against its source, drain and body; "0" is VSS
GATES = {
    "fa":   ("fb", "vout", "pwa", "pwb", "nwa", "nwb", "vdd", "0"),
    "fb":   ("fa", "vout", "pwa", "pwb", "nwa", "nwb", "vdd", "0"),
    "dis":  ("fa", "fb", "pwa", "pwb", "vout", "0"),
    "en":   ("enb", "hib", "vdd", "0"),
    "enb":  ("hi", "vdd"),
    "hi":   ("hib", "dis", "vout", "vdd"),
    "hib":  ("hi", "vout"),
    "preb": ("nwa", "nwb", "vdd"),
}


def gate_stress(record):
    """Largest gate to source, drain or body voltage over the pump's devices."""
    time = signal(record, "time")

    def node(name):
        return np.zeros_like(time) if name == "0" else signal(record, f"v({name})")

    return max(float(np.max(np.abs(node(gate) - node(other))))
               for gate, others in GATES.items() for other in others)


def measure(record):
    time = signal(record, "time")
    vout = signal(record, "v(vout)")
    gclk = signal(record, "v(gclk)")
    vdd = signal(record, "v(vdd)")
    idd = signal(record, "i(idd)")
    iload = signal(record, "i(iload)")

    found = [(start, cycles) for start, cycles in burst_list(time, gclk, float(np.median(vdd)))
             if start >= SETTLE]
    if len(found) < 3:
        raise MeasurementError(
            f"{len(found)} bursts after {SETTLE * 1e6:g} us, three are needed for two whole periods")
    starts = np.array([start for start, _ in found])
    start, stop = starts[0], starts[-1]
    drift = settled(time, vout, starts, "the ripple window")

    _, samples = window(time, vout, start, stop)
    supply = time_average(time, idd, start, stop)
    load = time_average(time, iload, start, stop)
    if supply <= 0:
        raise MeasurementError(f"supply current {supply:g} A is not positive")

    stress = gate_stress(record)

    return {
        "vout_mean": time_average(time, vout, start, stop),
        "ripple_mv": (samples.max() - samples.min()) * 1e3,
        "idd_ua": supply * 1e6,
        "efficiency_pct": 100 * load / supply,
        "gate_stress_v": stress,
        "long_bursts": sum(1 for _, cycles in found[:-1] if cycles > 1),
        "drift_mv": drift * 1e3,
        "periods": len(starts) - 1,
        "window_us": (stop - start) * 1e6,
    }


def main(argv=None):
    return run("rail", "rail.raw", lambda record: (measure(record), []), argv)


if __name__ == "__main__":
    sys.exit(main())
