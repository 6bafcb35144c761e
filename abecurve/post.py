"""Bench post-processing

Files read from $SIGNOFF_DIR, each written by wrdata with wr_vecnames and wr_singlescale:

| KIND | File | Columns |
|---|---|---|
| tc | tc_00.dat to tc_15.dat | temp-sweep, v(vref) |
| line | line.dat | v-sweep, v(vref) |
| trim | trim.dat | code, vref in V (one row per code, first column is the scale) |
| startup | startup.dat | time, v(vsrc), v(vref), v(vrefb) |
| mtrim | mtrim.dat | time, v(vrefb), the magnitude code counting up one code each MTRIM_HOLD from MTRIM_START |
| dip | dip.dat | time, v(vsrc), v(vref) |
| stab | stab_v.dat, stab_i.dat | frequency, v(drv), v(rcv), i(vprobe) |
| noise | noise.dat | frequency, onoise_spectrum and every onoise.DEVICE vector of the noise1 plot |
"""

import os
import sys

import numpy as np

from abecurve.measure import (
    MeasureError,
    best_code,
    box_tc_ppm,
    loop_gain_tian,
    overshoot_ratio,
    phase_margin,
    read_wrdata,
    recover_time,
    scale,
    settle_time,
    sweep_break,
    tian_columns,
    trim_steps,
    vector,
)

CODES = 16
MID_CODE = 8
STARTUP_THRESHOLD = 3.0
MTRIM_CODES = 64
MTRIM_START = 200e-6
MTRIM_HOLD = 50e-6
# vrefb is read as its mean over the last part of each code's hold, because a code change
# kicks vref through the input pair's gate capacitance and the reference takes tens of
# microseconds to settle again
MTRIM_WINDOW = 5e-6
# a point farther than this from the curve of the points solved before it is another state
SWEEP_TOLERANCE = 0.2e-3


def _figure(name, value):
    print(f"{name} = {value:.6g}")


def tc_sweeps(folder, code):
    """Vref against temperature at one code, one (temp, vref) pair a sweep, each in the order it was solved."""
    # code 8 is the selected path itself, every other code its tap
    name = "v(vref)" if code == MID_CODE else f"v(xdut.tap{code})"
    sweeps = []
    for suffix in ("", "_cold"):
        path = os.path.join(folder, f"tc_{code:02d}{suffix}.dat")
        data = read_wrdata(path)
        sweeps.append((np.real(scale(data)), np.real(vector(data, name, path))))
    return sweeps


def tc_curve(folder, code):
    """Vref against temperature at one code, from the sweeps up and down from the corner."""
    sweeps = tc_sweeps(folder, code)
    temp = np.concatenate([sweep for sweep, _ in sweeps])
    vref = np.concatenate([values for _, values in sweeps])
    temp, index = np.unique(temp, return_index=True)
    return temp, vref[index]


def check_tc_sweeps(folder, code):
    """Fail on the first point of either sweep that leaves the curve, naming its temperature."""
    for temp, vref in tc_sweeps(folder, code):
        bad = sweep_break(temp, vref, SWEEP_TOLERANCE)
        if bad is not None:
            raise MeasureError(f"code {code}: the point at {bad:g} C leaves the curve of the points before it "
                               f"by more than {SWEEP_TOLERANCE * 1e3:g} mV, so the sweep did not converge there "
                               "or found another state")


def tc(folder):
    tc_by_code = {}
    curves = {}
    for code in range(CODES):
        check_tc_sweeps(folder, code)
        temp, vref = tc_curve(folder, code)
        tc_by_code[code] = box_tc_ppm(temp, vref)
        curves[code] = vref

    code, tc_best = best_code(tc_by_code)
    spread = curves[code].max() - curves[code].min()
    _figure("tc_best_ppm", tc_best)
    _figure("best_code", code)
    _figure("tc_mid_ppm", tc_by_code[MID_CODE])
    _figure("vref_spread_best_mv", spread * 1e3)


def line(folder):
    path = os.path.join(folder, "line.dat")
    data = read_wrdata(path)
    supply, vref = np.real(scale(data)), np.real(vector(data, "v(vref)", path))
    bad = sweep_break(supply, vref, SWEEP_TOLERANCE)
    if bad is not None:
        raise MeasureError(f"the point at {bad:g} V leaves the curve of the points before it by more than "
                           f"{SWEEP_TOLERANCE * 1e3:g} mV, so the sweep did not converge there or found another state")
    _figure("dvref_mv", (vref.max() - vref.min()) * 1e3)


def trim(folder):
    path = os.path.join(folder, "trim.dat")
    data = read_wrdata(path)
    if len(data) < 2:
        raise MeasureError(f"{path}: needs a code column and a vref column")
    codes = scale(data)
    try:
        vref = vector(data, "v(vref)", path)
    except MeasureError:
        vref = list(data.values())[1]
    if np.iscomplexobj(vref):
        raise MeasureError(f"{path}: vref is complex")
    if np.any(np.abs(codes - np.round(codes)) > 1e-6):
        raise MeasureError(f"{path}: first column holds non-integer codes")

    monotonic, step = trim_steps(codes, vref)
    _figure("trim_monotonic", int(monotonic))
    _figure("trim_step_min_mv", step * 1e3)


def startup(folder):
    path = os.path.join(folder, "startup.dat")
    data = read_wrdata(path)
    seconds = settle_time(scale(data), vector(data, "v(vsrc)", path), vector(data, "v(vref)", path), threshold=STARTUP_THRESHOLD)
    _figure("settle_us", seconds * 1e6)
    _figure("overshoot", overshoot_ratio(vector(data, "v(vref)", path)))
    seconds = settle_time(scale(data), vector(data, "v(vsrc)", path), vector(data, "v(vrefb)", path), threshold=STARTUP_THRESHOLD)
    _figure("vrefb_settle_us", seconds * 1e6)
    _figure("vrefb_overshoot", overshoot_ratio(vector(data, "v(vrefb)", path)))


def mtrim(folder):
    path = os.path.join(folder, "mtrim.dat")
    data = read_wrdata(path)
    time, vrefb = np.real(scale(data)), np.real(vector(data, "v(vrefb)", path))
    end = MTRIM_START + MTRIM_CODES * MTRIM_HOLD
    if time[-1] < end - 1e-9:
        raise MeasureError(f"{path}: the record ends at {time[-1] * 1e6:g} us, before the last code ends at {end * 1e6:g} us")

    levels = []
    for code in range(MTRIM_CODES):
        stop = MTRIM_START + (code + 1) * MTRIM_HOLD
        window = (time > stop - MTRIM_WINDOW) & (time <= stop)
        if window.sum() < 2:
            raise MeasureError(f"{path}: fewer than two points in the last {MTRIM_WINDOW * 1e6:g} us of code {code}")
        levels.append(float(np.mean(vrefb[window])))
    steps = np.diff(levels)
    _figure("mtrim_monotonic", int(np.all(steps > 0)))
    _figure("mtrim_step_min_mv", steps.min() * 1e3)
    _figure("mtrim_step_max_mv", steps.max() * 1e3)
    _figure("vrefb_code0_v", levels[0])
    _figure("vrefb_code63_v", levels[-1])


def dip(folder):
    path = os.path.join(folder, "dip.dat")
    data = read_wrdata(path)
    seconds = recover_time(scale(data), vector(data, "v(vsrc)", path), vector(data, "v(vref)", path), threshold=STARTUP_THRESHOLD)
    _figure("recover_us", seconds * 1e6)


def stab(folder):
    runs = []
    for name in ("stab_v.dat", "stab_i.dat"):
        path = os.path.join(folder, name)
        data = read_wrdata(path)
        runs.append((path, scale(data), tian_columns(data, path)))

    (path_v, freq_v, v_run), (path_i, freq_i, i_run) = runs
    if freq_v.shape != freq_i.shape or not np.allclose(freq_v, freq_i, rtol=1e-6):
        raise MeasureError(f"{path_v} and {path_i} have different frequency points")

    pm, ugf = phase_margin(freq_v, loop_gain_tian(freq_v, v_run, i_run))
    _figure("pm_deg", pm)
    _figure("ugf_khz", ugf / 1e3)


def noise(folder, at_hz=1e3, shown=6):
    path = os.path.join(folder, "noise.dat")
    data = read_wrdata(path, allow_nan=True)
    freq = scale(data)
    index = int(np.argmin(np.abs(freq - at_hz)))
    if abs(freq[index] - at_hz) > 1e-6 * at_hz:
        raise MeasureError(f"{path}: no point at {at_hz:g} Hz")

    # keep one total per device, not its separate noise sources
    names = {name for name in data if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        if name.rpartition(".")[0] in names or name.rpartition("_")[0] in names:
            continue
        devices[name[len("onoise."):]] = float(np.real(data[name][index]))
    if not devices:
        raise MeasureError(f"{path}: no per-device noise vectors")
    total = float(np.real(vector(data, "onoise_spectrum", path)[index]))
    if not np.isfinite(total) or total <= 0:
        raise MeasureError(f"{path}: the total output noise is undefined")

    # The kit gives a fully-on 5 V NMOS negative thermal noise, which ngspice writes as NaN.
    # Such a device is named and left out of the ranking; the total then reads low by its term.
    undefined = sorted(name for name, value in devices.items() if not np.isfinite(value))
    if any(value < 0 for value in devices.values()):
        raise MeasureError(f"{path}: negative noise density from a device")
    if len(undefined) > len(devices) // 2:
        raise MeasureError(f"{path}: noise is undefined for most devices")
    for name in undefined:
        print(f"undefined noise (negative thermal noise of an on switch): {name}")
        del devices[name]
    print(f"largest contributors at {at_hz:g} Hz, of {total * 1e9:.1f} nV/rtHz in all:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:shown]:
        print(f"  {name}: {value * 1e9:.1f} nV/rtHz ({100 * value ** 2 / total ** 2:.1f}% of the power)")

    # sum the power of each block
    blocks = {}
    for name, value in devices.items():
        parts = name.split(".")
        block = parts[2] if len(parts) > 3 and parts[1] == "xdut" else name
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    print("by block:")
    for block, power in sorted(blocks.items(), key=lambda item: -item[1]):
        print(f"  {block}: {np.sqrt(power) * 1e9:.1f} nV/rtHz ({100 * power / total ** 2:.1f}% of the power)")


KINDS = {"tc": tc, "line": line, "trim": trim, "startup": startup, "dip": dip, "stab": stab, "noise": noise, "mtrim": mtrim}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m abecurve.post {{{'|'.join(KINDS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        KINDS[argv[0]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
