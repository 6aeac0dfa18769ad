Read path model
===============

The read path model gives the data-line differential at sense enable for the
two reads of the column bench and its spread from cell-current mismatch and
from the mismatch of the periphery that times the wordline and the sense
enable. Together with the sense offset and the amplifier's noise, these give
the probability that a read fails at 1.6, 1.8 and 1.95 V. It is the Python package ``model`` (numpy and
scipy). Its bench, ``model``, is one command bench that simulates the blocks
that set the model's parameters and the column read that the model is compared
with, at the same corner and through the same header and netlist, so both see
the kit's models of that corner and the drawn slice's extraction.

The figures in the sections on results, mismatch runs and cost below are
from the full signoff run of the chain-timed design on 2026-12-25 and were
not measured again on the replica-timed design. Its model figures at the
five corners (differentials, spreads, failure probabilities and agreement
with the transistors) are in the datasheet, from the CI run on a clean clone
of commit 5cb6005.

Bitline development
-------------------

A read is described by six nodes.

================ ==============================================================
Node             Meaning
================ ==============================================================
``bl_read``      bitline that the selected cell pulls down
``dl_read``      data line joined to ``bl_read`` by the mux
``bl_ref``       other bitline of the read column
``dl_ref``       data line joined to ``bl_ref``
``bl_other``     line of the other column of the mux pair that its own cell on
                 the read row pulls down (that cell holds the opposite data)
``bl_other_ref`` other line of that column
================ ==============================================================

With C the capacitance matrix of the six nodes, g the mux's on-conductance
(1/R_mux) and every node at VDD when the wordline starts to rise,

.. code-block:: text

   C(v) dv/dt = i(t, v)

   i_bl_read      = -I_cell(v_bl_read, v_wl) - g (v_bl_read - v_dl_read) + c_wl,read(v_wl) dv_wl/dt
   i_dl_read      =  g (v_bl_read - v_dl_read)
   i_bl_ref       = -15 I_leak(v_bl_ref) - g (v_bl_ref - v_dl_ref) + c_wl,ref(v_wl) dv_wl/dt
   i_dl_ref       =  g (v_bl_ref - v_dl_ref)
   i_bl_other     = -I_cell(v_bl_other, v_wl) + c_wl,read(v_wl) dv_wl/dt
   i_bl_other_ref = -15 I_leak(v_bl_other_ref) + c_wl,ref(v_wl) dv_wl/dt

is integrated (scipy's LSODA, 2 ps step ceiling) along the wordline's own
waveform until ``sae`` crosses VDD/2. The differential is
v(dl_ref) - v(dl_read), positive for a correct read of either value, and the
figure is the smaller of the two reads, as in the column bench. The 15
unselected cells of each column hold the opposite data of the cell read on it,
so they leak from ``bl_ref`` and ``bl_other_ref``. c_wl is the coupling from
the wordline into a bitline through the read row's access device.

The data line sits behind the mux's resistance (3.0 to 4.8 kOhm) with a
capacitance as large as the bitline's (14 to 15 fF against 13 to 16 fF), made
up of the slice's wiring, the mux, the pair's gates and the write driver. The
off-diagonal terms of C matter as much. In the column bench at tt the
reference side falls by about 90 mV while the read side falls by 390 mV,
through 2.7 fF between the two bitlines of the pair (wire, equalizer and
extraction), 1.6 fF between the data lines and about 0.5 fF between each data
line and the other column's lines, one of which its own cell pulls down by
about 0.8 V. A first version of the
model without the other column read 289 mV for the read of 1 at tt against
253 mV on the transistors.

Parameters
----------

Every parameter comes from a run of the bench at the corner being judged. The
cells, capacitance and timing decks run at each of the three supplies, the
other two through a copy of the header whose ``.param vdd`` line is changed.
The offset and noise decks run at the corner's own supply.

=================== =========== ===========================================================================
Parameter           Deck        Block run
=================== =========== ===========================================================================
I_cell(V_BL, V_WL)  cells       DC sweep of a cell holding 0 (read of 0) and one holding 1 (read of 1),
                                bitline from 0 to VDD + 0.1 V and wordline from 0 to VDD in 50 mV steps,
                                the other bitline at VDD, interpolated by a bicubic spline
I_leak(V_BL)        cells       a cell with its wordline low and its low node on the swept bitline
c_wl                cells       ac from the wordline of a cell holding 0 into its bitlines (at VDD - 0.1 V
                                and VDD), at 19 wordline levels
C, g                capacitance ac at 1 MHz of both columns of 16 cells (wordlines low), the extracted slice,
                                its bias, the idle write driver and the bitline wire loads and coupling of
                                the macro's generator, every node of the read on its own source, with the
                                falling nodes at VDD, VDD - 0.45 V and VDD - 0.9 V. C is the imaginary part
                                of the admittance over omega and g the real part between bitline and data
                                line
v_wl(t), t_sae      timing      transient of the control path with the column bench's clock and address:
                                clock buffers, 15 input latches, control, bias, 16 row decoders, the
                                replica column with its loads, the read row of 16 cells and the 8 slices on
                                held bitlines, the write drivers and the periphery wire loads, 20 ps step
                                ceiling, ended once ``sae`` has passed 1.2 V in the second read
timing samples      timing      the same transient at the corner's own supply, 10 times with the kit's
                                mismatch on (seeds 1 to 10) and the read row, slices, write drivers and
                                bias held at their nominal thresholds
offset mean         offset      bisection on the extracted slice as in the offset bench, 12 steps of a
                                +-96 mV bracket
offset sensitivity  offset      the same search, 7 steps of +-8 mV, with a 20 mV threshold shift on one
                                PMOS latch device and then on one completion-pair device
noise               noise       the noise bench's deck, its .noise estimate over the corner's own band
=================== =========== ===========================================================================

The entries of C between two nodes are taken at the mean level of the falling
nodes among them, and g at the mean level of ``bl_read`` and ``dl_read``. The
reference side stays within about 0.1 V of VDD and keeps the values measured
there.

Sigmas
------

Every sigma comes from the kit's own mismatch expression at the real sizes,
read from the kit's files that the header includes. The kit draws each
device's threshold shift from its ``delvto`` expression. For nfet_01v8 that is
3.356 mV um over sqrt(W L) times the geometry factor, and for pfet_01v8
5.856 mV um over sqrt(W L). The bench evaluates the expression with the unit
Gaussian at one and the corner terms at zero.

=================== ========== ===============
Device              W / L (um) sigma(V_t) (mV)
=================== ========== ===============
cell access device  0.42 / 1   9.59
cell pull-down      1 / 0.15   20.41
pair finger         1.5 / 0.5  5.26
PMOS latch          4 / 0.15   7.56
completion pair     1 / 0.5    7.15
=================== ========== ===============

The cell's spread is found through the model itself. A threshold shift of the
access device is a shift of its gate, so the model is integrated again with
the wordline lowered by one sigma. The pull-down's gate is the cell's high
node, which sits at the cell's supply, so the cells deck sweeps the same cell
again with its supply 20 mV higher, and the model is integrated with the
current weakened by one sigma of that slope. The two changes of the
differential add in quadrature to sigma_cell.

The spread from the periphery's timing is found by sampling. The bench writes
10 copies of the header into its run folder with ``MC_MM_SWITCH`` at 1 and
seeds 1 to 10, and runs the timing deck through each at the corner's own
supply. Only the control path, which holds the replica column, may draw
mismatch there, so the deck sets the
threshold shift (``delvto``) of every device of the 16 read-row cells, the 8
slices, the 8 write drivers and the bias back to the value that the nominal
timing run prints, and reads it back after the change. The model is integrated
along each sample's own wordline and ``sae`` with the nominal cell and
capacitance parameters, and sigma_timing is the standard deviation of each
read's differential over the 10 samples. With the timing runs ended after the
second read's ``sae``, the bench took 152.5 s of CPU at tt, of which the ten
samples took about 85 s of the run's wall time (``signoff sim signoff/eldcol.toml model --corner tt``
of this tree, on the schematic slice). Ten samples leave sigma_timing
uncertain by about 24 % (one standard error), and its 90 % interval runs from
0.73 to 1.65 times the figure.

The bench ``model_read`` runs the cells, capacitance and timing decks at the
corner's own supply alone and prints the model's two reads. It is the same
code on the same decks, so at tt it printed the same 225.368 mV as the model
bench (same tree, schematic slice). The model's planted fault is aimed at it
at sn_fp_hot, where it took 19.4 s of CPU (same tree, schematic slice).

The first three samples at ss_cold were also run without holding the loads.
The sense enable moved by 0.4 ps at most and the differential by 0.05 mV at
most, so the loads' own mismatch is negligible. Two of them were run again
with a 5 ps step ceiling, and their differentials moved by 0.1 mV at most
against the nominal run at that ceiling. The two reads move together
(correlation 0.976 at fn_sp_cold and 0.9998 or more at the other corners),
because one wordline driver and one sense-enable path time both.

sigma_dv, the total spread of the differential, adds sigma_cell and
sigma_timing in quadrature. The bench prints sigma_timing and sigma_dv of the
smaller read at the corner's own supply, and writes both reads' figures and
every sample's differential and window to ``model_figures.txt`` in its run
folder.

The offset sigma adds in quadrature the four pair fingers, each moving the
offset by half its shift because it carries half of its side, and the two
latch and two completion devices, each times the sensitivity that the offset
deck measures. The sensitivities were 0.11 (latch) and 0.27 (completion) at
tt, 0.003 and 0.15 at ss_cold, 0.18 and 0.32 at ff_hot, 0.12 and 0.24 at
sn_fp_hot and 0.05 and 0.17 at fn_sp_cold.

Failure probability
-------------------

The offset V_os is defined as in the offset bench, the input difference
v(dl) - v(dlb) at which the decision changes. A read of 1 is correct when
v(dl) - v(dlb) > V_os and a read of 0 when v(dl) - v(dlb) < V_os, so with dv
the differential towards the stored value

.. code-block:: text

   read of 1:  margin = dv1 - V_os
   read of 0:  margin = dv0 + V_os

and a positive mean offset helps reads of 0 and hurts reads of 1. The
differential varies from cell to cell (sigma_cell) and from macro to macro
(sigma_timing), the offset from amplifier to amplifier (mean and sigma_os) and
each read adds the noise (the .noise estimate as an rms voltage), all Gaussian
and independent. One read fails with probability

.. code-block:: text

   Phi(-margin / sqrt(sigma_cell^2 + sigma_timing^2 + sigma_os^2 + sigma_noise^2))

and the bench prints the larger of the two reads. For the macro each of the 8
amplifiers holds one offset for its 32 cells, each read once as 0 and once as
1, and the bench integrates over that offset. The periphery's timing is shared
by every bit of a macro, so it enters the macro's probability as one unit
Gaussian z that shifts the differential of each read by its own sigma_timing
times z. The bench integrates over z outside the offset integral, on a grid
that reaches from the point where the timing alone would close the wider
margin up to 12 sigma. Treating both reads as fully correlated follows the
samples above. Far in the tail, where every corner lies, the macro figure is
about 256 times the per-read figure and equals what an independent timing
term would give. The shared term matters where failures are common. With
margins of about 60 mV at ss_cold's sigmas it would make a macro failure five
times less likely than an independent term.
Probabilities are printed as their base-10 logarithm. The offset, the noise
and sigma_timing are taken at the corner's own supply and used at all three.

Model against transistors
-------------------------

Each corner was run with
``signoff sim signoff/eldcol.toml model --corner CORNER --samples 0 -j 1``.
The transistor figure is the column bench's own
deck, run inside the model bench, so it equals the column bench's
``bl_diff_mv``.

=========== ======== ============ ========= ============ ============ ============ ============
Corner      Model    Transistors  Error (%) Read of 0,   Read of 0,   Read of 1,   Read of 1,
            (mV)     (mV)                   model (mV)   trans. (mV)  model (mV)   trans. (mV)
=========== ======== ============ ========= ============ ============ ============ ============
tt          265.4    253.2        4.8       290.6        294.4        265.4        253.2
ss_cold     265.2    269.4        1.6       287.9        306.2        265.2        269.4
ff_hot      248.1    238.3        4.1       265.3        266.6        248.1        238.3
sn_fp_hot   173.4    172.7        0.4       189.6        193.6        173.4        172.7
fn_sp_cold  294.7    300.6        1.9       314.9        337.9        294.7        300.6
=========== ======== ============ ========= ============ ============ ============ ============

The error is the specification's figure, the smaller read of the model against
the smaller read of the transistors at the corner's own supply. The column
bench's 0.5 ns step ceiling leaves its own figure a few percent low. A copy of
its deck with a 10 ps ceiling gave 295.7 and 263.7 mV at tt against 294.4 and
253.2 mV.

=========== ========== ============ ========== ========= ========= =========
Corner      sigma_cell sigma_timing sigma_dv   Offset    Offset    Noise
            (mV)       (mV)         (mV)       mean (mV) sigma     (uV rms)
                                                         (mV)
=========== ========== ============ ========== ========= ========= =========
tt          4.65       8.32         9.53       3.12      6.02      1044
ss_cold     5.11       11.10        12.22      2.09      5.46      1108
ff_hot      3.95       5.78         7.00       4.24      6.44      1112
sn_fp_hot   3.73       5.23         6.43       2.70      5.92      797
fn_sp_cold  4.44       10.59        11.49      2.09      5.57      1680
=========== ========== ============ ========== ========= ========= =========

The sigmas are those of the smaller read at the corner's own supply. The read
of 0 had sigma_timing of 8.89, 11.39, 5.83, 5.55 and 15.39 mV in the same
order.

=========== ====================== ======================
Corner      log10 P, one read      log10 P, macro
            1.6 / 1.8 / 1.95 V     1.6 / 1.8 / 1.95 V
=========== ====================== ======================
tt          -95 / -118 / -139      -92 / -116 / -137
ss_cold     -85 / -103 / -118      -83 / -100 / -115
ff_hot      -92 / -119 / -143      -90 / -117 / -140
sn_fp_hot   -84 / -114 / -136      -81 / -111 / -133
fn_sp_cold  -75 / -92 / -107       -73 / -90 / -105
=========== ====================== ======================

The model's differential at the three supplies was 240 / 265 / 286 mV at tt,
265 / 289 / 308 mV at ss_cold, 202 / 228 / 248 mV at ff_hot, 173 / 201 /
218 mV at sn_fp_hot and 295 / 325 / 348 mV at fn_sp_cold. The margin is more
than 18 sigma everywhere, so the probabilities lie far beyond the range in
which a Gaussian description of mismatch can be trusted. They say that
mismatch of the kind that the kit models does not fail a read, not how often
something else does.

Mismatch runs
-------------

The offset sigma agrees with the offset bench's 40 mismatch samples (full
signoff run, Sense amplifier error budget, Offset) within 9 %.

=========== =============== ==================
Corner      Model (mV)      40 samples (mV)
=========== =============== ==================
tt          6.02            6.05
ss_cold     5.46            5.01
ff_hot      6.44            6.71
sn_fp_hot   5.92            5.92
fn_sp_cold  5.57            5.22
=========== =============== ==================

The spread of the differential was checked on the column bench itself. Its
first 20 mismatch samples at tt (``signoff sim CONFIG column --corner tt
--samples 20 -j 1``) spread by 10.9 mV (read of 0) and 6.5 mV (read of 1).
Six of those sample decks were run again with ngspice after
``alter @...[delvto] = 0`` on every device of the 46 cells, which leaves the
periphery's mismatch alone. The change from the full sample, the cells' own
part, was 4.3 mV rms (read of 0) and 4.2 mV rms (read of 1), against
sigma_cell of 4.95 and 4.65 mV. With the cells at zero the six samples still
spread by 9.5 and 8.7 mV. That part comes from the mismatch of the periphery
that times the wordline pulse and the sense enable, most of which every bit of
a macro shares. The same six
decks with the slice's 38 devices at zero moved by 1.5 mV at most. The
model's sigma_timing at tt, 8.9 mV (read of 0) and 8.3 mV (read of 1), agrees
with the spread that those six samples kept with the cells at zero.

The column bench's read-failure row at ss_cold (100 samples, full signoff
run) spread by 13.7 mV, with a mean of 269.6 mV and a least value of
239.6 mV. Against it the model's sigma_dv at ss_cold is 12.2 mV (5.1 mV from
the cells and 11.1 mV from the timing), 11 % lower. The difference lies well
inside the uncertainty of 10 timing samples, whose 90 % interval for sigma_dv
is 9.6 to 19.0 mV, and the 100 samples' own 90 % interval is 12.3 to
15.5 mV. The column bench also draws the mismatch of the other cells of both
columns and of the slice, which the model leaves out. The row's 100 samples at
ss_cold and 85 C spread by 7.7 mV. The model has no slow corner at 85 C, but
its hot corners give sigma_dv of 6.4 to 7.0 mV against 9.5 to 12.2 mV at tt
and the cold corners, in the same direction. The 20 samples at fn_sp_cold and
1.95 V spread by 11.2 mV (0 C) and 8.4 mV (85 C). The model samples the
timing at fn_sp_cold's own supply of 1.6 V only, where sigma_dv is 11.5 mV.

The column bench's read-failure rows lost no read in 100 samples at ss_cold,
at 0 and 85 C, nor in 20 samples at fn_sp_cold at 1.95 V, 0 and 85 C (full
signoff run, eldcol README, Results). This agrees with the model but rules out
only probabilities of a few percent or more.

Cost
----

A run of the bench used 104 to 111 s of user CPU and 9 s of system time on
one thread at each corner (``/usr/bin/time`` around the runs of the tables
above, two corners at a time), against 59 s and 5 s before the timing samples
were added. At tt the decks took 1.5 s (cells), 3.4 s (capacitance) and 5.3 s
(timing) at each of the three supplies, 6.7 s (column read), 5.5 s (offset
searches) and 1.3 s (noise), each timed again alone with ngspice on one
thread. The 10 timing samples take about 6 s each with their two
integrations of the model, and the rest of the model about 3 s.
