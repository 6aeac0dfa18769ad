import shutil
import subprocess

import numpy as np
import pytest

from measure.rawfile import RawError, read_plots, read_raw, vector_key, write_raw

DECK = """rc deck for the raw file reader
v1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n) ac 1
r1 a b 1k
c1 b 0 1p
xload a c load
.subckt load in out
r2 in mid 1k
r3 mid out 1k
c2 out 0 1p
.ends
.control
set filetype=binary
tran 0.1n 20n
write tran_binary.raw v(a) v(b) i(v1) v(xload.mid)
set filetype=ascii
write tran_ascii.raw v(a) v(b) i(v1) v(xload.mid)
ac dec 5 1meg 10g
set filetype=binary
write ac_binary.raw v(b)
set filetype=ascii
write ac_ascii.raw v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def ngspice_runs(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "rc.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    return folder


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_transient(ngspice_runs, kind):
    raw = read_raw(ngspice_runs / f"tran_{kind}.raw")
    assert raw.plotname == "Transient Analysis"
    assert raw.names[0] == "time" and raw["time"][-1] == pytest.approx(20e-9)

    # source current is negative while it drives r1 and the load
    a, b, mid = raw["a"], raw["V(B)"], raw["v(xload.mid)"]
    expected = -((a - b) + (a - mid)) / 1e3
    assert np.allclose(raw["i(v1)"], expected, atol=1e-9)
    assert np.array_equal(raw["v1#branch"], raw["I(V1)"])
    assert raw["a"].max() == pytest.approx(1.0)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ngspice_ac(ngspice_runs, kind):
    raw = read_raw(ngspice_runs / f"ac_{kind}.raw")
    frequency = raw["frequency"].real
    response = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.iscomplexobj(raw["v(b)"])
    assert np.allclose(raw["v(b)"], response, rtol=1e-6, atol=1e-9)


def test_binary_matches_ascii(ngspice_runs):
    binary = read_raw(ngspice_runs / "tran_binary.raw")
    ascii = read_raw(ngspice_runs / "tran_ascii.raw")
    assert binary.names == ascii.names
    assert np.allclose(binary.data, ascii.data, rtol=1e-12, atol=1e-20)


def test_keys():
    assert vector_key("V(XDUT.BL3)") == "xdut.bl3"
    assert vector_key("i(vmacro)") == vector_key("vmacro#branch") == "vmacro#branch"
    assert vector_key("q0") == vector_key("v(q0)")


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("complex_data", [False, True])
def test_round_trip(tmp_path, binary, complex_data):
    time = np.linspace(0, 1e-9, 7)
    signal = np.sin(time * 1e9) + (1j * time * 1e9 if complex_data else 0)
    path = tmp_path / "round.raw"
    write_raw(path, {"time": time, "v(out)": signal, "i(vmacro)": -signal}, binary=binary)

    raw = read_raw(path)
    assert raw.points == 7
    assert np.allclose(raw["out"], signal, rtol=1e-14)
    assert np.allclose(raw["vmacro#branch"], -signal, rtol=1e-14)


def test_two_plots(tmp_path):
    first = tmp_path / "first.raw"
    second = tmp_path / "second.raw"
    write_raw(first, {"time": [0.0, 1.0], "v(a)": [1.0, 2.0]}, binary=False)
    write_raw(second, {"time": [0.0, 1.0, 2.0], "v(a)": [3.0, 4.0, 5.0]}, binary=True)
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())

    plots = read_plots(both)
    assert [plot.points for plot in plots] == [2, 3]
    assert read_raw(both, plot=1)["a"][-1] == 5.0


def test_missing_vector(tmp_path):
    path = tmp_path / "small.raw"
    write_raw(path, {"time": [0.0, 1.0], "v(a)": [1.0, 2.0]})
    with pytest.raises(KeyError, match="v\\(b\\)"):
        read_raw(path)["v(b)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty"):
        read_raw(path)


def test_truncated_binary(ngspice_runs, tmp_path):
    content = (ngspice_runs / "tran_binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:-100])
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


def test_truncated_ascii(ngspice_runs, tmp_path):
    lines = (ngspice_runs / "tran_ascii.raw").read_text().splitlines()
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-12]) + "\n")
    with pytest.raises(RawError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_garbled_header(ngspice_runs, tmp_path, kind):
    content = (ngspice_runs / f"tran_{kind}.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(b"No. Points:", b"No. Points", 1))
    with pytest.raises(RawError, match="garbled header line"):
        read_raw(path)

    path.write_bytes(content.replace(b"\t3\ti(v1)\tcurrent", b"\t7\ti(v1)\tcurrent", 1))
    with pytest.raises(RawError, match="garbled variable"):
        read_raw(path)


def test_garbled_value(ngspice_runs, tmp_path):
    lines = (ngspice_runs / "tran_ascii.raw").read_text().splitlines()
    index = lines.index("Values:") + 31
    assert "e" in lines[index]
    lines[index] = lines[index].replace("e", "x")
    path = tmp_path / "garbled.raw"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RawError, match="garbled value"):
        read_raw(path)
