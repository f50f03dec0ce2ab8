# ----------------------------------------------------------------------
# waveforms.py  known rail, start-up and step records
# ----------------------------------------------------------------------
import numpy as np

VDD = 3.3


def clock_bursts(time, starts, width=50e-9, edge=2e-9):
    """GCLK with one pulse at each start, edges of a given length."""
    clock = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        clock += VDD * (rise - fall)
    return clock


def rail_record(stress_pair="fa_fb", slope=0.0, seconds=()):
    """Sawtooth rail with a burst every 1 us; slope adds a drift in V/s, and
    each burst start listed in seconds gets a second pulse a given time later."""
    time = np.arange(0, 17e-6, 1e-9)
    starts = np.arange(0.05e-6, 17e-6, 1e-6)
    phase = ((time - 0.05e-6) / 1e-6) % 1
    vout = -1.21 + 0.02 * phase + slope * time
    pulses = list(starts) + [starts[index] + later for index, later in seconds]
    swing = np.where((time // 100e-9) % 2 == 0, 1.0, -1.0)
    if stress_pair == "fa_fb":
        fa, fb = 1.0 + 3.0 * swing, 1.0 - 3.0 * swing
    else:
        fa, fb = np.full_like(time, 3.0), np.full_like(time, 2.5)
    return {
        "time": time,
        "v(vout)": vout,
        "v(gclk)": clock_bursts(time, pulses),
        "v(vdd)": np.full_like(time, VDD),
        "i(idd)": np.full_like(time, 25e-6),
        "i(iload)": np.full_like(time, 10e-6),
        "v(fa)": fa,
        "v(fb)": fb,
        **{f"v({name})": np.copy(vout) for name in ("pwa", "pwb", "dis", "hib")},
        **{f"v({name})": np.zeros_like(time) for name in ("nwa", "nwb", "en", "enb", "hi", "preb")},
    }


def shifter_nodes(vout):
    """Level shifter and divider nodes at rest: at VOUT, and ENB at ground."""
    return {**{f"v({name})": np.copy(vout) for name in ("hi", "hib", "dis", "shift", "shiftb")},
            "v(enb)": np.zeros_like(vout)}


def startup_record(first_tau=1e-6, second_tau=0.5e-6):
    time = np.arange(0, 30e-6, 5e-9)
    vdd = VDD * np.clip(time / 2e-6, 0, 1)
    enable = np.where(((time >= 3e-6) & (time < 15e-6)) | (time >= 17e-6), VDD, 0.0)
    vout = np.zeros_like(time)
    first = (time >= 3e-6) & (time < 15e-6)
    vout[first] = -1.2 * (1 - np.exp(-(time[first] - 3e-6) / first_tau))
    off = (time >= 15e-6) & (time < 17e-6)
    vout[off] = -1.2 * np.exp(-(time[off] - 15e-6) / 0.2e-6)
    second = time >= 17e-6
    start = -1.2 * np.exp(-2e-6 / 0.2e-6)
    vout[second] = -1.2 + (start + 1.2) * np.exp(-(time[second] - 17e-6) / second_tau)
    return rail_nodes(time, vout, vdd, enable)


def rail_nodes(time, vout, vdd, enable):
    """A record with the flying nodes at VOUT, the p-wells 0.2 V below and the n-wells at VDD."""
    return {
        "time": time,
        "v(vout)": vout,
        "v(en)": enable,
        "v(vdd)": vdd,
        "v(fa)": vout.copy(),
        "v(fb)": vout.copy(),
        "v(pwa)": vout - 0.2,
        "v(pwb)": vout - 0.2,
        "v(nwa)": vdd.copy(),
        "v(nwb)": vdd.copy(),
        **shifter_nodes(vout),
    }


def blip(time, centre, height, width=20e-9):
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def step_record(pulses=((10.2e-6, 50e-3, 1.0e-6), (16.3e-6, 80e-3, 0.6e-6)), slope=0.0):
    """Flat rail with rectangular excursions after each row-gate fall; slope adds a drift in V/s."""
    time = np.arange(0, 24e-6, 2e-9)
    starts = np.arange(0.05e-6, 24e-6, 1e-6)
    vout = -1.2 + slope * time
    row = np.full_like(time, -1.2)
    for rise, height, length in pulses:
        fall = rise + 0.3e-6
        row[(time >= rise) & (time < fall)] = VDD
        vout[(time >= fall) & (time < fall + length)] += height
    return {
        "time": time,
        "v(vout)": vout,
        "v(gclk)": clock_bursts(time, starts),
        "v(vdd)": np.full_like(time, VDD),
        "v(row)": row,
    }
