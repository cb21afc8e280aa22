import numpy as np
import pytest

from altone import ring_noise
from altone.parameters import Density, RingNode

PHASE = np.arange(32) / 32
GRID = np.geomspace(1e2, 1e12, 11)


def node(h, white, corner=0.0, count=1):
    """A node with sensitivity h(x) and a density white(x) (1 + corner / f) at each phase point."""
    h = np.broadcast_to(np.asarray(h, dtype=float), PHASE.shape)
    white = np.broadcast_to(np.asarray(white, dtype=float), PHASE.shape)
    densities = tuple(Density(GRID, w * (1 + corner / GRID)) for w in white)
    return RingNode("n", count, PHASE, h.copy(), densities)


def test_cycle_mean():
    assert ring_noise.cycle_mean(PHASE, np.full(32, 3.0)) == pytest.approx(3.0)
    assert ring_noise.cycle_mean(PHASE, np.sin(2 * np.pi * PHASE) ** 2) == pytest.approx(0.5)
    uneven = np.sort(np.concatenate([np.linspace(0, 0.5, 20, endpoint=False), np.linspace(0.5, 1, 5, endpoint=False)]))
    assert ring_noise.cycle_mean(uneven, 2 + np.sin(2 * np.pi * uneven)) == pytest.approx(2.0, abs=0.01)


def test_constant_sensitivity_white_noise():
    # L = h^2 S / (2 (2 pi f)^2) = 1e26 * 1e-22 / (2 * 3.9478e13) at 1 MHz
    f = np.array([1e5, 1e6])
    ssb = ring_noise.single_sideband([node(1e13, 1e-22)], f, 4.8e9, 4.8e9)
    assert ssb[1] == pytest.approx(1.26651e-10, rel=1e-5)
    assert ssb[0] / ssb[1] == pytest.approx(100.0)                # 1/f^2


def test_flicker_is_up_converted_by_the_mean_sensitivity():
    f = np.array([1e4])
    flat = ring_noise.phase_density([node(1e13, 1e-22, corner=1e6)], f, 1e9, 1e9)
    assert flat[0] == pytest.approx(1e26 * 1e-22 * (1 + 1e6 / 1e4) / (2 * np.pi * 1e4) ** 2, rel=1e-4)

    # a sensitivity of zero mean takes up no flicker, only the white part with <h^2> = h0^2 / 2
    odd = ring_noise.phase_density([node(1e13 * np.sin(2 * np.pi * PHASE), 1e-22, corner=1e6)], f, 1e9, 1e9)
    assert odd[0] == pytest.approx(0.5e26 * 1e-22 / (2 * np.pi * 1e4) ** 2, rel=1e-6)


def test_sign_of_sensitivity_matters_for_flicker_only():
    f = np.array([1e4])
    h = 1e13 * (np.sin(2 * np.pi * PHASE) + 0.2)
    shape = 1 + 0.5 * np.sin(2 * np.pi * PHASE)
    plus = ring_noise.phase_density([node(h, 1e-22 * shape, corner=1e6)], f, 1e9, 1e9)
    flipped = ring_noise.phase_density([node(-h, 1e-22 * shape, corner=1e6)], f, 1e9, 1e9)
    mirrored = ring_noise.phase_density([node(1e13 * (np.sin(2 * np.pi * PHASE) - 0.2), 1e-22 * shape, corner=1e6)],
                                        f, 1e9, 1e9)
    assert plus[0] == pytest.approx(flipped[0], rel=1e-12)
    assert plus[0] != pytest.approx(mirrored[0], rel=0.05)


def test_count_flicker_factor_and_output_frequency():
    f = np.array([1e4])
    one = ring_noise.phase_density([node(1e13, 1e-22, corner=1e6)], f, 1e9, 1e9)[0]
    assert ring_noise.phase_density([node(1e13, 1e-22, corner=1e6, count=8)], f, 1e9, 1e9)[0] == pytest.approx(8 * one)
    assert ring_noise.phase_density([node(1e13, 1e-22, corner=1e6)], f, 2e9, 1e9)[0] == pytest.approx(4 * one)
    louder = ring_noise.phase_density([node(1e13, 1e-22, corner=1e6)], f, 1e9, 1e9, flicker_factor=10)[0]
    assert louder == pytest.approx(1e26 * 1e-22 * (1 + 10 * 1e6 / 1e4) / (2 * np.pi * 1e4) ** 2, rel=1e-4)
