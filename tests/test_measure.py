"""Measurement tests"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from abecurve import gmid
from abecurve.measure import (
    MeasureError,
    best_code,
    box_tc_ppm,
    crossing_margins,
    loop_gain_tian,
    overshoot_ratio,
    recover_time,
    phase_margin,
    read_wrdata,
    scale,
    settle_time,
    sweep_break,
    tian_columns,
    trim_steps,
    vector,
    worst_margin,
)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TEMPS = np.arange(-40.0, 126.0, 5.0)


def write_wrdata(path, names, columns):
    """Write columns the way ngspice's wrdata does, complex columns as real and imaginary pairs."""
    header, rows = [], []
    for name, values in zip(names, columns):
        header += [name, name] if np.iscomplexobj(values) else [name]
    for index in range(len(columns[0])):
        fields = []
        for values in columns:
            value = values[index]
            fields += [value.real, value.imag] if np.iscomplexobj(values) else [value]
        rows.append(" ".join(f"{field: .8e}" for field in fields))
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in header) + "\n")
        handle.write("\n".join(rows) + "\n")


def run_post(kind, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "abecurve.post", kind], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# wrdata reader

def test_read_real_columns(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" time            out             in\n 0.0e+00 1.0e+00 2.0e+00\n 1.0e-06 1.5e+00 2.5e+00\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "out", "in"]
    assert np.allclose(scale(data), [0.0, 1e-6])
    assert np.allclose(vector(data, "v(out)"), [1.0, 1.5])
    assert np.allclose(vector(data, "in"), [2.0, 2.5])


def test_read_complex_pairs(tmp_path):
    path = tmp_path / "ac.dat"
    write_wrdata(path, ["frequency", "v(out)", "i(vprobe)"], [np.array([1.0, 10.0]), np.array([1 - 2j, 3 + 4j]), np.array([-5j, 6 + 0j])])
    data = read_wrdata(path)
    assert np.iscomplexobj(data["v(out)"])
    assert np.allclose(data["v(out)"], [1 - 2j, 3 + 4j])
    assert np.allclose(vector(data, "vprobe#branch"), [-5j, 6])
    assert not np.iscomplexobj(scale(data))


def test_read_one_name_per_complex_vector(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(a) v(b)\n 1 1 2 3 4\n 10 5 6 7 8\n")
    data = read_wrdata(path)
    assert np.allclose(data["v(a)"], [1 + 2j, 5 + 6j])
    assert np.allclose(data["v(b)"], [3 + 4j, 7 + 8j])


def test_read_scale_per_vector(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(" frequency v(a) v(a) frequency out out\n 1 1 2 1 3 4\n 10 5 6 10 7 8\n")
    data = read_wrdata(path)
    assert list(data) == ["frequency", "v(a)", "out"]
    assert np.allclose(vector(data, "v(out)"), [3 + 4j, 7 + 8j])


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("\n\n", "empty"),
        (" time v(a)\n", "no data"),
        (" 0.0 1.0\n 1.0 2.0\n", "vector names"),
        (" time v(a)\n 0.0 1.0\n 1.0 abc\n", "non-numeric"),
        (" time v(a)\n 0.0 1.0\n 1.0\n", "1 fields"),
        (" time v(a)\n 0.0 1.0\n 1.0 nan\n", "NaN"),
        (" time v(a) v(b)\n 0.0 1.0\n 1.0 2.0\n", "header names 3"),
    ],
)
def test_read_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "missing.dat")


def test_vector_missing_name(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(" time out\n 0 1\n 1 2\n")
    with pytest.raises(MeasureError, match="no vector v\\(vref\\)"):
        vector(read_wrdata(path), "v(vref)")


# box TC

def test_box_tc_linear():
    vref = 1.2 + 10e-6 * (TEMPS - 42.5)
    assert box_tc_ppm(TEMPS, vref) == pytest.approx(10e-6 / 1.2 * 1e6, rel=1e-9)


def test_box_tc_parabola_any_order():
    vref = 1.25 - 2e-7 * (TEMPS - 25) ** 2
    expected = 2e-7 * 100**2 / (vref.mean() * 165) * 1e6
    assert box_tc_ppm(TEMPS, vref) == pytest.approx(expected, rel=1e-9)
    assert box_tc_ppm(TEMPS[::-1], vref[::-1]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "temp, vref",
    [
        ([27.0], [1.2]),
        ([-40.0, 125.0], [1.2]),
        ([-40.0, 125.0], [1.2, float("nan")]),
        ([27.0, 27.0], [1.2, 1.21]),
        ([-40.0, 125.0], [0.0, 0.0]),
    ],
)
def test_box_tc_bad_input(temp, vref):
    with pytest.raises(MeasureError):
        box_tc_ppm(temp, vref)


# best code

@pytest.mark.parametrize(
    "tc_by_code, expected",
    [
        ({0: 1.0, 1: 2.0}, (0, 1.0)),
        ({0: 2.0, 1: 1.0}, (1, 1.0)),
        ({3: 5.0, 7: 2.0, 9: 8.0}, (7, 2.0)),
        ({9: 8.0, 7: 2.0, 3: 5.0}, (7, 2.0)),
        ({4: 2.0, 2: 2.0, 6: 3.0}, (2, 2.0)),
    ],
)
def test_best_code(tc_by_code, expected):
    assert best_code(tc_by_code) == expected


def test_sweep_break_smooth_curve_passes():
    temp = np.arange(25.0, 126.0, 5.0)
    vref = 1.24 - 2e-6 * (temp - 25) + 3e-8 * (temp - 25) ** 2
    assert sweep_break(temp, vref, 0.2e-3) is None


@pytest.mark.parametrize("direction", [1, -1])
def test_sweep_break_names_the_first_point_off_the_curve(direction):
    # a sweep run up or down from 25 C, with a second state from the sixth point on
    temp = 25.0 + direction * np.arange(0.0, 70.0, 5.0)
    vref = 1.24 + 1e-5 * (temp - 25)
    vref[5:] -= 0.3e-3
    assert sweep_break(temp, vref, 0.2e-3) == temp[5]
    assert sweep_break(temp, vref, 1e-3) is None


def test_sweep_break_checks_the_third_point():
    temp = np.array([25.0, 30.0, 35.0, 40.0])
    vref = np.array([1.24, 1.2401, 0.86, 1.2403])
    assert sweep_break(temp, vref, 0.2e-3) == 35.0


@pytest.mark.parametrize("temp, vref, tolerance", [
    ([25.0, 30.0], [1.24], 1e-4),
    ([25.0, 30.0, 35.0], [1.24, float("nan"), 1.24], 1e-4),
    ([25.0, 30.0, 35.0], [1.24, 1.24, 1.24], 0.0),
    ("abc", [1.24], 1e-4),
])
def test_sweep_break_bad_input(temp, vref, tolerance):
    with pytest.raises(MeasureError):
        sweep_break(temp, vref, tolerance)


def test_best_code_bad_input():
    with pytest.raises(MeasureError):
        best_code({})
    with pytest.raises(MeasureError):
        best_code({0: 1.0, 1: float("nan")})


# trim steps

def test_trim_steps_rising_and_falling():
    codes = np.arange(16)
    vref = 1.2 + 2e-3 * codes
    vref[5:] -= 0.5e-3
    assert trim_steps(codes, vref) == (True, pytest.approx(1.5e-3))
    assert trim_steps(codes, vref[::-1]) == (True, pytest.approx(1.5e-3))
    order = np.array([3, 0, 15, 7, 1, 2, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14])
    assert trim_steps(codes[order], vref[order]) == (True, pytest.approx(1.5e-3))


def test_trim_steps_not_monotonic():
    codes = np.arange(4)
    assert trim_steps(codes, [1.0, 1.1, 1.05, 1.2]) == (False, pytest.approx(0.05))
    assert trim_steps(codes, [1.2, 1.1, 1.15, 1.0]) == (False, pytest.approx(0.05))
    assert trim_steps(codes, [1.0, 1.1, 1.1, 1.2]) == (False, 0.0)


def test_trim_steps_bad_input():
    with pytest.raises(MeasureError):
        trim_steps([0, 1, 1], [1.0, 1.1, 1.2])
    with pytest.raises(MeasureError):
        trim_steps([0, 1, 2], [1.0, 1.1])
    with pytest.raises(MeasureError):
        trim_steps([0], [1.0])


# settling

def first_order(t, start, tau, final=1.2, sign=-1):
    rise = np.where(t > start, np.exp(-(t - start) / tau), 1.0)
    return final * (1 + sign * rise)


def test_settle_first_order_both_edges():
    t = np.arange(0, 200e-6, 0.05e-6)
    source = np.minimum(t / 10e-6, 1.0) * 3.3
    start = 3.0 / 3.3 * 10e-6
    expected = 5e-6 + 4e-6 * math.log(100) - start
    for sign in (-1, 1):
        vout = first_order(t, 5e-6, 4e-6, sign=sign)
        assert settle_time(t, source, vout) == pytest.approx(expected, abs=0.02e-6)


def test_settle_counts_from_source_not_pin():
    print("settle: 100 us ramp to exactly 3.0 V, pin held below by its resistance")
    t = np.arange(0, 600e-6, 0.1e-6)
    source = np.minimum(t / 100e-6, 1.0) * 3.0
    pin = source * 0.995
    vout = first_order(t, 60e-6, 20e-6)
    expected = 60e-6 + 20e-6 * math.log(100) - 100e-6
    assert settle_time(t, source, vout) == pytest.approx(expected, abs=0.1e-6)
    with pytest.raises(MeasureError, match="never reaches"):
        settle_time(t, pin, vout)


def test_settle_after_late_glitch():
    t = np.arange(0, 100e-6, 0.1e-6)
    source = np.full_like(t, 3.3)
    vout = first_order(t, 0.0, 2e-6)
    vout[(t > 50e-6) & (t < 51e-6)] = 1.0
    assert 50.9e-6 <= settle_time(t, source, vout) <= 51e-6


def test_settle_never_below_zero():
    t = np.arange(0, 100e-6, 0.1e-6)
    source = np.minimum(t / 50e-6, 1.0) * 3.3
    vout = first_order(t, 0.0, 1e-6)
    assert settle_time(t, source, vout) == 0.0


def test_settle_bad_input():
    t = np.arange(0, 100e-6, 0.1e-6)
    source = np.minimum(t / 10e-6, 1.0) * 3.3
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, source, 1.2 * t / t[-1] + 0.1)
    with pytest.raises(MeasureError, match="never reaches"):
        settle_time(t, source * 0.9, first_order(t, 0.0, 1e-6))
    with pytest.raises(MeasureError, match="lengths differ"):
        settle_time(t, source[1:], first_order(t, 0.0, 1e-6)[1:])
    with pytest.raises(MeasureError, match="increasing"):
        settle_time(t[::-1], source, first_order(t, 0.0, 1e-6))



# dip recovery

def dip_source(t, top=3.3, start=200e-6, low=1.5):
    ramp = np.minimum(t / 10e-6, 1.0) * top
    fall = np.clip((t - start) / 1e-6, 0.0, 1.0)
    rise = np.clip((t - start - 11e-6) / 1e-6, 0.0, 1.0)
    return ramp - (top - low) * (fall - rise)


def test_recover_from_the_return_edge():
    print("recover: dip to 1.5 V for 10 us, Vref back with a 5 us time constant")
    t = np.arange(0, 400e-6, 0.05e-6)
    source = dip_source(t)
    back = 200e-6 + 11e-6 + (3.0 - 1.5) / 1.8 * 1e-6
    for sign in (-1, 1):
        vout = np.where(t < 200e-6, 1.2, first_order(t, 213e-6, 5e-6, sign=sign))
        expected = 213e-6 + 5e-6 * math.log(100) - back
        assert recover_time(t, source, vout) == pytest.approx(expected, abs=0.05e-6)


def test_recover_ignores_the_first_ramp():
    t = np.arange(0, 400e-6, 0.05e-6)
    vout = np.where(t < 100e-6, 0.0, 1.2)
    assert recover_time(t, dip_source(t), vout) == 0.0


def test_recover_bad_input():
    t = np.arange(0, 400e-6, 0.05e-6)
    vout = first_order(t, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="never dips"):
        recover_time(t, dip_source(t, low=3.1), vout)
    with pytest.raises(MeasureError, match="never reaches"):
        recover_time(t, dip_source(t, top=2.9, low=1.5), vout)
    with pytest.raises(MeasureError, match="lengths differ"):
        recover_time(t, dip_source(t)[1:], vout)
    with pytest.raises(MeasureError, match="not settled"):
        recover_time(t, dip_source(t), 1.2 * t / t[-1] + 0.1)


# overshoot

def test_overshoot_peak_over_final():
    print("overshoot: a rise that peaks at 1.5 V and settles at 1.2 V")
    t = np.arange(0, 200e-6, 0.1e-6)
    vout = 1.2 + 0.3 * np.exp(-((t - 20e-6) / 5e-6) ** 2) * (t > 5e-6)
    assert overshoot_ratio(vout) == pytest.approx(1.25, rel=1e-3)
    assert overshoot_ratio(first_order(t, 5e-6, 4e-6)) == pytest.approx(1.0, abs=1e-6)


def test_overshoot_takes_the_highest_point_in_either_order():
    early = np.array([0.0, 1.6, 1.3, 1.2, 1.2, 1.2])
    late = np.array([0.0, 1.3, 1.6, 1.2, 1.2, 1.2])
    assert overshoot_ratio(early, tail=0.3) == pytest.approx(1.6 / 1.2)
    assert overshoot_ratio(late, tail=0.3) == pytest.approx(1.6 / 1.2)


def test_overshoot_bad_input():
    with pytest.raises(MeasureError, match="no meaning"):
        overshoot_ratio([0.5, 0.2, 0.0, 0.0])
    with pytest.raises(MeasureError, match="NaN"):
        overshoot_ratio([0.0, float("nan"), 1.2, 1.2])
    with pytest.raises(MeasureError, match="points"):
        overshoot_ratio([1.2])
    with pytest.raises(MeasureError, match="tail"):
        overshoot_ratio([0.0, 1.3, 1.2, 1.2], tail=0)


# phase margin

def test_phase_margin_one_pole():
    freq = np.logspace(0, 6, 601)
    gain = 1000 / (1 + 1j * freq / 10)
    pm, ugf = phase_margin(freq, gain)
    assert pm == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000**2 - 1))), abs=0.01)
    assert ugf == pytest.approx(10 * math.sqrt(1000**2 - 1), rel=1e-3)


def test_phase_margin_unwraps_past_180():
    freq = np.logspace(-1, 3, 801)
    gain = 1000 / (1 + 1j * freq) ** 3
    pm, ugf = phase_margin(freq, gain)
    assert ugf == pytest.approx(math.sqrt(99), rel=2e-3)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.1)


def test_phase_margin_bad_loops():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="below 1 already"):
        phase_margin(freq, 0.5 / (1 + 1j * freq))
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin(freq, 1e9 / (1 + 1j * freq))
    with pytest.raises(MeasureError, match="not negative feedback"):
        phase_margin(freq, -1000 / (1 + 1j * freq / 10))


# Tian loop gain

def unilateral_runs(gm, out_admittance, in_admittance):
    total = out_admittance + gm + in_admittance
    rcv_v = out_admittance / total
    drv_v = rcv_v - 1
    v_run = (drv_v, rcv_v, -in_admittance * rcv_v)
    i_run = (1 / total, 1 / total, -in_admittance / total)
    return v_run, i_run


def test_tian_unilateral_loaded():
    freq = np.logspace(0, 6, 7)
    s = 2j * np.pi * freq
    gm = 1e-3 / (1 + s / 1e3)
    out_admittance = 1e-4 + s * 1e-12
    in_admittance = 2e-4 + s * 3e-12
    v_run, i_run = unilateral_runs(gm, out_admittance, in_admittance)
    gain = loop_gain_tian(freq, v_run, i_run)
    assert np.allclose(gain, gm / (out_admittance + in_admittance), rtol=1e-9)
    with pytest.raises(MeasureError):
        loop_gain_tian(freq, i_run, v_run)


def test_tian_passive_network_has_no_loop_gain():
    freq = np.array([1.0, 10.0])
    v_run = (np.full(2, -0.25 + 0j), np.full(2, 0.75 + 0j), np.full(2, -2.5e-4 + 0j))
    i_run = (np.full(2, 750 + 0j), np.full(2, 750 + 0j), np.full(2, -0.25 + 0j))
    assert np.allclose(loop_gain_tian(freq, v_run, i_run), 0, atol=1e-12)


def spice_number(text):
    suffixes = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumkg])?", text.lower())
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def test_tian_against_ngspice(tmp_path):
    deck = os.path.join(CASES, "tian_two_pole.sp")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print("tian: running ngspice on the two-pole loop")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # read the element values from the deck
    with open(deck) as handle:
        text = handle.read()
    value = {name: spice_number(number) for name, number in re.findall(r"(\w+)=(\S+)", "\n".join(re.findall(r"^\.param (.*)$", text, re.M)))}

    # compare with the analytic loop gain
    v_data, i_data = read_wrdata(tmp_path / "stab_v.dat"), read_wrdata(tmp_path / "stab_i.dat")
    freq = scale(v_data)
    gain = loop_gain_tian(freq, tian_columns(v_data), tian_columns(i_data))
    s = 2j * np.pi * freq
    loaded = value["r2"] * value["rin"] / (value["r2"] + value["rin"])
    analytic = value["gm1"] * value["r1"] / (1 + s * value["r1"] * value["c1"]) * value["gm2"] * loaded / (1 + s * loaded * value["c2"])
    error = np.max(np.abs(gain / analytic - 1))
    print(f"tian: largest relative error against the analytic T {error:.2e}")
    assert error < 1e-5

    # Check that a voltage injection alone would miss by the loading of rin.
    drv_v, rcv_v, _ = tian_columns(v_data)
    assert abs(-drv_v[0] / rcv_v[0]) / abs(analytic[0]) == pytest.approx(2.0, rel=1e-2)

    # find the analytic crossing by bisection in log frequency
    def analytic_gain(f):
        s = 2j * np.pi * f
        return value["gm1"] * value["r1"] / (1 + s * value["r1"] * value["c1"]) * value["gm2"] * loaded / (1 + s * loaded * value["c2"])

    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(analytic_gain(middle)) > 1 else (low, middle)
    expected_pm = 180 + math.degrees(np.angle(analytic_gain(low)))

    pm, ugf = phase_margin(freq, gain)
    print(f"tian: PM {pm:.3f} deg at {ugf / 1e3:.2f} kHz, analytic {expected_pm:.3f} deg at {low / 1e3:.2f} kHz")
    assert pm == pytest.approx(expected_pm, abs=0.05)
    assert ugf == pytest.approx(low, rel=2e-3)

    # run the post script on the same files
    post, figures = run_post("stab", tmp_path)
    assert post.returncode == 0, post.stderr
    assert figures["pm_deg"] == pytest.approx(pm, abs=1e-3)
    assert figures["ugf_khz"] == pytest.approx(ugf / 1e3, rel=1e-5)


# post scripts

def test_post_tc(tmp_path):
    centred = TEMPS - 40
    curves = {}
    for code in range(16):
        curves[code] = 1.2 + (code - 5) * 20e-6 * centred - 1e-7 * centred**2
        name = "v(vref)" if code == 8 else f"v(xdut.tap{code})"
        hot, cold = TEMPS >= 25, TEMPS <= 25
        write_wrdata(tmp_path / f"tc_{code:02d}.dat", ["temp-sweep", name], [TEMPS[hot], curves[code][hot]])
        write_wrdata(tmp_path / f"tc_{code:02d}_cold.dat", ["temp-sweep", name], [TEMPS[cold][::-1], curves[code][cold][::-1]])
    result, figures = run_post("tc", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["best_code"] == 5
    assert figures["vref_spread_best_mv"] == pytest.approx(1e-7 * 85**2 * 1e3, rel=1e-6)
    assert figures["tc_best_ppm"] == pytest.approx(1e-7 * 85**2 / (curves[5].mean() * 165) * 1e6, rel=1e-5)
    mid = curves[8]
    assert figures["tc_mid_ppm"] == pytest.approx((mid.max() - mid.min()) / (mid.mean() * 165) * 1e6, rel=1e-5)

    # a point of the cold sweep in another state fails, naming its temperature
    broken = curves[3].copy()
    broken[TEMPS == -15] -= 20e-3
    write_wrdata(tmp_path / "tc_03_cold.dat", ["temp-sweep", "v(xdut.tap3)"], [TEMPS[cold][::-1], broken[cold][::-1]])
    result, figures = run_post("tc", tmp_path)
    assert result.returncode != 0
    assert "code 3" in result.stderr and "-15 C" in result.stderr
    assert not figures
    write_wrdata(tmp_path / "tc_03_cold.dat", ["temp-sweep", "v(xdut.tap3)"], [TEMPS[cold][::-1], curves[3][cold][::-1]])

    os.remove(tmp_path / "tc_07_cold.dat")
    result, figures = run_post("tc", tmp_path)
    assert result.returncode != 0
    assert "tc_07_cold.dat" in result.stderr
    assert not figures


def test_post_line(tmp_path):
    supply = np.arange(3.0, 3.61, 0.05)
    vref = 1.2432 + 60e-6 * (supply - 3.0)
    write_wrdata(tmp_path / "line.dat", ["v-sweep", "v(vref)"], [supply, vref])
    result, figures = run_post("line", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dvref_mv"] == pytest.approx(0.036, rel=1e-4)

    # a point left unconverged fails, naming its supply
    vref[2] = 1.075
    write_wrdata(tmp_path / "line.dat", ["v-sweep", "v(vref)"], [supply, vref])
    result, figures = run_post("line", tmp_path)
    assert result.returncode != 0
    assert "3.1 V" in result.stderr
    assert not figures

    os.remove(tmp_path / "line.dat")
    result, figures = run_post("line", tmp_path)
    assert result.returncode != 0 and "line.dat" in result.stderr


def test_post_trim(tmp_path):
    codes = np.arange(16.0)
    vref = 1.2 + 1.6e-3 * codes
    vref[9:] -= 0.4e-3
    write_wrdata(tmp_path / "trim.dat", ["code", "vref"], [codes, vref])
    result, figures = run_post("trim", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"trim_monotonic": 1, "trim_step_min_mv": pytest.approx(1.2, rel=1e-5)}

    vref[3] = vref[4] + 1e-4
    write_wrdata(tmp_path / "trim.dat", ["code", "v(vref)"], [codes, vref])
    result, figures = run_post("trim", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["trim_monotonic"] == 0


def test_post_startup(tmp_path):
    t = np.arange(0, 400e-6, 0.1e-6)
    source = np.minimum(t / 100e-6, 1.0) * 3.0
    vout = first_order(t, 60e-6, 20e-6)
    vbuf = 1.2 * first_order(t, 70e-6, 20e-6)
    write_wrdata(tmp_path / "startup.dat", ["time", "v(vsrc)", "v(vref)", "v(vrefb)"], [t, source, vout, vbuf])
    result, figures = run_post("startup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(60 + 20 * math.log(100) - 100, abs=0.1)
    assert figures["overshoot"] == pytest.approx(1.0, abs=1e-4)
    assert figures["vrefb_settle_us"] == pytest.approx(70 + 20 * math.log(100) - 100, abs=0.1)
    assert figures["vrefb_overshoot"] == pytest.approx(1.0, abs=1e-4)

    # a record without vrefb fails named
    write_wrdata(tmp_path / "startup.dat", ["time", "v(vsrc)", "v(vref)"], [t, source, vout])
    result, figures = run_post("startup", tmp_path)
    assert result.returncode != 0
    assert "v(vrefb)" in result.stderr

    (tmp_path / "startup.dat").write_text(" time v(vsrc) v(vref)\n 0 0 0\n 1e-6 0.1 garbled\n")
    result, figures = run_post("startup", tmp_path)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def mtrim_record(levels, hold=50e-6, start=200e-6, step=0.1e-6):
    """vrefb holding each code's level for one hold, settling in 3 us after each change."""
    t = np.arange(0, start + len(levels) * hold + step / 2, step)
    v = np.full_like(t, levels[0])
    for code in range(1, len(levels)):
        change = start + code * hold
        after = t >= change
        v[after] = levels[code] + (levels[code - 1] - levels[code]) * np.exp(-(t[after] - change) / 1e-6)
    return t, v


def test_post_mtrim(tmp_path):
    levels = 1.42 + 2.5e-3 * np.arange(64)
    t, v = mtrim_record(levels)
    write_wrdata(tmp_path / "mtrim.dat", ["time", "v(vrefb)"], [t, v])
    result, figures = run_post("mtrim", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["mtrim_monotonic"] == 1
    assert figures["mtrim_step_min_mv"] == pytest.approx(2.5, abs=1e-3)
    assert figures["vrefb_code63_v"] == pytest.approx(levels[-1], abs=1e-6)

    # one step down is caught
    levels[40] = levels[39] - 1e-4
    t, v = mtrim_record(levels)
    write_wrdata(tmp_path / "mtrim.dat", ["time", "v(vrefb)"], [t, v])
    result, figures = run_post("mtrim", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["mtrim_monotonic"] == 0

    # a record that stops before the last code fails
    keep = t < 200e-6 + 63.5 * 50e-6
    write_wrdata(tmp_path / "mtrim.dat", ["time", "v(vrefb)"], [t[keep], v[keep]])
    result, figures = run_post("mtrim", tmp_path)
    assert result.returncode != 0
    assert "before the last code" in result.stderr


def test_post_dip(tmp_path):
    t = np.arange(0, 400e-6, 0.05e-6)
    source = dip_source(t)
    vout = np.where(t < 200e-6, 1.2, first_order(t, 220e-6, 10e-6))
    write_wrdata(tmp_path / "dip.dat", ["time", "v(vsrc)", "v(vref)"], [t, source, vout])
    result, figures = run_post("dip", tmp_path)
    assert result.returncode == 0, result.stderr
    back = 211e-6 + (3.0 - 1.5) / 1.8 * 1e-6
    assert figures["recover_us"] == pytest.approx((220e-6 + 10e-6 * math.log(100) - back) * 1e6, abs=0.1)

    (tmp_path / "dip.dat").write_text(" time v(vsrc) v(vref)\n 0 0 0\n 1e-6 0.1 garbled\n")
    result, figures = run_post("dip", tmp_path)
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_post_usage(tmp_path):
    result, _ = run_post("spectrum", tmp_path)
    assert result.returncode == 2


# gm/ID lookup

def test_gmid_lookup_uses_strong_inversion_branch(tmp_path):
    vgs = np.round(np.arange(0.2, 2.5001, 0.01), 2)
    ratio = np.where(vgs < 0.5, 30 - 40 * (vgs - 0.2), np.where(vgs < 0.7, 18 + 10 * (vgs - 0.5), 20 * np.exp(-2 * (vgs - 0.7))))
    id_w = 1e-9 * np.exp(3 * vgs)
    table = np.column_stack([vgs, id_w * 20, ratio * id_w * 20, id_w, np.full_like(vgs, 0.8), ratio, id_w, np.full_like(vgs, 100.0)])
    gmid.write_table(gmid.table_path(tmp_path, "nfet", 4, 27), table, "nfet", 4, 27)

    id_w_found, vgs_found = gmid.lookup("nfet", 4, 27, 10, folder=tmp_path)
    expected_vgs = 0.7 + math.log(2) / 2
    assert vgs_found == pytest.approx(expected_vgs, abs=2e-3)
    assert id_w_found == pytest.approx(1e-9 * math.exp(3 * expected_vgs), rel=1e-2)
    with pytest.raises(gmid.TableError, match="outside"):
        gmid.lookup("nfet", 4, 27, 25, folder=tmp_path)
    with pytest.raises(gmid.TableError, match="not swept"):
        gmid.lookup("nfet", 3, 27, 10, folder=tmp_path)
    with pytest.raises(gmid.TableError, match="no table"):
        gmid.lookup("pfet", 4, 27, 10, folder=tmp_path)


# noise post


def test_noise_ranks_devices_and_blocks(tmp_path, capsys):
    from abecurve import post

    freq = np.array([100.0, 1000.0, 10000.0])
    rows = {
        "onoise.m.xdut.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5": 300e-9,
        "onoise.m.xdut.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5.id": 100e-9,
        "onoise.m.xdut.xctat.xmn6.msky130_fd_pr__nfet_g5v0d10v5": 40e-9,
        "onoise_r.xdut.xoutput.xr2_1.rbody": 400e-9,
        "onoise_r.xdut.xoutput.xr2_1.rbody_thermal": 20e-9,
        "onoise_q.xdut.xptat.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40": 100e-9,
        "onoise_q.xdut.xptat.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic": 90e-9,
    }
    total = math.sqrt(sum(v ** 2 for k, v in rows.items() if not k.endswith((".id", "_thermal", "_ic"))))
    names = ["frequency", *rows, "onoise_spectrum"]
    columns = [freq, *(np.full(3, v) for v in rows.values()), np.full(3, total)]
    write_wrdata(str(tmp_path / "noise.dat"), names, columns)

    post.noise(str(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    devices = [line.split(":")[0].strip() for line in lines[1:4]]
    assert devices == ["r.xdut.xoutput.xr2_1.rbody", "m.xdut.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5", "q.xdut.xptat.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40"]
    assert "400.0 nV/rtHz" in lines[1]
    blocks = [line.split(":")[0].strip() for line in lines if line.startswith("  x")]
    assert blocks[:3] == ["xoutput", "xptat", "xctat"]


def test_noise_rejects_missing_and_negative(tmp_path):
    from abecurve import post

    with pytest.raises(MeasureError):
        post.noise(str(tmp_path))
    freq = np.array([100.0, 1000.0, 10000.0])
    names = ["frequency", "onoise.m.xdut.xtrim.xs1.msky130_fd_pr__nfet_g5v0d10v5", "onoise_spectrum"]
    write_wrdata(str(tmp_path / "noise.dat"), names, [freq, np.full(3, -1e-9), np.full(3, 1e-7)])
    with pytest.raises(MeasureError, match="negative"):
        post.noise(str(tmp_path))


def test_noise_names_an_undefined_switch(tmp_path, capsys):
    from abecurve import post

    freq = np.array([100.0, 1000.0, 10000.0])
    names = ["frequency", "onoise.m.xdut.xtrim.xs1.msky130_fd_pr__nfet_g5v0d10v5", "onoise.m.xdut.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5", "onoise.m.xdut.xptat.xmn1b.msky130_fd_pr__nfet_g5v0d10v5", "onoise_spectrum"]
    write_wrdata(str(tmp_path / "noise.dat"), names, [freq, np.full(3, np.nan), np.full(3, 3e-7), np.full(3, 4e-7), np.full(3, 5e-7)])
    post.noise(str(tmp_path))
    out = capsys.readouterr().out
    assert "undefined noise (negative thermal noise of an on switch): m.xdut.xtrim.xs1" in out
    assert out.index("xmn1b") < out.index("xmn1a")
    write_wrdata(str(tmp_path / "noise.dat"), names, [freq, np.full(3, np.nan), np.full(3, np.nan), np.full(3, 4e-7), np.full(3, 5e-7)])
    with pytest.raises(MeasureError, match="most devices"):
        post.noise(str(tmp_path))


# phase margin at every unity crossing

def test_crossing_margins_one_pole_matches_phase_margin():
    freq = np.logspace(0, 6, 601)
    gain = 1000 / (1 + 1j * freq / 10)
    ((at, margin),) = crossing_margins(freq, gain)
    pm, ugf = phase_margin(freq, gain)
    assert margin == pytest.approx(pm, abs=0.01)
    assert at == pytest.approx(ugf, rel=1e-6)


def test_crossing_margins_band_loop_through_a_capacitor():
    # a differentiator into two poles: 10 times s/(1 + s)(1 + s/100), rising through 1 near
    # 0.1 and falling near 1000, with a lead of almost 90 degrees below and a lag above
    freq = np.logspace(-3, 5, 1601)
    s = 1j * freq
    gain = 10 * s / ((1 + s) * (1 + s / 100))
    margins = crossing_margins(freq, gain)
    assert len(margins) == 2
    (low, low_margin), (high, high_margin) = margins
    assert low == pytest.approx(0.1005, rel=2e-3)
    assert low_margin == pytest.approx(180 - (90 - math.degrees(math.atan(0.1005))), abs=0.1)
    high_phase = 90 - math.degrees(math.atan(high)) - math.degrees(math.atan(high / 100))
    assert high_margin == pytest.approx(180 + high_phase, abs=0.1)
    assert worst_margin(freq, gain) == pytest.approx((min(low_margin, high_margin), high if high_margin < low_margin else low))


def test_worst_margin_either_order():
    # the same band loop with its worst crossing on the way down, then on the way up
    freq = np.logspace(-3, 5, 1601)
    s = 1j * freq
    falling_worst = 10 * s / ((1 + s) * (1 + s / 100) * (1 + s / 300) ** 2)
    rising_worst = 30 * s**2 / ((1 + s) ** 2 * (1 + s / 100))
    for gain, side in ((falling_worst, 1), (rising_worst, 0)):
        margins = crossing_margins(freq, gain)
        assert len(margins) == 2
        margin, at = worst_margin(freq, gain)
        assert (at, margin) == margins[side]
        assert margin < margins[1 - side][1] - 50


def test_crossing_margins_positive_feedback_fails():
    freq = np.logspace(-3, 5, 801)
    s = 1j * freq
    with pytest.raises(MeasureError, match="not negative feedback"):
        crossing_margins(freq, -1000 / (1 + s / 10))
    with pytest.raises(MeasureError, match="not negative feedback"):
        crossing_margins(freq, -10 * s / ((1 + s) * (1 + s / 100)))


def test_crossing_margins_bad_input():
    freq = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never passes"):
        crossing_margins(freq, 0.5 / (1 + 1j * freq))
    with pytest.raises(MeasureError, match="never passes"):
        crossing_margins(freq, 1e9 / (1 + 1j * freq))
    with pytest.raises(MeasureError, match="NaN"):
        crossing_margins(freq, np.where(freq > 100, np.nan, 1000 / (1 + 1j * freq)))
    with pytest.raises(MeasureError):
        crossing_margins(freq[::-1], 1000 / (1 + 1j * freq))
    with pytest.raises(MeasureError):
        crossing_margins(freq[:-1], 1000 / (1 + 1j * freq))
