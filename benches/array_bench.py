"""Types out the whole-macro benches and their sequence files.

array: the physical checkerboard written over its inverse and read back.
unique: 32 address-derived words, all different, in which no two bit positions carry
the same sequence, so an aliased row or a swapped data bit shows as a miss.
"""

import json
from pathlib import Path

PERIOD_NS = 5.0
FIRST_RISE_NS = 2.5
EDGE_NS = 0.02
ROWS = 16
COLUMNS = 16
BITS = 8


def word_data(address):
    """0xFF where A[1] xor A[0] is 0, else 0x00."""
    return 0xFF if ((address >> 1) ^ address) & 1 == 0 else 0x00


def read_order():
    """0, 1, 3, 2, 4, 5, 7, 6, ..., so every read toggles all of Q."""
    order = []
    for base in range(0, 32, 4):
        order += [base, base + 1, base + 3, base + 2]
    return order


def write_order():
    """The read order with the last pair swapped, so the last write is word 31
    and the first read, word 0, moves every address bit right after a write."""
    order = read_order()
    order[-2:] = [30, 31]
    return order


def unique_data(address):
    """All 32 words differ, and so do the eight bit sequences and their complements."""
    return (3 * address + 0x23) & 0xFF


def sequence(data):
    cycles = [{"op": "write", "address": a, "data": data(a)} for a in write_order()]
    cycles += [{"op": "read", "address": a, "data": data(a)} for a in read_order()]
    return cycles


def inverse_preset(data):
    """Every cell starts opposite to what the sequence writes into it."""
    cells = [[0] * COLUMNS for _ in range(ROWS)]
    for address in range(32):
        for bit in range(BITS):
            cells[address >> 1][2 * bit + (address & 1)] = 1 - ((data(address) >> bit) & 1)
    return cells


def pwl(levels, name):
    """Levels change at each falling clock edge, with sharp edges."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        t = FIRST_RISE_NS + (k - 0.5) * PERIOD_NS
        points += [(t, levels[k - 1]), (t + EDGE_NS, levels[k])]
    body = " ".join(f"{t:g}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"v{name} {name}_s 0 pwl({body})"


def deck(title, cycles, preset, q_start):
    stop_ns = FIRST_RISE_NS + len(cycles) * PERIOD_NS
    out = []
    add = out.append
    add(title)
    add(".include $ROOT/spice/array.spice")
    add(".include $ROOT/spice/column_slice.spice")
    add(".include $ROOT/spice/eldcol.spice")
    add("")
    add("* supplies, the macro apart from its drivers and loads")
    add("vmacro vdd 0 {vdd}")
    add("vio vio 0 {vdd}")
    add("")
    add("* clock, high for the first half of each cycle")
    add(f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_NS}n {EDGE_NS}n "
        f"{PERIOD_NS / 2 - EDGE_NS}n {PERIOD_NS}n)")
    add("xbclk clk_s 0 0 vio vio clk sky130_fd_sc_hd__buf_4")
    add("")
    add("* inputs, changed at the falling edge")
    pins = {"ce": [1] * len(cycles), "we": [1 if c["op"] == "write" else 0 for c in cycles]}
    for n in range(5):
        pins[f"a{n}"] = [(c["address"] >> n) & 1 for c in cycles]
    for i in range(BITS):
        pins[f"d{i}"] = [(c["data"] >> i) & 1 if c["op"] == "write" else 0 for c in cycles]
    for name, levels in pins.items():
        add(pwl(levels, name))
        add(f"xb{name} {name}_s 0 0 vio vio {name} sky130_fd_sc_hd__buf_2")
    add("")
    add("* macro and q loads")
    ports = (["clk", "ce", "we"] + [f"a{n}" for n in range(5)]
             + [f"d{i}" for i in range(BITS)] + [f"q{i}" for i in range(BITS)])
    add("xdut " + " ".join(ports) + " vdd 0 eldcol")
    for i in range(BITS):
        add(f"xload{i} q{i} 0 0 vio vio qn{i} sky130_fd_sc_hd__inv_4")
    add("")
    add("* cells preset to the inverse pattern, q at the complement of the first read")
    for r, row in enumerate(preset):
        nodes = []
        for c, value in enumerate(row):
            cell = f"xdut.xarr.xr{r}_c{c}"
            high, low = ("q", "qb") if value else ("qb", "q")
            nodes.append(f"v({cell}.{high})={{vdd}} v({cell}.{low})=0")
        add(".ic " + " ".join(nodes))
    levels = {0: ("0", "{vdd}"), 1: ("{vdd}", "0")}
    add(".ic " + " ".join(f"v(xdut.xout{i}.qa)={levels[q][0]} v(xdut.xout{i}.qb)={levels[q][1]}"
                          for i, q in enumerate(q_start)))
    add("")
    saved = ["v(clk)", "v(vdd)", "i(vmacro)"] + [f"v(q{i})" for i in range(BITS)]
    saved += [f"v(xdut.bl{c}) v(xdut.blb{c})" for c in range(COLUMNS)]
    saved += ["v(xdut.wle)", "v(xdut.sae)", "v(xdut.pcb)", "v(xdut.wl0)", "v(xdut.wl1)",
              "v(xdut.dl0)", "v(xdut.dlb0)", "v(xdut.y0)", "v(xdut.yb0)"]
    add(".save " + " ".join(saved))
    add(f".tran 50p {stop_ns:g}n 0 0.5n")
    add(".control")
    add("set filetype=binary")
    add("run")
    add("write array.raw " + " ".join(saved))
    add("rusage time")
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


BENCHES = {
    "array": ("eldcol array bench, checkerboard written over its inverse and read back", word_data),
    "unique": ("eldcol unique-word bench, address-derived words written and read back", unique_data),
}


def main():
    here = Path(__file__).parent
    for name, (title, data) in BENCHES.items():
        cycles = sequence(data)
        preset = inverse_preset(data)
        first = data(read_order()[0])
        q_start = [1 - ((first >> bit) & 1) for bit in range(BITS)]
        (here / f"{name}.sp").write_text(deck(title, cycles, preset, q_start))
        (here / f"{name}_sequence.json").write_text(json.dumps({
            "generator": "benches/array_bench.py",
            "period_ns": PERIOD_NS,
            "first_rise_ns": FIRST_RISE_NS,
            "vdd_node": "vdd",
            "supply": "vmacro",
            "preset": preset,
            "q_start": q_start,
            "cycles": cycles,
        }, indent=1) + "\n")


if __name__ == "__main__":
    main()
