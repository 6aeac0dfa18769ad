import json
import os
import sys
from pathlib import Path

import numpy as np

from measure.array_post import cycle_energy, cycle_windows, vector
from measure.rawfile import RawError, read_raw

RECORD = Path("benches/energy_sequence.json")


def load_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read record ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: garbled record ({error})") from error

    try:
        period = float(record["period_ns"]) * 1e-9
        first_rise = float(record["first_rise_ns"]) * 1e-9
        count = len(record["cycles"])
        measured = [int(cycle) for cycle in record["measured"]]
        meters = dict(record["meters"])
        for key in ("vdd_node", "supply", "raw"):
            if not isinstance(record[key], str):
                raise ValueError(f"{key} is not a name")
        if not all(isinstance(meter, str) for meter in meters.values()):
            raise ValueError("a meter is not a name")
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: garbled record ({error!r})") from error
    if not meters or not measured or period <= 0:
        raise ValueError(f"{path}: record needs meters, measured cycles and a positive period")
    if not all(0 <= cycle < count for cycle in measured):
        raise ValueError(f"{path}: measured cycles {measured} lie outside the {count} cycles")
    if any(record["cycles"][cycle].get("op") != "read" for cycle in measured):
        raise ValueError(f"{path}: a measured cycle is not a read")
    return record, period, first_rise


def measure(raw, record, period, first_rise):
    missing = [f"{kind} ({meter})" for kind, meter in record["meters"].items() if f"i({meter})" not in raw]
    if missing:
        raise ValueError("no current in raw file for the meter of " + ", ".join(missing))

    time = vector(raw, "time")
    clock = vector(raw, "v(clk)")
    vdd = float(np.median(vector(raw, f"v({record['vdd_node']})")))
    supply = vector(raw, f"i({record['supply']})")
    currents = {kind: vector(raw, f"i({meter})") for kind, meter in record["meters"].items()}

    # coverage
    count = len(record["cycles"])
    end = first_rise + count * period
    if time[-1] < end - 1e-3 * period:
        raise ValueError(f"time axis ends at {time[-1] * 1e9:.3f} ns, cycles need {end * 1e9:.3f} ns")
    windows = cycle_windows(time, clock, vdd / 2, first_rise, period, count)
    windows = [windows[cycle] for cycle in record["measured"]]

    # a meter's current flows into its block, the supply's out of its positive node
    figures = {}
    for kind, current in currents.items():
        energies = [cycle_energy(time, -current, vdd, start, stop) for start, stop in windows]
        figures[f"energy_{kind}_pj"] = float(np.mean(energies)) * 1e12
    parts = sum(figures.values())
    total = float(np.mean([cycle_energy(time, supply, vdd, start, stop) for start, stop in windows])) * 1e12
    if total <= 0:
        raise ValueError(f"the supply {record['supply']} delivered {total:.4f} pJ per read")
    figures["energy_sum_pj"] = parts
    figures["energy_total_pj"] = total
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    record_file = Path(argv[0]) if argv else RECORD
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        sys.exit("energy_post: SIGNOFF_DIR is not set")
    try:
        record, period, first_rise = load_record(record_file)
        raw = read_raw(folder / record["raw"])
        figures = measure(raw, record, period, first_rise)
    except (RawError, ValueError) as error:
        sys.exit(f"energy_post: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
