import numpy as np
import pytest

from altone import lock_corners

PERIOD = 1 / 300e6
CYCLES = 160


def write_corner(folder, corner, gap=0.0, edit=None, model_rate=0.9):
    run = folder / corner / "spec" / "loop" / corner
    run.mkdir(parents=True)
    figures = {name: index + 0.5 for index, (_, name, _) in enumerate(lock_corners.ROWS)}
    lines = ["# deck lock_run ended: 500.0 ns in 7000.0 CPU-s"] + [f"{name} = {value}" for name, value in figures.items()]
    if edit == "garbled":
        lines[5] = "whole_locked_cycles = many"
    if edit == "short":
        lines = [line for line in lines if not line.startswith("whole_power_mw")]
    (run / "command.log").write_text("\n".join(lines) + "\n")

    # response falls by a tenth a cycle; the model lies gap below it from cycle 30 on
    k = np.arange(CYCLES)
    response = 100e-12 * 0.9 ** k
    model = 100e-12 * model_rate ** k - gap * (k >= 29)
    record = np.column_stack([1e-9 + PERIOD * k, response - 3e-12, response, model])
    if edit == "nan":
        record[50, 3] = np.nan
    np.savetxt(run / "lock_record.txt", record)
    return figures


def test_table_of_two_corners(tmp_path, capsys):
    figures = write_corner(tmp_path, "typical")
    write_corner(tmp_path, "slow_hot", gap=2e-12)
    lock_corners.main([str(tmp_path), "typical", "slow_hot", "--plot", str(tmp_path / "lock.png")])
    printed = capsys.readouterr().out
    assert "| Figure | typical | slow_hot |" in printed
    assert f"| locked cycles | {figures['whole_locked_cycles']:.0f} |" in printed
    assert "| model gap at cycle 10 (ps) | 0.00 | 0.00 |" in printed
    assert "| model gap at cycle 30 (ps) | 0.00 | 2.00 |" in printed
    assert "| model gap at cycle 100 (ps) | 0.00 | 2.00 |" in printed
    # 100 ps at 0.9 a cycle moves less than 0.5 ps over 16 cycles from cycle 57 on
    assert "| locked cycles of the model | 103 | 103 |" in printed
    assert (tmp_path / "lock.png").stat().st_size > 1000


def test_the_model_count_comes_from_the_model(tmp_path, capsys):
    write_corner(tmp_path, "typical", model_rate=0.95)
    lock_corners.main([str(tmp_path), "typical"])
    printed = capsys.readouterr().out
    assert "| locked cycles | " in printed
    # at 0.95 a cycle the model moves less than 0.5 ps over 16 cycles from cycle 100 on
    assert "| locked cycles of the model | 60 |" in printed


def test_a_missing_corner_fails_after_the_table(tmp_path, capsys):
    write_corner(tmp_path, "typical")
    with pytest.raises(SystemExit, match="fast_cold"):
        lock_corners.main([str(tmp_path), "typical", "fast_cold"])
    assert "| Figure | typical |" in capsys.readouterr().out


@pytest.mark.parametrize("edit", ["garbled", "short", "nan"])
def test_a_bad_corner_fails(tmp_path, edit):
    write_corner(tmp_path, "typical", edit=edit)
    with pytest.raises(SystemExit, match="typical"):
        lock_corners.main([str(tmp_path), "typical"])


def test_usage_fails():
    with pytest.raises(SystemExit):
        lock_corners.main(["build/lock_corners"])
    with pytest.raises(SystemExit):
        lock_corners.main(["build/lock_corners", "typical", "--plot"])
