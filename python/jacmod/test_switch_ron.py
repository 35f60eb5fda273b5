import pathlib

import pytest

from jacmod import switch_ron

CASES = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases"
SAMPLE = CASES / "switch_ron_three_points.dat"


def sample_lines():
    return SAMPLE.read_text().splitlines()


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_columns_are_read_by_name():
    voltage, curves = switch_ron.read_sweep(SAMPLE)
    assert voltage == [0.0, 0.6, 1.2]
    assert set(curves) == set(switch_ron.CURVES)
    assert curves["ron_vrefn"] == [0.5, 2.0, 50.0]
    assert curves["ron_vrefp"] == [40.0, 2.2, 0.6]
    assert curves["ron_b2_vrefn"] == [0.6, 2.4, 80.0]
    assert curves["ron_b2_sample"] == [1.1, 3.5, 1.3]


def test_plot_is_written(tmp_path):
    output = tmp_path / "switch_ron.png"
    assert switch_ron.main([str(SAMPLE), "--output", str(output)]) == 0
    assert output.stat().st_size > 0


def test_negative_resistance_fails(tmp_path):
    lines = sample_lines()
    lines[2] = lines[2].replace(" 2.0 ", " -2.0 ")
    with pytest.raises(ValueError, match="ron_vrefn"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", lines))


def test_not_a_number_fails(tmp_path):
    lines = sample_lines()
    lines[3] = lines[3].replace(" 50.0 ", " nan ")
    with pytest.raises(ValueError, match="ron_vrefn"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", lines))


def test_falling_scale_fails(tmp_path):
    lines = sample_lines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(ValueError, match="does not rise"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", lines))


def test_second_sweep_appended_fails(tmp_path):
    lines = sample_lines()
    with pytest.raises(ValueError, match="does not rise"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", lines + lines[1:]))


def test_missing_file_fails(tmp_path):
    assert switch_ron.main([str(tmp_path / "none.dat"), "--output", str(tmp_path / "plot.png")]) == 1


def test_garbled_value_fails(tmp_path):
    lines = sample_lines()
    lines[2] = lines[2].replace(" 2.4 ", " 2,4 ")
    path = write(tmp_path / "sweep.dat", lines)
    assert switch_ron.main([str(path), "--output", str(tmp_path / "plot.png")]) == 1


def test_ragged_row_fails(tmp_path):
    lines = sample_lines()
    lines[2] = lines[2].rsplit(" ", 1)[0]
    with pytest.raises(ValueError, match="ragged"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", lines))


def test_missing_column_fails(tmp_path):
    lines = [" ".join(line.split()[:-1]) for line in sample_lines()]
    with pytest.raises(ValueError, match="ron_top_vcmi"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", lines))


def test_header_only_fails(tmp_path):
    with pytest.raises(ValueError, match="no sweep data"):
        switch_ron.read_sweep(write(tmp_path / "sweep.dat", sample_lines()[:1]))
