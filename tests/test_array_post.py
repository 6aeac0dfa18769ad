import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.array_post import (access_time, cell_of, crossings, cycle_energy, cycle_windows,
                                expected_reads, far_writes, flip_timing, judge_read, largest_drop,
                                peak, pick_worst, read_differential)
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
                  read_current=1e-3, write_current=3e-3, differentials=None, peaks=None,
                  no_sense=()):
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

    # sense enable, data lines and wordlines
    # dl or dlb of a read falls through twice its differential over 2 ns, so it is
    # exactly the differential as sae crosses half supply 1.5 ns after the edge
    sae = [(0.0, 0.0)]
    lines = {f"v(xdut.{name}{bit})": [(0.0, VDD)] for bit in range(8) for name in ("dl", "dlb")}
    wordlines = {f"v(xdut.wl{row})": [(0.0, 0.0)] for row in range(16)}
    reads = expected_reads(sequence["preset"], cycles)
    number = 0
    for index, (cycle, edge) in enumerate(zip(cycles, edges)):
        row = cycle["address"] >> 1
        if cycle["op"] == "write":
            for bit in range(8):
                name = "dl" if (cycle["data"] >> bit) & 1 == 0 else "dlb"
                lines[f"v(xdut.{name}{bit})"] += [(edge + 0.2e-9, VDD), (edge + 0.4e-9, 0.0),
                                                 (edge + 2.6e-9, 0.0), (edge + 2.8e-9, VDD)]
            wordlines[f"v(xdut.wl{row})"] += [(edge + 0.2e-9, 0.0), (edge + 0.3e-9, VDD),
                                              (edge + 2.5e-9, VDD), (edge + 2.6e-9, 0.0)]
            continue
        if number not in no_sense:
            ramp(sae, edge + 1.5e-9, 0.0, VDD)
            ramp(sae, edge + 2.1e-9, VDD, 0.0)
        for bit in range(8):
            difference = differentials[number][bit] if differentials is not None else 0.2
            name = "dlb" if reads[number][2][bit] else "dl"
            lines[f"v(xdut.{name}{bit})"] += [(edge + 0.5e-9, VDD), (edge + 2.5e-9, VDD - 2 * difference),
                                             (edge + 2.8e-9, VDD)]
        height = peaks[number] if peaks is not None else 0.95
        wordlines[f"v(xdut.wl{row})"] += [(edge + 0.3e-9, 0.0), (edge + 0.5e-9, height * VDD),
                                          (edge + 0.9e-9, height * VDD), (edge + 1.1e-9, 0.0)]
        number += 1

    signals = {"v(clk)": clock, "i(vmacro)": supply, "v(xdut.blb5)": bitline, "v(xdut.sae)": sae}
    signals.update({f"v(q{bit})": outputs[bit] for bit in range(8)})
    signals.update(lines)
    signals.update(wordlines)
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


def far_cell_sequence():
    sequence = checkerboard_sequence()
    sequence["preset"][15][15] = 0
    sequence["far_cell"] = [15, 15]
    writes = sequence["cycles"][:32]
    sequence["cycles"] = writes + [{"op": "write", "address": 31, "data": 0x7F}] + sequence["cycles"][32:]
    return sequence


def add_far_cell(vectors, sequence, delays):
    """q and qb of the far cell, flipping delays[k] after the rise of the k-th far write."""
    period = sequence["period_ns"] * 1e-9
    first = sequence["first_rise_ns"] * 1e-9
    row, column = sequence["far_cell"]
    value = sequence["preset"][row][column]
    points = [(0.0, value)]
    for (cycle, target), delay in zip(far_writes(sequence["preset"], sequence["cycles"], (row, column)),
                                      delays):
        if delay is None:
            continue
        ramp(points, first + cycle * period + delay, value, target)
        value = target
    instants, levels = zip(*points)
    q = VDD * np.interp(vectors["time"], instants, levels)
    cell = f"v(xdut.xarr.xr{row}_c{column}"
    vectors[cell + ".q)"] = q
    vectors[cell + ".qb)"] = VDD - q
    return vectors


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


def test_far_writes():
    preset = np.zeros((16, 16), dtype=int)
    cycles = [{"op": "write", "address": 31, "data": 0x80},
              {"op": "read", "address": 31, "data": 0},
              {"op": "write", "address": 31, "data": 0x81},
              {"op": "write", "address": 30, "data": 0x00},
              {"op": "write", "address": 31, "data": 0x01}]
    assert far_writes(preset, cycles, (15, 15)) == [(0, 1), (4, 0)]
    assert far_writes(preset, cycles, (15, 1)) == [(2, 1)]
    assert far_writes(preset, cycles, (0, 0)) == []


def flip_waveforms(flips):
    time = np.linspace(0, 20e-9, 4001)
    clock = np.zeros_like(time)
    for edge in (5e-9, 10e-9, 15e-9):
        clock += np.interp(time, [edge - 50e-12, edge + 50e-12, edge + 2.45e-9, edge + 2.55e-9],
                           [0, VDD, VDD, 0], left=0, right=0)
    points = [(0.0, 0)]
    value = 0
    for instant, target in flips:
        ramp(points, instant, value, target)
        value = target
    instants, levels = zip(*points)
    q = VDD * np.interp(time, instants, levels)
    windows = cycle_windows(time, clock, VDD / 2, 5e-9, 5e-9, 3)
    return time, clock, q, windows


def test_flip_timing_known():
    time, clock, q, windows = flip_waveforms([(6.2e-9, 1)])
    delays, margins = flip_timing(time, clock, VDD / 2, q, VDD - q, windows, [(0, 1)])
    assert delays == pytest.approx([1.2e-9], abs=1e-12)
    assert margins == pytest.approx([1.3e-9], abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.9e-9, 2.1e-9), (2.1e-9, 0.9e-9)])
def test_flip_timing_worst(first, second):
    time, clock, q, windows = flip_waveforms([(5e-9 + first, 1), (15e-9 + second, 0)])
    delays, margins = flip_timing(time, clock, VDD / 2, q, VDD - q, windows, [(0, 1), (2, 0)])
    assert pick_worst(delays)[1] == pytest.approx(max(first, second), abs=1e-12)
    assert pick_worst(delays)[0] == (0 if first > second else 1)
    assert pick_worst(margins, larger_is_worse=False)[1] == pytest.approx(2.5e-9 - max(first, second),
                                                                         abs=1e-12)


def test_flip_timing_no_flip():
    time, clock, q, windows = flip_waveforms([(6.2e-9, 1)])
    delays, margins = flip_timing(time, clock, VDD / 2, q, VDD - q, windows, [(0, 1), (1, 0)])
    assert delays[0] == pytest.approx(1.2e-9, abs=1e-12)
    assert np.isnan(delays[1]) and np.isnan(margins[1])


def sense_waveforms(first, second):
    """sae through half supply at 2 ns, dl0 and dlb1 falling at 100 mV/ns from 1 ns."""
    time = np.linspace(0, 4e-9, 801)
    sae = np.interp(time, [1.95e-9, 2.05e-9, 3e-9, 3.1e-9], [0, VDD, VDD, 0])
    dl = [VDD - np.clip(time - 1e-9, 0, None) * first * 1e9, np.full(time.size, VDD)]
    dlb = [np.full(time.size, VDD), VDD - np.clip(time - 1e-9, 0, None) * second * 1e9]
    return time, sae, dl, dlb


@pytest.mark.parametrize("first, second", [(0.15, 0.09), (0.09, 0.15)])
def test_read_differential(first, second):
    time, sae, dl, dlb = sense_waveforms(first, second)
    assert read_differential(time, sae, VDD / 2, dl, dlb, [0, 1], 0, 4e-9) == pytest.approx(0.09, abs=1e-6)
    assert np.isnan(read_differential(time, sae, VDD / 2, dl, dlb, [0, 1], 2.5e-9, 4e-9))


def test_read_differential_wrong_way():
    time, sae, dl, dlb = sense_waveforms(0.15, 0.09)
    assert read_differential(time, sae, VDD / 2, dl, dlb, [1, 1], 0, 4e-9) == pytest.approx(-0.15, abs=1e-6)
    assert read_differential(time, sae, VDD / 2, dl, dlb, [0, 0], 0, 4e-9) == pytest.approx(-0.09, abs=1e-6)


def test_peak():
    time = np.linspace(0, 4e-9, 9)
    line = np.array([0, 0, 0.4, 1.5, 0.2, 0, 1.7, 0, 0])
    assert peak(time, line, 0, 2e-9) == pytest.approx(1.5)
    assert peak(time, line, 0, 1.25e-9) == pytest.approx(0.95)
    assert peak(time, line, 2e-9, 4e-9) == pytest.approx(1.7)


def bench_generator():
    spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches" / "array_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clock_sequence_cases():
    bench = bench_generator()
    cycles = bench.clock_sequence()
    preset = bench.inverse_preset(bench.unique_data)
    reads = expected_reads(preset, cycles)
    assert len(reads) * 8 == 280

    # reads right after a write of their inverse into another row of the same columns
    stored = {(cycle, address): expected for cycle, address, expected in reads}
    inverse_writes = 0
    for (cycle, address), expected in stored.items():
        before = cycles[cycle - 1]
        if before["op"] != "write" or (before["address"] ^ address) & 1:
            continue
        written = [(before["data"] >> bit) & 1 for bit in range(8)]
        if before["address"] >> 1 != address >> 1 and list(1 - expected) == written:
            inverse_writes += 1
    assert inverse_writes >= 6
    assert len(far_writes(preset, cycles, (15, 15))) >= 2


def test_clock_deck_times(tmp_path):
    bench = bench_generator()
    subprocess.run([sys.executable, str(ROOT / "benches" / "array_bench.py"), "--high", "1.25",
                    "--low", "2.75", "--out", str(tmp_path)], check=True)
    deck = (tmp_path / "clock.sp").read_text()
    assert "pulse(0 {vdd} 2.5n 0.02n 0.02n 1.23n 4n)" in deck
    record = json.loads((tmp_path / "clock_sequence.json").read_text())
    assert record["period_ns"] == 4.0 and record["high_ns"] == 1.25 and record["far_cell"] == [15, 15]

    # the first write to word 0's column address changes a0 at the falling edge before it
    cycle = next(index for index, entry in enumerate(record["cycles"]) if entry["address"] & 1)
    line = next(line for line in deck.splitlines() if line.startswith("va0 "))
    assert f" {bench.FIRST_RISE_NS + (cycle - 1) * 4.0 + 1.25:g}n 0 " in line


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
    # reads of 1s at 10 ns and of 0s at 20 ns, sae through 0.9 V at 12 and 22 ns,
    # dlb then dl down by 300 mV and 100 mV there, row 0 up to 1.7 V and 1.62 V
    lines = "\n".join([f"vdl{bit} dl{bit} vss pwl(0 1.8 20n 1.8 24n 1.6 24.1n 1.8)" for bit in range(8)]
                      + [f"vdlb{bit} dlb{bit} vss pwl(0 1.8 10n 1.8 14n 1.2 14.1n 1.8)" for bit in range(8)]
                      + [f"rwl{row} wl{row} vss 1k" for row in range(1, 16)])
    saved = " ".join([f"v(xdut.dl{bit}) v(xdut.dlb{bit})" for bit in range(8)]
                     + [f"v(xdut.wl{row})" for row in range(16)])
    deck = f"""post script check on an ngspice raw file
vmacro vdd 0 1.8
rload vdd 0 1.8k
vclk clk 0 pulse(0 1.8 4.95n 0.1n 0.1n 2.4n 5n)
{outputs}
xdut vdd 0 divider
.subckt divider vdd vss
rtop vdd bl0 100
rbottom bl0 vss 1.7k
vsae sae vss pwl(0 0 11.95n 0 12.05n 1.8 13n 1.8 13.1n 0 21.95n 0 22.05n 1.8 23n 1.8 23.1n 0)
vwl0 wl0 vss pwl(0 0 10.5n 0 10.6n 1.7 11n 1.7 11.1n 0 20.5n 0 20.6n 1.62 21n 1.62 21.1n 0)
{lines}
.ends
.control
tran 10p 25n
write array.raw v(clk) {' '.join(f'v(q{bit})' for bit in range(8))} i(vmacro) v(vdd) v(xdut.bl0) v(xdut.sae) {saved}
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
    assert figures["dl_diff_min_mv"] == pytest.approx(100, abs=0.5)
    assert figures["wl_peak_pct"] == pytest.approx(90, abs=0.1)


@pytest.mark.parametrize("delays, latest", [((0.8e-9, 1.9e-9), 1.9), ((1.9e-9, 0.8e-9), 1.9)])
def test_far_cell_run(tmp_path, delays, latest):
    sequence = far_cell_sequence()
    vectors = add_far_cell(synthetic_run(sequence, uniform_delays(1.2e-9)), sequence, delays)
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["bits_ok"] == 256
    assert figures["far_flip_ns"] == pytest.approx(latest, abs=1e-3)
    assert figures["far_flip_margin_ns"] == pytest.approx(2.5 - latest, abs=1e-3)


def test_far_cell_stuck(tmp_path):
    sequence = far_cell_sequence()
    vectors = add_far_cell(synthetic_run(sequence, uniform_delays(1.2e-9)), sequence, (0.8e-9, None))
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode == 0, result.stderr
    assert "miss: far cell did not flip in write cycle 32" in result.stdout
    assert "far_flip_ns" not in figures and "far_flip_margin_ns" not in figures


@pytest.mark.parametrize("place", [(7, 3), (25, 6)])
def test_sense_figures(tmp_path, place):
    sequence = checkerboard_sequence()
    differentials = np.full((32, 8), 0.2)
    differentials[7, 3] = 0.131
    differentials[25, 6] = 0.131
    differentials[place] = 0.123
    peaks = [0.95] * 32
    peaks[7] = 0.83
    peaks[25] = 0.83
    peaks[place[0]] = 0.81
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9), differentials=differentials, peaks=peaks)
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["bits_ok"] == 256
    assert figures["dl_diff_min_mv"] == pytest.approx(123, abs=0.5)
    assert figures["wl_peak_pct"] == pytest.approx(81, abs=0.01)
    read_order = [4 * (word // 4) + [0, 1, 3, 2][word % 4] for word in range(32)]
    word = read_order[place[0]]
    assert f"smallest dl differential at sae: read {place[0]} word {word}" in result.stdout
    assert f"lowest read wordline peak: read {place[0]} word {word}" in result.stdout


def test_sense_below_floor(tmp_path):
    sequence = checkerboard_sequence()
    differentials = np.full((32, 8), 0.2)
    differentials[11, 5] = 0.062
    peaks = [0.95] * 32
    peaks[20] = 0.71
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9), differentials=differentials, peaks=peaks)
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["dl_diff_min_mv"] == pytest.approx(62, abs=0.5)
    assert figures["wl_peak_pct"] == pytest.approx(71, abs=0.01)


def test_sense_wrong_way(tmp_path):
    sequence = checkerboard_sequence()
    differentials = np.full((32, 8), 0.2)
    differentials[14, 2] = -0.15
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9), differentials=differentials)
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode == 0, result.stderr
    assert figures["dl_diff_min_mv"] == pytest.approx(-150, abs=0.5)


def test_sense_missing(tmp_path):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9), no_sense={4})
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode == 0, result.stderr
    assert "miss: read 4 word 4, sae did not rise" in result.stdout
    assert "dl_diff_min_mv" not in figures and "wl_peak_pct" in figures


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


@pytest.mark.parametrize("name", ["v(clk)", "v(q7)", "i(vmacro)", "v(vdd)", "v(xdut.blb5)",
                                  "v(xdut.sae)", "v(xdut.dl3)", "v(xdut.dlb0)", "v(xdut.wl15)"])
def test_missing_vector(tmp_path, name):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    del vectors[name]
    if name == "v(xdut.blb5)":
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


@pytest.mark.parametrize("node", ["q", "qb"])
def test_missing_far_cell_vector(tmp_path, node):
    sequence = far_cell_sequence()
    vectors = add_far_cell(synthetic_run(sequence, uniform_delays(1.2e-9)), sequence, (1e-9, 1e-9))
    del vectors[f"v(xdut.xarr.xr15_c15.{node})"]
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode != 0 and f"xr15_c15.{node}" in result.stderr
    assert not figures


@pytest.mark.parametrize("far_cell", [[16, 0], [3], "15,15", [1.5, 2]])
def test_garbled_far_cell(tmp_path, far_cell):
    sequence = far_cell_sequence()
    vectors = add_far_cell(synthetic_run(sequence, uniform_delays(1.2e-9)), sequence, (1e-9, 1e-9))
    sequence["far_cell"] = far_cell
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode != 0 and "far_cell" in result.stderr
    assert not figures


def test_far_cell_never_written(tmp_path):
    sequence = far_cell_sequence()
    vectors = add_far_cell(synthetic_run(sequence, uniform_delays(1.2e-9)), sequence, (1e-9, 1e-9))
    sequence["far_cell"] = [0, 0]
    sequence["preset"][0][0] = 1
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode != 0 and "flips the far cell" in result.stderr


@pytest.mark.parametrize("name", ["v(xdut.dlb2)", "v(xdut.wl9)", "v(xdut.sae)"])
def test_not_a_number(tmp_path, name):
    sequence = checkerboard_sequence()
    vectors = synthetic_run(sequence, uniform_delays(1.2e-9))
    vectors[name][1000] = np.nan
    result, figures = run_post(tmp_path, sequence, vectors)
    assert result.returncode != 0 and name in result.stderr and "not a number" in result.stderr
    assert not figures
