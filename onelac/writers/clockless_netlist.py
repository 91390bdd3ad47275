"""SPICE netlist of the synthesised handshake control"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(RuntimeError):
    pass


def cell_pins(spice_text):
    """The signal pins of each kit cell, in the order of its SPICE subcircuit, supplies last."""
    pins = {}
    text = re.sub(r"\n\+", " ", spice_text)
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE):
        names = [word for word in match.group(2).split() if "=" not in word]
        if names[-2:] != list(SUPPLIES):
            raise NetlistError(f"{match.group(1)}: supplies are not the last two pins ({' '.join(names)})")
        pins[match.group(1)] = names[:-2]
    return pins


def bit_name(name, index, width):
    return name if width == 1 else f"{name}{index}"


def bit_names(module, ground, supply):
    """A name for every bit: ports first, then the public nets; the port bits in order."""
    names = {"0": ground, "1": supply}
    ports = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to a constant")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {port} share a net")
            names[bit] = bit_name(port, index, width)
            ports.append(names[bit])
    for net, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if bit not in names and not info.get("hide_name", 0):
                names[bit] = re.sub(r"[^\w]", "_", bit_name(net, index, width))
    return names, ports


def write(design, pins, top, supply, ground):
    """The top module of a Yosys JSON design as a SPICE subcircuit of kit cells."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"no module {top} in the design")
    module = design["modules"][top]
    names, ports = bit_names(module, ground, supply)

    def net(bit):
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    # Instances, with their pins in the kit's order
    lines = [f".subckt {top} {' '.join(ports)} {supply} {ground}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind == "$scopeinfo":
            continue
        if kind not in pins:
            raise NetlistError(f"cell {name} is a {kind}, which is not a kit cell")
        connections = cell["connections"]
        missing = set(pins[kind]) ^ set(connections)
        if missing:
            raise NetlistError(f"cell {name} ({kind}): pins {sorted(missing)} differ from the kit's")
        nodes = []
        for pin in pins[kind]:
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {name}: pin {pin} has {len(bits)} bits")
            nodes.append(net(bits[0]))
        label = "" if name.startswith("$") else "_" + re.sub(r"[^\w]", "_", name.lstrip("\\"))
        lines.append(f"x{number}{label} {' '.join(nodes)} {supply} {ground} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--top", default="onelac_hctrl")
    parser.add_argument("--supply", default="vddd")
    parser.add_argument("--ground", default="vssa")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.design).read_text())
        pins = cell_pins(Path(args.cells).read_text())
        text = write(design, pins, args.top, args.supply, args.ground)
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"hnetlist: {error}", file=sys.stderr)
        return 1
    header = f"* {args.top} as kit cells, written by onelac.writers.clockless_netlist from the Yosys netlist\n"
    Path(args.out).write_text(header + text)
    print(f"hnetlist: {text.count(chr(10)) - 2} cells written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
