# ----------------------------------------------------------------------
# test_layout.py  drawn well areas against the well diode netlist
# ----------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Well printed by the layout script, and the diode of pumpwell that models it
DIODES = {"PWA": "DPA", "PWB": "DPB", "NWA": "DNA", "NWB": "DNB", "shifter p-well (VOUT)": "DPO"}


def drawn_wells(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "pump.py"), str(tmp_path / "pump.gds")],
                            capture_output=True, text=True, check=True)
    wells = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(.+?)\s+area ([\d.]+) um2\s+perimeter ([\d.]+) um", line.strip())
        if found:
            wells[found.group(1)] = (float(found.group(2)), float(found.group(3)))
    return wells


def netlist_diodes():
    diodes = {}
    for line in (ROOT / "circuits" / "pumpwell.spice").read_text().splitlines():
        found = re.match(r"(D\w+)\s+\S+\s+\S+\s+\S+\s+area=([\d.]+)\s+pj=([\d.]+)", line)
        if found:
            diodes[found.group(1)] = (float(found.group(2)), float(found.group(3)))
    return diodes


def test_every_drawn_well_has_its_diode_at_the_drawn_size(tmp_path):
    wells, diodes = drawn_wells(tmp_path), netlist_diodes()
    assert set(wells) == set(DIODES)
    for well, diode in DIODES.items():
        assert diodes[diode] == pytest.approx(wells[well], abs=0.01), f"{diode} against the drawn {well}"
