#!/usr/bin/env python3
"""Abecurve sign-off plots"""

import argparse
import csv
import io
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from abecurve.post import tc_curve  # noqa: E402
from abecurve.measure import MeasureError, best_code, box_tc_ppm, read_wrdata, scale, settle_time, vector  # noqa: E402

CODES = 16
MID_CODE = 8
ROOM_TEMP = 27.0
STARTUP_THRESHOLD = 3.0
TC_CORNERS = ("tt", "ss_cold", "ff_hot")
STARTUP_CORNERS = ("tt", "ss_cold")
RAMPS = ("1u", "100u")
STARTUP_TEMPS = ("-40", "125")
SIZE = (6.4, 4.2)
DPI = 100
COLORS = 64
NETLISTS = {"schematic": "schematic", "model": "model", "extracted": "extracted layout", "extracted layout": "extracted layout",
            "configured": "extracted leaves", "layout": "extracted layout"}


class PlotError(Exception):
    pass


def tc_path(build, corner, code, suffix=""):
    return os.path.join(build, "spec", "tc", corner, f"tc_{code:02d}{suffix}.dat")


def startup_path(build, corner, ramp, temp):
    return os.path.join(build, "spec", "startup", f"{corner}_ramp_{ramp}_temp_{temp}", "startup.dat")


def vrefb_tc_path(build, corner, suffix=""):
    return os.path.join(build, "spec", "vrefb_tc", f"{corner}_temp_27", f"vrefb_tc{suffix}.dat")


def bench_path(build, bench, corner, name):
    return os.path.join(build, "spec", bench, corner, name)


def expected_files(build):
    paths = [os.path.join(build, "spec", "values.csv")]
    paths += [bench_path(build, bench, corner, name) for corner in TC_CORNERS
              for bench, name in (("line", "line.dat"), ("psrr_ac", "psrr_ac.dat"), ("noise", "noise.dat"), ("model", "model.json"))]
    paths += [tc_path(build, corner, code, suffix) for corner in TC_CORNERS for code in range(CODES) for suffix in ("", "_cold")]
    paths += [startup_path(build, corner, ramp, temp) for corner in STARTUP_CORNERS for ramp in RAMPS for temp in STARTUP_TEMPS]
    paths += [vrefb_tc_path(build, corner, suffix) for corner in TC_CORNERS for suffix in ("", "_cold")]
    return paths


def run_label(build, row):
    """Name the netlist and configuration that a row's figures came from, as the run recorded them."""
    values = os.path.join(build, "spec", "values.csv")
    with open(values, newline="") as handle:
        netlists = sorted({line["netlist"] for line in csv.DictReader(handle) if line["row"] == row})
    if not netlists:
        raise PlotError(f"{values}: no figure for row {row}, so the netlist it ran on is unknown")
    unknown = [name for name in netlists if name not in NETLISTS]
    if unknown:
        raise PlotError(f"{values}: row {row} ran on netlist {unknown[0]!r}, which this script does not know")

    # take the configuration's name from the report, else from the folder, and the leaves
    # that the run simulated from their schematics from its notes
    name = os.path.basename(os.path.normpath(build))
    report = os.path.join(build, "report.json")
    if os.path.isfile(report):
        with open(report) as handle:
            record = json.load(handle)
        name = record.get("name") or name
        for note in record.get("checks", {}).get("spec", {}).get("notes", []):
            match = re.fullmatch(r"([\w, ]+): simulated from the SPICE netlist, with no layout extracted", note)
            if match:
                NETLISTS["schematic"] = f"drawn leaves extracted, {match.group(1)} as schematics"
    return f"{' and '.join(NETLISTS[netlist] for netlist in netlists)},\nsignoff run of {name}.toml"


def read_curve(path, name):
    data = read_wrdata(path)
    return scale(data), vector(data, name, path)


def read_tc(build):
    curves = {}
    for corner in TC_CORNERS:
        curves[corner] = [tc_curve(os.path.dirname(tc_path(build, corner, code)), code) for code in range(CODES)]
        print(f"read {CODES} tc curves at {corner}")
    return curves


def save(figure, out, name):
    # Write a palette PNG, because a full-colour one of antialiased curves is twice the size.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=COLORS, method=Image.Quantize.MEDIANCUT)
    path = os.path.join(out, name)
    image.save(path, optimize=True)
    print(f"wrote {path} ({os.path.getsize(path) / 1024:.1f} kB)")


def plot_temperature(curves, label, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    figure.suptitle(f"Vref against temperature\n{label}", fontsize=10)

    # every code at tt, mid and best drawn over the rest
    tcs = {code: box_tc_ppm(*curves["tt"][code]) for code in range(CODES)}
    best, best_tc = best_code(tcs)
    for code in range(CODES):
        temp, vref = curves["tt"][code]
        left.plot(temp, vref, color="0.7", linewidth=0.8, label="other codes" if code == 0 else None)
    temp, vref = curves["tt"][MID_CODE]
    mid_name = f"code {MID_CODE}, mid" + (" and best" if best == MID_CODE else "")
    left.plot(temp, vref, color="C0", linewidth=2, label=f"{mid_name}, {tcs[MID_CODE]:.1f} ppm/C")
    if best != MID_CODE:
        temp, vref = curves["tt"][best]
        left.plot(temp, vref, color="C3", linewidth=2, label=f"code {best}, best, {best_tc:.1f} ppm/C")
    left.set_title("tt, codes 0 to 15", fontsize=9)
    left.set_ylabel("Vref (V)")
    left.legend(fontsize=7, loc="upper left")

    # best code of each corner
    for index, corner in enumerate(TC_CORNERS):
        tcs = {code: box_tc_ppm(*curves[corner][code]) for code in range(CODES)}
        code, tc = best_code(tcs)
        temp, vref = curves[corner][code]
        right.plot(temp, vref, color=f"C{index}", linewidth=1.5, label=f"{corner}, code {code}, {tc:.1f} ppm/C")
        print(f"{corner}: best code {code}, box TC {tc:.2f} ppm/C")
    right.set_title("best code at each corner", fontsize=9)
    right.ticklabel_format(axis="y", useOffset=False)
    right.legend(fontsize=7, loc="lower center")

    for axes in (left, right):
        axes.set_xlabel("temperature (C)")
        axes.set_xlim(-40, 125)
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    save(figure, out, "vref_temperature.png")


def read_vrefb_tc(build, corner):
    """vref and vrefb against temperature at the trimmed codes of one corner, from bench vrefb_tc."""
    temps, vrefs, vrefbs = [], [], []
    for suffix in ("", "_cold"):
        path = vrefb_tc_path(build, corner, suffix)
        data = read_wrdata(path)
        temps.append(np.real(scale(data)))
        vrefs.append(np.real(vector(data, "v(vref)", path)))
        vrefbs.append(np.real(vector(data, "v(vrefb)", path)))
    temp, index = np.unique(np.concatenate(temps), return_index=True)
    return temp, np.concatenate(vrefs)[index], np.concatenate(vrefbs)[index]


def mcode_of(build, corner):
    """The magnitude code that the search kept at a corner, from the bench's own log."""
    path = os.path.join(os.path.dirname(vrefb_tc_path(build, corner)), "command.log")
    with open(path) as handle:
        codes = [line.split("=")[1].strip() for line in handle if line.startswith("mcode =")]
    if len(codes) != 1:
        raise PlotError(f"{path}: no single mcode line")
    return int(float(codes[0]))


def plot_vrefb(build, label, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.suptitle(f"vrefb against temperature at the trimmed codes\n{label}", fontsize=10)
    for index, corner in enumerate(TC_CORNERS):
        temp, vref, vrefb = read_vrefb_tc(build, corner)
        tc = box_tc_ppm(temp, vrefb)
        axes.plot(temp, vrefb, color=f"C{index}", linewidth=1.5,
                  label=f"{corner}, TC code {MID_CODE}, magnitude code {mcode_of(build, corner)}, {tc:.1f} ppm/C")
        print(f"{corner}: vrefb box TC {tc:.2f} ppm/C")
    axes.axhspan(1.5 - 1.5e-3, 1.5 + 1.5e-3, color="0.85", zorder=0, label="1.500 V +- 1.5 mV")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vrefb (V)")
    axes.set_xlim(-40, 125)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.grid(True, linewidth=0.4)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    save(figure, out, "vrefb_temperature.png")


def plot_trim(curves, label, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.suptitle(f"Vref at {ROOM_TEMP:.0f} C against trim code\n{label}", fontsize=10)
    codes = np.arange(CODES)

    # interpolate each tc curve at room temperature
    for index, (corner, marker) in enumerate(zip(TC_CORNERS, "os^")):
        vref = []
        for code in codes:
            temp, values = curves[corner][code]
            if not temp.min() <= ROOM_TEMP <= temp.max():
                raise PlotError(f"tc curve of code {code} at {corner} does not span {ROOM_TEMP:g} C")
            vref.append(np.interp(ROOM_TEMP, temp, values))
        vref = np.array(vref)
        low, high = (f"{step * 1e3:.2f}" for step in (np.diff(vref).min(), np.diff(vref).max()))
        steps = f"step {low} mV" if low == high else f"steps {low} to {high} mV"
        axes.plot(codes, vref, color=f"C{index}", marker=marker, markersize=4, linewidth=1, zorder=3 + len(TC_CORNERS) - index,
                  label=f"{corner}, {steps}")
        print(f"{corner}: Vref at {ROOM_TEMP:g} C from {vref.min():.4f} to {vref.max():.4f} V")

    axes.set_xlabel("trim code")
    axes.set_ylabel("Vref (V)")
    axes.set_xticks(codes)
    axes.grid(True, linewidth=0.4)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, out, "trim_codes.png")


def threshold_time(time, source, threshold):
    """Return when the supply source first reaches threshold, counting 1 uV below it as reached."""
    reached = np.nonzero(source >= threshold - 1e-6)[0]
    if reached.size == 0:
        raise PlotError(f"supply source never reaches {threshold:g} V (peak {source.max():.4g} V)")
    k = reached[0]
    if k == 0:
        return time[0]
    fraction = min(max((threshold - source[k - 1]) / (source[k] - source[k - 1]), 0.0), 1.0)
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def plot_startup(build, label, out):
    figure, panels = plt.subplots(1, len(STARTUP_CORNERS), figsize=SIZE, dpi=DPI, sharey=True)
    figure.suptitle(f"Vref start-up on 1 us and 100 us supply ramps\n{label}", fontsize=10)
    styles = {("1u", "-40"): ("C0", "-"), ("1u", "125"): ("C3", "-"), ("100u", "-40"): ("C0", "--"), ("100u", "125"): ("C3", "--")}

    for axes, corner in zip(panels, STARTUP_CORNERS):
        finals = []
        for ramp in RAMPS:
            for temp in STARTUP_TEMPS:
                path = startup_path(build, corner, ramp, temp)
                data = read_wrdata(path)
                time, source, vref = scale(data), vector(data, "v(vsrc)", path), vector(data, "v(vref)", path)

                # shift time to the supply source reaching the threshold
                start = threshold_time(time, source, STARTUP_THRESHOLD)
                settle = settle_time(time, source, vref, threshold=STARTUP_THRESHOLD)
                shown = time >= start
                color, line = styles[(ramp, temp)]
                axes.plot((time[shown] - start) * 1e6, vref[shown], color=color, linestyle=line, linewidth=1.2,
                          label=f"{ramp[:-1]} us ramp, {temp} C: {settle * 1e6:.1f} us")
                finals.append(vref[-1])
                print(f"{corner}, {ramp}s ramp, {temp} C: settles in {settle * 1e6:.1f} us, peak {vref[shown].max():.3f} V")

        # shade the 1% band around the final values
        axes.axhspan(min(finals) * 0.99, max(finals) * 1.01, color="0.85", zorder=0)
        axes.set_title(f"{corner}, settling time to 1%", fontsize=9)
        axes.set_xlim(0, 100)
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=8)
        axes.legend(fontsize=7, loc="upper right")
    figure.supxlabel(f"time after the supply source reaches {STARTUP_THRESHOLD:.1f} V (us)", fontsize=10)
    panels[0].set_ylabel("Vref (V)")
    panels[0].set_ylim(bottom=0)
    figure.tight_layout()
    save(figure, out, "startup.png")


def plot_corners(out, name, title, label, xlabel, ylabel, curves, log_x=False, limit=None):
    """One panel with a curve for each corner; curves maps corner to (x, y, legend)."""
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.suptitle(f"{title}\n{label}", fontsize=10)
    for index, corner in enumerate(TC_CORNERS):
        x, y, legend = curves[corner]
        axes.plot(x, y, color=f"C{index}", linewidth=1.5, label=legend)
    if limit is not None:
        value, text = limit
        axes.axhline(value, color="0.3", linestyle="--", linewidth=1, label=text)
    if log_x:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.4)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out, name)


def plot_line(build, label, out):
    curves = {}
    for corner in TC_CORNERS:
        supply, vref = read_curve(bench_path(build, "line", corner, "line.dat"), "v(vref)")
        change = (np.real(vref) - np.real(vref)[0]) * 1e6
        curves[corner] = (np.real(supply), change, f"{corner}, {np.ptp(change):.1f} uV over the range")
        print(f"{corner}: Vref moves {np.ptp(change):.1f} uV from 3.0 to 3.6 V")
    plot_corners(out, "line.png", "Vref change against supply at mid code", label, "supply source (V)",
                 "Vref change from 3.0 V (uV)", curves)


# the reference paper's supply rejection for the same core without a filter capacitor
# (its section III): -72 dB at 10 Hz and -50 dB at 100 kHz
PAPER_PSRR = ((10.0, -72.0), (1e5, -50.0))
# the project's rows psrr_10k and psrr_100k
PSRR_ROWS = ((1e4, -40.0), (1e5, -30.0))


def plot_psrr(build, label, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.suptitle(f"Supply to vref gain, 5 pF load, no filter capacitor, trim3 strapped high\n{label}", fontsize=10)
    for index, corner in enumerate(TC_CORNERS):
        freq, vref = read_curve(bench_path(build, "psrr_ac", corner, "psrr_ac.dat"), "v(vref)")
        freq, gain = np.real(freq), 20 * np.log10(np.abs(vref))
        at_100k = float(np.interp(5.0, np.log10(freq), gain))
        axes.plot(freq, gain, color=f"C{index}", linewidth=1.5,
                  label=f"{corner}, {at_100k:.1f} dB at 100 kHz, {gain.max():.1f} dB at worst")
        print(f"{corner}: supply gain {gain[0]:.1f} dB at {freq[0]:g} Hz, {at_100k:.1f} dB at 100 kHz, {gain.max():.1f} dB at worst")
    axes.plot(*zip(*PAPER_PSRR), linestyle="none", marker="o", color="0.2", label="reference paper, same core")
    axes.plot(*zip(*PSRR_ROWS), linestyle="none", marker="v", color="C3", label="rows psrr_10k and psrr_100k (at most)")
    axes.axhline(-45, color="0.3", linestyle="--", linewidth=1, label="DC limit, -45 dB")
    axes.axhline(-20, color="0.6", linestyle=":", linewidth=1, label="row psrr_peak, -20 dB")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", linewidth=0.4)
    axes.tick_params(labelsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out, "psrr.png")


def plot_noise(build, label, out):
    curves = {}
    for corner in TC_CORNERS:
        path = bench_path(build, "noise", corner, "noise.dat")
        data = read_wrdata(path, allow_nan=True)
        freq = np.real(scale(data))
        density = np.real(vector(data, "onoise_spectrum", path)) * 1e9
        at_1k = float(np.interp(1e3, freq, density))
        curves[corner] = (freq, density, f"{corner}, {at_1k:.0f} nV/rtHz at 1 kHz")
        print(f"{corner}: {at_1k:.0f} nV/rtHz at 1 kHz")
    plot_corners(out, "noise.png", "Output noise density at mid code", label, "frequency (Hz)",
                 "noise (nV/rtHz)", curves, log_x=True, limit=(500, "stretch limit at 1 kHz, 500 nV/rtHz"))


def read_model(build):
    records = {}
    for corner in TC_CORNERS:
        with open(bench_path(build, "model", corner, "model.json")) as handle:
            records[corner] = json.load(handle)
    return records


def plot_model(records, label, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True, height_ratios=(3, 2))
    figure.suptitle(f"Error-budget model against the transistors\n{label}", fontsize=10)
    for index, corner in enumerate(TC_CORNERS):
        record = records[corner]
        temp = np.array(record["temp"])
        code = record["code_model"]
        model = np.array(record["model"][str(code)])
        transistors = np.array(record["transistors"][str(code)])
        top.plot(temp, transistors, color=f"C{index}", linewidth=1.5, label=f"{corner}, code {code}")
        top.plot(temp, model, color=f"C{index}", linestyle="none", marker="o", markersize=2.5)
        for other, line in sorted({(MID_CODE, "-"), (code, "-" if code == MID_CODE else "--")}):
            error = (np.array(record["model"][str(other)]) - np.array(record["transistors"][str(other)])) * 1e3
            bottom.plot(temp, error, color=f"C{index}", linestyle=line, linewidth=1.2, label=f"{corner}, code {other}")
        print(f"{corner}: model code {code}, transistors' best {record['code_transistors']}, largest difference {record['vref_err_mv']:.2f} mV")
    bottom.axhspan(-1.5, 1.5, color="0.9", zorder=0)
    top.set_ylabel("Vref (V)")
    top.ticklabel_format(axis="y", useOffset=False)
    bottom.set_ylabel("model - transistors (mV)")
    bottom.set_xlabel("temperature (C)")
    bottom.set_ylim(-2, 2)
    for axes in (top, bottom):
        axes.set_xlim(-40, 125)
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=8)
    top.set_title("lines: transistors; dots: model", fontsize=8)
    top.legend(fontsize=6, ncol=3, loc="upper center", bbox_to_anchor=(0.5, 1.0), framealpha=0.9)
    bottom.legend(fontsize=6, ncol=3, loc="lower center")
    figure.tight_layout()
    save(figure, out, "model.png")


def plot_dveb(records, label, out):
    curves = {}
    for corner in TC_CORNERS:
        temp = np.array(records[corner]["temp"])
        dveb = np.array(records[corner]["dveb"])
        ideal = 8.617333262e-5 * (temp + 273.15) * np.log(8)
        error = (dveb / ideal - 1) * 100
        curves[corner] = (temp, error, f"{corner}, {error.min():.2f} to {error.max():.2f}%")
    plot_corners(out, "dveb.png", "dVEB of the PTAT core's block run against VT ln 8", label, "temperature (C)",
                 "dVEB / (VT ln 8) - 1 (%)", curves)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the Vref plots of a sign-off run.")
    parser.add_argument("--build", default="build/signoff/abecurve", help="run folder of signoff run (default %(default)s)")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files (default %(default)s)")
    args = parser.parse_args(argv)

    # check every input before drawing anything
    missing = [path for path in expected_files(args.build) if not os.path.isfile(path)]
    if missing:
        print(f"error: {len(missing)} files of the run are missing, first {missing[0]}", file=sys.stderr)
        print("run 'signoff run signoff/abecurve.toml' to make them", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)

    try:
        curves = read_tc(args.build)
        plot_temperature(curves, run_label(args.build, "tc_trimmed"), args.out)
        plot_trim(curves, run_label(args.build, "tc_trimmed"), args.out)
        plot_startup(args.build, run_label(args.build, "startup"), args.out)
        plot_line(args.build, run_label(args.build, "line"), args.out)
        plot_psrr(args.build, run_label(args.build, "psrr_100k"), args.out)
        plot_noise(args.build, run_label(args.build, "noise_1k"), args.out)
        plot_vrefb(args.build, run_label(args.build, "vrefb_tc"), args.out)
        records = read_model(args.build)
        model_label = f"model, {run_label(args.build, 'model_vref')}"
        plot_model(records, model_label, args.out)
        plot_dveb(records, f"block run of the model bench, {run_label(args.build, 'model_vref')}", args.out)
    except (MeasureError, PlotError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
