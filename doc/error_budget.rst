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
feeds all eight amplifiers. doc/architecture.rst ("Departures from the plan")
gives the reasons for the completion latch and the output latch's inverters.

The amplifier is checked against the bitline differential at ``sae``, whose
floor is the specification's 90 mV and whose design target is 150 mV at every
corner. Every figure on this page names the run that made it. Runs are
``signoff sim signoff/eldcol.toml BENCH --corner CORNER -j 1`` on the
schematic, abbreviated here as BENCH at CORNER. The row sf, 1.95 V, 0 C is
``--corner fn_sp_cold --at vdd=1.95``. Scratch copies of a bench were run with
``signoff sim`` on a scratch configuration that includes
signoff/eldcol.limits.toml and the same ``[library]`` as signoff/eldcol.toml.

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
delay, second stage  0.84 / 0.8, 0.42 / 0.8   sets the delay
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
diode carries 9.7 uA. These figures are from a scratch copy of the headroom
deck at tt, with one more amplifier whose ``sae`` is tied low.

Operating points
----------------

The headroom bench ties the latch nodes of one amplifier so that its operating
point is the balanced, metastable one, with both inputs at VDD and ``sae``
high. A 0 V source holds that amplifier's ``sae_late`` low, so the operating
point is the sensing phase, with the completion latch off. Seven more
amplifiers share the bias. The table gives what the bench prints (headroom at
each corner).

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

They were measured in a scratch copy of the column bench, which reads a 0 and
then a 1 through the real control chain, with measures added for ``y``,
``yb``, the pair's common source and ``sae_late``. The levels are taken as
``sae`` falls through 0.9 VDD, the end of the pulse, which the control block
sets at chain tap d13. The copy used a 20 ps step ceiling, because with the
bench's own 0.5 ns ceiling and the earlier, shorter pulse the low node came
out up to 120 mV away (at sn_fp_hot) and the pulse up to 32 ps longer. The
trip points (input equal to output) are from a scratch deck of one output
latch, a DC sweep of ``set_b`` with ``reset_b`` at VDD, run with signoff at
each corner. The ``reset_b`` inverter is equal. The lead is the time from the
low node crossing the trip point to the end of the pulse, from the same copy
given each corner's trip point (``--at trip=``). The table gives the read of
0, which has the higher low node and the shorter lead at every corner. The
high nodes of the two reads differ by 3 mV at most.

=============== ========= =========== ========= ========== ========= ============ ========= ========== ===========
Corner          Trip (mV) Source (mV) Low node  Trip - low Lead (ps) ``sae_late`` Low,      High node  High - trip
                                      (mV)      (mV)                 at end (mV)  ``sae``   (mV)       (mV)
                                                                                  held (mV)
=============== ========= =========== ========= ========== ========= ============ ========= ========== ===========
tt              929       171         172       757        179       1606         419       1788       859
ss_cold         778       72          78        699        336       1416         334       1592       814
ff_hot          1098      283         270       828        148       1728         488       1930       831
sn_fp_hot       945       236         231       715        209       1441         321       1586       640
fn_sp_cold      718       49          56        661        318       1334         476       1593       875
sf, 1.95 V, 0 C 917       110         114       803        171       1731         521       1938       1021
=============== ========= =========== ========= ========== ========= ============ ========= ========== ===========

The source column is the pair's common source in the same read. The column
"Low, ``sae`` held" is what the headroom bench prints as ``low_mv``, the low
node of an amplifier given the 90 mV floor, 1.2 ns after ``sae`` rises and
with ``sae`` held high, so the completion latch has had time to act. The trip
points lie between 0.45 VDD (fn_sp_cold) and 0.59 VDD (sn_fp_hot).

The low node is still falling when the pulse ends, but by then it is far below
the trip point. It crosses the trip point 148 ps (ff_hot) to 336 ps (ss_cold)
before the end, and 100 ps before the end it was already down to 210 mV at
fn_sp_cold and 702 mV at ff_hot. ``sae_late`` passes VDD/2 0.17 ns (ff_hot) to
0.31 ns (ss_cold) before the end, so the completion latch acts for a large
part of the pulse, and the low node ends within 13 mV of the pair's common
source at every corner. At ss_cold and fn_sp_cold the pair alone takes the low
node through the trip point, 31 and 83 ps before ``sae_late`` rises. At the
other corners the crossing follows ``sae_late`` by 13 ps (sf, 1.95 V, 0 C) to
64 ps (sn_fp_hot). The low node ends at least 661 mV below the trip point
(fn_sp_cold) and the high node at least 640 mV above it (sn_fp_hot). The copy
and the column bench itself read correctly at every corner (``read_failures``
= 0).

Resolution and sense enable
---------------------------

The headroom bench prints the time from ``sae`` at VDD/2 to the falling node at
0.6 VDD with a 90 mV input (``t_resolve_ns``) and the ``vbias`` kick, the
largest excursion of ``vbias`` from its level before ``sae`` while the eight
tails switch. The completion delay is the time from ``sae`` to ``sae_late`` of
the same amplifier, both at VDD/2. It was measured twice, in a scratch copy of
the headroom deck (90 mV input, ``sae`` from a kit buffer) and in the scratch
copy of the column bench (real control chain), where the sense pulse is also
measured between its crossings of VDD/2.

=============== ================ ===================== ===================== ============== ===============
Corner          t_resolve (ns)   Completion delay,     Completion delay,     Sense pulse    vbias kick (mV)
                                 headroom (ns)         column (ns)           (ns)
=============== ================ ===================== ===================== ============== ===============
tt              0.34             0.34                  0.30                  0.56           12.3
ss_cold         0.43             0.58                  0.47                  0.84           10.2
ff_hot          0.27             0.25                  0.23                  0.46           14.6
sn_fp_hot       0.47             0.45                  0.37                  0.71           11.4
fn_sp_cold      0.35             0.50                  0.46                  0.76           10.7
sf, 1.95 V, 0 C 0.25             0.27                  0.26                  0.50           13.1
=============== ================ ===================== ===================== ============== ===============

The access budget allows 0.30 ns. It is met at ff_hot and sf, 1.95 V, 0 C,
and missed by 0.04 ns at tt, 0.05 ns at fn_sp_cold, 0.13 ns at ss_cold and
0.17 ns at sn_fp_hot. With the 90 mV input the completion latch turns on
before the falling node reaches 0.6 VDD at ff_hot (by 0.02 ns) and sn_fp_hot
(by 0.02 ns), and together with it at tt, so its mismatch can enter the
decision there. The headroom bench uses a 20 ps step ceiling, because with
0.5 ns the latch's regeneration is stepped over. It contains no control block,
and a re-run at tt after the sense pulse was lengthened gave the same figures.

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
10.7 mV, and the 1 / 0.5 um completion pair 10.1 mV. The sensitivities were
measured in a scratch copy of the offset deck whose amplifier has a 10 mV
source in series with the gate of one device (``--at vos3=0.01`` and
``--at vos10=0.01``).

========== ============================ ================================ ============ ============
Corner     PMOS latch, per 10 mV (mV)   Completion pair, per 10 mV (mV)  Latch term   Completion
                                                                         (mV)         term (mV)
========== ============================ ================================ ============ ============
tt         1.04                         1.51                             1.1          1.5
fn_sp_cold 1.75                         0.63                             1.9          0.6
========== ============================ ================================ ============ ============

Added in quadrature to the pair's 5.3 mV, they give an estimate of 5.6 mV at
both corners. The completion pair weighs more at tt than at fn_sp_cold,
because at tt it turns on as the falling node passes 0.6 VDD, and at
fn_sp_cold 0.15 ns later (scratch copy of the headroom deck, above).

=============== ======= ========== ========= ============ ==============================================
Corner          Samples Sigma (mV) Mean (mV) Nominal (mV) Runs
=============== ======= ========== ========= ============ ==============================================
tt              40      6.05       2.04      3.12         full signoff run; nominal from signoff sim
ss_cold         40      5.01       1.25                   full signoff run
fn_sp_cold      40      5.22       1.21                   full signoff run
ff_hot          40      6.71       3.03                   full signoff run (sigma); mean from signoff sim
sn_fp_hot       40      5.92       1.62                   full signoff run (sigma); mean from signoff sim
=============== ======= ========== ========= ============ ==============================================

The figures are from the drawn slice with the second delay stage at
L = 0.35 um. The means at tt, ss_cold and fn_sp_cold are the middle of the
offset_mean_3sigma row's two figures. The means at ff_hot and sn_fp_hot are
from the offset bench with 40 samples at every corner (signoff sim, same
netlist and seeds). The sigma meets the specification's 10 mV limit at every
corner and the 6 mV stretch goal at all but tt and ff_hot. The mean of 1 to
3 mV and the nominal 3.1 mV at tt come from the drawn slice's remaining
asymmetry (architecture, Column slice layout). On the schematic the nominal
offset is 0.02 mV at tt and the sigma 7.15 mV (offset bench, signoff sim
with ``--schematic``), because the shorter delay lets the completion pair's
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
tt         0.246       1015       1044        full signoff run
ss_cold    0.417       599        1108        full signoff run
ff_hot     0.187       1335       1112        full signoff run
sn_fp_hot  0.370       675        797         full signoff run
fn_sp_cold 0.304       822        1680        full signoff run
========== =========== ========== =========== ===================

The estimate exceeds the 1 mV rms budget at every corner but sn_fp_hot, and
most at fn_sp_cold, where the pair is deepest in triode at the balanced point
and the gain ahead of the latch is lowest. The second delay stage at
L = 0.35 um brings the completion latch in earlier, which shortens the
measured resolution time and widens every band: with L = 0.8 um the figures
were 789 uV rms at tt and 1470 uV rms at fn_sp_cold. In a scratch copy of the noise deck at fn_sp_cold with a
contribution summary and the 735 MHz band of tt's resolution time that the
deck then fixed at every corner (1.57 mV rms in all), the four pair fingers gave
1.23 mV rms, the PMOS latch 0.92 mV rms and the two 5 kOhm source resistances
that stand for the mux 0.33 mV rms, which is 62 %, 34 % and 4 % of the noise
power. Noise on ``vbias`` is common to both sides and does not enter ``vn``.

Budget against the bitline differential
---------------------------------------

================================================== ============== ============
Term                                               Worst measured Plan
================================================== ============== ============
Offset, \|mean\| + 6 sigma (ff_hot)                43.3 mV        60 mV + mean
Noise, 6 sigma of the .noise estimate (fn_sp_cold) 10.1 mV        6 mV
Leakage of 15 unselected cells, ff_hot             5 mV           5 mV
Coupling from the neighbour column and kickback    10 mV          10 mV
Sum                                                68.4 mV        81 mV + mean
Cell-current mismatch, -3 sigma                    33 %           33 %
Required differential, sum / 0.67                  102 mV         121 mV
================================================== ============== ============

The offset and noise terms are measured here. The worst offset term falls at
ff_hot and the worst noise term at fn_sp_cold. The leakage, coupling and
cell-current terms are the plan's. The required differential of 102 mV is
above the specification's 90 mV floor and below the 150 mV design target. The
noise term is 4.1 mV over the plan's and the offset term 17 mV under it.

The column bench prints the smaller of the two reads' differentials at the
amplifier's gates as ``sae`` crosses VDD/2 (``bl_diff_mv``, column at each
corner with ``--samples 0``).

=============== ================== ================== =================
Corner          bl_diff_mv (mV)    Required (mV)      Ratio
=============== ================== ================== =================
tt              253                102                2.5
ss_cold         269                102                2.6
ff_hot          238                102                2.3
sn_fp_hot       173                102                1.7
fn_sp_cold      301                102                2.9
=============== ================== ================== =================

The figures are from the full signoff run, with the column bench loaded as in
the macro and the drawn slice in place. The differential exceeds the required
one and the 150 mV target at every corner, by the least at sn_fp_hot. The
array run prints the same measure over every read of the checkerboard
(``dl_diff_min_mv``), 180 mV at sn_fp_hot and 253 to 312 mV at the other
corners.

Not run
-------

The following were not run for the current circuit.

* The offset and noise benches at sf, 1.95 V, 0 C, and the offset bench with
  a second seed at any corner.
* The resolved levels at the end of a real sense pulse with mismatch, and with
  the differential at the 90 mV floor or the 150 mV target. The headroom
  bench applies the floor with ``sae`` held high.
* The trip points of the output latch's inverters in transient, and with
  mismatch. The scratch deck is a DC sweep of the ``set_b`` inverter alone.
* The latch and completion-pair sensitivities and the noise contribution
  summary with the second delay stage at L = 0.35 um. The figures above for
  them are from L = 0.8 um.
* The operating-point and resolved-level tables above with the second delay
  stage at L = 0.35 um and the drawn slice. They are from the schematic with
  L = 0.8 um.
