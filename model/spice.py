"""Running ngspice from the command benches, one thread and one folder a run."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURE = re.compile(
    r"(simulation aborted|aborted|timestep too small|singular matrix|"
    r"fatal|no such vector|could not find|unknown subckt|error)",
    re.IGNORECASE,
)
IGNORED = re.compile(r"(warning|^\s*$|reltol|trtol|^\s*\w+\s*=\s*[-+0-9.eE]+\s*$)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def spiceinit(osdi=()):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set filetype=binary",
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi",
    ]
    lines += [f"osdi {Path(model).resolve()}" for model in osdi]
    return "\n".join(lines) + "\n"


def compile_va(source, folder):
    """Compile a Verilog-A model with OpenVAF into the run folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / (Path(source).stem + ".osdi")
    result = subprocess.run(
        ["openvaf", str(source), "-o", str(target)],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
    )
    if result.returncode != 0 or not target.is_file():
        raise SpiceError(f"openvaf failed on {source}: {result.stdout.decode('latin-1')}")
    return target


def header():
    """The corner header and the cells, as signoff hands them to a command bench."""
    try:
        files = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    except KeyError as missing:
        raise SpiceError(f"{missing} is not set; run the bench through signoff")
    for name in files:
        if not Path(name).is_file():
            raise SpiceError(f"{name} does not exist")
    return "".join(f".include {name}\n" for name in files)


def corner():
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "RES_SCALE", "CAP_SCALE")
    values = {}
    for name in names:
        key = "SIGNOFF_" + name
        if key not in os.environ:
            raise SpiceError(f"{key} is not set; run the bench through signoff")
        values[name.lower()] = os.environ[key]
    for name in ("vdd", "temp", "res_scale", "cap_scale"):
        values[name] = float(values[name])
    return values


def workdir(name):
    base = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cpu_seconds():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(deck, folder, name="run", timeout=3600, osdi=()):
    """Run a deck in its folder, raise on any failure, return (log, cpu_seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            timeout=timeout,
            env={**os.environ, "OMP_NUM_THREADS": "1"},
        )
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path}: ngspice ran past {timeout} s")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout.decode("latin-1")
    log_path.write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck_path}: ngspice exit {result.returncode}, see {log_path}")
    # an ASAP7 abort exits 0, so the log is read as well
    for line in log.splitlines():
        if FAILURE.search(line) and not IGNORED.search(line):
            raise SpiceError(f"{deck_path}: {line.strip()} (see {log_path})")
    return log, cpu


def run_shunts(make_deck, folder, name, shunts, osdi=()):
    """Run the deck with the first of shunts (ohm, as text) whose operating point converges.

    Returns (log, cpu_seconds of every try, shunt). Any other failure is raised at once.
    """
    start = cpu_seconds()
    for shunt in shunts:
        try:
            log, _ = run(make_deck(shunt), folder, name, osdi=osdi)
        except SpiceError:
            path = Path(folder) / f"{name}.log"
            text = path.read_text(errors="replace").lower() if path.is_file() else ""
            if "operating point could not be simulated" not in text:
                raise
            path.rename(Path(folder) / f"{name}_{shunt}.log")
            continue
        return log, cpu_seconds() - start, shunt
    raise SpiceError(f"{name}: no operating point with a shunt of {', '.join(shunts)} ohm")


def measures(log, names):
    """Values that the deck echoed as 'name = number'; a missing one is an error."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"measures missing from the log: {', '.join(missing)}")
    return {name: found[name] for name in names}
