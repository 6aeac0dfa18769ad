import importlib.util
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the meter that each block of the macro must land on, typed out here by the cell
# that the block holds, and how many of each the macro has
INTENDED = {
    "input_latch": ("input_latches", 15),
    "control": ("control", 1),
    "sa_bias": ("bias", 1),
    "predecoder": ("predecoders", 2),
    "row_decoder": ("row_decoders", 16),
    "array": ("array", 1),
    "column_slice": ("slices", 8),
    "write_driver": ("write_drivers", 8),
    "output_latch": ("output_latches", 8),
    "replica_column": ("replica", 1),
}


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load("energy_bench", "benches/energy_bench.py")


@pytest.fixture(scope="module")
def macro_lines():
    return load("eldcol_netlist", "spice/eldcol.py").lines()


def instances(lines):
    return [line.split() for line in lines if line.lower().startswith("x")]


def test_every_block_lands_on_its_meter(bench, macro_lines):
    lines, kinds, _ = bench.metered(macro_lines)
    supplied = {tokens[0] for tokens in instances(macro_lines) if "vdd" in tokens}
    found = Counter()
    for tokens in instances(lines):
        cell = tokens[-1]
        assert cell in INTENDED, f"{tokens[0]} holds {cell}, which has no intended meter"
        supplies = [token for token in tokens if token.startswith("vdd")]
        # the write drivers pull the data lines down and take no supply
        wanted = [f"vdd_{INTENDED[cell][0]}"] if tokens[0] in supplied else []
        assert supplies == wanted, f"{tokens[0]} is on {supplies}"
        found[cell] += 1
    assert found == Counter({cell: count for cell, (_, count) in INTENDED.items()})
    assert sorted(kinds) == sorted({INTENDED[tokens[-1]][0] for tokens in instances(macro_lines) if "vdd" in tokens})
    assert "write_drivers" not in kinds


def test_no_block_left_on_the_macro_supply(bench, macro_lines):
    lines, _, ports = bench.metered(macro_lines)
    assert "vdd" not in ports
    assert not [line for line in lines[1:] if "vdd" in line.split()]


def test_misfiled_block_fails(bench, macro_lines):
    # the replica column renamed into the control block's prefix
    misfiled = [line.replace("xrep ", "xctl_rep ", 1) if line.startswith("xrep ") else line for line in macro_lines]
    assert misfiled != macro_lines
    with pytest.raises(bench.NetlistError, match="xctl_rep"):
        bench.metered(misfiled)


def test_misfiled_prefix_fails(bench, macro_lines, monkeypatch):
    # the replica's prefix filed under control in the table of kinds
    kinds = [("xrep", "control") if prefix == "xrep" else (prefix, kind) for prefix, kind in bench.KINDS]
    monkeypatch.setattr(bench, "KINDS", kinds)
    with pytest.raises(bench.NetlistError, match="xrep"):
        bench.metered(macro_lines)


def test_unclaimed_block_fails(bench, macro_lines):
    at = max(n for n, line in enumerate(macro_lines) if line.startswith("xrep "))
    spare = macro_lines[at].replace("xrep ", "xspare ", 1)
    with pytest.raises(bench.NetlistError, match="xspare"):
        bench.metered(macro_lines[:at + 1] + [spare] + macro_lines[at + 1:])
