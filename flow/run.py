#!/usr/bin/env python3
# =====================================================================
#  run.py -- stock ORFS run of the logic, slack and violations
# =====================================================================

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

FLOW_DIR     = Path(__file__).resolve().parent
PROJECT_DIR  = FLOW_DIR.parent
CONFIG       = FLOW_DIR / "config.mk"
TIMING       = FLOW_DIR / "timing.tcl"
MAX_CORES    = 2
CORNERS      = ("slow", "fast")
AGREEMENT_NS = 0.005
SUPPLIES     = {"vdd", "vss"}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    if path.exists():
        sys.stderr.writelines(path.read_text(errors="replace").splitlines(True)[-lines:])


# flow settings
def make_variable(base, name):
    result = subprocess.run(base + [f"print-{name}"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            return line[len(name) + 2:].strip()
    fail(f"make print-{name} gave no value (exit {result.returncode})")


# ports of the stage's instance
def subcircuit_ports(netlist, name):
    if not netlist.exists():
        fail(f"missing netlist {netlist}")
    lines = netlist.read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return {port.lower() for port in ports if "=" not in port} - SUPPLIES
    fail(f"no subcircuit {name} in {netlist}")


# ports of the routed block
def module_ports(verilog, name):
    match = re.search(rf"\bmodule\s+{name}\s*\(([^)]*)\)", verilog.read_text())
    if not match:
        fail(f"no module {name} in {verilog}")
    return {port.strip().lower() for port in match.group(1).split(",") if port.strip()}


# timing figures from own session
def corner_slacks(environment, log):
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                                env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail(log)
        fail(f"openroad timing session failed (exit {result.returncode}), see {log}")

    slacks  = {}
    pattern = re.compile(r"^corner (\w+) setup (\S+) hold (\S+)$")
    for line in log.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            slacks[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    for corner in CORNERS:
        if corner not in slacks:
            fail(f"no slack line for corner {corner} in {log}")
        # OpenSTA gives 1e30 or more where a corner has no check at all
        for kind, value in zip(("setup", "hold"), slacks[corner]):
            if not math.isfinite(value) or abs(value) >= 1e29:
                fail(f"corner {corner} has no {kind} check ({value}), see {log}")
    return slacks


# flow's own finish metrics
def finish_metrics(log_dir):
    path = log_dir / "6_report.json"
    if not path.exists():
        fail(f"missing finish metrics {path}")
    metrics = json.loads(path.read_text())
    wanted  = ("finish__timing__setup__ws", "finish__timing__hold__ws",
               "finish__design__die__area", "finish__design__instance__area__stdcell")
    for key in wanted:
        if key not in metrics:
            fail(f"{key} missing from {path}")
    return metrics


# detailed-route violations
def route_violations(log_dir):
    log  = log_dir / "5_2_route.log"
    path = log_dir / "5_2_route.json"
    if not log.exists() or not path.exists():
        fail(f"missing detailed-route log or metrics in {log_dir}")
    text = log.read_text(errors="replace")
    if "Complete detail routing" not in text:
        fail(f"detailed routing did not complete, see {log}")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        fail(f"no violation count in {log}")
    metrics = json.loads(path.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        fail(f"detailedroute__route__drc_errors missing from {path}")
    count = int(counts[-1])
    if count != int(metrics["detailedroute__route__drc_errors"]):
        fail(f"route log gives {count} violations and {path} gives "
             f"{metrics['detailedroute__route__drc_errors']}")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="?", default="build/flow",
                        help="folder for results, logs, objects and reports")
    parser.add_argument("--netlist", type=Path,
                        default=os.environ.get("SIGNOFF_NETLIST") or PROJECT_DIR / "spice" / "logic.sp",
                        help="netlist whose sahra_logic the routed block must match")
    arguments = parser.parse_args()
    stage_ports = subcircuit_ports(arguments.netlist, "sahra_logic")

    # environment
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    flow_home = Path(os.environ["FLOW_HOME"]).resolve()
    out       = Path(arguments.out).resolve()
    if out == flow_home or flow_home in out.parents:
        fail(f"output folder {out} lies inside FLOW_HOME")
    cores = min(os.cpu_count() or 1, MAX_CORES)

    # Yosys's abc can hang on a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores))
    base = ["make", "--no-print-directory", "-C", str(flow_home),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", f"NUM_CORES={cores}"]

    # fresh work folders
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)

    # stock flow
    start    = time.monotonic()
    flow_log = out / "flow.log"
    with open(flow_log, "w") as output:
        result = subprocess.run(base + ["finish"], env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        tail(flow_log)
        fail(f"make finish failed (exit {result.returncode}), see {flow_log}")

    results_dir = Path(make_variable(base, "RESULTS_DIR"))
    log_dir     = Path(make_variable(base, "LOG_DIR"))
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (results_dir / name).exists():
            fail(f"missing {results_dir / name}")

    # The routed block must fit the instance that the stage simulates.
    routed_ports = module_ports(results_dir / "6_final.v", "sahra_logic")
    if routed_ports != stage_ports:
        fail(f"ports differ: only in the routed block {sorted(routed_ports - stage_ports)}, "
             f"only in {arguments.netlist} {sorted(stage_ports - routed_ports)}")

    # figures
    environment.update(FLOW_RESULTS=str(results_dir),
                       SLOW_LIB_FILES=make_variable(base, "SLOW_LIB_FILES"),
                       FAST_LIB_FILES=make_variable(base, "FAST_LIB_FILES"))
    slacks     = corner_slacks(environment, out / "timing.log")
    metrics    = finish_metrics(log_dir)
    violations = route_violations(log_dir)
    setup      = min(slacks[corner][0] for corner in CORNERS)
    hold       = min(slacks[corner][1] for corner in CORNERS)

    # Own session and flow report must agree, or one of them read the wrong design.
    for kind, own, key in (("setup", setup, "finish__timing__setup__ws"),
                           ("hold",  hold,  "finish__timing__hold__ws")):
        if abs(own - float(metrics[key])) > AGREEMENT_NS:
            fail(f"worst {kind} slack {own:.4f} ns differs from the finish report's {metrics[key]} ns")

    # summary
    summary = [f"{corner} corner: setup slack {slacks[corner][0]:.3f} ns, "
               f"hold slack {slacks[corner][1]:.3f} ns" for corner in CORNERS]
    summary += [f"die area {float(metrics['finish__design__die__area']):.0f} um2, "
                f"standard cells {float(metrics['finish__design__instance__area__stdcell']):.1f} um2",
                f"flow wall time {elapsed:.0f} s on {cores} cores"]
    (out / "summary.txt").write_text("\n".join(summary) + "\n")
    for line in summary:
        print(line, file=sys.stderr)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
