"""Static phase error and reference spur of each mismatch seed, and the worst seed of each."""

import sys

import numpy as np

from altone import measure, reference_spur, zero_charge
from altone.measure import MeasureError

REFERENCE = 300e6
PERIOD = 1 / REFERENCE
NAMES = ["ref", "fb", "vctrl", "pump"]
SETTLE_LIMIT = 2e-12
NOMINAL_GAIN = -30e-6  # charge a second of skew at code 3


# WORST SEED

def worst_error(errors):
    """Index of the largest error in magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"phase errors must be finite and at least one, got {errors}")
    return int(np.argmax(np.abs(errors)))


def worst_spur(spurs):
    """Index of the highest spur."""
    spurs = np.asarray(spurs, dtype=float)
    if spurs.size == 0 or not np.all(np.isfinite(spurs)):
        raise MeasureError(f"spurs must be finite and at least one, got {spurs}")
    return int(np.argmax(spurs))


# ONE RUN

def cycles(waves, vdd):
    """Reference edges, skews and charges of the whole cycles of one run."""
    time = waves["time"]
    reference = measure.crossings(time, waves["ref"], vdd / 2)
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    if reference.size > 1 and not np.allclose(np.diff(reference), PERIOD, atol=1e-12):
        raise MeasureError("the reference edges are not 300 MHz apart")
    edges, charges = zero_charge.cycle_charges(time, waves["pump"], reference, PERIOD)
    if edges.size < 2:
        raise MeasureError(f"the run holds {edges.size} whole reference cycles, 2 are needed")
    errors, counts = measure.phase_errors(edges, feedback, PERIOD)
    if np.any(counts != 1):
        raise MeasureError("a reference cycle does not hold exactly one feedback edge")
    return edges, errors, charges


# ONE SEED

def next_skew(runs, vdd):
    """Skew at the detector for the next run, from the last cycle of the runs so far.

    Returns the last run's skew and the next one. After one run the step assumes the charge gain
    of code 3 (30 uA), and a gain off by a third still brings the second run within a third of
    the first one's distance from zero charge. After two runs it is their secant.
    """
    measured = [cycles(run, vdd) for run in runs]
    if len(measured) == 1:
        _, skews, charges = measured[0]
        return skews[-1], zero_charge.next_skew(skews[-1], charges[-1], NOMINAL_GAIN)
    if len(measured) == 2:
        (_, skews_a, charges_a), (_, skews_b, charges_b) = measured
        return skews_b[-1], zero_charge.zero_skew(skews_a[-1], charges_a[-1], skews_b[-1], charges_b[-1])
    raise MeasureError(f"the next skew comes from one or two runs, not {len(measured)}")


def seed_figures(first, second, vdd, kvco):
    """Figures of one seed from its two runs, each a wave dict as read_wrdata gives."""
    (edges_a, skews_a, charges_a), (edges_b, skews_b, charges_b) = cycles(first, vdd), cycles(second, vdd)
    if edges_a.size != edges_b.size or not np.allclose(edges_a, edges_b, atol=1e-12):
        raise MeasureError("the two runs do not share their reference edges")

    # zero charge in the last cycle and the one before
    error = zero_charge.zero_skew(skews_a[-1], charges_a[-1], skews_b[-1], charges_b[-1])
    before = zero_charge.zero_skew(skews_a[-2], charges_a[-2], skews_b[-2], charges_b[-2])
    if abs(error - before) > SETTLE_LIMIT:
        raise MeasureError(f"the zero-charge skew moves {(error - before) * 1e12:.2f} ps between the last two "
                           "cycles, so the runs have not settled")

    # ripple at the zero-charge skew
    start = edges_a[-1] - PERIOD / 2
    phasor_a = reference_spur.first_harmonic(first["time"], first["vctrl"], start, PERIOD)
    phasor_b = reference_spur.first_harmonic(second["time"], second["vctrl"], start, PERIOD)
    ripple = abs(zero_charge.interpolate(skews_a[-1], phasor_a, skews_b[-1], phasor_b, error))
    gain = (charges_b[-1] - charges_a[-1]) / (skews_b[-1] - skews_a[-1])
    return {
        "error": error,
        "settle": error - before,
        "ripple": ripple,
        "spur": reference_spur.spur_dbc(kvco, ripple, REFERENCE),
        "gain": gain,
        "skews": (skews_a[-1], skews_b[-1]),
        "charges": (charges_a[-1], charges_b[-1]),
    }


USAGE = """usage: python -m altone.pump_lock step VDD WAVES [WAVES]
       python -m altone.pump_lock seeds VDD KVCO_HZ_PER_V SEED FIRST_WAVES SECOND_WAVES ..."""


def main(argv):
    try:
        if len(argv) in (3, 4) and argv[0] == "step":
            skew, target = next_skew([measure.read_wrdata(path, NAMES) for path in argv[2:]], float(argv[1]))
            print(f"skew_s = {skew:.6g}")
            print(f"next_skew_s = {target:.6g}")
            return
        if len(argv) < 6 or argv[0] != "seeds" or (len(argv) - 3) % 3:
            raise SystemExit(USAGE)
        vdd, kvco = float(argv[1]), float(argv[2])
        seeds, figures = [], []
        for index in range(3, len(argv), 3):
            seed, first, second = argv[index:index + 3]
            seeds.append(seed)
            figures.append(seed_figures(measure.read_wrdata(first, NAMES), measure.read_wrdata(second, NAMES),
                                        vdd, kvco))
        worst_error_seed = worst_error([seed["error"] for seed in figures])
        worst_spur_seed = worst_spur([seed["spur"] for seed in figures])
    except (MeasureError, ValueError) as error:
        raise SystemExit(f"pump at lock: {error}")

    print("seed  skews (ps)      charges (fC)      gain (fC/ns)  error (ps)  settle (ps)  ripple (uV)  spur (dBc)")
    for seed, item in zip(seeds, figures):
        print(f"{seed:>4}  {item['skews'][0] * 1e12:6.2f} {item['skews'][1] * 1e12:6.2f}  "
              f"{item['charges'][0] * 1e15:7.4f} {item['charges'][1] * 1e15:7.4f}  {item['gain'] * 1e6:12.2f}  "
              f"{item['error'] * 1e12:10.2f}  {item['settle'] * 1e12:11.3f}  {item['ripple'] * 1e6:11.2f}  "
              f"{item['spur']:10.2f}")
    print(f"phase_error_ps = {figures[worst_error_seed]['error'] * 1e12:.3f}")
    print(f"phase_error_seed = {seeds[worst_error_seed]}")
    print(f"spur_dbc = {figures[worst_spur_seed]['spur']:.2f}")
    print(f"spur_seed = {seeds[worst_spur_seed]}")


if __name__ == "__main__":
    main(sys.argv[1:])
