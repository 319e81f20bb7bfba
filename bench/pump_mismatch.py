"""Pump up and down currents and the static offset they give, over fixed mismatch seeds."""

import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import spice

SEEDS = range(1, 31)
JOBS = min(int(os.environ.get("SISLOK_MISMATCH_JOBS", os.cpu_count())), os.cpu_count())
SIGMA_UNIT_V = 10e-3
UNIT_LENGTH = 20e-9
CODES = {18: "010010", 43: "101011", 60: "111100"}
WINDOW = (0.30, 0.39, 0.50)
HOLD = 0.39
FIRST_EDGE_S = 0.2e-9
EDGE_S = 1.2e-9
STOP_S = 2.2e-9
START_S = 1.0e-9

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    """A SPICE value with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def load_netlist(path):
    """The lines of a netlist file; a missing or empty file is an error."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"netlist {path} does not exist")
    lines = path.read_text().splitlines()
    if not any(line.strip() for line in lines):
        raise spice.SpiceError(f"netlist {path} is empty")
    return lines


def statements(netlist):
    """First and last line index of every statement, joining continuation lines."""
    found = []
    for index, line in enumerate(netlist):
        text = line.strip()
        if text.startswith("+") and found:
            found[-1][1] = index
        elif text and not text.startswith("*"):
            found.append([index, index])
    return [(first, last) for first, last in found]


def devices(netlist):
    """Last line index, fins and length of every transistor in a netlist."""
    found = []
    for first, last in statements(netlist):
        parts = [line.split("$")[0].strip() for line in netlist[first:last + 1]]
        body = " ".join(part.lstrip("+") for part in parts)
        if body[0] not in "Nn":
            continue
        fields = dict(
            field.lower().split("=", 1) for field in body.split() if "=" in field
        )
        if "nfin" not in fields or "l" not in fields:
            raise ValueError(f"transistor without nfin or l: {body}")
        if "delvtrand" in fields:
            raise ValueError(f"transistor already has an offset: {body}")
        found.append((last, int(number(fields["nfin"])), number(fields["l"])))
    if not found:
        raise ValueError("no transistors in the netlist")
    return found


def sigma(nfin, length):
    return SIGMA_UNIT_V / np.sqrt(nfin * length / UNIT_LENGTH)


def with_offsets(netlist, seed):
    """The netlist with a seeded threshold offset on every transistor."""
    rng = np.random.default_rng(seed)
    lines = list(netlist)
    for index, nfin, length in devices(netlist):
        offset = sigma(nfin, length) * rng.standard_normal()
        body = lines[index].split("$")[0].rstrip()
        lines[index] = f"{body} delvtrand={offset:.6e}"
    return "\n".join(lines) + "\n"


def subcircuit(netlist, name):
    """First and last line index of a subcircuit's definition."""
    first = None
    for index, line in enumerate(netlist):
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if first is None and card == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            first = index
        elif first is not None and card == ".subckt":
            raise ValueError(f"subcircuit {name} holds another definition")
        elif first is not None and card == ".ends":
            return first, index
    if first is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    raise ValueError(f"subcircuit {name} has no .ends")


def with_copies(netlist, seed, cell, copies):
    """The netlist with a seeded threshold offset on every transistor, and a copy of the
    subcircuit cell for each name in copies, each with a draw of its own.

    A cell instantiated several times shares one definition, so its instances would
    carry the same offsets. The netlist's own draw is that of with_offsets, and the copy
    at place k of copies draws from the seed and k + 1, so that every copy keeps its
    offsets whichever copies come after it.
    """
    first, last = subcircuit(netlist, cell)
    names = [name.lower() for name in copies]
    if len(set(names)) != len(names):
        raise ValueError("copy names must differ")
    if cell.lower() in names:
        raise ValueError(f"a copy cannot take the name {cell}")
    text = with_offsets(netlist, seed)
    for place, name in enumerate(copies):
        body = list(netlist[first:last + 1])
        words = body[0].split()
        body[0] = " ".join([words[0], name] + words[2:])
        words = body[-1].split()
        if len(words) > 1:
            body[-1] = f"{words[0]} {name}"
        text += "\n" + with_offsets(body, [seed, place + 1])
    return text


def code_sources(code):
    return "\n".join(
        f"vcode{bit} code{bit} 0 " + ("{vdd}" if CODES[code][5 - bit] == "1" else "0")
        for bit in range(6)
    )


def static_deck(header, cells):
    """DC currents at each code at 0.39 v, and over the window at code 43."""
    steps = []
    for code, bits in CODES.items():
        for bit in range(6):
            level = "$supply" if bits[5 - bit] == "1" else "0"
            steps.append(f"alter vcode{bit} dc = {level}")
        for level in WINDOW if code == 43 else (HOLD,):
            steps.append(f"""alter vhold dc = {level}
alter vup dc = $supply
alter vupb dc = 0
op
let iup = i(vhold)
echo i_up_{tag(code, level)} = $&iup
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
op
let idn = -i(vhold)
echo i_dn_{tag(code, level)} = $&idn
alter vdn dc = 0
alter vdnb dc = $supply
destroy all""")
    operating = "\n\n".join(steps)
    return f"""sislok pump currents under mismatch
{header}.include {cells}
.options rshunt=1e9

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xref vdd 0 en ibias amp sislok_ref
vamp amp 0 0.3
vhold vhold 0 {HOLD}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{code_sources(43)}
xcp vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibias en vhold sislok_cp

.control
let supply = @vsupply[dc]
set supply = $&supply

{operating}
.endc
.end
"""


def edge_deck(header, cells):
    """One aligned edge pair through the detector into the pump at code 43."""
    driver = spice.ROOT / "bench" / "sislok_driver.sp"
    return f"""sislok pump edge charge under mismatch
{header}.include {driver}
.include {cells}
.options rshunt=1e9

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
xref vdd 0 en ibias amp sislok_ref
vamp amp 0 0.3
vhold vhold 0 {HOLD}
vedge edge 0 pulse(0 {{vdd}} {FIRST_EDGE_S:g} 20p 20p 0.48n {EDGE_S - FIRST_EDGE_S:g})
xdrvref edge refin vdd 0 bench_driver
xdrvfb edge fbin vdd 0 bench_driver
xpfd vdd 0 refin fbin up upb dn dnb sislok_pfd
xcp vdd 0 up upb dn dnb vdd 0 vdd 0 vdd vdd ibias en vhold sislok_cp

.option method=trap
.control
let supply = @vsupply[dc]
let half = supply/2

* the operating point can leave either latch set, so the first edge pair only clears it
* and the second is measured; a step over 1 ps misstates the switch charge
tran 1p {STOP_S:g}
meas tran up_rise when v(up)=half rise=1 td={START_S:g}
meas tran up_fall when v(up)=half fall=1 td={START_S:g}
meas tran dn_rise when v(dn)=half rise=1 td={START_S:g}
meas tran dn_fall when v(dn)=half fall=1 td={START_S:g}
meas tran charge integ i(vhold) from={START_S:g} to={STOP_S:g}
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
echo up_width = $&up_width
echo dn_width = $&dn_width
echo charge = $&charge
.endc
.end
"""


def tag(code, level):
    return f"code{code}_v{round(level * 100):03d}"


def simulate(header, netlist, folder, seed):
    """Currents, pulse widths and edge charge of one seed, and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / f"cells_seed{seed}.spice"
    cells.write_text(with_offsets(netlist, seed))
    names = [
        f"i_{side}_{tag(code, level)}"
        for code in CODES
        for level in (WINDOW if code == 43 else (HOLD,))
        for side in ("up", "dn")
    ]
    log, cpu = spice.run(static_deck(header, cells.resolve()), folder, "static")
    values = spice.measures(log, names)
    log, seconds = spice.run(edge_deck(header, cells.resolve()), folder, "edge")
    values.update(spice.measures(log, ["up_width", "dn_width", "charge"]))
    return values, cpu + seconds


def offsets(values):
    """Mismatch in percent and static offset in ps for each current pair of one seed.

    The offset is the net charge of one aligned edge over the pump current, positive
    where the up side delivers more. From the currents alone it is the mismatch times
    the mean of the two pulse widths; the edge figure adds the width difference and
    the switch charge of the transient."""
    reset = (values["up_width"] + values["dn_width"]) / 2
    result = {}
    for name, up in values.items():
        if not name.startswith("i_up_"):
            continue
        label = name[len("i_up_"):]
        down = values["i_dn_" + label]
        if up <= 0 or down <= 0:
            raise spice.SpiceError(f"{label}: up {up:.3e} A, down {down:.3e} A")
        mean = (up + down) / 2
        result[f"mismatch_pct_{label}"] = 100 * (up - down) / mean
        result[f"offset_ps_{label}"] = 1e12 * reset * (up - down) / mean
    icp = (values["i_up_code43_v039"] + values["i_dn_code43_v039"]) / 2
    result["offset_edge_ps"] = 1e12 * values["charge"] / icp
    result["width_diff_ps"] = 1e12 * (values["up_width"] - values["dn_width"])
    result["reset_pulse_ps"] = 1e12 * reset
    return result


def worst(table, name):
    """Largest positive and largest negative value of a figure over the seeds, with their seeds."""
    seeds = sorted(table)
    values = np.array([table[seed][name] for seed in seeds])
    high, low = int(np.argmax(values)), int(np.argmin(values))
    return values[high], seeds[high], values[low], seeds[low]


def worst_over(summary, names):
    """Largest positive and largest negative of several figures, each with its seed."""
    high = max((summary[name][0], summary[name][1]) for name in names)
    low = min((summary[name][2], summary[name][3]) for name in names)
    return high, low


def dominant(high, low):
    """The one of a positive and a negative worst with the larger magnitude."""
    return high if high[0] >= -low[0] else low


def run_seed(job):
    header, netlist, folder, seed = job
    values, seconds = simulate(header, netlist, folder, seed)
    return offsets(values), seconds


def main():
    corner = spice.corner()
    header_file = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist_file = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    spice.header()
    header = f".include {header_file.resolve()}\n"
    netlist = load_netlist(netlist_file)
    folder = spice.workdir("pump_mismatch")

    # one process a seed, each with its own folder and ngspice thread
    jobs = [(header, netlist, folder / f"seed{seed}", seed) for seed in SEEDS]
    with ProcessPoolExecutor(max_workers=max(1, min(JOBS, len(jobs)))) as pool:
        results = list(pool.map(run_seed, jobs))
    table = {seed: figures for seed, (figures, _) in zip(SEEDS, results)}
    cpu = sum(seconds for _, seconds in results)

    print(f"corner = {corner['corner']}")
    print(f"temp_c = {corner['temp']:g}")
    print(f"seeds = {len(table)}")
    resets = np.array([table[seed]["reset_pulse_ps"] for seed in table])
    print(f"reset_pulse_ps = {np.mean(resets):.4g}")

    # worst of either sign for each current pair
    summary = {}
    pairs = [name for name in table[SEEDS[0]] if name.startswith(("mismatch_pct_", "offset_ps_"))]
    for name in pairs + ["offset_edge_ps", "width_diff_ps"]:
        summary[name] = worst(table, name)
        values = np.array([table[seed][name] for seed in table])
        print(f"{name}_max = {summary[name][0]:.4g}")
        print(f"{name}_min = {summary[name][2]:.4g}")
        print(f"{name}_sigma = {np.std(values, ddof=1):.4g}")
    edges = np.array([table[seed]["offset_edge_ps"] for seed in table])
    print(f"offset_edge_ps_mean = {np.mean(edges):.4g}")

    current = [name for name in pairs if name.startswith("offset_ps_")]
    high, low = worst_over(summary, current)
    print(f"offset_worst_pos_ps = {high[0]:.4g}")
    print(f"offset_worst_neg_ps = {low[0]:.4g}")
    for code in CODES:
        name = f"mismatch_pct_{tag(code, HOLD)}"
        print(f"mismatch_worst_pct_code{code} = {max(summary[name][0], -summary[name][2]):.4g}")
    print(f"worst_seed = {dominant(high, low)[1]}")
    edge = summary["offset_edge_ps"]
    edge_value, edge_seed = dominant(edge[:2], edge[2:])
    print(f"offset_edge_worst_ps = {edge_value:.4g}")
    print(f"offset_edge_worst_seed = {edge_seed}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
