# ----------------------------------------------------------------------
# test_junctions.py  well junction lists against the netlists
# ----------------------------------------------------------------------
import pathlib
import re

import numpy as np
import pytest

from negrail import junctions, pump, startup
from waveforms import blip, startup_record

ROOT = pathlib.Path(__file__).resolve().parents[1]
MOS = re.compile(r"^X\w+\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_g5v0d10v5\b", re.IGNORECASE)


def netlist_junctions(cell):
    """(anode, cathode) of every drain and source junction in a well that is not the substrate.

    A p-well off VSS is isolated, and every n-well is listed, VDD's included,
    together with the junction of each well to the deep n-well or the substrate.
    """
    found = set()
    for line in (ROOT / "circuits" / f"{cell}.spice").read_text().splitlines():
        device = MOS.match(line)
        if not device:
            assert not (line.startswith("X") and "fet_" in line), f"MOS line not read: {line}"
            continue
        drain, source, body, kind = (name.lower() for name in device.groups())
        if kind == "n" and body == "vss":
            continue
        for node in (drain, source):
            node = "0" if node == "vss" else node
            if node != body:
                found.add((body, node) if kind == "n" else (node, body))
        found.add((body, "0") if kind == "n" else ("0", body))
    found.discard(("0", "vdd"))
    return found


def test_pump_lists_every_diffusion_of_its_wells():
    listed = set(junctions.junctions(junctions.PUMP_WELLS + junctions.SHIFTER_WELLS))
    assert listed == netlist_junctions("pump")


def test_divider_lists_every_diffusion_of_its_isolated_well():
    listed = set(junctions.junctions(junctions.DIVIDER_WELLS))
    found = {pair for pair in netlist_junctions("divider") if "vdd" not in pair}
    assert listed == found


def test_the_rail_takes_both_blocks():
    assert set(junctions.RAIL) == set(junctions.PUMP) | set(junctions.junctions(junctions.DIVIDER_WELLS))


def test_shifter_well_stands_apart_from_the_row():
    assert not set(junctions.SHIFTER) & set(junctions.RAIL)


@pytest.mark.parametrize("anode, cathode, height", [
    ("vout", "hib", 0.38), ("vout", "dis", 0.31), ("vout", "shift", 0.33), ("nwa", "vdd", 0.45)])
def test_each_listed_well_is_read(anode, cathode, height):
    record = startup_record()
    kick = blip(record["time"], 20e-6, height)
    if anode == "vout":
        record[f"v({cathode})"] = record[f"v({cathode})"] - kick
    else:
        record[f"v({anode})"] = record[f"v({anode})"] + kick
    figures, junction, _ = startup.measure(record)
    assert figures["junction_fwd_v"] == pytest.approx(height, abs=0.01)
    assert junction == f"{anode} over {cathode}"


def test_shifter_n_well_is_its_own_figure():
    record = startup_record()
    record["v(hi)"] = record["v(vdd)"] + blip(record["time"], 20e-6, 0.47)
    figures, _, _ = startup.measure(record)
    assert figures["shifter_well_fwd_v"] == pytest.approx(0.47, abs=0.01)
    assert figures["junction_fwd_v"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_pump_bench_prints_both_figures(raw, capsys, order):
    record = startup_record()
    time = record["time"]
    heights = (0.28, 0.44) if order == 0 else (0.44, 0.28)
    record["v(nwb)"] = record["v(nwb)"] + blip(time, 20e-6, heights[0])
    at = np.searchsorted(time, 22e-6)
    gap = record["v(vdd)"][at] - record["v(dis)"][at]
    record["v(dis)"] = record["v(dis)"] + blip(time, time[at], heights[1] + gap)
    assert pump.main([str(raw(record))]) == 0
    out, err = capsys.readouterr()
    assert f"junction_fwd_v = {heights[0]:.6g}" in out
    assert f"shifter_well_fwd_v = {heights[1]:.6g}" in out
    assert "worst junction: nwb over vdd" in err and "worst shifter junction: dis over vdd" in err


def test_pump_bench_without_a_well_node_fails(raw):
    record = startup_record()
    del record["v(hib)"]
    assert pump.main([str(raw(record))]) == 1
