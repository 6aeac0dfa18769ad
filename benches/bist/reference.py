"""Reference command sequence of the self-test, typed out from the March C- element list."""

import sys
from pathlib import Path

WORDS = 32

# March C-, with the two elements of either order stepped up first and down last
MARCH_C_MINUS = [
    ("up", ["w0"]),
    ("up", ["r0", "w1"]),
    ("up", ["r1", "w0"]),
    ("down", ["r0", "w1"]),
    ("down", ["r1", "w0"]),
    ("down", ["r0"]),
]


def background(address):
    """Word that stands for a logical 0: all ones in the odd words."""
    return 0xFF if address & 1 else 0x00


def checkerboard(address):
    """0xFF where A[1] xor A[0] is 0, which alternates every cell with its neighbours."""
    return 0x00 if (address >> 1 ^ address) & 1 else 0xFF


def march_order(direction):
    order = list(range(WORDS))
    return order if direction == "up" else order[::-1]


def checkerboard_order():
    """0, 1, 3, 2, 4, 5, 7, 6, ... so that every read expects the inverse of the one before."""
    return [(count & ~3) | ((count & 3) ^ (count & 3) >> 1) for count in range(WORDS)]


def commands(checkerboard_only):
    """(element, write, address, data) of every command; data is the expected word of a read."""
    steps = []
    if not checkerboard_only:
        for element, (direction, operations) in enumerate(MARCH_C_MINUS):
            for address in march_order(direction):
                for operation in operations:
                    word = background(address) ^ (0xFF if operation[1] == "1" else 0x00)
                    steps.append((element, operation[0] == "w", address, word))
    for element, write in ((6, True), (7, False)):
        for address in checkerboard_order():
            steps.append((element, write, address, checkerboard(address)))
    return steps


def write(path, checkerboard_only):
    lines = [f"// typed out by benches/bist/reference.py, checkerboard_only {int(checkerboard_only)}",
             "// element, write, address, data"]
    for element, is_write, address, data in commands(checkerboard_only):
        lines.append(f"{element:x}_{int(is_write):x}_{address:02x}_{data:02x}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1], sys.argv[2] == "1")
