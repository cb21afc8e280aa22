"""Output phase noise by source and the integrated jitter.

    S_out(f) = sum over sources of |H_x(f)|^2 S_x(f)         (one-sided, rad^2/Hz at f_out)
    L(f) = S_out(f) / 2
    jitter = sqrt(integral of S_out from 10 kHz to 150 MHz) / (2 pi f_out)

The reference is stated rather than measured: -150 dBc/Hz far out and -130 dBc/Hz at 10 kHz,
rising as 1/f below the corner where the two meet. The divider and detector add a white floor
referred to the detector input.
"""

import numpy as np

from altone import noise_transfer, ring_noise

BAND = (10e3, 150e6)
POINTS = 4001
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_10KHZ_DBC = -130.0
SOURCES = ("reference", "divider_pfd", "pump", "filter_r1", "filter_r3", "vbh", "ring")


def reference_ssb(f):
    """L(f) of the 300 MHz reference, as a fraction per Hz."""
    floor = 10 ** (REFERENCE_FLOOR_DBC / 10)
    close = 10 ** (REFERENCE_10KHZ_DBC / 10) - floor
    return floor + close * 10e3 / np.asarray(f, dtype=float)


def output_densities(parameters, loop, f, flicker_factor=1.0):
    """{source: one-sided S_phi at the output}, flicker of every device source times flicker_factor."""
    f = np.asarray(f, dtype=float)
    network = loop.loop_filter
    pump_noise = parameters.pump_noise.flicker_scaled(flicker_factor)
    vbh_noise = parameters.vbh_noise.flicker_scaled(flicker_factor)
    floor = 2 * 10 ** (parameters.divider_pfd_floor_dbc_hz / 10)
    control = noise_transfer.control_voltage(loop, f)
    return {
        "reference": noise_transfer.reference(loop, f) * 2 * reference_ssb(f),
        "divider_pfd": noise_transfer.reference(loop, f) * floor,
        "pump": noise_transfer.pump(loop, f) * pump_noise(f),
        "filter_r1": control * np.abs(noise_transfer.r1_to_control(network, f)) ** 2
        * noise_transfer.thermal(network.r1, parameters.temp),
        "filter_r3": control * np.abs(noise_transfer.r3_to_control(network, f)) ** 2
        * noise_transfer.thermal(network.r3, parameters.temp),
        "vbh": noise_transfer.frequency_input(loop, parameters.vbh_gain_hz_per_v, f) * vbh_noise(f),
        "ring": noise_transfer.oscillator(loop, f)
        * ring_noise.phase_density(parameters.ring_nodes, f, parameters.fvco_hz, parameters.fosc_hz, flicker_factor),
    }


def integrate(f, density):
    """Trapezoidal integral of a density over its frequency grid."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("density and an increasing frequency grid of equal length are needed")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a phase density must be finite and not negative")
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(f)))


def rms_jitter_s(f, density, f_out):
    return np.sqrt(integrate(f, density)) / (2 * np.pi * f_out)


def band_grid(band=BAND, points=POINTS):
    return np.geomspace(band[0], band[1], points)


def split(parameters, loop, flicker_factor=1.0, band=BAND):
    """Jitter in seconds rms of each source and of their sum over the band."""
    f = band_grid(band)
    densities = output_densities(parameters, loop, f, flicker_factor)
    result = {name: rms_jitter_s(f, densities[name], parameters.fvco_hz) for name in SOURCES}
    result["total"] = rms_jitter_s(f, sum(densities.values()), parameters.fvco_hz)
    return result


def ssb_dbc(density):
    return 10 * np.log10(np.asarray(density) / 2)
