import math

import pytest

from jacmod import comparator_sweep as sweep


def log_text(scale=1.0, drop=None):
    lines = ["cap_ff = 14.4", "latch_common_v = 0.32", "trst = 2.05e-08"]
    for na in sweep.BIAS_NA:
        idc = 0.82 * na / 1000
        lines.append("decision_ns_ibn%d = %g" % (na, scale * 14.7 / idc))
        lines.append("idc_ua_ibn%d = %g" % (na, idc))
    for uv in sweep.INPUT_UV:
        lines.append("decision_ns_vin%d = %g" % (uv, 3.6 - 0.8 * math.log10(uv / 1000)))
    return "\n".join(line for line in lines if drop is None or not line.startswith(drop))


def test_figures_are_read_in_order():
    data = sweep.sweep_from(sweep.read_figures(log_text()))
    assert data["cap"] == pytest.approx(14.4e-15)
    assert data["idc"][0] == pytest.approx(1.025e-6)
    assert data["time_idc"][0] > data["time_idc"][-1]
    assert data["time_vin"][0] == pytest.approx(4.4)


def test_prediction_scales_as_one_over_current():
    slow = sweep.predict_ns(2e-6, 1e-3, 14e-15, 0.32)
    fast = sweep.predict_ns(4e-6, 1e-3, 14e-15, 0.32)
    assert slow == pytest.approx(2 * fast, rel=1e-9)


def test_prediction_is_logarithmic_in_input():
    times = [sweep.predict_ns(4e-6, v, 14e-15, 0.32) for v in (1e-5, 1e-4, 1e-3)]
    assert times[0] > times[1] > times[2]
    assert times[0] - times[1] == pytest.approx(times[1] - times[2], rel=0.05)


def test_prediction_near_hand_numbers():
    # C 14.4 fF, Idc 4.11 uA, 1 mV: 0.74 + 1.19 + 0.83 + 0.97 ns
    assert sweep.predict_ns(4.11e-6, 1e-3, 14.4e-15, 0.32) == pytest.approx(3.74, abs=0.1)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        sweep.sweep_from(sweep.read_figures(log_text(drop="decision_ns_vin100 ")))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        sweep.sweep_from(sweep.read_figures(log_text().replace("cap_ff = 14.4", "cap_ff = nan")))


def write_logs(tmp_path, extracted_text=None):
    schematic = tmp_path / "schematic.log"
    extracted = tmp_path / "extracted.log"
    schematic.write_text(log_text())
    extracted.write_text(log_text(scale=1.3) if extracted_text is None else extracted_text)
    return ["--schematic", str(schematic), "--extracted", str(extracted), "--output", str(tmp_path / "plot.png")]


def test_both_netlists_are_drawn(tmp_path, capsys):
    assert sweep.main(write_logs(tmp_path)) == 0
    assert (tmp_path / "plot.png").stat().st_size > 0
    out = capsys.readouterr().out
    assert out.index("schematic") < out.index("extracted")


def test_netlists_keep_their_own_logs(tmp_path, capsys):
    sweep.main(write_logs(tmp_path))
    schematic, extracted = capsys.readouterr().out.split("extracted")
    first = sweep.sweep_from(sweep.read_figures(log_text()))["time_idc"][0]
    assert ("%.2f" % first) in schematic
    assert ("%.2f" % (1.3 * first)) in extracted


def test_missing_log_fails(tmp_path):
    arguments = write_logs(tmp_path)
    (tmp_path / "extracted.log").unlink()
    assert sweep.main(arguments) == 1
    assert not (tmp_path / "plot.png").exists()


def test_one_netlist_alone_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        sweep.main(["--schematic", str(tmp_path / "schematic.log")])


def test_missing_point_in_one_netlist_draws_nothing(tmp_path):
    assert sweep.main(write_logs(tmp_path, log_text(drop="decision_ns_ibn20000 "))) == 1
    assert not (tmp_path / "plot.png").exists()


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        sweep.predict_ns(0.0, 1e-3, 14e-15, 0.32)


@pytest.mark.parametrize("value", ["abc", "1.4.4", "inf", "-14.4", "0"])
def test_garbled_capacitance_fails(value):
    text = log_text().replace("cap_ff = 14.4", "cap_ff = " + value)
    with pytest.raises(ValueError, match="cap_ff"):
        sweep.sweep_from(sweep.read_figures(text))


def test_garbled_repeat_of_a_good_figure_fails():
    text = log_text() + "\ndecision_ns_ibn2500 = 7.1e"
    with pytest.raises(ValueError, match="decision_ns_ibn2500"):
        sweep.sweep_from(sweep.read_figures(text))


def test_negative_decision_time_fails(tmp_path):
    text = log_text().replace("decision_ns_vin100000 = ", "decision_ns_vin100000 = -")
    assert sweep.main(write_logs(tmp_path, text)) == 1


def test_figures_follow_their_names_not_their_order():
    lines = log_text().splitlines()
    data = sweep.sweep_from(sweep.read_figures("\n".join(reversed(lines))))
    assert data["idc"] == sorted(data["idc"])
    assert data["time_vin"] == sorted(data["time_vin"], reverse=True)

