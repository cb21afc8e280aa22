import math

import numpy as np
import pytest
from scipy.linalg import expm

from altone.calibration import WINDOW
from altone.loopfilter import LoopFilter
from plant import (REFERENCE_PERIOD, VMID, BandCurve, CalSettling, DutySensor, FilterModes, Plant, PlantError,
                   pump_current, signed_code)

TARGET = 16 / REFERENCE_PERIOD


def feedback_errors(plant, cycles, count=16):
    errors = []
    for _ in range(cycles):
        plant.advance_to(plant.next_feedback())
        errors.append(plant.phase_error())
        plant.feedback_edge(count)
    return np.array(errors)


def locked_plant(curve, lateness, icp=3, leak=0.0):
    """Loop closed at the lock voltage with the first feedback edge late by lateness."""
    band = curve.nearest_band(TARGET)
    plant = Plant(curve, vctrl=curve.lock_voltage(band, TARGET), leak=leak)
    plant.set_controls(start=0, cal=0, kv=0, band=band, icp=icp)
    plant.fb_phase = 16 * (1 + lateness / REFERENCE_PERIOD)
    return plant


# OSCILLATOR

def test_band_curve_spans_the_range_given():
    curve = BandCurve.spanning(3.3e9, 4.9e9, -2.0e9)
    assert curve.frequency(0, 0.15) == pytest.approx(4.9e9)
    assert curve.frequency(15, 0.40) == pytest.approx(3.3e9)
    assert curve.frequency(0, 0.40) < curve.frequency(0, 0.15)
    assert curve.at_vmid(1) < curve.at_vmid(0)


def test_band_curve_places_a_target_between_bands():
    curve = BandCurve.around(4.8e9, band=6, offset=0.3, step=0.04, kvco=-0.97e9)
    assert curve.at_vmid(6) * 1.04 ** 0.3 == pytest.approx(4.8e9)
    assert curve.nearest_band(4.8e9) == 6
    assert BandCurve.around(4.8e9, 6, 0.9, 0.04, -0.97e9).nearest_band(4.8e9) == 5
    assert BandCurve.around(4.8e9, 6, -0.9, 0.04, -0.97e9).nearest_band(4.8e9) == 7
    assert curve.frequency(6, curve.lock_voltage(6, 4.8e9)) == pytest.approx(4.8e9)
    with pytest.raises(PlantError):
        curve.at_vmid(16)


# LOOP FILTER

def test_filter_modes_match_the_matrix_exponential():
    f = LoopFilter()
    modes = FilterModes(f)
    a = np.array([[-1 / (f.r1 * f.c1), 1 / (f.r1 * f.c1), 0], [1 / (f.r1 * f.c2), -(1 / f.r1 + 1 / f.r3) / f.c2,
                  1 / (f.r3 * f.c2)], [0, 1 / (f.r3 * f.c3), -1 / (f.r3 * f.c3)]])
    start = np.array([0.25, 0.31, 0.28])
    h = 2e-9
    after, _ = modes.advance(modes.modes(start), 0.0, h)
    assert modes.voltages(after) == pytest.approx(expm(a * h) @ start, abs=1e-9)


def test_pump_charge_lands_on_the_capacitors():
    f = LoopFilter()
    modes = FilterModes(f)
    after, area = modes.advance(modes.modes([0.0, 0.0, 0.0]), 30e-6, 1e-6)
    v1, v2, v3 = modes.voltages(after)
    assert f.c1 * v1 + f.c2 * v2 + f.c3 * v3 == pytest.approx(30e-12, rel=1e-6)
    grid = np.linspace(0, 1e-6, 20001)
    trace = [modes.vctrl(modes.advance(modes.modes([0.0] * 3), 30e-6, t)[0]) for t in grid]
    assert area == pytest.approx(np.trapezoid(trace, grid), rel=1e-5)


def test_cal_slews_then_settles():
    settling = CalSettling(rate=1.3e6, tau=20e-9)
    knee = (0.275 - 0.026) / 1.3e6
    v, area = settling.advance(0.0, 0.275, knee)
    assert v == pytest.approx(0.249)
    assert area == pytest.approx(0.249 * knee / 2)
    v, _ = settling.advance(0.0, 0.275, knee + 20e-9)
    assert v == pytest.approx(0.275 - 0.026 / math.e)
    v, _ = settling.advance(0.335, 0.215, 1e-6)
    assert v == pytest.approx(0.215)


# CLOSED LOOP

def test_loop_removes_a_late_edge():
    curve = BandCurve.around(TARGET, 6, 0.3, 0.025, -2.0e9)
    errors = feedback_errors(locked_plant(curve, 100e-12), 400)
    assert errors[0] == pytest.approx(100e-12, abs=1e-12)
    assert abs(errors[-20:]).max() < 1e-12
    assert errors.min() > -40e-12


def test_leak_sets_the_static_error():
    curve = BandCurve.around(TARGET, 6, 0.3, 0.025, -2.0e9)
    leak = 0.45e-6
    errors = feedback_errors(locked_plant(curve, 0.0, leak=leak), 600)
    assert errors[-1] == pytest.approx(leak * REFERENCE_PERIOD / pump_current(3), rel=0.02)
    errors = feedback_errors(locked_plant(curve, 0.0, leak=-leak), 600)
    assert errors[-1] == pytest.approx(-leak * REFERENCE_PERIOD / pump_current(3), rel=0.02)


def test_open_loop_slips_by_the_frequency_error():
    curve = BandCurve.around(TARGET, 6, 0.3, 0.025, -2.0e9)
    plant = locked_plant(curve, 0.0)
    feedback_errors(plant, 300)
    plant.open_loop(1.005)
    start = plant.time
    feedback_errors(plant, 100)
    fb_cycles = 100
    assert plant.time - start == pytest.approx(fb_cycles * REFERENCE_PERIOD / 1.005, rel=1e-4)


def test_cal_counts_follow_the_kv_steps():
    curve = BandCurve.around(TARGET, 6, 0.0, 0.025, -0.97e9)
    plant = Plant(curve)
    plant.set_controls(start=0, cal=1, kv=1, band=6, icp=3)
    plant.advance_to(300e-9)
    assert plant.control_voltage() == pytest.approx(VMID + 0.06)
    slow = plant.frequency()
    plant.set_controls(start=0, cal=1, kv=2, band=6, icp=3)
    plant.advance_to(600e-9)
    difference = WINDOW * REFERENCE_PERIOD * (plant.frequency() - slow) / 4
    assert difference == pytest.approx(WINDOW * REFERENCE_PERIOD * 0.97e9 * 0.12 / 4, rel=1e-5)
    assert difference == pytest.approx(49.66, abs=0.05)


def test_divider_counts_the_word_in_cal():
    curve = BandCurve.around(TARGET, 6, 0.0, 0.025, -2.0e9)
    plant = Plant(curve)
    plant.set_controls(start=0, cal=1, kv=0, band=6, icp=3)
    plant.start_divider(11)
    first = plant.next_feedback()
    assert first == pytest.approx(11 / curve.at_vmid(6))
    plant.advance_to(first)
    plant.feedback_edge(16)
    assert plant.next_feedback() - first == pytest.approx(16 / curve.at_vmid(6))


def test_held_start_stops_the_ring():
    plant = Plant(BandCurve.around(TARGET, 6, 0.0, 0.025, -2.0e9))
    plant.set_controls(start=1, cal=1, kv=0, band=6, icp=3)
    plant.start_divider(16)
    plant.advance_to(50e-9)
    assert plant.phase == 0.0


def test_plant_records_kv_11_and_a_word_out_of_range():
    plant = Plant(BandCurve.around(TARGET, 6, 0.0, 0.025, -2.0e9))
    plant.set_controls(start=0, cal=1, kv=3, band=6, icp=3)
    plant.feedback_edge(7)
    assert len(plant.violations) == 2


# DUTY SENSOR

def test_comparator_offset_turns_over_with_swap():
    sensor = DutySensor(untrimmed=50.8, step=1.0, offset=3.0)
    assert sensor.crossing(swap=0) == pytest.approx(2.2)
    assert sensor.crossing(swap=1) == pytest.approx(-3.8)
    assert (sensor.crossing(0) + sensor.crossing(1)) / 2 == pytest.approx(sensor.centre())
    assert sensor.decide(0.0, 3, swap=0) == 1
    assert sensor.decide(100e-9, 2, swap=0) == 0
    assert sensor.decide(200e-9, -3, swap=1) == 1
    assert sensor.decide(300e-9, -4, swap=1) == 0


def test_sensor_lags_a_code_step():
    sensor = DutySensor(untrimmed=50.0, step=1.0, tau=5e-9)
    sensor.decide(0.0, -5, swap=0)
    assert sensor.decide(1e-9, 5, swap=0) == 0
    assert sensor.decide(50e-9, 5, swap=0) == 1


def test_signed_code_refuses_both_directions():
    assert signed_code(5, 0) == 5
    assert signed_code(0, 7) == -7
    with pytest.raises(PlantError):
        signed_code(1, 1)
