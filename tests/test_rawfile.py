# ----------------------------------------------------------------------
# test_rawfile.py  raw file reader against known and damaged files
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail.rawfile import RawFileError, read_raw, signal


def rc_check(record):
    time, out = record["time"], record["v(out)"]
    assert np.interp(1e-6, time, out) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert np.interp(2e-6, time, out) == pytest.approx(1 - np.exp(-2), abs=5e-3)
    # the source delivers current, so its branch current is negative at the start
    assert np.interp(0.5e-6, time, record["i(v1)"]) == pytest.approx(-1e-3 * np.exp(-0.5), rel=0.01)


def test_binary_rc_charge(cases):
    rc_check(read_raw(cases / "rc.raw"))


def test_ascii_rc_charge(cases):
    rc_check(read_raw(cases / "rc_ascii.raw"))


def test_binary_and_ascii_agree(cases):
    binary, text = read_raw(cases / "rc.raw"), read_raw(cases / "rc_ascii.raw")
    assert np.allclose(binary["v(out)"], text["v(out)"], atol=1e-12)


@pytest.mark.parametrize("name", ["rc_truncated.raw", "rc_ascii_truncated.raw",
                                  "rc_garbled_header.raw", "rc_garbled_values.raw"])
def test_damaged_file_fails(cases, name):
    with pytest.raises(RawFileError):
        read_raw(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_binary_garbage_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RawFileError):
        read_raw(path)


def test_non_finite_value_fails(raw):
    path = raw({"time": [0.0, 1.0, 2.0], "vout": [0.0, np.nan, 1.0]})
    with pytest.raises(RawFileError):
        read_raw(path)


def test_backward_time_fails(raw):
    path = raw({"time": [0.0, 2.0, 1.0], "vout": [0.0, 1.0, 1.0]})
    with pytest.raises(RawFileError):
        read_raw(path)


def test_branch_current_is_named_as_current(cases, tmp_path):
    text = (cases / "rc_ascii.raw").read_text().replace("i(v1)", "v1#branch")
    path = tmp_path / "branch.raw"
    path.write_text(text)
    assert "i(v1)" in read_raw(path)


def test_missing_signal_fails(cases):
    with pytest.raises(RawFileError):
        signal(read_raw(cases / "rc.raw"), "v(absent)")
