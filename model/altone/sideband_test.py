"""Bandwidth self-test: sidebands of a tone on the divider's modulus, and a gain-only fit.

The modulus p(k) = N + y(k) of count k delays feedback edge k by the sum of the earlier y, so the
loop sees an input phase, in oscillator cycles, of

    Y(k) = sum over j < k of (y(j) - mean y)

The sampled loop takes one charge Icp (Y - theta) / (N f_ref) into the filter at each reference
edge, and the filter and oscillator run freely between edges:

    x(k + 1) = Phi (x(k) + B q(k)),   Phi = exp(A / f_ref),   theta(k) = c x(k)

The output sideband over the input sideband at each tone gives |T| there. The fit scales the gain
of the nominal loop (the filter at R and C of 1.0, the design's 30 uA, 2.0 GHz/V and N = 16) until
|T(f2)| / |T(f1)| matches, and the bandwidth of that loop is the self-test's answer.
"""

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq
from scipy.signal import lfilter, ss2tf
from scipy.signal.windows import blackmanharris

from altone import calibration, streams, tone
from altone.closed_loop import Loop, bandwidth_hz, calibrated_loop

SAMPLES = 1 << 20
SETTLE = 8192            # reference cycles dropped while the loop settles from rest
LOBE = 4                 # bins each side of the tone, the main lobe of the window
TEST_N = 16
GAIN_RANGE = (0.02, 50.0)


class SelfTestError(ValueError):
    """Raised when a sideband cannot be read or the fit has no answer."""


# SAMPLED LOOP

def sampled_loop(loop):
    """(b, a) of theta(z) / Y(z), both in oscillator cycles at the reference edges."""
    network = loop.loop_filter
    r1c1, r1c2 = network.r1 * network.c1, network.r1 * network.c2
    r3c2, r3c3 = network.r3 * network.c2, network.r3 * network.c3

    # C1, pump node, control node, oscillator phase in cycles
    a = np.array([
        [-1 / r1c1, 1 / r1c1, 0, 0],
        [1 / r1c2, -1 / r1c2 - 1 / r3c2, 1 / r3c2, 0],
        [0, 1 / r3c3, -1 / r3c3, 0],
        [0, 0, abs(loop.kvco), 0]])
    charge = np.array([0, 1 / network.c2, 0, 0])
    phase = np.array([0, 0, 0, 1.0])
    transition = expm(a / loop.f_ref)

    gain = loop.icp / (loop.n * loop.f_ref)
    closed = transition - gain * np.outer(transition @ charge, phase)
    b, a = ss2tf(closed, (gain * transition @ charge)[:, None], phase[None, :], np.zeros((1, 1)))
    return b[0], a


def sampled_transfer(loop, f):
    b, a = sampled_loop(loop)
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / loop.f_ref)
    return np.polyval(b, z) / np.polyval(a, z)


def modulus_phase(modulus_step):
    """Y(k) in oscillator cycles for the modulus steps y(k) = p(k) - N."""
    y = np.asarray(modulus_step, dtype=float)
    return np.concatenate(([0.0], np.cumsum(y - y.mean())[:-1]))


def output_phase(loop, modulus_step):
    """theta(k) in oscillator cycles, the loop starting from rest."""
    b, a = sampled_loop(loop)
    return lfilter(b, a, modulus_phase(modulus_step))


# SIDEBANDS

def lobe_power(samples, frequency, f_sample, peak=None):
    """Windowed power of one tone summed over its main lobe, and the lobe's centre bin.

    The centre is the strongest bin within a lobe of the frequency unless peak gives it.
    """
    power = streams.windowed_power(samples, "sideband")
    centre = int(round(frequency * len(samples) / f_sample))
    if centre - 2 * LOBE < 1 or centre + 2 * LOBE >= power.size:
        raise SelfTestError(f"a tone at {frequency:g} Hz lies too near the edge of the record's band")
    if peak is None:
        peak = centre - LOBE + int(np.argmax(power[centre - LOBE:centre + LOBE + 1]))
    return float(power[peak - LOBE:peak + LOBE + 1].sum()), peak


def sideband_dbc(lobe, samples):
    """Single-sideband level in dBc of a phase tone in cycles, from its main-lobe power."""
    window = blackmanharris(samples)
    amplitude = np.sqrt(4 * lobe / (samples * np.sum(window ** 2)))
    return 20 * np.log10(np.pi * amplitude)


def tone_response(name, loop, samples=SAMPLES):
    """|theta| over |intended input| at the tone, and the output sideband in dBc."""
    setting = tone.TONES[name]
    frequency = tone.exact_frequency(setting["digits"], setting["coefficient_shift"], loop.f_ref)
    played = tone.reference(name, samples + SETTLE)
    theta = output_phase(loop, played["p"] - tone.N_CENTRE)

    # the modulation the test intends, without the MASH's quantisation
    intended = played["tone"] / 2.0 ** (setting["mash_shift"] + tone.MASH_BITS)
    ideal = np.cumsum(intended - intended.mean())

    out_lobe, peak = lobe_power(theta[SETTLE:], frequency, loop.f_ref)
    in_lobe, _ = lobe_power(ideal[SETTLE:], frequency, loop.f_ref, peak)
    return {"frequency": frequency, "response": np.sqrt(out_lobe / in_lobe),
            "sideband_dbc": sideband_dbc(out_lobe, samples)}


# GAIN-ONLY FIT

def nominal_loop(nominal_filter, f_ref):
    return Loop(calibration.DESIGN_ICP_A, calibration.DESIGN_KVCO_HZ_PER_V, nominal_filter, TEST_N, f_ref)


def _scaled(loop, gain):
    return Loop(loop.icp * gain, loop.kvco, loop.loop_filter, loop.n, loop.f_ref)


def fit_gain(response_low, response_high, f_low, f_high, nominal):
    """Gain factor of the nominal loop whose |T(f_high)| / |T(f_low)| equals the measured ratio."""
    values = np.array([response_low, response_high, f_low, f_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise SelfTestError("responses and tone frequencies must be positive and finite")
    if not f_low < f_high:
        raise SelfTestError(f"the low tone ({f_low:g} Hz) must lie below the high tone ({f_high:g} Hz)")
    target = np.log(response_high / response_low)

    def mismatch(gain):
        transfer = np.abs(_scaled(nominal, gain).transfer(np.array([f_low, f_high])))
        return np.log(transfer[1] / transfer[0]) - target

    low, high = GAIN_RANGE
    if mismatch(low) * mismatch(high) > 0:
        raise SelfTestError(f"no gain of the nominal loop from {low:g} to {high:g} gives a sideband ratio "
                            f"of {response_high / response_low:.4g}")
    return brentq(mismatch, low, high, xtol=1e-9, rtol=1e-10)


def infer_bandwidth(response_low, response_high, f_low, f_high, nominal):
    return bandwidth_hz(_scaled(nominal, fit_gain(response_low, response_high, f_low, f_high, nominal)))


# AT THE CORNER

def self_test(parameters, samples=SAMPLES):
    """Figures of the self-test at N = 16 with the calibrated pump current."""
    loop, _, _, _ = calibrated_loop(parameters, TEST_N)
    low, high = (tone_response(name, loop, samples) for name in ("1mhz", "20mhz"))
    nominal = nominal_loop(parameters.nominal_filter(), parameters.f_ref_hz)
    inferred = infer_bandwidth(low["response"], high["response"], low["frequency"], high["frequency"], nominal)
    own = bandwidth_hz(loop)
    return {
        "bist_sideband_1mhz_dbc": low["sideband_dbc"],
        "bist_sideband_20mhz_dbc": high["sideband_dbc"],
        "bist_ratio_db": 20 * np.log10(high["response"] / low["response"]),
        "bist_bandwidth_mhz": inferred / 1e6,
        "bist_own_bandwidth_mhz": own / 1e6,
        "bist_error_signed_pct": 100 * (inferred - own) / own,
        "bist_error_pct": 100 * abs(inferred - own) / own,
    }
