# ----------------------------------------------------------------------
# test_rail.py  rail figures of a known sawtooth
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail import rail
from negrail.rawfile import RawFileError
from negrail.waveform import MeasurementError
from waveforms import rail_record


def test_sawtooth_figures():
    figures = rail.measure(rail_record())
    assert figures["vout_mean"] == pytest.approx(-1.200, abs=2e-4)
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=0.2)
    assert figures["idd_ua"] == pytest.approx(25.0, rel=1e-3)
    assert figures["efficiency_pct"] == pytest.approx(40.0, rel=1e-3)
    assert figures["periods"] == 10


def test_mean_keeps_its_sign():
    record = rail_record()
    record["v(vout)"] = -record["v(vout)"]
    assert rail.measure(record)["vout_mean"] == pytest.approx(1.200, abs=2e-4)


@pytest.mark.parametrize("pair, expected", [("fa_fb", 6.0), ("fa_vout", 3.0 + 1.21)])
def test_gate_stress_takes_the_worst_pair(pair, expected):
    assert rail.measure(rail_record(pair))["gate_stress_v"] == pytest.approx(expected, abs=0.01)


def test_gate_stress_in_both_orders():
    record = rail_record("fa_fb")
    record["v(fa)"], record["v(fb)"] = 1.5 * record["v(fb)"], record["v(fa)"]
    assert rail.measure(record)["gate_stress_v"] == pytest.approx(8.0, abs=0.01)


@pytest.mark.parametrize("gate, other, expected", [
    ("fb", "nwb", 4.7), ("nwb", "fb", 4.7), ("dis", "fa", 4.9), ("hi", "vout", 4.6), ("preb", "nwa", 4.8),
    ("fa", "vdd", 5.2)])
def test_gate_stress_covers_every_pump_gate(gate, other, expected):
    record = rail_record()
    middle = np.full_like(record["time"], 1.65)
    for name in rail.GATES.keys() | {node for others in rail.GATES.values() for node in others} - {"0"}:
        record[f"v({name})"] = middle
    record[f"v({gate})"] = middle + expected / 2
    record[f"v({other})"] = middle - expected / 2
    assert rail.gate_stress(record) == pytest.approx(expected, abs=0.01)


def test_gate_stress_needs_every_pump_node():
    record = rail_record()
    del record["v(hib)"]
    with pytest.raises(RawFileError):
        rail.measure(record)


def test_rail_that_never_bursts_fails():
    record = rail_record()
    record["v(gclk)"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError):
        rail.measure(record)


def test_main_prints_figures(raw, capsys):
    assert rail.main([str(raw(rail_record()))]) == 0
    out = capsys.readouterr().out
    assert "ripple_mv = 19.98" in out and "efficiency_pct = 40" in out


def test_main_fails_on_missing_file(tmp_path):
    assert rail.main([str(tmp_path / "rail.raw")]) == 1


def test_main_fails_on_truncated_file(raw, capsys):
    path = raw(rail_record())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    assert rail.main([str(path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_main_fails_on_missing_signal(raw):
    record = rail_record()
    del record["i(idd)"]
    assert rail.main([str(raw(record))]) == 1


# The window runs from the burst at 6.05 us to the one at 16.05 us, ten
# periods, so a drift of slope s moves the mean by s * 5 us between halves.
@pytest.mark.parametrize("slope, expected_mv", [(0.6e3, 3.0), (-0.8e3, -4.0)])
def test_small_drift_is_measured(slope, expected_mv):
    figures = rail.measure(rail_record(slope=slope))
    assert figures["drift_mv"] == pytest.approx(expected_mv, abs=0.05)


@pytest.mark.parametrize("slope", [1.2e3, -1.2e3])
def test_drifting_record_fails(raw, capsys, slope):
    assert rail.main([str(raw(rail_record(slope=slope)))]) == 1
    assert "still drifts" in capsys.readouterr().err


def test_pass_skip_pass_bursts_are_counted():
    # Second pulses two clock periods later extend a burst, three periods later they start one.
    record = rail_record(seconds=((7, 200e-9), (9, 200e-9), (11, 300e-9), (5, 200e-9)))
    figures = rail.measure(record)
    assert figures["long_bursts"] == 2
    assert figures["periods"] == 11
