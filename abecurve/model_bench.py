"""Error-budget model against the transistors"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from abecurve import model, mtrim_search
from abecurve.measure import MeasureError, best_code, box_tc_ppm
from abecurve.post import check_tc_sweeps, tc_curve
from abecurve.probe import (ROOT, TOP, ProbeError, block_instances, build_deck, parse_subckts, resistor_chains, run_environment,
                            schematic_label)
from abecurve.probe import run_ngspice as run_logged

BLOCK_DECK = ROOT / "benches" / "model_blocks.sp"
WHOLE_DECK = ROOT / "benches" / "tc.sp"
GAIN_DECK = ROOT / "benches" / "fb_block.sp"
OFFSET_DECK = ROOT / "benches" / "buf_block.sp"
TIMEOUT = 1800


def run_ngspice(deck, name, folder, header, netlist):
    """Run one deck in the run folder and fail on any ngspice error."""
    path = folder / f"{name}.sp"
    path.write_text(build_deck(deck, header, netlist))
    print(f"model: running {path.name}", flush=True)
    _, errors = run_logged(path, folder / f"{name}.log", TIMEOUT)
    if errors:
        raise model.ModelError(f"ngspice failed on {path.name}: {errors[:3]}")


def solve_blocks(folder, header, netlist):
    """Run the block deck and load the model's parameters; a point off the running state fails, named."""
    run_ngspice(BLOCK_DECK, "blocks", folder, header, netlist)
    return model.load_blocks(folder)


def solve_magnitude(folder, header, netlist):
    """Run the string's and the buffer's block decks and load G(m) and Vos(T)."""
    run_ngspice(GAIN_DECK, "fb", folder, header, netlist)
    run_ngspice(OFFSET_DECK, "buf", folder, header, netlist)
    return model.load_gain(folder), model.load_offset(folder)


def search_transistors(folder, header, netlist):
    """The magnitude code that the trim search finds on the whole product at 27 C, TC code 8."""
    try:
        kept, points, _ = mtrim_search.trim(folder, header, netlist, model.MID_CODE, temp=model.TRIM_TEMP)
    except mtrim_search.SearchError as error:
        raise model.ModelError(f"the trim search: {error}") from None
    return kept, points[kept]


def solve_whole(folder, header, netlist):
    """Run the whole reference's sweep; a point off its curve fails, named."""
    run_ngspice(WHOLE_DECK, "whole", folder, header, netlist)
    for code in range(model.CODES):
        try:
            check_tc_sweeps(str(folder), code)
        except MeasureError as error:
            raise model.ModelError(f"the whole reference's sweep, {error}") from None


def drawn_counts(netlist_text, code=model.MID_CODE):
    """Unit counts of R1 and of R2 + R3k at a code, read from the simulated array."""
    subckts = parse_subckts(netlist_text)
    if "bgr_res" not in subckts:
        raise model.ModelError("the simulated netlist has no bgr_res")
    chains = resistor_chains(subckts["bgr_res"])

    def chain(first, second):
        count = chains.get((first, second))
        if count is None:
            raise model.ModelError(f"bgr_res: no series chain from {first} to {second}")
        return count

    string = chain("x", "e4") + chain("x", "tap0") + sum(chain(f"tap{k}", f"tap{k + 1}") for k in range(code))
    return {"r1": chain("r1t", "e2"), "string": string}


def noise_labels(devices, netlist_text):
    """Sum each block device's noise power under its schematic name."""
    extracted = parse_subckts(netlist_text)
    blocks = block_instances(TOP.read_text())
    schematics = {}
    for cell in set(blocks.values()):
        path = ROOT / "cells" / f"{cell}.spice"
        if path.exists():
            schematics.update(parse_subckts(path.read_text()))
    power = {}
    for name, density in devices.items():
        parts = name.split(".")
        label = name
        if len(parts) > 2 and parts[1] in blocks:
            cell = blocks[parts[1]]
            try:
                label = f"{cell}.{schematic_label(schematics[cell], extracted[cell], parts[2])}"
            except (ProbeError, KeyError):
                label = f"{cell}.{parts[2]}"
        power[label] = power.get(label, 0.0) + density ** 2
    return {label: value ** 0.5 for label, value in power.items()}


def figure(name, value):
    print(f"{name} = {value:.6g}")


def evaluate(folder, blocks, netlist_text, magnitude):
    """Model against transistors in one run folder; returns the record written to model.json."""

    # transistors, from the whole reference's sweep
    curves = {}
    for code in range(model.CODES):
        temp, vref = tc_curve(str(folder), code)
        curves[code] = vref
    if len(temp) != len(blocks.temp) or not np.allclose(temp, blocks.temp):
        raise model.ModelError("the block run and the temperature sweep have different temperature points")
    tc_transistors = {code: box_tc_ppm(temp, curves[code]) for code in range(model.CODES)}
    code_transistors, tc_best = best_code(tc_transistors)

    # model
    code_model, tc_model, _ = blocks.pick_code()
    predicted = {code: blocks.vref(code) for code in range(model.CODES)}
    errors = {code: float(np.max(np.abs(predicted[code] - curves[code]))) for code in {model.MID_CODE, code_model}}
    vertex_c, branch = blocks.curvature_vertex()

    # untrimmed spread and noise
    counts = drawn_counts(netlist_text)
    sigma_temp, mos, pnp = model.sigma_terms(blocks, counts)
    sigma = model.root_sum_square(mos.values())
    sigma_pnp = model.root_sum_square(list(mos.values()) + list(pnp["runs"].values()))
    sigma_stated = model.root_sum_square(list(mos.values()) + list(pnp["stated"].values()))
    noise = {}
    for output, name in model.NOISE_FILES.items():
        total, devices = model.read_noise(folder / name)
        noise[output] = (total, noise_labels(devices, netlist_text))
    noise_total, noise_terms = model.noise_budget(blocks, noise)
    ranked = sorted(noise_terms.items(), key=lambda item: -item[1])

    print(f"model: code {code_model} (TC {tc_model:.2f} ppm/C), transistors' best {code_transistors} ({tc_best:.2f} ppm/C)")
    print(f"model: IE fit B {blocks.ie_b:.4g} A, C {blocks.ie_c:.1f} K; vertex {vertex_c:.1f} C on branch {branch}")
    print(f"model: untrimmed sigma terms at {sigma_temp:g} C, mid code, in mV:")
    for label, value in sorted(mos.items(), key=lambda item: -item[1]):
        print(f"  {label}: {value * 1e3:.3f}")
    for label in ("runs", "stated"):
        for device, value in pnp[label].items():
            print(f"  {device}, pnp spreads as {label}: {value * 1e3:.3f}")
    print("model: largest noise terms at 1 kHz, in nV/rtHz:")
    for (output, device), value in ranked[:6]:
        print(f"  {device} ({output}): {value * 1e9:.1f}")

    figure("vref_err_mv", max(errors.values()) * 1e3)
    figure("vref_err_mid_mv", errors[model.MID_CODE] * 1e3)
    figure("code_model", code_model)
    figure("code_transistors", code_transistors)
    figure("code_err", abs(code_model - code_transistors))
    figure("code_miss", int(abs(code_model - code_transistors) > 1))
    figure("tc_model_ppm", tc_model)
    figure("tc_best_ppm", tc_best)
    figure("vertex_c", vertex_c)
    figure("sigma_mv", sigma * 1e3)
    figure("sigma_pnp_mv", sigma_pnp * 1e3)
    figure("sigma_pnp_stated_mv", sigma_stated * 1e3)
    figure("noise_1k_nv", noise_total * 1e9)

    # magnitude code at 27 C and TC code 8, model against the trim search
    gain, offset, searched = magnitude
    mcode_model, vrefb_model = model.pick_mcode(blocks, gain, offset)
    figure("mcode_model", mcode_model)
    mcode_transistors = None
    if searched is not None:
        mcode_transistors, vrefb_transistors = searched
        vrefb_at_kept = gain[mcode_transistors] / gain[mcode_model] * vrefb_model
        print(f"model: magnitude code {mcode_model} (vrefb {vrefb_model:.6f} V), trim search {mcode_transistors} "
              f"(vrefb {vrefb_transistors:.6f} V)")
        figure("mcode_transistors", mcode_transistors)
        figure("mcode_err", abs(mcode_model - mcode_transistors))
        figure("vrefb_model_err_mv", abs(vrefb_at_kept - vrefb_transistors) * 1e3)

    return {
        "temp": blocks.temp.tolist(),
        "transistors": {str(code): curves[code].tolist() for code in curves},
        "model": {str(code): predicted[code].tolist() for code in predicted},
        "terms": {name: values.tolist() for name, values in blocks.terms().items()},
        "dveb": blocks.dveb.tolist(),
        "code_model": code_model,
        "code_transistors": code_transistors,
        "vref_err_mv": max(errors.values()) * 1e3,
        "vertex_c": vertex_c,
        "vertex_branch": branch,
        "vertex_roots_c": [[kelvin - model.KELVIN, root_branch] for kelvin, root_branch, _ in model.vertex_candidates(*blocks.curvature_fit())],
        "ie_fit": [blocks.ie_b, blocks.ie_c],
        "sigma_temp": sigma_temp,
        "sigma_mos_mv": {label: value * 1e3 for label, value in mos.items()},
        "sigma_pnp_mv": {label: {device: value * 1e3 for device, value in terms.items()} for label, terms in pnp.items()},
        "sigma_mv": [sigma * 1e3, sigma_pnp * 1e3, sigma_stated * 1e3],
        "noise_nv": [[output, device, value * 1e9] for (output, device), value in ranked],
        "noise_1k_nv": noise_total * 1e9,
        "mcode_model": mcode_model,
        "mcode_transistors": mcode_transistors,
        "vrefb_model": {str(mcode_model): model.vrefb(blocks, gain, offset, model.MID_CODE, mcode_model).tolist()},
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m abecurve.model_bench", file=sys.stderr)
        return 2
    found = run_environment()
    if found is None:
        return 2
    header, netlist, folder = found

    folder = Path(folder)
    try:
        blocks = solve_blocks(folder, header, netlist)
        solve_whole(folder, header, netlist)
        gain, offset = solve_magnitude(folder, header, netlist)
        # Row model_mcode judges the nominal run, so a mismatch sample skips the search's
        # three power-ups and says so.
        if os.environ.get("SIGNOFF_SEED"):
            print("model: mismatch sample, the magnitude code is compared in the nominal run only")
            magnitude = (gain, offset, None)
        else:
            magnitude = (gain, offset, search_transistors(folder, header, netlist))
        record = evaluate(folder, blocks, Path(netlist).read_text(), magnitude)
    except (model.ModelError, MeasureError, ProbeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
