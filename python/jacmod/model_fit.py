"""Parameters of jacmod_model from the block runs at one corner."""

import math
import re

import numpy as np

from jacmod.wrdata import read_columns

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# swing fit range and the lowest gain that still counts as linear output
SWING_FIT_V = 0.8
CLIP_GAIN_DB = 20.0

# slope window for the slew figure, wide enough to step over solver ripple
SLEW_WINDOW_S = 5e-9


# Capacitors at their nominal drawn values, not the corner's: every capacitor
# is the same MIM, so the corner scales them all alike and keeps the loop's
# ratios, and only kT/C moves (by the corner's 10 % of area capacitance).
NOMINAL_CAPACITORS = {
    "cs1_unit_pf": 0.5,
    "ci1_pf": 4.0,
    "cp1_pf": 0.2,
    "cs2_pf": 0.25,
    "ci2_pf": 0.5,
    "cp2_pf": 0.05,
}


class FitError(ValueError):
    pass


def read_figures(text, names, source="log"):
    """Values printed as `name = number`, every name in names required."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{source}: {match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise FitError(f"{source}: {match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{source}: figures missing: {', '.join(missing)}")
    return found


def fit_gain_curve(vod, gain_db, fit_v=SWING_FIT_V):
    """gain_db = g0 + c2 v^2 + c4 v^4 over |v| <= fit_v, and the largest |v| reached
    with at least CLIP_GAIN_DB on both signs."""
    vod = np.asarray(vod, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if vod.shape != gain_db.shape or vod.size < 8:
        raise FitError("gain curve: too few points")
    if vod.max() < 0.5 * fit_v or vod.min() > -0.5 * fit_v:
        raise FitError("gain curve: the sweep does not cover both output signs")
    inside = np.abs(vod) <= fit_v
    v2 = vod[inside] ** 2
    basis = np.column_stack([np.ones_like(v2), v2, v2 * v2])
    (g0, c2, c4), *_ = np.linalg.lstsq(basis, gain_db[inside], rcond=None)
    linear = gain_db >= CLIP_GAIN_DB
    reach_pos = vod[linear & (vod > 0)].max(initial=0.0)
    reach_neg = -vod[linear & (vod < 0)].min(initial=0.0)
    swing = min(fit_v, np.abs(vod[inside]).max())
    return float(g0), float(c2), float(c4), float(swing), float(min(reach_pos, reach_neg))


def slew_rate(time, vod, expected_step, window=SLEW_WINDOW_S):
    """Largest slope toward the final value over window, in V/us, from a step of
    expected_step volts.

    The step first kicks the output the other way through Ci, so slopes of
    the other sign are left out."""
    time = np.asarray(time, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if time.size < 10 or np.any(np.diff(time) < 0):
        raise FitError("slew: the transient is too short or its time does not rise")
    step = vod[-1] - vod[0]
    if abs(abs(step) - expected_step) > 0.1 * expected_step:
        raise FitError(f"slew: the output stepped by {step:.3f} V, not {expected_step} V")
    ahead = np.searchsorted(time, time + window)
    valid = ahead < time.size
    if not valid.any():
        raise FitError("slew: the transient is shorter than the slope window")
    start = np.nonzero(valid)[0]
    end = ahead[valid]
    slopes = np.sign(step) * (vod[end] - vod[start]) / (time[end] - time[start])
    if not np.max(slopes) > 0:
        raise FitError("slew: the output never moves toward its final value")
    return float(np.max(slopes) * 1e-6)


def comparator_tau(decision_1mv_ns, decision_10mv_ns):
    """Regeneration constant from the decision times a decade apart."""
    tau = (decision_1mv_ns - decision_10mv_ns) / math.log(10.0)
    if not tau > 0:
        raise FitError("comparator: the 1 mV decision is not slower than the 10 mV one")
    return tau


def settle_ns(step_v, unity_mhz, phase_margin_deg, slew_v_us, tolerance=1e-3):
    """Time for the model's two-pole loop with slewing to settle a step to tolerance.

    The same equations as the settle function of jacmod_model, solved by
    bisection for the last time the error leaves the band."""
    wc = 2 * math.pi * unity_mhz * 1e6
    if phase_margin_deg >= 89.9:
        phase_margin_deg = 89.9
    p2 = wc * math.tan(math.radians(phase_margin_deg))
    wu = wc * math.sqrt(1 + (wc / p2) ** 2)
    wn = math.sqrt(wu * p2)
    zeta = p2 / (2 * wn)
    sr = slew_v_us * 1e6

    def error(t):
        if t <= 0:
            return 1.0
        if zeta < 0.999:
            wd = wn * math.sqrt(1 - zeta * zeta)
            return math.exp(-zeta * wn * t) * (math.cos(wd * t) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(wd * t))
        if zeta > 1.001:
            root = math.sqrt(zeta * zeta - 1)
            s1, s2 = wn * (zeta - root), wn * (zeta + root)
            return (s2 * math.exp(-s1 * t) - s1 * math.exp(-s2 * t)) / (s2 - s1)
        return (1 + wn * t) * math.exp(-wn * t)

    step = abs(step_v)
    if step * wc > sr:
        t_slew = step / sr - 1 / wc
        left = sr / wc
    else:
        t_slew = 0.0
        left = step
    band = tolerance * step
    decay = zeta * wn if zeta < 1 else wn * (zeta - math.sqrt(max(zeta * zeta - 1, 0.0)))
    times = np.linspace(0, 3 * math.log(1 / tolerance) / decay, 20001)
    errors = np.array([abs(left * error(t)) for t in times])
    outside = np.nonzero(errors > band)[0]
    last = times[outside[-1] + 1] if outside.size and outside[-1] + 1 < times.size else times[0]
    return (t_slew + last) * 1e9


def fit_parameters(figures, swing, slew1, slew2, temp_c):
    """Model parameters from the block figures (name -> value by bench) and curves.

    figures: {"ota1_loop": {...}, "ota1_noise": {...}, "ota2_loop": {...},
    "comparator_offset": {...}, "comparator_decision": {...}}; swing: (vod, gain_db);
    slew1, slew2: (time, vod) of the 0.8 V steps."""
    loop1 = figures["ota1_loop"]
    loop2 = figures["ota2_loop"]
    noise = figures["ota1_noise"]
    offset = figures["comparator_offset"]
    decision = figures["comparator_decision"]

    # ota1_loop prints zeros, and ota1_noise prints 1 V2, from a bad operating point
    for bench, loop in (("ota1_loop", loop1), ("ota2_loop", loop2)):
        for name in ("dc_gain_db", "unity_gain_mhz", "phase_margin_deg"):
            if not loop[name] > 0:
                raise FitError(f"{bench}: {name} is {loop[name]}, no usable figure")
    for name in ("flicker_v2", "thermal_sampled_v2"):
        if not 0 < noise[name] < 1e-6:
            raise FitError(f"ota1_noise: {name} is {noise[name]}, no usable figure")

    _, c2, c4, swing_v, clip_v = fit_gain_curve(*swing)
    if clip_v <= 0:
        raise FitError("ota1_swing: no output level with gain")
    params = {
        "temp_c": temp_c,
        "ota1_gain_db": loop1["dc_gain_db"],
        "ota1_gain_c2": c2,
        "ota1_gain_c4": c4,
        "ota1_swing_v": swing_v,
        "ota1_clip_v": clip_v,
        "ota1_unity_mhz": loop1["unity_gain_mhz"],
        "ota1_phase_margin_deg": loop1["phase_margin_deg"],
        "ota1_slew_v_us": slew_rate(*slew1, expected_step=0.8),
        "ota2_gain_db": loop2["dc_gain_db"],
        "ota2_clip_v": clip_v,
        "ota2_unity_mhz": loop2["unity_gain_mhz"],
        "ota2_phase_margin_deg": loop2["phase_margin_deg"],
        "ota2_slew_v_us": slew_rate(*slew2, expected_step=0.8),
        "comparator_offset_mv": offset["offset_mv"],
        "comparator_decision_ns": decision["decision_1mv_ns"],
        "comparator_tau_ns": comparator_tau(decision["decision_1mv_ns"], decision["decision_10mv_ns"]),
        "noise_ota1_thermal_v2": noise["thermal_sampled_v2"],
        "noise_ota1_flicker_v2": noise["flicker_v2"],
    }
    return params


def read_swing(pos_path, neg_path):
    pos = read_columns(pos_path, ["vod", "gain"])
    neg = read_columns(neg_path, ["vod", "gain"])
    # the first point of each half is the derivative's edge
    vod = pos["vod"][1:] + neg["vod"][1:]
    gain = pos["gain"][1:] + neg["gain"][1:]
    return vod, gain


def read_slew(path):
    columns = read_columns(path, ["time", "vod"])
    return columns["time"], columns["vod"]


def write_parameters(params, path, nominal=NOMINAL_CAPACITORS):
    clash = sorted(set(params) & set(nominal))
    if clash:
        raise FitError(f"{', '.join(clash)} both fitted and nominal")
    with open(path, "w") as handle:
        handle.write("# fitted at the corner\n")
        for name, value in params.items():
            handle.write(f"{name} {value:.9g}\n")
        handle.write("# nominal drawn capacitors, not the corner's\n")
        for name, value in nominal.items():
            handle.write(f"{name} {value:.9g}\n")
