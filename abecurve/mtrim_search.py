"""Magnitude trim search"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from abecurve.measure import MeasureError, box_tc_ppm, read_wrdata, scale, sweep_break, vector
from abecurve.probe import ROOT, ProbeError, build_deck, parse_subckts, resistor_chains, run_environment, run_ngspice

TARGET = 1.5
MID_CODE = 32
CODES = 64
TC_MID_CODE = 8
# A string step is one unit, and five sigma of the unit's mismatch is under 20%.
STEP_FLOOR = 0.8
POINT_DECK = ROOT / "benches" / "vrefb_point.sp"
TC_DECK = ROOT / "benches" / "vrefb_tc.sp"
TIMEOUT = 1800
# a point farther than this from the curve of the points solved before it is another state
SWEEP_TOLERANCE = 0.2e-3


class SearchError(Exception):
    pass


def string_units(netlist_text):
    """Units of the feedback string below its lowest tap, between taps and above its highest."""
    subckts = parse_subckts(netlist_text)
    if "bgr_fb" not in subckts:
        raise SearchError("the simulated netlist has no bgr_fb")
    chains = resistor_chains(subckts["bgr_fb"])

    def chain(first, second):
        count = chains.get((first, second), chains.get((second, first)))
        if count is None:
            raise SearchError(f"bgr_fb: no series chain between {first} and {second}")
        return count

    below = chain("vss", f"mtap{CODES - 1}")
    between = [chain(f"mtap{k + 1}", f"mtap{k}") for k in range(CODES - 1)]
    above = chain("mtap0", "vrefb")
    return below, between, above


def nominal_gain(units):
    """G(m) of the string's nominal unit counts, one value a code."""
    below, between, above = units
    total = below + sum(between) + above
    lower = [below + sum(between[code:]) for code in range(CODES)]
    return np.array([total / count for count in lower])


def computed_code(vrefb_mid, gain):
    """The code whose nominal gain brings vrefb nearest the target, from vrefb at mid code."""
    wanted = gain[MID_CODE] * TARGET / vrefb_mid
    return int(np.argmin(np.abs(gain - wanted)))


def sure_step(gain, code, level):
    """A step of vrefb next to a code that no part's string falls short of."""
    steps = [abs(gain[other] - gain[code]) * level for other in (code - 1, code + 1) if 0 <= other < CODES]
    return STEP_FLOOR * min(steps)


def search(measure, gain):
    """Codes a tester tries (mid, computed, nearer neighbour) and the one it keeps."""
    points = {MID_CODE: measure(MID_CODE)}
    code = computed_code(points[MID_CODE], gain)
    if code not in points:
        points[code] = measure(code)

    # Within half a step that every part's string exceeds, no other code can be nearer,
    # so the neighbour is read only outside it.
    level = points[MID_CODE] / gain[MID_CODE]
    if abs(points[code] - TARGET) > sure_step(gain, code, level) / 2:
        neighbour = code + 1 if points[code] < TARGET else code - 1
        if 0 <= neighbour < CODES and neighbour not in points:
            points[neighbour] = measure(neighbour)
    kept = min(points, key=lambda key: abs(points[key] - TARGET))
    return kept, points


def run_deck(deck_path, params, name, folder, header, netlist, temp=None):
    """Run one deck with its .param line set, and return its printed figures."""
    text = Path(deck_path).read_text()
    line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
    # a .temp after the run's header overrides the corner's temperature
    replacement = line if temp is None else f"{line}\n.temp {temp:g}"
    text, count = re.subn(r"^\.param tccode=\S+ mcode=\S+$", replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise SearchError(f"{deck_path}: no single .param line for tccode and mcode")
    source = folder / f"{name}.source.sp"
    source.write_text(text)
    path = folder / f"{name}.sp"
    path.write_text(build_deck(source, header, netlist))
    print(f"search: running {path.name} ({line[7:]})", flush=True)
    stdout, errors = run_ngspice(path, folder / f"{name}.log", TIMEOUT)
    if errors:
        raise SearchError(f"ngspice failed on {path.name}: {errors[:3]}")
    figures = {}
    for text in stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", text)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def trim(folder, header, netlist, tc_code, temp=None):
    """Search the magnitude code of one part; returns the kept code and every point tried."""
    gain = nominal_gain(string_units(Path(netlist).read_text()))
    readings = {}

    def measure(code):
        figures = run_deck(POINT_DECK, {"tccode": tc_code, "mcode": code}, f"point_{code:02d}", folder, header, netlist, temp)
        if "vrefb_v" not in figures or "vref_v" not in figures:
            raise SearchError(f"code {code}: the point deck printed no vrefb_v or vref_v")
        readings[code] = figures
        print(f"search: code {code}: vrefb {figures['vrefb_v']:.6f} V, vref {figures['vref_v']:.6f} V", flush=True)
        return figures["vrefb_v"]

    kept, points = search(measure, gain)
    return kept, points, readings


def tc_sweep(folder, name, column):
    """vref or vrefb against temperature from the sweeps up and down, each checked for a break."""
    temps, values = [], []
    for suffix in ("", "_cold"):
        path = folder / f"{name}{suffix}.dat"
        data = read_wrdata(str(path))
        temp, value = np.real(scale(data)), np.real(vector(data, column, str(path)))
        bad = sweep_break(temp, value, SWEEP_TOLERANCE)
        if bad is not None:
            raise MeasureError(f"{column}: the point at {bad:g} C leaves the curve of the points before it by more "
                               f"than {SWEEP_TOLERANCE * 1e3:g} mV, so the sweep did not converge there or found another state")
        temps.append(temp)
        values.append(value)
    temp, index = np.unique(np.concatenate(temps), return_index=True)
    return temp, np.concatenate(values)[index]


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--tc"]):
        print("usage: python3 -m abecurve.mtrim_search [--tc]", file=sys.stderr)
        return 2
    found = run_environment()
    if found is None:
        return 2
    header, netlist, folder = found
    tc_code = int(float(os.environ.get("SIGNOFF_TCCODE", TC_MID_CODE)))
    folder = Path(folder)

    try:
        kept, points, readings = trim(folder, header, netlist, tc_code)
        figure("mcode", kept)
        figure("points", len(points))
        figure("vrefb_trimmed_v", points[kept])
        figure("vrefb_err_mv", abs(points[kept] - TARGET) * 1e3)
        figure("vref_v", readings[kept]["vref_v"])
        if argv == ["--tc"]:
            run_deck(TC_DECK, {"tccode": tc_code, "mcode": kept}, "sweep", folder, header, netlist)
            temp, vref = tc_sweep(folder, "vrefb_tc", "v(vref)")
            _, vrefb = tc_sweep(folder, "vrefb_tc", "v(vrefb)")
            vref_tc, vrefb_tc = box_tc_ppm(temp, vref), box_tc_ppm(temp, vrefb)
            figure("vref_tc_ppm", vref_tc)
            figure("vrefb_tc_ppm", vrefb_tc)
            figure("excess_ppm", abs(vrefb_tc - vref_tc))
    except (SearchError, MeasureError, ProbeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
