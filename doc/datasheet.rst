eldcol datasheet
================

eldcol is a single-port synchronous SRAM macro of 32 words by 8 bits on
SKY130, built as hand-written SPICE on the kit's nfet_01v8 and pfet_01v8. It
serves as a lookup and descriptor store on a network switch chip. A 16 by 16
array of 6T cells holds two words in each row, bit i of word A in column
2i + A[0]. Each bit is read by a sense amplifier in which an NMOS pair steers
a current-source tail into a cross-coupled PMOS latch. The macro comes with a
March C- self-test controller in SystemVerilog.

It operates from 1.6 to 1.95 V and from 0 to 85 C. Every figure below names
the run that made it and says whether it comes from the transistors with the
extracted column slice, from the transistors on the schematic, or from the
read path model. Unless a figure says otherwise, the run is the CI run
(``bash .ci/run``) on a clean clone of commit 5cb6005 on 2026-12-26, whose
``signoff run signoff/eldcol.toml`` the README quotes under Results, and the
bench that printed it is named. The plots of access, of the model and of the
failure probability were drawn from that run by
``python3 -m measure.datasheet_plots build/signoff/eldcol doc``.

Corners
-------

=========== ======= ======= ======== ============
Corner      Process VDD (V) Temp (C) R and C
=========== ======= ======= ======== ============
tt          tt      1.8     25       typical
ss_cold     ss      1.6     0        high
ff_hot      ff      1.95    85       low
sn_fp_hot   fs      1.6     85       high
fn_sp_cold  sf      1.6     0        low
=========== ======= ======= ======== ============

sn_fp_hot holds the slow nfet with the fast pfet, and fn_sp_cold the reverse.

Ports
-----

======== ========= ==========================================================
Port     Direction Function
======== ========= ==========================================================
clk      in        clock, rising edge starts every access
ce       in        chip enable, high for a read or a write
we       in        write enable, high for a write
a[4:0]   in        word address
d[7:0]   in        write data
q[7:0]   out       read data, held until the next read
vdd      supply    1.6 to 1.95 V
vss      supply    ground
======== ========= ==========================================================

Operation
---------

CE, WE, A and D pass through latches that are transparent while CLK is low
and close as CLK rises. A read (CE high, WE low) drives Q with the word at A
after the read access time and Q then holds that word through writes and
cycles with CE low until the next read. A write (CE and WE high) stores D at
A while CLK is high. With CE low nothing happens and Q holds.

.. code-block:: text

            ___________                  ___________
   CLK  ___|           |________________|           |________________
                        _________________________________
   CE,WE,A,D  ========X_____ read of A1 ______________X____ write ...
                              (change after CLK falls)
                                   _______________________________
   Q      ========================X___ word A1 ______________________
           |<-- read access -->|

The bitlines are precharged while CLK is low. At the rise the wordline of
the addressed row opens, until CLK falls in a write, or in a read until a
replica bitline, discharged by eight replica cells, trips. The sense enable
fires once that wordline is off, and the sense pulse ends a fixed delay
later. At the slow corners a read ends after the stated minimum CLK high
time, and precharge waits for it.

Timing
------

================================ ============ ===========================================
Parameter                        Value        Run
================================ ============ ===========================================
Minimum CLK high                 1.25 ns      clock bench, ss_cold and sn_fp_hot
Minimum CLK low                  2.75 ns      clock bench, ss_cold and sn_fp_hot
Minimum cycle                    4.0 ns       the two minimums together
Setup of CE, WE, A, D            1.5 ns       before the CLK rise, clock bench, see below
Hold of CE, WE, A, D             to CLK fall  every bench, see below
Read access, CLK rise to Q       2.62 ns      array bench, worst of the five corners
================================ ============ ===========================================

Setup and hold are given as the conditions that were simulated, not as
characterised limits. The stated minimums come from searches on the clock
bench with the drawn slice (doc/architecture.rst, Timing), in which the
inputs change at the falling edge. The clock bench itself holds them at
ss_cold and sn_fp_hot in CI. Inputs must not change while CLK is high. With
CLK high and low for 2.5 ns, inputs that changed 0.1 ns after the rise were
taken into that access, and only 161 of 280 bits were read at tt and ff_hot
(the clock bench written with ``--high 2.5 --low 2.5 --late -2.4``).

Inputs that change later in the low phase were run as follows. With CLK
high for 1.5 ns of a 5 ns cycle, inputs changing 2.0 ns after the fall (1.5 ns
before the rise) passed the clock bench at every corner, which is the
condition in which the self-test controller drives the macro. With CLK high
and low for 2.5 ns at ss_cold, inputs changing 1.5 ns before the rise passed
and 1.0 ns before the rise left 64.7 mV on the data lines, under the 90 mV
floor (doc/architecture.rst, Self-test controller). The margin is not
monotonic in the arrival time, so no shorter setup is stated.

Characteristics
---------------

Each figure is at the corner's own supply and temperature. Limits are the
specification's, and the last column gives the bench and the netlist.

===================================== ======== ======== ======== ========= ========== =========== =====================================
Figure                                tt       ss_cold  ff_hot   sn_fp_hot fn_sp_cold Limit       Bench, netlist
===================================== ======== ======== ======== ========= ========== =========== =====================================
Read access, CLK to Q (ns)            1.78     2.62     1.40     2.27      2.39       at most 4.0 array, extracted slice
Bitline differential at sae (mV)      219      221      209      144       262        at least 90 column, extracted slice
Smallest DL differential, array (mV)  209      222      219      152       287        at least 90 array, extracted slice
Offset sigma, 40 samples (mV)         5.12     4.54     5.60     5.02      4.61       at most 10  offset, extracted slice (a)
Cell flip after wordline rise (ns)    0.351    0.465    0.335    0.526     0.383      at most 1.5 write, extracted slice
Input-referred noise (uV rms)         1044     1108     1112     797       1680       1000,       noise, amplifier schematic
                                                                                      stretch
Checkerboard bits read back           256      256      256      256       256        256         array, extracted slice
===================================== ======== ======== ======== ========= ========== =========== =====================================

(a) At ff_hot and sn_fp_hot the 40 samples are those of ``make sweeps`` (Runs
outside CI), because CI runs 20 there (4.72 and 4.14 mV in the CI run).

The capture margin of the output latch, from its capture to the fall of its
own set or reset input, is at least 399 ps in CI's samples (ff_hot) and at
least 377 ps over the sweep's 100 samples a corner (column bench, extracted
slice), against a floor of 100 ps.

The read energy is 4.84 pJ per access at tt, averaged over the
checkerboard's reads (array bench, extracted slice), against the
specification's 3.0 pJ, so that row is not met and stands in signoff/pending
with its figure. The bitline differential is the column bench's, one column
read through the slice with the other 15 cells holding the opposite data as
leakage. The offset mean less and plus three sigma is -11.0 to 19.7 mV at tt,
-10.2 to 17.0 mV at ss_cold and -10.5 to 17.2 mV at fn_sp_cold (offset
bench, 40 samples). The noise is above its 1 mV stretch budget at four
corners and stands in signoff/pending.

The energy bench splits the read energy by kind of block, each through a
0 V meter on its own supply in a copy of the macro's netlist, over eight
checkerboard reads (``make energy`` at tt and ff_hot, that is ``signoff sim
signoff/eldcol.toml energy --corner CORNER``, extracted slice, run on
2026-12-26 on a tree whose macro netlist and energy deck are those of the CI
run above). The generator of that copy files
each block under the kind of the cell it holds and refuses any other, which
tests/test_energy_bench.py holds for every block of the macro. No row of CI
runs this bench.

========================== ========== ==========
Block kind                 tt (pJ)    ff_hot (pJ)
========================== ========== ==========
Column slices              2.00       2.25
Control                    1.67       2.09
Output latches and Q       0.50       0.68
Row decoders               0.22       0.29
Replica column             0.20       0.25
Input latches              0.13       0.17
Sense bias                 0.09       0.12
Predecoders                0.05       0.07
Array                      0.00       0.00
Total                      4.85       5.92
========================== ========== ==========

The split within the slices and the control block (tail, latch, completion,
precharge, the enables' drivers and loads) is not yet metered by a committed
bench. The read energy at the other corners is 3.69 pJ at ss_cold, 5.95 pJ at
ff_hot, 3.71 pJ at sn_fp_hot and 3.73 pJ at fn_sp_cold (array bench, CI run).

.. image:: access_corners.png

Offsets are untrimmed. Noise is a .noise estimate of the amplifier in its
balanced state over the band that its measured resolution time sets, because
ngspice has no periodic noise analysis and its devices make no noise in a
transient run.

Read failure probability
------------------------

The read failure probability comes from the read path model (model/, and
doc/model.rst), at each corner's process and temperature and at 1.6, 1.8 and
1.95 V. The model integrates the bitline and data-line nodes of a read along
the wordline's own waveform until the sense enable, with parameters from block
runs at the same corner that hold the extracted slice, and adds in quadrature
the spread of the cell current, of the periphery's timing, the untrimmed
offset and the noise estimate. It agrees with the transistors' column read on
the differential at sense enable within 0.1 to 6.3 % (model bench, limit 15 %).

=========== ===================== ========== ======================== =========== ==========
Corner      Differential, model   Spread of  log10 P, macro fails a   Model       Error (%)
            1.6 / 1.8 / 1.95 V    the diff.  read, 1.6 / 1.8 / 1.95 V against
            (mV)                  (mV)                                transistors
                                                                      (mV)
=========== ===================== ========== ======================== =========== ==========
tt          203 / 225 / 242       9.2        -69 / -88 / -103         225 / 219   2.9
ss_cold     221 / 243 / 259       12.2       -57 / -71 / -82          221 / 221   0.2
ff_hot      179 / 203 / 222       7.1        -69 / -91 / -109         222 / 209   6.3
sn_fp_hot   144 / 171 / 187       7.1        -49 / -71 / -85          144 / 144   0.1
fn_sp_cold  267 / 284 / 298       14.2       -64 / -75 / -84          267 / 262   2.0
=========== ===================== ========== ======================== =========== ==========

The spread of the differential is at the corner's own supply. The error and
the model's own figure against the transistors are at the corner's own supply
too, where the differential is the smaller of the column bench's two reads.

The mismatch runs agree with the model. The column bench lost no read in 100
fixed-seed samples at each of the five corners, 100 at ss_cold and 85 C,
and 100 each at fn_sp_cold and 1.95 V at 0 and 85 C (``make sweeps``, Runs
outside CI, with the same seeds as CI's first samples). Over the 100 samples at
ss_cold its differential spread by 11.5 mV (mean 221.5 mV, least 192.8 mV),
against the model's 12.2 mV, and the offset bench's 40 samples gave an
offset sigma of 4.54 mV against the model's 5.48 mV (column and offset
benches with mismatch, each sample's own run log). The model predicts no
failure, and the runs see none. Its probabilities are Gaussian tails more
than 14 sigma out,
which say that mismatch as the kit models it does not fail a read, not how
often something else does. The 100 runs alone rule out only a rate of a few
percent.

.. image:: model_against_transistors.png

.. image:: failure_against_vdd.png

Self-test controller
--------------------

rtl/eldcol_bist.sv runs March C- over the 32 words with a data background of
0x00 in even words and 0xFF in odd ones, then writes and reads the physical
checkerboard, or the checkerboard alone when ``checkerboard_only`` is high as
reset is released. It launches every command at the falling edge of CLK,
takes Q into a register at the rising edge after the read's own edge and
compares it one edge later. It must be clocked at 5 ns with CLK high for
1.5 ns, the condition that the macro and the flow were run in. ``done`` rises
about 390 cycles after reset is released, and 70 for the checkerboard alone.

============================== ======================== ===========================================
Figure                         Value                    Run
============================== ======================== ===========================================
Bench failures                 0                        bist bench, Icarus
Unknown outputs after reset    0                        bist bench, Icarus
Routing and antenna violations 0                        flow bench, OpenROAD flow, sky130hd
Worst setup slack              0.102 ns                 flow bench, slow and fast Liberty, 5 %
                                                        derate
Worst hold slack               0.171 ns                 flow bench, as above
Standard cells                 228 cells, 2014 um2      flow bench, the flow's final metrics
Checkerboard, whole macro      done, fail low,          cosim bench at tt, d_cosim with Icarus,
                               256 bits compared        extracted slice
============================== ======================== ===========================================

The bench compares the controller's commands with a reference sequence typed
out from the March C- element list, in both modes, and injects stuck-at,
transition, coupling, row-alias and no-access faults into the behavioural
view. Each is flagged in March C-. In the checkerboard alone, an alias of
rows 4 and 12 is missed, because both rows hold the same phase of the
checkerboard, and the bench lists it as a known miss.

Layout
------

The column slice (two precharges, the 2:1 mux and the sense amplifier of one
bit) is drawn by layout/column_slice.tcl from the kit's device generators. It
measures 7.0 by 31.0 um (217 um2, signoff run signoff/column_slice.toml, LVS)
and sets the column pitch at 3.5 um. Its configuration passes DRC, LVS and
its offset row with a last line of SIGNOFF PASS. The rest of the macro is not
drawn.

.. image:: column_slice.png

Views
-----

============================== =================================================================
View                           File
============================== =================================================================
SPICE netlist                  spice/eldcol.spice with spice/array.spice and one file a block
Column slice layout            layout/column_slice.tcl (Magic), ``make layout`` writes the GDS
Behavioural view               rtl/eldcol.sv, SystemVerilog for simulation
Self-test controller           rtl/eldcol_bist.sv, synthesisable SystemVerilog
Controller flow                flow/ (OpenROAD flow scripts, sky130hd)
Read path model                model/ (Python)
============================== =================================================================

The behavioural view takes CE, WE, A and D at the rising edge. A read makes
the bits of Q that change unknown from 1.20 ns after the rise and gives the
word at 2.36 ns (parameters ``ACCESS_MIN`` and ``ACCESS_MAX``). These are the
shortest and longest read access of the chain-timed design. The replica-timed
read of the table above gives 1.40 to 2.62 ns, and the view's parameters have
not been brought to it. Unknown inputs at a sampled
edge make unknown what they may touch. The view does not check the clock's
high and low times, setup or hold.
