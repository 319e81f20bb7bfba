from pathlib import Path

import numpy as np
import pytest

from model import rawfile, spice

CASES = Path(__file__).resolve().parent / "cases"


def simulate(folder, ascii_format):
    deck = (CASES / "rc_step.cir").read_text()
    if ascii_format:
        deck = deck.replace("run\n", "run\nset filetype=ascii\n")
    spice.run(deck, folder, "rc_step")
    return folder / "rc_step.raw"


@pytest.fixture(scope="module", params=["binary", "ascii"])
def raw_path(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    return simulate(folder, request.param == "ascii")


def test_rc_step_is_read(raw_path):
    wave = rawfile.read(raw_path)
    assert set(wave) == {"time", "v(in)", "v(out)"}
    assert wave["time"][-1] == pytest.approx(10e-9)
    charged = np.interp(5.99e-9, wave["time"], wave["v(out)"])
    assert charged == pytest.approx(0.7 * (1 - np.exp(-4.98)), rel=0.01)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


@pytest.mark.parametrize("keep", [0.97, 0.5, 0.1])
def test_truncated_file_raises(raw_path, tmp_path, keep):
    data = raw_path.read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_file_short_by_one_value_raises(raw_path, tmp_path):
    data = raw_path.read_bytes()
    if b"\nBinary:\n" in data:
        short = data[:-8]
    else:
        short = data.rstrip()
        short = short[: short.rfind(b"\t")]
    path = tmp_path / "short.raw"
    path.write_bytes(short)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_header_raises(raw_path, tmp_path):
    data = bytearray(raw_path.read_bytes())
    rng = np.random.default_rng(11)
    data[:64] = rng.integers(0, 256, 64, dtype=np.uint8).tobytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_wrong_variable_count_raises(raw_path, tmp_path):
    data = raw_path.read_bytes().replace(b"No. Variables: 3", b"No. Variables: 4")
    path = tmp_path / "count.raw"
    path.write_bytes(data)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_point_count_raises(raw_path, tmp_path):
    data = raw_path.read_bytes().replace(b"No. Points: ", b"No. Points: x")
    path = tmp_path / "points.raw"
    path.write_bytes(data)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_data_raises(raw_path, tmp_path):
    data = raw_path.read_bytes()
    if b"\nBinary:\n" in data:
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        nan = np.array([np.nan]).astype("<f8").tobytes()
        garbled = data[: start + 800] + nan + data[start + 808:]
    else:
        start = data.index(b"Values:")
        middle = start + (len(data) - start) // 2
        end = data.index(b"\n", middle)
        garbled = data[:end] + b"z" + data[end + 1:]
    path = tmp_path / "data.raw"
    path.write_bytes(garbled)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_failed_deck_raises(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nxmissing a b nosuchcell\n.tran 1n 10n\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "broken")


def test_missing_measure_raises():
    with pytest.raises(spice.SpiceError):
        spice.measures("delay = 1.5e-11\n", ["delay", "period"])
    assert spice.measures("delay = 1.5e-11\n", ["delay"]) == {"delay": 1.5e-11}


def test_lost_ascii_value_raises(tmp_path):
    data = simulate(tmp_path, ascii_format=True).read_bytes()
    start = data.index(b"Values:")
    middle = data.index(b"\n\t", start + (len(data) - start) // 3)
    end = data.index(b"\n", middle + 1)
    path = tmp_path / "lost.raw"
    path.write_bytes(data[:middle] + data[end:] + b"\t0.0\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)
