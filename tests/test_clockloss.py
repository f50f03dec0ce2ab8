# ----------------------------------------------------------------------
# test_clockloss.py  detection, well bias and restart of known records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from negrail import clockloss
from waveforms import VDD, blip, clock_bursts, shifter_nodes

STOP = 3e-6
BACK = 10e-6
DETECT = 300e-9
ENABLE = 0.2e-6
TAU = 1e-6


def step(time, at, edge=2e-9):
    """0 before at and 1 after, a linear edge centred on at."""
    return np.clip((time - at) / edge + 0.5, 0, 1)


def clock_with_losses(time, losses):
    """CLK at 10 MHz with each (level, stop, back) loss, and the (last, first) edge of each."""
    clock = np.zeros_like(time)
    edges = []
    begin = 0.1e-6
    for level, stop, back in losses:
        starts = np.arange(begin, stop - 60e-9, 100e-9)
        clock += clock_bursts(time, starts)
        if level:
            clock += clock_bursts(time, [stop], width=back - stop)
            edges.append((stop + 1e-9, back + 1e-9))
        else:
            edges.append((starts[-1] + 51e-9, back + 51e-9))
        begin = back + 50e-9
    clock += clock_bursts(time, np.arange(begin, time[-1] - 100e-9, 100e-9))
    return clock, edges


def losses_record(losses, end=20e-6):
    """CLK lost at each (level, stop, back, detect, enable): ENR falls detect
    after the last edge and rises enable after the return, VOUT falls to
    ground while ENR is low and settles with time constant TAU after it."""
    time = np.arange(0, end, 1e-9)
    clock, edges = clock_with_losses(time, [loss[:3] for loss in losses])
    enable = np.ones_like(time)
    vout = np.full_like(time, -1.2)
    for (last, first), (_, _, _, detect, delay) in zip(edges, losses):
        off, on = last + detect, first + delay
        enable *= 1 - step(time, off) + step(time, on)
        lost = (time >= off) & (time < on)
        vout[lost] = -1.2 * np.exp(-(time[lost] - off) / 0.3e-6)
        again = time >= on
        vout[again] = -1.2 * (1 - np.exp(-(time[again] - on) / TAU))
    return {
        "time": time,
        "v(vout)": vout,
        "v(vdd)": np.full_like(time, VDD),
        "v(clk)": clock,
        "v(enr)": VDD * enable,
        "v(fa)": vout.copy(),
        "v(fb)": vout.copy(),
        "v(pwa)": vout - 0.2,
        "v(pwb)": vout - 0.2,
        "v(nwa)": np.full_like(time, VDD),
        "v(nwb)": np.full_like(time, VDD),
        **shifter_nodes(vout),
    }, edges


def clockloss_record(level):
    """CLK lost at STOP, high or low, and back at BACK; ENR falls DETECT after
    the last edge and rises ENABLE after the return."""
    record, edges = losses_record([(level, STOP, BACK, DETECT, ENABLE)])
    last, back = edges[0]
    return record, last, back


@pytest.mark.parametrize("level", [0, 1])
def test_detection_counts_from_the_last_edge(level):
    record, _, _ = clockloss_record(level)
    figures, _ = clockloss.measure(record)
    assert figures["detect_ns"] == pytest.approx([DETECT * 1e9], abs=1.0)


@pytest.mark.parametrize("level", [0, 1])
def test_restart_counts_from_the_return(level):
    record, _, _ = clockloss_record(level)
    figures, _ = clockloss.measure(record)
    assert figures["restart_us"] == pytest.approx((ENABLE + TAU * np.log(20)) * 1e6, rel=2e-3)


@pytest.mark.parametrize("level", [0, 1])
def test_off_time_runs_from_the_enable_fall_to_its_rise(level):
    record, last, back = clockloss_record(level)
    figures, _ = clockloss.measure(record)
    assert figures["enr_low_us"] == pytest.approx((back + ENABLE - last - DETECT) * 1e6, abs=0.005)


def test_off_time_held_past_a_short_pause():
    record, last, back = clockloss_record(0)
    record["v(enr)"] = VDD * (1 - step(record["time"], last + DETECT) + step(record["time"], back + 2.5e-6))
    figures, _ = clockloss.measure(record)
    assert figures["enr_low_us"] == pytest.approx((back + 2.5e-6 - last - DETECT) * 1e6, abs=0.005)


def test_enable_that_never_rises_again_fails(raw, capsys):
    record, last, _ = clockloss_record(0)
    record["v(enr)"] = VDD * (1 - step(record["time"], last + DETECT))
    assert clockloss.main([str(raw(record))]) == 1
    assert "ENR after its fall never crosses" in capsys.readouterr().err


def test_reverse_biased_wells_give_no_forward_bias():
    record, _, _ = clockloss_record(1)
    figures, _ = clockloss.measure(record)
    assert figures["junction_loss_v"] == pytest.approx(0.0, abs=1e-9)
    assert figures["junction_restart_v"] == pytest.approx(0.0, abs=1e-9)


def test_each_bias_stays_in_its_window():
    record, last, back = clockloss_record(0)
    time = record["time"]
    record["v(pwb)"] = record["v(pwb)"] + blip(time, 1.5e-6, 0.6 + 0.2)
    record["v(pwa)"] = record["v(pwa)"] + blip(time, back - 2e-6, 0.35 + 0.2)
    record["v(nwb)"] = record["v(nwb)"] - blip(time, back + 4e-6, 0.45 + VDD)
    figures, cases = clockloss.measure(record)
    assert figures["junction_loss_v"] == pytest.approx(0.35, abs=0.01)
    assert figures["junction_restart_v"] == pytest.approx(0.45, abs=0.01)
    assert cases[0]["loss_at"][0] == "pwa" and cases[0]["restart_at"] == ("0", "nwb")


def test_figures_are_printed(raw, capsys):
    record, _, _ = clockloss_record(1)
    assert clockloss.main([str(raw(record))]) == 0
    out, err = capsys.readouterr()
    for name in ("junction_loss_v", "junction_restart_v", "detect_ns", "restart_us", "enr_low_us"):
        assert f"{name} = " in out
    assert out.count("detect_ns = ") == 1
    assert "loss 1, CLK high" in err


def test_every_loss_is_measured_and_the_worst_printed(raw, capsys):
    record, edges = losses_record([(0, 2e-6, 6e-6, 250e-9, 0.2e-6),
                                   (1, 10e-6, 11.2e-6, 420e-9, 2.5e-6)], end=20e-6)
    figures, cases = clockloss.measure(record)
    (last, first), (last_high, first_high) = edges
    assert figures["losses"] == 2
    assert [case["level"] for case in cases] == ["low", "high"]
    assert figures["detect_ns"] == pytest.approx([250, 420], abs=1.0)
    assert figures["enr_low_us"] == pytest.approx((first_high + 2.5e-6 - last_high - 420e-9) * 1e6, abs=0.005)
    assert figures["restart_us"] == pytest.approx((2.5e-6 + TAU * np.log(20)) * 1e6, rel=2e-3)
    assert clockloss.main([str(raw(record))]) == 0
    out, err = capsys.readouterr()
    assert out.count("detect_ns = ") == 2
    assert "loss 2, CLK high for 1.20 us" in err


def test_disable_after_a_short_return_counts_as_lost():
    record, last, back = clockloss_record(0)
    time = record["time"]
    record["v(enr)"] = VDD * (1 - step(time, last + DETECT) + step(time, back + 2.5e-6))
    record["v(pwa)"] = record["v(pwa)"] + blip(time, back + 1.5e-6, 0.4 + 0.2)
    figures, cases = clockloss.measure(record)
    assert figures["junction_loss_v"] == pytest.approx(0.4, abs=0.01)
    assert cases[0]["loss_at"][0] == "pwa"


def test_restart_cut_by_the_end_of_the_record_is_left_out(raw, capsys):
    record, _ = losses_record([(0, 2e-6, 6e-6, 300e-9, 0.2e-6),
                               (1, 12e-6, 13.2e-6, 300e-9, 2.5e-6)], end=16.5e-6)
    figures, cases = clockloss.measure(record)
    assert cases[1]["restart_us"] is None
    assert figures["restart_us"] == pytest.approx((0.2e-6 + TAU * np.log(20)) * 1e6, rel=2e-3)
    assert clockloss.main([str(raw(record))]) == 0
    assert "loss 2, CLK high for 1.20 us" in capsys.readouterr().err


def test_rail_that_settles_after_no_loss_fails(raw, capsys):
    record, _ = losses_record([(0, 2e-6, 6e-6, 300e-9, 0.2e-6),
                               (1, 7e-6, 8.2e-6, 300e-9, 2.5e-6)], end=11.5e-6)
    assert clockloss.main([str(raw(record))]) == 1
    assert "settles after none of the 2 losses" in capsys.readouterr().err


def test_enable_low_into_the_next_loss_fails(raw, capsys):
    record, _ = losses_record([(0, 2e-6, 3.2e-6, 300e-9, 8e-6), (1, 10e-6, 12e-6, 300e-9, 0.2e-6)])
    assert clockloss.main([str(raw(record))]) == 1
    assert "after the next loss" in capsys.readouterr().err


def test_clock_that_never_stops_fails(raw, capsys):
    record, _, _ = clockloss_record(0)
    record["v(clk)"] = clock_bursts(record["time"], np.arange(0.1e-6, 19.8e-6, 100e-9))
    assert clockloss.main([str(raw(record))]) == 1
    assert "never stops" in capsys.readouterr().err


def test_enable_that_never_falls_fails(raw):
    record, _, _ = clockloss_record(1)
    record["v(enr)"] = np.full_like(record["time"], VDD)
    assert clockloss.main([str(raw(record))]) == 1


def test_enable_falling_after_the_return_fails(raw, capsys):
    record, _, back = clockloss_record(0)
    record["v(enr)"] = VDD * (1 - step(record["time"], back + 1e-6))
    assert clockloss.main([str(raw(record))]) == 1
    assert "after the clock returns" in capsys.readouterr().err


def test_rail_that_never_restarts_fails(raw):
    record, _, back = clockloss_record(1)
    record["v(vout)"][record["time"] > back] = 0.0
    assert clockloss.main([str(raw(record))]) == 1


def test_missing_enable_fails(raw):
    record, _, _ = clockloss_record(1)
    del record["v(enr)"]
    assert clockloss.main([str(raw(record))]) == 1


def test_missing_file_fails(tmp_path):
    assert clockloss.main([str(tmp_path / "absent.raw")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\n\x00\x01\x02 not a record")
    assert clockloss.main([str(path)]) == 1
