# ----------------------------------------------------------------------
# test_reenable.py  junction bias from a re-enable, on known records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail import reenable
from waveforms import blip, startup_record


def test_only_the_last_enable_counts():
    record = startup_record()
    record["v(pwb)"] = record["v(pwb)"] + blip(record["time"], 10e-6, 0.6)
    record["v(nwa)"] = record["v(nwa)"] - blip(record["time"], 18e-6, 0.25 + 3.3)
    figures, notes = reenable.measure(record)
    assert figures["junction_fwd_v"] == pytest.approx(0.25, abs=0.01)
    assert figures["reenable_us"] == pytest.approx(17.0, abs=0.01)
    assert notes == ["worst junction: 0 over nwa at 18.000 us"]


def test_substrate_junction_is_read_from_the_re_enable():
    record = startup_record()
    record["v(nwb)"] = record["v(nwb)"] * 0 - blip(record["time"], 20e-6, 0.35)
    figures, notes = reenable.measure(record)
    assert figures["junction_fwd_v"] == pytest.approx(0.35, abs=0.01)
    assert notes == ["worst junction: 0 over nwb at 20.000 us"]


def test_a_single_enable_is_an_error(raw, capsys):
    record = startup_record()
    record["v(en)"] = np.where(record["time"] >= 3e-6, record["v(en)"].max(), 0.0)
    assert reenable.main([str(raw(record))]) == 1
    assert "a re-enable needs two" in capsys.readouterr().err
