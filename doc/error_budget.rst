Sense amplifier error budget
============================

The sense amplifier is an NMOS differential pair whose gates sit on ``dl`` and
``dlb`` and whose drains are the latch nodes ``y`` and ``yb``. A cross-coupled
PMOS latch loads the drains, PMOS reset devices hold both nodes at VDD while
``sae`` is low, and the tail is an NMOS switch on ``sae`` in series with a
current source biased from ``vbias``. One ``sa_bias`` block, a res_high_po
resistor from VDD into a diode-connected NMOS with a MOS decoupling capacitor,
feeds all eight amplifiers. The amplifier is checked against the bitline
differential at ``sae``, whose floor is the specification's 90 mV and whose
design target is 150 mV at every corner.

Every figure on this page names the run that made it. Runs are
``signoff sim signoff/eldcol.toml BENCH --corner CORNER`` on the schematic,
abbreviated here as BENCH at CORNER.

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

Sizes
-----

============= ==================== ==================================================
Device        Size (um)            Reason
============= ==================== ==================================================
pair          2 x 1.5 / 0.5 a side offset, common-centroid fingers, low resolved node
PMOS latch    10 / 0.15            carries the whole tail current after resolution
tail switch   4 / 0.15             placed above the source, 35 to 55 mV drop
tail source   6 / 0.5              six times the bias diode
output reset  0.42 / 0.15          minimum, to limit the sae kick on y and yb
equalizer     0.42 / 0.15          as the reset devices
bias resistor 0.35 / 100           res_high_po, about 10 uA at tt
bias diode    1 / 0.5              sets vbias
decoupling    2 x 8 / 8            NMOS gate capacitance on vbias
============= ==================== ==================================================

The pair's gate capacitance on ``dl`` is 1.9 fF while ``sae`` is low, which
is the load during bitline development, and 10.6 fF once the tail conducts
(operating-point cgg of the two fingers at tt, in a scratch deck of the
column slice).

Operating points
----------------

The headroom bench ties the latch nodes of one amplifier so that its operating
point is the balanced, metastable one, with both inputs at VDD and ``sae``
high. Seven more amplifiers share the bias. The table gives what the bench
prints (headroom at each corner, and ``--corner fn_sp_cold --at vdd=1.95`` for
the sf row).

=============== =========== ======== =============== ========== =============== ================
Corner          I_tail (uA) V_S (mV) \|V_GS,p\| (mV) V_t,n (mV) ICM margin (mV) Tail margin (mV)
=============== =========== ======== =============== ========== =============== ================
tt              72.2        785      817             797        -20             556
ss_cold         57.3        577      916             801        -115            381
ff_hot          84.8        939      636             755        +119            662
sn_fp_hot       53.3        635      612             758        +146            391
fn_sp_cold      64.6        589      924             748        -176            396
sf, 1.95 V, 0 C 91.8        874      950             796        -154            651
=============== =========== ======== =============== ========== =============== ================

The tail source is saturated with at least 380 mV to spare at every corner.
The upper common-mode limit is not met at the precharge level at tt, ss_cold
and the sf corners, so the pair enters triode as the latch nodes fall to
their balanced level. This was expected from the kit's thresholds (V_t,n of
0.75 to 0.80 V at the pair's source voltage against \|V_t,p\| of 0.64 to
0.81 V), and the design relies on regeneration with the pair in triode. The
offset and resolution figures below are measured in that condition.

Resolved levels
---------------

After resolution the low latch node sits at the pair's common source, about
V_DLB - V_GS,n, not at ground. The winning pair device carries no current at
rest, and the losing device carries the whole tail current through the PMOS on
the high side. The output latch reads ``y`` and ``yb`` with input gates skewed
to trip near 0.6 VDD. The headroom bench draws ``dlb`` down by the 90 mV
floor, where the low node sits highest, and prints both levels about 1.2 ns
after ``sae`` rises.

=============== ================== ============= =============== ============== ================
Corner          Trip, 0.6 VDD (mV) Low node (mV) Trip - low (mV) High node (mV) High - trip (mV)
=============== ================== ============= =============== ============== ================
tt              1080               643           437             1738           658
ss_cold         960                489           471             1512           552
ff_hot          1170               770           400             1899           729
sn_fp_hot       960                501           459             1566           606
fn_sp_cold      960                518           442             1327           367
sf, 1.95 V, 0 C 1170               767           403             1825           655
=============== ================== ============= =============== ============== ================

Two sizing choices hold these levels. A pair at L = 0.5 has a larger overdrive
at the same tail current than one at L = 0.15, and the kit's nfet_01v8
threshold is also lower at L = 0.5, but the overdrive wins, so the low node
sits about 0.2 V lower than with a 2 x 4 / 0.15 um pair (770 mV against
980 mV at sf, 1.95 V, 0 C in the sizing runs). The PMOS latch must then supply
the tail current at V_SG = VDD - V_low, which is smallest with slow PMOS and
cold, so it is 10 um wide. With a 2 x 4 / 0.15 um pair and an 8 um latch the
high node stayed at 0.70 V at fn_sp_cold and neither node resolved at sf,
1.95 V, 0 C.

Resolution and sense enable
---------------------------

The headroom bench prints the time from ``sae`` at VDD/2 to the falling node at
0.6 VDD with a 90 mV input (``t_resolve_ns``).

============== ==== ======= ====== ========= ========== ===============
Corner         tt   ss_cold ff_hot sn_fp_hot fn_sp_cold sf, 1.95 V, 0 C
============== ==== ======= ====== ========= ========== ===============
t_resolve (ns) 0.30 0.39    0.32   0.44      0.32       0.23
============== ==== ======= ====== ========= ========== ===============

The access budget allows 0.30 ns. It is met at tt and at sf, 1.95 V, 0 C,
and missed by up to 0.14 ns at sn_fp_hot. The bench uses a 20 ps step ceiling,
because with 0.5 ns the latch's regeneration is stepped over.

The ``sae`` pulse must also outlast the output latch's capture. A scratch deck
of the column slice and the output latch, reading a 1 and then a 0 with the
90 mV floor and a kit buffer on ``sae``, captured both reads at tt with a pulse
of 0.55 ns, at fn_sp_cold with 0.6 ns, at sn_fp_hot with 0.65 ns and at
ss_cold only with 0.7 ns. A pulse of 0.5 ns failed at every corner.

Offset
------

The offset is the input difference V(BL0) - V(BLB0) at which the decision
changes, so a positive offset means that ``dl`` must be higher than ``dlb`` by
that amount before ``y`` falls (a read of 1). The offset bench precharges the
slice, reads a 0 to set the output latch, applies the input difference about
a level 75 mV below VDD through 10 kOhm, fires ``sae``, and compares ``y`` with
``yb`` 0.75 ns later. Fourteen bisection steps over +-96 mV resolve the flip
point to 12 uV. Each step is a separate transient of the same sample, because
the mismatch draw is kept across ``alterparam`` and ``reset``.

The kit's nfet_01v8 threshold mismatch per device is 3.356 mV um / sqrt(W L)
times (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999). For a
1.5 / 0.5 um finger the factor is 1.36 and sigma(V_t) is 5.3 mV, so two fingers
a side give sigma(Delta V_t) = 5.3 mV across the pair. A 2 x 4 / 0.15 um pair
would give 6.9 mV. The PMOS latch (sigma(Delta V_t) = 6.8 mV for 10 / 0.15 um)
moved the offset by 0.2 mV per mV in a nominal run at tt with a 10 mV gate
offset on one latch device, so it adds about 1.4 mV in quadrature, and the
estimate is 5.5 mV.

=============== ======= ========== ========= ============ ===================================
Corner          Samples Sigma (mV) Mean (mV) Nominal (mV) Run
=============== ======= ========== ========= ============ ===================================
tt              40      5.88       8.88      9.09         offset at tt
ss_cold         40      5.69       6.97      7.20         offset at ss_cold
fn_sp_cold      40      5.87       7.56      7.88         offset at fn_sp_cold
ff_hot          0                            11.21        offset at ff_hot, --samples 0
sn_fp_hot       0                            8.23         offset at sn_fp_hot, --samples 0
sf, 1.95 V, 0 C 0                            10.25        offset at fn_sp_cold, --at vdd=1.95
=============== ======= ========== ========= ============ ===================================

The sigma meets the specification's 10 mV limit at the three locked corners and the
6 mV stretch goal with little room. The mean is not the amplifier's own. With
the output latch removed the nominal offset at tt is -0.006 mV. The NAND latch
on ``y`` and ``yb`` loads the two nodes differently according to the value it
holds, because only the side whose output will switch feeds its swing back
through the input gate's overlap capacitance. After a read of 0 the amplifier
favours another 0 by 9.1 mV, and after a read of 1 it favours a 1 by 9.7 mV
(nominal runs at tt with each read first). With an input
PMOS of 3 um in an earlier version of the output latch this shift was 31 mV.
Identical inverters on ``y`` and ``yb`` ahead of the latch removed it in a
scratch run (0.006 mV). Every read in the checkerboard run toggles Q, so every
read sees this shift against it, and the budget below carries it.

Noise
-----

The noise bench linearizes the amplifier about its balanced state with ``sae``
high, with a 1 H coil tying the latch nodes for the operating point only, and
refers the noise of ``v(y, yb)`` to a source in series with ``dl``. The band
runs from 1 MHz to 1/(4 tau) = 830 MHz, with tau = 0.30 ns, the resolution
time at tt. The runs used ngspice's Sparse 1.3 solver, as their logs state,
not KLU, which breaks .noise. This is a .noise estimate, because ngspice has
no periodic noise analysis and its devices are silent in transient.

========== =========== ==================== ===================
Corner     vn (uV rms) vbias noise (uV rms) Run
========== =========== ==================== ===================
tt         787         150                  noise at tt
ss_cold    1017        143                  noise at ss_cold
ff_hot     812         158                  noise at ff_hot
sn_fp_hot  866         149                  noise at sn_fp_hot
fn_sp_cold 1227        145                  noise at fn_sp_cold
========== =========== ==================== ===================

The latch PMOS devices, the pair and the 5 kOhm source resistances that stand
for the mux contribute about equally. The estimate exceeds the 1 mV rms
budget at ss_cold and fn_sp_cold, where the pair is deepest in triode at the
balanced point and the gain ahead of the latch is lowest. The bias resistor makes
noise: in a scratch .noise run at tt with a contribution summary, its body
gave 19.8 uV rms at ``vbias`` and the diode NMOS 148 uV rms. Noise on
``vbias`` is common to both sides and does not enter ``vn``.

Budget against the bitline differential
---------------------------------------

================================================== ============== ============
Term                                               Worst measured Plan
================================================== ============== ============
Offset, \|mean\| + 6 sigma (tt, after a read of 1) 45.0 mV        60 mV + mean
Noise, 6 sigma of the .noise estimate (fn_sp_cold) 7.4 mV         6 mV
Leakage of 15 unselected cells, ff_hot             5 mV           5 mV
Coupling from the neighbour column and kickback    10 mV          10 mV
Sum                                                67.4 mV        81 mV + mean
Cell-current mismatch, -3 sigma                    33 %           33 %
Required differential, sum / 0.67                  101 mV         121 mV
================================================== ============== ============

The offset and noise terms are measured here, with the 9.7 mV nominal shift
after a read of 1 as the mean and the sigma at tt. The leakage, coupling and
cell-current terms are the plan's. The required differential of 101 mV is above
the specification's 90 mV floor and below the 150 mV design target. If the
output latch's hysteresis is removed the offset term falls to about 35 mV and
the requirement to about 86 mV.

Not run
-------

The offset bench was run with mismatch at the three locked corners only, and
at ff_hot, sn_fp_hot and sf, 1.95 V, 0 C without mismatch. The extracted
slice has not been simulated. The headroom bench was also run at the
crossings ss, 1.6 V, 85 C (``--corner ss_cold --at temp=85``) and ff, 1.6 V,
85 C (``--corner ff_hot --at vdd=1.6``). The first gave an ICM margin of
-13 mV, a tail margin of 380 mV, levels of 505 and 1550 mV and 0.40 ns, and the
second +103 mV, 427 mV, 527 and 1556 mV and 0.35 ns. The noise bench was not run at sf,
1.95 V, 0 C.
