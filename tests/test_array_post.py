import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.array_post import (access_time, cell_of, crossings, cycle_energy, cycle_windows,
                                expected_reads, judge_read, largest_drop, pick_worst)
from measure.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
RAMP = 100e-12


def checkerboard_sequence():
    preset = [[(row + column + 1) % 2 for column in range(16)] for row in range(16)]
    order = [4 * (word // 4) + [0, 1, 3, 2][word % 4] for word in range(32)]
    writes = [{"op": "write", "address": word,
               "data": 0xFF if ((word >> 1) ^ word) & 1 == 0 else 0x00} for word in range(32)]
    reads = [{"op": "read", "address": word, "data": 0} for word in order]
    return {"period_ns": 5.0, "first_rise_ns": 5.0, "vdd_node": "vdd", "supply": "vmacro",
            "preset": preset, "q_start": [0] * 8, "cycles": writes + reads}


def ramp(breakpoints, instant, low, high):
    breakpoints += [(instant - RAMP / 2, low), (instant + RAMP / 2, high)]


def synthetic_run(sequence, delays, flipped=(), stuck=(), drops=None,
                  read_current=1e-3, write_current=3e-3):
    period = sequence["period_ns"] * 1e-9
    first = sequence["first_rise_ns"] * 1e-9
    cycles = sequence["cycles"]
    edges = first + period * np.arange(len(cycles))
    end = first + period * len(cycles)

    # clock
    clock = [(0.0, 0.0)]
    for edge in edges:
        ramp(clock, edge, 0.0, VDD)
        ramp(clock, edge + period / 2, VDD, 0.0)

    # outputs
    levels = list(sequence["q_start"])
    outputs = [[(0.0, VDD * level)] for level in levels]
    for number, (cycle, _, expected) in enumerate(expected_reads(sequence["preset"], cycles)):
        for bit in range(8):
            target = expected[bit] ^ ((number, bit) in flipped)
            if (number, bit) in stuck or target == levels[bit]:
                continue
            ramp(outputs[bit], edges[cycle] + delays[number][bit], VDD * levels[bit], VDD * target)
            levels[bit] = target

    # supply and bitlines
    supply = [(0.0, 0.0)]
    bitline = [(0.0, VDD)]
    reads = 0
    for cycle, edge in zip(cycles, edges):
        current = read_current if cycle["op"] == "read" else write_current
        supply += [(edge - 0.5e-12, supply[-1][1]), (edge + 0.5e-12, -current)]
        drop = 1.2 if cycle["op"] == "write" else (drops[reads] if drops else 0.3)
        bitline += [(edge + 1e-9, VDD), (edge + 2e-9, VDD - drop), (edge + 3e-9, VDD)]
        reads += cycle["op"] == "read"

    signals = {"v(clk)": clock, "i(vmacro)": supply, "v(xdut.blb5)": bitline}
    signals.update({f"v(q{bit})": outputs[bit] for bit in range(8)})
    corners = np.concatenate([[point[0] for point in points] for points in signals.values()])
    time = np.unique(np.concatenate([np.arange(0, end, 37e-12), corners, [end]]))
    time = time[(time >= 0) & (time <= end)]

    vectors = {"time": time, "v(vdd)": np.full(time.size, VDD)}
    for name, points in signals.items():
        instants, values = zip(*sorted(points))
        vectors[name] = np.interp(time, instants, values)
    vectors["v(xdut.bl5)"] = np.full(time.size, VDD)
    return vectors


def run_post(folder, sequence, vectors=None, binary=True):
    (folder / "benches").mkdir(exist_ok=True)
    (folder / "benches" / "array_sequence.json").write_text(json.dumps(sequence))
    if vectors is not None:
        write_raw(folder / "array.raw", vectors, binary=binary)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "measure.array_post"], cwd=folder,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def uniform_delays(delay):
    return np.full((32, 8), delay)


# pure functions

def test_cell_mapping():
    assert cell_of(3, 2) == (1, 5)
    assert cell_of(30, 7) == (15, 14)

    preset = np.arange(256).reshape(16, 16) % 2
    preset[1, 4] = 1
    cycles = [{"op": "write", "address": 3, "data": 0b10100101},
              {"op": "read", "address": 3, "data": 0},
              {"op": "read", "address": 2, "data": 0}]
    reads = expected_reads(preset, cycles)
    assert [read[:2] for read in reads] == [(1, 3), (2, 2)]
    assert list(reads[0][2]) == [1, 0, 1, 0, 0, 1, 0, 1]
    assert list(reads[1][2]) == [0, 0, 1, 0, 0, 0, 0, 0]


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 0.5])
    assert crossings(time, values, 0.25) == pytest.approx([0.25, 1.75, 2.5])
    assert crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 2.5])
    assert crossings(time, values, 0.25, start=1.0, end=2.5) == pytest.approx([1.75])


def test_access_known():
    time = np.arange(0, 6e-9, 50e-12)
    clock = np.interp(time, [1.0e-9, 1.1e-9], [0, VDD])
    early = np.interp(time, [2.00e-9, 2.10e-9], [0, VDD])
    late = np.interp(time, [2.93e-9, 3.03e-9], [VDD, 0])
    assert crossings(time, clock, VDD / 2, rising=True) == pytest.approx([1.05e-9], abs=1e-15)

    access = access_time(time, [early, late], VDD / 2, 1.05e-9, 6e-9)
    assert access == pytest.approx(1.93e-9, abs=1e-12)
    assert np.isnan(access_time(time, [early, late], VDD / 2, 3.5e-9, 6e-9))


def test_windows_follow_clock():
    time = np.linspace(0, 20e-9, 2001)
    edges = [5.2e-9, 10.1e-9, 15.3e-9]
    clock = np.zeros_like(time)
    for edge in edges:
        clock += np.interp(time, [edge - 50e-12, edge + 50e-12, edge + 2.45e-9, edge + 2.55e-9],
                           [0, VDD, VDD, 0], left=0, right=0)
    windows = cycle_windows(time, clock, VDD / 2, 5e-9, 5e-9, 3)
    assert np.allclose(windows, [(5.2e-9, 10.1e-9), (10.1e-9, 15.3e-9), (15.3e-9, 20e-9)], atol=1e-15)

    with pytest.raises(ValueError, match="cycle 3"):
        cycle_windows(time, clock, VDD / 2, 5e-9, 5e-9, 4)


def test_energy_known():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time >= 2e-9) & (time < 7e-9), -2e-3, 5e-3)
    energy = cycle_energy(time, current, VDD, 2e-9, 6e-9)
    assert energy == pytest.approx(2e-3 * 4e-9 * VDD, rel=1e-9)
    assert cycle_energy(time, current, VDD, 7.5e-9, 9.5e-9) == pytest.approx(-5e-3 * 2e-9 * VDD)


def test_largest_drop():
    time = np.linspace(0, 4e-9, 9)
    bitline = np.full(9, VDD)
    bitline[2] = VDD - 0.4
    bitline[6] = VDD - 1.0
    other = np.full(9, VDD)
    other[3] = VDD - 0.25
    assert largest_drop(time, [bitline, other], VDD, 0, 2e-9) == pytest.approx(0.4)


def test_judge_read():
    expected = [1, 0, 1, 0, 1, 1, 0, 0]
    before = [0, 1, 1, 0, 0, 0, 1, 1]
    sampled = [1, 0, 1, 0, 1, 1, 0, 1]
    toggled = [True, True, False, False, True, False, True, True]
    good = judge_read(expected, before, sampled, toggled)
    assert list(good) == [True, True, True, True, True, False, True, False]


@pytest.mark.parametrize("values, index, worst", [
    ([1.2, 3.4, 2.2], 1, 3.4),
    ([2.2, 3.4, 1.2], 1, 3.4),
    ([3.4, np.nan, 1.2], 0, 3.4),
    ([1.2, np.nan, 3.4], 2, 3.4),
])
def test_pick_worst(values, index, worst):
    assert pick_worst(values) == (index, worst)
    assert pick_worst(values[::-1]) == (len(values) - 1 - index, worst)


def test_pick_worst_smaller():
    assert pick_worst([0.3, 0.1, 0.2], larger_is_worse=False) == (1, 0.1)
    assert pick_worst([0.2, 0.1, 0.3], larger_is_worse=False) == (1, 0.1)
    with pytest.raises(ValueError):
        pick_worst([np.nan, np.nan])


# whole script on synthetic runs

def test_clean_run(tmp_path):
    sequence = checkerboard_sequence()
    delays = uniform_delays(1.2e-9)
    delays[6, 3] = 2.3456e-9
    drops = [0.3] * 32
    drops[9] = 0.45
    result, figures = run_post(tmp_path, sequence, synthetic_run(sequence, delays, drops=drops))

    assert result.returncode == 0, result.stderr
    assert figures["bits_ok"] == 256 and figures["reads_failed"] == 0
    assert figures["t_access_ns"] == pytest.approx(2.3456, abs=1e-3)
    assert figures["e_read_pj"] == pytest.approx(1e-3 * 5e-9 * VDD * 1e12, rel=1e-3)
    assert figures["bl_swing_mv"] == pytest.approx(450, abs=0.1)
    assert "worst access: read 6 word 7" in result.stdout


def test_ascii_run(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.5e-9))
    result, figures = run_post(tmp_path, sequence, vectors, binary=False)
    assert figures["bits_ok"] == 256
    assert figures["t_access_ns"] == pytest.approx(1.5, abs=1e-3)


def test_wrong_bit(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9), flipped={(5, 2)})
    result, figures = run_post(tmp_path, sequence, vectors)

    assert result.returncode == 0, result.stderr
    assert figures["bits_ok"] == 255 and figures["reads_failed"] == 1
    misses = [line for line in result.stdout.splitlines() if line.startswith("miss:")]
    assert misses == ["miss: read 5 word 5 bit 2 row 2 column 5 expected 0 got 1"]


def test_read_without_transition_fails(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9), stuck={(12, 0), (12, 1)})
    result, figures = run_post(tmp_path, sequence, vectors)
    assert figures["reads_failed"] == 1
    assert "miss: read 12 word 12 bit 0 row 6 column 0 expected 1 got 0" in result.stdout


def test_held_output_is_not_a_read(tmp_path):
    sequence = checkerboard_sequence()
    sequence["q_start"] = [1] + [0] * 7
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    sequence["q_start"] = [0] * 8
    result, figures = run_post(tmp_path, sequence, vectors)
    assert figures["bits_ok"] == 255 and figures["reads_failed"] == 1
    assert "read 0 word 0 bit 0 row 0 column 0 expected 1 got 1 (no transition)" in result.stdout


def test_late_output_is_wrong(tmp_path):
    sequence = checkerboard_sequence()
    delays = uniform_delays(1.2e-9)
    delays[3] = 5.3e-9
    result, figures = run_post(tmp_path, sequence, synthetic_run(sequence, delays))
    assert figures["reads_failed"] >= 1
    assert figures["t_access_ns"] < 5


def test_ngspice_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    sequence = {"period_ns": 5.0, "first_rise_ns": 5.0, "vdd_node": "vdd", "supply": "vmacro",
                "preset": [[0] * 16] * 16, "q_start": [0] * 8,
                "cycles": [{"op": "write", "address": 0, "data": 255},
                           {"op": "read", "address": 0, "data": 0},
                           {"op": "write", "address": 1, "data": 0},
                           {"op": "read", "address": 1, "data": 0}]}
    outputs = "\n".join(f"vq{bit} q{bit} 0 pwl(0 0 11.25n 0 11.35n 1.8 21.25n 1.8 21.35n 0)"
                        for bit in range(8))
    deck = f"""post script check on an ngspice raw file
vmacro vdd 0 1.8
rload vdd 0 1.8k
vclk clk 0 pulse(0 1.8 4.95n 0.1n 0.1n 2.4n 5n)
{outputs}
xdut vdd 0 divider
.subckt divider vdd vss
rtop vdd bl0 100
rbottom bl0 vss 1.7k
.ends
.control
tran 10p 25n
write array.raw v(clk) {' '.join(f'v(q{bit})' for bit in range(8))} i(vmacro) v(vdd) v(xdut.bl0)
.endc
.end
"""
    (tmp_path / "array.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "array.sp"], cwd=tmp_path, check=True, capture_output=True)

    result, figures = run_post(tmp_path, sequence)
    assert result.returncode == 0, result.stderr
    assert figures["bits_ok"] == 16 and figures["reads_failed"] == 0
    assert figures["t_access_ns"] == pytest.approx(1.3, abs=1e-3)
    assert figures["e_read_pj"] == pytest.approx(2e-3 * 5e-9 * 1.8 * 1e12, rel=1e-3)
    assert figures["bl_swing_mv"] == pytest.approx(100, rel=1e-3)


# inputs that must fail

def test_missing_raw(tmp_path):
    result, figures = run_post(tmp_path, checkerboard_sequence())
    assert result.returncode != 0 and "array.raw" in result.stderr
    assert not figures


def test_truncated_raw(tmp_path):
    sequence = checkerboard_sequence()
    run_post(tmp_path, sequence, synthetic_run(sequence, uniform_delays(1.2e-9)))
    path = tmp_path / "array.raw"
    path.write_bytes(path.read_bytes()[:-800])
    result, figures = run_post(tmp_path, sequence)
    assert result.returncode != 0 and "truncated" in result.stderr
    assert not figures


def test_garbled_raw(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    run_post(tmp_path, sequence, vectors, binary=False)
    path = tmp_path / "array.raw"
    path.write_text(path.read_text().replace("e-09", "e-O9", 1))
    result, figures = run_post(tmp_path, sequence)
    assert result.returncode != 0 and "garbled" in result.stderr


@pytest.mark.parametrize("name", ["v(clk)", "v(q7)", "i(vmacro)", "v(vdd)", "v(xdut.blb5)"])
def test_missing_vector(tmp_path, name):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    del vectors[name]
    if "bl" in name:
        del vectors["v(xdut.bl5)"]
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode != 0 and not figures


def test_short_time_axis(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    keep = vectors["time"] <= 322e-9
    result, figures = run_post(tmp_path, sequence, {name: values[keep] for name, values in vectors.items()})
    assert result.returncode != 0 and "time axis" in result.stderr


def test_garbled_sequence(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    sequence["preset"] = sequence["preset"][:15]
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode != 0 and "preset" in result.stderr
