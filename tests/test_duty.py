import numpy as np
import pytest

from altone import duty
from altone.measure import MeasureError

PERIOD = 1 / 4.8e9


def clock(share, cycles=20, step=0.1e-12, delay=30e-12, edge=15e-12, high=0.7):
    """A trapezoid clock whose high time at half swing is share of the period."""
    time = np.arange(0, cycles * PERIOD, step)
    phase = ((time - delay + PERIOD / 4) % PERIOD) / PERIOD - 0.25
    rise = np.clip(phase * PERIOD / edge + 0.5, 0, 1)
    fall = np.clip((share - phase) * PERIOD / edge + 0.5, 0, 1)
    return time, high * np.minimum(rise, fall) * (time >= delay - edge / 2)


# KNOWN WAVEFORMS

def test_known_duty_is_measured():
    time, volts = clock(0.47)
    measured, period = duty.duty_cycle(time, volts, 0.35)
    assert measured == pytest.approx(47.0, abs=0.01)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_low_duty_is_not_read_as_its_complement():
    time, volts = clock(0.30)
    measured, _ = duty.duty_cycle(time, volts, 0.35)
    assert measured == pytest.approx(30.0, abs=0.01)


def test_inverted_clock_gives_the_complement():
    time, volts = clock(0.30)
    measured, _ = duty.duty_cycle(time, 0.7 - volts, 0.35)
    assert measured == pytest.approx(70.0, abs=0.01)


def test_start_skips_the_first_cycles():
    time, volts = clock(0.52)
    volts = np.where(time < 3 * PERIOD, 0.7 * (time > 2 * PERIOD), volts)
    measured, _ = duty.duty_cycle(time, volts, 0.35, start=4 * PERIOD)
    assert measured == pytest.approx(52.0, abs=0.01)


def test_threshold_moves_the_crossings_of_slow_edges():
    time, volts = clock(0.5, edge=60e-12)
    low, _ = duty.duty_cycle(time, volts, 0.2)
    high, _ = duty.duty_cycle(time, volts, 0.5)
    assert low > 50 > high


def test_edges_are_returned_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    rises, falls = duty.edges(time, volts, 0.25)
    assert rises == pytest.approx([0.25])
    assert falls == pytest.approx([2.75])


# BROKEN INPUT

def test_swapped_edge_in_a_period_fails():
    time, volts = clock(0.5)
    glitch = (time > 5.2 * PERIOD) & (time < 5.3 * PERIOD)
    volts = np.where(glitch, 0.7 - volts, volts)
    with pytest.raises(MeasureError):
        duty.duty_cycle(time, volts, 0.35)


def test_missing_cycle_fails():
    time, volts = clock(0.5)
    volts = np.where((time > 6 * PERIOD) & (time < 7.5 * PERIOD), 0.0, volts)
    with pytest.raises(MeasureError):
        duty.duty_cycle(time, volts, 0.35)


def test_flat_input_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        duty.duty_cycle(time, np.full(100, 0.7), 0.35)


def test_threshold_outside_the_swing_fails():
    time, volts = clock(0.5)
    with pytest.raises(MeasureError):
        duty.duty_cycle(time, volts, 0.8)


@pytest.mark.parametrize("fault", ["nan", "length", "backwards"])
def test_garbled_arrays_fail(fault):
    time, volts = clock(0.5)
    if fault == "nan":
        volts[100] = np.nan
    elif fault == "length":
        volts = volts[:-1]
    else:
        time[200] = time[199]
    with pytest.raises(MeasureError):
        duty.duty_cycle(time, volts, 0.35)


# FILES

def test_command_reads_a_wrdata_file(tmp_path, capsys):
    time, volts = clock(0.47)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, volts, time, 0.7 - volts]))
    duty.main([str(path), "v(out)", "v(outb)", "--level", "0.35", "--prefix", "dcc."])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["dcc.v(out)_duty_pct"]) == pytest.approx(47.0, abs=0.01)
    assert float(printed["dcc.v(outb)_duty_pct"]) == pytest.approx(53.0, abs=0.01)


def test_command_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0\n1e-12 oops 0\n")
    with pytest.raises(MeasureError):
        duty.main([str(path), "v(out)", "--level", "0.35"])


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        duty.main([str(tmp_path / "absent.txt"), "v(out)", "--level", "0.35"])


# WINDOWS

def test_mean_level_of_a_clock_follows_its_duty():
    time, volts = clock(0.40, edge=1e-12, step=0.05e-12)
    duty_pct, mean = duty.window(time, volts, 0.35, 3 * PERIOD, 12 * PERIOD)
    assert duty_pct == pytest.approx(40.0, abs=0.02)
    assert mean == pytest.approx(0.7 * 0.40, abs=0.7 * 0.002)


def test_each_window_reads_its_own_duty():
    early, low = clock(0.45, edge=1e-12, step=0.05e-12)
    _, high = clock(0.55, edge=1e-12, step=0.05e-12)
    volts = np.where(early < 10.25 * PERIOD, low, high)
    first = duty.window(early, volts, 0.35, 1 * PERIOD, 9.5 * PERIOD)
    second = duty.window(early, volts, 0.35, 11 * PERIOD, 19.5 * PERIOD)
    assert first[0] == pytest.approx(45.0, abs=0.02)
    assert second[0] == pytest.approx(55.0, abs=0.02)
    assert second[1] - first[1] == pytest.approx(0.7 * 0.10, abs=0.7 * 0.002)


def test_mean_level_of_a_ramp_is_its_middle():
    time = np.linspace(0, 1, 11)
    assert duty.mean_level(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_with_one_rising_edge_fails():
    time, volts = clock(0.5)
    with pytest.raises(MeasureError):
        duty.window(time, volts, 0.35, 2.1 * PERIOD, 2.9 * PERIOD)


def test_mean_level_outside_the_waveform_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        duty.mean_level(time, time, 0.5, 1.5)


def test_command_prints_each_window(tmp_path, capsys):
    early, low = clock(0.45, edge=1e-12, step=0.05e-12)
    _, high = clock(0.55, edge=1e-12, step=0.05e-12)
    volts = np.where(early < 10.25 * PERIOD, low, high)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([early, volts]))
    duty.main([str(path), "v(out)", "--level", "0.35", "--window", "c0", f"{PERIOD}", f"{9.5 * PERIOD}",
               "--window", "c1", f"{11 * PERIOD}", f"{19.5 * PERIOD}"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["c0_duty_pct"]) == pytest.approx(45.0, abs=0.02)
    assert float(printed["c1_duty_pct"]) == pytest.approx(55.0, abs=0.02)
    assert float(printed["c1_mean_v"]) > float(printed["c0_mean_v"])


def test_peak_to_peak_of_a_sine_over_one_period():
    time = np.linspace(0, 4e-9, 40001)
    volts = 0.35 + 0.5e-3 * np.sin(2 * np.pi * time / 1e-9)
    assert duty.peak_to_peak(time, volts, 1e-9, 2e-9) == pytest.approx(1e-3, rel=1e-3)


def test_command_prints_the_ripple_of_a_second_signal(tmp_path, capsys):
    time, volts = clock(0.5, edge=1e-12, step=0.05e-12)
    ripple = 0.35 + 0.2e-3 * np.sin(2 * np.pi * time / PERIOD)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, volts, time, ripple]))
    duty.main([str(path), "v(out)", "v(sense)", "--level", "0.35", "--ripple", "v(sense)",
               "--window", "c0", f"{2 * PERIOD}", f"{9.5 * PERIOD}"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["c0_ripple_v"]) == pytest.approx(0.4e-3, rel=0.01)


def test_ripple_of_a_signal_not_read_fails(tmp_path):
    time, volts = clock(0.5)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, volts]))
    with pytest.raises(MeasureError):
        duty.main([str(path), "v(out)", "--level", "0.35", "--ripple", "v(sense)", "--window", "c0", "0", f"{9 * PERIOD}"])


def test_command_prints_only_the_signal_asked_for(tmp_path, capsys):
    time, volts = clock(0.47)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, volts, time, 0.7 - volts, time, 0.35 + 0 * volts]))
    duty.main([str(path), "v(out)", "v(clk)", "v(sense)", "--level", "0.35", "--only", "v(clk)"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"v(clk)_duty_pct", "v(clk)_period_ps"}
    assert float(printed["v(clk)_duty_pct"]) == pytest.approx(53.0, abs=0.01)
