import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


def column_bench():
    spec = importlib.util.spec_from_file_location("column_bench", ROOT / "benches/column_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp(start_ns, stop_ns, rising):
    """A full-swing edge between two times, as pwl points."""
    low, high = (0, VDD) if rising else (VDD, 0)
    return [(start_ns, low), (stop_ns, high)]


def source(name, start_level, edges):
    points = [(0, start_level)]
    for edge in edges:
        points += edge
    text = " ".join(f"{t}n {v}" for t, v in points)
    return f"v{name} {name} 0 pwl({text})"


def ngspice_figures(folder, name, lines):
    """The figures that a deck echoes as 'name = value', and its log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / name).write_text("\n".join(lines) + "\n")
    single = os.environ | {"OMP_NUM_THREADS": "1"}
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, env=single, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE))
    return {key: float(value) for key, value in figures.items()}, run.stdout + run.stderr


def margin(tmp_path, nodes):
    """sense_margin_ps of the column bench's measures on output latch nodes of known edges."""
    lines = [
        "column bench margin measures on known edges",
        f"vsupply vdd 0 {VDD}",
        "xout0 edges",
        ".subckt edges",
        *(source(name, *spec) for name, spec in nodes.items()),
        *(f"r{name} {name} 0 1meg" for name in nodes),
        ".ends",
        ".tran 1p 11n",
        ".control",
        "run",
        "let vh = 0.5*v(vdd)[0]",
        *column_bench().margin_measures(),
        'echo "sense_margin_ps = $&sense_margin_ps"',
        'echo "margin0_ps = $&margin0"',
        'echo "margin1_ps = $&margin1"',
        ".endc",
        ".end",
    ]
    return ngspice_figures(tmp_path, "margin.sp", lines)


# A read of 0 asserts reset, qa falls first and qb rises after it. A read of 1
# asserts set, qb falls first and qa rises after it.
def latch(read0, read1):
    reset_rise, qa_fall, qb_rise, reset_fall = read0
    set_rise, qb_fall, qa_rise, set_fall = read1
    return {
        "reset": (0, [ramp(reset_rise, reset_rise + 0.02, True), ramp(reset_fall - 0.01, reset_fall + 0.01, False)]),
        "set": (0, [ramp(set_rise, set_rise + 0.02, True), ramp(set_fall - 0.01, set_fall + 0.01, False)]),
        "qa": (VDD, [ramp(*qa_fall, False), ramp(*qa_rise, True)]),
        "qb": (0, [ramp(*qb_rise, True), ramp(*qb_fall, False)]),
    }


def test_capture_is_the_later_node_settled(tmp_path):
    # read 0: qa reaches 0.1 VDD at 3.19 ns, qb 0.9 VDD at 3.33 ns, reset falls through
    # VDD/2 at 3.51 ns; read 1: qb at 8.19 ns, qa at 8.24 ns, set at 8.50 ns
    nodes = latch((3.0, (3.10, 3.20), (3.15, 3.35), 3.51), (8.0, (8.10, 8.20), (8.15, 8.25), 8.50))
    figures, log = margin(tmp_path, nodes)
    assert figures.get("margin0_ps") == pytest.approx(180, abs=2), log
    assert figures.get("margin1_ps") == pytest.approx(260, abs=2), log
    assert figures.get("sense_margin_ps") == pytest.approx(180, abs=2), log


def test_smaller_read_is_taken(tmp_path):
    nodes = latch((3.0, (3.10, 3.20), (3.15, 3.35), 3.80), (8.0, (8.10, 8.20), (8.15, 8.25), 8.30))
    figures, log = margin(tmp_path, nodes)
    assert figures.get("margin0_ps") == pytest.approx(470, abs=2), log
    assert figures.get("sense_margin_ps") == pytest.approx(60, abs=2), log


def test_input_falling_before_capture_is_negative(tmp_path):
    # reset falls at 3.25 ns while qb has yet to settle at 3.33 ns
    nodes = latch((3.0, (3.10, 3.20), (3.15, 3.35), 3.25), (8.0, (8.10, 8.20), (8.15, 8.25), 8.50))
    figures, log = margin(tmp_path, nodes)
    assert figures.get("sense_margin_ps") == pytest.approx(-80, abs=2), log


def test_latch_that_never_settles_fails(tmp_path):
    # qb stops at 0.8 VDD in the read of 0, so the latch never captures
    nodes = latch((3.0, (3.10, 3.20), (3.15, 3.35), 3.51), (8.0, (8.10, 8.20), (8.15, 8.25), 8.50))
    nodes["qb"] = (0, [[(3.15, 0), (3.35, 0.8 * VDD), (8.10, 0.8 * VDD), (8.20, 0)]])
    figures, log = margin(tmp_path, nodes)
    assert figures.get("sense_margin_ps", 0) < -1e9, log


def test_input_that_never_falls_fails(tmp_path):
    nodes = latch((3.0, (3.10, 3.20), (3.15, 3.35), 3.51), (8.0, (8.10, 8.20), (8.15, 8.25), 8.50))
    nodes["set"] = (0, [ramp(8.0, 8.02, True)])
    figures, log = margin(tmp_path, nodes)
    assert figures.get("sense_margin_ps", 0) < -1e9, log


def run_until(tmp_path, set_edges):
    """Where the column bench's run stops, on a set input of known edges."""
    bench = column_bench()
    lines = [
        "column bench run end on known edges",
        f"vsupply vdd 0 {VDD}",
        "xout0 edges",
        ".subckt edges",
        source("set", 0, set_edges),
        "rset set 0 1meg",
        ".ends",
        f".tran 10p {bench.STOP_NS:g}n 0 20p",
        ".control",
        *bench.run_until_set_falls(),
        "let t_end = time[length(time) - 1]",
        "let supply = v(vdd)[0]",
        'echo "t_end_ns = $&t_end"',
        'echo "supply = $&supply"',
        ".endc",
        ".end",
    ]
    return ngspice_figures(tmp_path, "run.sp", lines)


def test_run_ends_after_the_second_set_falls(tmp_path):
    figures, log = run_until(tmp_path, [ramp(7.0, 7.1, True), ramp(8.0, 8.1, False)])
    # the set input passes 0.4 V on its way down at 8.078 ns
    assert 8.07e-9 < figures.get("t_end_ns", 0) < 8.12e-9, log
    assert figures.get("supply") == VDD, log


def test_run_goes_to_its_stop_when_set_never_rises(tmp_path):
    figures, log = run_until(tmp_path, [])
    assert figures.get("t_end_ns") == pytest.approx(column_bench().STOP_NS * 1e-9, rel=1e-6), log
    # no second run of a single point was started
    assert figures.get("supply") == VDD and "indexing a scalar" not in log, log


def test_set_in_the_first_read_does_not_end_the_run(tmp_path):
    figures, log = run_until(tmp_path, [ramp(2.0, 2.1, True), ramp(3.0, 3.1, False),
                                        ramp(7.0, 7.1, True), ramp(8.0, 8.1, False)])
    assert 8.07e-9 < figures.get("t_end_ns", 0) < 8.12e-9, log
