import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PERIOD = 5e-9
FIRST_RISE = 2.5e-9
CYCLES = 4
RAMP = 20e-12


def record():
    return {"generator": "tests/test_energy_post.py", "period_ns": 5.0, "high_ns": 2.5,
            "first_rise_ns": 2.5, "vdd_node": "vdd", "supply": "vmacro", "raw": "energy.raw",
            "meters": {"control": "vm_control", "slices": "vm_slices"},
            "measured": [1, 2, 3],
            "cycles": [{"op": "read", "address": a, "data": 0} for a in range(CYCLES)]}


def synthetic_run():
    """control draws 1 mA throughout; slices draw 2 pC in a 1 ns pulse of each cycle,
    and ten times that in the warm-up cycle, which must not count."""
    end = FIRST_RISE + CYCLES * PERIOD
    edges = FIRST_RISE + PERIOD * np.arange(CYCLES)
    time = np.unique(np.concatenate([np.linspace(0, end, 4001), edges, edges + 1e-9, edges + 2e-9]))

    clock = [(0.0, 0.0)]
    for edge in edges:
        clock += [(edge - RAMP / 2, 0.0), (edge + RAMP / 2, VDD),
                  (edge + PERIOD / 2 - RAMP / 2, VDD), (edge + PERIOD / 2 + RAMP / 2, 0.0)]
    pulse = np.zeros_like(time)
    for cycle, edge in enumerate(edges):
        inside = (time >= edge + 1e-9) & (time < edge + 2e-9)
        pulse[inside] = 2e-3 * (10 if cycle == 0 else 1)

    control = np.full(time.size, 1e-3)
    return {"time": time, "v(clk)": np.interp(time, *zip(*clock)), "v(vdd)": np.full(time.size, VDD),
            "i(vmacro)": -(control + pulse),
            "i(vm_control)": control, "i(vm_slices)": pulse}


def run_post(folder, vectors):
    (folder / "energy_sequence.json").write_text(json.dumps(record()))
    if vectors is not None:
        write_raw(folder / "energy.raw", vectors)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "measure.energy_post", str(folder / "energy_sequence.json")],
                            cwd=folder, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return result, figures


def test_known_charge(tmp_path):
    result, figures = run_post(tmp_path, synthetic_run())
    assert result.returncode == 0, result.stderr
    # 1 mA for 5 ns and 2 pC, at 1.8 V
    assert figures["energy_control_pj"] == pytest.approx(9.0, rel=0.01)
    assert figures["energy_slices_pj"] == pytest.approx(3.6, rel=0.01)
    assert figures["energy_total_pj"] == pytest.approx(12.6, rel=0.01)
    assert figures["energy_sum_pj"] == pytest.approx(12.6, rel=0.01)


def test_missing_meter(tmp_path):
    vectors = synthetic_run()
    del vectors["i(vm_slices)"]
    result, _ = run_post(tmp_path, vectors)
    assert result.returncode != 0
    assert "slices (vm_slices)" in result.stderr


@pytest.mark.parametrize("damage", ["truncated", "missing"])
def test_damaged_raw(tmp_path, damage):
    result, _ = run_post(tmp_path, synthetic_run())
    assert result.returncode == 0, result.stderr
    raw = tmp_path / "energy.raw"
    if damage == "truncated":
        raw.write_bytes(raw.read_bytes()[:-1000])
    else:
        raw.unlink()
    result, figures = run_post(tmp_path, None)
    assert result.returncode != 0
    assert ("truncated" if damage == "truncated" else "cannot read raw file") in result.stderr
    assert not figures


def test_generator_refuses_unknown_block():
    spec = importlib.util.spec_from_file_location("energy_bench", ROOT / "benches/energy_bench.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    netlist = [".subckt eldcol clk vdd vss", "xctl clk vdd vss control", "xnew clk vdd vss spare", ".ends eldcol"]
    with pytest.raises(bench.NetlistError, match="xnew"):
        bench.metered(netlist)
    lines, kinds, ports = bench.metered(netlist[:2] + netlist[3:])
    assert kinds == ["control"] and ports == ["clk", "vdd_control", "vss"]
    assert "xctl clk vdd_control vss control" in lines
