import numpy as np
import pytest

from altone import impulse_sensitivity as isf
from altone.measure import MeasureError

PERIOD = 1 / 4.8e9
CHARGE = 2e-15


def kicked_edges(kicks, shift_of, count=80, drift=0.0):
    """Edges of a clock with a slow period drift, each kick moving every later edge by shift_of(phase).

    Returns the edges and the phase at which each kick landed.
    """
    index = np.arange(count)
    edges = index * PERIOD + drift * index ** 2
    phases = []
    for _, time, _, _ in kicks:
        last = np.searchsorted(edges, time) - 1
        phases.append((time - edges[last]) / PERIOD)
        edges[last + 1:] += shift_of(phases[-1])
    return edges, np.array(phases)


def plan(phases, spacing=3, settle=1, node="outp0"):
    start = 5 * PERIOD
    return [(node, start + (k * spacing + phase) * PERIOD, CHARGE, settle) for k, phase in enumerate(phases)]


def test_recovers_a_known_sensitivity():
    phases = np.arange(20) / 20 + 0.013
    kicks = plan(phases)
    shape = lambda phase: -0.5e-12 * np.sin(2 * np.pi * phase)
    edges, landed = kicked_edges(kicks, shape, drift=1e-18)
    results = isf.kick_shifts(edges, kicks)
    measured = np.array([result[1] for result in results])
    assert measured == pytest.approx(shape(landed), abs=0.005e-12)
    assert [result[0] for result in results] == pytest.approx(landed, abs=1e-3)


def test_sign_and_scale():
    # an early edge is a phase advance: 1 ps early for 2 fC at 4.8 GHz
    h = isf.sensitivity(-1e-12, PERIOD, CHARGE)
    assert h == pytest.approx(2 * np.pi * 1e-12 / PERIOD / CHARGE)
    assert h > 0
    assert isf.sensitivity(1e-12, PERIOD, CHARGE) == pytest.approx(-h)


def test_kicks_too_close_fail():
    kicks = plan([0.1, 0.5], spacing=1)
    with pytest.raises(MeasureError):
        isf.kick_shifts(kicked_edges(kicks, lambda phase: 0.0)[0], kicks)


def test_periodic_interpolation_wraps():
    points = np.array([0.1, 0.6])
    values = np.array([1.0, 3.0])
    assert isf.periodic_interp(0.35, points, values) == pytest.approx(2.0)
    assert isf.periodic_interp(0.85, points, values) == pytest.approx(2.0)
    assert isf.periodic_interp(0.05, points, values) == pytest.approx(3.0 - 2.0 * 0.45 / 0.5)


def test_kick_table_must_be_whole(tmp_path):
    path = tmp_path / "kicks.txt"
    path.write_text("outp0 1e-9 2e-15\n")
    with pytest.raises(MeasureError):
        isf.read_kicks(str(path))
    path.write_text("outp0 2e-9 2e-15 1\noutp0 1e-9 2e-15 1\n")
    with pytest.raises(MeasureError):
        isf.read_kicks(str(path))
    with pytest.raises(MeasureError):
        isf.read_kicks(str(tmp_path / "missing.txt"))
