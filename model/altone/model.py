"""Figures of the phase-domain model at one corner: python -m altone.model PARAMS.json [--plot PNG].

The parameters are described in the design note "Phase-domain model", section Parameters. Each figure is printed as
"name = value". bandwidth_mhz is whichever of the lowest and highest bandwidth over N = 11 to 16
lies nearer its limit (4 and 14 MHz), measured in MHz.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from altone import calibration, closed_loop, current_spread, jitter, lock_time, sideband_test
from altone.loop_response import ModelError
from altone.parameters import MISSION_N, ParameterError, load

BANDWIDTH_LIMITS_MHZ = (4.0, 14.0)
DESIGN_R1_OHM = 8.5e3
FLICKER_PLUS_10DB = 10.0
OFFSETS = {"100khz": 100e3, "1mhz": 1e6, "10mhz": 10e6}
ESTIMATE = "estimate from simulated sensitivities and device noise"
FLICKER = "flicker from BSIM-CMG defaults, the ASAP7 cards set no noise parameters"
STATED = {"reference": "stated floor of the reference, an input, not simulated",
          "divider_pfd": "stated floor at the detector input, not measured"}
COMPUTED = "computed from simulated ring frequencies as floor(f/4 x 512 / f_ref) at each level, not counted"
PLOT_RANGE = (1e3, 1e9)


def remark(source):
    """The note printed beside a noise figure: which rest on flicker says so."""
    if source in STATED:
        return f"({STATED[source]})"
    if source in ("filter_r1", "filter_r3"):
        return f"({ESTIMATE})"
    return f"({ESTIMATE}, {FLICKER})"


def loop_gain_ratio(parameters, loop, icp=None):
    """Icp R1 |Kvco| / N against the design loop (30 uA, 8.5 kohm, -2.0 GHz/V, N = 16)."""
    icp = loop.icp if icp is None else icp
    design = calibration.DESIGN_ICP_A * DESIGN_R1_OHM * abs(calibration.DESIGN_KVCO_HZ_PER_V) / calibration.DESIGN_N
    return icp * parameters.filter.r1 * abs(loop.kvco) / loop.n / design


def figures(parameters, samples=sideband_test.SAMPLES):
    """Ordered list of (name, value, remark) and the loop at the lock point."""
    rows = []

    # CALIBRATION AT THE LOCK POINT
    loop, code, failed, _ = closed_loop.calibrated_loop(parameters, parameters.n)
    slope = calibration.slope_counts(*parameters.cal_counts, parameters.n)
    kvco_measured = -slope * 4 * parameters.f_ref_hz / (calibration.WINDOW * calibration.STEP_V)
    rows += [("cal_difference", parameters.count_difference, f"({COMPUTED})"),
             ("cal_slope_counts", slope, "(the rule's slope at its lock point after two Newton steps)"),
             ("cal_fail", int(failed), ""),
             ("kvco_over_n_hz_per_v", kvco_measured / parameters.n, ""),
             ("icp_code", code, ""),
             ("icp_ua", loop.icp * 1e6, ""),
             ("loop_gain_ratio", loop_gain_ratio(parameters, loop), "(Icp R1 Kvco / N over its design value)")]

    # THE RULE WITH EACH COUNT ONE OFF
    picks = []
    for index in range(3):
        for offset in (-1, 1):
            counts = list(parameters.cal_counts)
            counts[index] += offset
            shifted, _ = calibration.icp_code_from_counts(*counts, parameters.n)
            picks.append((shifted, loop_gain_ratio(parameters, loop, float(parameters.icp_table_a[shifted]))))
    for label, pick in (("min", min(picks, key=lambda pick: pick[1])), ("max", max(picks, key=lambda pick: pick[1]))):
        rows += [(f"icp_code_count_off_{label}", pick[0], "(the rule's pick with one of the three counts one off)"),
                 (f"loop_gain_ratio_count_off_{label}", pick[1], "")]

    # BANDWIDTH AND MARGIN OVER N
    sweep = closed_loop.over_n(parameters, MISSION_N)
    bandwidths = [row[0] / 1e6 for row in sweep.values()]
    low, high = min(bandwidths), max(bandwidths)
    for n, (bandwidth, margin, n_code, n_failed, _) in sweep.items():
        rows += [(f"bandwidth_n{n}_mhz", bandwidth / 1e6, ""),
                 (f"phase_margin_n{n}_deg", margin, ""),
                 (f"icp_code_n{n}", n_code, "")]
    rows += [("bandwidth_min_mhz", low, ""),
             ("bandwidth_max_mhz", high, ""),
             ("bandwidth_mhz", closed_loop.nearer_limit(low, high, *BANDWIDTH_LIMITS_MHZ), ""),
             ("phase_margin_deg", min(row[1] for row in sweep.values()), ""),
             ("bandwidth_n_measured", sum(row[4] for row in sweep.values()), ""),
             ("cal_fail_n", sum(row[3] for row in sweep.values()), "")]

    # PUMP CURRENT AT ITS 3-SIGMA EXTREMES
    if parameters.icp_seeds_a:
        spread = current_spread.spread(parameters.icp_seeds_a)
        extremes = {label: closed_loop.over_n(parameters, MISSION_N, spread[label] / spread["mean"])
                    for label in ("low", "high")}
        low = min(row[0] for row in extremes["low"].values()) / 1e6
        high = max(row[0] for row in extremes["high"].values()) / 1e6
        rows += [("icp_seeds", len(parameters.icp_seeds_a), ""),
                 ("icp_seed_sigma_pct", spread["sigma_pct"], "(schematic, threshold draws of the bias and pump)"),
                 ("bandwidth_3sigma_min_mhz", low, "(Icp at the mean less 3 sigma of the seeds)"),
                 ("bandwidth_3sigma_max_mhz", high, "(Icp at the mean plus 3 sigma of the seeds)"),
                 ("bandwidth_3sigma_mhz", closed_loop.nearer_limit(low, high, *BANDWIDTH_LIMITS_MHZ), ""),
                 ("phase_margin_3sigma_deg", min(row[1] for sweep in extremes.values() for row in sweep.values()), "")]

    # NOISE AND JITTER
    f = np.array(list(OFFSETS.values()))
    total = sum(jitter.output_densities(parameters, loop, f).values())
    for (name, _), density in zip(OFFSETS.items(), total):
        rows.append((f"phase_noise_{name}_dbc_hz", float(jitter.ssb_dbc(density)), remark("ring")))
    split = jitter.split(parameters, loop)
    rows.append(("jitter_ps", split["total"] * 1e12, remark("ring")))
    for source in jitter.SOURCES:
        rows.append((f"jitter_{source}_ps", split[source] * 1e12, remark(source)))
    louder = jitter.split(parameters, loop, FLICKER_PLUS_10DB)
    rows.append(("jitter_flicker_plus10db_ps", louder["total"] * 1e12, f"({ESTIMATE}, flicker 10 dB above "
                                                                         "the BSIM-CMG defaults)"))

    # SELF-TEST AND LOCK TIME
    rows += [(name, value, "") for name, value in sideband_test.self_test(parameters, samples).items()]
    rows.append(("lock_time_us", lock_time.lock_time_s(parameters, loop) * 1e6, ""))
    return rows, loop


def table(path, parameters, loop):
    """L(f) of each source and of their sum, in dBc/Hz, one offset a line."""
    f = np.geomspace(*PLOT_RANGE, 121)
    densities = jitter.output_densities(parameters, loop, f)
    columns = [f, jitter.ssb_dbc(sum(densities.values()))] + [jitter.ssb_dbc(densities[name]) for name in jitter.SOURCES]
    header = "f_hz total_dbc_hz " + " ".join(f"{name}_dbc_hz" for name in jitter.SOURCES)
    np.savetxt(path, np.column_stack(columns), fmt="%.6g", header=f"{header}\n{ESTIMATE}, {FLICKER}")


def plot(path, parameters, loop, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    f = np.geomspace(*PLOT_RANGE, 400)
    densities = jitter.output_densities(parameters, loop, f)
    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=80)
    for source in jitter.SOURCES:
        axes.semilogx(f, jitter.ssb_dbc(densities[source]), linewidth=1, label=source)
    axes.semilogx(f, jitter.ssb_dbc(sum(densities.values())), "k", linewidth=2, label="total")
    axes.axvspan(*jitter.BAND, color="0.93", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_ylim(-180, -60)
    axes.set_title(title, fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())[..., :3])
    plt.close(figure)

    # a 64-colour palette keeps the file well under 60 kB
    image.quantize(colors=64).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altone.model")
    parser.add_argument("parameters", help="JSON of the block parameters at one corner")
    parser.add_argument("--plot", help="PNG of the output phase noise by source")
    parser.add_argument("--table", help="text table of L(f) by source")
    parser.add_argument("--title", help="plot title naming the run (default: corner and file)")
    parser.add_argument("--samples", type=int, default=sideband_test.SAMPLES,
                        help="self-test record length, at least 2^18")
    arguments = parser.parse_args(argv)
    if arguments.samples < 1 << 18:
        raise SystemExit("model: the self-test needs at least 2^18 samples")

    start = time.process_time()
    try:
        parameters = load(arguments.parameters)
        rows, loop = figures(parameters, arguments.samples)
    except (ParameterError, ModelError, closed_loop.LoopError, sideband_test.SelfTestError,
            current_spread.SpreadError) as error:
        raise SystemExit(f"model: {error}") from None

    for name, value, note in rows:
        text = f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.6g}"
        print(f"{text}  {note}" if note else text)
    if arguments.table:
        table(arguments.table, parameters, loop)
    if arguments.plot:
        title = arguments.title or (f"Output phase noise at {parameters.fvco_hz / 1e9:.2f} GHz, {parameters.corner}, "
                                    f"model from {Path(arguments.parameters).name}\n{ESTIMATE},\n"
                                    "flicker from BSIM-CMG defaults")
        plot(arguments.plot, parameters, loop, title)
    print(f"model_cpu_s = {time.process_time() - start:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
