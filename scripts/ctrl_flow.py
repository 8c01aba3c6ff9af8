#!/usr/bin/env python3
"""Place and route the controller with the stock OpenROAD flow and print its timing."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
PLATFORM = "sky130hd"
# the 16-word controller, or the 64-word one with its six address bits
DESIGNS = ("bacsen_ctrl", "bacsen_ctrl64")

# Liberty view and extraction rules of each timing corner
CORNERS = {
    "slow": ("ss_n40C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
}
# wire capacitance of the SPICE view, at nominal RC
TYPICAL = ("tt_025C_1v80", "nom")

TIMING_NAMES = ("setup_slack", "hold_slack", "capture_delay", "data_delay")
REPORT_METRICS = {
    "area_um2": "finish__design__instance__area__stdcell",
    "cell_count": "finish__design__instance__count__stdcell",
}


class FlowError(Exception):
    pass


def parse_figures(text, names):
    """Pick the lines 'name = number' for the given names; each must be there exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in values:
            raise FlowError(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise FlowError(f"{name} is not a number: {word}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite: {word}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"no figure for {', '.join(missing)}")
    return values


def route_violations(text):
    """Design-rule and antenna violations left by the last detailed routing pass."""
    drc = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not drc:
        raise FlowError("the route log holds no violation count of the detailed router")
    antenna = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text, re.M)
    if not antenna:
        raise FlowError("the route log holds no antenna check")
    return int(drc[-1]), int(antenna[-1])


def report_metrics(text):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"the final report is not JSON: {error}") from None
    values = {}
    for name, key in REPORT_METRICS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise FlowError(f"the final report has no number under {key}")
        values[name] = value
    return values


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from None


def run(command, log, **options):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        tail = read(log).splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} failed, see {log}")


class Flow:
    def __init__(self, out, design=DESIGNS[0]):
        if design not in DESIGNS:
            raise FlowError(f"no controller is named {design}")
        self.design = design
        self.out = out.resolve()
        try:
            self.pdk = Path(os.environ["PDK_ROOT"])
            self.flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        except KeyError:
            raise FlowError("PDK_ROOT is not set") from None
        self.liberty = self.pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
        self.rules = self.pdk / "sky130A/libs.tech/openlane"
        self.work = self.out / "flow"
        self.results = self.work / "results" / PLATFORM / design / "base"
        self.logs = self.work / "logs" / PLATFORM / design / "base"
        for path in (self.liberty, self.rules, self.flow_home / "Makefile"):
            if not path.exists():
                raise FlowError(f"{path} is missing")
        self.out.mkdir(parents=True, exist_ok=True)

    def synthesize(self):
        run(["yosys", "-q", "-c", "scripts/synth_ctrl.tcl"], self.out / "synth.log",
            cwd=ROOT, env=dict(os.environ, CTRL_BUILD=str(self.out), CTRL_TOP=self.design))
        return self.out / f"{self.design}.v"

    def timing(self, name, view, design, rc=None, bounds=None):
        """One Liberty view in one session; bounds names the corner whose figures the constraints take,
        by default the corner of that view."""
        if bounds is None:
            bounds = next((corner for corner, (liberty, _) in CORNERS.items() if liberty == view), None)
            if bounds is None:
                raise FlowError(f"no corner has the Liberty view {view}, so no bounds are named")
        lef = self.flow_home / "platforms" / PLATFORM / "lef"
        env = dict(os.environ,
                   CTRL_DESIGN=str(design),
                   CTRL_TOP=self.design,
                   CTRL_LIBERTY=str(self.liberty / f"sky130_fd_sc_hd__{view}.lib"),
                   CTRL_TECH_LEF=str(lef / "sky130_fd_sc_hd.tlef"),
                   CTRL_CELL_LEF=str(lef / "sky130_fd_sc_hd_merged.lef"),
                   CTRL_SDC=str(FLOW_DIR / "bacsen_ctrl.sdc"),
                   CTRL_CORNER=bounds)
        stage = "routed" if rc else "synth"
        if rc:
            env["CTRL_RCX_RULES"] = str(self.rules / f"rules.openrcx.sky130A.{rc}.calibre")
            env["CTRL_SPEF"] = str(self.out / f"{self.design}.{rc}.spef")
        log = self.out / f"timing_{stage}_{name}.log"
        run(["openroad", "-no_init", "-exit", str(FLOW_DIR / "timing.tcl")], log, env=env)
        return parse_figures(read(log), TIMING_NAMES)

    def place_and_route(self, netlist):
        self.work.mkdir(parents=True, exist_ok=True)
        env = {name: value for name, value in os.environ.items() if name != "CTRL_CORNER"}
        env.update(CTRL_NETLIST=str(netlist.resolve()), CTRL_FLOW_DIR=str(FLOW_DIR), CTRL_TOP=self.design)
        run(["make", "-f", str(self.flow_home / "Makefile"),
             f"FLOW_HOME={self.flow_home}", f"WORK_HOME={self.work}",
             f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", "NUM_CORES=2", "finish"],
            self.out / "flow.log", cwd=self.work, env=env)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    parser.add_argument("--design", default=DESIGNS[0], help=f"one of {', '.join(DESIGNS)}")
    parser.add_argument("--netlist", type=Path,
                        help="synthesized netlist (default: synthesize into the run folder)")
    arguments = parser.parse_args(argv)

    try:
        flow = Flow(arguments.out, arguments.design)
        netlist = arguments.netlist or flow.synthesize()
        if not netlist.is_file():
            raise FlowError(f"{netlist} is missing")

        before = {corner: flow.timing(corner, view, netlist) for corner, (view, _) in CORNERS.items()}

        start = time.monotonic()
        flow.place_and_route(netlist)
        seconds = time.monotonic() - start

        final = flow.results / "6_final.odb"
        routed = flow.results / "6_final.v"
        for path in (final, routed):
            if not path.is_file():
                raise FlowError(f"the flow wrote no {path}")
        drc, antenna = route_violations(read(flow.logs / "5_2_route.log"))
        metrics = report_metrics(read(flow.logs / "6_report.json"))

        after = {corner: flow.timing(corner, view, final, rc=rc) for corner, (view, rc) in CORNERS.items()}
        # the SPICE view's wire at nominal RC, timed against the fast bounds
        flow.timing("typical", TYPICAL[0], final, rc=TYPICAL[1], bounds="fast")
        shutil.copyfile(routed, flow.out / f"{flow.design}_routed.v")
    except FlowError as error:
        print(f"ctrl_flow: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {after[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {after[corner]['hold_slack']:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"route_drc_violations = {drc}")
    print(f"route_antenna_violations = {antenna}")
    for corner in CORNERS:
        for name in ("capture_delay", "data_delay"):
            print(f"{name}_{corner}_ns = {after[corner][name]:.4f}")
            print(f"{name}_{corner}_synth_ns = {before[corner][name]:.4f}")
    print(f"area_um2 = {metrics['area_um2']:g}")
    print(f"cell_count = {metrics['cell_count']:g}")
    print(f"ctrl_flow: place and route took {seconds:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
