"""Icarus reset test of the control logic."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from model import spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
RESET_TEST = ROOT / "tb" / "sislok_reset_test.sv"
RANDOM_STATE = ROOT / "tb" / "sislok_random_state.c"
RESET_RUNS = 7
TOOLS = ("iverilog", "iverilog-vpi", "vvp")


class LogicError(RuntimeError):
    pass


def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise LogicError(f"no SystemVerilog sources in {RTL}")
    return [str(path) for path in found]


def tool(command, folder, name, timeout=600):
    """Run one tool in the folder, keep its log, raise on a non-zero exit."""
    result = subprocess.run(
        command,
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        timeout=timeout,
    )
    log = result.stdout.decode("latin-1")
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exit {result.returncode}, see {folder}/{name}.log")
    return log


def reset_figure(log, runs=RESET_RUNS):
    """Unknown output bits summed over the runs of the reset test log."""
    totals = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
    if len(totals) != 1:
        raise LogicError(f"reset test printed {len(totals)} totals, expected one")
    counts = re.findall(r"^.+: (\d+) unknown output bits$", log, re.MULTILINE)
    if len(counts) != runs:
        raise LogicError(f"reset test finished {len(counts)} of {runs} runs")
    total = int(totals[0])
    if total != sum(int(count) for count in counts):
        raise LogicError("reset test total differs from the sum of its runs")
    return total


def reset_unknowns(folder):
    missing = [name for name in TOOLS if shutil.which(name) is None]
    if missing:
        raise LogicError(f"missing tools: {', '.join(missing)}")

    tool(["iverilog-vpi", str(RANDOM_STATE)], folder, "vpi")
    if not (folder / "sislok_random_state.vpi").is_file():
        raise LogicError("iverilog-vpi left no sislok_random_state.vpi")

    tool(
        ["iverilog", "-g2012", "-o", "reset.vvp", "-s", "sislok_reset_test", str(RESET_TEST)]
        + sources(),
        folder,
        "compile",
    )
    log = tool(["vvp", "-n", "-M", ".", "-m", "sislok_random_state", "reset.vvp"], folder, "reset")
    return reset_figure(log)


def main():
    folder = spice.workdir("logic")

    # closed-loop cases around the behavioural model add their figures here
    figures = {"reset_unknowns": reset_unknowns(folder)}

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
