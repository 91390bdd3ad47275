"""Verilog netlist with Liberty delays, and its timing monitors"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from onelac.writers import clockless_delays as hdelay

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "hdelay"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib", "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
BUILD = ROOT / "build" / "hctrl"


def run(command, cwd, **kwargs):
    print(" ".join(str(part) for part in command))
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, **kwargs)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def timing(folder, netlist, top, liberty, loads):
    """OpenSTA's delays of a netlist, as the build writes them."""
    environment = dict(os.environ, HCTRL_LIBERTY=str(liberty), HCTRL_NETLIST=str(netlist), HCTRL_TOP=top,
                       HCTRL_LOADS=str(loads), HCTRL_SDF=str(folder / "delays.sdf"),
                       HCTRL_SLEWS=str(folder / "delays.slews"), HCTRL_LOOPS=str(folder / "delays.loops"))
    run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "hctrl_delays.tcl")], folder, env=environment)
    return folder / "delays.sdf", folder / "delays.loops"


def simulate(folder, sources, top):
    run(["iverilog", "-gspecify", "-g2012", "-s", top, "-o", "bench.vvp"] + [str(source) for source in sources], folder)
    return run(["vvp", "-n", "bench.vvp"], folder)


# A flip-flop case, written and timed here

@pytest.fixture
def flop(tmp_path):
    liberty = LIBERTY / CORNERS["typ"]
    run(["yosys", "-q", "-p", f"read_liberty -lib {liberty}; read_verilog {CASES / 'flop.v'}; hierarchy -top flop; "
         f"write_json flop.json"], tmp_path)
    sdf, loops = timing(tmp_path, CASES / "flop.v", "flop", liberty, CASES / "loads.tcl")
    return tmp_path, liberty, sdf, loops


def write_flop(folder, liberty, sdf, loops):
    text = hdelay.write(json.loads((folder / "flop.json").read_text()), liberty.read_text(),
                        hdelay.sdf_cells(sdf.read_text()), "flop", "typ", hdelay.read_loops(loops.read_text()))
    (folder / "flop_typ.v").write_text(text)
    return text


def flop_bench(folder, data_at, clear_at=5.0):
    """The clock rises at 10 ns; data and the clear's release at the times given."""
    bench = folder / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg clock = 0, data = 0, clear_n = 0;
  wire q;
  flop dut (.clock(clock), .data(data), .clear_n(clear_n), .q(q));
  initial #{clear_at} clear_n = 1;
  initial #{data_at} data = 1;
  initial begin
    #10 clock = 1;
    #5 $display("fault %b q %b", dut.timing_fault, q);
    $finish;
  end
endmodule
""")
    return simulate(folder, [ROOT / "benches" / "timing_check.v", folder / "flop_typ.v", bench], "bench")


def test_flop_delays_come_from_the_sdf(flop):
    folder, liberty, sdf, loops = flop
    text = write_flop(folder, liberty, sdf, loops)
    arcs = hdelay.sdf_cells(sdf.read_text())["store"]["arcs"]
    clock = next(arc for arc in arcs if arc["from"] == "CLK")
    assert f".CLK_Q_RISE({clock['rise']:.4f})" in text
    assert re.search(r"onelac_timing_check #\(\.SETUP_RISE\(0\.\d+\)", text)


def test_monitor_passes_data_outside_setup(flop):
    folder, *files = flop
    write_flop(folder, *files)
    output = flop_bench(folder, data_at=9.0)
    assert "fault 0" in output and "timing violation" not in output


def test_monitor_fires_inside_setup(flop):
    folder, *files = flop
    write_flop(folder, *files)
    # data reaches the flop through the inverter, so it moves about 50 ps
    # inside the flop's setup of about 110 ps
    output = flop_bench(folder, data_at=9.9)
    assert "fault 1" in output
    assert "setup short by" in output


def test_monitor_fires_on_recovery(flop):
    folder, *files = flop
    write_flop(folder, *files)
    output = flop_bench(folder, data_at=9.0, clear_at=9.95)
    assert "fault 1" in output
    assert "recovery short by" in output


# The built control against OpenSTA's path delays

PATHS = [("ev_ack", "rise", "ev_req", "fall"), ("pd", "rise", "pd_ana", "rise")]


def sta_path(folder, corner, start, start_edge, end, end_edge):
    script = folder / "path.tcl"
    script.write_text(f"""read_liberty {LIBERTY / CORNERS[corner]}
read_verilog {BUILD / 'onelac_hctrl.v'}
link_design onelac_hctrl
set sta_preset_clear_arcs_enabled 1
source {ROOT / 'flow' / 'hctrl_loads.tcl'}
report_checks -unconstrained -{start_edge}_from [get_ports {start}] -{end_edge}_to [get_ports {end}] -format full -digits 4
""")
    report = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    times = {}
    for line in report.splitlines():
        match = re.match(r"\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[v^]\s+(\w+) \((in|out)\)", line)
        if match:
            times[match.group(4)] = float(match.group(2))
    assert set(times) == {"in", "out"}, report
    return times["out"] - times["in"]


def icarus_path(folder, corner, start, start_edge, end, end_edge):
    """The same path in Icarus: ev_req raised by one offer, then the acknowledge; or power-down."""
    bench = folder / "bench.v"
    bench.write_text(f"""`timescale 1ns/1ps
module bench;
  reg rst_n = 0, pd = 0, inc = 0, dec = 0, done = 0, wake_done = 0, ev_ack = 0;
  reg grant_step = 0, grant_watch = 0, grant_offer = 0, grant_release = 0;
  wire pd_ana, en_up, en_dn, start, wake_start, step, watch, offer, release_req, ev_req, ev_up, ev_lost, armed;
  wire [4:0] sel_hi, sel_lo, ev_level;
  realtime begun, ended;
  onelac_hctrl dut (.*);
  initial begin
    #20 rst_n = 1;
    #20 grant_offer = 1;
    #20 grant_offer = 0;
    #20 begun = $realtime;
    {start} = {1 if start_edge == 'rise' else 0};
    @({'posedge' if end_edge == 'rise' else 'negedge'} {end}) ended = $realtime;
    $display("path %.4f", ended - begun);
    $finish;
  end
endmodule
""")
    output = simulate(folder, [ROOT / "benches" / "timing_check.v", BUILD / f"onelac_hctrl_{corner}.v", bench], "bench")
    return float(re.search(r"path (\S+)", output).group(1))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("path", PATHS, ids=lambda path: f"{path[0]}-{path[2]}")
def test_path_matches_opensta(tmp_path, corner, path):
    expected = sta_path(tmp_path, corner, *path)
    found = icarus_path(tmp_path, corner, *path)
    print(f"{corner} {path[0]} to {path[2]}: Icarus {found:.4f} ns, OpenSTA {expected:.4f} ns")
    assert abs(found - expected) <= 0.002


def test_corners_differ_by_more_than_the_tolerance(tmp_path):
    figures = [sta_path(tmp_path, corner, *PATHS[0]) for corner in CORNERS]
    assert min(abs(a - b) for a in figures for b in figures if a is not b) > 0.01
    assert min(figures) > 0.01


# Broken inputs

def test_missing_liberty_fails(tmp_path):
    code = hdelay.main(["verilog", str(BUILD / "onelac_hctrl.json"), "--liberty", str(tmp_path / "none.lib"),
                        "--sdf", str(BUILD / "onelac_hctrl_typ.sdf"), "--loops", str(BUILD / "onelac_hctrl_typ.loops"),
                        "--corner", "typ", "--out", str(tmp_path / "out.v")])
    assert code == 1 and not (tmp_path / "out.v").exists()


def test_liberty_without_a_cell_fails():
    with pytest.raises(hdelay.NetlistError, match="no cell sg13g2_inv_1"):
        hdelay.liberty_cells("library (x) { cell (sg13g2_buf_1) { } }", ["sg13g2_inv_1"])


def test_garbled_sdf_fails(tmp_path):
    text = (BUILD / "onelac_hctrl_typ.sdf").read_text()
    with pytest.raises(hdelay.NetlistError, match="unbalanced"):
        hdelay.sdf_cells(text[: len(text) // 2])
    with pytest.raises(hdelay.NetlistError, match="not an SDF"):
        hdelay.sdf_cells("(SOMETHING)")


def test_instance_missing_from_sdf_fails():
    design = json.loads((BUILD / "onelac_hctrl.json").read_text())
    delays = hdelay.sdf_cells((BUILD / "onelac_hctrl_typ.sdf").read_text())
    loops = hdelay.read_loops((BUILD / "onelac_hctrl_typ.loops").read_text())
    delays.pop(next(name for name in delays if delays[name]["type"] == "sg13g2_dfrbpq_1"))
    with pytest.raises(hdelay.NetlistError, match="no delays for"):
        hdelay.write(design, (LIBERTY / CORNERS["typ"]).read_text(), delays, "onelac_hctrl", "typ", loops)


def test_zero_delay_fails():
    design = json.loads((BUILD / "onelac_hctrl.json").read_text())
    delays = hdelay.sdf_cells((BUILD / "onelac_hctrl_typ.sdf").read_text())
    # without the loop file, the arcs that OpenSTA broke stay at zero
    with pytest.raises(hdelay.NetlistError, match="has no delay"):
        hdelay.write(design, (LIBERTY / CORNERS["typ"]).read_text(), delays, "onelac_hctrl", "typ", {})


def test_flop_without_checks_fails():
    design = json.loads((BUILD / "onelac_hctrl.json").read_text())
    delays = hdelay.sdf_cells((BUILD / "onelac_hctrl_typ.sdf").read_text())
    loops = hdelay.read_loops((BUILD / "onelac_hctrl_typ.loops").read_text())
    flop = next(name for name in delays if delays[name]["type"] == "sg13g2_dfrbpq_1")
    delays[flop]["checks"] = [check for check in delays[flop]["checks"] if check["check"] != "SETUP"]
    with pytest.raises(hdelay.NetlistError, match="SETUP_RISE"):
        hdelay.write(design, (LIBERTY / CORNERS["typ"]).read_text(), delays, "onelac_hctrl", "typ", loops)


def test_every_flop_has_a_monitor():
    text = (BUILD / "onelac_hctrl_typ.v").read_text()
    flops = len(re.findall(r"^\s*sg13g2_dfrbpq_1_timed #.* (\w+) \(", text, re.MULTILINE))
    bridges = len(re.findall(r"^\s*sg13g2_dfrbpq_1_timed #.* \w+_bridge \(", text, re.MULTILINE))
    monitors = len(re.findall(r"^\s*onelac_timing_check #", text, re.MULTILINE))
    assert flops - bridges == monitors > 20


def test_liberty_functions_translate():
    assert hdelay.verilog_expression("!((A1*A2)+B1)") == "~((A1 & A2) | B1)"
    assert hdelay.verilog_expression("(!S*A0)+(S*A1)") == "(~S & A0) | (S & A1)"
    with pytest.raises(hdelay.NetlistError, match="cannot translate"):
        hdelay.verilog_expression("A'")


def test_conditions_read():
    assert hdelay._condition([["B", "==", "1'b1"]]) == (("B", 1),)
    assert hdelay._condition(["A0", "==", "1'b1", "&&", "A1", "==", "1'b0"]) == (("A0", 1), ("A1", 0))
    with pytest.raises(hdelay.NetlistError, match="unsupported"):
        hdelay._condition(["A", "!=", "1'b1"])


def test_input_loads_sum_the_pins_on_each_net():
    design = json.loads((BUILD / "onelac_hctrl.json").read_text())
    liberty = (LIBERTY / CORNERS["typ"]).read_text()
    loads = hdelay.input_loads(design, "onelac_hctrl", liberty)
    # grant_offer drives the one buffer of the output register, 2.6 fF in the typical Liberty
    buffer = hdelay.liberty_cells(liberty, ["sg13g2_buf_2"])["sg13g2_buf_2"]["loads"]["A"]
    assert loads["grant_offer"] == pytest.approx(buffer)
    # every flip-flop's clear is on rst_n, so it carries the largest load
    assert max(loads, key=loads.get) == "rst_n"
    text = hdelay.mixed_subcircuit(design, "onelac_hctrl", [(1, "typ", "x.vvp", {bit: (0.1, 0.1) for bit in
                                   hdelay._bits([(port, len(info["bits"])) for port, info in
                                                 design["modules"]["onelac_hctrl"]["ports"].items()
                                                 if info["direction"] == "output"])})],
                                   "vddd", "vssa", loads)
    assert f"c_in_grant_offer grant_offer vssa {buffer * 1e3:.3f}f" in text


def test_input_pin_without_capacitance_fails():
    text = 'library (x) { cell (c) { pin (A) { direction : "input"; } pin (Y) { direction : "output"; function : "A"; } } }'
    with pytest.raises(hdelay.NetlistError, match="no capacitance"):
        hdelay.liberty_cells(text, ["c"])


def test_leakage_sums_every_instance():
    design = {"modules": {"top": {"cells": {"a": {"type": "c"}, "b": {"type": "c"}, "s": {"type": "$scopeinfo"}}}}}
    text = ('library (x) { leakage_power_unit : "1nW"; nom_voltage : 1.2; '
            'cell (c) { area : 1; cell_leakage_power : 3.0; pin (Y) { direction : "output"; } } }')
    power, current = hdelay.leakage(design, "top", text)
    assert power == pytest.approx(6e-9)
    assert current == pytest.approx(5e-9)


def test_leakage_without_a_figure_fails():
    design = {"modules": {"top": {"cells": {"a": {"type": "c"}}}}}
    text = 'library (x) { leakage_power_unit : "1nW"; nom_voltage : 1.2; cell (c) { area : 1; } }'
    with pytest.raises(hdelay.NetlistError, match="no cell_leakage_power"):
        hdelay.leakage(design, "top", text)
