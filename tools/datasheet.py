#!/usr/bin/env python3
"""Abecurve datasheet generator"""

import argparse
import csv
import json
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from abecurve.measure import MeasureError  # noqa: E402
from abecurve.post import CODES, MID_CODE, tc_curve  # noqa: E402

NETLISTS = {"schematic": "schematic", "model": "model", "extracted": "extracted layout", "extracted layout": "extracted layout",
            "configured": "leaves as configured (each drawn leaf from its extraction)", "layout": "extracted layout"}
PLOTS = [
    ("vref_temperature.png", "Vref against temperature",
     "The left panel shows every trim code at tt. The right panel shows the best code at each corner, with its box-method TC."),
    ("trim_codes.png", "Vref at 27 C against trim code",
     "Each point is read from the temperature sweep of its code at 27 C, with the process and supply of the corner."),
    ("startup.png", "Vref start-up",
     "Time starts when the supply source reaches 3.0 V. The grey band is 1% about the final value, and the legend gives the settling time."),
    ("line.png", "Vref against supply",
     "Vref change at mid code over the 3.0 to 3.6 V range of the supply source, from the line bench."),
    ("psrr.png", "Supply rejection against frequency",
     "Gain from the supply source to vref with the 5 pF load, no filter capacitor and trim3 strapped to the supply, from the psrr_ac bench "
     "on the leaves as configured. Rows psrr_10k, psrr_100k and psrr_peak read it at 10 kHz, at 100 kHz and at its largest, and row psrr_dc "
     "reads the psrr bench at 1 Hz; the same rows on the flat extraction of the whole drawn reference are in signoff/abecurve_top.toml. "
     "The dots are the reference paper's figures for the same core without a filter capacitor (-72 dB at 10 Hz, -50 dB at 100 kHz)."),
    ("noise.png", "Output noise",
     "Output noise density at mid code from .noise, from the noise bench. The dashed line is the stretch row's 500 nV/rtHz at 1 kHz."),
    ("model.png", "Error-budget model against the transistors",
     "Top: Vref at the model's code from the model (dots) and from the whole reference's temperature sweep (lines). "
     "Bottom: their difference at mid code (solid) and at the model's code (dashed); the grey band is the 1.5 mV limit of row model_vref."),
    ("dveb.png", "dVEB against VT ln 8",
     "dVEB of Q1 and the eight Q2 units in the PTAT core's block run, which the model takes in place of VT ln 8."),
    ("vrefb_temperature.png", "vrefb against temperature",
     "vrefb at TC code 8 and the magnitude code that the trim search keeps at 27 C, at each corner, from bench vrefb_tc "
     "(bgr_buf, bgr_fb and bgr_mtrim as schematics with estimated wire loads, the other leaves from their extraction). "
     "The grey band is 1.500 V +- 1.5 mV, the limit of row vrefb_trimmed at 27 C."),
    ("layout.png", "Layout of the drawn reference (bgr_ref)",
     "The nine drawn leaves in one row between the two wiring channels (routing layers, MIM and diffusion shown); the buffered output is not drawn yet."),
]

PINS = [
    "| Pin | Type | Description |",
    "|---|---|---|",
    "| vdd | supply | 3.0 to 3.6 V |",
    "| vss | ground | substrate and PNP collectors |",
    "| vrefb | output | buffered reference, 1.500 V at 27 C after the magnitude trim, 2 to 50 pF, up to 1 uA sourced; it cannot sink current beyond the 1.26 uA of its feedback string |",
    "| vref | output | reference, unbuffered, 5 pF load; its output impedance is in rows zout_code0, zout_code8 and zout_code15 |",
    "| trim3 ... trim0 | input | static TC trim code; a high is 1.8 V up to vdd, a low is 0 V; open pins give code 8 (1000); no pin draws current at either rail, and no pin has a p+ diffusion, so a pin may sit at up to 3.6 V while vdd is 0 V |",
    "| mtrim5 ... mtrim0 | input | static magnitude trim code of vrefb, pins as trim3 ... trim0; open pins give code 32 (100000); vrefb rises with the code |",
]

NOTES = [
    "vrefb = G(m) (vref + Vos), with G(m) the ratio of the feedback string to its part below the tap of magnitude code m. "
    "Choose the TC code first, then the magnitude code at 27 C from vrefb: read vrefb at code 32, compute the code from it and the string's "
    "nominal step, read that code and its neighbour towards 1.500 V, and keep the nearer of the codes read (bench mtrim_search). "
    "Sixty-four codes reach vref from 1.1725 to 1.3056 V in steps of 0.16 to 0.18% of vrefb, so the trimmed output is within "
    "1.35 mV of 1.500 V. The buffer, its string and the magnitude selector are schematics with estimated wire loads until they are drawn, "
    "and every vrefb row was simulated with them so.",
    "The trim pins are pulled to code 8 (trim3 up, trim2 to trim0 down) only while the core starts, from the start-up's state, "
    "and keepers gated by each pin's decoded level hold open pins afterwards, so undriven pins give code 8 after a power-up and after a supply dip "
    "(rows trim_open and open_code). The magnitude pins do the same for code 32 (row mtrim_open). "
    "The supply current is held at the worst pattern of the ten pins, each low, at 1.8 V or at the supply (row iq_pins), "
    "and with vdd at 0 V the ten pins at 1.8 V draw under 1 uA (row pin_unpowered). "
    "A 1.8 V high gives the same code as a high at vdd (row trim_low_high) and draws a fraction of a microampere per pin from vdd (figure input_ua_1v8 of bench trim_levels).",
    "The overshoot rows (startup_overshoot and vrefb_overshoot) hold for the 1 us and 100 us supply ramps that they are run with, "
    "and bound no other ramp. With a 1 ms ramp, vrefb was seen to exceed 1.1 of its final value before the supply reaches 3.0 V "
    "on the buffer before its lead network (design notes, \"Compensation\"). On the present buffer a trial run outside the project's "
    "benches with a 1 ms ramp stayed under 1.1, but no row holds it, so a slower ramp is not covered.",
    "The kit's combined models, which every run loads, draw an IS and a BF spread for each pnp_05v5 unit, "
    "so the sigma rows include the PNPs. The runs tie the XTI spread to the IS spread and leave out the larger XTI spread "
    "that the commented-out statements of the device's own model file state; the model adds it (section Error-budget model).",
    "Abecurve has no synthesised logic: the static trim pins drive a transistor decoder inside the analog block, "
    "so the OpenROAD flow and the logic rows of the check do not apply.",
]


MODEL_FIGURES = {"model.vref_err_mv", "model.code_err", "model.code_miss"}


class DatasheetError(Exception):
    pass


def read_model(build, corners):
    """model.json of the model bench at each corner, or nothing for a corner it did not run."""
    import json
    records = {}
    for corner in corners:
        path = os.path.join(build, "spec", "model", corner["name"], "model.json")
        if os.path.isfile(path):
            with open(path) as handle:
                records[corner["name"]] = json.load(handle)
    return records


def read_samples(build):
    """model.json of every mismatch sample of bench model at tt."""
    import glob
    import json
    records = []
    for path in sorted(glob.glob(os.path.join(build, "spec", "model", "tt_sample_*", "model.json"))):
        with open(path) as handle:
            records.append(json.load(handle))
    return records


def sample_lines(samples, room=25.0):
    """Spread of each term of the model over the mismatch samples, from each sample's own block runs."""
    if len(samples) < 2:
        return []
    import statistics
    index = samples[0]["temp"].index(room)
    spreads = {}
    for name in ("veb4", "ptat", "ctat", "exponential"):
        spreads[name] = statistics.stdev(record["terms"][name][index] for record in samples) * 1e3
    model = statistics.stdev(sum(record["terms"][name][index] for name in spreads) for record in samples) * 1e3
    transistors = statistics.stdev(record["transistors"]["8"][index] for record in samples) * 1e3
    misses = sum(abs(record["code_model"] - record["code_transistors"]) > 1 for record in samples)
    lines = [f"Each of the {len(samples)} mismatch samples at tt runs its own block deck, in which every device draws the value it "
             "draws in the whole reference, so the model can follow each sample. Sigma over the samples at mid code and "
             f"{room:g} C:", "", "| Term | Sigma (mV) |", "|---|---|"]
    lines += [f"| {name} | {value:.2f} |" for name, value in spreads.items()]
    lines += [f"| model Vref, all four terms | {model:.2f} |", f"| transistors' Vref | {transistors:.2f} |", "",
              f"The model's code misses the transistors' best by more than one code in {misses} of {len(samples)} samples, "
              f"and by exactly one in {sum(abs(record['code_model'] - record['code_transistors']) == 1 for record in samples)}. "
              f"The largest model-transistor difference in any sample is {max(record['vref_err_mv'] for record in samples):.2f} mV.", ""]
    return lines


def code_tilt_mv(build, corner="tt"):
    """Change of Vref's tilt from -40 to 125 C that one trim code makes, from the tc bench's curves at a corner."""
    folder = os.path.join(build, "spec", "tc", corner)
    tilts = []
    try:
        for code in range(CODES):
            _, vref = tc_curve(folder, code)
            tilts.append((vref[-1] - vref[0]) * 1e3)
    except MeasureError as error:
        raise DatasheetError(f"tc curves at {corner}: {error}") from None
    return (tilts[-1] - tilts[0]) / (CODES - 1)


def model_lines(records, values, run, samples=(), code_tilt=None):
    """The model's section: agreement, vertex, untrimmed spread and noise budget."""
    if not records:
        raise DatasheetError("no model.json from bench model at any corner (run signoff run first)")
    lines = [
        "## Error-budget model",
        "",
        "The model (abecurve/model.py) writes Vref(T, k) = VEB4 + (R2 + R3k) M1 dVEB / R1 + R2 M3 VGS6 / R4 + R2 M4 IE(T), "
        "with every term taken from block runs at the same corner, in which each current generator drives a held node "
        "in place of the output string (benches/model_blocks.sp). Bench model runs those blocks and the whole reference's "
        f"temperature sweep itself. Every figure in this section is from the model, or from the model against the transistors "
        f"on the extracted leaves, in {run}.",
        "",
        "| Corner | Model's code | Transistors' best code | Largest difference (mV) | Vertex (C) | Lambert W branch | IE fit C (K) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        lines.append(f"| {corner} | {record['code_model']} | {record['code_transistors']} | {record['vref_err_mv']:.2f} | "
                     f"{record['vertex_c']:.1f} | {record['vertex_branch']} | {record['ie_fit'][1]:.0f} |")
    lines += ["", "The vertex is the minimum of the CTAT plus exponential current. The principal branch of Lambert W gives "
              "the maximum of that current, far above the range, so the model evaluates both real branches and keeps the minimum. "
              "Each code is picked by the box TC of the predicted curve.", ""]

    lines += sample_lines(samples)

    # untrimmed spread at the typical corner
    typical = records.get("tt")
    if typical:
        sigma = typical["sigma_mv"]
        measured = [value for where, value, _ in values.get("vref_sigma", []) if where.startswith("tt")]
        lines += [f"Untrimmed Vref sigma at mid code and {typical['sigma_temp']:g} C from the model's sensitivities, "
                  "each term the sigma it adds alone:", "", "| Source | Sigma (mV) |", "|---|---|"]
        for label, value in sorted(typical["sigma_mos_mv"].items(), key=lambda item: -item[1]):
            lines.append(f"| {label} | {value:.2f} |")
        for label, terms in typical["sigma_pnp_mv"].items():
            spread = "as the runs draw them" if label == "runs" else "as the kit's commented-out statements state them"
            for device, value in terms.items():
                lines.append(f"| {device}, PNP spreads {spread} | {value:.2f} |")
        lines += [f"| MOS and resistors | {sigma[0]:.2f} |",
                  f"| with the PNP spreads the runs draw | {sigma[1]:.2f} |",
                  f"| with the PNP spreads the kit states | {sigma[2]:.2f} |"]
        if measured:
            lines.append(f"| transistors, row vref_sigma, 20 samples, extracted leaves | {measured[0]:.2f} |")
        lines.append("")
        stated = {corner: record["sigma_mv"][2] for corner, record in records.items()}
        lines += ["The stated XTI spread matters away from the model's 30 C reference: with it the model's sigma at mid code is "
                  + ", ".join(f"{value:.1f} mV at {corner}" for corner, value in stated.items()) + ".", ""]
        if code_tilt and len(records) > 1:
            cold = min(records.values(), key=lambda record: record["sigma_temp"])
            hot = max(records.values(), key=lambda record: record["sigma_temp"])
            tilt = cold["sigma_mv"][2] + hot["sigma_mv"][2]
            lines += [f"The XTI term changes sign at that reference, so a part one sigma out tilts Vref by about {tilt:.0f} mV "
                      f"between {cold['sigma_temp']:g} and {hot['sigma_temp']:g} C. One trim code changes the tilt by "
                      f"{abs(code_tilt):.1f} mV (bench tc at tt), so such a part would need about {tilt / abs(code_tilt):.0f} codes, "
                      f"against the {MID_CODE} below and {CODES - 1 - MID_CODE} above code {MID_CODE} that the trim reaches. "
                      "This follows from the statements that the kit's model file leaves commented out, which no run draws; "
                      "it is not a row.", ""]

        # noise budget
        top = typical["noise_nv"][:3]
        measured = {corner_name: value for where, value, _ in values.get("noise_1k", []) for corner_name in records if where.startswith(corner_name)}
        lines += ["Output noise at 1 kHz, summed in power from the .noise densities of the block runs (three largest terms at tt):", "",
                  "| Term | nV/rtHz |", "|---|---|"]
        lines += [f"| {device} ({'PTAT output' if output == 'ptat' else output}) | {value:.0f} |" for output, device, value in top]
        lines += [f"| model total at {corner} | {record['noise_1k_nv']:.0f} |" for corner, record in records.items()]
        lines += [f"| transistors at {corner}, row noise_1k | {value:.0f} |" for corner, value in measured.items()]
        lines.append("")
        if measured and max(measured.values()) > 500:
            lines += [f"The stretch row noise_1k (500 nV/rtHz) is missed by a factor of {max(measured.values()) / 500:.1f}. "
                      "The flicker noise of the PNPs in the PTAT core reaches vref through the PTAT gain of about 9, and Q1, "
                      "which carries the whole core current in one 3.4 um unit, is the largest term.", ""]
    return lines


def load_config(path):
    """Return (name, corners, rows) of a signoff configuration, included files first."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)

    corners, rows = [], []
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        _, more_corners, more_rows = load_config(include)
        corners += more_corners
        rows += more_rows
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    name = config.get("name") or os.path.splitext(os.path.basename(path))[0]
    return name, corners, rows


def name_undrawn(build):
    """Name the leaves that a run simulated from their schematics, as its report notes them."""
    path = os.path.join(build, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no report, so the netlists of the run are unknown")
    with open(path) as handle:
        notes = json.load(handle).get("checks", {}).get("spec", {}).get("notes", [])
    for note in notes:
        match = re.fullmatch(r"([\w, ]+): simulated from the SPICE netlist, with no layout extracted", note)
        if match:
            NETLISTS["schematic"] = f"drawn leaves extracted, {match.group(1)} as schematics"


def read_values(path):
    """Return {row: [(where, value, netlist)]} from spec/values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file (run 'signoff run' first)")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, line in enumerate(reader, 2):
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: line {number}: value {line['value']!r} is not a number") from None
            if line["netlist"] not in NETLISTS:
                raise DatasheetError(f"{path}: line {number}: netlist {line['netlist']!r} is not one this script knows")
            values.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return values


def read_statuses(path):
    """Return {row text: status} from the run's spec/table.md, or nothing when it is missing."""
    if not os.path.isfile(path):
        return {}
    statuses = {}
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) < 2 or cells[0] in ("Row", "") or set(cells[0]) <= {"-"}:
                continue
            statuses[cells[0]] = cells[-1]
    return statuses


def read_pending(path, name):
    """Return {row: reason} for every pending key NAME:spec:ROW."""
    if not os.path.isfile(path):
        return {}
    reasons = {}
    prefix = f"{name}:spec:"
    with open(path) as handle:
        for line in handle:
            key, _, reason = line.strip().partition(" ")
            if key.startswith(prefix):
                reasons[key[len(prefix):]] = reason.strip()
    return reasons


def corner_of(where, corners):
    match = re.match(r"[A-Za-z0-9_]+", where)
    if not match or match.group(0) not in corners:
        raise DatasheetError(f"values.csv: where {where!r} names no corner of the configuration")
    return match.group(0)


def worst(values, row):
    """Pick the value nearest a limit: largest under a maximum, smallest over a minimum."""
    low, high = row.get("min"), row.get("max")
    if high is not None and low is None:
        return max(values)
    if low is not None and high is None:
        return min(values)
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    return max(values, key=abs)


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    return f"{value:.4g}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if high is not None:
        return f"at most {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return "none"


def conditions_text(row):
    parts = []
    for key, setting in row.get("at", {}).items():
        settings = setting if isinstance(setting, list) else [setting]
        listed = " and ".join(str(item) for item in settings)
        parts.append(f"{listed} C" if key == "temp" else f"{key} {listed}")
    if "samples" in row:
        statistic = row.get("statistic", "every sample")
        parts.append(f"{statistic} of {row['samples']} mismatch samples")
    return ", ".join(parts)


def status_text(row, statuses):
    status = statuses.get(row.get("about", row["name"]), "")
    for word in ("met", "missed", "not measured"):
        if status.startswith(word):
            return word
    return status


def area_lines(report):
    """Each drawn cell's area from the report of the top cell's configuration."""
    if not report:
        return []
    if not os.path.isfile(report):
        raise DatasheetError(f"{report}: no such file (run signoff run on the top cell's configuration first)")
    import json
    with open(report) as handle:
        content = json.load(handle)
    figures = content.get("figures", {})
    config = content.get("name") or os.path.basename(os.path.dirname(os.path.abspath(report)))
    areas = {name[:-len(".area_um2")]: value for name, value in figures.items() if name.endswith(".area_um2")}
    if not areas:
        raise DatasheetError(f"{report}: no area figures")
    lines = ["## Area", "", f"From the drawn layout, as reported by the signoff run of signoff/{config}.toml beside the run above.", "",
             "| Cell | Area (um2) |", "|---|---|"]
    lines += [f"| {name} | {number(value)} |" for name, value in sorted(areas.items())]
    return lines + [""]


def corner_table(corners):
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    for corner in corners:
        cells = [corner["name"], corner["process"], f"{corner['vdd']:.1f}", number(corner["temp"]),
                 corner.get("res", "typical"), corner.get("cap", "typical")]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def row_table(rows, corners, values, statuses):
    names = [corner["name"] for corner in corners]
    lines = ["| Row | Quantity | Conditions | Limit | " + " | ".join(names) + " | Unit | Source | Status |",
             "|" + "---|" * (len(names) + 7)]
    for row in rows:
        found = values.get(row["name"], [])
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")

        # take the worst figure of each corner
        figures = []
        for corner in names:
            at_corner = [value for where, value, _ in found if corner_of(where, names) == corner]
            if at_corner:
                figures.append(number(worst(at_corner, row)))
            elif not found:
                figures.append("not measured")
            else:
                figures.append("n/a")
        sources = sorted({NETLISTS[netlist] for _, _, netlist in found})
        source = " and ".join(sources) if sources else "not measured"
        if found and row.get("figure") in MODEL_FIGURES:
            source = f"model against transistors on {source}"

        cells = [label, row.get("about", ""), conditions_text(row), limit_text(row), *figures,
                 row.get("unit", ""), source, status_text(row, statuses)]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


README_BEGIN = "<!-- results table: written by tools/datasheet.py --readme from the run named above -->"
README_END = "<!-- end of results table -->"


def readme_table(rows, corners, values, statuses, pending):
    """README's results table: each row's worst figure at each corner, blank where it is not judged."""
    names = [corner["name"] for corner in corners]
    lines = ["| Row | Limit | " + " | ".join(names) + " | Status |", "|" + "---|" * (len(names) + 3)]
    for row in rows:
        found = values.get(row["name"], [])
        figures = []
        for corner in names:
            at_corner = [value for where, value, _ in found if corner_of(where, names) == corner]
            figures.append(number(worst(at_corner, row)) if at_corner else "")
        status = status_text(row, statuses) if found else "not measured"
        if row.get("stretch"):
            status += " (stretch)"
        if row["name"] in pending:
            status += ", pending"
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {row['name']}: {row.get('about', '')}{unit} | {limit_text(row)} | " + " | ".join(figures) + f" | {status} |")
    return lines


def write_readme(args):
    """Replace the results table of README between its markers."""
    name, corners, rows = load_config(args.config)
    build = args.build or os.path.join("build", "signoff", name)
    name_undrawn(build)
    values = read_values(os.path.join(build, "spec", "values.csv"))
    statuses = read_statuses(os.path.join(build, "spec", "table.md"))
    pending = read_pending(args.pending, name)
    with open(args.readme) as handle:
        text = handle.read()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{args.readme}: needs one line {README_BEGIN!r} and one {README_END!r}")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    table = "\n".join(readme_table(rows, corners, values, statuses, pending))
    with open(args.readme, "w") as handle:
        handle.write(f"{head}{README_BEGIN}\n\n{table}\n\n{README_END}{tail}")
    print(f"wrote the results table of {args.readme}: {len(rows)} rows from {build}")


def write_datasheet(args):
    name, corners, rows = load_config(args.config)
    if not corners:
        raise DatasheetError(f"{args.config}: no [[corner]] in it or its includes")
    if not rows:
        raise DatasheetError(f"{args.config}: no [[spec]] row in it or its includes")
    build = args.build or os.path.join("build", "signoff", name)
    name_undrawn(build)
    print(f"read {len(rows)} rows and {len(corners)} corners from {args.config}")

    values = read_values(os.path.join(build, "spec", "values.csv"))
    statuses = read_statuses(os.path.join(build, "spec", "table.md"))
    pending = read_pending(args.pending, name)
    print(f"read {sum(len(found) for found in values.values())} figures from {build}")
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv holds rows the configuration lacks: {', '.join(unknown)}")

    run = args.run or f"the signoff run of {args.config} (results in {build})"

    # collect the corner ranges for the header
    supplies = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    lines = [
        "# Abecurve datasheet",
        "",
        f"_This file is generated by tools/datasheet.py from {run}._",
        "",
        "Abecurve is a 1.2 V curvature-compensated bandgap reference for SKY130. "
        f"It runs from a {min(supplies):.1f} to {max(supplies):.1f} V supply "
        f"over {number(min(temps))} to {number(max(temps))} C, drives a 5 pF load on vref, "
        "and has a 4-bit trim of its temperature coefficient.",
        "",
        "## Corners",
        "",
        "Rows are judged at the corners below. "
        "A row with its own temperatures runs at those temperatures with the process and supply of each corner.",
        "",
        *corner_table(corners),
        "",
        "## Pins",
        "",
        *PINS,
        "",
        *[line for note in NOTES for line in (note, "")],
        *area_lines(args.areas),
        "## Characteristics",
        "",
        "Each figure is the worst over the row's conditions at that corner. "
        "That is the largest value for a row with a maximum, the smallest for a row with a minimum, "
        "and the one nearest a limit for a row with both. "
        "A row with mismatch samples gives its statistic in place of the samples. "
        "The Source column names the netlist that the figures were simulated on. "
        "Stretch rows are goals, so they are reported but hold back no release.",
        "",
        *row_table(rows, corners, values, statuses),
        "",
    ]

    # explain the corners a row leaves out
    names = [corner["name"] for corner in corners]
    limited = []
    for row in rows:
        found = {corner_of(where, names) for where, _, _ in values.get(row["name"], [])}
        if found and found != set(names):
            judged = " and ".join(corner for corner in names if corner in found)
            if "reason" in row:
                reason = row["reason"]
            elif "samples" in row:
                reason = "its mismatch samples are run at the typical corner"
            else:
                reason = "the run gave no figure at the other corners"
            limited.append(f"- {row['name']} has figures at {judged} only, because {reason}.")
    if limited:
        lines += ["A cell reading n/a is a corner that the row is not judged at:", "", *limited, ""]

    lines += model_lines(read_model(build, corners), values, run, read_samples(build), code_tilt_mv(build))

    # list the rows with no figure
    unmeasured = [row for row in rows if not values.get(row["name"])]
    if unmeasured:
        lines += ["## Not measured", "", "These rows have no figure yet:", ""]
        for row in unmeasured:
            reason = pending.get(row["name"], f"no pending entry names {name}:spec:{row['name']}")
            lines.append(f"- {row['name']} ({row.get('about', 'no description')}): {reason}.")
        lines.append("")

    # show the plots that exist beside the datasheet
    folder = os.path.dirname(os.path.abspath(args.out))
    shown = [(file, title, caption) for file, title, caption in PLOTS if os.path.isfile(os.path.join(folder, "img", file))]
    missing = [plot[0] for plot in PLOTS if plot not in shown]
    if missing:
        print(f"note: no {', '.join(missing)} in {os.path.join(folder, 'img')}, so the datasheet leaves them out (run tools/plots.py first)")
    if shown:
        lines += ["## Plots", ""]
        for file, title, caption in shown:
            lines += [f"![{title}](img/{file})", "", caption, ""]

    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")
    print(f"wrote {args.out}: {len(rows)} rows, {len(unmeasured)} not measured, {len(shown)} plots")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the Abecurve datasheet from a sign-off run.")
    parser.add_argument("--config", default="signoff/abecurve.toml", help="signoff configuration (default %(default)s)")
    parser.add_argument("--build", help="run folder (default build/signoff/NAME of the configuration)")
    parser.add_argument("--pending", default="signoff/pending", help="pending list (default %(default)s)")
    parser.add_argument("--out", default="doc/datasheet.md", help="datasheet to write (default %(default)s)")
    parser.add_argument("--areas", help="report.json of the top cell's run, for each cell's area")
    parser.add_argument("--run", help="words that name the run, for the header (default: the configuration and its folder)")
    parser.add_argument("--readme", help="also rewrite the results table of this README between its markers")
    args = parser.parse_args(argv)

    try:
        write_datasheet(args)
        if args.readme:
            write_readme(args)
    except (DatasheetError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
