import argparse
import io
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from PIL import Image

from altone import oscillator

CORNER_COLOURS = {"typical": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:green"}
LOAD_STYLES = ("-", "--")
LOAD_COLOURS = ("tab:blue", "tab:orange")


def read_points(path):
    with open(path) as handle:
        points = oscillator.parse_points(handle.read())
    oscillator.bands_of(points)
    return points


def curve(points, band):
    """Control voltages and frequencies of one band, in order of vctrl."""
    pairs = sorted((vctrl, ghz) for (number, vctrl), (ghz, _) in points.items() if number == band)
    return [vctrl for vctrl, _ in pairs], [ghz for _, ghz in pairs]


def shift(first, second, vctrl):
    """Bands and the change of each band's frequency at one control voltage, in % of the first."""
    bands = [band for band in oscillator.bands_of(first) if (band, vctrl) in second]
    return bands, [100.0 * (second[(band, vctrl)][0] / first[(band, vctrl)][0] - 1.0) for band in bands]


def plot(runs, out, limits=(3.3, 4.9)):
    """runs: (corner, load label, points) in the order of the legend, the first load drawn solid."""
    loads = list(dict.fromkeys(load for _, load, _ in runs))
    figure, (every_band, end_bands, change) = plt.subplots(
        1, 3, figsize=(10.5, 3.6), gridspec_kw={"width_ratios": (1.0, 1.0, 0.8)})

    # TYPICAL, EVERY BAND
    for corner, load, points in runs:
        if corner != "typical":
            continue
        style, colour = LOAD_STYLES[loads.index(load)], LOAD_COLOURS[loads.index(load)]
        for band in oscillator.bands_of(points):
            vctrl, ghz = curve(points, band)
            every_band.plot(vctrl, ghz, style, color=colour, linewidth=0.9,
                            label=load if band == 0 else None)
    every_band.set_title("typical, bands 0 to 15", fontsize=9)

    # END BANDS AT EACH CORNER
    for corner, load, points in runs:
        style = LOAD_STYLES[loads.index(load)]
        bands = oscillator.bands_of(points)
        for band in (bands[0], bands[-1]):
            vctrl, ghz = curve(points, band)
            end_bands.plot(vctrl, ghz, style, color=CORNER_COLOURS[corner], linewidth=1.1,
                           label=f"{corner}, {load}" if band == bands[0] else None)
    end_bands.set_title("bands 0 and 15 at each corner", fontsize=9)

    # SHIFT OF EVERY BAND WITH THE SECOND LOAD
    if len(loads) == 2:
        for corner in CORNER_COLOURS:
            pair = {load: points for name, load, points in runs if name == corner}
            if len(pair) != 2:
                continue
            for vctrl, marker in ((oscillator.WINDOW_LOW, "o"), (oscillator.WINDOW_HIGH, "s")):
                bands, shares = shift(pair[loads[0]], pair[loads[1]], vctrl)
                change.plot(bands, shares, marker=marker, markersize=3, linewidth=0.8,
                            color=CORNER_COLOURS[corner], label=f"{corner}, {vctrl:.2f} V")
        change.axhline(0.0, color="grey", linewidth=0.6)
        change.legend(fontsize=6)
    change.set_title(f"frequency at {loads[-1]} against {loads[0]}", fontsize=9)
    change.set_xlabel("band", fontsize=8)
    change.set_ylabel("change (%)", fontsize=8)
    change.tick_params(labelsize=7)
    change.grid(alpha=0.3, linewidth=0.4)
    end_bands.sharey(every_band)

    for axes in (every_band, end_bands):
        for limit in limits:
            axes.axhline(limit, color="grey", linewidth=0.6, linestyle=":")
        axes.set_xlabel("vctrl (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3, linewidth=0.4)
    every_band.set_ylabel("frequency (GHz)", fontsize=8)
    every_band.legend(fontsize=7)
    end_bands.legend(fontsize=6, ncol=2)
    figure.tight_layout()

    # A palette of 64 colours keeps the picture small enough for the repository.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altone.tuning_curves")
    parser.add_argument("out")
    parser.add_argument("--points", nargs=3, action="append", required=True, metavar=("CORNER", "LOAD", "FILE"),
                        help="a points.txt of the osc bench, its corner and a label for its wire load")
    arguments = parser.parse_args(argv)
    runs = []
    for corner, load, path in arguments.points:
        if corner not in CORNER_COLOURS:
            parser.error(f"unknown corner {corner}")
        if len({load for _, load, _ in runs} | {load}) > len(LOAD_STYLES):
            parser.error(f"at most {len(LOAD_STYLES)} loads")
        try:
            runs.append((corner, load, read_points(path)))
        except (OSError, oscillator.OscillatorError) as error:
            print(f"tuning_curves: {path}: {error}", file=sys.stderr)
            return 2
    plot(runs, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
