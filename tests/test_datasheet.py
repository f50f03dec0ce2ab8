# ----------------------------------------------------------------------
# test_datasheet.py  curves of the datasheet from missing runs
# ----------------------------------------------------------------------
import pytest

from negrail import datasheet
from negrail.waveform import MeasurementError


@pytest.mark.parametrize("curves", [datasheet.startup_curves, datasheet.ripple_curves,
                                    datasheet.step_curve, datasheet.load_points])
def test_missing_run_fails(tmp_path, curves):
    with pytest.raises(MeasurementError, match="missing"):
        curves(tmp_path)


def test_truncated_run_fails(tmp_path):
    folder = tmp_path / "rail" / "tt_iload_1e-05"
    folder.mkdir(parents=True)
    (folder / "rail.raw").write_bytes(b"Title: rail\nNo. Variables: 2\n")
    with pytest.raises(Exception):
        datasheet.ripple_curves(tmp_path)


def test_main_reports_a_missing_run(tmp_path, capsys):
    assert datasheet.main(["--runs", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| ripple | at most 50 |\n")
    with pytest.raises(MeasurementError, match="unexpected line"):
        datasheet.run_status(tmp_path)


def test_typical_is_the_tt_figure(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "ripple,slow_cold iload=1e-05,22.0,mV,schematic\n"
        "ripple,tt iload=1e-05,25.0,mV,schematic\n"
        "ripple,fast_hot iload=1e-05,28.0,mV,schematic\n")
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| Ripple | at most 50 | 28 | mV | fast_hot | 22 | 28 | met on the schematic |\n")
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "ripple"\nabout = "Ripple"\nfigure = "rail.ripple_mv"\nmax = 50\nunit = "mV"\n')
    table = datasheet.characteristics(tmp_path, config).splitlines()
    assert table[2] == "| ripple | ≤ 50 | 22 | 25 | 28 | mV | not run | met |"


def test_open_item_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("negrail:spec:junction   0.468 V at fast_hot\nmodel\n")
    with pytest.raises(MeasurementError, match="no reason"):
        datasheet.open_items(pending)


def test_open_items_keep_key_and_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("negrail:spec:junction   0.468 V at fast_hot\n")
    assert datasheet.open_items(pending).splitlines()[2] == "| negrail:spec:junction | 0.468 V at fast_hot |"
