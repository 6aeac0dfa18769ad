Architecture
============

eldcol is a single-port synchronous SRAM macro of 32 words by 8 bits on
SKY130, built on nfet_01v8 and pfet_01v8. The array holds 16 rows by 16
columns of 6T cells. Each row holds two words interleaved bit by bit, so column
2i + c carries bit i of the word whose column address A[0] is c, and a 2:1
transmission-gate mux feeds each of the eight sense amplifiers and write
drivers.

Block ports
-----------

Every block is one subcircuit in one file under ``spice/``. NMOS bodies tie to
``vss`` and PMOS bodies to ``vdd``.

============== ========================== ======================================================================
Block          File                       Ports
============== ========================== ======================================================================
bitcell        spice/bitcell.spice        bl blb wl vdd vss
array          spice/array.spice          bl0 blb0 ... bl15 blb15 wl0 ... wl15 vdd vss (generated)
precharge      spice/precharge.spice      bl blb pcb vdd
column_mux     spice/column_mux.spice     bl0 blb0 bl1 blb1 dl dlb sel sel_b vdd vss
sense_amp      spice/sense_amp.spice      dl dlb sae vbias y yb vdd vss
sa_bias        spice/sa_bias.spice        vbias vdd vss
column_slice   spice/column_slice.spice   bl0 blb0 bl1 blb1 dl dlb pcb sel sel_b sae vbias y yb vdd vss
write_driver   spice/write_driver.spice   dl dlb d d_b wen vss
input_latch    spice/input_latch.spice    d en en_b q q_b vdd vss
predecoder     spice/predecoder.spice     a0 a0_b a1 a1_b p0 p1 p2 p3 vdd vss
row_decoder    spice/row_decoder.spice    pa pb wle wl vdd vss
control        spice/control.spice        clk ce we rbl rdone wle rwle_b pcb sae wen open open_b rd vdd vss
replica_column spice/replica_column.spice rbl rblb rwle_b pcb rdone vdd vss
output_latch   spice/output_latch.spice   set_b reset_b q vdd vss
eldcol         spice/eldcol.spice         clk ce we a0 ... a4 d0 ... d7 q0 ... q7 vdd vss
============== ========================== ======================================================================

Signal conventions
------------------

=========== =========================================================================
Signal      Meaning
=========== =========================================================================
bl, blb     A cell stores 1 when its internal node on the ``bl`` side is high. A read
            of a 1 discharges ``blb``.
pcb         Precharge and equalize, active low.
sel, sel_b  ``sel`` high connects column 1 (``bl1``, ``blb1``) to ``dl``, ``dlb``.
            ``sel`` low connects column 0.
y, yb       Latch nodes of the sense amplifier, reset high while ``sae`` is low.
            ``y`` is the drain of the pair device whose gate is ``dl``, so ``y`` falls
            in a read of a 1 and ``yb`` in a read of a 0.
wen         Write enable, active high. The driver pulls ``dlb`` low to write a 1
            (``d`` high) and ``dl`` low to write a 0.
en, en_b    An input latch is transparent while ``en`` is high.
p0 ... p3   A predecoder line is high when its two address bits equal its index.
rbl         Replica bitline, precharged with the bitlines and pulled down in every
            read by eight replica cells.
rdone       High once ``rbl`` has fallen through its detector's trip.
rwle_b      Replica wordline enable, active low.
wle         Wordline enable, active high. A wordline is high when both of its
            predecoder lines and ``wle`` are high.
set_b       Driven by ``y``. Low sets Q to 1.
reset_b     Driven by ``yb``. Low sets Q to 0.
=========== =========================================================================

Operation
---------

During the low phase of CLK the bitlines and the mux outputs are precharged to
VDD and equalized, the sense amplifiers' nodes are reset high and every
wordline is low. The input latches are transparent and the decoders settle.

At the rising edge the input latches close, precharge is released and the
wordline enable (``wle``) rises. In a read the replica column times the rest.
Its wordline is enabled two gates ahead of the row decoders, and eight of its
sixteen cells, each a bitcell with ``qb`` tied to VDD, pull ``rbl`` down. ``rbl``
drives the ``wle`` gate directly, so the selected wordline falls one loop delay
after the replica trips, and ``rdone`` rises. The sense enable (``sae``) fires
once ``rdone`` is high and both ``wle`` and the delayed wordline enable are
low, so every read wordline is off while the amplifier resolves. Its completion latch pulls
the low node towards ground, the output latch captures the result and the Q
buffer drives the pin. The pulse ends a fixed delay after ``sae`` (two
control stages at L = 0.3 um and two at L = 0.35 um), and an end latch holds
``sae`` low until precharge has restored ``rbl``. The error budget (Replica
bitline) gives the loop's timing and the differential it leaves at each
corner. The output reset restores ``y`` and ``yb`` once ``sae`` falls, and the
output latch's input (``set`` or ``reset``) then falls. The column bench's
sense_margin rows hold the time from the output latch's capture (the later of
its two nodes settled) to that fall at 100 ps or more.

In a write ``sae`` stays low, ``wen`` rises with the clock and the write
driver pulls ``dl`` or ``dlb`` to ground through the mux. The wordline and
``wen`` stay high until CLK falls.

Precharge and the reopening of the input latches both wait until CLK is low,
the delayed wordline enable has fallen, ``sae`` has ended and no read is in
flight (``busy``, from the replica's trip to the end of the sense pulse), so
nothing moves under a live wordline or a resolving amplifier. At the slow
corners ``sae`` rises after the stated minimum CLK high time, so a read can
end after CLK has fallen.

Replica bitline below ground
----------------------------

The replica's eight cells take ``rbl`` to ground within about 130 ps of its
trip, and ``rwl`` falls only afterwards, through ``rwle_b``. The falling
``rwl`` couples through the eight access devices onto ``rbl``, which then sits
at -153 mV (sn_fp_hot) to -280 mV (fn_sp_cold) until precharge (error budget,
Replica bitline). Each replica cell's ``qb`` is tied to VDD, so no cell can
flip, and 0.28 V of forward bias on the access devices' junctions is far
below a diode's turn-on.

Bitlines at the end of a write
------------------------------

A write holds the wordline for the whole CLK high time, so the cell on the
selected row of the unselected column of each mux pair behaves as in a long
read and discharges its bitline to ground. At the falling edge ``wen`` falls
first and leaves the bitlines floating, and then the wordline falls. The
falling wordline pushes the channel charge of the half-selected cell's access
device onto the floating bitline, which goes below ground. In a copy of the
array bench at tt that saves the cells of column 0, ``bl0`` reaches -155 mV at
160.8 ns while ``wl15`` falls (90 % to 10 % from 160.59 to 160.72 ns), and
precharge returns it to 90 % of VDD at 161.18 ns. The written column's own
bitline (``blb1``) dips to -100 mV in the same way once the write driver has
let go.

The half-selected cells keep their data:

- The cell on the falling wordline holds a 0 on the bitline's side, so the dip
  only pulls its low node further down (to -18 mV) while its high node stays
  above 1.77 V.
- The other 15 cells of the column have their wordlines at ground. With the
  bitline at -155 mV their access devices see 155 mV of gate drive, far below
  threshold, for less than 0.4 ns until precharge. Their high nodes stayed at
  1.798 V in the run above.
- 155 mV of forward bias on the access devices' junctions to the substrate is
  far below a diode's turn-on, so no charge is injected into the well.

Timing
------

A write holds its wordline and ``wen`` until CLK falls, so the high time
must cover the write path and the flip of the far cell (row 15, column 15).
A read's wordline is a self-timed pulse, but a fall of CLK ends the sense
pulse early, so the high time must also cover the sense. At the stated high
time the far write is the tighter of the two. The low time must leave the
precharge long enough to restore the bitlines and data lines that the last
write pulled to ground.

=========================== ========== ==============================================
Parameter                   Value      Basis
=========================== ========== ==============================================
Minimum CLK high time       1.25 ns    found limit 1.0 ns at every corner searched
Minimum CLK low time        2.75 ns    found limit 2.5 ns at ss_cold
Minimum cycle               4.0 ns     the two minimums together
Setup of CE, WE, A, D       2.75 ns    inputs change at the falling edge in the runs
Hold of CE, WE, A, D        1.25 ns    inputs change at the falling edge in the runs
=========================== ========== ==============================================

Every figure in this section is from the macro with the drawn slice. Setup
and hold are the conditions that the runs simulate, not characterised
limits. The checkerboard and unique-word runs keep the plan's 5 ns cycle,
2.5 ns high and 2.5 ns low. The clock bench runs the stated minimums, and
its rows hold them at ss_cold and sn_fp_hot. Because the clock bench reads
every unique word, CI runs it in place of the unique-word bench, which runs
in the crossings and by ``make unique``.

Clock bench
~~~~~~~~~~~

The clock bench is the unique-word sequence with ten more cycles. Before
four of the reads, a write of the inverse of the word about to be read goes
into a word of the same columns that has already been read (word 1 before
word 13, 2 before 18, 15 before 31 and 16 before 30). Two reads of row 0
follow writes of their inverse into row 15 of the same columns, and the far
cell is then written back and read. The first read of the sequence, word 0,
follows the write of word 31, so the mux also changes columns right after a
write. The sequence reads 280 bits and flips the far cell three times.

A setting passes when all three of these hold:

- every one of the 280 bits is read correctly (``bits_ok``),
- in every write that flips the far cell, the cell's nodes cross before CLK
  falls (``far_flip_margin_ns`` at least 0),
- the data-line differential at ``sae``, taken for the read's bit with its
  sign towards the stored value, is at least 90 mV in every read
  (``dl_diff_min_mv``), the floor that the specification sets for the
  bitline differential at sense enable.

The last test is stricter than the first. At ss_cold with 2.25 ns low, every
bit was read but the smallest differential was 36 mV, which leaves nothing
for the amplifier's offset.

Found limits
~~~~~~~~~~~~

Each search changed one time in 0.25 ns steps and kept the other at 3.0 ns,
and both ends of every bracket were run. Each setting was a copy of the
clock bench written by ``python3 benches/array_bench.py --high HIGH --low LOW
--out FOLDER`` and run with ``signoff sim CONFIG BENCH --corner CORNER
--samples 0 -j 1``, where CONFIG includes the macro's configuration and adds
the copy as a bench. The runs below are on the replica-timed design of the
landing, before ``busy`` took ``rd`` (failure "Precharge held off for good at
start-up"), which changes nothing once the macro has started.

=========== ============ ============ ============ ============ ==========
Corner      High fails   High passes  Low fails    Low passes   Cycle
=========== ============ ============ ============ ============ ==========
ss_cold     0.75 ns      1.0 ns       2.25 ns      2.5 ns       3.5 ns
sn_fp_hot   0.75 ns      1.0 ns       2.0 ns       2.25 ns      3.25 ns
fn_sp_cold  0.75 ns      1.0 ns       1.75 ns      2.0 ns       3.0 ns
=========== ============ ============ ============ ============ ==========

=========== ======= ======= ====== ============ ============ =========
Corner      High    Low     Bits   Far margin   Smallest dl  Verdict
=========== ======= ======= ====== ============ ============ =========
ss_cold     0.75    3.0     280    -0.298 ns    148 mV       fails
ss_cold     1.0     3.0     280    0.015 ns     169 mV       passes
ss_cold     3.0     2.25    280    2.003 ns     13 mV        fails
ss_cold     3.0     2.5     280    2.010 ns     113 mV       passes
sn_fp_hot   0.75    3.0     280    -0.251 ns    126 mV       fails
sn_fp_hot   1.0     3.0     280    0.002 ns     129 mV       passes
sn_fp_hot   3.0     1.75    276    1.968 ns     -74 mV       fails
sn_fp_hot   3.0     2.0     280    1.971 ns     78 mV        fails
sn_fp_hot   3.0     2.25    280    1.973 ns     137 mV       passes
fn_sp_cold  0.75    3.0     280    -0.075 ns    199 mV       fails
fn_sp_cold  1.0     3.0     280    0.160 ns     226 mV       passes
fn_sp_cold  3.0     1.75    280    2.139 ns     39 mV        fails
fn_sp_cold  3.0     2.0     280    2.150 ns     116 mV       passes
fn_sp_cold  1.25    2.75    280    0.403 ns     250 mV       passes
=========== ======= ======= ====== ============ ============ =========

Against the chain-timed design the low limit moved one step later at
sn_fp_hot (2.0 ns failed with 78 mV where it passed with 104 mV) and one step
earlier at fn_sp_cold, and the high limit and the ss_cold low limit stayed.
The far write at 1.0 ns high passes by only 2 ps at sn_fp_hot. A read now
ends up to 2.7 ns after the rising edge at ss_cold, after CLK has fallen at
the stated high time, and precharge waits for it through ``busy``.

At 0.75 ns high every bit was still written and read, because a write's
wordline enable falls only some hundreds of picoseconds after CLK, but the
far cell flipped after CLK had fallen. The low time is set by the data lines. In a write the driver
pulls ``dl`` or ``dlb`` of each bit to ground through the mux, and the data
lines have no precharge of their own. They are restored through the mux by
the bitline precharge devices, which turn on only when CLK is low, the
delayed wordline enable has fallen and no read is in flight, more than 1 ns
after CLK falls at ss_cold. When the next address reopens the latch, ``a0_l`` and ``a0_lb``
both stand high for about 0.5 ns, and only the mux's NMOS devices restore
the pulled line, which stops near VDD less an NMOS threshold. A read of
another word of the same columns then starts with the differential of the
written value, and with too short a low time it resolves to that value
(the failures "Read after a write at a 3 ns cycle" and "Clock minimums found
on the schematic missed with the drawn slice" in the design failures).

Stated minimums
~~~~~~~~~~~~~~~

The stated high and low times are each one 0.25 ns step above the longest
found limit: 1.25 ns (25 % above 1.0 ns) and 2.75 ns (10 % above 2.5 ns),
unchanged by the replica timing. At 2.5 ns low the smallest differential at
ss_cold is 113 mV. The stated pair was run at fn_sp_cold in the search (last
line of the table above). At ss_cold and sn_fp_hot it is the clock bench
itself, whose rows hold it in the full signoff run.

Wire loads
----------

The nets between blocks carry estimated wire loads, placed by
spice/eldcol.py in the level above the blocks, so that a drawn block loses
only its own. The estimates take a floorplan with the 16 rows at 2.7 um
pitch (43 um of bitline), the slices and write drivers under the array at the
slice's drawn width of 7.0 um (3.5 um a column, 56 um across
the row), the row decoders beside the array and the control block in the
corner between them. Lines are minimum width (0.14 um) and the coefficients
are the kit's own for an isolated line over the substrate: metal 1 at 85 aF/um
(25.78 aF/um2 of area and 40.57 aF/um of fringe on each edge) and metal 2 at
78 aF/um (17.5 aF/um2 and 37.76 aF/um). Two bitlines side by side on metal 2
at 0.3 um couple by 50 aF/um of sidewall.

=========================== ======= ============ =========== ========== ====================================
Net                         Layer   Length (um)  From kit    Used (fF)  Run
                                                 (fF)
=========================== ======= ============ =========== ========== ====================================
bitline, to ground          metal 2 43           3.35        3.5        one per bitline
bitline to its neighbour    metal 2 43           2.15        2.2        between each pair of adjacent lines
wordline                    metal 1 56           4.8         5          across 16 columns
``wle``                     metal 1 63           5.4         8          control block and 16 row decoders
predecoder line             metal 1 43           3.7         6          along 16 row decoders
``pcb``                     metal 1 70           6.0         10         control block and 8 slices
``sae``                     metal 1 70           6.0         10         control block and 8 slices
``wen``                     metal 1 70           6.0         10         control block and 8 write drivers
``open``, ``open_b``        metal 1 100          8.5         12         control block and 15 input latches
``a0_l``, ``a0_lb``         metal 1 70           6.0         10         input latch and 8 muxes
``vbias``                   metal 1 70           6.0         10         bias block and 8 tails
``d_l``, ``d_lb``           metal 1 30           2.6         3          input latch to its write driver
``y``, ``yb``               metal 1 20           1.7         2          amplifier to its output latch
``q``                       metal 1 50           4.3         5          output latch to the pin
``rbl``, ``rblb``           metal 2 43           3.35        3.5        replica column, as a bitline
``rblb`` to ``blb15``       metal 2 43           2.15        2.2        the replica beside column 15
``rbl`` to ``rblb``         metal 2 43           2.15        2.2        as a bitline pair
=========================== ======= ============ =========== ========== ====================================

Every estimate in use is at least the kit's figure for its length. The
bitline loads were 5 fF to ground with no coupling in the first landing, 2 to
3 fF short of the kit's figures with the neighbours. The slice's own wiring
(``dl``, ``dlb`` and the nets inside it) comes from its extraction and is
given under Column slice layout.

Column slice layout
-------------------

The column slice is drawn by layout/column_slice.tcl, 7.0 um wide and
31.0 um tall, so the column pitch it implies is 3.5 um. The bitlines enter
from the top on metal 2 at that pitch. Below them are stacked the
precharges, the mux, the tail with the first stage of the sense enable delay
in a well of its own beside it, the input pair, the completion latch, the
output reset and the PMOS latch. The second delay stage and the completion
switch sit together at the left edge of the slice. Every port is labelled on
metal in the top cell.

The input pair is a 2 x 2 cross: two rows of two 1.5 / 0.5 um fingers, each
row on a shared source, with the ``dl`` finger on the left in the upper row
and on the right in the lower one. Each row ends in a dummy of the same size
whose gate, source and drain are tied to ``vss``. The PMOS latch and the
completion pair are mirrored about the vertical axis, and ``dl`` and ``dlb``
run on the same layers over the same lengths (17.3 and 17.2 um of metal 3 and
6.9 um of metal 2 each). Grounded metal 3 shields and metal 2 plates separate
the trunks of ``y``, ``yb``, ``dl`` and ``dlb`` from the sense enable and its
delayed copies.

The extraction (capacitance only) gives 6.99 fF of wiring on ``dl`` and
6.86 fF on ``dlb``, of which 1.36 fF lies between the two, against the 2 fF
per node that the schematic estimated before. ``y`` and ``yb`` carry 7.48 and
7.21 fF, and ``sae`` 5.65 fF. The delayed enable carries 2.0 fF and the first
delay stage's output 4.3 fF, most of it in the gate pads and contacts of the
second stage and in the trunk from the tail. That wiring made the drawn delay
much longer than the schematic's, and reads were lost with mismatch at
ss_cold, so the second stage is L = 0.35 um in both (design failures, "Reads
of 0 lost through the delayed enable's wiring").

============================================  ==========  ==========
Figure at tt                                  Schematic   Extracted
============================================  ==========  ==========
Bitline differential at ``sae`` (mV)          331.5       253.2
First ``sae`` rise (ns)                       3.319       3.380
Offset without mismatch (mV)                  0.02        3.12
Offset sigma, 40 samples (mV)                 7.15        6.05    
============================================  ==========  ==========

The figures come from the column and offset benches with ``signoff sim`` at
tt, with ``--schematic`` for the schematic column (the extracted sigma is
from the full signoff run), on the chain-timed design before the replica
column and before the first delay stage's well was moved. They were not run
again for the replica-timed design, whose extracted figures are in the
datasheet. The bitline differential falls by about a quarter
because the selected bitline pair now carries the slice's ``dl`` and ``dlb``
wiring, the coupling between them and 0.52 fF between each bitline and its
complement, all of which the cell current must discharge. The same loss
appears at ss_cold (347.3 against 269.4 mV) and sn_fp_hot (209.9 against
172.7 mV). The sense enable arrives 61 ps later because each of the eight
slices adds 5.65 fF of ``sae`` wiring. The offset without mismatch comes from
what is left of the asymmetry, mainly 0.16 fF from ``dlb`` to ``y`` against
0.04 fF from ``dl`` to ``yb``.

Self-test controller
--------------------

rtl/eldcol_bist.sv is the March C- self-test controller in synthesisable
SystemVerilog. It drives CE, WE, A and D of the macro and reads Q back. After
reset it runs March C- over all 32 words and then the physical checkerboard
of the array run, or the checkerboard alone when ``checkerboard_only`` is
high at the release of reset.

================== ========= =====================================================
Port               Direction Meaning
================== ========= =====================================================
clk                in        the macro's CLK
rst_n              in        asynchronous reset, released through two flip-flops
checkerboard_only  in        strap, read once at the release of reset
q[7:0]             in        the macro's Q
ce, we, a, d       out       commands, launched at the falling edge of CLK
done               out       high once the last read has been compared
fail               out       high from the first compare that missed
================== ========= =====================================================

============ ========= ============== =========================================
Element      Order     Operations     Data
============ ========= ============== =========================================
0            up        w0             background b: 0x00 in even words, 0xFF
                                      in odd ones
1            up        r0, w1
2            up        r1, w0
3            down      r0, w1
4            down      r1, w0
5            down      r0
6            0, 1, 3,  w              checkerboard: 0xFF where A[1] xor A[0]
             2, ...                   is 0, else 0x00
7            0, 1, 3,  r
             2, ...
============ ========= ============== =========================================

Because the background follows A[0], a read within an element expects the
inverse of the read before it, so a read that reaches no cell fails on the
held Q. Across three element boundaries the first read expects the same word
as the last one, and a no-access fault there is caught in another element.

A read's Q is taken into a register at the rising edge after the read's own
edge, which leaves the macro its whole cycle, and compared at the edge after
that. ``done`` rises with the compare of the last read.

The controller's clock is 5 ns with CLK high for 1.5 ns. Its commands leave
falling-edge flip-flops, and sky130hd's only one with a reset takes 0.92 ns
from its clock at the slow Liberty corner, so a 2.5 ns high time left too
little of the low phase (design failures, "Commands and Q outside the 5 ns
cycle in the flow"). With 1.5 ns high the commands have 2.0 ns to settle and
reach the macro 1.5 ns before it takes them. The macro was run in that
condition with the clock bench's sequence at every corner, written by
``python3 benches/array_bench.py --high 1.5 --low 3.5 --late 2.0 --out
FOLDER`` and run with ``signoff sim`` as in Found limits.

=========== ====== ============ ============ ===========
Corner      Bits   Far margin   Smallest dl  Access
=========== ====== ============ ============ ===========
tt          280    0.793 ns     237 mV       1.52 ns
ss_cold     280    0.530 ns     248 mV       2.36 ns
ff_hot      280    0.869 ns     223 mV       1.20 ns
sn_fp_hot   280    0.510 ns     160 mV       1.91 ns
fn_sp_cold  280    0.685 ns     273 mV       2.05 ns
=========== ====== ============ ============ ===========

Inputs that arrive late in the low phase meet the reopening of the input
latches and the restore of the data lines. With CLK high and low for 2.5 ns
at ss_cold, inputs that changed 1.5 ns before the rise left 139 mV on the
data lines, and 1.0 ns before the rise 64.7 mV in the first read after the
writes, under the 90 mV floor, although every bit was read (the same bench
with ``--late 1.0`` and ``--late 1.5``). The margin is not monotonic in the
arrival time (0.5 ns before the rise gave 204.5 mV), so only the conditions
run are stated.

The flow script flow/run.py takes the controller through the stock OpenROAD
flow on sky130hd with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners, a 5 % derate on early and late paths and a 0.05 ns
hold margin. flow/eldcol_bist.sdc sets the interface above: commands due
1.5 ns before the rise and held 1.25 ns after it, Q valid 4.0 ns after the
rise (the specification's access limit) and held 1.0 ns, all against the
clock tree's mean arrival. ``rst_n`` and ``checkerboard_only`` are bounded to
one period with no hold check, because every register keeps its reset value
until the two-flip-flop release has passed.

Self-test bench
~~~~~~~~~~~~~~~

The bench (benches/bist/) runs the controller in Icarus against the
behavioural view rtl/eldcol.sv, which has the macro's latency (Q unknown from
1.20 ns after the rise, the word at 2.36 ns) and holds Q through writes and
idle cycles. benches/bist/reference.py types out the expected commands from
the March C- element list at run time, and every command is compared in both
modes. The bench then injects memory faults through the view's storage, each
in a run of its own:

- stuck-at 0 and stuck-at 1 cells,
- transition faults up and down,
- coupling (set, inversion and state) between neighbours in one row across
  the A[0] pair and between neighbouring rows,
- two rows aliased,
- reads of words 0, 13 and 31 that reach no cell.

Every fault raises ``fail`` in March C-. In the checkerboard alone, the alias
of rows 4 and 12 is missed, because both rows hold the same phase of the
checkerboard. It is printed as a listed miss and not counted. A sweep that
flips one bit of one read per run shows every read compared before ``done``.
The reset test (benches/bist/reset.sv) starts from Icarus's unknown state
with Q unknown and counts unknown output bits while reset is held and at
every edge after it until ``done``.

Co-simulation
~~~~~~~~~~~~~

benches/cosim.sp (written by benches/array_bench.py) runs the controller in
Icarus through ngspice's d_cosim against the whole transistor macro at tt.
The controller's pins are packed into one input and one output vector by
benches/cosim.sv. Bridges take 10 ps from analog to logic and the d_cosim
10 ps, and the outputs are driven with 20 ps edges into a kit buf_2 on every
macro input, as in the array bench. The cells start in the inverse of the
checkerboard. The clock is 1.5 ns high, as above, and the controller takes
it from the clock source ahead of the macro's kit buffer, so it acts about
70 ps before the macro's CLK pin moves (design failures, "Co-simulation
stopped by a step back in time").

Departures from the plan
------------------------

Completion latch in the sense amplifier
   The plan's amplifier leaves its resolved low node at the pair's common
   source, 0.87 to 1.3 V across the corners in the first column bench runs,
   which sat on the output latch's trip point and lost every read of a 0. The
   amplifier keeps the plan's NMOS pair, PMOS latch and current-source tail,
   and adds a cross-coupled NMOS pair on ``y`` and ``yb`` that a locally
   delayed ``sae`` switches to ground once the PMOS latch has decided. The low
   node now ends the sense pulse at 0.06 to 0.27 V (copy of the column bench,
   error budget). Its history is in the design failures.

Output latch with input inverters
   Two equal skewed inverters take ``y`` and ``yb`` ahead of a NOR latch, so
   that the amplifier's load does not depend on the value held. The plan's
   NAND latch on ``y`` and ``yb`` favoured the last read by about 9 mV
   (offset bench at tt without mismatch).

   The inverters trip at 778 mV at ss_cold and 718 mV at fn_sp_cold (error
   budget, output latch), above the level at which the amplifier's two nodes
   pass each other, about 654 mV and 639 mV there (third design review). With
   a small differential both ``set_b`` and ``reset_b`` can therefore fall
   together for a moment. The headroom bench drives the output latches from an amplifier
   whose inputs are 90 mV apart, the floor of the bitline differential, with
   one latch holding a 1 and one holding a 0. The latch's own feedback holds
   Q through the overlap: Q dips by 0.007 mV at ss_cold and 0.002 mV at
   fn_sp_cold, and no latch takes a wrong value or toggles twice (headroom
   bench, signoff sim at each corner). The row output_latch_held holds this
   at every corner.

Replica-timed read
   The plan ends the read wordline enable one wordline-path delay before
   ``sae``, from a chain. The read wordline and ``sae`` now both follow the
   replica column, and the chain is gone. The replica wordline leads the real
   one by two gates to cover the loop from the replica's trip to the real
   wordline's fall, so the replica trips before the real wordline is half up
   and the loop's delay sets most of the wordline's on-time (error budget,
   Replica bitline).

Precharge release from the clock pin
   The precharge release is taken from CLK ahead of the clock buffer, so that
   it comes before the wordline rises.

Bitcell access devices at L = 1.0
   The plan sizes the cell above minimum. Its access and pull-up devices are
   0.42 / 1.0 um, which set the read current near the 25 uA target at
   sn_fp_hot (30 uA) and cut their threshold mismatch to about 9 mV, both from
   scratch decks of 200 mismatch samples.

Self-test controller's clock and compare
   The plan gives the controller a 5 ns clock and the compare of Q at the
   rising edge one cycle after the read's own edge. Q is taken into a
   register at that edge and compared one edge later, and the controller's
   clock is high for 1.5 ns of its 5 ns, so that its falling-edge commands
   and the compare both fit the slow Liberty corner (Self-test controller,
   and the design failures).

Read path model with six nodes
   The plan's model has a bitline node and a data-line node joined by the
   mux on each side. The model also carries both bitlines of the other
   column of the mux pair, whose own cell on the read row pulls one of them
   down and couples into the data lines, with the whole capacitance matrix
   measured by ac runs. Without them the model read 14 % high for the read
   of 1 at tt (Read path model).
