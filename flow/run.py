# sar logic through the stock flow

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
TIMING_SCRIPT = FLOW_DIR / "timing.tcl"
UNROUTED_SCRIPT = FLOW_DIR / "unrouted.tcl"
TOOLS = ["make", "yosys", "openroad", "klayout"]
DRC_METRIC = "detailedroute__route__drc_errors"

# Slacks this large mean that no path reached the check.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def progress(text):
    print(f"flow: {text}", flush=True)


# violations in the detailed router's DRC report
def parse_drc_report(text):
    count = 0
    expected = "type"
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if expected == "type" and stripped.startswith("violation type:"):
            count += 1
            expected = "srcs"
        elif expected == "srcs" and stripped.startswith("srcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", stripped):
            expected = "type"
        else:
            raise FlowError(f"DRC report line {number} is not a {expected} line: {stripped!r}")
    if expected != "type":
        raise FlowError(f"DRC report ends inside a violation, before its {expected} line")
    return count


# router's own count from its metrics
def parse_route_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics hold no count under {DRC_METRIC}")
    return value


# "result NAME VALUE" lines, each name once
def parse_results(text, names):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != "result":
            continue
        if len(fields) != 3:
            raise FlowError(f"result line has no single value: {line.strip()!r}")
        name, value = fields[1], fields[2]
        if name in found:
            raise FlowError(f"result {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"result {name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no result for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise FlowError(f"result {name} is not finite: {found[name]}")
    return {name: found[name] for name in names}


# worst slacks of one corner in ns
def parse_timing(text):
    problems = [line.strip() for line in text.splitlines()
                if re.match(r"Warning: There (is|are) \d+ ", line)]
    if problems:
        raise FlowError("timing is incomplete: " + " ".join(problems))
    slacks = parse_results(text, ["setup_slack_ns", "hold_slack_ns"])
    for name, value in slacks.items():
        if abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{name} is {value:g}, so no path was timed")
    return slacks


# unrouted nets against the router's verdict
def parse_unrouted(text):
    results = parse_results(text, ["signal_nets", "unrouted_nets", "design_is_routed"])
    for name, value in results.items():
        if value != int(value) or value < 0:
            raise FlowError(f"{name} is not a count: {value}")
    signal_nets = int(results["signal_nets"])
    unrouted = int(results["unrouted_nets"])
    routed = int(results["design_is_routed"])
    if signal_nets == 0:
        raise FlowError("the routed block has no signal nets")
    if routed not in (0, 1) or (unrouted == 0) != (routed == 1):
        raise FlowError(f"{unrouted} unrouted nets disagree with design_is_routed {routed}")
    return unrouted


# figure lines, worst slack over the corners
def figures(drc, unrouted, slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    lines = [f"drc_violations = {drc}", f"unrouted_nets = {unrouted}",
             f"violations = {drc + unrouted}"]
    for corner, values in slacks.items():
        for check in ["setup", "hold"]:
            lines.append(f"{check}_slack_{corner}_ns = {values[check + '_slack_ns']:.4f}")
    for check in ["setup", "hold"]:
        worst = min(values[check + "_slack_ns"] for values in slacks.values())
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    return lines


def read_report(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


def check_environment():
    for name in ["FLOW_HOME", "PDK_ROOT"]:
        value = os.environ.get(name)
        if not value:
            raise FlowError(f"{name} is not set")
        if not Path(value).is_dir():
            raise FlowError(f"{name} names {value}, which is not a folder")
    if not (Path(os.environ["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no Makefile")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for path in [CONFIG, SDC, TIMING_SCRIPT, UNROUTED_SCRIPT, FLOW_DIR / "tracks.tcl",
                 FLOW_DIR / "fastroute.tcl"]:
        if not path.is_file():
            raise FlowError(f"{path} is missing")


def flow_command(*targets):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", *targets]


def flow_environment():
    environment = dict(os.environ)

    # Yosys's abc can hang with a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    return environment


def run_logged(command, work, log, environment):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        for line in tail:
            print(f"  | {line}", flush=True)
        raise FlowError(f"{command[0]} stopped with status {status}, log in {log}")
    return log.read_text(errors="replace")


def flow_variables(work, environment, names):
    log = work / "variables.log"
    text = run_logged(flow_command(*[f"print-{name}" for name in names]), work, log,
                      environment)
    values = {}
    for line in text.splitlines():
        for name in names:
            if line.startswith(f"{name}: "):
                values[name] = line[len(name) + 2:].strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return values


def openroad(script, work, log, environment):
    command = ["openroad", "-exit", "-no_init", "-threads", "1", str(script)]
    return run_logged(command, work, log, environment)


def run(out):
    check_environment()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = flow_environment()

    # flow settings
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    values = flow_variables(work, environment, names)
    corners = values["CORNERS"].split()
    liberty = flow_variables(work, environment,
                             [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results_dir = work / values["RESULTS_DIR"]
    reports_dir = work / values["REPORTS_DIR"]
    log_dir = work / values["LOG_DIR"]

    # stock flow
    progress(f"running the stock flow in {work}, log in make.log")
    run_logged(flow_command(), work, work / "make.log", environment)
    progress("the flow finished")

    # router's violations
    progress("reading the detailed router's DRC report")
    drc = parse_drc_report(read_report(reports_dir / "5_route_drc.rpt", "DRC report"))
    metric = parse_route_metrics(read_report(log_dir / "5_2_route.json", "route metrics"))
    if drc != metric:
        raise FlowError(f"DRC report lists {drc} violations and the metrics {metric}")

    # unrouted nets
    progress("counting unrouted nets in 6_final.odb")
    environment["ROUTE_ODB"] = str(results_dir / "6_final.odb")
    read_report(results_dir / "6_final.odb", "routed block")
    unrouted = parse_unrouted(openroad(UNROUTED_SCRIPT, work, work / "unrouted.log",
                                       environment))

    # timing, one corner at a time
    slacks = {}
    for corner in corners:
        progress(f"timing the {corner} corner with 6_final.spef")
        environment.update({
            "TIMING_CORNER": corner,
            "TIMING_LIBERTY": liberty[f"{corner.upper()}_LIB_FILES"],
            "TIMING_ODB": str(results_dir / "6_final.odb"),
            "TIMING_SDC": str(SDC),
            "TIMING_SPEF": str(results_dir / "6_final.spef"),
        })
        read_report(results_dir / "6_final.spef", "parasitics")
        log = work / f"timing_{corner}.log"
        slacks[corner] = parse_timing(openroad(TIMING_SCRIPT, work, log, environment))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"tools used {(usage.ru_utime + usage.ru_stime) / 60:.2f} CPU minutes")

    for line in figures(drc, unrouted, slacks):
        print(line)


def main():
    parser = argparse.ArgumentParser(description="Take the sar logic through the stock flow.")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    out = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("flow: give --out FOLDER or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        run(Path(out).resolve())
    except FlowError as error:
        print(f"flow: failed, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
