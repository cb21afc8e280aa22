import numpy as np
import pytest

from altone import divider

VDD = 0.7
PERIOD = 200e-12
STEP = 5e-12
EDGE = 10e-12


def pulses(time, rises, widths):
    """Trapezoid pulses starting at rises, with the given high times."""
    level = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        up = np.clip((time - rise) / EDGE, 0, 1)
        down = np.clip((time - rise - width) / EDGE, 0, 1)
        level += up - down
    return VDD * level


def divided(counts, delay=60e-12, first=3, words=None):
    """Input clock and a feedback pulse train with the given counts, high for 2 or 3 periods."""
    starts = (first + np.concatenate([[0], np.cumsum(counts)])) * PERIOD
    stop = starts[-1] + 4 * PERIOD
    time = np.arange(0, stop, STEP)
    clock_rises = np.arange(PERIOD / 2, stop - PERIOD, PERIOD)
    clock = pulses(time, clock_rises, [PERIOD / 2] * len(clock_rises))
    feedback_rises = starts + PERIOD / 2 + delay
    widths = [(2 + index % 2) * PERIOD for index in range(len(feedback_rises))]
    feedback = pulses(time, feedback_rises, widths)
    return time, clock, feedback, clock_rises, feedback_rises


def test_crossings_interpolate_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.7, 0.7, 0.0, 0.0])
    assert divider.crossings(time, voltage, 0.35) == pytest.approx([0.5])
    assert divider.crossings(time, voltage, 0.35, rising=False) == pytest.approx([2.5])


def test_counts_known_answer():
    counts = [16, 15, 17, 18, 16, 11, 31, 8]
    time, clock, feedback, _, _ = divided(counts)
    found = divider.period_counts(divider.crossings(time, clock, VDD / 2),
                                  divider.crossings(time, feedback, VDD / 2))
    assert found.tolist() == counts


def test_counts_with_delay_longer_than_a_period():
    counts = [16, 18, 15, 17]
    time, clock, feedback, _, _ = divided(counts, delay=1.3 * PERIOD)
    found = divider.period_counts(divider.crossings(time, clock, VDD / 2),
                                  divider.crossings(time, feedback, VDD / 2))
    assert found.tolist() == counts


def test_falling_edges_give_other_counts():
    # The feedback high time alternates between 2 and 3 periods, so falling edges give other counts.
    counts = [16, 15, 17, 16]
    time, clock, feedback, _, _ = divided(counts)
    clock_edges = divider.crossings(time, clock, VDD / 2)
    rising = divider.period_counts(clock_edges, divider.crossings(time, feedback, VDD / 2))
    falling = divider.period_counts(clock_edges, divider.crossings(time, feedback, VDD / 2, rising=False)[:-1])
    assert rising.tolist() == counts
    assert falling.tolist() == [17, 14, 18]


def test_half_rate_clock_halves_counts():
    counts = [16, 16, 16]
    _, _, _, clock_rises, feedback_rises = divided(counts)
    assert divider.period_counts(clock_rises[::2], feedback_rises).tolist() == [8, 8, 8]


def test_wandering_feedback_raises():
    _, _, _, clock_rises, feedback_rises = divided([16, 16, 16, 16])
    feedback_rises[2] += 0.5 * PERIOD
    with pytest.raises(ValueError, match="wanders"):
        divider.period_counts(clock_rises, feedback_rises)


def test_irregular_clock_raises():
    _, _, _, clock_rises, feedback_rises = divided([16, 16, 16])
    clock_rises[5] += 0.3 * PERIOD
    with pytest.raises(ValueError, match="regular"):
        divider.period_counts(clock_rises, feedback_rises)


@pytest.mark.parametrize("clock, feedback", [
    (np.arange(2) * PERIOD, np.array([1e-9, 2e-9])),
    (np.arange(100) * PERIOD, np.array([1e-9])),
    (np.arange(100) * PERIOD, np.array([1e-9, 30e-9])),
])
def test_too_few_or_outside_edges_raise(clock, feedback):
    with pytest.raises(ValueError):
        divider.period_counts(clock, feedback)


@pytest.mark.parametrize("time, voltage", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.array([0.0, 0.7, 0.7, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.7])),
    (np.array([0.0]), np.array([0.0])),
])
def test_garbled_waveform_raises(time, voltage):
    with pytest.raises(ValueError):
        divider.crossings(time, voltage, 0.35)


def test_chain_delay_follows_launching_edges():
    clock = np.arange(0, 100) * 10.0
    first = clock + 3.0
    second = first[::2] + 4.0
    last = second[::4] + 5.0
    assert divider.chain_delay(last, second, first, clock) == pytest.approx(12.0)
    with pytest.raises(ValueError):
        divider.chain_delay(np.array([1.0]), np.array([2.0]))


def test_words_read_least_significant_first():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    bits = [np.array([0.7, 0.7, 0.0, 0.0]), np.array([0.0, 0.0, 0.7, 0.7]), np.zeros(4)]
    assert divider.words(time, bits, np.array([0.5, 2.5]), 0.35).tolist() == [1, 2]
    with pytest.raises(ValueError, match="between"):
        divider.words(time, bits, np.array([1.5]), 0.35)


def test_high_times_known_answer():
    time = np.arange(0, 40) * 1.0
    voltage = np.where((time % 10 >= 2) & (time % 10 < 5), 0.7, 0.0)
    rises, widths = divider.high_times(time, voltage, 0.35)
    assert widths == pytest.approx([3.0] * len(widths))
    assert rises[0] == pytest.approx(1.5)


def test_missing_transitions_and_steady():
    tour = [16, 15, 17, 15, 18, 16, 16, 17, 16, 18, 17, 17, 18, 18, 15, 15, 16]
    pairs = divider.transitions(np.array(tour))
    assert divider.missing_transitions(pairs) == []
    assert divider.missing_transitions(divider.transitions(np.array(tour[:-1]))) == [(15, 16)]
    assert divider.missing_transitions(divider.transitions(np.array(tour[1:]))) == [(16, 15)]
    steady = [11, 11, 12, 12, 13, 13, 14, 14, 15, 15, 16, 16]
    assert divider.missing_steady(divider.transitions(np.array(steady))) == []
    assert divider.missing_steady(divider.transitions(np.array([11, 12, 12]))) == [11, 13, 14, 15, 16]


def write_sequence(path, counts, words, supply=-20e-6, delay=80e-12):
    """A wrdata file as the bench writes it, with the p register read from words."""
    time, clock, feedback, clock_rises, feedback_rises = divided(counts, delay=delay)
    columns = {"clk": clock, "fb": feedback, "supply": np.full_like(time, supply)}
    columns["out0"] = pulses(time, clock_rises + 20e-12, [PERIOD / 2] * len(clock_rises))
    columns["clk4"] = pulses(time, clock_rises + 40e-12, [PERIOD / 2] * len(clock_rises))
    columns["mod2"] = pulses(time, feedback_rises - 10e-12, [2 * PERIOD] * len(feedback_rises))
    changes = feedback_rises + 50e-12
    for bit in range(5):
        level = np.full_like(time, (words[0] >> bit) & 1, dtype=float)
        for change, word in zip(changes, words):
            level[time >= change] = (word >> bit) & 1
        columns[f"p{bit}"] = VDD * level
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in divider.SEQUENCE_COLUMNS])
    np.savetxt(path, data)


def test_check_sequence_counts_one_miscount(tmp_path):
    words = [16, 16, 15, 16, 17, 18, 17]
    counts = [16, 16, 15, 16, 9, 18, 17]
    path = tmp_path / "sequence.txt"
    write_sequence(path, counts, words + [16])
    run = divider.check_sequence(path, VDD, skip=0)
    assert run["counts"].tolist() == counts
    assert run["expected"].tolist() == words
    assert run["first_fb_periods"] == pytest.approx(3.925, abs=0.01)
    figures = divider.sequence_figures([run])
    assert figures["miscounts"] == 1
    assert figures["counts_checked"] == 7
    assert figures["fb_high_min_periods"] == pytest.approx(2.0, abs=0.05)
    assert figures["delay_ps"] == pytest.approx(80.0, abs=6.0)
    assert figures["power_mw"] == pytest.approx(0.014, rel=1e-6)


def test_sequence_figures_without_a_right_count_at_16_still_count(tmp_path):
    words = [16, 15, 15, 16]
    path = tmp_path / "sequence.txt"
    write_sequence(path, [16, 15, 15, 8], words + [16])
    run = divider.check_sequence(path, VDD, skip=1)
    figures = divider.sequence_figures([run], [[15, 15, 16]])
    assert figures["miscounts"] == 1
    assert figures["counts_checked"] == 3
    assert figures["played_missing"] == 0
    assert "delay_ps" not in figures and "power_mw" not in figures


def test_check_sequence_times_the_first_edge_from_an_earlier_origin(tmp_path):
    path = tmp_path / "sequence.txt"
    write_sequence(path, [16, 16, 15, 16], [16, 16, 15, 16, 16])
    run = divider.check_sequence(path, VDD, skip=0, start=5e-9, origin=0.0)
    assert run["first_fb_periods"] == pytest.approx(3.925, abs=0.01)
    assert run["counts"].tolist() == [15, 16]


def test_sequence_figures_join_runs_and_take_the_worst_in_either_order(tmp_path):
    write_sequence(tmp_path / "first.txt", [16, 15, 15, 17, 16], [16, 15, 15, 17, 16, 16])
    write_sequence(tmp_path / "second.txt", [16, 16, 18, 15, 16], [16, 16, 18, 15, 16, 16], delay=120e-12)
    first = divider.check_sequence(tmp_path / "first.txt", VDD, skip=0)
    second = divider.check_sequence(tmp_path / "second.txt", VDD, skip=0)
    for runs in ([first, second], [second, first]):
        figures = divider.sequence_figures(runs)
        assert figures["counts_checked"] == 10
        assert figures["miscounts"] == 0
        assert figures["transitions_missing"] == 16 - 8
        assert figures["delay_ps"] == pytest.approx(100.0, abs=6.0)
    assert divider.sequence_figures([first])["transitions_missing"] == 16 - 4


def test_sequence_figures_count_a_played_run_that_was_not_registered(tmp_path):
    write_sequence(tmp_path / "run.txt", [16, 17, 15, 18, 15], [16, 17, 15, 18, 15, 16])
    run = divider.check_sequence(tmp_path / "run.txt", VDD, skip=0)
    assert divider.sequence_figures([run], [[17, 15, 18, 15]])["played_missing"] == 0
    assert divider.sequence_figures([run], [[17, 15, 15, 18]])["played_missing"] == 1
    with pytest.raises(ValueError, match="played"):
        divider.sequence_figures([run], [[17], [15]])
    with pytest.raises(ValueError):
        divider.sequence_figures([])


def test_check_sequence_refuses_wrong_columns(tmp_path):
    path = tmp_path / "short.txt"
    np.savetxt(path, np.zeros((10, 4)))
    with pytest.raises(ValueError, match="columns"):
        divider.check_sequence(path, VDD, skip=0)
    with pytest.raises(OSError):
        divider.check_sequence(tmp_path / "absent.txt", VDD, skip=0)


def test_covering_stretch_known_answer():
    stream = [16, 16, 17, 16, 16, 15, 17, 15, 16, 16, 17, 16, 15, 18, 15, 16, 16, 17]
    first, end = divider.covering_stretch(stream)
    assert (first, end) == (5, 15)
    assert divider.transitions(np.array(stream[first:end])) == divider.transitions(np.array(stream))


def test_covering_stretch_matches_a_search_of_every_stretch():
    generator = np.random.default_rng(5)
    for _ in range(20):
        stream = generator.choice([15, 16, 17, 18], size=40, p=[0.3, 0.4, 0.25, 0.05])
        wanted = divider.transitions(stream)
        shortest = min((end - first, first) for first in range(len(stream)) for end in range(first + 2, len(stream) + 1)
                       if divider.transitions(stream[first:end]) == wanted)
        first, end = divider.covering_stretch(stream)
        assert (end - first, first) == shortest


def test_covering_stretch_takes_the_earliest_of_equal_stretches():
    assert divider.covering_stretch([16, 17, 16, 17, 16]) == (0, 3)
    assert divider.covering_stretch([17, 16, 17, 16]) == (0, 3)
    with pytest.raises(ValueError):
        divider.covering_stretch([16])


def test_mash_stretch_holds_every_pair_of_the_stream():
    from altone import tone
    stream = tone.reference("1mhz", 65536)["n"]
    first, words = divider.mash_stretch("1mhz", 65536)
    assert first == 11066
    assert len(words) == 29
    assert divider.transitions(words) == divider.transitions(stream)
    assert divider.holds_run(words.tolist(), [15, 18, 15])


def write_two_rates(path, counts, words, change, second_period, delay=80e-12, first=3):
    """A wrdata file whose input clock moves from PERIOD to second_period at change."""
    stop = change + (sum(counts) + 8) * max(PERIOD, second_period)
    early = np.arange(PERIOD / 2, change, PERIOD)
    clock_rises = np.concatenate([early, early[-1] + np.arange(1, 400) * second_period])
    clock_rises = clock_rises[clock_rises < stop - 2 * second_period]
    time = np.arange(0, stop, STEP / 2)
    feedback_rises = clock_rises[first + np.concatenate([[0], np.cumsum(counts)])] + delay
    columns = {"clk": pulses(time, clock_rises, [0.4 * second_period] * len(clock_rises)),
               "fb": pulses(time, feedback_rises, [2 * second_period] * len(feedback_rises)),
               "supply": np.zeros_like(time)}
    for name in ("out0", "clk4", "mod2"):
        columns[name] = columns["clk"]
    for bit in range(5):
        level = np.full_like(time, (words[0] >> bit) & 1, dtype=float)
        for change_time, word in zip(feedback_rises + 30e-12, words):
            level[time >= change_time] = (word >> bit) & 1
        columns[f"p{bit}"] = VDD * level
    np.savetxt(path, np.column_stack([np.column_stack([time, columns[name]]) for name in divider.SEQUENCE_COLUMNS]))


def test_check_speed_counts_against_registered_words_and_clock4(tmp_path):
    counts = [16, 16, 15, 15, 15]
    path = tmp_path / "speed.txt"
    write_sequence(path, [16] + counts, [16] + counts + [16])
    data = np.loadtxt(path)
    time = data[:, 0]
    rises = np.arange(PERIOD / 2, time[-1] - 4 * PERIOD, 4 * PERIOD) + 30e-12
    data[:, 2 * divider.SEQUENCE_COLUMNS.index("clk4") + 1] = pulses(time, rises, [PERIOD] * len(rises))
    np.savetxt(path, data)
    figures, found, expected = divider.check_speed(path, VDD, start=0.0, skip=1, clock4=True)
    assert found.tolist() == counts
    assert expected.tolist() == counts
    assert figures["ok"] == 1
    assert figures["switch_miscounts"] == 0
    assert figures["clk4_duty_pct"] == pytest.approx(25.0, abs=0.5)
    assert figures["clk4_swing_pct"] == pytest.approx(100.0, abs=0.5)


def test_check_speed_fails_on_one_wrong_steady_count(tmp_path):
    words = [16, 16, 16, 15, 15, 15]
    write_sequence(tmp_path / "speed.txt", [16, 16, 17, 15, 15, 15], words + [16])
    assert divider.check_speed(tmp_path / "speed.txt", VDD, start=0.0, skip=1)[0]["ok"] == 0
    write_sequence(tmp_path / "right.txt", words, words + [16])
    assert divider.check_speed(tmp_path / "right.txt", VDD, start=0.0, skip=1)[0]["ok"] == 1


def test_check_speed_counts_a_wrong_switch_apart(tmp_path):
    words = [16, 16, 16, 15, 15, 15]
    write_sequence(tmp_path / "speed.txt", [16, 16, 16, 8, 15, 15], words + [16])
    figures = divider.check_speed(tmp_path / "speed.txt", VDD, start=0.0, skip=1)[0]
    assert figures["ok"] == 1
    assert figures["switch_miscounts"] == 1


def test_check_speed_needs_two_steady_periods_of_each_count(tmp_path):
    words = [16, 16, 16, 15, 15]
    write_sequence(tmp_path / "speed.txt", words, words + [16])
    assert divider.check_speed(tmp_path / "speed.txt", VDD, start=0.0, skip=1)[0]["ok"] == 0
    assert divider.check_speed(tmp_path / "speed.txt", VDD, start=0.0, skip=1, least=1)[0]["ok"] == 1
    alternating = [16, 15, 16, 15, 16, 15]
    write_sequence(tmp_path / "alternating.txt", alternating, alternating + [16])
    assert divider.check_speed(tmp_path / "alternating.txt", VDD, start=0.0, skip=1, least=1)[0]["ok"] == 0


def test_check_speed_takes_one_clock_frequency_between_start_and_stop(tmp_path):
    counts = [16, 15, 16, 16, 16, 15, 15, 15]
    words = counts + [16]
    path = tmp_path / "rates.txt"
    change = (3 + 16 + 15 + 8) * PERIOD
    write_two_rates(path, counts, words, change, second_period=0.5 * PERIOD)
    figures, found, expected = divider.check_speed(path, VDD, start=change)
    assert found.tolist() == counts[3:]
    assert expected.tolist() == words[3:len(counts)]
    assert figures["ok"] == 1
    early = divider.check_sequence(path, VDD, skip=0, start=0.0, stop=change)
    assert early["counts"].tolist() == counts[:2]
    with pytest.raises(ValueError, match="regular"):
        divider.check_speed(path, VDD, start=0.0, skip=1)


def test_check_speed_refuses_a_window_without_counts(tmp_path):
    write_sequence(tmp_path / "speed.txt", [16, 16, 16], [16, 16, 16, 16])
    with pytest.raises(ValueError):
        divider.check_speed(tmp_path / "speed.txt", VDD, start=0.0, stop=1e-9, skip=1)
    with pytest.raises(ValueError, match="stop"):
        divider.check_speed(tmp_path / "speed.txt", VDD, start=2e-9, stop=1e-9)


def test_clock_figures_duty_and_swing():
    time = np.arange(0, 400) * 1.0
    high = np.where(time % 40 < 30, 0.6, 0.1)
    duty, swing = divider.clock_figures(time, high, 0.35, 0, 400)
    assert duty == pytest.approx(0.75, abs=0.01)
    assert swing == pytest.approx(0.5)
    duty, _ = divider.clock_figures(time, 0.7 - high, 0.35, 0, 400)
    assert duty == pytest.approx(0.25, abs=0.01)
    with pytest.raises(ValueError, match="cycles"):
        divider.clock_figures(time, np.zeros_like(time), 0.35, 0, 400)
    with pytest.raises(ValueError, match="cycles"):
        divider.clock_figures(time, high, 0.35, 0, 60)


def test_sequence_figures_take_the_shortest_fb_high_time_in_either_order():
    def run(high):
        return {"counts": np.array([16, 16]), "expected": np.array([16, 16]), "delay_16": np.array([1e-10]),
                "high_periods": np.array(high), "power_16": np.array([1e-5])}
    for runs in ([run([4.0, 4.5]), run([3.5, 5.0])], [run([3.5, 5.0]), run([4.0, 4.5])]):
        assert divider.sequence_figures(runs)["fb_high_min_periods"] == pytest.approx(3.5)


def test_clock_figures_take_the_smallest_swing_in_either_order():
    time = np.arange(0, 400) * 1.0
    high = np.where(time % 40 < 20, 0.6, 0.1)
    for weak in (range(40, 80), range(280, 320)):
        low = high.copy()
        low[list(weak)] = np.where(time[list(weak)] % 40 < 20, 0.5, 0.2)
        assert divider.clock_figures(time, low, 0.35, 0, 400)[1] == pytest.approx(0.3)


def test_densest_stretch_known_answer():
    stream = [16, 16, 16, 15, 17, 16, 18, 15, 16, 16]
    assert divider.densest_stretch(stream, 4) == (1, 5)
    assert len(divider.transitions(np.asarray(stream[1:5]))) == 3


def test_densest_stretch_takes_the_earliest_of_equal_stretches():
    assert divider.densest_stretch([16, 17, 16, 17, 16], 3) == (0, 3)
    with pytest.raises(ValueError):
        divider.densest_stretch([16, 17], 3)


def test_mash_stretch_of_a_given_length():
    first, words = divider.mash_stretch("1mhz", 65536, 12)
    assert len(words) == 12
    assert len(divider.transitions(np.asarray(words))) >= 6


def test_highest_passing_stops_at_the_first_failed_point_in_either_order():
    points = [(3.0, 1), (4.8, 1), (7.0, 1), (9.0, 0)]
    assert divider.highest_passing(points) == 7.0
    assert divider.highest_passing(points[::-1]) == 7.0
    assert divider.highest_passing([(3.0, 1), (4.8, 0), (7.0, 1), (9.0, 1)]) == 3.0
    assert divider.highest_passing([(3.0, 0), (9.0, 1)]) == 0.0
    assert divider.highest_passing([(9.0, 1), (3.0, 1)]) == 9.0


def test_highest_passing_needs_every_entry_of_a_frequency():
    for points in ([(7.0, 1), (9.0, 1), (9.0, 0)], [(7.0, 1), (9.0, 0), (9.0, 1)]):
        assert divider.highest_passing(points) == 7.0


def test_highest_passing_refuses_garbled_points(capsys):
    with pytest.raises(ValueError):
        divider.highest_passing([])
    with pytest.raises(ValueError, match="pass flag"):
        divider.highest_passing([(9.0, 2)])
    with pytest.raises(ValueError, match="FREQUENCY"):
        divider.main(["fmax", "9.0=1"])
    divider.main(["fmax", "3.0:1", "4.8:1", "7.0:1", "9.0:0"])
    assert capsys.readouterr().out.strip() == "fmax_ok_ghz = 7"
