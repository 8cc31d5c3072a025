#!/usr/bin/env python3
"""Write the device-stress probes that a stress deck includes.

The top is flattened below the bench instance into build/probes/DECK.spice: the
saved nodes, and a control block of checks that runs after the deck's own
transient. The deck includes that file between its transient and its report.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PASSIVE = {"cap_cmim", "cap_rfcmim", "rhigh", "rppd", "rsil", "ptap1", "ntap1"}
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    subcircuits = {}
    current = None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = {"ports": ports, "instances": []}
                subcircuits[words[1].lower()] = current
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and keyword.startswith("x"):
                tokens = [w.lower() for w in words if "=" not in w]
                current["instances"].append((tokens[0], tokens[1:-1], tokens[-1]))
    return subcircuits


def flatten(subcircuits, name, nodes, path):
    """Yield (instance path, 'n' or 'p', {d, g, s, b: flat node}) for every MOS below name."""
    if name not in subcircuits:
        raise ValueError(f"{path}: no subcircuit {name}")
    cell = subcircuits[name]
    if len(nodes) != len(cell["ports"]):
        raise ValueError(f"{path}: {len(nodes)} nodes for the {len(cell['ports'])} ports of {name}")
    binding = dict(zip(cell["ports"], nodes))

    def resolve(node):
        if node in binding:
            return binding[node]
        if node in ("0", "gnd"):
            return "0"
        return f"{path}.{node}"

    for instance, connections, model in cell["instances"]:
        flat = [resolve(node) for node in connections]
        inner = f"{path}.{instance}"
        if model in MOS:
            if len(flat) != 4:
                raise ValueError(f"{inner}: a MOS needs four nodes")
            yield inner, MOS[model], dict(zip("dgsb", flat))
        elif model not in PASSIVE:
            yield from flatten(subcircuits, model, flat, inner)


def vector(node):
    return "0" if node == "0" else f"v({node})"


def check(lines, expression, limit, label):
    lines.append(f"let probe = vecmax({expression})")
    lines.append(f"if probe gt ${limit}")
    lines.append(f'  set {limit} = "$&probe"')
    lines.append(f"  set {limit}_at = {label}")
    lines.append(f"  let instant = 1e6 * vecmax(time * ({expression} ge probe))")
    lines.append(f'  set {limit}_time = "$&instant"')
    lines.append("end")


def probe_lines(devices):
    lines = []
    for path, kind, pins in devices:
        for a, b, what in ((pins["g"], pins["s"], "gs"), (pins["g"], pins["d"], "gd"), (pins["d"], pins["s"], "ds")):
            if a != b:
                check(lines, f"abs({vector(a)}-{vector(b)})", "vmax", f"{path}:{what}")
        for pin in ("d", "s"):
            if pins[pin] != pins["b"]:
                high, low = (pins[pin], pins["b"]) if kind == "n" else (pins["b"], pins[pin])
                check(lines, f"{vector(high)}-{vector(low)}", "junction", f"{path}:{pin}b")
                check(lines, f"{vector(low)}-{vector(high)}", "forward", f"{path}:{pin}b")
        if kind == "p" and pins["b"] != "0":
            check(lines, vector(pins["b"]), "junction", f"{path}:well")
    return lines


def save_lines(devices):
    nodes = sorted({node for _, _, pins in devices for node in pins.values() if node != "0"})
    return [".save " + " ".join(f"v({n})" for n in nodes[i:i + 6]) for i in range(0, len(nodes), 6)]


def probe_file(deck, devices):
    lines = [f"* stress probes of {deck.name}, written by benches/gen_stress.py"]
    lines += save_lines(devices)
    lines += [".control"] + probe_lines(devices) + [".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the stress probes of a deck")
    parser.add_argument("--deck", default=str(ROOT / "benches/stress.sp"))
    parser.add_argument("--out", default=str(ROOT / "build/probes"))
    parser.add_argument("--top", default="harvester")
    parser.add_argument("--instance", default="xh")
    parser.add_argument("--nodes", default="rfp rfn vout vdd 0 vref clk",
                        help="bench nodes on the top's ports, in port order")
    parser.add_argument("netlists", nargs="*")
    args = parser.parse_args(argv)

    netlists = args.netlists or sorted(str(p) for p in (ROOT / "design").glob("*.spice"))
    if not args.netlists:
        netlists.append(str(ROOT / "benches/stage_count_cosim.spice"))
        netlists.append(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS))
    deck = Path(args.deck)
    target = Path(args.out) / f"{deck.stem}.spice"
    try:
        devices = list(flatten(read_subcircuits(netlists), args.top, args.nodes.split(), args.instance))
        if not devices:
            raise ValueError(f"no MOS below {args.top}")
        include = f"$ROOT/build/probes/{target.name}"
        if include not in deck.read_text():
            raise ValueError(f"{deck} does not include {include}")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(probe_file(deck, devices))
    except (OSError, ValueError) as error:
        sys.exit(f"gen_stress: {error}")
    print(f"gen_stress: {len(devices)} MOS probed for {deck.name}")


if __name__ == "__main__":
    main()
