"""Self-test bench: runs the March C- controller against the behavioural view in Icarus and
prints failures and reset_unknowns."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.bist import reference

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["rtl/eldcol.sv", "rtl/eldcol_bist.sv"]
MODES = (0, 1)

KINDS = {
    "stuck": 1,
    "no_rise": 2,
    "no_fall": 3,
    "coupling_set": 4,
    "coupling_invert": 5,
    "coupling_state": 6,
    "row_alias": 7,
    "no_access": 8,
}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Fault:
    name: str
    kind: str
    victim: tuple = (0, 0)
    aggressor: tuple = (0, 0)
    trigger: int = 0
    value: int = 0

    def line(self):
        return " ".join(str(field) for field in (
            self.name, KINDS[self.kind], *self.victim, *self.aggressor, self.trigger, self.value))


def cell(row, column):
    """Word and bit of the cell in array coordinates: row A[4:1], column 2 * bit + A[0]."""
    return 2 * row + column % 2, column // 2


def row(number):
    return 2 * number, 0


# Couplings are between physical neighbours: across the A[0] pair in one row,
# or in the same column of the next row. trigger is the aggressor's value after
# the transition that couples (coupling_set, coupling_invert) or the state
# that forces the victim (coupling_state).
MARCH_FAULTS = [
    Fault("stuck_at_0_r3_c6", "stuck", cell(3, 6), value=0),
    Fault("stuck_at_1_r12_c9", "stuck", cell(12, 9), value=1),
    Fault("no_rise_r5_c0", "no_rise", cell(5, 0)),
    Fault("no_fall_r10_c15", "no_fall", cell(10, 15)),
    Fault("row_rise_sets_0_r7_c4_to_c5", "coupling_set", cell(7, 5), cell(7, 4), trigger=1, value=0),
    Fault("row_fall_sets_1_r2_c3_to_c4", "coupling_set", cell(2, 4), cell(2, 3), trigger=0, value=1),
    Fault("row_rise_inverts_r11_c8_to_c9", "coupling_invert", cell(11, 9), cell(11, 8), trigger=1),
    Fault("row_state_0_sets_1_r6_c7_to_c6", "coupling_state", cell(6, 6), cell(6, 7), trigger=0, value=1),
    Fault("column_rise_sets_1_r8_to_r9_c10", "coupling_set", cell(9, 10), cell(8, 10), trigger=1, value=1),
    Fault("column_fall_sets_0_r9_to_r8_c11", "coupling_set", cell(8, 11), cell(9, 11), trigger=0, value=0),
    Fault("column_fall_inverts_r14_to_r13_c1", "coupling_invert", cell(13, 1), cell(14, 1), trigger=0),
    Fault("column_state_1_sets_0_r0_to_r1_c12", "coupling_state", cell(1, 12), cell(0, 12), trigger=1, value=0),
    Fault("alias_rows_2_3", "row_alias", row(2), row(3)),
    Fault("alias_rows_4_12", "row_alias", row(4), row(12)),
    Fault("no_access_word_0", "no_access", (0, 0)),
    Fault("no_access_word_13", "no_access", (13, 0)),
    Fault("no_access_word_31", "no_access", (31, 0)),
]

CHECKERBOARD_FAULTS = [
    Fault("stuck_at_0_r3_c7", "stuck", cell(3, 7), value=0),
    Fault("stuck_at_1_r12_c9", "stuck", cell(12, 9), value=1),
    Fault("alias_rows_2_3", "row_alias", row(2), row(3)),
    Fault("alias_rows_4_12", "row_alias", row(4), row(12)),
    Fault("no_access_word_13", "no_access", (13, 0)),
]

FAULTS = {0: MARCH_FAULTS, 1: CHECKERBOARD_FAULTS}

# faults that the controller misses, with the reason, printed and not counted
MISSES = {
    (1, "alias_rows_4_12"): "rows 4 and 12 hold the same phase of the checkerboard, "
                            "so the checkerboard alone cannot tell them apart",
}

RESET_RUNS = [(mode, q) for mode in MODES for q in ("view", "unknown")]


def pairs(tokens, line):
    if len(tokens) % 2:
        raise BenchError(f"garbled line: {line}")
    result = {}
    for name, value in zip(tokens[::2], tokens[1::2]):
        try:
            result[name] = int(value)
        except ValueError:
            raise BenchError(f"garbled line: {line}") from None
    return result


def fields(found, names, line):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"line lacks {', '.join(missing)}: {line}")
    return found


def parse_bench(text, mode):
    """Reads the bench log of one mode: its clean run, its fault runs and its read sweep."""
    clean = sweep = None
    faults = {}
    notes = []
    ended = False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "clean":
            clean = fields(pairs(tokens[1:], line),
                           ("mode", "steps", "reads", "mismatches", "q", "pattern", "done", "fail"), line)
        elif tokens[0] == "fault":
            if len(tokens) < 2 or tokens[1] in faults:
                raise BenchError(f"garbled or repeated line: {line}")
            faults[tokens[1]] = fields(pairs(tokens[2:], line), ("mode", "done", "fail", "mismatches"), line)
        elif tokens[0] == "sweep":
            sweep = fields(pairs(tokens[1:], line), ("mode", "reads", "flagged", "done"), line)
        elif tokens[0] == "end":
            ended = fields(pairs(tokens[1:], line), ("mode",), line)["mode"] == mode
        elif tokens[0] in ("mismatch", "missed"):
            notes.append(line)
    if clean is None or sweep is None or not ended:
        raise BenchError(f"bench log of mode {mode} lacks its clean, sweep or end line")
    for found in [clean, sweep, *faults.values()]:
        if found["mode"] != mode:
            raise BenchError(f"bench log of mode {mode} holds a line of mode {found['mode']}")
    return clean, faults, sweep, notes


def bench_failures(mode, clean, faults, sweep):
    """Counts the failures of one mode and returns them with the lines of the report."""
    lines = []
    commands = reference.commands(mode == 1)
    reads = sum(1 for step in commands if not step[1])
    if clean["steps"] != len(commands) or clean["reads"] != reads or sweep["reads"] != reads:
        raise BenchError(f"mode {mode}: the bench read a reference of {clean['steps']} steps, "
                         f"not {len(commands)}")

    failures = clean["mismatches"] + clean["q"] + clean["pattern"]
    failures += (not clean["done"]) + clean["fail"]
    lines.append(f"mode {mode} fault-free: {len(commands)} commands, {reads} reads, "
                 f"{clean['mismatches']} mismatches, {clean['q']} Q errors, "
                 f"{clean['pattern']} pattern errors, done {clean['done']}, fail {clean['fail']}")

    for fault in FAULTS[mode]:
        found = faults.pop(fault.name, None)
        if found is None:
            raise BenchError(f"mode {mode}: no result for fault {fault.name}")
        listed = MISSES.get((mode, fault.name))
        failures += (not found["done"]) + found["mismatches"]
        if found["fail"]:
            verdict = "caught" + (" (listed as a miss)" if listed else "")
        elif listed:
            verdict = f"missed, listed: {listed}"
        else:
            verdict = "MISSED"
            failures += 1
        lines.append(f"mode {mode} fault {fault.name}: {verdict}"
                     + ("" if found["done"] else ", no done")
                     + (f", {found['mismatches']} mismatches" if found["mismatches"] else ""))
    if faults:
        raise BenchError(f"mode {mode}: results for unknown faults {', '.join(faults)}")

    failures += (sweep["reads"] - sweep["flagged"]) + (sweep["reads"] - sweep["done"])
    lines.append(f"mode {mode} reads compared before done: {sweep['flagged']} of {sweep['reads']}")
    return failures, lines


def parse_view(text):
    """Reads the log of the view's own checks: the line of counts and any mismatch lines."""
    found = None
    notes = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens[:2] == ["view", "checks"]:
            found = fields(pairs(tokens[1:], line), ("checks", "errors"), line)
        elif tokens[:2] == ["view", "mismatch"]:
            notes.append(line)
    if found is None or found["checks"] == 0:
        raise BenchError("view log lacks its line of checks")
    return found, notes


def parse_reset(text, mode, q):
    found = None
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "reset":
            if len(tokens) < 5 or tokens[3] != "q":
                raise BenchError(f"garbled line: {line}")
            found = fields(pairs(tokens[1:3] + tokens[5:], line),
                           ("mode", "edges", "unknown_bits", "done"), line)
            found["q"] = tokens[4]
    if found is None or found["mode"] != mode or found["q"] != q:
        raise BenchError(f"reset log of mode {mode} with q {q} lacks its result line")
    if found["edges"] == 0:
        raise BenchError(f"reset run of mode {mode} with q {q} checked no edge")
    return found


def run(command, log):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    folder = args.out or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --out")
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"missing tool: {tool}")

        # compile
        bench = folder / "bench.vvp"
        reset = folder / "reset.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", bench, *SOURCES, "benches/bist/bench.sv"],
            folder / "compile_bench.log")
        run(["iverilog", "-g2012", "-Wall", "-o", reset, *SOURCES, "benches/bist/reset.sv"],
            folder / "compile_reset.log")
        view = folder / "view.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", view, SOURCES[0], "benches/bist/view.sv"],
            folder / "compile_view.log")

        # the view alone
        found, report = parse_view(run(["vvp", "-n", view], folder / "view.log"))
        failures = found["errors"]
        report.append(f"view: {found['checks']} checks, {found['errors']} errors")

        # the controller against the view, its faults and its read sweep
        for mode in MODES:
            sequence = folder / f"reference_{mode}.hex"
            faults = folder / f"faults_{mode}.txt"
            reference.write(sequence, mode == 1)
            faults.write_text("".join(fault.line() + "\n" for fault in FAULTS[mode]))
            text = run(["vvp", "-n", bench, f"+reference={sequence}", f"+faults={faults}",
                        f"+checkerboard_only={mode}"], folder / f"bench_{mode}.log")
            clean, found, sweep, notes = parse_bench(text, mode)
            counted, lines = bench_failures(mode, clean, found, sweep)
            failures += counted
            report += notes + lines

        # reset from the power-up state
        unknowns = 0
        for mode, q in RESET_RUNS:
            plusargs = [f"+checkerboard_only={mode}"] + (["+q_unknown"] if q == "unknown" else [])
            text = run(["vvp", "-n", reset, *plusargs], folder / f"reset_{mode}_{q}.log")
            found = parse_reset(text, mode, q)
            unknowns += found["unknown_bits"]
            failures += not found["done"]
            report.append(f"mode {mode} reset, {'q from the view' if q == 'view' else 'q held unknown'}: "
                          f"{found['unknown_bits']} unknown output bits over {found['edges']} edges, "
                          f"done {found['done']}")
    except (BenchError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in report:
        print(line)
    print(f"cpu time: {usage.ru_utime + usage.ru_stime:.2f} s, simulations and compiles")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
