Design failures
===============

Each entry is a failure met while designing eldcol, with its cause and the fix
that went in. Figures are from ``signoff sim`` runs of the named bench on the
schematic, or from scratch decks outside the repository where the entry says so.

Bitcell
-------

Read current three times the target
   A cell of 0.84 / 0.42 / 0.42 um at L = 0.15 gave 81 uA of read current at
   sn_fp_hot, three times the 25 uA target, with 57 mV sigma(V_t) on its access
   devices (scratch decks of 200 mismatch samples). The access devices were
   lengthened to 0.42 / 1.0 um, which gives 30 uA and 9 mV.

Write trip level too low after lengthening the access devices
   With 0.42 / 1.0 access devices and 0.42 / 0.3 pull-ups the bitline had to
   fall below 207 to 284 mV to write at sn_fp_hot, because a weaker access
   device faced a fast pull-up. The pull-ups were lengthened to 0.42 / 1.0 um,
   which restores a trip level of about 450 mV.

Write bench refused for its unit
   The first write bench printed t_flip in seconds, and signoff refused the
   figure as lacking its unit's prefix. The deck now scales it to ns.

Sense amplifier
---------------

High node held down by a narrow PMOS latch
   A 2 / 0.15 um PMOS latch with a 72 uA tail could not carry the tail current
   on the losing side, and the high node stayed at 0.86 V at tt and 0.68 V at
   fn_sp_cold (headroom bench). The latch was widened and the tail current
   limited. Since the completion latch below was added, the high node is held
   by a fully on PMOS and the latch is 4 um.

No resolution with a short, wide pair at sf, 1.95 V
   With a 2 x 4 / 0.15 um pair the low node sat at V_DLB - V_GS,n, about
   0.98 V at sf, 1.95 V, 0 C, so the slow cold PMOS could not lift the high
   node and nothing resolved (headroom bench, ``--corner fn_sp_cold --at
   vdd=1.95``). The pair became 2 x 1.5 / 0.5 um, whose larger overdrive pulls
   the low node about 0.2 V lower.

Low node left near the output latch's trip point
   After resolution the winning side's node stops at the pair's common source,
   not at ground. In the column bench at tt it stayed at 0.87 to 1.1 V, and at
   ff_hot at 1.3 V, against a NAND latch that tripped at 0.96 V at tt and
   0.72 V at fn_sp_cold, so Q never moved (read_failures = 1 at every corner,
   and 128 of 256 bits in the array run at tt). Skewing the NAND inputs harder
   (3 um pull-up against a 0.42 / 2 um pull-down) only raised the trip to
   1.06 V at tt and 0.77 V at fn_sp_cold, because a slow cold PMOS sets it. A
   completion latch was added: a cross-coupled NMOS pair on ``y`` and ``yb``,
   switched to ground by a locally delayed ``sae``, pulls the low node to
   ground once the PMOS latch has decided. A copy of the column bench then
   read correctly at all five corners and at sf, 1.95 V, with low levels of
   0.1 to 0.6 V.

Completion latch entering the decision
   With the completion pair at 2 / 0.15 um and switched 0.28 ns after ``sae``,
   the offset sigma at tt rose from 5.9 to 8.1 mV (offset at tt, 40 samples),
   because near balance the PMOS latch had not decided when the pair turned
   on. The pair went to 1 / 0.5 um and its delay was lengthened, which
   brought the sigma back to 5.9 mV. The final full signoff run gives 6.1 mV
   at tt.

Completion delay swallowed by the sense pulse
   With a delay of two 0.84 / 1.0 um stages, or a 0.42 / 0.8 um second stage,
   the delayed enable never rose within the 0.5 ns sense pulse at ss_cold and
   fn_sp_cold, where the slow cold PMOS pulls it up (column bench). The delay
   now has a small first stage and a second stage with a 0.84 um pull-up at
   L = 0.8, and the pulse was later lengthened as described below.

Crowbar current through the output reset
   With the completion switch on the delayed enable alone, it stayed on for
   the length of the delay after ``sae`` fell, while the output reset and
   equalizer pulled the nodes up through it. The slices drew 2.46 pJ per read
   at tt (scratch energy deck of four reads with a supply for each kind of
   block). ``sae`` was put in series with the completion switch.

Tail cut-off left the pair conducting
   A second tail switch that opened when the completion latch fired was meant
   to stop the tail current. Once the tail was cut, the pair's common source
   floated and both pair devices conducted from the high node into the low
   node, about 100 uA per amplifier at tt, which held the low node at 0.36 to
   0.57 V (headroom bench). PMOS switches between the pair and the latch,
   opened by the delayed enable, stopped that current but loaded the delayed
   enable so heavily that the energy deck rose from 3.65 to 4.03 pJ. Both were
   removed, and the tail now conducts for the whole sense pulse.

Sense pulse too short for the completion latch
   With the delayed enable buffered for the switches above, it rose 0.4 ns
   after ``sae`` at tt and the 0.48 ns pulse ended before the latch could act,
   so no read captured (column bench at every corner). With the switches gone
   the delay is about 0.3 ns, and the pulse now ends at the thirteenth chain
   stage, about 0.2 ns later than before, so that the low node reaches 0.07 to
   0.27 V at every corner (scratch energy deck of the whole macro).

Step ceiling too coarse for regeneration
   With a 0.5 ns step ceiling ngspice stepped over the latch's regeneration,
   and the offset search returned +3 mV instead of -9.6 mV. The offset and
   headroom benches use a 20 ps ceiling.

Offset samples split by the output latch's history
   Without a defined output-latch state the 40 offset samples split into two
   groups (sigma 20.8 mV), because the NAND latch loaded ``y`` and ``yb``
   according to the value it held and favoured the last read by about 9 mV.
   The output latch now takes ``y`` and ``yb`` through two equal inverters,
   and the nominal offset at tt fell from 9.1 mV to 0.02 mV.

``vbias`` kicked by the tails
   With the tail switch below the current source, the eight sources' gate
   capacitance pulled ``vbias`` down by 30 to 49 mV at ``sae`` and slowed
   resolution by about 0.15 ns. The switch was moved above the source, and the
   kick is now 11 to 21 mV.

Latch operating point resolved
   A plain ``.op`` of a latch sometimes settled in a resolved state, which made
   the common-mode margin meaningless. The headroom bench ties the measured
   amplifier's latch nodes with a 0 V source.

Step ceiling of the column bench
   The column bench keeps the 0.5 ns step ceiling that the run time of CI
   needs. Against a copy with a 20 ps ceiling it moved the amplifier's levels
   at the end of the sense pulse by up to 120 mV, with the shorter pulse of an
   earlier control block, and it reads the bitline differential up to 16 mV
   high (555 against 539 mV at tt). The error budget takes its resolved levels
   from the 20 ps copy and its differentials from the bench, and says so. The
   bench itself is unchanged.

Control
-------

Precharge released after the wordline enable
   In the first control block the precharge release went through four gates
   from ``clk_i`` and rose 355 ps after the clock, after ``wle`` (257 ps), so
   precharge fought the wordline at the start of each read (scratch deck of
   the control block at tt). The release is now taken from the clock pin
   through a NOR3 and a NOR2 and rises at 212 ps.

Bitlines swinging 1.5 V
   With the read wordline held for two chain stages and ``sae`` at the fourth,
   the bitline differential at ``sae`` was 1545 mV at tt (column bench), the
   array run drew 2.53 pJ per read, and the bitline swing was 783 mV. The read
   wordline is now cut by a timer of its own.

Read wordline pulse swallowed
   A timer started by ``clk_i`` (one long-channel stage of L = 0.7 or 0.85)
   gave a ``wle`` pulse too short to pass the wordline driver and the row
   decoder, and the wordline never rose at tt, and at ss_cold with L = 0.85
   (column bench). The timer is now set by ``wle`` itself and held until CLK
   falls, so the wordline gets a full pulse at every corner.

Read wordline too short in the whole macro
   A faster timer (wider complex-gate pull-up and AOI pull-down, a 5 um
   ``wle`` pull-down and a 3 um wordline pull-down) cut the bitline
   differential from 541 to 390 mV at tt in the column bench, which passed at
   every corner. In the whole macro, with its real decoder loads, the wordline
   then peaked at only 1.08 to 1.20 V at ss_cold, sn_fp_hot and fn_sp_cold and
   no read captured (scratch energy deck of the whole macro). The timer went
   back to its slower sizing.

Read energy above the limit
   The array run at tt drew 4.13 pJ per read before the fixes above, against
   the specification's 3.0 pJ. These attempts were made, each checked with the
   scratch energy deck (four reads at tt, whole macro, a supply for each kind
   of block):

   1. The completion switch stack and a tail cut-off (slices from 2.46 to
      1.35 pJ, total 3.84 pJ). The cut-off was later removed, as above.
   2. Precharge devices from 1.5 / 1.5 / 1 um to 0.84 / 0.84 / 0.5 um and a
      PMOS latch of 4 um rather than 10 um (control from 1.73 to 1.51 pJ).
   3. The tail current from 72 to 45 uA, narrower tail switches and a smaller
      Q buffer (total 3.52 pJ).
   4. A faster read wordline timer (3.10 pJ), withdrawn because reads failed
      in the whole macro, as above.
   5. Precharge devices of 0.6 / 0.6 / 0.42 um and smaller precharge and
      ``sae`` drivers, which were kept. A 34 uA tail failed a read at ss_cold
      in the column bench, and 0.6 um pull-ups in the output latch's input
      inverters failed reads in the whole macro, both tried with the faster
      timer of attempt 4, so both were undone.

   6. Small PMOS switches (1 um) between the pair and the latch, opened by the
      delayed enable, to stop any current through the pair once the
      completion latch holds. The energy deck at tt fell only from 3.70 to
      3.66 pJ, and reads failed at ss_cold and fn_sp_cold in the column bench
      and the energy deck, where the slow cold PMOS in series slowed sensing.
      They were removed.

   The longer sense pulse that the slow corners need costs about 0.3 pJ, and
   the row stays pending with its figure from the array run. The energy deck
   at tt now gives 1.4 pJ in the control block, 1.4 pJ in the slices and
   0.5 pJ in the output latches and Q.

   With the drawn slice the figure rose to 4.16 pJ at tt (full signoff run).
   The extraction puts 34 fF of wiring on ``dl``, ``dlb``, ``y``, ``yb`` and
   ``sae`` of each slice against the 4 fF estimated before, and ``sae`` and
   one of ``y`` and ``yb`` swing fully in every read. The energy has not been
   broken down again on the drawn slice, no further attempt has been made,
   and the row stays pending.

   The energy bench (whole macro, drawn slice, a 0 V meter on each kind of
   block, eight checkerboard reads at tt) then split those 4.16 pJ into 1.60
   in the slices, 1.59 in the control block, 0.49 in the output latches and
   Q, 0.22 in the row decoders, 0.12 in the input latches, 0.09 in the bias
   and 0.05 in the predecoders. With the replica column in place of the
   chain the bench gave 4.64 pJ, with 1.85 in the slices, 1.60 in the
   control block and 0.20 in the replica. The sense pulse was 0.74 ns at tt
   against 0.48 ns, because it ends a fixed delay after ``sae`` that must
   cover the output latch's capture at sn_fp_hot with 100 ps to spare. A
   scratch copy of the bench with a meter on each group of the control block
   and of the slices (its deck was not kept, so these group figures cannot be
   run again, and the datasheet no longer quotes them) put 0.45 pJ in the ``sae`` driver and its load, 0.24 in
   ``pcb``, 0.18 in the latch enables and 0.17 in ``wle``, and in the slices
   0.67 pJ in the PMOS latches (the tail current for the rest of the pulse
   once the amplifier has decided), 0.59 in the output resets (the low node
   restored to VDD), 0.36 in the local completion delays and 0.23 in the
   precharge. These further attempts were made:

   7. The completion delay taken out of the slices and ``sae_late`` driven
      from the pulse-end chain of the control block, for all eight
      amplifiers. On the schematic the energy bench fell from 4.03 to
      3.79 pJ with ``sae_late`` from the chain's second stage and two
      inverters, but the capture-to-end margin at tt fell from 245 to 127 ps
      (column bench without mismatch), and to 3.95 pJ with ``sae_late`` from
      the first stage, where the margin was 231 ps. Not kept, because the
      slice would have to be drawn again for 0.1 to 0.2 pJ and the margin
      is what the pulse's length is set by.
   8. The replica wordline's load halved (the ``rblb`` side access devices
      of the replica cells on ``vss``) and its driver halved: 4.66 pJ
      against 4.64 pJ, because the later trip lengthened every bitline's
      swing (slices +0.09 pJ) more than the replica saved (-0.035 pJ). Not
      kept.
   9. Narrower tail and completion switches on ``sae`` (1 um and 1 um for
      2 um and 1.5 um): 3.95 against 4.03 pJ on the schematic, with 22 ps
      less margin at tt. Not kept, for the same reasons as attempt 7.

   Lengthening the last two pulse-end stages to L = 0.35 um for the margin
   (Replica timing, below) raised the figure to 4.77 pJ, and the ``busy``
   term of the precharge and latch enables to 4.84 pJ (energy bench at tt,
   final design). Attempts 7 to 9 together would save about 0.3 pJ. The
   specification's 3.0 pJ is out of reach with this amplifier and its
   timing: the tail current that flows for the whole pulse, which the
   slowest capture sets, the full swing of ``sae`` on eight amplifiers and
   of one amplifier node a read, the completion delays and the enables of
   the control block come to about 3.4 pJ before the bitlines, decoders,
   replica and Q are counted (the scratch split above). The row stays
   pending with 4.84 pJ.

   That conclusion does not hold. The design review of the fourth landing
   counts about 1.2 pJ of the 3.4 pJ as design choices rather than a floor:
   the tail conducting after the decision, a PMOS latch sized to carry it,
   a completion delay in every slice, a pulse end set by the slowest
   capture, and the slice's wiring. None of those structures was changed in
   attempts 7 to 9. The read energy is next taken up with a node-by-node
   budget and an amplifier that draws no current once it has decided.

Replica timing
--------------

Replica wordline from a row decoder
   The first replica column took its wordline from a full row decoder on
   ``wle``, with the load of 16 cells, and started with the real wordlines.
   Its trip came late, the loop from the trip through ``wle`` and the row
   decoders to the wordline's fall took 400 to 470 ps at tt, and the bitline
   differential at ``sae`` was about 700 mV, with 5.04 pJ per read at tt
   (scratch copies of the column and energy benches). The replica wordline
   now has a NAND3 of ``clk_i``, ``rd`` and ``rbl`` of its own, two gates
   ahead of the row decoders, and a driver scaled to its eight cells.

Replica with fewer cells and more lead
   With k = 4 cells, a driver of half the width and the replica enable taken
   from the clock pin, the differential at ``sae`` was 191, 115 and 191 mV at
   tt, sn_fp_hot and ss_cold against 227, 150 and 229 mV with k = 8 (scratch
   copies of the column bench, nominal). The replica still tripped before the
   real wordline was half up, so the smaller k only lengthened the loop that
   sets the wordline's on-time, and the spread between the corners grew.
   k = 8 was kept.

Sense pulse end raced by the output latch
   With four control stages from ``sae`` to the end of the pulse, the output
   latch captured 146 ps before the pulse end at sn_fp_hot without mismatch
   and 98 ps in the worst of 100 mismatch samples (column bench, sample 89),
   under the 100 ps that the sense_margin row asks. The last two stages are
   now 0.84 / 0.42 um at L = 0.35, which gives 201 ps without mismatch there.

Margin read with the bench's step ceiling
   With the column bench's 0.5 ns step ceiling the capture-to-end margin came
   out at 269 ps at ss_cold, against 167, 188, 180, 179 and 179 ps with
   ceilings of 100, 50, 20, 10 and 5 ps (copies of the same run). The bench
   now uses 20 ps, which costs about 10 s a run instead of 6 s.

Precharge started under a read in flight
   With replica timing ``sae`` rises about 1.6 ns after the clock at ss_cold,
   later than the stated minimum CLK high time of 1.25 ns, and the read
   wordline has fallen well before it. Precharge and the reopening of the
   input latches waited only for CLK low, the delayed wordline enable and
   ``sae``, so a clock falling between the wordline's fall and ``sae`` would
   have restored the bitlines and moved the mux under the amplifier. This was
   found by reading the timing of the column bench at ss_cold. Both now also
   wait for ``busy``, high from the replica's trip to the end of the sense
   pulse. As a fourth device in the precharge release's 3 um PMOS stack,
   ``busy`` slowed the start of precharge after a write, and at ss_cold with
   CLK high for 3.0 ns and low for 2.5 ns the read after a write had 12 mV on
   its data lines (clock bench copy) where the chain's design had 127 mV. A
   NOR gate merging ``sae`` and ``busy`` ahead of a three-device stack gave
   115 mV there, but it started precharge later after a read, and the far
   cell's write after a read at ss_cold with CLK high for 1.0 ns then flipped
   36 ps after CLK fell. The stack now has four devices of 4 um, which
   gave 45 mV in the same read: the replica had also widened the ``we`` and
   ``rbl`` devices on ``wle_b`` to 4 um, and the clock's 1 um pull-up there
   let the write wordline fall later. That pull-up is now 2 um, which gives
   113 mV (clock bench copies at ss_cold, CLK high 3.0 ns and low 2.5 ns).

Precharge held off for good at start-up
   ``busy`` was ``rdone`` and ``end_b`` alone. In one of the 500 mismatch
   runs of the sense_margin row (tt, sample 61, CI run) the operating point
   came up with ``rbl`` at 0.79 V, ``rdone`` high, the end latch clear and
   no read latched, so ``busy`` held precharge and the input latches shut,
   nothing could restore ``rbl``, and neither read of the run fired ``sae``.
   ``busy`` now also needs ``rd``. Without a read latched it is low and
   precharge restores ``rbl``, and with one latched ``sae`` fires and ends
   the state. The same sample then read 227 mV with 188 ps of margin.

Model timing deck ended before the slow corner's second read
   The model's timing deck stopped at 9 ns, and at ss_cold the replica-timed
   ``sae`` of its second read rises at about 9.1 ns, so the model bench
   printed nothing there (CI run). The deck now runs to 11 ns, as the column
   bench does.

Sense enable runt under the read wordline
   ``sae`` waited for the delayed wordline enable ``wle_d`` to be low, but
   the replica trips before ``wle_d`` has risen at the start of a read, so
   ``sae`` carried a runt of up to 371 mV while the read wordline was still
   up (scratch copies of the column bench at each corner, with ``sae``
   saved). No read failed with it. The sense enable now waits for both
   ``wle`` and ``wle_d`` to be low.

Benches
-------

Column bench lighter than the macro
   The first column bench loaded the read wordline with 2 cells and 5 fF,
   ``pcb`` with 190 fF for fifteen more slices where the macro has eight,
   ``sae`` with 30 fF, and ``dl`` and ``dlb`` with no write driver. It read
   358 mV of bitline differential at sn_fp_hot where the whole macro gave
   239 mV on bit 0 at ``sae`` (array run at sn_fp_hot, raw file of the
   earlier full signoff run), and the failure "Read wordline too short in the
   whole macro" above went unseen in it. The bench is now written by
   benches/column_bench.py with the macro's own loads: the rest of the read
   row as half-selected cells on their own precharged bitlines, eight slices,
   eight write drivers with ``wen`` low, eight output latches with their Q
   loads, the fifteen input latches on the latch enables, fifteen idle row
   decoders on ``wle``, and the wire loads that spice/eldcol.py puts in the
   macro. It reads 193 mV at sn_fp_hot and 302 mV at tt (column bench).

Energy bench's last read without the next address
   The first energy bench measured its last read in the final cycle of the
   sequence, so that read's window lacked the input latches' and decoders'
   switching on the next address, which every other read carries. Its mean
   was 4.1375 pJ at tt. One more read now follows the measured ones and is
   not measured, which gives 4.1616 pJ, within 0.1 % of the array run's
   4.156 pJ on the same design.

Runs sharing signoff's output folder
   Two ``signoff sim`` runs of the same bench started together wrote into
   the same folder, which signoff empties at the start of each run, and one
   of them read the other's half-written raw file. Scratch runs now each
   name a folder of their own with ``--out``.

Model fault left without a figure
   With the capture-to-end margin in the column bench, the planted fault
   access_length_typo_model no longer failed model_differential: its reads
   failed, the margin's measures found no capture, and the model bench, which
   stops at any ngspice error, printed no figure at three of the five
   corners (CI run of a47c548, SIGNOFF FAIL on that fault alone). The
   model's copy of the column bench now leaves the margin out, since the
   model is compared on the differential alone.

Whole-macro runs beside CI out of memory
   A whole-macro run of ngspice takes about 2.1 GB. Four clock bench copies
   run beside ``bash .ci/run``, which itself runs up to eight at once, used
   the machine's 23 GB, and the kernel ended two runs, one of them CI's array
   run at ff_hot. That CI run was stopped and started again with nothing
   else running.

Measure named like a node
   In the first cut of the new column bench a measure named ``dl0`` took the
   place of the node ``v(dl0)`` in the measures after it, which then read a
   constant. The measures of the differential have names of their own
   (``true_read0``, ``comp_read0`` and so on).

Offset search without a decided bracket
   The offset search bisected over +-96 mV without running the ends, so an
   amplifier that always resolved one way, or an offset past the bracket,
   returned the bracket's end, and its samples gave a sigma near zero. The
   bench now runs both ends first and prints no figure unless they decide
   opposite ways, and an offset of 150 mV injected past either end gives
   none. A row on the mean and three sigma together holds a systematic
   offset, which moves every sample alike and leaves the sigma unchanged.

Second write's flip taken from the first write's crossing
   The write bench took the second flip at the second crossing of the
   cell's nodes, which can be the first write crossing back within its own
   cycle. That flip time then comes out negative, and the larger of the two
   hides it. Each flip is now the first crossing after its own wordline
   rise and before the next cycle's, and the bench prints the number of
   writes that crossed and held their value.

Noise band fixed at the typical corner
   The noise bench integrated to 735 MHz, a quarter of the inverse of the
   resolution time at tt, at every corner. It now measures its own
   corner's resolution time in the same deck, from eight amplifiers on a
   bias of their own, and integrates to a quarter of its inverse. The
   estimate moved from 1.57 to 1.47 mV rms at fn_sp_cold, from 1.27 to
   1.04 mV rms at ss_cold and from 778 to 889 uV rms at ff_hot (noise bench
   at each corner), and stays over the 1 mV budget at the first two.

CI past its time
   The clean-clone CI run of 139ebec took 17,594 CPU s in make check, 53.7
   minutes on 8 cores and about 2.4 hours on 2. Two thirds of it was the
   column bench's 645 runs, 500 of them the capture margin's 100 samples at
   each of five corners, each run about 10 to 19 s with the 20 ps step
   ceiling. The project's own mismatch rows now take the samples that their
   spread in ``make sweeps`` justifies (5 a corner, where the margin's mean
   is 15 sigma or more above its floor), the locked rows keep theirs, a
   column run stops once the second read's latch input has fallen, the
   unique-word bench's words are read by the clock bench, the energy bench
   runs by hand, and the model and column faults rerun their benches at one
   corner. make check then took 7,611 CPU s and 23.9 minutes on 8 cores (CI
   run of 5cb6005), but 9,205 CPU s for the same work in the CI run of
   fc80033, with every bench about 20 % slower. The model bench then spent
   more than half of its time on its ten timing samples, each run to 9.5 ns
   (about 150 of 266 CPU s at tt, signoff sim of 578e1aa's model bench on
   this machine), and the model fault reran the whole bench. The timing runs
   now end once the second read's ``sae`` has risen, which changed none of
   the model's figures, and the model fault runs the model's read alone
   (15.4 s of CPU against 167.2 s for the whole bench at sn_fp_hot, CI run
   of 1b0d7d5). The CI run of 1b0d7d5, on a day when its array,
   clock and column runs took 17 to 26 % longer than in the run of 5cb6005,
   gave 8,879 CPU s for make check, within the 9,000 of the budget by 1.3 %.
   Half an hour later the CI run of c9c28f1, with the same decks, took
   9,971 CPU s, its array, clock and column runs 12 to 16 % slower again, so
   the budget holds only on the machine's faster days. On such a day the
   locked rows alone take about 6,400 CPU s (an estimate from that run's
   bench times). The rows of the project's own that are left (the clock
   bench at two corners, the co-simulation, the model's failure-probability
   runs and the column's crossing samples) are held by cases of the design
   reviews, and no cut of them has been made yet.

Capture-to-end margin taken on the wrong edges
   The column bench took the output latch's capture where ``qa`` crossed
   VDD/2 and the deadline where ``sae`` fell through VDD/2. In a read of 0
   ``reset`` pulls ``qa`` down directly, before the NOR latch holds, so that
   capture was one NOR delay early. The latch's input (``set`` or
   ``reset``) falls only once the output reset has restored ``y`` or
   ``yb``, well after ``sae``, so that deadline was early too. The margin
   now runs from the later of ``qa`` and ``qb`` settling within a tenth of
   the supply of its rail to the fall of the read's own latch input, and a
   measure that finds no edge keeps a preset that puts the margin far below
   its floor (tests/test_column_margin.py). At tt the same run gives 539 ps
   against 201 ps on the old edges.

Column run too short for the new deadline
   With the deadline at the latch input's fall, the second read's ``set``
   fell at 10.99 ns at ss_cold in a run that stopped at 11 ns, and with a
   50 ps step ceiling it fell after the stop, so the measure found nothing.
   The two reads now start 1.5 ns earlier (first clock edge at 1 ns) and the
   run goes on 4.5 ns past the second edge. The circuit has settled by 1 ns:
   with both starts ``bl_diff_mv`` is the same to 0.01 mV and the margin to
   0.01 ps at tt, ss_cold and sn_fp_hot (column at each corner, nominal),
   and at ff_hot and fn_sp_cold the new start gives 208.54 and 261.73 mV,
   as the CI run of 139ebec (209 and 262 mV).

Column run restarted after its end
   The first version of the column run's stop resumed the transient a second
   time to wait for the second read's ``set`` input to fall. In a read that
   failed, ``set`` never rose, the first resume ran to the end, and the second
   one started a new run of one point, so every measure after it read scalars
   (``indexing a scalar (vdd)``) and the replica and access-length faults left
   the column bench without a figure in the first CI run of this design
   (6536090). The last stop is now set only while the run is still paused
   (tests/test_column_margin.py, a set input that never rises).

Failed read voided by its margin measures
   With the margin's deadline at the latch input's fall, a read that fails
   leaves the output latch without those edges, and signoff voided such runs
   for a failed measure that other lines use, so a fault that fails a read
   gave no differential to judge. The six margin measures are listed in the
   column bench's ``may_fail``, and their presets put the margin far below its
   floor (replica_short_access at sn_fp_hot: 0.055 mV, margin -2e12 ps).

Column slice layout
-------------------

Timing nets coupled into one side of the amplifier
   In the first drawn slice the trunk of the delayed sense enable ran on
   metal 3 beside the ``y`` trunk, and the ``sae`` trunk beside ``dlb``. The
   extraction coupled 0.93 fF from the delayed enable into ``y`` against
   0.15 fF into ``yb``, and 0.51 fF from ``sae`` into ``dlb`` against 0.21 fF
   into ``dl``, and the offset without mismatch was 18.8 mV at tt where the
   schematic gives 0.02 mV (slice offset bench, signoff sim with
   ``--samples 0``). Grounded metal 3 shields now run between these trunks on
   both sides of the axis. The gate bar of the output reset and the crossing
   of the delayed enable were also moved away from the upper of the two
   cross-coupling routes of the latches, which ran beside them for ``y`` but
   not for ``yb``. The offset without mismatch is now 2.2 mV.

Delayed sense enable slowed by its own wiring
   The PMOS half of the delay first sat at the bottom of the slice, far from
   its NMOS half, and the first stage's pull-down sat beside the tail. The
   first stage's output carried 4.1 fF of wiring, 1.29 fF of it to the second
   stage's output alongside, and the delayed enable rose 0.59 ns after ``sae``
   at tt against 0.28 ns in the schematic (offset deck at a 20 mV input).
   Spreading the two trunks apart brought that to 0.51 ns, but the column
   bench with the extracted slice still failed its read of 0 at sn_fp_hot,
   where the schematic reads correctly, because the sense pulse ended before
   the completion latch pulled the low node down. Both inverters of the delay
   now sit in a well of their own beside the tail, which leaves 1.7 fF on the
   first stage's output. The delay is 0.49 ns at tt, and the column bench with
   the extracted slice reads correctly at all five corners, at fn_sp_cold with
   1.95 V at 0 and 85 C, and at ss_cold at 85 C.

Stretch rows missed at the slow crossings
   At the crossing corners the sense amplifier misses two stretch rows
   where it misses them at the locked slow corners. The pair's upper input
   common-mode margin is -43 mV at ss, 1.6 V, 85 C and -167 mV at ss,
   1.6 V, 0 C with low resistors and capacitors, and the .noise estimate is
   1.09 mV rms at the latter (headroom and noise at those corners, crossing
   corners). The cause is the one given for ss_cold, the pair in triode at
   its balanced point. The circuit was left as it is, and every plain row
   is met at the four crossings.

Clock
-----

Read after a write at a 3 ns cycle
   With CLK high and low for 1.5 ns each at ss_cold, a read that followed a
   write of the opposite value into another word of the same columns
   returned the written value, 48 of 280 bits in all (clock bench at
   ss_cold, signoff sim). The write driver pulls one data line and one
   bitline of each selected pair to ground, and the data lines are
   precharged only through the mux, by the bitline precharge devices that
   turn on after CLK falls. After 1.5 ns of low time the pulled lines stood
   near 0.5 V against 1.25 to 1.45 V on their partners, and the read began
   with the differential of the written value. The circuit was kept. The
   shortest CLK low time was searched at ss_cold, sn_fp_hot and fn_sp_cold
   with that case in the sequence, the stated minimums are set above it,
   and the clock bench holds the case at those minimums.

Clock minimums found on the schematic missed with the drawn slice
   The first search, on the schematic, set the minimums at 1.25 ns high and
   2.5 ns low. With the first drawn slice in place the clock bench lost the
   first read after the writes (word 0 after word 31, where the mux also
   changes columns) at ss_cold and sn_fp_hot, and one read in 14 at 1.25 ns
   high (clock bench, signoff sim at each corner). Two things added up. The
   extracted ``dl`` and ``dlb`` carry about 7 fF each against the 2 fF
   estimate, and while the reopened address latch moves ``a0_l`` and
   ``a0_lb`` both stand high for about 0.5 ns, so only the mux's NMOS
   devices restore the data line that the write pulled down, and it stops
   near 0.86 V at sn_fp_hot. The drawn delayed sense enable was also slower,
   so a sense pulse cut short by CLK's fall ended before the completion
   latch had pulled the low node down. With the delay stage shortened (the
   failure above) the search was repeated on the drawn slice, and the stated
   low time is now 2.75 ns. A precharge of the data lines of their own
   would take the write's pulled line out of the low time.

Column slice with mismatch
--------------------------

Reads of 0 lost through the delayed enable's wiring
   With mismatch the first extracted slice lost the read of 0 in 31 of 100
   samples at ss_cold, 3 of 100 at ss_cold and 85 C and 12 of 200 at
   fn_sp_cold and 1.95 V, where the schematic lost none (column bench with
   mismatch, the extracted slice in a scratch copy of the macro's
   configuration). The delayed enable carried 3.8 fF of wiring, because the
   second delay stage sat beside the tail and the completion switch two rows
   lower, and it rose 0.90 ns after ``sae`` at ss_cold against 0.51 ns in
   the schematic (scratch copy of the column bench at ss_cold without
   mismatch, ngspice).

   The second stage and the completion switch now sit together at the left
   edge of the completion row and of the latch well, the switch split into
   two 1 um devices to fit beside the stage. The delayed enable fell to
   2.0 fF, but the first stage's output, which now runs down from the tail,
   rose from 1.7 to 4.5 fF, and the delay only fell to 0.82 ns. With the
   whole delay at the left edge it was 0.84 ns, because ``sae`` then ran
   beside the first stage's output. Most of what remains is the stage's own
   gate pads and contacts, and with the wiring of both delay nodes taken out
   of the extracted netlist the delay returns to the schematic's. The second
   stage was therefore shortened from L = 0.8 to 0.5 um in the schematic as
   well, which gives 0.59 ns drawn and 0.34 ns in the schematic at ss_cold.

   At L = 0.5 the extracted slice lost no read in 100 samples at ss_cold and
   85 C and none in 20 at fn_sp_cold, 1.95 V, at 0 and at 85 C, but it lost
   the read of 0 in 1 of 100 samples at ss_cold (column bench, signoff sim
   with each row's samples). In that sample (62) the delayed enable rose
   0.70 ns after ``sae``, 0.13 ns before ``sae`` fell, and the low node only
   reached 0.58 V. The second stage is now at L = 0.35 um, in the schematic
   and the layout. The extracted slice then loses no read in 100 samples at
   ss_cold, 100 at ss_cold and 85 C, and 200 at 1.95 V at 0 and 85 C (column
   bench at ss_cold with each row's samples and ``at`` settings, signoff
   sim), and its offset sigma over 40 samples is 5.0 to 6.7 mV across the
   five corners (offset bench, signoff sim).

Read path model
---------------

Model 14 % high without the other column of the pair
   The first model held the read column's two bitlines and two data lines
   only. It gave 289 mV for the read of 1 at tt against 253 mV on the
   transistors (model bench at tt, signoff sim). In the column bench the
   reference side falls by about 90 mV, most of it through the coupling of
   the data lines to the other column of the mux pair, whose own cell on the
   read row pulls one of its lines down by about 0.8 V. The model now
   carries both lines of that column and the whole capacitance matrix from
   ac runs, and agrees within 0.4 to 4.8 % at the five corners (Read path
   model).

Timing sample voided by its own pause
   The model's timing runs now end once the second read's ``sae`` has risen,
   through a stop condition that pauses the analysis. The first model bench
   run at tt with it failed on its first mismatch sample: that sample's
   operating point needed dynamic gmin stepping, and at the pause ngspice
   printed ``doAnalyses: Too many iterations without convergence``, the
   message left from the first step, where other runs print ``doAnalyses:
   pause requested``. Both are followed by ``run simulation interrupted``,
   while a failed analysis ends with ``simulation(s) aborted``. The model's
   runner now passes a doAnalyses line only where the next line says that
   the run was interrupted (tests/test_model.py). The bench's figures at tt
   are then the same in every digit as those of the full-length runs.

Self-test controller
--------------------

Done raised before the last compare
   The first controller raised ``done`` at the edge that took its last read,
   one edge before that read's Q was compared, so a fault seen only in the
   last read would have raised ``fail`` after ``done``. The self-test bench
   found it as 191 of 192 reads compared before ``done`` in March C- and 31
   of 32 in the checkerboard alone (bist bench, signoff sim). ``done`` now
   waits until no read is left to compare.

Commands and Q outside the 5 ns cycle in the flow
   With the controller's commands launched at the falling edge of a 5 ns
   clock with 2.5 ns high, and asked to settle within 0.5 ns of it, and with
   Q compared combinationally at the rising edge with 4.0 ns of access
   allowed, the flow's worst setup slack was -1.13 ns at the slow corner
   (flow bench, signoff sim). The falling-edge flip-flop of sky130hd
   (dfrtn_1) alone takes 0.92 ns from its clock at ss, -40 C and 1.60 V, and
   the compare of Q needed 1.85 ns against the 1.0 ns left.

   Q is now taken into a register at the rising edge after the read's own
   and compared one edge later. For the commands, the macro was run with its
   inputs changing later than the falling edge (copies of the clock bench
   written with ``--late``, signoff sim). With 2.5 ns high, inputs that
   changed 1.0 ns before the rise left 64.7 mV on the data lines at ss_cold
   in the first read after the writes, against the 90 mV floor, and 1.5 ns
   before the rise left 139 mV. Launching the commands at the rising edge
   instead was tried and dropped. With the inputs changing 0.1 ns after the
   rise, as the co-simulation's bridges would give, the macro took the next
   command and read 161 of 280 bits at tt and ff_hot, because its input
   latches close a few gate delays after CLK rises. The controller keeps the
   falling-edge launch on a clock that is high for 1.5 ns of its 5 ns cycle,
   within the macro's stated minimums, so that the commands have 2.0 ns to
   settle and still arrive 1.5 ns before the rise. The macro passes the
   clock bench at all five corners in that condition, and the flow's slack
   is now positive at both corners.

Clock waveform lost in the flow's global route step
   With the 1.5 ns high time the flow's setup slack stayed at -0.90 ns,
   because the stock global route step redefines the clock with its period
   alone when it writes a reference period, and every later step timed a
   falling edge at 2.5 ns (the waveform is missing from 5_1_grt.sdc onwards).
   flow/post_grt.tcl reads the constraints again at the end of that step.

Co-simulation stopped by a step back in time
   In the first co-simulation the controller's status outputs (``done``,
   ``fail`` and the count of reads compared) changed at the rising edge,
   where the macro starts a read and ngspice rejects and retakes steps.
   Icarus was then asked for a time behind its own, and ngspice reported
   ``time reversal in Icarus Shim VPI`` 31 times, which voids the run
   (co-simulation bench at tt, signoff sim). The bench's wrapper now passes
   the status out at the falling edge, as the controller does its commands,
   and that run was clean. With the controller's clock at 1.5 ns high the
   error came back once, at a falling edge (184.16 ns), and the run ended
   before the controller's last compare. The controller now takes its clock
   from the clock source ahead of the macro's kit buffer, whose edge lies
   between the source's own breakpoints about 70 ps before the macro
   responds, and the stop time covers the compare of the registered Q. That
   run was clean, with ``done`` high, ``fail`` low and 256 bits compared.
   With any XSPICE device in the circuit ngspice also lowers ``trtol`` from
   7 to 1 for the whole circuit. The bench sets ``xtrtol`` back to 7, the
   value of every other bench, which took the first 40 ns from 94 to 59 s
   of CPU.
