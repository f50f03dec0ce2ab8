# ----------------------------------------------------------------------
# test_offset.py  device shares of the comparator offset
# ----------------------------------------------------------------------
import math

import pytest

from negrail import offset

NETLIST = """.subckt pair INP INN OUT VDD VSS
XM1    x1     INP    tail   VDD    sky130_fd_pr__pfet_g5v0d10v5 w=8     l=2    ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3    x1     x1     VSS    VSS    sky130_fd_pr__nfet_g5v0d10v5 w=1     l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58
XR1    x1     OUT    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=500
.ends pair
"""


def test_devices_reads_kit_mos_only():
    found = offset.devices(NETLIST)
    assert found == [("XM1", "INP", "sky130_fd_pr__pfet_g5v0d10v5", 8.0, 2.0),
                     ("XM3", "x1", "sky130_fd_pr__nfet_g5v0d10v5", 1.0, 4.0)]


def test_gate_source_replaces_the_gate_and_not_the_drain():
    lines = offset.gate_sources(NETLIST).splitlines()
    assert "VXM3_G g_XM3 x1 {d_xm3}" in lines
    diode = next(line for line in lines if line.startswith("XM3 "))
    assert diode.split()[1:4] == ["x1", "g_XM3", "VSS"]
    assert next(line for line in lines if line.startswith("XR1 ")).split()[1] == "x1"


@pytest.mark.parametrize("order", [1, -1])
def test_breakdown_shares_in_both_orders(order):
    found = offset.devices(NETLIST)[::order]
    nominal = 0.5e-3
    shift = offset.PROBE_SHIFT
    # XM1 moves the trip by the full probe, XM3 by minus a quarter of it
    trips = {"XM1": (nominal + shift + 0.3e-3, nominal + shift - 0.3e-3),
             "XM3": (nominal - shift / 4 + 0.3e-3, nominal - shift / 4 - 0.3e-3)}
    rows, total = offset.breakdown(found, trips, nominal)
    pmos = 12.0 / math.sqrt(16)
    nmos = 8.2 / math.sqrt(4) / 4
    assert [row[0] for row in rows] == ["XM1", "XM3"]
    assert rows[0][3] == pytest.approx(1.0)
    assert rows[1][3] == pytest.approx(-0.25)
    assert rows[0][5] == pytest.approx(pmos)
    assert rows[1][5] == pytest.approx(nmos)
    assert total == pytest.approx(math.hypot(pmos, nmos))
    assert sum(row[6] for row in rows) == pytest.approx(1.0)


def test_breakdown_without_any_shift_fails():
    found = offset.devices(NETLIST)
    with pytest.raises(ValueError):
        offset.breakdown(found, {"XM1": (1e-3, 0.0), "XM3": (1e-3, 0.0)}, 0.5e-3)


def test_missing_trip_point_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0
        stdout = "trip_up = 0.001\n"
        stderr = ""

    monkeypatch.setattr(offset.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(RuntimeError):
        offset.simulate(tmp_path, "", "nominal", "* deck\n")
    Result.stdout = "trip_up = 0.001\ntrip_dn = garbled\n"
    with pytest.raises(RuntimeError):
        offset.simulate(tmp_path, "", "nominal", "* deck\n")
