"""The model's parameters from what the block runs wrote."""

from dataclasses import replace
from pathlib import Path

import numpy as np

from . import decks
from .bitline import CellTable, Leakage, Loads, Read, Wordline
from .spice import SimulationError, figures, table

KINDS = ("cell", "leak")


def cell_tables(path, vdd):
    """Cell and leakage tables of each read from one cell sweep."""
    reads = list(decks.READS)
    data = table(path, 2 + 2 * len(reads) * len(KINDS))
    bitline_levels = np.arange(0, vdd + 0.1 + 1e-9, decks.CELL_STEP_BL)
    if data.shape[0] % bitline_levels.size:
        raise SimulationError(f"{path}: {data.shape[0]} rows do not fill a {bitline_levels.size}-level sweep")
    blocks = data.shape[0] // bitline_levels.size
    if not np.allclose(data[:bitline_levels.size, 0], bitline_levels, atol=1e-6):
        raise SimulationError(f"{path}: bitline levels are not the deck's")
    wordline_levels = data[::bitline_levels.size, 1]
    out = {}
    for r, read in enumerate(reads):
        columns = {kind: 3 + 2 * (r * len(KINDS) + k) for k, kind in enumerate(KINDS)}
        cell = data[:, columns["cell"]].reshape(blocks, bitline_levels.size)
        leak = data[:bitline_levels.size, columns["leak"]]
        out[read] = {"cell": CellTable(bitline_levels, wordline_levels, cell),
                     "leak": Leakage(bitline_levels, leak)}
    return out


def wordline_coupling(log, vdd):
    levels = np.linspace(0, vdd, decks.WORDLINE_LEVELS)
    names = [f"wlc_{side}_{k}" for side in ("read", "ref") for k in range(levels.size)]
    values = figures(log, names, "cells run")
    read = -np.array([values[f"wlc_read_{k}"] for k in range(levels.size)])
    ref = -np.array([values[f"wlc_ref_{k}"] for k in range(levels.size)])
    return levels, read, ref


def loads(log, vdd):
    """Capacitance matrix and mux conductance of each read against the falling nodes' level."""
    size = len(decks.NODES)
    falling = [decks.NODES.index(node) for node in decks.FALLING]
    driven_at = {0: range(size)}
    names = []
    for read in decks.READS:
        for k in range(len(decks.CAP_LEVELS)):
            for j in driven_at.get(k, falling):
                for i in range(size):
                    names += [f"cap_{read}_{k}_{i}_{j}", f"g_{read}_{k}_{i}_{j}"]
    values = figures(log, names, "capacitance run")
    out = {}
    levels = vdd - np.array(decks.CAP_LEVELS)
    for read in decks.READS:
        first = np.array([[values[f"cap_{read}_0_{i}_{j}"] for j in range(size)] for i in range(size)])
        first = 0.5 * (first + first.T)
        matrices, g_read = [], []
        for k in range(levels.size):
            c = first.copy()
            if k:
                for j in falling:
                    for i in range(size):
                        c[i, j] = c[j, i] = values[f"cap_{read}_{k}_{i}_{j}"]
                for i in falling:
                    for j in falling:
                        c[i, j] = c[j, i] = 0.5 * (values[f"cap_{read}_{k}_{i}_{j}"] + values[f"cap_{read}_{k}_{j}_{i}"])
            matrices.append(c)
            g_read.append(-values[f"g_{read}_{k}_0_1"])
        g_ref = -values[f"g_{read}_0_2_3"]
        out[read] = Loads(levels, np.array(matrices), np.array(g_read), g_ref)
    return out


def timing(path, log):
    data = table(path, 4)
    names = [f"t_sae_{read}" for read in decks.READS]
    values = figures(log, names, "timing run")
    return data[:, 0], data[:, 1], values


def windows(time, wordline, sae_times, vdd):
    """Start and sae time of each read, the start being the last point before the wordline rises."""
    out = {}
    for read, spec in decks.READS.items():
        t_sae = sae_times[f"t_sae_{read}"]
        window = (time >= spec["edge"]) & (time <= t_sae)
        rising = np.nonzero(window & (wordline > 0.01 * vdd))[0]
        if rising.size == 0:
            raise SimulationError(f"timing run: the wordline of {read} never rose before sae")
        out[read] = (time[max(rising[0] - 1, 0)], t_sae)
    return out


def reads(folder, vdd, tag, cells_log, capacitance_log, timing_log):
    """One Read for each of the column bench's reads at this supply."""
    folder = Path(folder)
    tables = cell_tables(folder / f"cells_{tag}.txt", vdd)
    raised = cell_tables(folder / f"raised_{tag}.txt", vdd)
    coupling_level, coupling_read, coupling_ref = wordline_coupling(cells_log, vdd)
    node_loads = loads(capacitance_log, vdd)
    time, wordline, sae_times = timing(folder / f"wordline_{tag}.txt", timing_log)
    out = {}
    for read, (t_start, t_sae) in windows(time, wordline, sae_times, vdd).items():
        out[read] = {
            "read": Read(vdd, tables[read]["cell"], tables[read]["leak"], node_loads[read],
                         Wordline(time, wordline, coupling_level, coupling_read, coupling_ref),
                         t_start, t_sae),
            "raised": raised[read]["cell"],
        }
    return out


def retimed(reads, path, log):
    """The reads with the wordline and sae of another timing run, every other parameter kept."""
    time, wordline, sae_times = timing(path, log)
    out = {}
    vdd = {read.vdd for read in reads.values()}
    if len(vdd) != 1:
        raise SimulationError("retimed reads are not at one supply")
    for name, (t_start, t_sae) in windows(time, wordline, sae_times, vdd.pop()).items():
        read = reads[name]
        old = read.wordline
        wave = Wordline(time, wordline, old.coupling_level, old.coupling_read, old.coupling_ref)
        out[name] = replace(read, wordline=wave, t_start=t_start, t_sae=t_sae)
    return out


def thresholds(log, devices):
    """Threshold shifts that a timing run printed for devices, by device."""
    values = figures(log, [f"delvto_{k}" for k in range(len(devices))], "timing run")
    return {device: values[f"delvto_{k}"] for k, device in enumerate(devices)}
