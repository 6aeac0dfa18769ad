Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan found three more cases. Each row gives the
failing case, its severity, the fix or the reason for none, the test or run
that covers it and its state. A state of met means the covering run passes at
the corners where it has been run, and the corners still open are listed in
``signoff/pending``.

First review
------------

===== ======== ======================================================= ========================================================= ========================================== ===========================
Case  Severity Failing case                                            Fix                                                       Covered by                                 State
===== ======== ======================================================= ========================================================= ========================================== ===========================
DR1   serious  Input latches that reopen at CLK fall move the mux and  The latches reopen only when CLK is low and the delayed    array run: a write of word 31 is followed  met at tt
               the write data while a write's wordline is still high.  wordline enable, ``wen`` and ``sae`` have all fallen.     by a read of word 0 with every address
                                                                                                                                 bit moving at the falling edge
DR2   moderate The self-test controller compares Q at the edge that    Compare one cycle after the read's own edge.              bist_bench                                 not yet built
               starts the read.
DR3   moderate Word data of 0x55 and 0xAA gives column stripes, not a  The array run writes 0xFF where A[1] xor A[0] is 0 and    array run, bit check in array coordinates  met at tt
               checkerboard.                                           0x00 elsewhere, and checks cells in array coordinates.
DR4   serious  Reads whose expected value equals the held Q have no    Reads in the order 0, 1, 3, 2, 4, ..., output latches      array run, and the post script's tests     met
               edge, so a dead read passes.                            preset, and a read with no Q transition fails.            with a record that has no transition
DR5   serious  A 10 ps step ceiling makes the checkerboard too slow    Inverse pattern preset by .ic, a 0.5 ns step ceiling,     CPU time printed by CI                     met, 7 to 8 CPU minutes
               for CI.                                                 faults only on short benches.                                                                        for each array run
DR6   serious  Sizing from the mismatch area constant alone           Pair and cell sized from the kit's full expression and    offset_sigma, read_failures                met at tt (5.9 mV)
               underestimates offset and cell-current spread.          fixed-seed runs.
DR7   serious  At fast nfet, slow pfet and 0 C the pair has no         fn_sp_cold is a locked corner; the amplifier resolves     headroom (margin -176 mV at fn_sp_cold),   met on the column and
               headroom.                                               with the pair in triode.                                  offset_sigma at fn_sp_cold                 offset runs at fn_sp_cold
DR8   serious  NMOS is weaker hot and PMOS weaker cold at 1.6 V, so a  sn_fp_hot is a locked corner; the cell current and the    write_flip and bitline_differential at     met (0.50 ns, 338 mV)
               cold skewed corner misses the hardest write.            write are sized there.                                    sn_fp_hot
DR9   moderate A wordline that falls after SAE swings the bitlines     The read wordline is a self-timed pulse that ends about   array run prints the bitline swing;        pending: read_energy
               about 1 V.                                              as ``sae`` rises.                                         read_energy
DR10  moderate A one-node bitline model reads high, and the resistor   The model is to have a bitline and a DL node; the tail    model_agreement, read_access               model not yet built
               bias weakens the tail at ss_cold.                       bias is sized at the slowest corner.
===== ======== ======================================================= ========================================================= ========================================== ===========================

Second review
-------------

===== ======== ======================================================= ========================================================= ========================================== ===========================
Case  Severity Failing case                                            Fix                                                       Covered by                                 State
===== ======== ======================================================= ========================================================= ========================================== ===========================
R1    serious  The checkerboard passes on a macro with aliased rows    A second whole-macro run writes 32 address-derived        unique_words row (unique bench)            met at tt
               or swapped data bits, since every word is 0x00 or 0xFF. words, all different, in which no two bit positions
                                                                       carry the same sequence, and reads them back.
R2    serious  The amplifier's low node stops at the pair's common     A completion latch pulls the low node to ground after     read_failures_sf_high_supply row (column   met
               source, near the output latch's trip point at sf,       the PMOS latch decides, and the output latch takes        bench with mismatch at sf, 1.95 V, 0 and
               1.95 V.                                                 ``y`` and ``yb`` through skewed inverters.                85 C)
R3    moderate Minimum CLK high and low times are undefined, and a     Precharge, the amplifier reset and the latch reopening    array and unique runs at 2.5 ns high and   pending: shorter CLK
               CLK fall during ``sae`` restarts precharge.             wait for the end of ``sae``. The datasheet states the     low                                        times not run
                                                                       high and low times that the runs simulate.
===== ======== ======================================================= ========================================================= ========================================== ===========================
