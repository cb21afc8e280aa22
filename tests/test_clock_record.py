import numpy as np
import pytest

from altone import clock_record, duty
from altone.measure import MeasureError

PERIOD = 1 / 4.8e9


def clock(share, cycles=8, step=0.5e-12, delay=33e-12, edge=15e-12):
    time = np.arange(0, cycles * PERIOD, step)
    phase = ((time - delay + PERIOD / 4) % PERIOD) / PERIOD - 0.25
    rise = np.clip(phase * PERIOD / edge + 0.5, 0, 1)
    fall = np.clip((share - phase) * PERIOD / edge + 0.5, 0, 1)
    return time, 0.7 * np.minimum(rise, fall)


def test_one_period_keeps_the_duty_and_the_period():
    time, volts = clock(0.46)
    times, values = clock_record.one_period(time, volts, 0.35, 0.0)
    assert times[0] == 0 and times[-1] == pytest.approx(PERIOD, rel=1e-4)
    repeated = np.concatenate([times, times[1:] + times[-1], times[1:] + 2 * times[-1]])
    played = np.concatenate([values, values[1:], values[1:]])
    measured, period = duty.duty_cycle(repeated, played, 0.35)
    assert measured == pytest.approx(46.0, abs=0.02)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_period_starts_on_a_rising_crossing():
    time, volts = clock(0.30)
    times, values = clock_record.one_period(time, volts, 0.35, 0.0)
    assert values[0] == 0.35 and values[1] > 0.35


def test_unsteady_clock_is_refused():
    time = np.arange(0, 8 * PERIOD, 0.5e-12)
    cycles = np.where(time < 6 * PERIOD, time / PERIOD, 6 + (time - 6 * PERIOD) / (1.05 * PERIOD))
    volts = 0.7 * ((cycles + 0.75) % 1 < 0.5)
    with pytest.raises(MeasureError):
        clock_record.one_period(time, volts, 0.35, 0.0)


def test_source_line_repeats_and_continues():
    text = clock_record.source_line("vclk", "clk", "0", np.arange(8) * 1e-12, np.linspace(0, 0.7, 8))
    lines = text.split("\n")
    assert lines[0] == "vclk clk 0 pwl(" and lines[-1] == "+ ) r=0"
    assert all(line.startswith("+ ") for line in lines[1:])
    assert len(lines) == 4


def test_command_writes_the_source(tmp_path, capsys):
    time, volts = clock(0.46)
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.column_stack([time, volts]))
    output = tmp_path / "clock.sp"
    clock_record.main([str(path), "v(clk)", "--signal", "v(clk)", "--level", "0.35", "--source", "vclk", "clk", "0",
                       "--output", str(output)])
    assert output.read_text().startswith("vclk clk 0 pwl(")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["period_ps"]) == pytest.approx(1e12 * PERIOD, rel=1e-4)


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        clock_record.main([str(tmp_path / "absent.txt"), "v(clk)", "--signal", "v(clk)", "--level", "0.35",
                           "--source", "vclk", "clk", "0", "--output", str(tmp_path / "clock.sp")])


def test_simplified_period_keeps_the_duty_with_few_points():
    time, volts = clock(0.46, step=0.1e-12)
    volts = volts + 0.02 * np.exp(-((time % PERIOD) / 20e-12))
    times, values = clock_record.one_period(time, volts, 0.35, 0.0)
    kept_times, kept_values = clock_record.simplify(times, values, 1e-3)
    assert kept_times.size < times.size / 20
    assert np.max(np.abs(np.interp(times, kept_times, kept_values) - values)) <= 1e-3 + 1e-12
    whole = duty.duty_cycle(np.concatenate([times, times[1:] + times[-1]]), np.concatenate([values, values[1:]]), 0.35)
    kept = duty.duty_cycle(np.concatenate([kept_times, kept_times[1:] + kept_times[-1]]),
                           np.concatenate([kept_values, kept_values[1:]]), 0.35)
    assert kept[0] == pytest.approx(whole[0], abs=0.01)


def test_simplify_keeps_a_corner():
    times = np.linspace(0, 1, 101)
    values = np.minimum(times, 0.5)
    kept_times, _ = clock_record.simplify(times, values, 1e-6)
    assert list(kept_times) == [0.0, 0.5, 1.0]
