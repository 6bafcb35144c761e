"""Bench measurements"""

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path, allow_nan=False):
    """Read a file written by ngspice's wrdata with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays keyed by vector name, scale first. A name
    written on two neighbouring columns is a complex vector (real, imaginary),
    which is how ngspice writes AC results. NaN fails unless allow_nan is set,
    for tables whose caller reports each undefined vector itself.
    """
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header row
    header_line, names = lines[0]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: line {header_line} holds numbers, not vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header row but no data")

    # data rows
    width = len(lines[1][1])
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}: line {number}: non-numeric field {bad!r}") from None
        if not all(math.isfinite(value) or allow_nan and math.isnan(value) for value in row):
            raise MeasureError(f"{path}: line {number}: NaN or infinite value")
        rows.append(row)
    table = np.array(rows, dtype=float)

    return _name_columns(path, names, table)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _name_columns(path, names, table):
    width = table.shape[1]
    scale_name = names[0]
    data = {scale_name: table[:, 0]}

    # one name for each column of a complex pair
    if width == len(names):
        column = 1
        while column < width:
            name = names[column]
            paired = column + 1 < width and names[column + 1] == name
            if name == scale_name and not paired:
                # Without wr_singlescale every vector carries its own scale column.
                if not np.allclose(table[:, column], table[:, 0], rtol=1e-7, atol=0.0):
                    raise MeasureError(f"{path}: column {column + 1} repeats the scale name {name!r} with other values")
                column += 1
                continue
            if name in data:
                raise MeasureError(f"{path}: vector {name!r} appears twice")
            if paired:
                data[name] = table[:, column] + 1j * table[:, column + 1]
                column += 2
            else:
                data[name] = table[:, column]
                column += 1
        return data

    # one name for each complex vector
    if len(names) > 1 and width == 2 * len(names) - 1:
        for index, name in enumerate(names[1:]):
            if name in data:
                raise MeasureError(f"{path}: vector {name!r} appears twice")
            column = 1 + 2 * index
            data[name] = table[:, column] + 1j * table[:, column + 1]
        return data

    raise MeasureError(f"{path}: header names {len(names)} vectors but rows have {width} fields")


def _aliases(name):
    name = name.lower()
    found = {name}
    if name.startswith("v(") and name.endswith(")"):
        found.add(name[2:-1])
    elif name.startswith("i(") and name.endswith(")"):
        found.add(name[2:-1] + "#branch")
    elif name.endswith("#branch"):
        found.add("i(" + name[:-7] + ")")
    else:
        found.add("v(" + name + ")")
    return found


def vector(data, name, source="data"):
    """Return the vector called name, accepting v(x) for x and i(x) for x#branch."""
    wanted = _aliases(name)
    for key, values in data.items():
        if key.lower() in wanted:
            return values
    raise MeasureError(f"{source}: no vector {name} among {', '.join(data)}")


def scale(data):
    return next(iter(data.values()))


# argument checks

def _numeric_array(values, what, kind, minimum):
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a {'real ' if kind is float else ''}numeric vector") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional")
    if array.size < minimum:
        raise MeasureError(f"{what} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinite values")
    return array


def _real_array(values, what, minimum=2):
    return _numeric_array(values, what, float, minimum)


def _complex_array(values, what, minimum=2):
    return _numeric_array(values, what, complex, minimum)


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        listed = ", ".join(f"{name} {size}" for name, size in sizes.items())
        raise MeasureError(f"lengths differ: {listed}")


def _increasing(array, what):
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")


# sweeps solved point by point

def sweep_break(sweep, values, tolerance):
    """First point of a sweep, in the order it was solved, that leaves the curve of the points before it.

    The third point is checked against the line through the first two, and every later point
    against the quadratic through the three before it. Returns the sweep value of that point,
    or None when every point lies within tolerance.
    """
    sweep = _real_array(sweep, "sweep", minimum=1)
    values = _real_array(values, "values", minimum=1)
    _same_length(sweep=sweep, values=values)
    if not tolerance > 0:
        raise MeasureError("the tolerance must be positive")
    for index in range(2, sweep.size):
        before = slice(max(0, index - 3), index)
        order = min(2, index - 1)
        guess = np.polyval(np.polyfit(sweep[before], values[before], order), sweep[index])
        if abs(values[index] - guess) > tolerance:
            return float(sweep[index])
    return None


# temperature coefficient

def box_tc_ppm(temp, vref):
    """Box-method TC in ppm/C."""
    temp = _real_array(temp, "temperature")
    vref = _real_array(vref, "vref")
    _same_length(temperature=temp, vref=vref)
    span = temp.max() - temp.min()
    if span <= 0:
        raise MeasureError("temperature sweep has zero span")
    mean = vref.mean()
    if mean == 0:
        raise MeasureError("vref has zero mean")
    return float((vref.max() - vref.min()) / (abs(mean) * span) * 1e6)


def best_code(tc_by_code):
    """Return (code, tc) with the smallest TC, the lowest code on a tie."""
    if not tc_by_code:
        raise MeasureError("no trim codes given")
    for code, tc in tc_by_code.items():
        if not math.isfinite(tc):
            raise MeasureError(f"code {code} has TC {tc}")
    code = min(tc_by_code, key=lambda key: (tc_by_code[key], key))
    return code, tc_by_code[code]


def trim_steps(codes, vref):
    """Return (monotonic, smallest absolute step in V) of vref over increasing code."""
    codes = _real_array(codes, "codes")
    vref = _real_array(vref, "vref")
    _same_length(codes=codes, vref=vref)
    order = np.argsort(codes, kind="stable")
    codes, vref = codes[order], vref[order]
    if np.any(np.diff(codes) == 0):
        raise MeasureError("a trim code appears twice")
    steps = np.diff(vref)
    signs = np.sign(steps)
    monotonic = bool(signs[0] != 0 and np.all(signs == signs[0]))
    return monotonic, float(np.abs(steps).min())


# start-up

def settle_time(t, vsource, vout, threshold=3.0, band=0.01):
    """Seconds from the supply source reaching threshold until vout stays within band of its final value."""
    t = _real_array(t, "time", minimum=3)
    vsource = _real_array(vsource, "supply source")
    vout = _real_array(vout, "output")
    _same_length(time=t, source=vsource, output=vout)
    _increasing(t, "time")
    if band <= 0:
        raise MeasureError("settling band must be positive")

    # Count a source within 1 uV of the threshold as reaching it, because at
    # the low-supply corner the source ends its ramp exactly on the threshold.
    reached = np.nonzero(vsource >= threshold - 1e-6)[0]
    if reached.size == 0:
        raise MeasureError(f"supply source never reaches {threshold:g} V (peak {vsource.max():.6g} V)")
    k = reached[0]
    if k == 0:
        start = t[0]
    else:
        fraction = (threshold - vsource[k - 1]) / (vsource[k] - vsource[k - 1])
        start = t[k - 1] + min(max(fraction, 0.0), 1.0) * (t[k] - t[k - 1])

    # check the output has settled
    final = vout[-1]
    if final == 0:
        raise MeasureError("output ends at 0 V, so a relative band has no meaning")
    tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
    drift = vout[tail].max() - vout[tail].min()
    if drift > band / 10 * abs(final):
        raise MeasureError(
            f"output not settled: it moves {drift:.3g} V over the last 5% of the run, limit {band / 10 * abs(final):.3g} V"
        )

    # find the last exit from the band
    error = vout - final
    limit = band * abs(final)
    outside = np.nonzero(np.abs(error) > limit)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    edge = limit if error[k] > 0 else -limit
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    leave = t[k] + fraction * (t[k + 1] - t[k])
    return float(max(leave - start, 0.0))



def recover_time(t, vsource, vout, threshold=3.0, band=0.01):
    """Seconds from the supply source coming back through threshold after its first dip below it until vout stays within band."""
    t = _real_array(t, "time", minimum=3)
    vsource = _real_array(vsource, "supply source")
    _same_length(time=t, source=vsource)

    # find the first fall below the threshold after the source has reached it
    above = np.nonzero(vsource >= threshold - 1e-6)[0]
    if above.size == 0:
        raise MeasureError(f"supply source never reaches {threshold:g} V (peak {vsource.max():.6g} V)")
    below = np.nonzero(vsource[above[0]:] < threshold - 1e-6)[0]
    if below.size == 0:
        raise MeasureError(f"supply source never dips below {threshold:g} V once it has reached it")
    k = above[0] + below[0]
    return settle_time(t[k:], vsource[k:], _real_array(vout, "output")[k:], threshold=threshold, band=band)


def overshoot_ratio(vout, tail=0.05):
    """Peak of vout over its final value, the final value being the mean of the last tail of the points."""
    vout = _real_array(vout, "output", minimum=3)
    if not 0 < tail < 1:
        raise MeasureError("tail must lie between 0 and 1")
    count = max(1, int(round(tail * vout.size)))
    final = float(vout[-count:].mean())
    if final <= 0:
        raise MeasureError(f"output ends at {final:.3g} V, so a peak over it has no meaning")
    return float(vout.max() / final)


# loop stability

def tian_columns(data, source="data"):
    """Pick (v(drv), v(rcv), i(vprobe)) from one probe run read by read_wrdata."""
    return tuple(vector(data, name, source) for name in ("v(drv)", "v(rcv)", "i(vprobe)"))


def loop_gain_tian(freq, v_run, i_run):
    """Loop gain T from Tian's double injection, positive real at low frequency for negative feedback.

    v_run and i_run are each (v(drv), v(rcv), i(vprobe)): v_run with Vprobe
    ac 1 and Iprobe ac 0, i_run with Vprobe ac 0 and Iprobe ac 1. Vprobe runs
    from rcv to drv and Iprobe feeds drv. The method and its two-port result
    are in M. Tian, V. Visvanathan, J. Hantgan and K. Kundert, "Striving for
    small-signal stability", IEEE Circuits and Devices Magazine, 2001.
    """
    freq = _real_array(freq, "frequency")
    _increasing(freq, "frequency")
    if len(v_run) != 3 or len(i_run) != 3:
        raise MeasureError("each probe run needs v(drv), v(rcv) and i(vprobe)")
    drv_v, rcv_v, probe_v = (_complex_array(values, f"voltage run {name}") for values, name in zip(v_run, ("v(drv)", "v(rcv)", "i(vprobe)")))
    drv_i, rcv_i, probe_i = (_complex_array(values, f"current run {name}") for values, name in zip(i_run, ("v(drv)", "v(rcv)", "i(vprobe)")))
    _same_length(frequency=freq, drv_v=drv_v, rcv_v=rcv_v, probe_v=probe_v, drv_i=drv_i, rcv_i=rcv_i, probe_i=probe_i)

    # check each run is the injection it claims
    scale_v = np.maximum(np.abs(drv_v), np.abs(rcv_v))
    if np.any(np.abs(rcv_v - drv_v - 1) > 1e-3 + 1e-6 * scale_v):
        raise MeasureError("voltage run: v(rcv) - v(drv) is not 1, so Vprobe is not ac 1 there")
    scale_i = np.maximum(np.abs(drv_i), np.abs(rcv_i))
    if np.any(np.abs(rcv_i - drv_i) > 1e-3 + 1e-6 * scale_i):
        raise MeasureError("current run: v(rcv) differs from v(drv), so Vprobe is not ac 0 there")
    if np.any(rcv_v == 0) or np.any(probe_i == 0):
        raise MeasureError("probe run gives zero v(rcv) or i(vprobe), so the loop is not broken at the probe")

    # Middlebrook's voltage and current gains, combined as Tian's two-port return ratio
    voltage_gain = -drv_v / rcv_v
    current_gain = -(1 + probe_i) / probe_i
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("loop gain is singular at some frequency")
    return (voltage_gain * current_gain - 1) / denominator


def _loop_arrays(freq, T):
    """Frequency and loop gain as arrays, checked for one loop-gain sweep."""
    freq = _real_array(freq, "frequency")
    gain = _complex_array(T, "loop gain")
    _same_length(frequency=freq, loop_gain=gain)
    _increasing(freq, "frequency")
    if freq[0] <= 0:
        raise MeasureError("frequency must be positive")
    return freq, gain


def phase_margin(freq, T):
    """Return (phase margin in degrees, unity-gain frequency in Hz) of loop gain T."""
    freq, gain = _loop_arrays(freq, T)

    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at {freq[0]:.3g} Hz, below 1 already")

    # A loop with a dominant pole below the sweep can start near -90 degrees,
    # so only a phase beyond 90 degrees is taken as positive feedback.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError(f"phase of T is {phase[0]:.1f} degrees at {freq[0]:.3g} Hz, so the loop is not negative feedback")

    # interpolate the first crossing in log frequency
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    log_f = np.log10(freq[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    ugf = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + crossing_phase), float(ugf)


def crossing_margins(freq, T):
    """Phase margin at every frequency where |T| passes through 1, as (frequency in Hz, degrees).

    A loop closed through a capacitor has |T| below 1 at low frequency and above 1 in a
    band, so it crosses 1 on the way up as well as on the way down. The margin at each
    crossing is 180 degrees less the phase's distance from 0, taken the short way round,
    so a lead counts like a lag of the same size. T must lie within 90 degrees of the
    positive real axis where it is largest.
    """
    freq, gain = _loop_arrays(freq, T)

    # negative feedback has T near the positive real axis where it is largest
    log_m = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    peak = int(np.argmax(log_m))
    if abs((phase[peak] + 180) % 360 - 180) > 90:
        raise MeasureError(f"phase of T is {phase[peak]:.1f} degrees at its largest, {freq[peak]:.3g} Hz, so the loop is not negative feedback")
    margins = []
    for k in np.nonzero(np.sign(log_m[1:]) != np.sign(log_m[:-1]))[0]:
        fraction = log_m[k] / (log_m[k] - log_m[k + 1])
        at = 10 ** (np.log10(freq[k]) + fraction * (np.log10(freq[k + 1]) - np.log10(freq[k])))
        crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
        wrapped = (crossing_phase + 180) % 360 - 180
        margins.append((float(at), float(180 - abs(wrapped))))
    if not margins:
        raise MeasureError(f"|T| never passes through 1 between {freq[0]:.3g} and {freq[-1]:.3g} Hz")
    return margins


def worst_margin(freq, T):
    """The smallest phase margin over every unity crossing, as (degrees, frequency in Hz)."""
    at, margin = min(crossing_margins(freq, T), key=lambda item: item[1])
    return margin, at
