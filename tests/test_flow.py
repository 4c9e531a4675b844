import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}

TIMING = """corner {corner}
liberty /kit/sg13g2_stdcell_{corner}.lib
parasitics 6_final.spef

Startpoint: range_in (input port clocked by clk)
Endpoint: range_meta$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Path Group: path delay
Path Type: max
                                     4.813   data required time
                                    -0.159   data arrival time
---------------------------------------------------------------------------------
                                     {setup}   slack (MET)

setup_slack_ns {setup}
hold_slack_ns {hold}
"""


def timing_report(folder, corner, setup, hold):
    path = folder / f"timing_{corner}.rpt"
    path.write_text(TIMING.format(corner=corner, setup=setup, hold=hold))
    return path


def route_metrics(folder, count=0):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 3,
                                "detailedroute__route__drc_errors": count}))
    return path


def measure(*args):
    done = subprocess.run([sys.executable, "-m", "measure.flow", *map(str, args)], cwd=ROOT, env=ENVIRONMENT,
                          capture_output=True, text=True)
    lines = [line.split(" = ") for line in done.stdout.splitlines() if "=" in line]
    return done, {name: float(value) for name, value in lines}


def test_known_figures(tmp_path):
    slow = timing_report(tmp_path, "slow", "4.6281", "0.4557")
    fast = timing_report(tmp_path, "fast", "4.8477", "0.1513")
    done, figures = measure(slow, fast, "--route", route_metrics(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 4.6281", "hold_slack_ns = 0.1513", "route_violations = 0"]


@pytest.mark.parametrize("slow_setup, fast_setup", [("1.5", "2.5"), ("2.5", "1.5")])
def test_worst_corner_in_either_order(tmp_path, slow_setup, fast_setup):
    slow = timing_report(tmp_path, "slow", slow_setup, "-0.02" if slow_setup == "2.5" else "0.3")
    fast = timing_report(tmp_path, "fast", fast_setup, "-0.02" if fast_setup == "2.5" else "0.3")
    _, figures = measure(slow, fast, "--route", route_metrics(tmp_path, 2))
    assert figures == {"setup_slack_ns": 1.5, "hold_slack_ns": -0.02, "route_violations": 2}


def test_missing_report_fails(tmp_path):
    slow = timing_report(tmp_path, "slow", "4.6", "0.4")
    done, figures = measure(slow, tmp_path / "timing_fast.rpt", "--route", route_metrics(tmp_path))
    assert done.returncode != 0 and not figures
    done, figures = measure(slow, "--route", tmp_path / "missing.json")
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("setup, hold", [("4.6", "INF"), ("4.6", "met"), ("4.6", "")])
def test_garbled_report_fails(tmp_path, setup, hold):
    slow = timing_report(tmp_path, "slow", setup, hold)
    fast = timing_report(tmp_path, "fast", "4.8", "0.1")
    done, figures = measure(slow, fast, "--route", route_metrics(tmp_path))
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": ', "{}",
                                  '{"detailedroute__route__drc_errors": "0"}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(text)
    slow = timing_report(tmp_path, "slow", "4.6", "0.4")
    fast = timing_report(tmp_path, "fast", "4.8", "0.1")
    done, figures = measure(slow, fast, "--route", metrics)
    assert done.returncode != 0 and not figures


# SPICE of the routed netlist

CELLS = """* two cells in the kit's format
.subckt sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
.SUBCKT sg13g2_fill_1 VDD VSS
.ENDS
"""

NETLIST = """module top (clk,
    d,
    q,
    q_n);
 input clk;
 input d;
 output q;
 output q_n;

 wire \\state[0] ;
 wire net1;
 wire [1:0] bus;

 // the flop and its output inverter
 sg13g2_dfrbpq_1 \\state[0]$_DFF_PN0_  (.RESET_B(bus[1]),
    .D(d),
    .Q(\\state[0] ),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.Y(net1),
    .A(\\state[0] ));
 sg13g2_inv_1 _2_ (.A(net1),
    .Y(bus[1]));
 sg13g2_inv_1 load (.A(clk));
 sg13g2_fill_1 FILLER_0 ();
 assign q_n = net1;
 assign q = \\state[0] ;
endmodule
"""

SPICE = """.subckt top VDDD VSS clk d q q_n
Xstate_0___DFF_PN0_ q clk d bus_1_ VDDD VSS sg13g2_dfrbpq_1
X_1_ q_n q VDDD VSS sg13g2_inv_1
X_2_ bus_1_ q_n VDDD VSS sg13g2_inv_1
Xload open_load_Y clk VDDD VSS sg13g2_inv_1
XFILLER_0 VDDD VSS sg13g2_fill_1
.ends top
"""


def convert(folder, netlist, ports="clk d q q_n"):
    cells = folder / "cells.spice"
    cells.write_text(CELLS)
    source = folder / "6_final.v"
    source.write_text(netlist)
    output = folder / "top.spice"
    done = subprocess.run([sys.executable, "flow/spice.py", source, cells, output, "--top", "top", "--ports", ports],
                          cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True)
    return done, output


def test_spice_in_the_kit_pin_order(tmp_path):
    done, output = convert(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    first, *rest = output.read_text().splitlines(keepends=True)
    assert first.startswith("* ") and "generated by flow/spice.py from the routed netlist" in first
    assert "".join(rest) == SPICE


def test_unknown_cell_fails(tmp_path):
    done, output = convert(tmp_path, NETLIST.replace("sg13g2_inv_1 _2_", "sg13g2_inv_9 _2_"))
    assert done.returncode != 0 and "sg13g2_inv_9" in done.stderr
    assert not output.exists()


@pytest.mark.parametrize("netlist", [NETLIST.replace(".D(d),", ".D(d)"), NETLIST.replace("endmodule", ""),
                                     NETLIST.replace(".A(clk)", ".A(1'b0)"), NETLIST.replace(".D(d)", ".E(d)")])
def test_garbled_netlist_fails(tmp_path, netlist):
    done, output = convert(tmp_path, netlist)
    assert done.returncode != 0 and done.stderr
    assert not output.exists()


def test_ports_must_match(tmp_path):
    done, output = convert(tmp_path, NETLIST, ports="clk d q")
    assert done.returncode != 0 and not output.exists()
