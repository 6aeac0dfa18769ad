"""Prints the count, mean and sigma of each analog figure over the mismatch samples
that a signoff run left, for each bench and condition, with the distance of the
mean from the figure's floor in sigmas."""

import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/eldcol.toml"

# analog figures read from each sample's log
FIGURES = {
    "column": ["bl_diff_mv", "sense_margin_ps"],
    "offset": ["offset_mv"],
}
SAMPLE = re.compile(r"^(?P<condition>.+)_sample_(?P<sample>\d+)$")


def spec_rows(path):
    data = tomllib.loads(Path(path).read_text())
    included = data.get("include", [])
    rows = []
    for child in [included] if isinstance(included, str) else included:
        rows += spec_rows(ROOT / child)
    return rows + list(data.get("spec", []))


def floors(path=CONFIG):
    """The highest floor that a plain row of the configuration holds each figure to."""
    out = {}
    for row in spec_rows(path):
        if row.get("min") is not None and not row.get("statistic") and not row.get("stretch"):
            out[row["figure"]] = max(out.get(row["figure"], row["min"]), row["min"])
    return out


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines '{name} = ...'")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]}")
    return value


def collect(root):
    """Values of each bench, condition and figure, over the sample folders under root."""
    values = defaultdict(list)
    errors = []
    for bench, names in FIGURES.items():
        for folder in sorted(Path(root).glob(f"spec/{bench}/*_sample_*")):
            match = SAMPLE.match(folder.name)
            if not match:
                continue
            log = folder / "run.log"
            try:
                text = log.read_text(errors="replace")
                found = {name: figure(text, name) for name in names}
            except (OSError, ValueError) as error:
                errors.append(f"{log}: {error}")
                continue
            for name, value in found.items():
                values[(bench, match["condition"], name)].append(value)
    return values, errors


def summary(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1)) if count > 1 else float("nan")
    return count, mean, sigma, min(values), max(values)


def rows(values):
    held = floors()
    out = []
    for (bench, condition, name), found in sorted(values.items()):
        count, mean, sigma, least, greatest = summary(found)
        floor = held.get(f"{bench}.{name}")
        distance = (mean - floor) / sigma if floor is not None and sigma > 0 else None
        out.append((bench, condition, name, count, mean, sigma, least, greatest, floor, distance))
    return out


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/eldcol")
    values, errors = collect(root)
    for error in errors:
        print(error, file=sys.stderr)
    if not values:
        print(f"no mismatch samples of {', '.join(FIGURES)} under {root}/spec", file=sys.stderr)
        return 1
    print(f"{'bench':7} {'condition':28} {'figure':16} {'count':>5} {'mean':>9} {'sigma':>8} "
          f"{'least':>9} {'greatest':>9} {'floor':>6} {'sigmas':>7}")
    for bench, condition, name, count, mean, sigma, least, greatest, floor, distance in rows(values):
        print(f"{bench:7} {condition:28} {name:16} {count:5d} {mean:9.2f} {sigma:8.2f} {least:9.2f} "
              f"{greatest:9.2f} {'' if floor is None else f'{floor:g}':>6} "
              f"{'' if distance is None else f'{distance:.1f}':>7}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
