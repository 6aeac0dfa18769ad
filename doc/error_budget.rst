Sense amplifier error budget
============================

The sense amplifier is an NMOS differential pair whose gates sit on ``dl`` and
``dlb`` and whose drains are the latch nodes ``y`` and ``yb``. A cross-coupled
PMOS latch loads the drains, and PMOS reset devices hold both nodes at VDD
while ``sae`` is low. The tail is a current source biased from ``vbias`` below
a single switch on ``sae``, so the tail conducts for the whole sense pulse. A
local delay of two inverters derives ``sae_late`` from ``sae``. A
cross-coupled NMOS pair on ``y`` and ``yb`` (the completion latch) has its
common node switched to ground through two series devices on ``sae_late`` and
``sae``, so it pulls the low node down from the time ``sae_late`` rises until
``sae`` falls. The output latch takes ``y`` and ``yb`` through two equal
skewed inverters ahead of a NOR latch. One ``sa_bias`` block, a res_high_po
resistor from VDD into a diode-connected NMOS with a MOS decoupling capacitor,
feeds all eight amplifiers. Architecture ("Departures from the plan") gives
the reasons for the completion latch and the output latch's inverters.

The read is timed by a replica column. The real wordline falls one loop delay
after the replica bitline ``rbl`` trips, ``sae`` rises once the replica has
tripped and the delayed wordline enable has fallen, and the sense pulse ends a
fixed delay after ``sae`` (Replica bitline).

The amplifier is checked against the bitline differential at ``sae``, whose
floor is the specification's 90 mV and whose design target is 150 mV at every
corner. Every figure on this page names the run that made it, in one of
these forms:

* BENCH at CORNER, CI run: the nominal run of a committed bench in the
  clean-clone CI run of 5cb6005 that the README quotes.
* BENCH at sf, 1.95 V, 0 C: ``signoff sim signoff/eldcol.toml BENCH --corner
  fn_sp_cold --at vdd=1.95 --samples 0`` on 2026-12-26, on a tree whose
  headroom bench and amplifier are those of the CI run.
* Sweep: ``make sweeps`` on 2026-12-26, with 100 mismatch samples of the
  column bench and 40 of the offset bench at each corner of their rows
  (doc/corners.rst, Mismatch sweeps, which says how its tree differs from the
  CI run's).
* Scratch run: a copy of a committed bench with measures or sources added,
  run with ``signoff sim SCRATCH BENCH --corner CORNER --samples 0 -j 1`` on a
  scratch configuration SCRATCH that includes signoff/eldcol.limits.toml and
  the same ``[library]`` and drawn slice as signoff/eldcol.toml. The copies
  are not committed. Where one is quoted, the text says what it added and on
  which state of the design it ran.

The column and offset benches hold the drawn slice (Magic's extraction) with
the other cells on their schematics, and the headroom and noise benches hold
the amplifier on its schematic.

Pair equations
--------------

With tail current I and overdrive V_OV = V_GS - V_t of each pair device at
balance, the pair's transconductance is g_m = I/V_OV, and a differential of
sqrt(2) V_OV switches the whole tail current to one side. The pair stays
saturated against a latch node at VDD - \|V_GS,p\| while its input common mode
is below

   V_ICM,max = VDD - \|V_GS,p\| + V_t,n

where V_t,n is taken at the pair's own source voltage. With the inputs at the
precharge level (VDD) the margin is V_t,n - \|V_GS,p\|. The tail current source
stays saturated while

   V_S - V_DS,switch >= V_DSAT,tail,   V_S = V_DL - V_GS,n

where V_DS,switch is the drop across the tail switch.

Sizes
-----

==================== ======================== ==============================================
Device               Size (um)                Reason
==================== ======================== ==============================================
pair                 2 x 1.5 / 0.5 a side     offset, common-centroid fingers
PMOS latch           4 / 0.15                 regeneration, high node held once resolved
tail switch          2 / 0.15                 on ``sae``, above the source to keep ``vbias`` quiet
tail source          4 / 0.5                  four times the bias diode
output reset         0.42 / 0.15              minimum, to limit the ``sae`` kick on y and yb
equalizer            0.42 / 0.15              as the reset devices
completion pair      1 / 0.5                  long channel, little mismatch
completion switches  2 / 0.15, 1.5 / 0.15     on ``sae_late`` and ``sae``
delay, first stage   0.42 / 0.15, 0.42 / 0.15 small load on ``sae``
delay, second stage  0.84 / 0.35, 0.42 / 0.35 sets the delay with the drawn wiring
precharge            0.6 / 0.15, 0.6 / 0.15   restores the bitlines, small load on ``pcb``
precharge equalizer  0.42 / 0.15              trims the difference left by the precharge
bias resistor        0.35 / 100               res_high_po, about 10 uA at tt
bias diode           1 / 0.5                  sets ``vbias``
decoupling           2 x 8 / 8                NMOS gate capacitance on ``vbias``
==================== ======================== ==============================================

Inverters are given as PMOS, then NMOS. The output latch's input inverters
are 1 / 0.15 um over 0.42 / 0.5 um, skewed to trip high.

The pair's gate capacitance on ``dl`` (operating-point cgg of the two fingers)
is 1.9 fF while ``sae`` is low, which is the load during bitline development,
and 9.4 fF in the balanced sensing state with the tail conducting. The bias
diode carries 9.7 uA. These figures are from a scratch run of the headroom
deck at tt, with one more amplifier whose ``sae`` is tied low and
operating-point prints of the pair's cgg, on the replica-timed design before
the ``sae`` runt fix (the amplifier and bias are the same today).

Operating points
----------------

The headroom bench holds the amplifier on its schematic and ties the latch
nodes of one amplifier so that its operating point is the balanced, metastable
one, with both inputs at VDD and ``sae`` high. A 0 V source holds that
amplifier's ``sae_late`` low, so the operating point is the sensing phase, with
the completion latch off. Seven more amplifiers share the bias. The table gives
what the bench prints (headroom at each corner, CI run, and headroom at sf,
1.95 V, 0 C). Because ``sae_late`` is held, the delay stages do not enter the
operating point.

=============== =========== ======== =============== ========== =============== ================ ================= =============
Corner          I_tail (uA) V_S (mV) \|V_GS,p\| (mV) V_t,n (mV) ICM margin (mV) Tail margin (mV) Switch drop (mV)  vbias (mV)
=============== =========== ======== =============== ========== =============== ================ ================= =============
tt              45.4        818      854             803        -51             564              77                831
ss_cold         35.3        591      946             804        -142            378              62                835
ff_hot          54.8        985      684             763        +79             678              83                819
sn_fp_hot       33.8        675      647             765        +119            395              91                816
fn_sp_cold      40.5        589      961             748        -212            387              45                797
sf, 1.95 V, 0 C 57.8        884      992             798        -195            646              58                833
=============== =========== ======== =============== ========== =============== ================ ================= =============

The tail source is saturated with at least 378 mV to spare at every corner.
The upper common-mode limit is not met at the precharge level at tt, ss_cold,
fn_sp_cold and sf, 1.95 V, 0 C, so the pair enters triode as the latch nodes
fall to their balanced level. This follows from the kit's thresholds (V_t,n of
0.75 to 0.80 V at the pair's source voltage against \|V_GS,p\| of 0.65 to
0.99 V), and the design relies on regeneration with the pair in triode. The
offset and resolution figures below are measured in that condition.

Resolved levels
---------------

The tail conducts until ``sae`` falls, so the pair alone takes the low node
only down to a little above its common source. The completion latch pulls it
further once ``sae_late`` has risen, and only for what is left of the sense
pulse. The levels that the output latch sees are therefore those at the end of
a real pulse from the control block.

They were measured in a scratch run of the column bench, which reads a 0 and
then a 1 through the replica-timed control and the drawn slice, with measures
added for ``y0``, ``yb0``, the pair's common source (``xslice0.xsa_cs`` in the
extraction) and ``sae_late`` (``xslice0.xsa_sae_late``), on the replica-timed
design before the ``sae`` runt fix and the precharge release's four-device
stack, with the first clock edge at 2.5 ns. The levels are taken
as ``sae`` falls through 0.9 VDD, the end of the pulse. The bench and the copy
use a 20 ps step ceiling. The trip points (input equal to output) are from a
scratch run of one output latch, a DC sweep of ``set_b`` with ``reset_b`` at
VDD, at each corner. The ``reset_b`` inverter is equal. The
lead is the time from the low node crossing the trip point to the end of the
pulse, from the same copy given each corner's trip point (``--at trip=``).
The lead is not the ``sense_margin_ps`` of the column bench, which runs from
the output latch's capture to the fall of its own input (Benches, in the
design failures, "Capture-to-end margin taken on the wrong edges").

The table gives the read of 1, in which ``y0`` falls. Its low node is 2 to
20 mV higher than in the read of 0. Its capture is also the later one, because
setting the output latch passes through both NOR gates and resetting it
through one. The read of 0 has the shorter lead, by 12 to 31 ps, which is given
beside. The high nodes of the two reads differ by 17 mV at most.

=============== ========= =========== ======== ========== ========= =========== ========= ========== =========
Corner          Trip (mV) Source (mV) Low node Trip - low High node High - trip Lead (ps) Lead, read Low,
                                      (mV)     (mV)       (mV)      (mV)                  of 0 (ps)  ``sae``
                                                                                                     held (mV)
=============== ========= =========== ======== ========== ========= =========== ========= ========== =========
tt              929       316         247      682        1702      773         279       261        418
ss_cold         778       201         155      622        1504      727         433       403        333
ff_hot          1098      439         352      747        1859      760         224       212        487
sn_fp_hot       945       338         280      666        1537      592         325       295        321
fn_sp_cold      718       166         126      592        1500      782         414       391        473
sf, 1.95 V, 0 C 917       306         235      682        1818      901         261       249        521
=============== ========= =========== ======== ========== ========= =========== ========= ========== =========

The source column is the pair's common source in the same read. The column
"Low, ``sae`` held" is what the headroom bench prints as ``low_mv``, the low
node of an amplifier given the 90 mV floor, 1.2 ns after ``sae`` rises and
with ``sae`` held high. The trip points lie between 0.45 VDD (fn_sp_cold) and
0.59 VDD (sn_fp_hot).

``sae_late`` passes VDD/2 68 ps (sf, 1.95 V, 0 C) to 125 ps (sn_fp_hot) before
the low node crosses the trip point, so at every corner the completion latch
is already pulling when the decision reaches the output latch. It acts for the
last 0.30 ns (ff_hot) to 0.54 ns (ss_cold) of the pulse and takes the low node
40 mV (fn_sp_cold) to 88 mV (ff_hot) below the pair's common source, and
``sae_late`` is within 14 mV of VDD at the end. 100 ps before the end the low
node is already down to 146 mV at fn_sp_cold and 549 mV at ff_hot. The low
node ends at least 592 mV below the trip point (fn_sp_cold) and the high node
at least 592 mV above it (sn_fp_hot). The copy and the column bench read
correctly at every corner (``read_failures`` = 0). At sf, 1.95 V, 0 C the copy
printed ``bl_diff_mv`` = 282.3 mV.

Resolution and sense enable
---------------------------

The headroom bench prints the time from ``sae`` at VDD/2 to the falling node at
0.6 VDD with a 90 mV input (``t_resolve_ns``) and the ``vbias`` kick, the
largest excursion of ``vbias`` from its level before ``sae`` while the eight
tails switch (headroom at each corner, CI run, and at sf, 1.95 V, 0 C). The
completion delay is the time from ``sae`` to ``sae_late`` of
the same amplifier, both at VDD/2. It was measured in the scratch run of the
column bench above (replica-timed control, drawn slice, before the ``sae``
runt fix), where the sense pulse is also measured between its crossings of
VDD/2, and in a scratch run of the headroom deck that measures ``sae_late`` of
an amplifier reading 90 mV (schematic, ``sae`` from a kit buffer). The two
reads of the column copy agree to 2 ps in both figures.

=============== ================ ===================== ===================== ============== ===============
Corner          t_resolve (ns)   Completion delay,     Completion delay,     Sense pulse    vbias kick (mV)
                                 headroom (ns)         column (ns)           (ns)
=============== ================ ===================== ===================== ============== ===============
tt              0.23             0.17                  0.28                  0.76           14.1
ss_cold         0.39             0.33                  0.47                  1.14           11.8
ff_hot          0.18             0.12                  0.20                  0.60           16.9
sn_fp_hot       0.34             0.25                  0.37                  0.96           13.5
fn_sp_cold      0.29             0.23                  0.38                  1.01           12.3
sf, 1.95 V, 0 C 0.17             0.12                  0.22                  0.66           14.9
=============== ================ ===================== ===================== ============== ===============

The access budget allows 0.30 ns. It is met at tt, ff_hot, fn_sp_cold and
sf, 1.95 V, 0 C, and missed by 0.04 ns at sn_fp_hot and 0.09 ns at ss_cold.
In the headroom copy the completion latch turns on 46 ps (sf, 1.95 V, 0 C) to
99 ps (sn_fp_hot) before the falling node reaches 0.6 VDD, so at every corner
``t_resolve`` includes its pull and its mismatch can enter the decision
(Offset). The drawn slice's wiring on the delay nodes makes the completion
delay in the column copy 0.08 to 0.15 ns longer than on the schematic. The
headroom bench uses a 20 ps step ceiling, because with 0.5 ns the latch's
regeneration is stepped over. It contains no control block.

Offset
------

The offset is the input difference V(BL0) - V(BLB0) at which the decision
changes, so a positive offset means that ``dl`` must be higher than ``dlb`` by
that amount before ``y`` falls (a read of 1). The offset bench precharges the
slice, reads a 0, applies the input difference about a level 75 mV below VDD
through 10 kOhm, fires ``sae``, and compares ``y`` with ``yb`` at 7.9 ns,
about 0.8 ns later. ``sae`` stays high, so the completion latch fires as in a
read. Both ends of a +-96 mV bracket are run first, and the bench prints no
offset unless they decide opposite ways. Twelve bisection steps then resolve
the flip point to 47 uV.
Each step is a separate transient of the same sample, because the mismatch
draw is kept across ``alterparam`` and ``reset``.

The kit's nfet_01v8 threshold mismatch per device is 3.356 mV um / sqrt(W L)
times (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999). For a
1.5 / 0.5 um finger the factor is 1.36 and sigma(V_t) is 5.3 mV, so two fingers
a side give sigma(Delta V_t) = 5.3 mV across the pair. The pfet_01v8 term is
5.856 mV um / sqrt(W L), so the 4 / 0.15 um PMOS latch has sigma(Delta V_t) =
10.7 mV, and the 1 / 0.5 um completion pair 10.1 mV.

The sensitivities were measured in a scratch run of the offset deck whose
slice is the drawn slice's extraction with a source in series with the gate of
one PMOS latch device (xm3) and, separately, of one completion-pair device
(xm10), run at +10 and -10 mV (``--at vos3=0.01``, ``--at vos3=-0.01``, and
the same for ``vos10``), on the design before the ``sae`` runt fix, whose
amplifier and slice are today's. The table gives half the difference between
the two runs. A positive source lowers the offset for both devices. The copy without a
source prints the offset bench's own nominal offset to the last digit (2.93 mV
at tt and 1.95 mV at fn_sp_cold, offset at each corner, CI run). Each term is the
sensitivity times the device pair's sigma(Delta V_t), and the estimate adds the
two terms in quadrature to the pair's 5.3 mV.

========== ============================ ================================ ============ ============ ==========
Corner     PMOS latch, per 10 mV (mV)   Completion pair, per 10 mV (mV)  Latch term   Completion   Estimate
                                                                         (mV)         term (mV)    (mV)
========== ============================ ================================ ============ ============ ==========
tt         1.29                         2.60                             1.4          2.6          6.1
fn_sp_cold 0.56                         1.71                             0.6          1.7          5.6
========== ============================ ================================ ============ ============ ==========

The completion pair weighs more than the PMOS latch at both corners. With the
second delay stage at L = 0.35 um it turns on before the falling node reaches
0.6 VDD (Resolution and sense enable). Its weight at tt is 2.60 mV per 10 mV,
against 1.51 mV per 10 mV with L = 0.8 um as given here before. The estimate
is 6.1 mV at tt against the 5.12 mV sigma measured below, and 5.6 mV at
fn_sp_cold against 4.61 mV, so it overstates the measured sigma by about 1 mV
at both corners.

=============== ======= ========== ========= ============ ============= =============
Corner          Samples Sigma (mV) Mean (mV) Nominal (mV) Lowest (mV)   Highest (mV)
=============== ======= ========== ========= ============ ============= =============
tt              40      5.12       4.32      2.93         -8.23         13.95
ss_cold         40      4.54       3.39                   -7.01         12.30
fn_sp_cold      40      4.61       3.36      1.95         -7.48         11.27
ff_hot          40      5.60       5.40                   -8.27         16.66
sn_fp_hot       40      5.02       3.94                   -8.60         13.05
=============== ======= ========== ========= ============ ============= =============

The statistics are from the offset bench with 40 samples at each corner, at
tt, ss_cold and fn_sp_cold in the CI run (the locked offset rows) and at
ff_hot and sn_fp_hot in the sweep, where CI runs 20. The nominal figures are
offset at tt and fn_sp_cold, CI run. All hold the drawn slice with the second
delay stage at L = 0.35 um and the first stage's nwell clear of the pair. The
sigma meets the specification's 10 mV limit and the 6 mV stretch goal at
every corner. An earlier full signoff run, made before that nwell was moved,
gave 6.05 mV at tt and 6.71 mV at ff_hot with means of 1.2 to 3.0 mV. The mean of
3.4 to 5.4 mV and the nominal 2.9 mV at tt come from the drawn slice's
remaining asymmetry (Architecture, Column slice layout). On the schematic the
nominal offset is 0.02 mV at tt and the sigma 7.15 mV (offset bench, signoff
sim with ``--schematic``, 40 samples, run once before the nwell was moved and
not repeated since), because the shorter delay lets the completion pair's
mismatch enter earlier.

Noise
-----

The noise bench linearizes one amplifier about its balanced state with ``sae``
high and its ``sae_late`` held low, with a 1 H coil tying the latch nodes for
the operating point only, and refers the noise of ``v(y, yb)`` to a source in
series with ``dl``. The band runs from 1 MHz to 1/(4 tau), with tau the
corner's own resolution time (``t_resolve``), which the same deck measures in
a transient of eight more amplifiers on their own bias reading 90 mV. The runs used
ngspice's Sparse 1.3 solver, as their logs state, not KLU, which breaks
.noise. This is a .noise estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient.

========== =========== ========== =========== ===================
Corner     tau (ns)    Band (MHz) vn (uV rms) Run
========== =========== ========== =========== ===================
tt         0.246       1015       1044        noise at tt, CI run
ss_cold    0.417       599        1108        noise, CI run
ff_hot     0.187       1335       1112        noise, CI run
sn_fp_hot  0.370       675        797         noise, CI run
fn_sp_cold 0.304       822        1680        noise, CI run
========== =========== ========== =========== ===================

The estimate exceeds the 1 mV rms budget at every corner but sn_fp_hot, and
most at fn_sp_cold, where the pair is deepest in triode at the balanced point
and the gain ahead of the latch is lowest. The second delay stage at
L = 0.35 um brings the completion latch in earlier, which shortens the
measured resolution time and widens every band: with L = 0.8 um the figures
were 789 uV rms at tt and 1470 uV rms at fn_sp_cold. In a scratch run of the noise deck at fn_sp_cold,
made with the second delay stage at L = 0.8 um, with a
contribution summary and the 735 MHz band of tt's resolution time that the
deck then fixed at every corner (1.57 mV rms in all), the four pair fingers gave
1.23 mV rms, the PMOS latch 0.92 mV rms and the two 5 kOhm source resistances
that stand for the mux 0.33 mV rms, which is 62 %, 34 % and 4 % of the noise
power. Noise on ``vbias`` is common to both sides and does not enter ``vn``.

Replica bitline
---------------

The replica column holds 16 cells on ``rbl``, which carries a bitline's wire
load and the same precharge as a column. Each cell is a bitcell with ``qb``
tied to VDD, so it reads a 0. Eight of them (k = 8) share the replica
wordline ``rwl``, and the other eight are held off. ``rwl`` is driven from
``rwle_b`` = NAND(``clk_i``, ``rd``, ``rbl``), two gates ahead of the row
decoders, so it rises t_lead before the real wordline, and it falls again once
``rbl`` has tripped. ``rbl`` drives the ``wle`` gate directly (``wle`` =
``clk_i`` and ``ce`` and (``we`` or ``rbl``)), so the real wordline falls a
loop delay t_loop after ``rbl`` crosses that gate's trip point V_trip. The
detector inverter on ``rbl`` gives ``rdone``, and ``sae`` = ``rd`` and
``rdone`` and ``wle_off`` and ``end_b`` rises once ``wle`` and the delayed
wordline enable are both low.

With each replica cell at the read current I_cell, ``rbl`` falls by
Delta V_trip = VDD - V_trip in

   t_rep = C_RBL Delta V_trip / (k I_cell)

The real wordline is on for t_on = t_rep + t_loop - t_lead, over which the
bitline develops Delta V_BL = I_cell t_on / C_BL, so to first order

   Delta V_BL = Delta V_trip C_RBL / (k C_BL) + I_cell (t_loop - t_lead) / C_BL

The first term does not depend on the cell current, so it is the part of the
differential that the replica tracks. The second term is the cell current
times a difference of two gate delays. Written with the capacitances the
other way round, as Delta V_trip C_BL / (k C_RBL), the first term is the same
only while C_RBL equals C_BL. With C_RBL close to C_BL, as here, both forms
come to about Delta V_trip / k.

================ ============ ================ =============== =============== ========= ==========
Corner           I_cell (uA)  V_trip, ``wle``  Delta V_trip    Detector trip   C_BL (fF) C_RBL (fF)
                              gate (mV)        (mV)            (mV)
================ ============ ================ =============== =============== ========= ==========
tt               52.5         866              934             926             26.6      30.4
ss_cold          36.2         744              856             806             27.4      26.0
ff_hot           61.1         989              961             1053            26.2      27.8
sn_fp_hot        29.8         883              717             958             28.4      31.9
fn_sp_cold       46.3         685              915             710             25.3      26.3
================ ============ ================ =============== =============== ========= ==========

I_cell is the DC current of one replica cell reading a 0 into a bitline held
at VDD with its wordline at VDD. The trip points are the input-equals-output
points of a DC sweep of ``rbl`` into the ``wle`` gate (``clk`` and ``ce`` high,
``we`` low, through the control block) and into the detector inverter. Both
come from a scratch run of a DC deck at each corner. C_BL and C_RBL are
effective figures, the charge drawn through the access devices divided by the
line's fall: for C_BL the reading cell over the wordline pulse, and for C_RBL
the eight replica cells from the replica wordline's rise to the ``wle`` trip.
They come from a scratch run of each corner's column bench that saves the
access devices' currents, in the read of 1, whose bitline ``blb1`` has a
neighbour on each side, on the design before the ``sae`` runt fix and the
precharge release's four-device stack. C_RBL is 0.95 to 1.14 times C_BL.

The same scratch run gives the timing of the loop. The wordline times are taken at
VDD/2, and the trip where ``rbl`` crosses V_trip.

============ =========== ========== =========== ========= ============ ============= ============= ===============
Corner       t_lead (ps) t_rep (ps) t_loop (ps) t_on (ps) Trip before  Delta V_BL at Delta V_BL at ``dl``
                                                          wordline     trip (mV)     wordline fall differential at
                                                          at VDD/2                   (mV)          ``sae`` (mV)
                                                          (ps)
============ =========== ========== =========== ========= ============ ============= ============= ===============
tt           203         132        337         265       72           0.1           255           228
ss_cold      296         183        502         388       113          0.2           252           228
ff_hot       166         115        266         215       51           2.1           245           215
sn_fp_hot    274         174        412         312       100          0.1           159           150
fn_sp_cold   249         160        450         361       89           0.2           315           270
============ =========== ========== =========== ========= ============ ============= ============= ===============

The replica trips 51 to 113 ps before the real wordline is half up, so the
bitline differential at the trip is at most 2.1 mV, and nearly all of the
differential develops over the loop delay, between the trip and the
wordline's fall. The
replica here acts mainly as a start point for a loop whose delay sets the
on-time. Of the 215 to 388 ps of on-time, the part that scales with the cell
current, C_RBL Delta V_trip / (k I_cell), is 55 to 96 ps, and the rest of t_rep
and all of t_loop - t_lead are gate delays. With the figures above the
first term is 101 to 133 mV and the second 145 to 368 mV. The cell conducts
its DC current only near the top of the wordline's swing, so the two terms
with the DC read current overstate the differential at the wordline's fall
by 1.47 to 1.56 times. The bitline then shares its charge with ``dl`` through
the mux, and the differential falls by a further 9 to 37 mV by ``sae``.
Together these make the differential at the amplifier's gates I_cell t_on
divided by 61 to 62 fF at every corner.

The cell current spans 29.8 to 61.1 uA over the five corners, a ratio of 2.05,
and the differential 150 to 270 mV, a ratio of 1.8, so the loop makes up only a
little of the cell's spread. ff_hot has the strongest cells but the fastest
loop and the shortest on-time, and it ends below tt. sn_fp_hot has the weakest
cells with an on-time only 18 % longer than tt's, and it gives the smallest
differential, 150 mV, at the design target. The replica would track the cell
current if it tripped after the real wordline is up, so that the real bitline
develops while ``rbl`` falls and the first term carries most of the
differential. That needs a loop shorter than the on-time (t_loop < t_on); here
the loop is 266 to 502 ps against on-times of 215 to 388 ps. No such variant
was run. A scratch variant with k = 4, a replica wordline driver of half the
size and ``rwle_b`` from the clock pin, which gives more lead, printed
191, 115 and 191 mV at tt, sn_fp_hot and ss_cold (column at each corner on a
scratch copy of the design, not run again for this page), a wider spread than
the design's, and was not taken.

After the trip ``rbl`` goes below ground, to between -153 mV (sn_fp_hot) and
-280 mV (fn_sp_cold), while ``rwl`` falls with the cells' current already
near zero, and it stays there until precharge. ``rdone`` rises before the
delayed wordline enable has risen, and with ``sae`` waiting for that enable
alone it carried a runt while the wordline was up, peaking at 46 mV (ff_hot)
to 281 mV (ss_cold) in the read of 1. Neither affected a read in these runs.
``sae`` now also waits for ``wle`` to be low (design failures, "Sense enable
runt under the read wordline"). The figures on this page were taken before
that change and before the precharge release took its four-device stack.
Together they moved ``bl_diff_mv`` by -3.7 mV at tt, -2.5 mV at ss_cold and
-1.1 mV at sn_fp_hot (column at each corner, nominal).

The replica's own mismatch moves t_rep. The eight cells' currents average, so
their part is sigma(I_cell) / (I_cell sqrt(k)) of the current-dependent part
of t_rep. The ``wle`` gate's threshold mismatch moves the trip by
sigma(V_trip) on a slope of k I_cell / C_RBL, 14 mV/ps at tt and 7.5 mV/ps at
sn_fp_hot. The detector's threshold does not set the on-time, because ``sae``
waits for the delayed wordline enable, which follows the wordline's fall. The
sigmas are from the scratch DC deck above with 100 mismatch samples
(``--samples 100``) at tt and sn_fp_hot, a scratch run.

=========== ============== =============== ================ ============== ============== ===============
Corner      sigma(I_cell)  sigma(I_cell)   sigma(V_trip),   sigma,         t_rep, cells   t_rep, ``wle``
            (uA)           (%)             ``wle`` gate     detector (mV)  (ps)           gate (ps)
                                           (mV)
=========== ============== =============== ================ ============== ============== ===============
tt          0.84           1.6             7.8              25.1           0.4            0.6
sn_fp_hot   0.55           1.85            7.7              26.6           0.6            1.0
=========== ============== =============== ================ ============== ============== ===============

Together they move the on-time by 0.7 ps at tt and 1.2 ps at sn_fp_hot, 0.3 %
and 0.4 % of it, one sigma. The on-time's spread comes from the loop instead.
The column bench with 100 mismatch samples at sn_fp_hot (sweep) prints
``bl_diff_mv`` of 143.6 mV mean, 6.95 mV sigma and 126.2 mV at the least, with
no read failure. The two reads' differentials, taken from ``true_read`` and
``comp_read`` in each sample's log of the same sweep, have a sigma of 4.5 %
(read of 0, 166.6 mV mean) and 4.8 % (read of 1, 143.6 mV mean) of their means
and a correlation of 0.62 between them. What they share is the wordline's
on-time, set by the replica, the loop and the wordline's path. The shared part
has a sigma of 3.7 %, and the replica's own part is about a tenth of that. The
rest, 2.6 % and 3.2 %, is each read's own cell and column, against 1.85 % for
one cell's read current.

Budget against the bitline differential
---------------------------------------

================================================== ============== ============
Term                                               Worst measured Plan
================================================== ============== ============
Offset, \|mean\| + 6 sigma (ff_hot)                39.0 mV        60 mV + mean
Noise, 6 sigma of the .noise estimate (fn_sp_cold) 10.1 mV        6 mV
Leakage of 15 unselected cells, ff_hot             5 mV           5 mV
Coupling from the neighbour column and kickback    10 mV          10 mV
Sum                                                64.1 mV        81 mV + mean
Cell-current mismatch, -3 sigma                    33 %           33 %
On-time mismatch, -3 sigma (sn_fp_hot)             11 %           none
Required differential, sum / (1 - 0.33 - 0.11)     114 mV         121 mV
================================================== ============== ============

The offset and noise terms are measured here. The worst offset term falls at
ff_hot and the worst noise term at fn_sp_cold. The on-time term is three times
the sigma that the two reads share in the column bench's 100 mismatch samples
at sn_fp_hot (Replica bitline), and the plan has none. Both it and the
cell-current term scale the differential, so they are subtracted from one
before the sum is divided. The leakage, coupling and cell-current terms are
the plan's. One cell's read current has a sigma of 1.6 % at tt and 1.85 % at
sn_fp_hot (Replica bitline), so the plan's 33 % is about six times the kit's
-3 sigma. The required
differential of 114 mV is above the specification's 90 mV floor and below the
150 mV design target. The noise term is 4.1 mV over the plan's and the offset
term 21 mV under it.

The column bench prints the smaller of the two reads' differentials at the
amplifier's gates as ``sae`` crosses VDD/2 (``bl_diff_mv``, column at each
corner, CI run). The sweep gives its spread over 100 mismatch samples at each
corner.

=============== =============== =========== =========== =========== =======
Corner          bl_diff_mv (mV) Sweep mean  Sweep sigma Sweep least Ratio
                                (mV)        (mV)        (mV)
=============== =============== =========== =========== =========== =======
tt              219.1           219.3       8.96        196.7       1.9
ss_cold         221.4           221.5       11.53       192.8       1.9
ff_hot          208.5           208.6       6.85        192.0       1.8
sn_fp_hot       143.6           143.6       6.95        126.2       1.3
fn_sp_cold      261.7           261.9       13.34       229.4       2.3
=============== =============== =========== =========== =========== =======

The ratio is the nominal differential over the required 114 mV. The
differential exceeds the required one at every corner, by the least at
sn_fp_hot, and it meets the 150 mV target at every corner but sn_fp_hot,
where it is 6.4 mV short. In the 100 mismatch samples at sn_fp_hot the
smallest is 126.2       mV, still above the required 114 mV. The replica-timed
control gives 144 to 262 mV over the five corners, against 173 to 301 mV with
the former 13-stage chain (column at each corner, CI run of cd0e292). The
array run prints the same measure over every read of the checkerboard
(``dl_diff_min_mv``, array at each corner, CI run), 152.5 mV at
sn_fp_hot and 208.6 to 287.2 mV at the other corners. Every array run read all
256 bits correctly.

Not run
-------

The following were not run for the current circuit.

* The offset and noise benches at sf, 1.95 V, 0 C, and the offset bench with
  a second seed at any corner.
* The offset bench on the schematic slice (``--schematic``), whose figures
  under Offset were not repeated for this page.
* The resolved levels at the end of a real sense pulse with mismatch, and with
  the differential at the 90 mV floor or the 150 mV target. The headroom
  bench applies the floor with ``sae`` held high.
* The trip points of the output latch's inverters in transient, and with
  mismatch. The scratch deck is a DC sweep of the ``set_b`` inverter alone.
* The noise contribution summary with the second delay stage at
  L = 0.35 um. Its figures are from L = 0.8 um.
* The pair's gate capacitance and the bias diode's current under Sizes, which
  do not depend on the delay stages.
* The replica's loop timing at sf, 1.95 V, 0 C, and with mismatch. The
  replica's share of the on-time's spread is estimated from the DC sigmas.
  The split of the two reads' spread into a shared and an own part was
  computed at sn_fp_hot alone, although the sweep holds 100 samples at every
  corner.
* A replica whose trip comes after the real wordline is up.
