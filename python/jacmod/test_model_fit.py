import math

import numpy as np
import pytest

from jacmod import model_fit

LOG = """Circuit: ota1 loop gain
dc_gain_db = 72.7
phase_margin_deg = 68.8
unity_gain_mhz = 5.58
Note: Simulation executed from .control section
"""


def figures():
    return {
        "ota1_loop": {"dc_gain_db": 72.7, "phase_margin_deg": 68.8, "unity_gain_mhz": 5.58},
        "ota2_loop": {"dc_gain_db": 65.4, "phase_margin_deg": 80.0, "unity_gain_mhz": 3.59},
        "ota1_noise": {"flicker_v2": 2.7e-11, "thermal_sampled_v2": 6.7e-11},
        "comparator_offset": {"offset_mv": -0.5},
        "comparator_decision": {"decision_1mv_ns": 4.8, "decision_10mv_ns": 3.6},
    }


def swing_curve():
    vod = np.concatenate([np.arange(0.01, 0.86, 0.01), -np.arange(0.01, 0.86, 0.01)])
    return vod, 72.0 - 3.0 * vod ** 2 - 5.0 * vod ** 4


def slew_step(rate_v_us=20.0, step=-0.8):
    # a kick of the other sign through Ci at 20 ns, then a ramp at the slew
    # rate from the kick to the final value
    time = np.arange(0, 600e-9, 0.2e-9)
    kick = -0.3 * np.sign(step)
    travelled = rate_v_us * 1e6 * np.maximum(time - 20e-9, 0)
    vod = kick + np.sign(step) * np.minimum(travelled, abs(step - kick))
    return time, np.where(time < 20e-9, 0.0, vod)


def test_read_figures():
    values = model_fit.read_figures(LOG, ["dc_gain_db", "unity_gain_mhz"])
    assert values == {"dc_gain_db": 72.7, "unity_gain_mhz": 5.58}


def test_missing_figure_fails():
    with pytest.raises(model_fit.FitError, match="missing: phase_margin"):
        model_fit.read_figures(LOG.replace("phase_margin_deg = 68.8", ""), ["phase_margin_deg"])


@pytest.mark.parametrize("value", ["nan", "inf", "6.8.1", "-"])
def test_garbled_figure_fails(value):
    with pytest.raises(model_fit.FitError):
        model_fit.read_figures(LOG.replace("68.8", value), ["phase_margin_deg"])


def test_gain_curve_known_polynomial():
    g0, c2, c4, swing, clip = model_fit.fit_gain_curve(*swing_curve())
    assert (g0, c2, c4) == pytest.approx((72.0, -3.0, -5.0), abs=1e-6)
    assert swing == pytest.approx(0.8)
    assert clip == pytest.approx(0.85)


def test_gain_curve_clip_is_the_smaller_reach():
    vod, gain = swing_curve()
    gain = np.where(vod < -0.6, 10.0, gain)
    assert model_fit.fit_gain_curve(vod, gain)[4] == pytest.approx(0.6)
    assert model_fit.fit_gain_curve(-vod, gain)[4] == pytest.approx(0.6)


def test_gain_curve_one_sided_fails():
    vod, gain = swing_curve()
    with pytest.raises(model_fit.FitError, match="both output signs"):
        model_fit.fit_gain_curve(vod[vod > 0], gain[vod > 0])


@pytest.mark.parametrize("step", [-0.8, 0.8])
def test_slew_known_ramp_and_kick_left_out(step):
    time, vod = slew_step(20.0, step)
    assert model_fit.slew_rate(time, vod, 0.8) == pytest.approx(20.0, rel=0.02)


def test_slew_wrong_step_fails():
    time, vod = slew_step(20.0, -0.4)
    with pytest.raises(model_fit.FitError, match="stepped by"):
        model_fit.slew_rate(time, vod, 0.8)


def test_comparator_tau_known():
    assert model_fit.comparator_tau(4.8, 3.6) == pytest.approx(1.2 / math.log(10))
    with pytest.raises(model_fit.FitError):
        model_fit.comparator_tau(3.6, 4.8)


def test_settle_single_pole_limit():
    # at 89.9 degrees the loop is one pole: ln(1000)/wc to 0.1 %
    expected = math.log(1000) / (2 * math.pi * 5e6) * 1e9
    assert model_fit.settle_ns(0.1, 5.0, 89.9, 1e6) == pytest.approx(expected, rel=0.03)


def test_settle_slew_then_single_pole():
    # slew until the linear rate falls to the slew rate, then ln(left/band)/wc
    wc = 2 * math.pi * 5e6
    slew = 5e6
    expected = (0.5 / slew - 1 / wc + math.log(slew / wc / 0.5e-3) / wc) * 1e9
    assert model_fit.settle_ns(0.5, 5.0, 89.9, 5.0) == pytest.approx(expected, rel=0.03)


def distinct_figures():
    # no two inputs equal, so a read from the wrong bench or figure shows
    return {
        "ota1_loop": {"dc_gain_db": 71.3, "phase_margin_deg": 66.2, "unity_gain_mhz": 5.41},
        "ota2_loop": {"dc_gain_db": 63.7, "phase_margin_deg": 81.9, "unity_gain_mhz": 3.17},
        "ota1_noise": {"flicker_v2": 2.3e-11, "thermal_sampled_v2": 6.1e-11},
        "comparator_offset": {"offset_mv": 0.37},
        "comparator_decision": {"decision_1mv_ns": 4.9, "decision_10mv_ns": 3.4},
    }


def test_fit_parameters_maps_every_input():
    slew1 = slew_step(20.0)
    slew2 = slew_step(35.0)
    # the negative half reaches 0.76 V, so the clip comes from the smaller reach
    vod = np.concatenate([np.arange(0.01, 0.86, 0.01), -np.arange(0.01, 0.765, 0.01)])
    gain = 70.0 - 3.0 * vod ** 2 - 5.0 * vod ** 4
    params = model_fit.fit_parameters(distinct_figures(), (vod, gain), slew1, slew2, 31.5)
    expected = {
        "temp_c": 31.5,
        "ota1_gain_db": 71.3,
        "ota1_unity_mhz": 5.41,
        "ota1_phase_margin_deg": 66.2,
        "ota2_gain_db": 63.7,
        "ota2_unity_mhz": 3.17,
        "ota2_phase_margin_deg": 81.9,
        "comparator_offset_mv": 0.37,
        "comparator_decision_ns": 4.9,
        "comparator_tau_ns": 1.5 / math.log(10),
        "noise_ota1_thermal_v2": 6.1e-11,
        "noise_ota1_flicker_v2": 2.3e-11,
        "ota1_gain_c2": -3.0,
        "ota1_gain_c4": -5.0,
        "ota1_swing_v": 0.8,
        "ota1_clip_v": 0.76,
        "ota2_clip_v": 0.76,
    }
    for name, value in expected.items():
        assert params[name] == pytest.approx(value, rel=1e-3, abs=1e-6), name
    assert params["ota1_slew_v_us"] == pytest.approx(20.0, rel=0.02)
    assert params["ota2_slew_v_us"] == pytest.approx(35.0, rel=0.02)
    assert set(params) == set(expected) | {"ota1_slew_v_us", "ota2_slew_v_us"}


@pytest.mark.parametrize("offset", [0.37, -0.42])
def test_comparator_offset_keeps_its_sign(offset):
    given = distinct_figures()
    given["comparator_offset"]["offset_mv"] = offset
    params = model_fit.fit_parameters(given, swing_curve(), slew_step(20.0), slew_step(35.0), 27.0)
    assert params["comparator_offset_mv"] == offset


def test_parameter_file_names_fitted_and_nominal(tmp_path):
    path = tmp_path / "model_params.txt"
    model_fit.write_parameters({"ota1_gain_db": 71.3, "comparator_offset_mv": -0.123456789}, path)
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    values = {name: float(value) for name, value in lines}
    assert values["comparator_offset_mv"] == -0.123456789
    for name, value in model_fit.NOMINAL_CAPACITORS.items():
        assert values[name] == value
    text = path.read_text()
    assert text.index("# nominal") < text.index("cs1_unit_pf")
    assert model_fit.NOMINAL_CAPACITORS == {"cs1_unit_pf": 0.5, "ci1_pf": 4.0, "cp1_pf": 0.2,
                                            "cs2_pf": 0.25, "ci2_pf": 0.5, "cp2_pf": 0.05}
    with pytest.raises(model_fit.FitError, match="both fitted and nominal"):
        model_fit.write_parameters({"ci1_pf": 3.9}, path)


@pytest.mark.parametrize("bench,name,value", [
    ("ota1_loop", "phase_margin_deg", 0.0),
    ("ota2_loop", "unity_gain_mhz", 0.0),
    ("ota1_noise", "flicker_v2", 1.0),
])
def test_failed_block_run_fails(bench, name, value):
    given = figures()
    given[bench][name] = value
    time, vod = slew_step()
    with pytest.raises(model_fit.FitError, match=name):
        model_fit.fit_parameters(given, swing_curve(), (time, vod), (time, vod), 27.0)


def test_missing_block_result_fails():
    given = figures()
    del given["comparator_decision"]
    time, vod = slew_step()
    with pytest.raises(KeyError):
        model_fit.fit_parameters(given, swing_curve(), (time, vod), (time, vod), 27.0)


def test_swing_file_garbled_fails(tmp_path):
    good = tmp_path / "pos.dat"
    good.write_text(" v-sweep vod gain\n 0 0 72\n 0.01 0.01 72\n 0.02 0.02 71.9\n")
    bad = tmp_path / "neg.dat"
    bad.write_text(" v-sweep vod gain\n 0 0 72\n -0.01 -0.01 nan\n -0.02 -0.02 71.9\n")
    with pytest.raises(ValueError):
        model_fit.read_swing(good, bad)
    with pytest.raises(FileNotFoundError):
        model_fit.read_swing(good, tmp_path / "none.dat")
