"""Prints, for each bench of a signoff run, whether its decks held the extracted slice."""

import sys
from collections import defaultdict
from pathlib import Path

MARK = "* column_slice, extracted by Magic"
# benches that must not hold the slice: the amplifier alone on its schematic,
# and the self-test controller's logic bench and flow, which hold no circuit
WITHOUT_SLICE = {"headroom", "noise", "bist", "flow"}


def sources(root):
    found = defaultdict(lambda: [0, 0])
    for cells in sorted(Path(root).glob("spec/*/*/cells.spice")):
        bench = cells.parts[-3]
        text = cells.read_text(errors="replace")
        found[bench][0] += 1
        found[bench][1] += MARK in text.splitlines()
    return found


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff/eldcol")
    found = sources(root)
    if not found:
        print(f"no run decks under {root}/spec", file=sys.stderr)
        return 1
    status = 0
    print(f"{'bench':10} {'runs':>5} {'extracted slice':>16}")
    for bench, (runs, extracted) in sorted(found.items()):
        print(f"{bench:10} {runs:5d} {extracted:16d}")
        wanted = 0 if bench in WITHOUT_SLICE else runs
        if extracted != wanted:
            print(f"{bench}: {extracted} of {runs} runs held the extracted slice, expected {wanted}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
