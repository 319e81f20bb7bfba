import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sislok_ctrl.sdc"
TIMING = FLOW / "timing.tcl"
DESIGN = "sislok_ctrl"
JOBS = os.environ.get("SISLOK_FLOW_JOBS", "1")
CORNERS = ("slow", "fast")
SLACKS = tuple(f"{check}_slack_{corner}_ps" for check in ("setup", "hold") for corner in CORNERS)
SESSION_FIGURES = SLACKS + ("unconstrained", "cells", "utilisation_pct", "antenna_violations")

# a slack this large means that no path was timed
UNTIMED_PS = 1e6


class FlowError(Exception):
    pass


def work_folder():
    run = os.environ.get("SIGNOFF_DIR")
    return Path(run) / "orfs" if run else ROOT / "build" / "flow"


def flow_command(work, *targets):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={JOBS}", *targets]


def flow_variable(work, name, environment):
    output = subprocess.run(flow_command(work, f"print-{name}"), capture_output=True, text=True,
                            env=environment).stdout
    for line in output.splitlines():
        if line.startswith(f"{name}: ") and line.split()[1:]:
            return line.split()[1:]
    raise FlowError(f"the flow gives no {name}")


def derate_pct(sdc_text):
    """Smallest early or late derate on cell and net delays, in percent, as a written SDC sets them."""
    shares = {}
    for line in sdc_text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        sides = [word[1:] for word in ("-early", "-late") if word in words]
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(sides) != 1 or len(numbers) != 1:
            raise FlowError(f"unread derate: {line}")
        delays = [word[1:-6] for word in ("-cell_delay", "-net_delay") if word in words]
        if not delays and "-cell_check" not in words:
            delays = ["cell", "net"]
        factor = float(numbers[0])
        share = 100 * (1 - factor) if sides[0] == "early" else 100 * (factor - 1)
        for delay in delays:
            shares[sides[0], delay] = min(share, shares.get((sides[0], delay), share))
    needed = [(side, delay) for side in ("early", "late") for delay in ("cell", "net")]
    missing = [f"{side} {delay}" for side, delay in needed if (side, delay) not in shares]
    if missing:
        raise FlowError(f"the written SDC has no {', '.join(missing)} derate")
    return round(min(shares[key] for key in needed), 3)


def route_violations(report, metrics):
    """Violations of the detailed router's report, which must agree with its own count."""
    listed = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    counted = metrics.get("detailedroute__route__drc_errors")
    if counted is None:
        raise FlowError("the router's metrics give no count of violations")
    if counted != listed:
        raise FlowError(f"the router counts {counted} violations and its report lists {listed}")
    return listed


def session_figures(output):
    """Figures that the timing session prints as 'figure NAME = VALUE' lines."""
    figures = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "figure" and words[2] == "=":
            try:
                figures[words[1]] = float(words[3])
            except ValueError:
                raise FlowError(f"unread figure: {line.strip()}") from None
    missing = [name for name in SESSION_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"the timing session gives no {', '.join(missing)}")
    for name in SLACKS:
        if not math.isfinite(figures[name]) or abs(figures[name]) > UNTIMED_PS:
            raise FlowError(f"{name} is {figures[name]:g}: no path was timed")
    return figures


def run_flow(work, environment):
    missing = [tool for tool in ("make", "yosys", "openroad", "klayout") if not shutil.which(tool)]
    if missing:
        raise FlowError(f"missing tools: {', '.join(missing)}")
    with open(work / "flow.log", "w") as log:
        flow = subprocess.run(flow_command(work, "finish"), stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if flow.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {flow.returncode}; see {work / 'flow.log'}")


def run_timing(work, environment):
    results = work / "results" / "asap7" / DESIGN / "base"
    session = dict(environment,
                   SISLOK_SLOW_LIBS=" ".join(flow_variable(work, "SLOW_LIB_FILES", environment)),
                   SISLOK_FAST_LIBS=" ".join(flow_variable(work, "FAST_LIB_FILES", environment)),
                   SISLOK_RESULTS=str(results), SISLOK_SDC=str(SDC),
                   SISLOK_WRITTEN_SDC=str(work / "timing.sdc"))
    timing = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                            capture_output=True, text=True, env=session)
    (work / "timing.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0:
        raise FlowError(f"the timing session stopped with exit code {timing.returncode}; "
                        f"see {work / 'timing.log'}")
    measured = session_figures(timing.stdout)

    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            figures[f"{check}_slack_{corner}_ns"] = measured[f"{check}_slack_{corner}_ps"] / 1000
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    figures["derate_pct"] = derate_pct((work / "timing.sdc").read_text())
    for name in ("unconstrained", "cells", "antenna_violations"):
        figures[name] = int(measured[name])
    figures["utilisation_pct"] = measured["utilisation_pct"]
    return figures


def main():
    start = time.monotonic()
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # abc hangs where TERM is unset and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb"))
    figures = {}
    failures = []

    try:
        run_flow(work, environment)
        reports = work / "reports" / "asap7" / DESIGN / "base"
        logs = work / "logs" / "asap7" / DESIGN / "base"
        drc = route_violations((reports / "5_route_drc.rpt").read_text(),
                               json.loads((logs / "5_2_route.json").read_text()))
        figures.update(run_timing(work, environment))
        figures["route_violations"] = drc + figures["antenna_violations"]
        if figures["unconstrained"]:
            failures.append(f"check_setup reports {figures['unconstrained']} problems; see {work / 'timing.log'}")
    except (FlowError, OSError, ValueError) as error:
        failures.append(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["failures"] = len(failures)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    figures["wall_s"] = round(time.monotonic() - start, 1)
    for name, value in figures.items():
        print(f"{name} = {round(value, 4) if isinstance(value, float) else value}")
    for failure in failures:
        print(f"flow bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
