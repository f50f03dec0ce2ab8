# ----------------------------------------------------------------------
# test_model.py  loop model equations and its inputs
# ----------------------------------------------------------------------
import json
import pathlib
import shutil
import subprocess

import pytest

from negrail import model, modelbench, sweeps

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Block figures at tt, as the benches print them
DIVIDER = {"mid_mv": -0.254918, "ratio": 0.500001, "idiv_ua": 0.99862}
COMPARATOR = {"offset_mv": 0.329354, "hyst_mv": 0.682494, "rise_ns": 141.499, "fall_ns": 87.9438,
              "rise_10mv_ns": 95.1927, "fall_10mv_ns": 63.8699}
PUMP = {"charge_0v_pc": 8.46146, "charge_1v2_pc": 7.02169}
CAPACITANCE = {"tank_pf": 299.977, "row_pf": 2.01887}


def ideal(**changes):
    """A loop with an exact divider, fast comparator and one charge at every level."""
    settings = dict(ratio=0.5, mid_reference=0.0, divider_current=1e-6, offset=0.0, hysteresis=0.0,
                    rise=model.Delay(1e-9, 1e-15), fall=model.Delay(1e-9, 1e-15),
                    charge_ground=6e-12, charge_reference=6e-12, capacitance=300e-12)
    settings.update(changes)
    return model.Blocks(**settings)


# ----------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------
def test_equal_legs_set_the_reference():
    assert model.setpoint(ideal()) == pytest.approx(-1.2, abs=1e-12)


def test_extra_output_segment_sets_nine_eighths():
    # Nine units below MID and eight above: MID = VOUT + 9/17 (VREF - VOUT)
    blocks = ideal(ratio=8 / 17, mid_reference=-1.2 + 2.4 * 9 / 17)
    assert model.setpoint(blocks) == pytest.approx(-1.35, abs=1e-9)


@pytest.mark.parametrize("mid_mv, expected", [(1.0, -1.202), (-1.0, -1.198)])
def test_divider_offset_moves_the_setpoint_by_its_inverse_ratio(mid_mv, expected):
    assert model.setpoint(ideal(mid_reference=mid_mv * 1e-3)) == pytest.approx(expected, abs=1e-12)


# ----------------------------------------------------------------------
# Pump charge and cycle rate
# ----------------------------------------------------------------------
def test_charge_is_straight_between_the_pump_levels():
    blocks = ideal(charge_ground=8.4e-12, charge_reference=7.2e-12)
    assert model.charge(0.0, blocks) == pytest.approx(8.4e-12)
    assert model.charge(-1.2, blocks) == pytest.approx(7.2e-12)
    assert model.charge(-0.6, blocks) == pytest.approx(7.8e-12)


def test_charge_sets_the_cycle_rate():
    # (20 uA + 1 uA) / 7 pC
    blocks = ideal(charge_ground=8.4e-12, charge_reference=7e-12)
    assert model.cycle_rate(20e-6, -1.2, blocks) == pytest.approx(3.0e6, rel=1e-9)


@pytest.mark.parametrize("load", [0.0, 10e-6, 20e-6])
def test_loop_pumps_at_the_charge_balance_rate(load):
    blocks = model.Blocks.from_figures(DIVIDER, COMPARATOR, PUMP, CAPACITANCE)
    predicted = model.predict(blocks, load)
    assert predicted.cycle_rate == pytest.approx(
        model.cycle_rate(load, predicted.vout_mean, blocks), rel=0.02)


# ----------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------
def test_delay_fit_through_two_overdrives():
    delay = model.Delay.fit((3e-3, 141.5e-9), (10e-3, 95.2e-9), "rising")
    assert delay.area == pytest.approx(198.43e-12, rel=1e-3)
    assert delay.fixed == pytest.approx(75.36e-9, rel=1e-3)
    assert delay.at(3e-3) == pytest.approx(141.5e-9)
    assert delay.at(10e-3) == pytest.approx(95.2e-9)


def test_delay_fit_in_both_orders():
    forward = model.Delay.fit((3e-3, 141.5e-9), (10e-3, 95.2e-9), "rising")
    backward = model.Delay.fit((10e-3, 95.2e-9), (3e-3, 141.5e-9), "rising")
    assert backward.fixed == pytest.approx(forward.fixed)
    assert backward.area == pytest.approx(forward.area)


@pytest.mark.parametrize("points", [((3e-3, 164e-9), (10e-3, 173e-9)), ((10e-3, 173e-9), (3e-3, 164e-9))])
def test_delay_that_does_not_fall_with_overdrive_is_held(points):
    delay = model.Delay.fit(*points, "rising")
    assert delay.at(1e-3) == pytest.approx(164e-9)
    assert delay.at(20e-3) == pytest.approx(164e-9)


def test_delay_with_a_negative_fixed_part_fails():
    with pytest.raises(model.ModelError):
        model.Delay.fit((3e-3, 100e-9), (10e-3, 20e-9), "rising")


def test_trip_points_straddle_the_offset():
    upper, lower = model.trips(ideal(offset=1e-3, hysteresis=0.6e-3))
    assert upper == pytest.approx(1.3e-3)
    assert lower == pytest.approx(0.7e-3)


# ----------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------
def test_single_cycles_give_the_charge_step_as_ripple():
    # 6 pC on 300 pF is 20 mV, and the sawtooth's mean sits half a step below
    # the trip. The wait for CLK and the 50 ns between the halves lift it by
    # about 0.3 mV.
    predicted = model.predict(ideal(), 0.0)
    assert predicted.ripple == pytest.approx(20e-3, abs=0.2e-3)
    assert predicted.vout_mean == pytest.approx(-1.2 - 10e-3 + 0.3e-3, abs=0.3e-3)
    assert predicted.long_bursts == 0


def test_hysteresis_into_ripple():
    # 18 mV at MID is 36 mV at VOUT, so a burst takes four cycles of 10 mV.
    blocks = ideal(hysteresis=18e-3, charge_ground=3e-12, charge_reference=3e-12, divider_current=0.03e-6)
    predicted = model.predict(blocks, 0.0)
    assert predicted.ripple == pytest.approx(40e-3, abs=0.3e-3)
    assert predicted.long_bursts > 0


def test_skip_rule_passes_every_cycle_before_the_first_fall():
    gate = model.ClockGate()
    gate.request(False)
    gate.request(True)
    assert [gate.cycle(True) for _ in range(4)] == [True] * 4


def test_skip_rule_blocks_the_cycle_after_a_pass_once_armed():
    gate = model.ClockGate()
    gate.request(True)
    gate.request(False)
    gate.request(True)
    assert [gate.cycle(True) for _ in range(5)] == [True, False, True, False, True]
    assert gate.cycle(False) is False
    assert gate.cycle(True) is True


def test_armed_loop_never_pumps_adjacent_cycles():
    blocks = ideal(hysteresis=18e-3, charge_ground=3e-12, charge_reference=3e-12)
    record = model.simulate(blocks, 10e-6, bursts=20)
    later = [cycle for cycle in record.cycles if cycle > record.cycles[0] + 1e-6]
    gaps = [second - first for first, second in zip(later, later[1:])]
    assert min(gaps) == pytest.approx(2 * model.CLOCK_PERIOD)


def test_tt_loop_lies_near_the_setpoint():
    blocks = model.Blocks.from_figures(DIVIDER, COMPARATOR, PUMP, CAPACITANCE)
    for load in (0.0, 20e-6):
        predicted = model.predict(blocks, load)
        assert -1.215 < predicted.vout_mean < -1.195
        assert 20e-3 < predicted.ripple < 40e-3


def test_load_beyond_the_pump_fails():
    # Every second cycle of 6 pC gives 30 uA at most.
    with pytest.raises(model.ModelError):
        model.predict(ideal(), 40e-6)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
def test_figures_are_read_from_a_log():
    text = "Circuit: divider\nmid_mv = -0.25\nratio = 0.5\nidiv_ua = 1.0\nratio = 0.4999\n"
    figures = model.read_figures(text, model.DIVIDER_FIGURES, "divider bench")
    assert figures == {"mid_mv": -0.25, "ratio": 0.4999, "idiv_ua": 1.0}


@pytest.mark.parametrize("text", [
    "mid_mv = -0.25\nidiv_ua = 1.0\n",
    "mid_mv = -0.25\nratio = failed\nidiv_ua = 1.0\n",
    "mid_mv = -0.25\nratio = nan\nidiv_ua = 1.0\n",
    "mid_mv = -0.25\nratio =\nidiv_ua = 1.0\n",
    "",
])
def test_log_without_a_figure_fails(text):
    with pytest.raises(model.ModelError):
        model.read_figures(text, model.DIVIDER_FIGURES, "divider bench")


def test_missing_bench_figure_fails():
    comparator = dict(COMPARATOR)
    del comparator["fall_10mv_ns"]
    with pytest.raises(model.ModelError):
        model.Blocks.from_figures(DIVIDER, comparator, PUMP, CAPACITANCE)


@pytest.mark.parametrize("bench, name, value", [
    ("divider", "ratio", 1.5), ("divider", "ratio", -0.5), ("comparator", "hyst_mv", -0.1),
    ("pump", "charge_1v2_pc", 0.0), ("capacitance", "tank_pf", -300.0),
])
def test_implausible_bench_figure_fails(bench, name, value):
    figures = {"divider": dict(DIVIDER), "comparator": dict(COMPARATOR),
               "pump": dict(PUMP), "capacitance": dict(CAPACITANCE)}
    figures[bench][name] = value
    with pytest.raises(model.ModelError):
        model.Blocks.from_figures(**figures)


@pytest.mark.parametrize("line", [
    "Error: no such vector delay_fall_wide",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
    "tran simulation(s) aborted",
    "meas tran delay_rise_wide failed!",
])
def test_failed_simulation_log_fails(line):
    with pytest.raises(modelbench.SimulationError):
        modelbench.check_log(f"Circuit: comparator\n{line}\noffset_mv = 0.3\n", "comparator")


def test_composed_deck_includes_header_and_cells():
    text = "rail title\n.include circuits/negrail.spice\nVDD vdd 0 {vdd}\n.end\n"
    deck = modelbench.compose(text, "/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[:3] == ["rail title", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert f'.include "{ROOT / "circuits/negrail.spice"}"' in deck
    assert deck.count(".end") == 1 and deck[-1] == ".end"


def test_command_without_its_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert modelbench.main() == 1
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------
def write_run(folder, corner="tt", seed="", mid_mv=DIVIDER["mid_mv"], offset_mv=COMPARATOR["offset_mv"]):
    folder.mkdir(parents=True)
    figures = {"divider": dict(DIVIDER, mid_mv=mid_mv), "comparator": dict(COMPARATOR, offset_mv=offset_mv),
               "pump": PUMP, "capacitance": CAPACITANCE}
    record = {"corner": corner, "temp": "27", "vdd": "3.3", "seed": seed, "iload": 10e-6, "figures": figures,
              "vout_model": -1.2016, "vout_rail": -1.2000}
    (folder / "model.json").write_text(json.dumps(record))


def test_mismatch_draws_spread_by_the_inverse_ratio():
    # 1 mV at MID is 2 mV at VOUT through a ratio of 0.5.
    blocks = model.Blocks.from_figures(DIVIDER, COMPARATOR, PUMP, CAPACITANCE)
    means = sweeps.draw_mismatch(blocks, 1e-3, 0.0, draws=100)
    assert sweeps.sigma(means) == pytest.approx(2e-3, rel=0.12)


def test_sweep_report_names_every_corner_and_seed(tmp_path):
    write_run(tmp_path / "tt")
    for seed, shift in (("1", 2.0), ("2", -3.0), ("3", 1.0)):
        write_run(tmp_path / f"tt_{seed}", seed=seed, mid_mv=shift, offset_mv=-shift)
    text = sweeps.report(sweeps.read_runs([tmp_path]), draws=10)
    assert "| 20 |" in text and "tt, 27 C" in text
    assert "| 2 | -1.2016 | -1.2000 |" in text


def test_sweeps_without_runs_fail(tmp_path):
    assert sweeps.main([str(tmp_path)]) == 1


def test_garbled_run_record_fails(tmp_path):
    write_run(tmp_path / "tt")
    (tmp_path / "tt" / "model.json").write_text('{"corner": "tt", "figures": {}}')
    with pytest.raises(model.ModelError):
        sweeps.read_runs([tmp_path])


# ----------------------------------------------------------------------
# Divider fault, with ngspice and signoff
# ----------------------------------------------------------------------
def divider_figures(project, out):
    subprocess.run(["signoff", "sim", "signoff/negrail.toml", "divider", "--corner", "tt", "--samples", "0",
                    "--out", str(out)], cwd=project, check=True, capture_output=True, text=True)
    log = out / "spec" / "divider" / "tt" / "run.log"
    return model.read_figures(log.read_text(), model.DIVIDER_FIGURES, str(log))


@pytest.mark.ngspice
def test_divider_fault_moves_the_model_by_the_leg_ratio(tmp_path):
    """Runs the divider bench in ngspice on the project and on a copy with the fault applied."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache"))
    subprocess.run(["patch", "-p1", "-i", "tests/faults/divider_extra_segment.patch"], cwd=copy, check=True,
                   capture_output=True)
    clean = divider_figures(ROOT, tmp_path / "clean")
    faulty = divider_figures(copy, tmp_path / "faulty")
    assert faulty["ratio"] == pytest.approx(8 / 17, rel=5e-3)

    means = []
    for divider in (clean, faulty):
        blocks = model.Blocks.from_figures(divider, COMPARATOR, PUMP, CAPACITANCE)
        means.append(model.predict(blocks, 10e-6).vout_mean)

    # VOUT sits at -VREF times the lower leg over the upper one, (1 - ratio) / ratio.
    legs = [(1 - divider["ratio"]) / divider["ratio"] for divider in (clean, faulty)]
    expected = -1.2 * (legs[1] - legs[0])
    assert expected == pytest.approx(-0.150, abs=2e-3)
    assert means[1] - means[0] == pytest.approx(expected, rel=0.01)
