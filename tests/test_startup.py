# ----------------------------------------------------------------------
# test_startup.py  settling time and junction bias of known records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail import startup
from waveforms import blip, shifter_nodes, startup_record


@pytest.mark.parametrize("first, second", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_settling_takes_the_slower_enable(first, second):
    figures, _, _ = startup.measure(startup_record(first, second))
    assert figures["t_settle_us"] == pytest.approx(np.log(20), rel=2e-3)
    assert figures["t_settle_1_us"] == pytest.approx(first * 1e6 * np.log(20), rel=2e-3)


def test_reverse_biased_wells_give_a_negative_figure():
    figures, _, _ = startup.measure(startup_record())
    assert figures["junction_fwd_v"] == pytest.approx(0.0, abs=1e-9)


def test_reverse_bias_is_not_taken_as_forward():
    record = startup_record()
    record["v(pwa)"] = record["v(fa)"] - 2.0
    record["v(pwb)"] = record["v(fb)"] - 2.0
    figures, _, _ = startup.measure(record)
    assert figures["junction_fwd_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_junction_takes_the_worst_in_both_orders(order):
    record = startup_record()
    heights = (0.4, 0.25) if order == 0 else (0.25, 0.4)
    record["v(pwa)"] = record["v(pwa)"] + blip(record["time"], 4e-6, heights[0] + 0.2)
    record["v(nwb)"] = record["v(nwb)"] - blip(record["time"], 2.5e-6, heights[1] + 3.3)
    figures, junction, _ = startup.measure(record)
    assert figures["junction_fwd_v"] == pytest.approx(0.4, abs=0.01)
    assert junction == ("pwa over fa" if order == 0 else "fb over nwb")


def test_output_above_ground_counts():
    record = startup_record()
    record["v(vout)"] = record["v(vout)"] + blip(record["time"], 16.5e-6, 0.35, 100e-9)
    record["v(pwa)"] = record["v(vout)"] - 1.0
    record["v(pwb)"] = record["v(vout)"] - 1.0
    record.update(shifter_nodes(record["v(vout)"]))
    figures, junction, _ = startup.measure(record)
    assert figures["junction_fwd_v"] == pytest.approx(0.35, abs=0.01)
    assert junction == "vout over 0"


def test_never_settling_gives_no_settling_figure(raw, capsys):
    record = startup_record()
    record["v(vout)"] = np.zeros_like(record["time"])
    assert startup.main([str(raw(record))]) == 0
    out, err = capsys.readouterr()
    assert "t_settle" not in out
    assert "junction_fwd_v = " in out
    assert "enable 1 does not settle" in err and "enable 2 does not settle" in err


def test_one_enable_that_never_settles_withholds_the_worst(raw, capsys):
    record = startup_record()
    second = record["time"] >= 17e-6
    record["v(vout)"][second] = -0.6
    assert startup.main([str(raw(record))]) == 0
    out, err = capsys.readouterr()
    assert "t_settle_1_us = " in out
    assert "t_settle_us" not in out.replace("t_settle_1_us", "")
    assert "enable 2 does not settle" in err


def test_missing_well_fails(raw):
    record = startup_record()
    del record["v(nwa)"]
    assert startup.main([str(raw(record))]) == 1
