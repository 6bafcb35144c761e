"""Buffer loop breaks inside bgr_buf"""

import sys
from pathlib import Path

from abecurve.measure import MeasureError, crossing_margins, loop_gain_tian, read_wrdata, scale, tian_columns
from abecurve.probe import ROOT, ProbeError, build_deck, run_environment, run_ngspice

CELL = "bgr_buf"
BROKEN = "bgr_buf_break"
DECKS = {"local": ROOT / "benches" / "stab_buf_local.sp", "all": ROOT / "benches" / "stab_buf_all.sp"}
TIMEOUT = 1800


class BreakError(Exception):
    pass


def _subckt_lines(text, name):
    """The lines of one subcircuit, continuations joined, from .subckt to .ends."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.rstrip()
        words = line.split()
        if not inside:
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
                inside = True
                lines.append(line)
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
        if words and words[0].lower() == ".ends":
            return lines
    raise BreakError(f"the simulated netlist has no complete subcircuit {name}")


def _mos(line):
    """(nets d g s b, model) of a MOS instance line, or None for any other line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) != 6 or words[0][0].lower() not in "xm" or "fet" not in words[5].lower():
        return None
    return [net.lower() for net in words[1:5]], words[5].lower()


def break_buffer(netlist_text):
    """bgr_buf as a subcircuit bgr_buf_break with two more ports, ccv and od.

    ccv takes the vrefb terminal of every compensation capacitor (a MOS with its gate on
    vrefb and its drain, source and body on one net other than vss), and od the drain of
    every PMOS that pulls vrefb up from vdd. Devices are found by their terminal nets, so
    the same break serves the schematic and an extraction.
    """
    lines = _subckt_lines(netlist_text, CELL)
    header = lines[0].split()
    ports = [word.lower() for word in header[2:] if "=" not in word]
    for port in ("vdd", "vss", "vrefb"):
        if port not in ports:
            raise BreakError(f"{CELL} has no port {port}")

    out = [" ".join([".subckt", BROKEN] + header[2:] + ["ccv", "od"])]
    capacitors, pullups, gates = 0, 0, set()
    for line in lines[1:]:
        found = _mos(line)
        if found is None:
            out.append(line)
            continue
        (drain, gate, source, body), model = found
        words = line.split()
        if gate == "vrefb" and drain == source == body and drain not in ("vss", "vrefb"):
            words[2] = "ccv"
            capacitors += 1
        elif "pfet" in model and gate != "vrefb" and {drain, source} == {"vrefb", "vdd"}:
            words[1 if drain == "vrefb" else 3] = "od"
            pullups += 1
            gates.add(gate)
        out.append(" ".join(words))

    if capacitors == 0:
        raise BreakError(f"{CELL} has no compensation capacitor with its gate on vrefb")
    if pullups == 0:
        raise BreakError(f"{CELL} has no PMOS from vdd to vrefb")
    if len(gates) != 1:
        raise BreakError(f"{CELL}: the PMOS from vdd to vrefb have gates on {sorted(gates)}, not one net")
    print(f"loop break: {capacitors} compensation capacitors on ccv, {pullups} output devices on od", flush=True)
    return "\n".join(out) + "\n"


def margin(folder):
    """The worst phase margin over every unity crossing of the probe's two runs."""
    runs = []
    for name in ("stab_v.dat", "stab_i.dat"):
        path = Path(folder) / name
        data = read_wrdata(path)
        runs.append((scale(data), tian_columns(data, path)))
    (freq, v_run), (freq_i, i_run) = runs
    if freq.shape != freq_i.shape or (freq != freq_i).any():
        raise MeasureError(f"{folder}: the two probe runs have different frequency points")
    margins = crossing_margins(freq, loop_gain_tian(freq, v_run, i_run))
    for at, degrees in margins:
        print(f"loop break: {degrees:.1f} degrees at {at / 1e3:.4g} kHz", flush=True)
    return min(margins, key=lambda item: item[1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in DECKS:
        print(f"usage: python3 -m abecurve.loop_break {{{'|'.join(DECKS)}}}", file=sys.stderr)
        return 2
    found = run_environment()
    if found is None:
        return 2
    header, netlist, folder = found
    folder = Path(folder)

    try:
        broken = folder / f"{BROKEN}.spice"
        broken.write_text(break_buffer(Path(netlist).read_text()))
        deck = build_deck(DECKS[argv[0]], header, netlist)
        title, _, body = deck.partition("\n")
        path = folder / f"{argv[0]}.sp"
        path.write_text(f"{title}\n.include {broken}\n{body}")
        print(f"loop break: running {path.name}", flush=True)
        stdout, errors = run_ngspice(path, folder / f"{argv[0]}.log", TIMEOUT)
        if errors:
            raise BreakError(f"ngspice failed on {path.name}: {errors[:3]}")
        at, degrees = margin(folder)
    except (BreakError, MeasureError, ProbeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {degrees:.6g}")
    print(f"crossing_khz = {at / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
