import cmath
import math

import pytest

from jacmod import ota_plots


def single_pole(path, dc_gain=1000.0, pole=1e3):
    lines = [" frequency tdb tph"]
    for step in range(121):
        frequency = 10 ** (1 + step / 20)
        loop = dc_gain / (1 + 1j * frequency / pole)
        lines.append(f" {frequency:.10e} {20 * math.log10(abs(loop)):.10e} {math.degrees(cmath.phase(loop)):.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def swing_half(path, sign):
    lines = [" v-sweep vod gain"]
    for step in range(86):
        vod = sign * step * 0.01
        lines.append(f" {vod:.6e} {vod:.6e} {70 - 100 * vod * vod + 5 * vod:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_runs(tmp_path):
    for corner in ota_plots.LOOP_CORNERS:
        folder = ota_plots.run_folder(tmp_path, "ota1_loop", corner)
        folder.mkdir(parents=True)
        single_pole(folder / "ota1_loop_gain.dat")
    return tmp_path


def test_single_pole_crossover(tmp_path):
    frequency, gain_db, phase_deg = ota_plots.read_loop(single_pole(tmp_path / "loop.dat"))
    unity, margin = ota_plots.crossover(frequency, gain_db, phase_deg)
    assert unity == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.06, abs=0.1)


def test_rising_crossing_is_not_taken():
    frequency = [1e3, 1e4, 1e5, 1e6]
    gain_db = [-10.0, 10.0, 5.0, -5.0]
    phase_deg = [-10.0, -20.0, -60.0, -120.0]
    unity, margin = ota_plots.crossover(frequency, gain_db, phase_deg)
    assert unity == pytest.approx(10 ** 5.5, rel=1e-6)
    assert margin == pytest.approx(90.0)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never falls"):
        ota_plots.crossover([1.0, 10.0], [20.0, 10.0], [0.0, -45.0])


def test_swing_is_half_the_differential_output(tmp_path):
    swing, gain = ota_plots.read_swing(swing_half(tmp_path / "pos.dat", 1), swing_half(tmp_path / "neg.dat", -1))
    assert swing[0] == pytest.approx(-0.425)
    assert swing[-1] == pytest.approx(0.425)
    assert gain[0] == pytest.approx(70 - 100 * 0.85 ** 2 - 5 * 0.85)
    assert gain[-1] == pytest.approx(70 - 100 * 0.85 ** 2 + 5 * 0.85)


def test_swing_with_one_sign_fails(tmp_path):
    with pytest.raises(ValueError, match="both output signs"):
        ota_plots.read_swing(swing_half(tmp_path / "pos.dat", 1), swing_half(tmp_path / "neg.dat", 1))


def test_loop_plot_is_written(tmp_path):
    output = tmp_path / "loop.png"
    assert ota_plots.main(["loop", "--runs", str(loop_runs(tmp_path)), "--output", str(output)]) == 0
    assert output.stat().st_size > 0


def test_missing_file_fails(tmp_path):
    runs = loop_runs(tmp_path)
    (ota_plots.run_folder(runs, "ota1_loop", "slow") / "ota1_loop_gain.dat").unlink()
    output = tmp_path / "loop.png"
    assert ota_plots.main(["loop", "--runs", str(runs), "--output", str(output)]) == 1
    assert not output.exists()


def test_garbled_file_fails(tmp_path):
    runs = loop_runs(tmp_path)
    path = ota_plots.run_folder(runs, "ota1_loop", "fast") / "ota1_loop_gain.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+", "x+", 1)
    path.write_text("\n".join(lines) + "\n")
    output = tmp_path / "loop.png"
    assert ota_plots.main(["loop", "--runs", str(runs), "--output", str(output)]) == 1
    assert not output.exists()


def test_ragged_row_fails(tmp_path):
    path = single_pole(tmp_path / "loop.dat")
    lines = path.read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="ragged"):
        ota_plots.read_loop(path)


def test_missing_column_fails(tmp_path):
    path = single_pole(tmp_path / "loop.dat")
    path.write_text(path.read_text().replace("tph", "phase", 1))
    with pytest.raises(ValueError, match="tph"):
        ota_plots.read_loop(path)
