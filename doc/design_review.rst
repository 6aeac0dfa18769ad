Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan found three more cases. Each row gives the
failing case, its severity, the fix or the reason for none, the test or run
that covers it and its state. A state of met means that the covering rows pass
in the full signoff run on the schematic, and what is still open is listed in
``signoff/pending``. Every figure in the tables is from the full signoff run
that ``bash .ci/run`` made on a clean clone on 2026-12-25.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR1
     - serious
     - Input latches that reopen at CLK fall move the mux and the write data
       while a write's wordline is still high.
     - The latches reopen only when CLK is low and the delayed wordline enable,
       ``wen`` and ``sae`` have all fallen.
     - array run, where a write of word 31 is followed by a read of word 0
       with every address bit moving at the falling edge
     - met at every corner
   * - DR2
     - moderate
     - The self-test controller compares Q at the edge that starts the read.
     - Compare one cycle after the read's own edge.
     - bist_bench
     - not yet built
   * - DR3
     - moderate
     - Word data of 0x55 and 0xAA gives column stripes, not a checkerboard.
     - The array run writes 0xFF where A[1] xor A[0] is 0 and 0x00 elsewhere,
       and checks the cells in array coordinates.
     - array run
     - met at every corner
   * - DR4
     - serious
     - Reads whose expected value equals the held Q have no edge, so a dead
       read passes.
     - Reads in the order 0, 1, 3, 2, 4, ..., output latches preset, and a
       read with no Q transition fails.
     - array run, and the post script's tests with a record that has no
       transition
     - met
   * - DR5
     - serious
     - A 10 ps step ceiling makes the checkerboard too slow for CI.
     - Inverse pattern preset by .ic, a 0.5 ns step ceiling, and faults only on
       the short benches.
     - CPU time printed by CI
     - met, at most 7.4 CPU minutes an array run
   * - DR6
     - serious
     - Sizing from the mismatch area constant alone underestimates the offset
       and the cell-current spread.
     - The pair and the cell are sized from the kit's full expression and
       fixed-seed runs.
     - offset_sigma, read_failures
     - met, 5.7 to 6.1 mV
   * - DR7
     - serious
     - At fast nfet, slow pfet and 0 C the pair has no headroom.
     - fn_sp_cold is a locked corner, and the amplifier resolves with the pair
       in triode.
     - headroom (margin -212 mV at fn_sp_cold), offset_sigma and the column
       runs at fn_sp_cold
     - met
   * - DR8
     - serious
     - NMOS is weaker hot and PMOS weaker cold at 1.6 V, so a cold skewed
       corner misses the hardest write.
     - sn_fp_hot is a locked corner, and the cell current and the write are
       sized there.
     - write_flip and bitline_differential at sn_fp_hot
     - met, 0.49 ns and 358 mV
   * - DR9
     - moderate
     - A wordline that falls after SAE swings the bitlines about 1 V.
     - The read wordline is a self-timed pulse that ends before ``sae`` rises.
     - the array run's bitline swing, and read_energy
     - pending, read_energy is 3.72 pJ at tt
   * - DR10
     - moderate
     - A one-node bitline model reads high, and the resistor bias weakens the
       tail at ss_cold.
     - The model is to have a bitline node and a DL node, and the tail bias is
       sized at the slowest corner.
     - model_agreement, read_access
     - model not yet built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - R1
     - serious
     - The checkerboard passes on a macro with aliased rows or swapped data
       bits, since every word is 0x00 or 0xFF.
     - A second whole-macro run writes 32 address-derived words, all
       different, in which no two bit positions carry the same sequence, and
       reads them back.
     - unique_words (unique bench)
     - met at tt
   * - R2
     - serious
     - The amplifier's low node stops at the pair's common source, near the
       output latch's trip point at sf, 1.95 V.
     - A completion latch pulls the low node down after the PMOS latch has
       decided, and the output latch takes ``y`` and ``yb`` through skewed
       inverters.
     - read_failures_sf_high_supply (column bench with mismatch at sf,
       1.95 V, 0 and 85 C)
     - met
   * - R3
     - moderate
     - Minimum CLK high and low times are undefined, and a CLK fall during
       ``sae`` restarts precharge.
     - Precharge, the amplifier reset and the latch reopening wait for the end
       of ``sae``. The datasheet states the high and low times that the runs
       simulate.
     - array and unique runs at 2.5 ns high and low
     - pending, shorter CLK times not run
