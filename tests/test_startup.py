import numpy as np
import pytest

from model import rawfile, spice

PACER = spice.ROOT / "model" / "behavioural" / "sislok_start_pacer.va"


def pacer_deck(sense):
    """The start-up pacer on a slow sine, with fine steps before 1 ns, from 4 to 5 ns and
    wherever sense is at 50 mV or more after that."""
    return f"""start-up pacer
vsense sense 0 pwl({sense})
vslow slow 0 sin(0 0.5 50meg)
rslow slow out 1k
cslow out 0 1p
Npacer pace sense steps
.model steps sislok_start_pacer quiet=1n wake=4n hold=1n level=0.05 fine=3p coarse=50p
.tran 3p 20n 0 50p
.control
run
write pacer.raw v(out) v(sense)
.endc
.end
"""


@pytest.fixture(scope="module")
def steps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pacer")
    osdi = spice.compile_va(PACER, folder)
    # sense rises through 50 mV at 12 ns
    spice.run(pacer_deck("0 0 10n 0 14n 0.1"), folder, "pacer", osdi=[osdi])
    time = rawfile.read(folder / "pacer.raw")["time"]
    return time[1:], np.diff(time)


def longest(steps, start, stop):
    ends, widths = steps
    inside = (ends > start + 60e-12) & (ends <= stop)
    return widths[inside].max()


def test_fine_step_in_the_windows(steps):
    assert longest(steps, 0.0, 1e-9) <= 3.0001e-12
    assert longest(steps, 4e-9, 5e-9) <= 3.0001e-12
    assert longest(steps, 12.1e-9, 20e-9) <= 3.0001e-12


def test_coarse_step_between(steps):
    assert longest(steps, 1e-9, 4e-9) > 20e-12
    assert longest(steps, 5e-9, 12e-9) > 20e-12
    assert longest(steps, 5e-9, 12e-9) <= 50.0001e-12
