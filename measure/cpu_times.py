"""Prints the CPU time of every run that signoff left in a build folder: ngspice's
analysis time for a deck, and the whole CPU time that a command bench reports."""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
COMMAND = re.compile(r"^cpu time: ([0-9.]+) s", re.MULTILINE)


def analysis_seconds(log):
    found = PATTERN.findall(log.read_text(errors="replace"))
    return sum(float(value) for value in found) if found else None


def command_seconds(log):
    found = COMMAND.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def collect(root):
    times = defaultdict(list)
    missing = defaultdict(int)
    logs = [(log, analysis_seconds) for log in Path(root).glob("*/spec/*/*/run.log")]
    logs += [(log, command_seconds) for log in Path(root).glob("*/spec/*/*/command.log")]
    for log, reader in sorted(logs):
        bench = f"{log.parts[-5]} {log.parts[-3]}"
        seconds = reader(log)
        if seconds is None:
            missing[bench] += 1
        else:
            times[bench].append(seconds)
    return times, missing


def main(argv):
    root = argv[1] if len(argv) > 1 else "build/signoff"
    times, missing = collect(root)
    if not times and not missing:
        print(f"no ngspice run logs under {root}", file=sys.stderr)
        return 1
    print(f"{'configuration and bench':40} {'runs':>5} {'cpu s':>9} {'longest s':>10}")
    total = 0.0
    for bench in sorted(set(times) | set(missing)):
        values = times.get(bench, [])
        total += sum(values)
        longest = max(values) if values else 0.0
        line = f"{bench:40} {len(values):5d} {sum(values):9.1f} {longest:10.1f}"
        if missing.get(bench):
            line += f"  ({missing[bench]} runs printed no time)"
        print(line)
    print(f"{'total':40} {'':5} {total:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
