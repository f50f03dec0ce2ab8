# ----------------------------------------------------------------------
# test_powerup.py  start-up from each arrival of the supply, on known records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail import powerup
from waveforms import blip, rail_nodes

VDD = 3.3


def powerup_record(first_tau=1e-6, second_tau=0.5e-6):
    """Supply up in 0.1 us, down over 1 us from 12.1 us, off for 2 us, up again over 1 us."""
    time = np.arange(0, 28.1e-6, 5e-9)
    vdd = VDD * np.interp(time, [0, 0.1e-6, 12.1e-6, 13.1e-6, 15.1e-6, 16.1e-6], [0, 1, 1, 0, 0, 1])
    vout = -1.2 * (1 - np.exp(-time / first_tau))
    later = time >= 13.1e-6
    vout[later] = -0.6 * np.exp(-(time[later] - 13.1e-6) / 1e-6)
    after = time >= 16.1e-6
    start = vout[after][0]
    vout[after] = -1.2 + (start + 1.2) * np.exp(-(time[after] - 16.1e-6) / second_tau)
    return rail_nodes(time, vout, vdd, vdd.copy())


def test_each_arrival_is_timed_from_the_supply():
    # The supply arrives at 99 % of its value, 0.099 us and 16.09 us.
    figures, _ = powerup.measure(powerup_record())
    assert figures["t_settle_1_us"] == pytest.approx(np.log(20) - 0.099, rel=5e-3)
    start = 1.2 - 0.6 * np.exp(-3)
    assert figures["t_settle_2_us"] == pytest.approx(0.5 * np.log(start / 0.06) + 0.01, rel=5e-3)
    assert figures["t_settle_us"] == figures["t_settle_1_us"]


def test_an_arrival_that_never_settles_gives_no_figure():
    record = powerup_record()
    record["v(vout)"][record["time"] >= 16.1e-6] = -0.3
    figures, notes = powerup.measure(record)
    assert "t_settle_us" not in figures and "t_settle_1_us" in figures
    assert any(note.startswith("arrival 2 does not settle") for note in notes)


def test_junction_is_read_over_the_whole_record():
    record = powerup_record()
    record["v(pwb)"] = record["v(pwb)"] + blip(record["time"], 0.9e-6, 0.7)
    figures, notes = powerup.measure(record)
    assert figures["junction_fwd_v"] > 0.3
    assert notes[0] == "worst junction: pwb over fb"


def test_a_supply_that_wobbles_about_its_arrival_arrives_once():
    # A slow ramp whose last millivolts are crossed three times by the pump's
    # current pulses; 99 % of 3.3 V is reached first at 59.4 us.
    time = np.arange(0, 72e-6, 5e-9)
    vdd = VDD * np.minimum(time / 60e-6, 1) - 0.005 * ((time > 59.45e-6) & (time < 59.5e-6))
    vout = np.where(time < 40e-6, 0.0, -1.2 * (1 - np.exp(-(time - 40e-6) / 1e-6)))
    figures, notes = powerup.measure(rail_nodes(time, vout, vdd, vdd.copy()))
    assert "t_settle_2_us" not in figures and figures["t_settle_us"] == 0
    assert len(powerup.arrivals(time, vdd)) == 1


def test_a_supply_that_never_arrives_fails(raw, capsys):
    record = powerup_record()
    record["v(vdd)"] = np.zeros_like(record["time"])
    assert powerup.main([str(raw(record))]) == 1
    assert "the supply never arrives" in capsys.readouterr().err
