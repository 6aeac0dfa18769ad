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

============== ======================= ===================================================================
Block          File                    Ports
============== ======================= ===================================================================
bitcell        spice/bitcell.spice     bl blb wl vdd vss
array          spice/array.spice       bl0 blb0 ... bl15 blb15 wl0 ... wl15 vdd vss (generated)
precharge      spice/precharge.spice   bl blb pcb vdd
column_mux     spice/column_mux.spice  bl0 blb0 bl1 blb1 dl dlb sel sel_b vdd vss
sense_amp      spice/sense_amp.spice   dl dlb sae vbias y yb vdd vss
sa_bias        spice/sa_bias.spice     vbias vdd vss
column_slice   spice/column_slice.spice bl0 blb0 bl1 blb1 dl dlb pcb sel sel_b sae vbias y yb vdd vss
write_driver   spice/write_driver.spice dl dlb d d_b wen vss
input_latch    spice/input_latch.spice d en en_b q q_b vdd vss
predecoder     spice/predecoder.spice  a0 a0_b a1 a1_b p0 p1 p2 p3 vdd vss
row_decoder    spice/row_decoder.spice pa pb wle wl vdd vss
control        spice/control.spice     clk ce we wle pcb sae wen open open_b vdd vss
output_latch   spice/output_latch.spice set_b reset_b q vdd vss
eldcol         spice/eldcol.spice      clk ce we a0 ... a4 d0 ... d7 q0 ... q7 vdd vss
============== ======================= ===================================================================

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
