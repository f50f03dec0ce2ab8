# ----------------------------------------------------------------------
# conftest.py  raw file writer for known waveforms
# ----------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))


def write_raw(path, signals):
    """Write signals (time first) as a binary ngspice raw file."""
    names = list(signals)
    assert names[0] == "time"
    points = len(signals["time"])
    lines = ["Title: known waveform", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    data = np.column_stack([np.asarray(signals[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(data.tobytes())
    return path


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice through signoff on a copy of the project")


@pytest.fixture
def raw(tmp_path):
    def make(signals, name="case.raw"):
        return write_raw(tmp_path / name, signals)
    return make


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Folder with the RC raw files from ngspice and their damaged copies."""
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))
    import make_cases
    return make_cases.make(tmp_path_factory.mktemp("cases"))
