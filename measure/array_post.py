import json
import os
import sys
from pathlib import Path

import numpy as np

from measure.rawfile import RawError, read_raw

WORDS = 32
BITS = 8
ROWS = 16
COLUMNS = 16
SEQUENCE = Path("benches/array_sequence.json")


def cell_of(address, bit):
    return address >> 1, 2 * bit + (address & 1)


def replay(preset, cycles):
    """Each cycle with the array's contents before and after it."""
    cells = np.array(preset, dtype=int)
    for index, cycle in enumerate(cycles):
        before = cells.copy()
        if cycle["op"] == "write":
            for bit in range(BITS):
                cells[cell_of(cycle["address"], bit)] = (cycle["data"] >> bit) & 1
        yield index, cycle, before, cells.copy()


def expected_reads(preset, cycles):
    reads = []
    for index, cycle, before, _ in replay(preset, cycles):
        if cycle["op"] != "write":
            address = cycle["address"]
            reads.append((index, address, np.array([before[cell_of(address, bit)] for bit in range(BITS)])))
    return reads


def far_writes(preset, cycles, far):
    """Write cycles that flip the far cell, with the value that each one writes."""
    return [(index, int(after[far])) for index, cycle, before, after in replay(preset, cycles)
            if cycle["op"] == "write" and before[far] != after[far]]


def crossings(time, values, level, start=-np.inf, end=np.inf, rising=None):
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[(times >= start) & (times < end)]


def cycle_windows(time, clock, level, first_rise, period, count):
    rises = crossings(time, clock, level, rising=True)
    windows = []
    for cycle in range(count):
        nominal = first_rise + cycle * period
        near = rises[np.abs(rises - nominal) <= period / 2]
        if near.size == 0:
            raise ValueError(f"no rising clock edge near {nominal * 1e9:.3f} ns (cycle {cycle})")
        later = rises[rises > near[0]]
        windows.append((near[0], later[0] if later.size else time[-1]))
    return windows


def flip_timing(time, clock, level, q, qb, windows, flips):
    """Delay from the clock's rise to the cell's flip, and its margin to the clock's fall.
    A cell that has not flipped by the end of its cycle gives nan for both."""
    delays = []
    margins = []
    for cycle, value in flips:
        start, stop = windows[cycle]
        falls = crossings(time, clock, level, start, stop, rising=False)
        if falls.size == 0:
            raise ValueError(f"no falling clock edge in cycle {cycle}")
        moved = crossings(time, q - qb, 0.0, start, stop, rising=bool(value))
        flip = moved[0] if moved.size else np.nan
        delays.append(flip - start)
        margins.append(falls[0] - flip)
    return delays, margins


def read_differential(time, sae, level, dl, dlb, expected, start, end):
    """Smallest differential over the bits as sae first rises through the level in the
    window, signed so that a differential towards the wrong value is negative.
    nan when sae does not rise there."""
    rises = crossings(time, sae, level, start, end, rising=True)
    if rises.size == 0:
        return np.nan
    differences = [level_at(time, true, rises[0]) - level_at(time, complement, rises[0])
                   for true, complement in zip(dl, dlb)]
    return min(difference if bit else -difference for difference, bit in zip(differences, expected))


def peak(time, values, start, end):
    inside = (time >= start) & (time <= end)
    return max(values[inside].max(initial=-np.inf), level_at(time, values, start),
               level_at(time, values, end))


def level_at(time, values, instant):
    return float(np.interp(instant, time, values))


def judge_read(expected, before, sampled, toggled):
    expected = np.asarray(expected, dtype=bool)
    moved_if_needed = (expected == np.asarray(before, dtype=bool)) | np.asarray(toggled, dtype=bool)
    return (np.asarray(sampled, dtype=bool) == expected) & moved_if_needed


def access_time(time, outputs, level, start, end):
    last = [crossings(time, values, level, start, end).max(initial=-np.inf) for values in outputs]
    latest = max(last)
    return latest - start if np.isfinite(latest) else np.nan


def integral(time, values, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(end, time, values)]))
    return np.trapezoid(samples, points)


def cycle_energy(time, supply_current, vdd, start, end):
    # the source's branch current is negative while it delivers charge
    return -integral(time, supply_current, start, end) * vdd


def largest_drop(time, bitlines, vdd, start, end):
    inside = (time >= start) & (time <= end)
    lowest = [min(values[inside].min(initial=np.inf), level_at(time, values, start),
                  level_at(time, values, end)) for values in bitlines]
    return vdd - min(lowest)


def pick_worst(values, larger_is_worse=True):
    values = np.asarray(values, dtype=float)
    valid = np.nonzero(~np.isnan(values))[0]
    if valid.size == 0:
        raise ValueError("no value to pick the worst from")
    ranked = values[valid] if larger_is_worse else -values[valid]
    index = int(valid[np.argmax(ranked)])
    return index, float(values[index])


def load_sequence(path):
    try:
        sequence = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read sequence ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: garbled sequence ({error})") from error

    try:
        preset = np.array(sequence["preset"])
        q_start = np.array(sequence["q_start"])
        period = float(sequence["period_ns"]) * 1e-9
        first_rise = float(sequence["first_rise_ns"]) * 1e-9
        cycles = sequence["cycles"]
        for cycle in cycles:
            if cycle["op"] not in ("read", "write") or not 0 <= cycle["address"] < WORDS:
                raise ValueError(f"bad cycle {cycle}")
            if not 0 <= cycle.get("data", 0) < 2**BITS:
                raise ValueError(f"bad data in cycle {cycle}")
        for key in ("vdd_node", "supply"):
            if not isinstance(sequence[key], str):
                raise ValueError(f"{key} is not a name")
        if "far_cell" in sequence:
            far = sequence["far_cell"]
            if not (isinstance(far, list) and len(far) == 2 and all(isinstance(n, int) for n in far)
                    and 0 <= far[0] < ROWS and 0 <= far[1] < COLUMNS):
                raise ValueError(f"far_cell {far!r} is not a row and column of the array")
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: garbled sequence ({error!r})") from error
    if preset.shape != (ROWS, COLUMNS) or q_start.shape != (BITS,):
        raise ValueError(f"{path}: preset must be {ROWS} x {COLUMNS} bits and q_start {BITS} bits")
    if not (np.isin(preset, (0, 1)).all() and np.isin(q_start, (0, 1)).all() and period > 0):
        raise ValueError(f"{path}: preset and q_start must hold 0 or 1, and the period be positive")
    return sequence, period, first_rise


def vector(raw, name):
    try:
        values = np.real(raw[name])
    except KeyError as error:
        raise ValueError(error.args[0]) from error
    if not np.isfinite(values).all():
        raise ValueError(f"{name} holds a value that is not a number")
    return values


def measure(raw, sequence, period, first_rise):
    time = vector(raw, "time")
    clock = vector(raw, "v(clk)")
    supply = vector(raw, f"i({sequence['supply']})")
    vdd = float(np.median(vector(raw, f"v({sequence['vdd_node']})")))
    outputs = [vector(raw, f"v(q{bit})") for bit in range(BITS)]
    bitline_names = raw.find(".bl")
    if not bitline_names:
        raise ValueError("no bitline vector (.bl or .blb) in raw file")
    bitlines = [vector(raw, name) for name in bitline_names]
    sae = vector(raw, "v(xdut.sae)")
    dl = [vector(raw, f"v(xdut.dl{bit})") for bit in range(BITS)]
    dlb = [vector(raw, f"v(xdut.dlb{bit})") for bit in range(BITS)]
    wordlines = [vector(raw, f"v(xdut.wl{row})") for row in range(ROWS)]
    level = vdd / 2

    # coverage
    cycles = sequence["cycles"]
    end = first_rise + len(cycles) * period
    if time[-1] < end - 1e-3 * period:
        raise ValueError(f"time axis ends at {time[-1] * 1e9:.3f} ns, cycles need {end * 1e9:.3f} ns")
    windows = cycle_windows(time, clock, level, first_rise, period, len(cycles))

    # reads
    held = np.array(sequence["q_start"], dtype=bool)
    notes = []
    bits_ok = 0
    reads_failed = 0
    accesses = []
    energies = []
    drops = []
    differentials = []
    peaks = []
    reads = expected_reads(sequence["preset"], cycles)
    for number, (cycle, address, expected) in enumerate(reads):
        start, stop = windows[cycle]
        sampled = np.array([level_at(time, values, stop) > level for values in outputs])
        toggled = [crossings(time, values, level, start, stop).size > 0 for values in outputs]
        good = judge_read(expected, held, sampled, toggled)

        bits_ok += int(good.sum())
        reads_failed += int(not good.all())
        for bit in np.nonzero(~good)[0]:
            row, column = cell_of(address, bit)
            note = "" if sampled[bit] != expected[bit] else " (no transition)"
            notes.append(f"miss: read {number} word {address} bit {bit} row {row} column {column} "
                         f"expected {expected[bit]} got {int(sampled[bit])}{note}")

        accesses.append(access_time(time, outputs, level, start, stop))
        energies.append(cycle_energy(time, supply, vdd, start, stop))
        drops.append(largest_drop(time, bitlines, vdd, start, stop))
        differentials.append(read_differential(time, sae, level, dl, dlb, expected, start, stop))
        if np.isnan(differentials[-1]):
            notes.append(f"miss: read {number} word {address}, sae did not rise")
        peaks.append(peak(time, wordlines[cell_of(address, 0)[0]], start, stop) / vdd)
        held = sampled

    figures = {"bits_ok": bits_ok, "reads_failed": reads_failed}

    # far cell writes
    if "far_cell" in sequence:
        row, column = sequence["far_cell"]
        flips = far_writes(sequence["preset"], cycles, (row, column))
        if not flips:
            raise ValueError(f"no write in the sequence flips the far cell at row {row} column {column}")
        cell = f"v(xdut.xarr.xr{row}_c{column}"
        delays, margins = flip_timing(time, clock, level, vector(raw, cell + ".q)"),
                                      vector(raw, cell + ".qb)"), windows, flips)
        stuck = [cycle for (cycle, _), delay in zip(flips, delays) if np.isnan(delay)]
        for cycle in stuck:
            notes.append(f"miss: far cell did not flip in write cycle {cycle}")
        if not stuck:
            worst, delay = pick_worst(delays)
            figures["far_flip_ns"] = delay * 1e9
            _, margin = pick_worst(margins, larger_is_worse=False)
            figures["far_flip_margin_ns"] = margin * 1e9
            notes.append(f"latest far cell flip: write cycle {flips[worst][0]}")

    if not reads:
        return figures, notes
    if np.isnan(accesses).all():
        notes.append("no access: Q moved in no read")
    else:
        worst, access = pick_worst(accesses)
        figures["t_access_ns"] = access * 1e9
        notes.append(f"worst access: read {worst} word {reads[worst][1]}")
    figures["e_read_pj"] = float(np.mean(energies)) * 1e12
    figures["bl_swing_mv"] = max(drops) * 1e3
    if not np.isnan(differentials).any():
        worst, differential = pick_worst(differentials, larger_is_worse=False)
        figures["dl_diff_min_mv"] = differential * 1e3
        notes.append(f"smallest dl differential at sae: read {worst} word {reads[worst][1]}")
    worst, lowest = pick_worst(peaks, larger_is_worse=False)
    figures["wl_peak_pct"] = lowest * 100
    notes.append(f"lowest read wordline peak: read {worst} word {reads[worst][1]}")
    return figures, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sequence_file = Path(argv[0]) if argv else SEQUENCE
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("array_post: SIGNOFF_DIR is not set")
    try:
        sequence, period, first_rise = load_sequence(sequence_file)
        raw = read_raw(folder / "array.raw")
        figures, notes = measure(raw, sequence, period, first_rise)
    except (RawError, ValueError) as error:
        sys.exit(f"array_post: {error}")

    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
