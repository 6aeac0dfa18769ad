"""Decks of the model bench, each on the kit's header and the cell netlist that signoff gives."""

import importlib.util
import re
from pathlib import Path

import numpy as np

from . import bitline

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def macro_generator():
    return load("eldcol_netlist", "spice/eldcol.py")


def column_bench():
    return load("column_bench", "benches/column_bench.py")


COLUMN = column_bench()
ROWS = 16
COLUMNS = 16
READ_ROW = ROWS - 1

# reads of the column bench: column, the side that the selected cell pulls down,
# the side that the 15 cells of opposite data leak from, and the clock edge
READS = {
    "read0": {"column": 0, "falling": "bl", "leaking": "blb", "edge": 1e-9 * COLUMN.FIRST_EDGE_NS},
    "read1": {"column": 1, "falling": "blb", "leaking": "bl", "edge": 1e-9 * COLUMN.SECOND_EDGE_NS},
}

NODES = bitline.NODES
FALLING = tuple(NODES[n] for n in bitline.FALLING)

# cell table, bitline and wordline steps
CELL_STEP_BL = 0.05
CELL_STEP_WL = 0.05
# the pull-down's gate is raised by this much to find its threshold sensitivity
PULL_DOWN_STEP = 0.02

# capacitance runs, read-side levels below VDD and the ac frequency
CAP_LEVELS = (0.0, 0.45, 0.9)
AC_FREQUENCY = 1e6
WORDLINE_LEVELS = 19

# timing run, stop and step ceiling. The run ends early once sae has risen past
# SAE_RISEN in the second read, since nothing later is read from it.
TIMING_STOP = READS["read1"]["edge"] + 3.5e-9
TIMING_STEP = 20e-12
SAE_RISEN = 1.2


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def cell_ports(low_side, bitline, other, wordline, supply):
    """bitcell ports with its low (0) node on low_side, driven from bitline."""
    bl, blb = (bitline, other) if low_side == "bl" else (other, bitline)
    return f"{bl} {blb} {wordline} {supply} 0 bitcell"


def cell_nodeset(instance, low_side, supply):
    low, high = ("q", "qb") if low_side == "bl" else ("qb", "q")
    return f".nodeset v({instance}.{low})=0 v({instance}.{high})={supply}"


def cells(header, netlist, vdd, tag):
    """Cell current, leakage and wordline coupling at one supply.

    The sweep of the read cells is run twice, the second time with their supply
    raised, which raises the gate of the conducting pull-down alone. Both sweeps
    hold the same devices, so under mismatch they differ by the pull-down's gate.
    """
    out = head(f"eldcol model cells at {vdd:g} V", header, netlist)
    add = out.append
    add("vdd vdd 0 {vdd}")
    add("vcell vdd_cell 0 {vdd}")
    add("")

    add("* cells on the swept bitline vbl, the other bitline at the precharge level")
    add("vbl bl_swept 0 {vdd}")
    add("vwl wl_swept 0 {vdd}")
    nodesets = []
    for read, spec in READS.items():
        side = spec["falling"]
        cell = f"cell_{read}"
        add(f"vi_{cell} bl_swept n_{cell} 0")
        add(f"x{cell} " + cell_ports(side, f"n_{cell}", "vdd", "wl_swept", "vdd_cell"))
        nodesets.append(cell_nodeset(f"x{cell}", side, vdd))
        # an unselected cell of opposite data, its low node on the leaking side
        leak = f"leak_{read}"
        add(f"vi_{leak} bl_swept n_{leak} 0")
        add(f"x{leak} " + cell_ports(spec["leaking"], f"n_{leak}", "vdd", "0", "vdd"))
        nodesets.append(cell_nodeset(f"x{leak}", spec["leaking"], vdd))
    add("")

    add("* wordline coupling, a cell holding 0 with its wordline on vwc")
    add("vwc wl_coupling 0 0")
    add(f"vc_wl_read bl_wc 0 {vdd - 0.1:.6g}")
    add("vc_wl_ref blb_wc 0 {vdd}")
    add("xwc bl_wc blb_wc wl_coupling vdd 0 bitcell")
    nodesets.append(cell_nodeset("xwc", "bl", vdd))
    add("")
    out += nodesets
    add("")

    omega = 2 * np.pi * AC_FREQUENCY
    sweep = f"dc vbl 0 {vdd + 0.1:.6g} {CELL_STEP_BL} vwl 0 {vdd:.6g} {CELL_STEP_WL}"
    vectors = " ".join(f"i(vi_{kind}_{read})" for read in READS for kind in ("cell", "leak"))
    add(".control")
    add(sweep)
    add(f"wrdata cells_{tag}.txt v(wl_swept) {vectors}")
    add(f"alter vcell = {vdd + PULL_DOWN_STEP:.6g}")
    add(sweep)
    add(f"wrdata raised_{tag}.txt v(wl_swept) {vectors}")
    add(f"alter vcell = {vdd:.6g}")
    add("alter @vwc[acmag] = 1")
    for k, level in enumerate(np.linspace(0, vdd, WORDLINE_LEVELS)):
        add(f"alter vwc = {level:.6g}")
        add(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
        for node in ("read", "ref"):
            add(f"let c_value = -imag(i(vc_wl_{node}))/{omega:.10g}")
            add(f'echo "wlc_{node}_{k} = $&c_value"')
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def capacitance(header, netlist, vdd):
    """Capacitance and conductance matrices of the six nodes of each read, from ac runs."""
    macro = macro_generator()
    out = head(f"eldcol model capacitances at {vdd:g} V", header, netlist)
    add = out.append
    add("vdd vdd 0 {vdd}")
    add("")
    add("* both columns of 16 cells, the slice, the write driver and the wire loads,")
    add("* all wordlines low, every node of the read on a source of its own")
    nodesets = []
    bitline_wire = macro.WIRE["bitline"]
    coupling = macro.COUPLING["bitline"]
    for read, spec in READS.items():
        p = f"{read}_"
        select, select_b = ("0", "vdd") if spec["column"] == 0 else ("vdd", "0")
        lines = [f"{p}bl0", f"{p}blb0", f"{p}bl1", f"{p}blb1", f"{p}bl2"]
        for node in lines + [f"{p}dl", f"{p}dlb"]:
            add(f"vc_{node} {node} 0 {{vdd}}")
        for column in (0, 1):
            for row in range(ROWS):
                stored_one = (column == 1) == (row == READ_ROW)
                instance = f"xc_{p}r{row}_c{column}"
                add(f"{instance} {p}bl{column} {p}blb{column} 0 vdd 0 bitcell")
                nodesets.append(cell_nodeset(instance, "blb" if stored_one else "bl", vdd))
        add(f"xc_{p}slice {p}bl0 {p}blb0 {p}bl1 {p}blb1 {p}dl {p}dlb vdd {select} {select_b} 0 "
            f"{p}vbias {p}y {p}yb vdd 0 column_slice")
        add(f"xc_{p}bias {p}vbias vdd 0 sa_bias")
        add(f"xc_{p}wd {p}dl {p}dlb 0 vdd 0 0 write_driver")
        for node in lines[:4]:
            add(f"cw_{node} {node} 0 {bitline_wire}f")
        for left, right in zip(lines, lines[1:]):
            add(f"cc_{left}_{right} {left} {right} {coupling}f")
    add("")
    out += nodesets
    add("")

    # the matrix is symmetric, so the falling nodes are driven at every level and
    # the others, which stay near the precharge level, at the first only
    omega = 2 * np.pi * AC_FREQUENCY
    add(".control")
    for k, level in enumerate(CAP_LEVELS):
        for read in READS:
            node_of = _read_nodes(read)
            for node in FALLING:
                add(f"alter vc_{node_of[node]} = {vdd - level:.6g}")
        driven_nodes = NODES if k == 0 else FALLING
        for driven in driven_nodes:
            j = NODES.index(driven)
            for read in READS:
                node_of = _read_nodes(read)
                for node in NODES:
                    add(f"alter @vc_{node_of[node]}[acmag] = {1 if node == driven else 0}")
            add(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
            for read in READS:
                node_of = _read_nodes(read)
                for i, node in enumerate(NODES):
                    add(f"let c_value = -imag(i(vc_{node_of[node]}))/{omega:.10g}")
                    add(f'echo "cap_{read}_{k}_{i}_{j} = $&c_value"')
                    add(f"let g_value = -real(i(vc_{node_of[node]}))")
                    add(f'echo "g_{read}_{k}_{i}_{j} = $&g_value"')
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def _read_nodes(read):
    """Fixture nodes of the model's nodes in a read."""
    spec = READS[read]
    p = f"{read}_"
    column = spec["column"]
    other = 1 - column
    data = {"bl": "dl", "blb": "dlb"}
    # the other column's cell on the read row holds the opposite data
    return {
        "bl_read": f"{p}{spec['falling']}{column}",
        "dl_read": f"{p}{data[spec['falling']]}",
        "bl_ref": f"{p}{spec['leaking']}{column}",
        "dl_ref": f"{p}{data[spec['leaking']]}",
        "bl_other": f"{p}{spec['leaking']}{other}",
        "bl_other_ref": f"{p}{spec['falling']}{other}",
    }


def timing_loads():
    """Blocks of the timing deck that load the control path, as (cell, instance)."""
    bits = macro_generator().BITS
    out = [("bitcell", f"xr{READ_ROW}_c{column}") for column in range(COLUMNS)]
    out += [("column_slice", f"xslice{bit}") for bit in range(bits)]
    out += [("write_driver", f"xwd{bit}") for bit in range(bits)]
    out.append(("sa_bias", "xbias"))
    return out


def run_until_sae_rises():
    """Control lines that run the timing deck until sae has risen in the second read,
    or to its stop."""
    # sae is low again well before the second edge at every corner, so the stop
    # can only meet the second read's sae
    return COLUMN.run_in_stages(READS["read1"]["edge"], [f"v(sae) > {SAE_RISEN:g}"], TIMING_STOP)


def timing(header, netlist, vdd, tag, probe=(), thresholds=None):
    """Wordline and sae of the column bench's two reads, from the control path and its loads.

    The read row's cells load the wordline, and the eight slices load pcb, sae and
    the column select. Their bitlines are held, so no column is read here. Each
    device in thresholds gets that threshold shift (delvto) before the run, and
    then the shift of each device in probe is printed as delvto_K.
    """
    macro = macro_generator()
    bits = macro.BITS
    out = head(f"eldcol model timing at {vdd:g} V", header, netlist)
    add = out.append
    add("vmacro vdd 0 {vdd}")
    add("vio vio 0 {vdd}")
    add("")
    out += column_bench().control_path()
    add("* the replica's neighbour bitline, at the precharge level")
    add(f"vneighbour blb{COLUMNS - 1} 0 {{vdd}}")
    add("")
    # a small difference on the held bitlines lets every amplifier resolve at once
    # rather than hang near its metastable point
    add("* read row on held bitlines, and the slices on the same")
    add("vheld held 0 {vdd-0.1}")
    stored = {}
    for column in range(COLUMNS):
        add(f"xr{READ_ROW}_c{column} vdd held wl vdd 0 bitcell")
        stored[column] = column % 2 == 0
    for bit in range(bits):
        add(f"xslice{bit} vdd held vdd held dl{bit} dlb{bit} pcb a0_l a0_lb sae vbias y{bit} yb{bit} vdd 0 column_slice")
        add(f"xwd{bit} dl{bit} dlb{bit} d{bit}_l d{bit}_lb wen 0 write_driver")
    add(f"cw_wl wl 0 {macro.WIRE['wordline']}f")
    # the output latches load only y and yb, so they and the q wires are left out
    out += [line for line in macro.periphery_loads("0") if not line.startswith("cw_q")]
    conditions = [f"v(xr{READ_ROW}_c{column}.q)={{vdd}} v(xr{READ_ROW}_c{column}.qb)=0" for column in range(COLUMNS)]
    for start in range(0, len(conditions), 4):
        add(".ic " + " ".join(conditions[start:start + 4]))
    add("")
    # the wordline is the model's input, so it gets a finer step than the column bench
    add(".save v(vdd) v(wl) v(sae)")
    add(f".tran 10p {TIMING_STOP:g} 0 {TIMING_STEP:g}")
    add(".control")
    for device, value in (thresholds or {}).items():
        add(f"alter @{device}[delvto] = {value:.10g}")
    for k, device in enumerate(probe):
        add(f"let delvto_{k} = @{device}[delvto]")
        add(f'echo "delvto_{k} = $&delvto_{k}"')
    out += run_until_sae_rises()
    add("let vh = 0.5*v(vdd)[0]")
    add("meas tran t_sae_read0 when v(sae)=vh rise=1")
    add("meas tran t_sae_read1 when v(sae)=vh rise=2")
    add(f"wrdata wordline_{tag}.txt v(wl) v(sae)")
    add('echo "t_sae_read0 = $&t_sae_read0"')
    add('echo "t_sae_read1 = $&t_sae_read1"')
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


# offset searches: the nominal bracket and steps, then the sensitivity searches
OFFSET_BRACKET = 0.096
OFFSET_STEPS = 12
SENSITIVITY_BRACKET = 0.008
SENSITIVITY_STEPS = 7
SENSITIVITY_SHIFT = 0.02


def offset(header, netlist, vdd, shifted):
    """Offset of the slice by bisection as in the offset bench, then again with each
    device of shifted (name: ngspice device) given a threshold shift, one at a time.

    The input difference comes from a source that is altered between runs rather
    than a parameter, because a reset would also undo the threshold shifts.
    """
    out = head(f"eldcol model offset at {vdd:g} V", header, netlist)
    add = out.append
    add("vdd vdd 0 {vdd}")
    add("vss vss 0 0")
    add("xbias vbias vdd vss sa_bias")
    add("xslice bl0 blb0 bl1 blb1 dl dlb pcb sel sel_b sae vbias y yb vdd vss column_slice")
    add("xout y yb q vdd vss output_latch")
    for line in ("bl0", "blb0", "bl1", "blb1"):
        add(f"c{line} {line} 0 15f")
    add("vlow low 0 0")
    add("vhigh high 0 {vdd}")
    add("xsel low 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2")
    add("xselb high 0 0 vdd vdd sel_b sky130_fd_sc_hd__buf_2")
    add("vpcb pcbsrc 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.6n {vdd} 3.7n 0 4.5n 0 4.6n {vdd})")
    add("xpcb pcbsrc 0 0 vdd vdd pcb sky130_fd_sc_hd__buf_2")
    add("vsae saesrc 0 pwl(0 0 1.9n 0 2n {vdd} 3.4n {vdd} 3.5n 0 7n 0 7.1n {vdd})")
    add("xsae saesrc 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2")
    add("")
    add("* a read of 0, then the difference dd = v(bl0) - v(blb0) about a level 75 mV")
    add("* below vdd through 10 kohm; dd comes from vdiff, gated on after 4.7 ns")
    add("vbl blsrc 0 pwl(0 {vdd} 1.6n {vdd} 1.7n {vdd-0.3} 3.6n {vdd-0.3} 3.7n {vdd} 4.7n {vdd} 4.8n {vdd-0.075})")
    add("vblb blbsrc 0 pwl(0 {vdd} 4.7n {vdd} 4.8n {vdd-0.075})")
    add("vdiff diff 0 0")
    add("vgate gate 0 pwl(0 0 4.7n 0 4.8n 1)")
    add("bhalf blhalf blsrc v = 0.5*v(diff)*v(gate)")
    add("bhalfb blbhalf blbsrc v = -0.5*v(diff)*v(gate)")
    add("rbl blhalf bl0 10k")
    add("rblb blbhalf blb0 10k")
    add("rbl1 high bl1 10k")
    add("rblb1 high blb1 10k")
    add(".save v(y) v(yb)")
    add("")
    add(".control")

    def decide(value):
        add(f"alter vdiff = {value}")
        add("tran 50p 8n 0 20p")
        add("meas tran ylevel find v(y) at=7.9n")
        add("meas tran yblevel find v(yb) at=7.9n")
        add("let reads_one = ylevel lt yblevel")

    def search(label, steps):
        add("let step = 0")
        add(f"while step < {steps}")
        add("  let middle = (lower + upper)/2")
        add("  alter vdiff = $&middle")
        add("  tran 50p 8n 0 20p")
        add("  meas tran ylevel find v(y) at=7.9n")
        add("  meas tran yblevel find v(yb) at=7.9n")
        add("  if ylevel < yblevel")
        add("    let upper = middle")
        add("  else")
        add("    let lower = middle")
        add("  end")
        add("  destroy all")
        add("  let step = step + 1")
        add("end")
        add(f"let {label} = (lower + upper)/2")
        add(f"let {label}_lower = lower")
        add(f"let {label}_upper = upper")
        add(f'echo "{label} = $&{label}"')
        add(f'echo "{label}_lower = $&{label}_lower"')
        add(f'echo "{label}_upper = $&{label}_upper"')

    # both ends of the nominal bracket must decide opposite ways
    decide(-OFFSET_BRACKET)
    add('echo "lower_reads_one = $&reads_one"')
    add("destroy all")
    decide(OFFSET_BRACKET)
    add('echo "upper_reads_one = $&reads_one"')
    add("destroy all")
    add(f"let lower = {-OFFSET_BRACKET}")
    add(f"let upper = {OFFSET_BRACKET}")
    search("offset_nominal", OFFSET_STEPS)
    for name, device in shifted.items():
        add(f"let base = @{device}[delvto]")
        add(f"alter @{device}[delvto] = base + {SENSITIVITY_SHIFT}")
        add(f"let lower = offset_nominal - {SENSITIVITY_BRACKET}")
        add(f"let upper = offset_nominal + {SENSITIVITY_BRACKET}")
        search(f"offset_{name}", SENSITIVITY_STEPS)
        add(f"alter @{device}[delvto] = base")
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


def bench_body(path):
    """A deck of benches/ without its title line, to follow a title and the includes."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    return [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]


def column(header, netlist):
    """The column bench itself, the transistor reference.

    The capture-to-end margin is left out: its measures fail whenever a read
    fails, and the model is compared on the differential alone, which a read
    that fails still prints.
    """
    out = head("eldcol column bench inside the model bench", header, netlist)
    out += column_bench().deck(margin=False).splitlines()[1:]
    return "\n".join(out) + "\n"


def noise(header, netlist):
    """The noise bench's .noise estimate of the amplifier, on the amplifier's schematic."""
    out = head("eldcol noise bench inside the model bench", header, netlist)
    body = bench_body(ROOT / "benches/noise.sp")
    # a netlist on the schematic already holds the amplifier
    if re.search(r"^\s*\.subckt\s+sense_amp\s", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE):
        body = [line for line in body if not re.match(r"\s*\.include\s+\S*sense_amp\.spice", line)]
    out += body
    return "\n".join(out) + "\n"
