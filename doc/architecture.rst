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
control        spice/control.spice        clk ce we wle pcb sae wen open open_b vdd vss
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
wordline enable (``wle``) rises. In a read ``wle`` falls again by itself: its
own rise sets a timer in the control block, held until CLK falls, so the
selected wordline is a pulse of about three gate delays at every corner. The
sense enable (``sae``) is timed by a chain of long-channel inverters from the
clock and rises just after the wordline has fallen. The amplifier resolves,
its completion latch pulls the low node towards ground, the output latch
captures the result and the Q buffer drives the pin. ``sae`` is a pulse of
about 0.56 ns at tt (a copy of the column bench with a 20 ps step ceiling, as
in the error budget).

In a write ``sae`` stays low, ``wen`` rises with the clock and the write
driver pulls ``dl`` or ``dlb`` to ground through the mux. The wordline and
``wen`` stay high until CLK falls.

Precharge and the reopening of the input latches both wait until CLK is low,
the delayed wordline enable has fallen and ``sae`` has ended, so nothing moves
under a live wordline or a resolving amplifier.

Timing
------

=========================== ========== ===========================================
Parameter                   Value      Basis
=========================== ========== ===========================================
Minimum CLK high time       2.5 ns     checkerboard and unique-word runs at tt
Minimum CLK low time        2.5 ns     checkerboard and unique-word runs at tt
Minimum cycle               5.0 ns     checkerboard and unique-word runs at tt
Setup of CE, WE, A, D       2.5 ns     inputs change at the falling edge in the runs
Hold of CE, WE, A, D        2.5 ns     inputs change at the falling edge in the runs
=========================== ========== ===========================================

These are the conditions that the runs simulate, not characterised limits.
Shorter high and low times have not been run. A read needs CLK high until the
end of the sense pulse, about 1.4 ns after the edge at tt in the column bench,
and a write needs it until the cell has flipped, 0.34 ns after the wordline's
rise at tt and 0.49 ns at sn_fp_hot in the write bench of the full signoff
run.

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

Self-timed read wordline
   The plan ends the read wordline enable one wordline-path delay before
   ``sae``, from the same chain. A timer started by the clock gave a pulse that
   the wordline driver swallowed at tt and ss_cold (column bench), so the read pulse is
   started by ``wle`` itself. ``sae`` still comes from the chain.

Precharge release from the clock pin
   The precharge release is taken from CLK ahead of the clock buffer, so that
   it comes before the wordline rises.

Bitcell access devices at L = 1.0
   The plan sizes the cell above minimum. Its access and pull-up devices are
   0.42 / 1.0 um, which set the read current near the 25 uA target at
   sn_fp_hot (30 uA) and cut their threshold mismatch to about 9 mV, both from
   scratch decks of 200 mismatch samples.
