"""Verilog netlist of the synthesised handshake control with its Liberty delays"""

import argparse
import json
import re
import sys
from pathlib import Path

from onelac.writers.clockless_netlist import NetlistError, bit_names

MONITOR = "onelac_timing_check"
COSIM = "onelac_hctrl_cosim"
# the value-change dump of the control's nets, in the run's folder
VCD = "onelac_hctrl.vcd"


# Liberty

def _group(text, start):
    """The body of the group whose opening brace is at or after start, and the index after it."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index], index + 1
    raise NetlistError("unbalanced braces in the Liberty file")


def _groups(body, kind):
    """Each named group of one kind directly inside body, as (name, body)."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*{{", body):
        inner, _ = _group(body, match.end() - 1)
        found.append((match.group(1).strip(), inner))
    return found


def _attribute(body, name):
    match = re.search(rf"(?<![\w.]){name}\s*:\s*\"?([^\";]*)\"?\s*;", body)
    return match.group(1).strip() if match else None


def liberty_cell(text, name):
    """The body of one cell's group in a Liberty library."""
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text)
    if not match:
        raise NetlistError(f"the Liberty file has no cell {name}")
    body, _ = _group(text, match.end() - 1)
    return body


def liberty_cells(text, names):
    """Pins, output functions and storage of the named cells of a Liberty library."""
    cells = {}
    for name in sorted(names):
        body = liberty_cell(text, name)
        pins, functions, loads = {}, {}, {}
        for pin, inner in _groups(body, "pin"):
            # a pin's own attributes come before its timing groups
            own = inner.split("timing", 1)[0].split("internal_power", 1)[0]
            direction = _attribute(own, "direction")
            if direction not in ("input", "output"):
                raise NetlistError(f"{name}: pin {pin} has direction {direction}")
            pins[pin] = direction
            if direction == "input":
                capacitance = _attribute(own, "capacitance")
                if capacitance is None:
                    raise NetlistError(f"{name}: input {pin} has no capacitance")
                loads[pin] = float(capacitance)
            function = _attribute(own, "function")
            if direction == "output":
                if function is None:
                    raise NetlistError(f"{name}: output {pin} has no function")
                functions[pin] = function
        storage = None
        flops = _groups(body, "ff")
        if _groups(body, "latch") or _groups(body, "statetable") or len(flops) > 1:
            raise NetlistError(f"{name}: only cells with at most one ff group are modelled")
        if flops:
            states, inner = flops[0]
            storage = {"states": [state.strip() for state in states.split(",")]}
            for key in ("clocked_on", "next_state", "clear", "preset"):
                storage[key] = _attribute(inner, key)
            if not storage["clocked_on"] or not storage["next_state"]:
                raise NetlistError(f"{name}: ff group without clocked_on or next_state")
        cells[name] = {"pins": pins, "functions": functions, "storage": storage, "loads": loads}
    return cells


def verilog_expression(function):
    """A Liberty function as a Verilog expression."""
    tokens = re.findall(r"[A-Za-z_][\w]*|[01]|[!*+^&|()]|\S", function.replace(" ", ""))
    out = []
    for token in tokens:
        if token in ("*", "&"):
            out.append(" & ")
        elif token in ("+", "|"):
            out.append(" | ")
        elif token == "^":
            out.append(" ^ ")
        elif token == "!":
            out.append("~")
        elif token in ("0", "1"):
            out.append(f"1'b{token}")
        elif token in ("(", ")") or re.fullmatch(r"[A-Za-z_]\w*", token):
            out.append(token)
        else:
            raise NetlistError(f"cannot translate '{token}' in the Liberty function '{function}'")
    return "".join(out)


def _edge(expression, pin):
    """The edge of pin that makes a one-pin Liberty expression true."""
    text = expression.replace(" ", "")
    if text == pin:
        return "posedge"
    if text in (f"!{pin}", f"!({pin})"):
        return "negedge"
    raise NetlistError(f"the expression '{expression}' is not one pin or its inverse")


def _single_pin(expression):
    pins = re.findall(r"[A-Za-z_]\w*", expression or "")
    return pins[0] if len(pins) == 1 else None


# SDF

def _sexpressions(text):
    """The SDF text as nested lists of tokens."""
    tokens = re.findall(r'"[^"]*"|\(|\)|(?:\\.|[^\s()"])+', text)
    stack = [[]]
    for token in tokens:
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) < 2:
                raise NetlistError("unbalanced parentheses in the SDF file")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1:
        raise NetlistError("unbalanced parentheses in the SDF file")
    return stack[0]


def _value(item):
    """The largest number of an SDF value such as (0.12::0.15), or None for ()."""
    if not isinstance(item, list):
        raise NetlistError(f"expected a delay value, found {item}")
    if not item:
        return None
    numbers = [part for part in item[0].split(":") if part]
    try:
        return max(float(number) for number in numbers)
    except ValueError:
        raise NetlistError(f"unreadable delay value ({item[0]})") from None


def _port(item):
    """A port spec of a timing check, as (edge, pin)."""
    if isinstance(item, list):
        if len(item) != 2 or item[0] not in ("posedge", "negedge"):
            raise NetlistError(f"unreadable port in a timing check: {item}")
        return item[0], item[1]
    return None, item


def _condition(tokens):
    """A COND expression of the form PIN == 1'bV && ... as (pin, value) pairs."""
    flat = []

    def spread(item):
        if isinstance(item, list):
            for part in item:
                spread(part)
        else:
            flat.append(item)
    spread(tokens)
    pairs = []
    for index in range(0, len(flat), 4):
        clause = flat[index:index + 3]
        joiner = flat[index + 3] if index + 3 < len(flat) else "&&"
        if len(clause) != 3 or clause[1] != "==" or clause[2] not in ("1'b0", "1'b1") or joiner != "&&":
            raise NetlistError(f"unsupported SDF condition: {' '.join(flat)}")
        pairs.append((clause[0], int(clause[2][-1])))
    return tuple(pairs)


def sdf_cells(text):
    """Arcs and timing checks of each instance in an SDF file."""
    top = _sexpressions(text)
    if len(top) != 1 or not isinstance(top[0], list) or not top[0] or top[0][0] != "DELAYFILE":
        raise NetlistError("not an SDF file")
    instances = {}
    for entry in top[0][1:]:
        if not isinstance(entry, list) or not entry or entry[0] != "CELL":
            continue
        fields = {item[0]: item for item in entry[1:] if isinstance(item, list) and item}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise NetlistError("an SDF cell without CELLTYPE or INSTANCE")
        kind = fields["CELLTYPE"][1].strip('"')
        if len(fields["INSTANCE"]) < 2:
            continue
        name = fields["INSTANCE"][1].replace("\\", "")
        arcs, checks = [], []
        for section in entry[1:]:
            if not isinstance(section, list) or not section:
                continue
            if section[0] == "DELAY":
                for block in section[1:]:
                    for item in block[1:]:
                        condition = ()
                        if item[0] == "COND":
                            condition = _condition(item[1:-1])
                            item = item[-1]
                        if item[0] != "IOPATH" or len(item) not in (4, 5):
                            raise NetlistError(f"{name}: unreadable delay entry {item}")
                        # one value serves both edges
                        rise, fall = _value(item[3]), _value(item[-1])
                        arcs.append({"from": item[1], "to": item[2], "condition": condition,
                                     "rise": rise, "fall": fall})
            elif section[0] == "TIMINGCHECK":
                for item in section[1:]:
                    kind_of_check = item[0]
                    if kind_of_check == "WIDTH":
                        edge, pin = _port(item[1])
                        checks.append({"check": "WIDTH", "edge": edge, "pin": pin, "value": _value(item[2])})
                    elif kind_of_check in ("SETUP", "HOLD", "RECOVERY", "REMOVAL"):
                        data_edge, data = _port(item[1])
                        clock_edge, clock = _port(item[2])
                        checks.append({"check": kind_of_check, "edge": data_edge, "pin": data,
                                       "clock_edge": clock_edge, "clock": clock, "value": _value(item[3])})
                    else:
                        raise NetlistError(f"{name}: unsupported timing check {kind_of_check}")
        instances[name] = {"type": kind, "arcs": arcs, "checks": checks}
    if not instances:
        raise NetlistError("the SDF file has no instance")
    return instances


# Cell models

def _parameter(arc, edge):
    condition = "".join(f"_{pin}{value}" for pin, value in arc["condition"])
    return f"{arc['from']}_{arc['to']}{condition}_{edge}"


def _arcs_kept(arcs):
    """The arcs that the model times: conditional ones replace the plain arc of their pin pair."""
    conditional = {(arc["from"], arc["to"]) for arc in arcs if arc["condition"]}
    return [arc for arc in arcs if arc["condition"] or (arc["from"], arc["to"]) not in conditional]


def cell_model(name, cell, arcs):
    """A Verilog model of one kit cell whose path delays are parameters."""
    pins = cell["pins"]
    inputs = [pin for pin, direction in pins.items() if direction == "input"]
    outputs = [pin for pin, direction in pins.items() if direction == "output"]
    parameters = []
    for arc in arcs:
        parameters += [_parameter(arc, "RISE"), _parameter(arc, "FALL")]
    ports = ", ".join([f"input {pin}" for pin in inputs] + [f"output {pin}" for pin in outputs])
    if parameters:
        lines = [f"module {name}_timed #("]
        lines.append(",\n".join(f"    parameter real {parameter} = 0.0" for parameter in parameters))
        lines.append(f") ({ports});")
    else:
        lines = [f"module {name}_timed ({ports});"]

    storage = cell["storage"]
    if storage:
        state, inverse = (storage["states"] + [None])[:2]
        clock = _single_pin(storage["clocked_on"])
        if not clock:
            raise NetlistError(f"{name}: clocked_on '{storage['clocked_on']}' is not one pin")
        clock_edge = _edge(storage["clocked_on"], clock)
        lines.append(f"  reg {state};")
        events = [f"{clock_edge} {clock}"]
        branches = []
        for key, value in (("clear", "1'b0"), ("preset", "1'b1")):
            if storage[key]:
                lines.append(f"  wire {key}_on = {verilog_expression(storage[key])};")
                events.append(f"posedge {key}_on")
                branches.append((f"{key}_on", value))
        lines.append(f"  always @({' or '.join(events)})")
        keyword = "if"
        for condition, value in branches:
            lines.append(f"    {keyword} ({condition}) {state} <= {value};")
            keyword = "else if"
        lines.append(f"    {'else ' if branches else ''}{state} <= {verilog_expression(storage['next_state'])};")
        if inverse:
            lines.append(f"  wire {inverse} = ~{state};")

    for pin in outputs:
        lines.append(f"  assign {pin} = {verilog_expression(cell['functions'][pin])};")

    # path delays, inertial as a gate's are
    if not arcs:
        lines.append("endmodule")
        return "\n".join(lines) + "\n"
    lines.append("  specify")
    for arc in arcs:
        rise, fall = _parameter(arc, "RISE"), _parameter(arc, "FALL")
        source, target = arc["from"], arc["to"]
        if storage and source == _single_pin(storage["clocked_on"]):
            path = f"({_edge(storage['clocked_on'], source)} {source} => ({target} +: {storage['next_state']}))"
        elif storage and source in (_single_pin(storage["clear"]), _single_pin(storage["preset"])):
            key = "clear" if source == _single_pin(storage["clear"]) else "preset"
            value = "1'b0" if key == "clear" else "1'b1"
            path = f"({_edge(storage[key], source)} {source} => ({target} +: {value}))"
        else:
            path = f"({source} => {target})"
        if arc["condition"]:
            condition = " && ".join(f"{pin} == 1'b{value}" for pin, value in arc["condition"])
            path = f"if ({condition}) {path}"
        lines.append(f"    {path} = ({rise}, {fall});")
    lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _arc_signature(arcs):
    return tuple((arc["from"], arc["to"], arc["condition"]) for arc in arcs)


# Netlist

def _monitor_parameters(name, checks):
    """The parameters of a flip-flop's timing monitor from its SDF checks."""
    values = {}

    def put(key, value):
        if value is None:
            raise NetlistError(f"{name}: the timing check {key} has no value")
        values[key] = value

    for check in checks:
        kind, edge = check["check"], check["edge"]
        if kind in ("SETUP", "HOLD"):
            if check["clock_edge"] != "posedge" or edge not in ("posedge", "negedge"):
                raise NetlistError(f"{name}: unsupported {kind} check")
            put(f"{kind}_{'RISE' if edge == 'posedge' else 'FALL'}", check["value"])
        elif kind in ("RECOVERY", "REMOVAL"):
            if check["clock_edge"] != "posedge" or edge != "posedge":
                raise NetlistError(f"{name}: unsupported {kind} check")
            put(kind, check["value"])
        elif kind == "WIDTH":
            if check["pin"] == "CLK":
                put("WIDTH_HIGH" if edge == "posedge" else "WIDTH_LOW", check["value"])
            elif edge == "negedge":
                put("WIDTH_CLEAR", check["value"])
            else:
                raise NetlistError(f"{name}: unsupported width check on {edge} {check['pin']}")
    needed = ("SETUP_RISE", "SETUP_FALL", "HOLD_RISE", "HOLD_FALL", "RECOVERY", "REMOVAL",
              "WIDTH_HIGH", "WIDTH_LOW", "WIDTH_CLEAR")
    missing = [key for key in needed if key not in values]
    if missing:
        raise NetlistError(f"{name}: the SDF file gives no {', '.join(missing)}")
    return {key: values[key] for key in needed}


def _number(value):
    return f"{value:.4f}"


def read_loops(text):
    """Arcs that OpenSTA disabled to break loops, as {(instance, from, to): (rise, fall)} in ns."""
    loops = {}
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        try:
            loops[tuple(parts[:3])] = (float(parts[3]), float(parts[4]))
        except (IndexError, ValueError):
            raise NetlistError(f"loops line {number} unreadable: '{line}'") from None
    return loops


def write(design, liberty, delays, top, corner, loops=None, slews=None):
    """The annotated netlist, its cell models and the co-simulation wrapper, as Verilog.

    With slews, each output port is also driven by a copy of its cell that
    switches half the bridge's edge early, so that the bridge's output crosses
    half the supply when the cell's would; the wrapper takes those copies."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"no module {top} in the design")
    module = design["modules"][top]
    names, _ = bit_names(module, "1'b0", "1'b1")

    def net(bit):
        if bit not in names:
            names[bit] = f"net{bit}"
        return names[bit]

    used = sorted({cell["type"] for cell in module["cells"].values() if cell["type"] != "$scopeinfo"})
    library = liberty_cells(liberty, used)

    # Output port bits by net, for the bridges' copies
    port_bits = {}
    for port, info in module["ports"].items():
        if info["direction"] == "output":
            width = len(info["bits"])
            for index, bit in enumerate(info["bits"]):
                port_bits[bit] = port if width == 1 else f"{port}[{index}]"
    early = {}

    # Instances with their delays
    body, models, faults = [], {}, []
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind == "$scopeinfo":
            continue
        label = re.sub(r"[^\w]", "_", name.lstrip("\\"))
        if label[0].isdigit() or name.startswith("$"):
            label = f"cell_{label}"
        model = library[kind]
        connections = cell["connections"]
        if set(connections) != set(model["pins"]):
            raise NetlistError(f"cell {name} ({kind}): pins {sorted(connections)} differ from the Liberty's")
        sdf_name = name.lstrip("\\")
        inputs = [pin for pin, direction in model["pins"].items() if direction == "input"]
        if sdf_name not in delays and inputs:
            raise NetlistError(f"the SDF file has no delays for {sdf_name} ({kind})")
        timed = delays.get(sdf_name, {"type": kind, "arcs": [], "checks": []})
        if timed["type"] != kind:
            raise NetlistError(f"{sdf_name}: the SDF file has a {timed['type']}, the netlist a {kind}")
        arcs = _arcs_kept(timed["arcs"])
        for arc in arcs:
            # the SDF file gives a loop-breaking arc as zero; the delay calculator timed it apart
            key = (sdf_name, arc["from"], arc["to"])
            if key in (loops or {}):
                if arc["rise"] or arc["fall"]:
                    raise NetlistError(f"{sdf_name}: the loop arc {arc['from']} to {arc['to']} has SDF delays")
                arc["rise"], arc["fall"] = loops[key]
            if not arc["rise"] and not arc["fall"]:
                raise NetlistError(f"{sdf_name}: the arc {arc['from']} to {arc['to']} has no delay")
            # an arc with one edge only, such as a clear, times both edges alike
            arc["rise"] = arc["fall"] if arc["rise"] is None else arc["rise"]
            arc["fall"] = arc["rise"] if arc["fall"] is None else arc["fall"]
        outputs = [pin for pin, direction in model["pins"].items() if direction == "output"]
        for output in outputs:
            if inputs and not any(arc["to"] == output for arc in arcs):
                raise NetlistError(f"{sdf_name}: no delay reaches output {output}")

        signature = _arc_signature(arcs)
        known = models.setdefault(kind, signature)
        if known != signature:
            raise NetlistError(f"{sdf_name}: its arcs differ from those of other {kind} instances")
        values = []
        for arc in arcs:
            values.append(f".{_parameter(arc, 'RISE')}({_number(arc['rise'])})")
            values.append(f".{_parameter(arc, 'FALL')}({_number(arc['fall'])})")
        pins = ", ".join(f".{pin}({net(connections[pin][0])})" for pin in model["pins"])
        parameters = f" #({', '.join(values)})" if values else ""
        body.append(f"  {kind}_timed{parameters} {label} ({pins});")

        # the copy that feeds a bridge, half its edge early
        driven = [pin for pin in outputs if connections[pin][0] in port_bits]
        if slews is not None and driven and arcs:
            if len(outputs) != 1:
                raise NetlistError(f"{sdf_name}: a cell with {len(outputs)} outputs drives a port")
            bit = port_bits[connections[driven[0]][0]]
            if bit not in slews:
                raise NetlistError(f"the slews file has no edge for output {bit}")
            rise_edge, fall_edge = (slew / 0.6 / 2 for slew in slews[bit])
            values = []
            for arc in arcs:
                # an arc faster than half its edge leaves the rest to the bridge
                rise, fall = max(arc["rise"] - rise_edge, 0.0), max(arc["fall"] - fall_edge, 0.0)
                if not rise or not fall:
                    print(f"hdelay: {sdf_name} {arc['from']} to {arc['to']} is shorter than half the edge of {bit}; "
                          f"the bridge adds {max(rise_edge - arc['rise'], fall_edge - arc['fall']) * 1000:.0f} ps")
                values.append(f".{_parameter(arc, 'RISE')}({_number(rise)})")
                values.append(f".{_parameter(arc, 'FALL')}({_number(fall)})")
            early[bit] = f"{net(connections[driven[0]][0])}_bridge"
            pins = ", ".join(f".{pin}({early[bit] if pin == driven[0] else net(connections[pin][0])})"
                             for pin in model["pins"])
            body.append(f"  {kind}_timed #({', '.join(values)}) {label}_bridge ({pins});")

        # setup, hold and recovery monitor beside every flip-flop
        if model["storage"]:
            storage = model["storage"]
            clock = _single_pin(storage["clocked_on"])
            data = _single_pin(storage["next_state"])
            clear = _single_pin(storage["clear"])
            if (_edge(storage["clocked_on"], clock) != "posedge" or not data or not clear
                    or _edge(storage["clear"], clear) != "negedge" or storage["preset"]):
                raise NetlistError(f"{sdf_name}: the monitor serves a rising clock and a low clear only")
            check = _monitor_parameters(sdf_name, timed["checks"])
            values = ", ".join(f".{key}({_number(value)})" for key, value in check.items())
            faults.append(f"{label}_fault")
            body.append(f"  {MONITOR} #({values}) {label}_check (.clock({net(connections[clock][0])}), "
                        f".data({net(connections[data][0])}), .clear_n({net(connections[clear][0])}), "
                        f".fault({label}_fault));")
    if not faults:
        raise NetlistError("the netlist has no flip-flop to monitor")

    # Ports, kept as the RTL has them
    declarations, assigns, inputs, outputs = [], [], [], []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        direction = info["direction"]
        if direction not in ("input", "output"):
            raise NetlistError(f"port {port} is an {direction}")
        declarations.append(f"  {direction} {f'[{width - 1}:0] ' if width > 1 else ''}{port};")
        for index, bit in enumerate(info["bits"]):
            name = names[bit]
            whole = port if width == 1 else f"{port}[{index}]"
            if name != port:
                assigns.append(f"  assign {whole} = {name};" if direction == "output"
                               else f"  assign {name} = {whole};")
        (inputs if direction == "input" else outputs).append((port, width))
    wires = sorted({name for bit, name in names.items() if bit not in ("0", "1")} - {p for p, _ in inputs + outputs})
    wires += faults + sorted(early.values())
    if slews is not None and set(early) != set(port_bits.values()):
        raise NetlistError(f"no bridge copy for {sorted(set(port_bits.values()) - set(early))}")

    text = [f"// {top} with the kit's Liberty delays at the {corner} corner",
            "// Written by onelac.writers.clockless_delays from the Yosys netlist and OpenSTA's SDF; do not edit.",
            "`timescale 1ns/1ps", "",
            f"module {top} ({', '.join(port for port, _ in inputs + outputs)});"]
    text += declarations
    text += [f"  wire {wire};" for wire in wires]
    text += assigns
    text += body
    text.append(f"  wire timing_fault = {' | '.join(faults)};")
    text.append("endmodule")
    text.append("")
    for kind in used:
        arcs = [dict(zip(("from", "to", "condition"), key)) for key in models[kind]]
        text.append(cell_model(kind, library[kind], arcs))
    text.append(cosim_wrapper(top, inputs, outputs, early))
    return "\n".join(text)


def _bits(ports):
    """Port bits from the most significant of the vector down."""
    bits = []
    for port, width in ports:
        bits += [port] if width == 1 else [f"{port}[{index}]" for index in range(width)]
    return list(reversed(bits))


def cosim_wrapper(top, inputs, outputs, early=None):
    """The control with one input and one output vector for d_cosim, the timing fault on top."""
    ins = _bits(inputs)
    outs = ["timing_fault"] + [f"control.{early[bit]}" if early else bit for bit in _bits(outputs)]
    lines = [f"module {COSIM} (input [{len(ins) - 1}:0] in, output [{len(outs) - 1}:0] out);"]
    connections = ", ".join(f".{port}({port})" for port, _ in inputs + outputs)
    for port, width in inputs + outputs:
        lines.append(f"  wire {f'[{width - 1}:0] ' if width > 1 else ''}{port};")
    lines.append(f"  assign {{{', '.join(ins)}}} = in;")
    lines.append(f"  {top} control ({connections});")
    lines.append(f"  wire timing_fault = control.timing_fault;")
    lines.append(f"  assign out = {{{', '.join(outs)}}};")
    # every net of the control, for the count of edges on any control node
    # while the input is parked (onelac/quiet.py reads it)
    lines.append("  initial begin")
    lines.append(f'    $dumpfile("{VCD}");')
    lines.append("    $dumpvars(1, control);")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def node(bit):
    """The SPICE node of a port bit, as the transistor netlist names it."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", bit)
    return f"{match.group(1)}{match.group(2)}" if match else bit


def read_slews(text):
    """Output edges from the timing script, as {port bit: (rise, fall)} in ns."""
    slews = {}
    for number, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        try:
            slews[parts[0]] = (float(parts[1]), float(parts[2]))
        except (IndexError, ValueError):
            raise NetlistError(f"slews line {number} unreadable: '{line}'") from None
    if not slews:
        raise NetlistError("the slews file is empty")
    return slews


def input_loads(design, top, liberty):
    """Each input bit's load in pF: the Liberty capacitance of every cell pin on its net."""
    module = design["modules"][top]
    cells = [cell for cell in module["cells"].values() if cell["type"] != "$scopeinfo"]
    library = liberty_cells(liberty, {cell["type"] for cell in cells})
    on_net = {}
    for cell in cells:
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] != "input":
                continue
            for bit in bits:
                on_net[bit] = on_net.get(bit, 0.0) + library[cell["type"]]["loads"][pin]
    loads = {}
    for port, info in module["ports"].items():
        if info["direction"] != "input":
            continue
        for index, bit in enumerate(info["bits"]):
            name = port if len(info["bits"]) == 1 else f"{port}[{index}]"
            if bit not in on_net:
                raise NetlistError(f"input {name} drives no cell")
            loads[name] = on_net[bit]
    return loads


def mixed_subcircuit(design, top, corners, supply, ground, loads=None):
    """The control in Icarus through d_cosim, with a bridge for each pin, the corner by .if on liberty.

    corners: [(number, name, vvp path, slews)], slews in ns between 20% and 80%.
    loads: {input bit: pF}, a capacitor on each input for the cells' pins that it drives."""
    module = design["modules"][top]
    inputs = [(port, len(info["bits"])) for port, info in module["ports"].items() if info["direction"] == "input"]
    outputs = [(port, len(info["bits"])) for port, info in module["ports"].items() if info["direction"] == "output"]
    ports = []
    for port, info in module["ports"].items():
        width = len(info["bits"])
        ports += [port] if width == 1 else [f"{port}{index}" for index in range(width)]
    ins, outs = _bits(inputs), ["timing_fault"] + _bits(outputs)

    lines = [f".subckt {top}_mixed {' '.join(ports)} {supply} {ground}",
             "* inputs at half the supply, with no delay of their own",
             f".model {top}_in adc_bridge in_low={{{supply} / 2}} in_high={{{supply} / 2}} rise_delay=1e-12 "
             f"fall_delay=1e-12"]
    keyword = ".if"
    for number, name, vvp, slews in corners:
        lines.append(f"{keyword} (liberty == {number})")
        keyword = ".elseif"
        lines.append(f".model {top}_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=1e-12")
        for bit in outs:
            # a straight edge with the cell's 20 to 80% time; the monitors' flag is no cell
            rise, fall = (0.1, 0.1) if bit == "timing_fault" else slews[bit]
            lines.append(f".model {top}_out_{node(bit)} dac_bridge out_low=0 out_high={{{supply}}} "
                         f"out_undef={{{supply} / 2}} input_load=1e-15 t_rise={rise / 0.6:.4f}n t_fall={fall / 0.6:.4f}n")
    lines.append(".endif")
    if loads is not None:
        lines.append("* each input loaded with the typical Liberty capacitance of the cell pins on its net")
        for bit in ins:
            lines.append(f"c_in_{node(bit)} {node(bit)} {ground} {loads[bit] * 1e3:.3f}f")
    lines.append(f"a_in [{' '.join(node(bit) for bit in ins)}] [{' '.join('d_' + node(bit) for bit in ins)}] {top}_in")
    lines.append(f"a_logic [{' '.join('d_' + node(bit) for bit in ins)}] [{' '.join('d_' + node(bit) for bit in outs)}] "
                 f"{top}_logic")
    for bit in outs:
        lines.append(f"a_out_{node(bit)} [d_{node(bit)}] [{node(bit)}] {top}_out_{node(bit)}")
    lines.append(f".ends {top}_mixed")
    return "\n".join(lines) + "\n"


def leakage(design, top, liberty):
    """The Liberty's leakage of every cell of the netlist: (sum in W, its current at the Liberty's voltage in A)."""
    unit = re.search(r"leakage_power_unit\s*:\s*\"1(pW|nW|uW|mW)\"", liberty)
    voltage = re.search(r"nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", liberty)
    if not unit or not voltage:
        raise NetlistError("the Liberty file gives no leakage_power_unit or nom_voltage")
    scale = {"pW": 1e-12, "nW": 1e-9, "uW": 1e-6, "mW": 1e-3}[unit[1]]
    module = design["modules"][top]
    types = [cell["type"] for cell in module["cells"].values() if cell["type"] != "$scopeinfo"]
    power = {}
    for name in set(types):
        value = _attribute(liberty_cell(liberty, name), "cell_leakage_power")
        if value is None:
            raise NetlistError(f"{name}: no cell_leakage_power")
        power[name] = float(value) * scale
    total = sum(power[name] for name in types)
    return total, total / float(voltage[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m onelac.writers.clockless_delays", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    verilog = commands.add_parser("verilog", help="the annotated netlist at one corner")
    verilog.add_argument("design", help="Yosys JSON netlist")
    verilog.add_argument("--liberty", required=True)
    verilog.add_argument("--sdf", required=True)
    verilog.add_argument("--loops", required=True, help="delays of the loop-breaking arcs")
    verilog.add_argument("--slews", help="output edges, for the copies that feed the bridges")
    verilog.add_argument("--corner", required=True)
    verilog.add_argument("--top", default="onelac_hctrl")
    verilog.add_argument("--out", required=True)
    spice = commands.add_parser("spice", help="the mixed-level subcircuit over the corners")
    spice.add_argument("design", help="Yosys JSON netlist")
    spice.add_argument("--corner", action="append", required=True, metavar="NUMBER:NAME:VVP:SLEWS")
    spice.add_argument("--top", default="onelac_hctrl")
    spice.add_argument("--liberty", required=True, help="Liberty whose pin capacitance loads the inputs")
    spice.add_argument("--supply", default="vddd")
    spice.add_argument("--ground", default="vssa")
    spice.add_argument("--out", required=True)
    leak = commands.add_parser("leakage", help="the Liberty leakage of the netlist's cells, summed")
    leak.add_argument("design", help="Yosys JSON netlist")
    leak.add_argument("--liberty", action="append", required=True)
    leak.add_argument("--top", default="onelac_hctrl")
    args = parser.parse_args(argv)

    try:
        design = json.loads(Path(args.design).read_text())
        if args.command == "leakage":
            for path in args.liberty:
                power, current = leakage(design, args.top, Path(path).read_text())
                print(f"{Path(path).name}: {power * 1e9:.3f} nW, {current * 1e9:.3f} nA")
            return 0
        if args.command == "verilog":
            text = write(design, Path(args.liberty).read_text(), sdf_cells(Path(args.sdf).read_text()),
                         args.top, args.corner, read_loops(Path(args.loops).read_text()),
                         read_slews(Path(args.slews).read_text()) if args.slews else None)
        else:
            if args.top not in design.get("modules", {}):
                raise NetlistError(f"no module {args.top} in the design")
            corners = []
            for entry in args.corner:
                number, name, vvp, slews = entry.split(":")
                corners.append((int(number), name, vvp, read_slews(Path(slews).read_text())))
            loads = input_loads(design, args.top, Path(args.liberty).read_text())
            text = (f"* {args.top} in Icarus with the Liberty delays of each corner\n"
                    "* Written by onelac.writers.clockless_delays; do not edit.\n" + mixed_subcircuit(design, args.top, corners,
                                                                                 args.supply, args.ground, loads))
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"hdelay: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"hdelay: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
