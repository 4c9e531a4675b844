import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure_run import ROOT, run_measure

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


NETLIST = """* ctrl: routed netlist of kit cells from OpenROAD's write_cdl
.subckt ctrl VDDD VSS CLK RST_N GAIN1 GAIN0 SW2 SW2_N SW34 SW34_N GAIN_Q1 GAIN_Q0
Xsw2$_DFFE_PN1P_ net7 clk _02_ rst_n VDDD VSS sg13g2_dfrbpq_1
X_14_ sw2 net7 VDDD VSS sg13g2_inv_1
.ends ctrl
"""


def netlist(folder, text=NETLIST):
    path = folder / "ctrl.spice"
    path.write_text(text)
    return path


def measure(*args):
    return run_measure("flow", *args)


def test_known_figures(tmp_path):
    slow = timing_report(tmp_path, "slow", "4.6281", "0.4557")
    fast = timing_report(tmp_path, "fast", "4.8477", "0.1513")
    netlist(tmp_path)
    done, figures = measure(slow, fast, "--route", route_metrics(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 4.6281", "hold_slack_ns = 0.1513", "route_violations = 0",
                                        "netlist_cells = 2", "netlist_flops = 1"]


@pytest.mark.parametrize("text", [NETLIST.replace("GAIN1 GAIN0", "GAIN0 GAIN1"), NETLIST.replace("VDDD VSS CLK", "VDD VSS CLK"),
                                  NETLIST.replace(".ends ctrl\n", ""), NETLIST.replace("X_14_", "M14"),
                                  "\n".join(NETLIST.splitlines()[:2] + [".ends ctrl"]), ""])
def test_wrong_netlist_fails(tmp_path, text):
    slow = timing_report(tmp_path, "slow", "4.6", "0.4")
    fast = timing_report(tmp_path, "fast", "4.8", "0.1")
    done, figures = measure(slow, fast, "--route", route_metrics(tmp_path), "--netlist", netlist(tmp_path, text))
    assert done.returncode != 0 and not figures


@pytest.mark.parametrize("slow_setup, fast_setup", [("1.5", "2.5"), ("2.5", "1.5")])
def test_worst_corner_in_either_order(tmp_path, slow_setup, fast_setup):
    slow = timing_report(tmp_path, "slow", slow_setup, "-0.02" if slow_setup == "2.5" else "0.3")
    fast = timing_report(tmp_path, "fast", fast_setup, "-0.02" if fast_setup == "2.5" else "0.3")
    _, figures = measure(slow, fast, "--route", route_metrics(tmp_path, 2), "--netlist", netlist(tmp_path))
    assert figures == {"setup_slack_ns": 1.5, "hold_slack_ns": -0.02, "route_violations": 2,
                       "netlist_cells": 2, "netlist_flops": 1}


def test_missing_report_fails(tmp_path):
    slow = timing_report(tmp_path, "slow", "4.6", "0.4")
    netlist(tmp_path)
    done, figures = measure(slow, tmp_path / "timing_fast.rpt", "--route", route_metrics(tmp_path))
    assert done.returncode != 0 and not figures
    done, figures = measure(slow, "--route", tmp_path / "missing.json")
    assert done.returncode != 0 and not figures
    done, figures = measure(slow, "--route", route_metrics(tmp_path), "--netlist", tmp_path / "missing.spice")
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


# Stage ports on the routed CDL

MASTERS = """* two cells in the kit's CDL
.SUBCKT sg13g2_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ENDS
"""

MODELS = """* the same cells as ngspice reads them
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends
"""

CDL = """* CDL Netlist generated by OpenROAD

*.BUSDELIMITER [

.SUBCKT ctrl clk gain0 gain1 gain_q0 gain_q1 rst_n sw2 sw2_n
+ sw34 sw34_n VDD VSS
X_14_ sw2 net7 VDD VSS sg13g2_inv_1
Xgain_last\\[0\\]$_DFF_PN0_ gain_last\\[0\\] clknet_1_1__leaf_clk
+ net18 net12 VDD VSS sg13g2_dfrbpq_1
.ENDS ctrl
"""

STAGE = """.subckt ctrl VDDD VSS CLK RST_N GAIN1 GAIN0 SW2 SW2_N SW34 SW34_N GAIN_Q1 GAIN_Q0
X_14_ sw2 net7 VDDD VSS sg13g2_inv_1
Xgain_last\\[0\\]$_DFF_PN0_ gain_last\\[0\\] clknet_1_1__leaf_clk net18 net12 VDDD VSS sg13g2_dfrbpq_1
.ends ctrl
"""


def stage_netlist(folder, cdl=CDL, models=MODELS, ports=None):
    paths = {name: folder / name for name in ("ctrl.cdl", "masters.cdl", "cells.spice")}
    for name, text in zip(paths, (cdl, MASTERS, models)):
        paths[name].write_text(text)
    output = folder / "ctrl.spice"
    command = [sys.executable, "flow/cdl.py", *paths.values(), output]
    if ports:
        command += ["--ports", ports]
    done = subprocess.run(command, cwd=ROOT, env=ENVIRONMENT, capture_output=True, text=True)
    return done, output


def test_stage_ports_and_supply(tmp_path):
    done, output = stage_netlist(tmp_path)
    assert done.returncode == 0, done.stderr
    first, *rest = output.read_text().splitlines(keepends=True)
    assert first.startswith("* ") and "write_cdl" in first
    assert "".join(rest) == STAGE


def test_pin_order_differs_fails(tmp_path):
    done, output = stage_netlist(tmp_path, models=MODELS.replace("Y A VDD VSS", "A Y VDD VSS"))
    assert done.returncode != 0 and "sg13g2_inv_1" in done.stderr
    assert not output.exists()


def test_unknown_cell_fails(tmp_path):
    done, output = stage_netlist(tmp_path, cdl=CDL.replace("VSS sg13g2_inv_1", "VSS sg13g2_inv_9"))
    assert done.returncode != 0 and "sg13g2_inv_9" in done.stderr
    assert not output.exists()


@pytest.mark.parametrize("cdl", [CDL.replace(".ENDS ctrl", ""), CDL.replace("+ sw34 sw34_n", "+ sw34"),
                                 CDL.replace("net7 VDD VSS", "VDD VSS"), CDL.replace("X_14_", "M14"),
                                 CDL.replace(".SUBCKT ctrl", ".SUBCKT top"), "+ VDD\n" + CDL])
def test_garbled_cdl_fails(tmp_path, cdl):
    done, output = stage_netlist(tmp_path, cdl=cdl)
    assert done.returncode != 0 and done.stderr
    assert not output.exists()


def test_ports_must_match(tmp_path):
    done, output = stage_netlist(tmp_path, ports="VDDD VSS CLK RST_N GAIN1 GAIN0 SW2 SW2_N SW34 SW34_N GAIN_Q1")
    assert done.returncode != 0 and not output.exists()
