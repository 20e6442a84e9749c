import subprocess

import numpy as np
import pytest

from model import rawfile


DECK = """* rc raw reader
.subckt cell a b
r1 a mid 1k
c1 mid 0 1p
r2 mid b 1
.ends
v1 in 0 pulse(0 1 1n 10p 10p 20n 40n) ac 1
x1 in out[0] cell
rload out[0] 0 1meg
.control
set num_threads=1
tran 5p 4n 0 5p
write tran_binary.raw v(in) v("out[0]") x1.mid i(v1)
set filetype=ascii
write tran_ascii.raw v(in) v("out[0]") x1.mid i(v1)
ac dec 10 1e6 1e10
write ac_ascii.raw v(in) x1.mid
set filetype=binary
write ac_binary.raw v(in) x1.mid
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "rc.sp").write_text(DECK)
    result = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["tran_binary.raw", "tran_ascii.raw"])
def test_transient_values(raw_folder, name):
    data, plotname = rawfile.read(raw_folder / name)
    assert plotname.lower().startswith("transient")
    assert set(data) == {"time", "in", "out[0]", "x1.mid", "i(v1)"}
    time = data["time"]
    for moment in (2e-9, 3e-9, 4e-9):
        expected = 1 - np.exp(-(moment - 1.005e-9) / 1e-9)
        assert np.interp(moment, time, data["x1.mid"]) == pytest.approx(expected, abs=0.01)
    # the source delivers current, so ngspice reports it negative
    current = np.interp(2e-9, time, data["i(v1)"])
    assert current == pytest.approx(-(1 - np.interp(2e-9, time, data["x1.mid"])) / 1e3, rel=0.01)
    assert current < 0


def test_binary_and_ascii_agree(raw_folder):
    binary, _ = rawfile.read(raw_folder / "tran_binary.raw")
    ascii_data, _ = rawfile.read(raw_folder / "tran_ascii.raw")
    for key in binary:
        assert np.allclose(binary[key], ascii_data[key], rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("name", ["ac_ascii.raw", "ac_binary.raw"])
def test_ac_values(raw_folder, name):
    data, _ = rawfile.read(raw_folder / name)
    frequency = data["frequency"]
    assert frequency.dtype == float and frequency[0] == pytest.approx(1e6)
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-9)
    assert np.allclose(data["x1.mid"], expected, rtol=1e-3, atol=1e-6)


def test_branch_names_from_rawfile_option(tmp_path):
    (tmp_path / "r.sp").write_text("* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n")
    subprocess.run(["ngspice", "-b", "-r", "r.raw", "r.sp"], cwd=tmp_path, capture_output=True, timeout=60)
    data, _ = rawfile.read(tmp_path / "r.raw")
    assert data["b"][0] == pytest.approx(0.75)
    assert data["i(v1)"][0] == pytest.approx(-0.25e-3)


def test_truncated_binary_raises(raw_folder, tmp_path):
    blob = (raw_folder / "tran_binary.raw").read_bytes()
    broken = tmp_path / "broken.raw"
    broken.write_bytes(blob[:-100])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(broken)


def test_garbled_ascii_raises(raw_folder, tmp_path):
    text = (raw_folder / "tran_ascii.raw").read_text().splitlines()
    index = next(k for k, line in enumerate(text) if line.startswith(" 5\t"))
    text[index + 1] = "\tnot-a-number"
    broken = tmp_path / "broken.raw"
    broken.write_text("\n".join(text) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(broken)


def test_truncated_ascii_raises(raw_folder, tmp_path):
    text = (raw_folder / "tran_ascii.raw").read_text()
    broken = tmp_path / "broken.raw"
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(broken)


def test_bad_header_raises(raw_folder, tmp_path):
    text = (raw_folder / "tran_ascii.raw").read_text().replace("No. Variables: 5", "No. Variables: 6")
    broken = tmp_path / "broken.raw"
    broken.write_text(text)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(broken)


def test_not_a_rawfile_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)
    path.write_text("* a deck, not results\n.end\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "absent.raw")


HAND_WRITTEN = """Title: * hand-written divider
Date: none
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	V(Out)	voltage
	2	vdd#branch	current
Values:
 0	0.0e+00
	7.5e-01
	-2.5e-04

 1	1.0e-09
	9.0e-01
	-3.0e-04

"""


def test_hand_written_file_names(tmp_path):
    path = tmp_path / "branch_ascii.raw"
    path.write_text(HAND_WRITTEN)
    data, plotname = rawfile.read(path)
    assert plotname == "Transient Analysis"
    assert list(data) == ["time", "out", "i(vdd)"]
    assert data["out"].tolist() == [0.75, 0.9]
    assert data["i(vdd)"].tolist() == [-2.5e-4, -3.0e-4]
