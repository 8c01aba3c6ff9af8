import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ctrl_flow"
NETLIST = ROOT / "build" / "ctrl" / "bacsen_ctrl.v"
STOCK_FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_flow  # noqa: E402


def text(name):
    return (CASES / name).read_text()


# timing figures

def test_timing_figures_are_read():
    values = ctrl_flow.parse_figures(text("capture_timing.log"), ctrl_flow.TIMING_NAMES)
    assert values == {"setup_slack": 0.0, "hold_slack": 0.0327, "capture_delay": 2.0142, "data_delay": 1.2466}


@pytest.mark.parametrize("case", ["capture_timing_garbled.log", "capture_timing_missing.log"])
def test_bad_timing_log_fails(case):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.parse_figures(text(case), ctrl_flow.TIMING_NAMES)


@pytest.mark.parametrize("line", ["hold_slack = nan", "hold_slack = 0.1ns", "hold_slack = "])
def test_unreadable_value_fails(line):
    log = text("capture_timing.log").replace("hold_slack = 0.0327", line)
    with pytest.raises(ctrl_flow.FlowError, match="hold_slack"):
        ctrl_flow.parse_figures(log, ctrl_flow.TIMING_NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(ctrl_flow.FlowError, match="twice"):
        ctrl_flow.parse_figures(text("capture_timing.log") + "setup_slack = 0.3\n", ctrl_flow.TIMING_NAMES)


# route violations and the final report

def test_last_route_counts_are_taken():
    assert ctrl_flow.route_violations(text("route.log")) == (0, 1)


def test_route_counts_in_either_order():
    lines = text("route.log").splitlines()
    swapped = "\n".join(line.replace("= 4.", "= @.").replace("= 0.", "= 4.").replace("= @.", "= 0.")
                        for line in lines)
    assert ctrl_flow.route_violations(swapped) == (4, 1)


def test_route_log_without_count_fails():
    with pytest.raises(ctrl_flow.FlowError, match="violation count"):
        ctrl_flow.route_violations(text("route_missing.log"))


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in text("route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(ctrl_flow.FlowError, match="antenna"):
        ctrl_flow.route_violations(log)


def test_report_metrics_are_read():
    assert ctrl_flow.report_metrics(text("report.json")) == {"area_um2": 898.362, "cell_count": 81}


@pytest.mark.parametrize("edit", [
    lambda report: report.replace('"finish__design__instance__area__stdcell"', '"other"'),
    lambda report: report.replace("898.362,\n\t\"finish__flow", "\"898\",\n\t\"finish__flow"),
    lambda report: report[:120],
])
def test_bad_report_fails(edit):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.report_metrics(edit(text("report.json")))


# the script as a whole

def run_script(tmp_path, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrl_flow.py"),
                           "--out", str(tmp_path / "run"), "--netlist", str(NETLIST)],
                          capture_output=True, text=True, env=env, timeout=300)


def test_missing_flow_fails(tmp_path):
    result = run_script(tmp_path, FLOW_HOME=str(tmp_path / "noflow"))
    assert result.returncode != 0
    assert "noflow" in result.stderr
    assert " = " not in result.stdout


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrl_flow.py"),
                             "--out", str(tmp_path / "run"), "--netlist", str(tmp_path / "absent.v")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "absent.v" in result.stderr
    assert result.stdout == ""


def test_failing_flow_fails(tmp_path):
    # a flow whose make stops at once
    flow_home = tmp_path / "flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\tfalse\n")
    (flow_home / "platforms" / "sky130hd" / "lef").mkdir(parents=True)
    for name in ("sky130_fd_sc_hd.tlef", "sky130_fd_sc_hd_merged.lef"):
        os.symlink(STOCK_FLOW / "platforms" / "sky130hd" / "lef" / name,
                   flow_home / "platforms" / "sky130hd" / "lef" / name)
    result = run_script(tmp_path, FLOW_HOME=str(flow_home))
    assert result.returncode != 0
    assert "make failed" in result.stderr
    assert " = " not in result.stdout


# the one-corner timing script on the synthesized netlist

@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    assert NETLIST.is_file(), "build/ctrl/bacsen_ctrl.v is missing; run make ctrl"
    return ctrl_flow.Flow(tmp_path_factory.mktemp("timing"))


def test_bounds_follow_the_named_corner(flow):
    # the slow view's hold (0.259 ns) against the fast one's (0.124 ns) on the same fast Liberty
    view = ctrl_flow.CORNERS["fast"][0]
    own = flow.timing("own", view, NETLIST)
    slow = flow.timing("slow_bounds", view, NETLIST, bounds="slow")
    assert slow["hold_slack"] - own["hold_slack"] == pytest.approx(0.259 - 0.124, abs=0.005)
    # and the slow view's slower pre_n edge (0.194 against 0.115 ns) into the capture gate
    assert slow["capture_delay"] > own["capture_delay"] + 0.01


def test_slow_corner_is_slower(flow):
    slow = flow.timing("slow", ctrl_flow.CORNERS["slow"][0], NETLIST)
    fast = flow.timing("fast", ctrl_flow.CORNERS["fast"][0], NETLIST)
    for name in ("capture_delay", "data_delay"):
        assert 2 < slow[name] / fast[name] < 5, name


@pytest.mark.parametrize("port", ["addr_q[0]", "wr"])
def test_heaviest_output_sets_the_delays(flow, tmp_path, port):
    # a large load on the first or the last output of the loop
    view = ctrl_flow.CORNERS["fast"][0]
    base = flow.timing("base", view, NETLIST)
    sdc = tmp_path / "heavy.sdc"
    sdc.write_text(f"source {ROOT / 'flow' / 'bacsen_ctrl.sdc'}\nset_load 0.2 [get_ports {{{port}}}]\n")
    original = ctrl_flow.FLOW_DIR
    try:
        (tmp_path / "flow").mkdir()
        os.symlink(original / "timing.tcl", tmp_path / "flow" / "timing.tcl")
        os.symlink(sdc, tmp_path / "flow" / "bacsen_ctrl.sdc")
        ctrl_flow.FLOW_DIR = tmp_path / "flow"
        heavy = flow.timing(f"heavy_{port[0]}", view, NETLIST)
    finally:
        ctrl_flow.FLOW_DIR = original
    assert heavy["capture_delay"] > base["capture_delay"] + 0.3
    assert heavy["data_delay"] > base["data_delay"] + 0.3
