"""First full-count feedback edge of an oscillator run: python -m altone.loopstart WAVES VDD."""

import sys

import numpy as np

from altone import measure

DIVIDE = 16
TOLERANCE = 0.01


def first_full_count(clock_edges, feedback_edges):
    """The first feedback edge whose following interval holds exactly DIVIDE oscillator periods."""
    if len(clock_edges) < 2 * DIVIDE or len(feedback_edges) < 2:
        raise measure.MeasureError("too few edges to find a full count")
    period = DIVIDE / measure.frequency(clock_edges, skip=len(clock_edges) // 2)
    intervals = np.diff(feedback_edges)
    for index, interval in enumerate(intervals):
        if abs(interval - period) <= TOLERANCE * period and np.all(np.abs(intervals[index:] - period) <= TOLERANCE * period):
            return feedback_edges[index], period
    raise measure.MeasureError("the feedback never settles to full counts")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python -m altone.loopstart WAVES VDD")
    vdd = float(arguments[1])
    waves = measure.read_wrdata(arguments[0], ["clk", "fb"])
    clock_edges = measure.crossings(waves["time"], waves["clk"], vdd / 2)
    feedback_edges = measure.crossings(waves["time"], waves["fb"], vdd / 2)
    edge, period = first_full_count(clock_edges, feedback_edges)
    print(f"first_edge_s = {edge:.9g}")
    print(f"feedback_period_s = {period:.9g}")
    print(f"early_edges = {int(np.count_nonzero(feedback_edges < edge))}")


if __name__ == "__main__":
    main(sys.argv[1:])
