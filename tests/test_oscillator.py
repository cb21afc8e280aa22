import pytest

from altone import oscillator


def table(bands):
    """Table text from {band: (f at 0.15 V, f at 0.275 V, f at 0.40 V)}, 1.5 mW everywhere."""
    lines = ["# band vctrl ghz mw"]
    for band, frequencies in bands.items():
        for vctrl, ghz in zip((0.15, 0.275, 0.40), frequencies):
            lines.append(f"{band} {vctrl} {ghz} 1.5")
    return "\n".join(lines) + "\n"


def named(points):
    return dict(oscillator.figures(points))


# KNOWN ANSWERS

def test_range_and_overlap_of_two_bands():
    # Band 0 spans 5.0 to 4.5 GHz, band 1 spans 4.7 to 4.2 GHz: 0.2 GHz shared of 0.5 GHz spans.
    points = oscillator.parse_points(table({0: (5.0, 4.75, 4.5), 1: (4.7, 4.45, 4.2)}))
    result = named(points)
    assert result["low_ghz"] == pytest.approx(4.2)
    assert result["high_ghz"] == pytest.approx(5.0)
    assert result["overlap_pct"] == pytest.approx(40.0)


def test_overlap_is_taken_against_the_larger_span():
    # Spans 0.6 and 0.3 GHz, 0.15 GHz shared: 25% of the larger span, not 50% of the smaller.
    points = oscillator.parse_points(table({0: (5.0, 4.7, 4.4), 1: (4.55, 4.4, 4.25)}))
    assert named(points)["overlap_pct"] == pytest.approx(25.0)


def test_a_gap_between_bands_is_a_negative_overlap():
    points = oscillator.parse_points(table({0: (5.0, 4.75, 4.5), 1: (4.4, 4.15, 3.9)}))
    assert named(points)["overlap_pct"] == pytest.approx(-20.0)


def test_kvco_is_negative_with_its_value_and_spread():
    # 0.25 GHz over the lower half window and 0.5 GHz over the upper: -3 GHz/V centre, halves -2 and -4.
    points = oscillator.parse_points(table({0: (5.1, 4.85, 4.35), 1: (4.5, 4.2, 3.9)}))
    result = named(points)
    assert result["band_4g8"] == 0
    assert result["kvco_mid_ghz_per_v"] == pytest.approx(-3.0)
    assert result["kvco_spread_pct"] == pytest.approx(100 / 3)


def test_vctrl_for_the_target_is_interpolated():
    points = oscillator.parse_points(table({0: (5.0, 4.7, 4.4), 1: (4.5, 4.2, 3.9)}))
    assert named(points)["vctrl_4g8_v"] == pytest.approx(0.15 + 0.125 * 2 / 3)


def test_power_comes_from_the_point_nearest_the_target():
    text = table({0: (5.3, 5.1, 4.9), 1: (5.0, 4.8, 4.6)}).replace("1 0.275 4.8 1.5", "1 0.275 4.8 2.25")
    assert named(oscillator.parse_points(text))["vco_power_mw"] == pytest.approx(2.25)


def without_vmid(text, keep):
    return "\n".join(line for line in text.splitlines()
                     if " 0.275 " not in line or int(line.split()[0]) in keep) + "\n"


def test_vmid_is_needed_only_where_the_target_lies():
    # Band 1 alone holds vmid. Band 0 would be nearer 4.8 GHz at vmid, but it was not run there.
    text = without_vmid(table({0: (5.0, 4.8, 4.6), 1: (4.7, 4.5, 4.3), 2: (4.4, 4.2, 4.0)}), {1})
    result = named(oscillator.parse_points(text))
    assert result["band_4g8"] == 1
    assert result["kvco_mid_ghz_per_v"] == pytest.approx(-1.6)
    assert result["low_ghz"] == pytest.approx(4.0)
    assert result["overlap_pct"] == pytest.approx(25.0)
    assert "f_mid_band0_ghz" not in result and result["f_mid_band1_ghz"] == pytest.approx(4.5)


@pytest.mark.parametrize("bands, expected", [
    ({0: (5.3, 5.1, 4.9), 1: (5.0, 4.8, 4.62), 2: (4.7, 4.55, 4.4)}, [1, 2]),
    ({0: (5.0, 4.8, 4.62), 1: (4.7, 4.55, 4.4), 2: (5.3, 5.1, 4.9)}, [0, 1]),
])
def test_candidates_are_the_bands_whose_ends_average_nearest_the_target(bands, expected):
    # Averages 5.1, 4.81 and 4.55 GHz in the first order, so 4.81 first and 4.55 next.
    points = oscillator.parse_points(without_vmid(table(bands), set()))
    assert oscillator.candidate_bands(points, oscillator.bands_of(points)) == expected


def test_command_line_names_the_candidates(tmp_path, capsys):
    path = tmp_path / "points.txt"
    path.write_text(without_vmid(table({0: (5.3, 5.1, 4.9), 1: (5.0, 4.8, 4.62), 2: (4.7, 4.55, 4.4)}), set()))
    assert oscillator.main(["oscillator", "--candidates", str(path)]) == 0
    assert capsys.readouterr().out == "candidate_bands = 1 2\n"
    path.write_text("0 0.15 5.0 1.5\n")
    assert oscillator.main(["oscillator", "--candidates", str(path)]) == 1


# WORST PICKS IN BOTH ORDERS

@pytest.mark.parametrize("bands, pair", [
    ({0: (5.4, 5.15, 4.9), 1: (5.2, 4.95, 4.7), 2: (4.8, 4.55, 4.3)}, 1),
    ({0: (5.4, 5.15, 4.9), 1: (5.0, 4.75, 4.5), 2: (4.8, 4.55, 4.3)}, 0),
])
def test_least_overlap_is_found_wherever_it_lies(bands, pair):
    # One pair shares 0.3 GHz and the other 0.1 GHz of 0.5 GHz spans.
    result = named(oscillator.parse_points(table(bands)))
    assert result["overlap_pct"] == pytest.approx(20.0)
    assert result["overlap_worst_band"] == pair


@pytest.mark.parametrize("bands", [
    {0: (5.0, 4.8, 4.6), 1: (4.7, 4.5, 3.1)},
    {0: (5.0, 4.8, 3.1), 1: (4.7, 4.5, 4.3)},
])
def test_low_and_high_are_taken_over_every_point(bands):
    result = named(oscillator.parse_points(table(bands)))
    assert result["low_ghz"] == pytest.approx(3.1)
    assert result["high_ghz"] == pytest.approx(5.0)


# BAD INPUT

def test_missing_window_end_raises():
    text = table({0: (5.0, 4.75, 4.5), 1: (4.7, 4.45, 4.2)})
    text = "\n".join(line for line in text.splitlines() if line != "1 0.4 4.2 1.5")
    with pytest.raises(oscillator.OscillatorError, match="no point"):
        oscillator.figures(oscillator.parse_points(text))


def test_no_point_at_vmid_raises():
    text = "\n".join(line for line in table({0: (5.0, 4.75, 4.5), 1: (4.7, 4.45, 4.2)}).splitlines()
                     if " 0.275 " not in line)
    with pytest.raises(oscillator.OscillatorError, match="0.275"):
        oscillator.figures(oscillator.parse_points(text))


def test_missing_band_raises():
    with pytest.raises(oscillator.OscillatorError, match="bands"):
        oscillator.figures(oscillator.parse_points(table({0: (5.0, 4.75, 4.5), 2: (4.7, 4.45, 4.2)})))


@pytest.mark.parametrize("line", ["0 0.15 nan 1.5", "0 0.15 4.9", "0 0.15 abc 1.5", "0 0.2 4.9 1.5", "0 0.15 -4.9 1.5"])
def test_garbled_line_raises(line):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.parse_points(table({0: (5.0, 4.75, 4.5)}) + line + "\n")


def test_empty_table_raises():
    with pytest.raises(oscillator.OscillatorError):
        oscillator.parse_points("# nothing measured\n")


def test_band_tuning_the_wrong_way_raises():
    with pytest.raises(oscillator.OscillatorError, match="sign"):
        oscillator.figures(oscillator.parse_points(table({0: (4.5, 4.75, 5.0), 1: (4.2, 4.45, 4.7)})))


def test_command_line_prints_figures_and_fails_on_a_missing_file(tmp_path, capsys):
    path = tmp_path / "points.txt"
    path.write_text(table({0: (5.0, 4.75, 4.5), 1: (4.7, 4.45, 4.2)}))
    assert oscillator.main(["oscillator", str(path)]) == 0
    out = capsys.readouterr().out
    assert "low_ghz = 4.2\n" in out and "overlap_pct = 40\n" in out
    assert oscillator.main(["oscillator", str(tmp_path / "absent.txt")]) == 1


# COARSE STEPS

def step_table(scales, bands=(0, 15), skip=()):
    """Step table whose step k is a bank of bands scaled by scales[k].

    Band b spans 5.0 - 0.1 b at 0.15 V down to 4.5 - 0.1 b at 0.40 V before the scale.
    """
    lines = ["# step band vctrl ghz mw"]
    for step, scale in enumerate(scales):
        for band in bands:
            for vctrl, ghz in ((0.15, 5.0 - 0.1 * band), (0.40, 4.5 - 0.1 * band)):
                line = f"{step} {band} {vctrl} {ghz * scale:.6f} 1.5"
                if line.split()[:3] not in [list(entry.split()[:3]) for entry in skip]:
                    lines.append(line)
    return "\n".join(lines) + "\n"


def step_named(text):
    return dict(oscillator.step_figures(oscillator.parse_step_points(text)))


def test_steps_range_ratio_and_overlap():
    # Step k is the bank at 1.1^k: band 15 at 0.40 V of step 0 is 3.0 GHz, band 0 at 0.15 V of step 3 is 6.655 GHz.
    result = step_named(step_table([1.0, 1.1, 1.21, 1.331]))
    assert result["low_steps_ghz"] == pytest.approx(3.0)
    assert result["high_steps_ghz"] == pytest.approx(6.655)
    assert result["top_ghz"] == pytest.approx(6.655)
    for name in ("step_ratio_00_01", "step_ratio_01_10", "step_ratio_10_11"):
        assert result[name] == pytest.approx(1.1)
    # Steps 2 and 3 share 3.993 to 6.05 GHz, against the widest end-band span, 0.5 x 1.331 GHz.
    assert result["steps_overlap_pct"] == pytest.approx(100 * (6.05 - 3.993) / 0.6655)
    assert result["steps_overlap_worst_step"] == 2
    assert "overlap_steps_pct" not in result


@pytest.mark.parametrize("scales, pair", [
    ([1.0, 1.5, 1.6, 1.7], 0),
    ([1.0, 1.1, 1.2, 1.8], 2),
])
def test_least_step_overlap_is_found_wherever_it_lies(scales, pair):
    assert step_named(step_table(scales))["steps_overlap_worst_step"] == pair


def test_steps_that_leave_a_gap_give_a_negative_overlap():
    # Step 0 reaches 5.0 GHz, step 1 starts at 3.0 x 1.8 = 5.4 GHz.
    assert step_named(step_table([1.0, 1.8, 1.9, 2.0]))["steps_overlap_pct"] < 0


def test_overlap_within_steps_needs_every_band_of_every_step():
    # With every band 0.1 GHz apart and 0.5 GHz spans, neighbours share 0.4 GHz of 0.5 GHz in every step.
    result = step_named(step_table([1.0, 1.1, 1.2, 1.3], bands=range(16)))
    assert result["overlap_steps_pct"] == pytest.approx(80)
    assert result["overlap_step11_pct"] == pytest.approx(80)


def test_overlap_within_steps_takes_the_worst_step():
    text = step_table([1.0, 1.1, 1.2, 1.3], bands=range(16))
    # Band 8 of step 1 moved up by 0.5 GHz leaves a gap of 0.06 GHz above band 9 of step 1.
    moved = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["1", "8"]:
            fields[3] = f"{float(fields[3]) + 0.5:.6f}"
        moved.append(" ".join(fields))
    result = step_named("\n".join(moved) + "\n")
    assert result["overlap_step01_pct"] < 0 < result["overlap_step00_pct"]
    assert result["overlap_steps_pct"] == result["overlap_step01_pct"]


def test_missing_step_raises():
    text = "\n".join(line for line in step_table([1.0, 1.1, 1.2, 1.3]).splitlines() if not line.startswith("3 "))
    with pytest.raises(oscillator.OscillatorError, match="steps"):
        oscillator.parse_step_points(text)


def test_missing_end_band_of_a_step_raises():
    with pytest.raises(oscillator.OscillatorError, match="band 15"):
        oscillator.parse_step_points(step_table([1.0, 1.1, 1.2, 1.3], skip=["1 15 0.4"]))


@pytest.mark.parametrize("line", ["4 0 0.15 5.0 1.5", "x 0 0.15 5.0 1.5", "1 0 0.15 abc 1.5", "1 0 0.15 5.0"])
def test_garbled_step_line_raises(line):
    with pytest.raises(oscillator.OscillatorError):
        oscillator.parse_step_points(step_table([1.0, 1.1, 1.2, 1.3]) + line + "\n")


def test_command_line_prints_step_figures_and_fails_on_a_bad_table(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    path.write_text(step_table([1.0, 1.1, 1.21, 1.331]))
    assert oscillator.main(["oscillator", "--steps", str(path)]) == 0
    assert "step_ratio_01_10 = 1.1\n" in capsys.readouterr().out
    path.write_text("# nothing measured\n")
    assert oscillator.main(["oscillator", "--steps", str(path)]) == 1
