"""Device probes that follow a drawn block into its extraction

A testbench may probe a device inside a block by its schematic name, as in
@m.xdut.xptat.xmn1a.msky130_fd_pr__nfet_g5v0d10v5[id] or in a foreach list
(xptat.xmn1a). An extracted netlist renumbers its devices, so each such name is
replaced by the extracted device of the same model, size and terminal nets
before the deck runs. Blocks still simulated from their schematic keep their
names.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "abecurve.spice"
# the reference as drawn, without the buffered output, which some benches simulate alone
REFERENCE = ROOT / "cells" / "bgr_ref.spice"
SIZE_TOLERANCE = 0.01


class ProbeError(Exception):
    pass


def _logical_lines(text):
    """SPICE lines with continuations joined, comments and inline comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Return {name: {"ports": [...], "devices": {instance: (nets, model, params)}}} for X instances."""
    subckts, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = {"ports": [word.lower() for word in words[2:] if "=" not in word], "devices": {}}
            subckts[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ProbeError(f"instance {words[0]} has no model")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    name, _, value = word.partition("=")
                    params[name.lower()] = value
            current["devices"][head] = ([net.lower() for net in plain[:-1]], plain[-1].lower(), params)
    return subckts


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ProbeError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def _same_size(first, second):
    for key in ("w", "l"):
        if key in first or key in second:
            if key not in first or key not in second:
                return False
            a, b = _number(first[key]), _number(second[key])
            if abs(a - b) > SIZE_TOLERANCE * max(abs(a), abs(b)):
                return False
    return True


def match_device(schematic, extracted, instance):
    """Name of the extracted device that stands for a schematic device, or the same name."""
    if instance in extracted["devices"]:
        return instance
    if instance not in schematic["devices"]:
        raise ProbeError(f"no device {instance} in the schematic")
    nets, model, params = schematic["devices"][instance]
    # a MOS is symmetric, and the extraction may list its drain and source either way
    orders = [nets]
    if "fet" in model and len(nets) == 4:
        orders.append([nets[2], nets[1], nets[0], nets[3]])
    for order in orders:
        for name, (other_nets, other_model, other_params) in extracted["devices"].items():
            if other_model == model and other_nets == order and _same_size(params, other_params):
                return name
    raise ProbeError(f"no extracted device matches {instance} ({model} on {' '.join(nets)})")


def schematic_label(schematic, extracted, instance):
    """Schematic name of an extracted device, without its unit suffix (xmn10_3 gives MN10)."""
    if instance not in extracted["devices"]:
        raise ProbeError(f"no device {instance} in the extracted netlist")
    nets, model, params = extracted["devices"][instance]
    orders = [nets]
    if "fet" in model and len(nets) == 4:
        orders.append([nets[2], nets[1], nets[0], nets[3]])
    for name, (other_nets, other_model, other_params) in schematic["devices"].items():
        if other_model == model and other_nets in orders and _same_size(params, other_params):
            match = re.match(r"x([a-z]+\d+)", name)
            return (match.group(1) if match else name).upper()
    raise ProbeError(f"no schematic device matches {instance} ({model} on {' '.join(nets)})")


def block_instances(top_text, top="abecurve"):
    """Map each block instance of the top cell to its subcircuit."""
    subckts = parse_subckts(top_text)
    if top not in subckts:
        raise ProbeError(f"no subcircuit {top} in the top netlist")
    return {instance: model for instance, (_, model, _) in subckts[top]["devices"].items()}


def rewrite(deck, blocks, schematics, extracted):
    """Replace every block.device reference of the deck by its extracted name."""
    def replace(match):
        parts = match.group(0).split(".")
        for index in range(len(parts) - 1):
            block, device = parts[index].lower(), parts[index + 1].lower()
            if block not in blocks or not device.startswith("x"):
                continue
            cell = blocks[block]
            if cell not in extracted:
                raise ProbeError(f"block {block} ({cell}) is missing from the simulated netlist")
            if cell not in schematics:
                raise ProbeError(f"block {block} ({cell}) has no schematic in cells/")
            parts[index + 1] = match_device(schematics[cell], extracted[cell], device)
        return ".".join(parts)

    return re.sub(r"\b[xXmM]\w*(?:\.\w+)+", replace, deck)


def resistor_chains(subckt):
    """Units in series between each pair of ports of a drawn resistor array."""
    ports = set(subckt["ports"])
    neighbours = {}
    for name, (nets, device_model, _) in subckt["devices"].items():
        if "res" not in device_model:
            continue
        first, second = nets[0], nets[1]
        neighbours.setdefault(first, []).append((name, second))
        neighbours.setdefault(second, []).append((name, first))

    chains = {}
    for start in sorted(ports & set(neighbours)):
        for device, net in neighbours[start]:
            count, previous = 1, device
            while net not in ports:
                onward = [(other, far) for other, far in neighbours[net] if other != previous]
                if len(onward) != 1:
                    break
                previous, net = onward[0]
                count += 1
            else:
                if net != start:
                    chains[(start, net)] = count
    return chains


def build_deck(deck_path, header, netlist):
    """The bench deck with the run's header, cells and top, and extracted probe names."""
    text = Path(deck_path).read_text()
    title, _, body = text.partition("\n")
    body = "\n".join(line for line in body.splitlines() if not re.match(r"\s*\.include\s+cells/", line, re.IGNORECASE))
    top_text = TOP.read_text()
    blocks = block_instances(top_text)
    extracted = parse_subckts(Path(netlist).read_text())
    schematics = {}
    for cell in set(blocks.values()):
        path = ROOT / "cells" / f"{cell}.spice"
        if path.exists():
            schematics.update(parse_subckts(path.read_text()))
    body = rewrite(body, blocks, schematics, extracted)
    return "\n".join([title, f".include {header}", f".include {netlist}", f".include {TOP}", f".include {REFERENCE}", body, ""])


def run_environment():
    """The run's header, netlist and folder that signoff gives a command bench; None if one is missing."""
    try:
        return tuple(os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        return None


def run_ngspice(path, log_path, timeout=1800):
    """Run ngspice on a deck in its folder and write its log; returns (stdout, lines that report an error)."""
    path = Path(path)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    Path(log_path).write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 and not errors:
        errors = [f"exit code {result.returncode}"]
    return result.stdout, errors


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m abecurve.probe DECK", file=sys.stderr)
        return 2
    found = run_environment()
    if found is None:
        return 2
    header, netlist, folder = found

    try:
        deck = build_deck(argv[0], header, netlist)
    except (ProbeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = Path(folder) / "probe.sp"
    path.write_text(deck)
    print(f"probe: running {path}")
    stdout, errors = run_ngspice(path, Path(folder) / "probe.log")
    sys.stdout.write(stdout)
    if errors:
        print(f"error: ngspice failed on {path}: {errors[:3]}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
