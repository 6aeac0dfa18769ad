Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan found three more cases. The first landing
was then reviewed in turn (third review). Each row gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it and
its state. A state of met means that the covering rows pass in the full
signoff run, on the drawn slice where the bench holds it, and what is still
open is listed in ``signoff/pending``. The states of the first three reviews
were set by the full signoff run that ``bash .ci/run`` made on a clean clone on
2026-12-25, and those of the review of the third landing by the run on a clean
clone of commit a47c548 on 2026-12-26.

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
     - Q is taken into a register at the rising edge after the read's own
       and compared one edge later. The behavioural view has the macro's
       latency and holds Q.
     - bist_bench (a compare at the read's own edge gave 2 failures in a
       scratch copy), cosim_fail and cosim_bits_compared (co-simulation)
     - met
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
       transition; bist_bench, with no-access reads of words 0, 13 and 31
     - met
   * - DR5
     - serious
     - A 10 ps step ceiling makes the checkerboard too slow for CI.
     - Inverse pattern preset by .ic, a 0.5 ns step ceiling, and faults only on
       the short benches.
     - CPU time printed by CI
     - met, at most 11.5 CPU minutes an array run (CI run of c9c28f1)
   * - DR6
     - serious
     - Sizing from the mismatch area constant alone underestimates the offset
       and the cell-current spread.
     - The pair and the cell are sized from the kit's full expression and
       fixed-seed runs, and the model takes its sigmas from the same
       expression.
     - offset_sigma, read_failures; the model bench's offset and differential
       sigmas set beside the mismatch runs (datasheet, Read failure
       probability)
     - met, 5.0 to 6.7 mV over the five corners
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
     - met, 0.54 ns and 173 mV
   * - DR9
     - moderate
     - A wordline that falls after SAE swings the bitlines about 1 V.
     - The read wordline is a self-timed pulse that ends before ``sae`` rises.
     - the array run's bitline swing, and read_energy
     - pending, read_energy is 4.16 pJ at tt with the drawn slice
   * - DR10
     - moderate
     - A one-node bitline model reads high, and the resistor bias weakens the
       tail at ss_cold.
     - The model has a bitline node and a DL node on each side, and both
       lines of the other column of the pair, and the tail bias is sized at
       the slowest corner.
     - model_agreement (model bench), read_access
     - met, 0.4 to 4.8 % at the five corners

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
     - clock_minimum_reads (clock bench, which reads the same words at the
       stated minimum clock at ss_cold and sn_fp_hot); unique_words (unique
       bench) in the crossings
     - met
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
       of ``sae``. The shortest high and low times were searched at ss_cold,
       sn_fp_hot and fn_sp_cold and are stated with a margin (architecture,
       Timing).
     - clock_minimum_reads, clock_minimum_differential and
       clock_minimum_far_write (clock bench at 1.25 ns high and 2.75 ns low)
     - met at ss_cold and sn_fp_hot

Third review
------------

The first landing was reviewed by reading its netlists, benches and waveforms, and by running a random sequence of its own on the whole macro.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - L1
     - serious
     - The column bench loaded the read wordline with 2 cells and 5 fF, ``pcb``
       with 190 fF for fifteen more slices, ``sae`` with 30 fF and no write
       driver, so it read 358 mV of bitline differential at sn_fp_hot where the
       whole macro gave 239 mV.
     - benches/column_bench.py writes the column bench from the macro's own
       generator: the rest of the read row as half-selected cells on their own
       precharged pairs, eight slices, eight write drivers with ``wen`` low,
       eight output latches, the input latches and idle row decoders on the
       enables, and the macro's wire loads. The array run also prints the
       smallest DL differential at ``sae`` and the lowest read wordline peak.
     - bitline_differential, read_failures, read_failures_slow_hot (column
       bench); dl_diff_min, wl_peak (array run)
     - met at every corner on the drawn slice
   * - L2
     - moderate
     - The offset search never checked that the ends of its bracket decide
       opposite ways, and a systematic offset leaves the sigma unchanged.
     - Both ends are simulated first and no figure is printed unless they
       decide opposite ways. A row holds the mean and the sigma together. A
       test injects 150 mV and must get no figure.
     - offset_3sigma (offset bench), tests/test_offset.py
     - met
   * - L3
     - moderate
     - At ss_cold with a 3 ns cycle a read right after a write of the opposite
       value into another word of the same column returned the written value.
     - The shortest CLK high time, low time and cycle are searched at ss_cold,
       sn_fp_hot and fn_sp_cold with a sequence that holds the case, and stated
       with a margin under Timing in the architecture document.
     - clock bench at the stated minimums
     - met at ss_cold and sn_fp_hot at 1.25 ns high and 2.75 ns low
   * - L4
     - moderate
     - The write bench took the second flip at the cell node's second crossing,
       which could be the first write crossing back, so a negative time dropped
       out of the maximum.
     - Each flip is measured inside its own write's window, and the number of
       writes that flipped is printed as a count.
     - write_flip, writes_flipped (write bench)
     - met at every corner
   * - L5
     - minor
     - The bitline wire load was 5 fF for about 43 um of metal 2, against 7 to
       8 fF from the kit's coefficients with the neighbours, and bl to blb
       coupling was not modelled.
     - Each estimated wire load is given with its length, layer and the kit's
       coefficients in the architecture document (Wire loads). The bitlines
       carry 3.5 fF to ground and 2.2 fF to each neighbour. The slice's own
       wiring comes from its extraction.
     - every whole-macro and column bench
     - done
   * - L6
     - minor
     - The output latch's input inverters trip above the amplifier's balanced
       level at ss_cold and fn_sp_cold, so ``set_b`` and ``reset_b`` can assert
       together.
     - The headroom bench drives two output latches, one holding each value,
       from an amplifier at the 90 mV floor and counts dips, wrong values and
       double toggles. The latch is unchanged.
     - output_latch_held (headroom bench)
     - met at every corner
   * - L7
     - minor
     - The noise bench integrated over a band set by tt's resolution time at
       every corner.
     - Each corner's band is taken from its own resolution time.
     - noise_estimate (noise bench)
     - done; the estimate stays pending over 1 mV at ss_cold and fn_sp_cold
   * - L8
     - minor
     - At the end of a write in the array run at tt ``bl0`` falls to about
       -0.15 V.
     - Explained in the architecture document (Bitlines at the end of a write):
       the falling wordline's charge on a half-selected bitline that the cell
       has discharged. The cells of that column keep their data.
     - a copy of the array bench at tt that saves column 0's cells
     - explained

Review of the third landing
---------------------------

The landing that drew the column slice and built the model, the self-test
controller, its flow and the co-simulation was read by one reviewer, who also
repeated its CI run on a clean clone and ran a random sequence of reads,
writes and CE-low cycles on the whole macro with the extracted slice. T1, T5,
T6 and T8 are taken up with the model and the interface, after the
replica-timed read, and are open here.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - T1
     - serious
     - The model's read-failure probability has no term for the sense timing,
       although the drawn slice's first mismatch runs lost reads through the
       delayed enable racing the pulse end.
     - Not yet made. A timing term is to be added to the model, with a test
       of a known margin.
     - none yet
     - open
   * - T2
     - serious
     - The completion delay was shortened in steps until one sample at
       ss_cold passed, nothing measured the margin from the amplifier's
       decision to the pulse end, and the crossings were last run on the
       schematic with the old delay.
     - ``sae`` is timed by a replica column, and the pulse ends a fixed delay
       after ``sae`` (architecture, Operation). The column bench prints the
       time from the output latch's capture to the end of the pulse, and a row
       holds it at 100 ps or more in 100 mismatch samples at each of the five
       corners. The crossings were run again on the final design with the
       drawn slice (corner runs).
     - sense_margin (column bench), ``make crossings``
     - met at every corner, least 134 ps (sn_fp_hot) over 100 samples a
       corner in the CI run of 139ebec, on edges that the fourth review
       corrected (F5); every crossing run met its plain rows
   * - T3
     - serious
     - The nwell of the enable's first delay stage ended 0.5 um above the
       upper row of the input pair, over one side only.
     - The stage's PMOS sits in a well of its own under the vss rail, as far
       above the upper row as the latch's well is below the lower row. Both
       rows are 4.99 um from the nearest well edge in the built GDS (upper
       row's right gate 5.03 um), measured with KLayout.
     - the slice's DRC, LVS and offset rows, slice_floating_gate fault
     - done
   * - T4
     - serious
     - A pending row blamed signoff for labelling the macro's rows "on the
       schematic", a label that is right because those benches also hold
       schematic cells.
     - The row is gone, and the README says that the rows hold the extracted
       slice with the rest of the macro on its schematic.
     - measure.slice_source in .ci/run
     - done
   * - T5
     - moderate
     - In the co-simulation the bridge's two thresholds are equal, the
       compares are counted as read commands times eight, and it runs at tt
       only.
     - Not yet made.
     - none yet
     - open
   * - T6
     - moderate
     - The datasheet's setup and hold are the runs' conditions, not limits,
       and the flow's constraints hold the controller only to them.
     - Not yet made.
     - none yet
     - open
   * - T7
     - minor
     - The error budget's operating-point, resolved-level and sensitivity
       tables and the completion weight beside the amplifier were from the
       schematic with the old delay.
     - Measured again on the final design (error budget).
     - headroom, column and offset benches and their scratch copies named
       there
     - done
   * - T8
     - minor
     - At 1.6 and 1.95 V the model reuses the sigmas taken at the corner's own
       supply, which the datasheet does not say.
     - Not yet made.
     - none yet
     - open

Review of the fourth landing
----------------------------

The landing that made the read replica-timed was read by one reviewer, who
also ran the column bench at two further conditions, repeated its CI run on a
clean clone and ran random sequences at the stated minimum cycle. F1 and F2 are
taken up with the amplifier and the read energy, and are open here.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - F1
     - serious
     - The read energy rose to 4.84 pJ at tt, and the conclusion that 3.0 pJ
       is out of reach counted design choices (the tail conducting after the
       decision, the PMOS latch sized to carry it, a completion delay in every
       slice, the pulse end, the slice's wiring) as a floor.
     - Not yet made. The design failures now say that the conclusion does not
       hold. A node-by-node energy budget and an amplifier that draws no
       current once it has decided come next.
     - none yet
     - open
   * - F2
     - moderate
     - The replica trips before the real wordline is half up, so the
       on-time follows gate delays and the differential spans 144 to 262 mV
       over the corners.
     - Not yet made.
     - none yet
     - open
   * - F3
     - moderate
     - The energy_split row could not fail, because every block sits on a
       metered port and the parts sum to the supply by Kirchhoff's law.
     - The row is gone. The energy bench's generator refuses an instance whose
       name files it under another kind than the cell it holds, or that no
       kind claims, and tests hold every block of the macro to the meter of
       its cell, with a misfiled and an unclaimed block that must fail.
     - tests/test_energy_bench.py
     - done
   * - F4
     - moderate
     - The error budget quoted differentials that no recorded run gave, and
       the datasheet and pending list a per-group energy split from a scratch
       deck that was not kept.
     - Every figure of the error budget names its run: the CI run, the
       sweep, a named ``signoff sim`` command, or a scratch run with its
       command form and the state of the design it ran on. The budget's
       differentials and spread come from the CI run and the sweep. The
       per-group split is gone from the datasheet and the pending list, and
       the design failures say that its deck was not kept.
     - the error budget's run forms, ``make sweeps``
     - done
   * - F5
     - moderate
     - sense_margin took the capture at ``qa`` crossing VDD/2 and the deadline
       at ``sae`` falling, so a read of 0 captured one NOR delay early and the
       deadline came before the output latch's input fell.
     - Capture is now the later of ``qa`` and ``qb`` settling within a tenth
       of the supply of its rail, and the deadline the fall of the read's own
       latch input. A measure that finds no edge fails the row.
     - sense_margin and tests/test_column_margin.py
     - done
