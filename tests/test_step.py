# ----------------------------------------------------------------------
# test_step.py  row-gate step figures of known excursions
# ----------------------------------------------------------------------
import pytest

from negrail import step
from waveforms import step_record

# A rectangular excursion of height h and length L leaves the 0.5 us trailing
# average above 20 mV until L + 0.5 us - 0.5 us * 20 mV / h.
SLOW = (10.2e-6, 50e-3, 1.0e-6)
TALL = (16.3e-6, 80e-3, 0.6e-6)


@pytest.mark.parametrize("pulses", [(SLOW, TALL), ((10.2e-6,) + TALL[1:], (16.3e-6,) + SLOW[1:])])
def test_worst_of_each_figure_in_both_orders(pulses):
    figures, _ = step.measure(step_record(pulses))
    assert figures["prior_mean"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["excursion_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["recovery_us"] == pytest.approx(1.0 + 0.5 - 0.5 * 20 / 50, abs=0.01)
    assert figures["steps"] == 2


def test_downward_excursion_counts():
    figures, _ = step.measure(step_record(((10.2e-6, -70e-3, 0.4e-6),)))
    assert figures["excursion_mv"] == pytest.approx(70.0, abs=0.5)


def test_no_recovery_before_the_next_step_fails(raw):
    record = step_record(((10.2e-6, 50e-3, 8.0e-6), (16.3e-6, 50e-3, 0.5e-6)))
    assert step.main([str(raw(record))]) == 1


def test_row_that_never_switches_fails(raw):
    record = step_record(())
    assert step.main([str(raw(record))]) == 1


def test_drifting_prior_window_fails(raw, capsys):
    # Four prior periods with halves 2 us apart: 6 mV of drift
    assert step.main([str(raw(step_record(slope=3e3)))]) == 1
    assert "prior window still drifts" in capsys.readouterr().err


def test_settled_prior_window_reports_its_drift():
    figures, _ = step.measure(step_record(slope=1e3))
    # Prior bursts at 6.05 to 10.05 us: four periods, halves 2 us apart
    assert figures["prior_drift_mv"] == pytest.approx(2.0, abs=0.02)
