#!/usr/bin/env python3
"""Types out benches/column.sp, one column read through its slice with the macro's loads around it."""

import importlib.util
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROWS = 16
COLUMNS = 16
BITS = 8
READ_ROW = ROWS - 1

# clock edges of the two reads (ns). The set input of the second read falls up to
# 3.5 ns after its edge at ss_cold, so the run may go on 4.5 ns past it, and it
# stops once that input has risen above and fallen below the levels here (V).
FIRST_EDGE_NS = 1.0
PERIOD_NS = 5.0
SECOND_EDGE_NS = FIRST_EDGE_NS + PERIOD_NS
STOP_NS = SECOND_EDGE_NS + 4.5
SET_RISEN = 1.2
SET_FALLEN = 0.4

# each read's window, the latch input that a read asserts, and the latch node that
# falls and the one that rises: a read of 0 asserts reset, a read of 1 set
MARGIN_WINDOWS = [(FIRST_EDGE_NS, SECOND_EDGE_NS, "reset", "qa", "qb"),
                  (SECOND_EDGE_NS, STOP_NS, "set", "qb", "qa")]

# access junctions and gate overlap of the 15 unselected cells on a bitline of a
# half-selected column, 0.21 fF each at tt from an ac run of one access device
IDLE_CELLS_FF = 3


def macro_generator():
    spec = importlib.util.spec_from_file_location("eldcol_netlist", HERE.parent / "spice/eldcol.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def control_path():
    """Clock, column address, input latches, control, bias, row decoders and the replica
    column of two reads."""
    macro = macro_generator()
    out = []
    add = out.append
    add("* clock, and the column address that moves at the falling edge")
    add(f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE_NS:g}n 20p 20p {PERIOD_NS / 2 - 0.02:g}n {PERIOD_NS:g}n)")
    add("xbclk clk_s 0 0 vio vio clk sky130_fd_sc_hd__buf_4")
    fall = FIRST_EDGE_NS + PERIOD_NS / 2
    add(f"va0 a0_s 0 pwl(0 0 {fall:g}n 0 {fall + 0.02:g}n {{vdd}})")
    add("xba0 a0_s 0 0 vio vio a0 sky130_fd_sc_hd__buf_2")
    add("")
    add("* input latches, every one of the macro's on open and open_b; reads only")
    add("xl_ce vdd open open_b ce_l ce_lb vdd 0 input_latch")
    add("xl_we 0 open open_b we_l we_lb vdd 0 input_latch")
    add("xl_a0 a0 open open_b a0_l a0_lb vdd 0 input_latch")
    for n in range(1, 5):
        add(f"xl_a{n} vdd open open_b a{n}_l a{n}_lb vdd 0 input_latch")
    for bit in range(BITS):
        add(f"xl_d{bit} 0 open open_b d{bit}_l d{bit}_lb vdd 0 input_latch")
    add("")
    add("* control and bias")
    add("xctl clk ce_l we_l rbl rdone wle rwle_b pcb sae wen open open_b rd vdd 0 control")
    add("xbias vbias vdd 0 sa_bias")
    add("")
    add("* row decoders: the read row, and fifteen idle ones on wle")
    add(f"xrow{READ_ROW} vdd vdd wle wl vdd 0 row_decoder")
    for row in range(ROWS - 1):
        add(f"xrow{row} 0 vdd wle wl_idle{row} vdd 0 row_decoder")
    add("")
    add("* replica column, loaded as in the macro")
    out += macro.replica("0")
    out += macro.replica_loads("0")
    add("")
    return out


def margin_measures():
    """Output latch capture to the fall of its own set or reset input, for both reads.

    The latch has captured once both of its nodes have settled to within a tenth of
    the supply of their new rails, and it must do so before the input that drives
    it falls again after the amplifier's nodes are restored. A measure that fails
    keeps its preset, so an edge that never comes gives a margin below any floor.
    """
    out = []
    add = out.append
    add("* output latch capture to the fall of its set or reset input, each read")
    add("let v_low = 0.1*v(vdd)[0]")
    add("let v_high = 0.9*v(vdd)[0]")
    for read, (start, stop, input_node, falling, rising) in enumerate(MARGIN_WINDOWS):
        window = f"from={start:g}n to={stop:g}n"
        add(f"let t_fall{read} = 1")
        add(f"let t_rise{read} = 1")
        add(f"let t_input{read} = -1")
        add(f"meas tran t_fall{read} when v(xout0.{falling})=v_low fall=1 {window}")
        add(f"meas tran t_rise{read} when v(xout0.{rising})=v_high rise=1 {window}")
        add(f"meas tran t_input{read} when v(xout0.{input_node})=vh fall=1 {window}")
        add(f"let capture{read} = t_fall{read}")
        add(f"if t_rise{read} > t_fall{read}")
        add(f"  let capture{read} = t_rise{read}")
        add("end")
        add(f"let margin{read} = (t_input{read} - capture{read})*1e12")
    add("let sense_margin_ps = margin0")
    add("if margin1 < margin0")
    add("  let sense_margin_ps = margin1")
    add("end")
    return out


def run_in_stages(start_s, conditions, stop_s):
    """Control lines that run a transient past start_s, then on until each of
    conditions has been met in turn, or to stop_s."""
    # A resume after the run has reached its end starts a new run, so each stop
    # is set only while the run is still paused.
    out = [f"stop when time > {start_s:g}", "run", "delete all"]
    for condition in conditions:
        out += [f"if time[length(time) - 1] < {stop_s - 1e-12:g}",
                f"  stop when {condition}",
                "  resume",
                "  delete all",
                "end"]
    return out


def run_until_set_falls():
    """Control lines that run the transient until the second read's set input has
    risen and fallen again, or to its stop."""
    return ["* the run ends once the second read's set input has fallen",
            *run_in_stages(SECOND_EDGE_NS * 1e-9,
                           [f"v(xout0.set) > {SET_RISEN:g}", f"v(xout0.set) < {SET_FALLEN:g}"],
                           STOP_NS * 1e-9)]


def deck(margin=True):
    macro = macro_generator()
    out = []
    add = out.append
    add("eldcol column bench, one column of 16 cells read through the slice, loaded as in the macro")
    add("* generated by benches/column_bench.py; edit that script, not this file")
    add("")
    add("* supplies")
    add("vmacro vdd 0 {vdd}")
    add("vio vio 0 {vdd}")
    add("")
    out += control_path()
    add("* columns 0 and 1: column 0 reads a 0 and column 1 a 1, each against 15 cells")
    add("* holding the opposite data")
    for row in range(ROWS):
        word = "wl" if row == READ_ROW else "0"
        add(f"xr{row}_c0 bl0 blb0 {word} vdd 0 bitcell")
        add(f"xr{row}_c1 bl1 blb1 {word} vdd 0 bitcell")
    add("")
    add("* rest of the read row, half-selected on its own precharged bitlines, with the")
    add("* access junctions of the 15 unselected cells of each of those columns")
    for column in range(2, COLUMNS):
        add(f"xr{READ_ROW}_c{column} bl{column} blb{column} wl vdd 0 bitcell")
    for column in range(2, COLUMNS):
        add(f"cj_bl{column} bl{column} 0 {IDLE_CELLS_FF}f")
        add(f"cj_blb{column} blb{column} 0 {IDLE_CELLS_FF}f")
    add("")
    add("* eight slices, write drivers idle, output latches and q loads")
    out += macro.slices("0")
    for bit in range(BITS):
        add(f"xload{bit} q{bit} 0 0 vio vio qn{bit} sky130_fd_sc_hd__inv_4")
    add("")
    add("* estimated wire loads, as in the macro")
    out += macro.bitline_loads("0")
    add(f"cw_wl wl 0 {macro.WIRE['wordline']}f")
    out += macro.periphery_loads("0")
    add("")

    add("* cells, and the output latch of bit 0 at the complement of the first read")
    stored = {(row, column): (column == 1) == (row == READ_ROW) for row in range(ROWS) for column in (0, 1)}
    stored.update({(READ_ROW, column): column % 2 == 0 for column in range(2, COLUMNS)})
    conditions = []
    for (row, column), value in stored.items():
        high, low = ("q", "qb") if value else ("qb", "q")
        conditions.append(f"v(xr{row}_c{column}.{high})={{vdd}} v(xr{row}_c{column}.{low})=0")
    conditions.append("v(xout0.qa)={vdd} v(xout0.qb)=0")
    for start in range(0, len(conditions), 4):
        add(".ic " + " ".join(conditions[start:start + 4]))
    add("")

    add(".save v(clk) v(sae) v(dl0) v(dlb0) v(q0) v(vdd) v(bl0) v(blb0) v(bl1) v(blb1) v(wl) v(y0) v(yb0) v(rbl) v(wle) v(xout0.qa) v(xout0.qb) v(xout0.set) v(xout0.reset)")
    add(f".tran 50p {STOP_NS:g}n 0 20p")
    add(".control")
    if margin:
        out += run_until_set_falls()
    else:
        add("run")
    add("let vh = 0.5*v(vdd)[0]")
    add("")
    add("* differential at the amplifier's gates as sae crosses half supply")
    add("meas tran t_sae0 when v(sae)=vh rise=1")
    add("meas tran t_sae1 when v(sae)=vh rise=2")
    add("meas tran true_read0 find v(dl0) at=t_sae0")
    add("meas tran comp_read0 find v(dlb0) at=t_sae0")
    add("meas tran true_read1 find v(dl0) at=t_sae1")
    add("meas tran comp_read1 find v(dlb0) at=t_sae1")
    add("let diff0 = (comp_read0 - true_read0)*1e3")
    add("let diff1 = (true_read1 - comp_read1)*1e3")
    add("let bl_diff_mv = diff0")
    add("if diff1 < diff0")
    add("  let bl_diff_mv = diff1")
    add("end")
    add("")
    add("* read wordline peak")
    add(f"meas tran wl_peak max v(wl) from={FIRST_EDGE_NS:g}n to={FIRST_EDGE_NS + PERIOD_NS / 2:g}n")
    add("let wl_peak_pct = 100*wl_peak/v(vdd)[0]")
    add("")
    add("* q sampled just before the next rising edge, and at the end of the run")
    add(f"meas tran q_read0 find v(q0) at={SECOND_EDGE_NS - 0.1:g}n")
    add("let q_read1 = v(q0)[length(time) - 1]")
    add('echo "q_read1 = $&q_read1"')
    add("let read_failures = 0")
    add("if q_read0 > vh")
    add("  let read_failures = read_failures + 1")
    add("end")
    add("if q_read1 < vh")
    add("  let read_failures = read_failures + 1")
    add("end")
    add("")
    if margin:
        out += margin_measures()
    add('echo "bl_diff_mv = $&bl_diff_mv"')
    add('echo "wl_peak_pct = $&wl_peak_pct"')
    add('echo "read_failures = $&read_failures"')
    if margin:
        add('echo "sense_margin_ps = $&sense_margin_ps"')
    add("rusage time")
    add(".endc")
    add(".end")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    (HERE / "column.sp").write_text(deck())
