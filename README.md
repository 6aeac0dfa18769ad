# eldcol

eldcol is a 32-word by 8-bit single-port synchronous SRAM macro on SKY130, used as
a lookup and descriptor store on a network switch chip. It holds a 16 × 16 array
of its own 6T cells with the read and write periphery around them, all as
hand-written SPICE on the kit's nfet_01v8 and pfet_01v8. Each sense amplifier is
an NMOS pair that steers a current-source tail into a cross-coupled PMOS latch.

```
            A[4:1]                          A[0]          D[7:0]
              |                               |             |
   CLK -> input latches -> predecoders -> row decoders     write drivers
    |                                    + wordline drivers      |
    v                                         |                  |
 control --wle------------------------------->|                  |
    |  --pcb, sae--------------+        +-------------+          |
    |                          |        | 16 x 16 6T  |          |
    |                          +------->|    array    |          |
    |                                   +-------------+          |
    |<--rbl-- replica column (8 of 16 cells pull rbl on a read)  |
    |                                          | bl, blb         |
    |                          8 column slices: precharge, 2:1 mux, sense amplifier
    |                                          | y, yb
    +------------------------------------> 8 output latches -> Q[7:0]
```

Each row holds two words interleaved bit by bit, so column 2i + A[0] carries bit i.
A read is timed by a replica column beside the array: its bitline ends the read
wordline and releases the sense enable, and the sense pulse ends a fixed delay
after the sense enable.
The column slice (two precharges, the mux and the sense amplifier of one bit) is
drawn by layout/column_slice.tcl, a Magic script on the kit's device generators,
and every bench that holds the slice simulates its extracted netlist. The
macro's datasheet is doc/datasheet.rst. The blocks, their ports, the timing,
the wire loads, the March C- self-test controller (rtl/eldcol_bist.sv, with its
bench, flow and co-simulation) and the places where the design departs from
its plan are in doc/architecture.rst. The read path model (model/) is
described in doc/model.rst, the sense amplifier's error budget in
doc/error_budget.rst, the reviews in doc/design_review.rst, the mismatch
sweeps and the runs at the crossing corners in doc/corners.rst and the
failures met on the way in doc/failures.rst.

## Results

The table joins the spec/table.md files that `signoff run signoff/eldcol.toml`
and `signoff run signoff/column_slice.toml` wrote when `bash .ci/run` ran on a
clean clone of commit c9c28f1 on 2026-12-26, with ../shared beside it and an
empty HOME. Each of its 42 rows is the same, to the digit, as in the CI run of
5cb6005 that the datasheet quotes. The Netlist column says what
each figure was simulated on. Every bench that holds the column slice (array,
clock, column, offset, write, cosim and the model bench) simulates Magic's
capacitance extraction of the drawn slice, with the rest of the macro on its
schematic and estimated wire loads. The headroom and noise benches hold the
amplifier alone and stay on its schematic. The bist bench runs the self-test
controller in Icarus, the flow bench takes it through the OpenROAD flow, and
the cosim bench runs it through d_cosim against the whole transistor macro.
These rows hold the extracted slice with the rest of the macro on its
schematic, which is why signoff's own table for the macro labels them "on
the schematic" and its note names the schematic cells. .ci/run checks each
run deck of the macro's run for the extracted slice (measure.slice_source).
Rows that are not met stand in signoff/pending with their reasons. The macro's
configuration ended SIGNOFF OPEN: its only failing binding row is the read
energy, which is pending, and all five of its planted faults were caught. The
slice's own configuration passed DRC (KLayout and Magic), LVS, extraction, its
offset row and its layout fault, with a last line of SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Checkerboard written over its inverse and read back, whole macro, typical corner | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic | extracted slice |
| Checkerboard written over its inverse and read back, whole macro, every corner | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic | extracted slice |
| Read access, clock to valid output, whole macro with the extracted slice | at most 4 | 2.6216 | ns | ss_cold | 1.3985 | 2.6216 | met on the schematic | extracted slice |
| Sense offset sigma, untrimmed, extracted slice | at most 10 | 5.1214 | mV | tt, sigma of 40 samples | 4.5437 | 5.1214 | met on the schematic | extracted slice |
| Bitline differential at sense enable, with unselected-cell leakage, transistors | at least 90 | 143.58 | mV | sn_fp_hot | 143.58 | 261.72 | met on the schematic | extracted slice |
| Read failures in 100 mismatch runs at 1.6 V and the slow corner, one column, transistors | at most 0 | 0 | reads | ss_cold sample 1 | 0 | 0 | met on the schematic | extracted slice |
| Cell flip after wordline rise, transistors | at most 1.5 | 0.52555 | ns | sn_fp_hot | 0.33505 | 0.52555 | met on the schematic | extracted slice |
| Read energy per access, transistors | at most 3 | 4.839 | pJ | tt | 4.839 | 4.839 | missed on the schematic | extracted slice |
| Model against transistors on bitline differential at sense enable | at most 15 | 6.2971 | % | ff_hot | 0.12095 | 6.2971 | met on the schematic | model, extracted slice |
| Read access at the typical corner, stretch | at most 2.5 | 1.7787 | ns | tt | 1.7787 | 1.7787 | met on the schematic (stretch) | extracted slice |
| Sense offset sigma, stretch | at most 6 | 5.1214 | mV | tt, sigma of 40 samples | 4.5437 | 5.1214 | met on the schematic (stretch) | extracted slice |
| March C- controller against its reference sequence and injected faults | at most 0 | 0 | failures | tt | 0 | 0 | met | logic in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | logic in Icarus |
| Routing and antenna violations after the OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met | sky130hd flow |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 0.1016 | ns | tt | 0.1016 | 0.1016 | met | sky130hd flow |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.1706 | ns | tt | 0.1706 | 0.1706 | met | sky130hd flow |
| Output latch capture (the later of its two nodes settled) to the fall of its set or reset input, smaller of a read of 0 and of 1, 5 mismatch runs, one column, transistors | at least 100 | 399.47 | ps | ff_hot sample 2 | 399.47 | 919.2 | met on the schematic | extracted slice |
| Output latch capture to the fall of its set or reset input at ss_cold, 100 mismatch runs, one column, transistors | at least 100 | 709.52 | ps | ss_cold sample 70 | 709.52 | 939.25 | met on the schematic | extracted slice |
| Read failures with mismatch at sf, 1.95 V, 0 and 85 C, 5 runs at each, one column, transistors | at most 0 | 0 | reads | fn_sp_cold temp=0 vdd=1.95 sample 1 | 0 | 0 | met on the schematic | extracted slice |
| Output latch capture to the fall of its set or reset input at sf, 1.95 V, 0 and 85 C, one column, transistors | at least 100 | 495.05 | ps | fn_sp_cold temp=0 vdd=1.95 sample 2 | 495.05 | 549.72 | met on the schematic | extracted slice |
| Read energy per access at every corner, checkerboard, whole macro, transistors | at most 3 | 5.9537 | pJ | ff_hot | 3.6918 | 5.9537 | missed on the schematic (stretch) | extracted slice |
| Pair's upper input common-mode margin with the inputs at the precharge level, from operating points | at least 0 | -212.38 | mV | fn_sp_cold | -212.38 | 118.79 | missed on the schematic (stretch) | amplifier schematic |
| Tail current source's V_DS less V_DSAT, from operating points | at least 0 | 378.07 | mV | ss_cold | 378.07 | 677.97 | met on the schematic (stretch) | amplifier schematic |
| Amplifier input-referred noise, a .noise estimate in the balanced state | at most 1000 | 1680 | uV rms | fn_sp_cold | 796.53 | 1680 | missed on the schematic (stretch) | amplifier schematic |
| Read failures in 5 mismatch runs at ss, 1.6 V and 85 C, one column, transistors | at most 0 | 0 | reads | ss_cold temp=85 sample 1 | 0 | 0 | met on the schematic | extracted slice |
| Output latch capture to the fall of its set or reset input at ss, 1.6 V and 85 C, one column, transistors | at least 100 | 732.77 | ps | ss_cold temp=85 sample 2 | 732.77 | 822.07 | met on the schematic | extracted slice |
| Output latch errors (a dip of the held value, a wrong or a double toggle) with 90 mV on the amplifier, transistors | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic | amplifier schematic |
| Sense offset, mean less and plus three sigma, untrimmed, within half the plan's 60 mV six-sigma offset term (Sense amplifier error budget, Budget against the bitline differential, offset line) | at least -30, at most 30 | 19.683 | mV | tt, 3sigma of 40 samples | -11.046 | 19.683 | met on the schematic | extracted slice |
| Sense offset sigma with mismatch at ff_hot and sn_fp_hot, 20 samples, untrimmed | at most 10 | 4.717 | mV | ff_hot, sigma of 20 samples | 4.137 | 4.717 | met on the schematic | extracted slice |
| Writes of the far cell (a 1, then a 0) that crossed within their own cycle and held the value written, transistors | at least 2 | 2 | writes | tt | 2 | 2 | met on the schematic | extracted slice |
| Smallest data-line differential at sae over every read of the checkerboard, signed towards the stored value, whole macro, held to the specification's floor for the bitline differential | at least 90 | 152.47 | mV | sn_fp_hot | 152.47 | 287.2 | met on the schematic | extracted slice |
| Lowest peak of the selected wordline in a read of the checkerboard, as a share of VDD, whole macro. A faster wordline timer once left the macro's read wordlines at 1.08 to 1.20 V at the slow corners while the column bench passed, so the macro's own read wordline must reach near full swing, as it does in the column bench | at least 90 | 93.036 | % | ff_hot | 93.036 | 96.229 | met on the schematic | extracted slice |
| Unique words and reads after a write of their inverse into another word of the same columns, at the stated minimum CLK high (1.25 ns) and low (2.75 ns) times, whole macro | at least 280 | 280 | bits | ss_cold | 280 | 280 | met on the schematic | extracted slice |
| Smallest data-line differential at sae in the clock bench, signed towards the stored value, at the stated minimum CLK times | at least 90 | 131.19 | mV | sn_fp_hot | 131.19 | 168.77 | met on the schematic | extracted slice |
| Time from the flip of the far cell (row 15, column 15) to the fall of CLK, latest of its writes in the clock bench, at the stated minimum CLK high time | at least 0 | 0.2293 | ns | sn_fp_hot | 0.2293 | 0.2559 | met on the schematic | extracted slice |
| Self-test controller, co-simulated in Icarus, finished the physical checkerboard on the whole macro | at least 1 | 1 | flag | tt | 1 | 1 | met on the schematic | extracted slice, Icarus |
| Self-test controller's fail flag after the physical checkerboard on the whole macro, co-simulated | at most 0 | 0 | flag | tt | 0 | 0 | met on the schematic | extracted slice, Icarus |
| Bits of Q that the self-test controller compared in the co-simulated checkerboard | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic | extracted slice, Icarus |
| Model's bitline differential at sense enable, smaller of the column bench's two reads, held to the specification's floor | at least 90 | 143.76 | mV | sn_fp_hot | 143.76 | 267.02 | met on the schematic | model, extracted slice |
| Model's bitline differential at sense enable at the weakest corner, smaller of the column bench's two reads, held to the specification's floor | at least 90 | 143.76 | mV | sn_fp_hot | 143.76 | 143.76 | met on the schematic | model, extracted slice |
| Bitline differential at sense enable at the weakest corner, with unselected-cell leakage, transistors | at least 90 | 143.58 | mV | sn_fp_hot | 143.58 | 143.58 | met on the schematic | extracted slice |
| Sense offset sigma of the extracted slice alone, 10 samples, untrimmed | at most 10 | 4.2151 | mV | ff_hot, sigma of 10 samples | 3.6337 | 4.2151 | met | extracted slice |

The checkerboard gave 256 of 256 bits at every corner. Its per-corner figures,
from the same run, with the least capture margin of the output latch (capture
to the fall of its own input) over the column bench's mismatch samples in that
run:

| Corner | Access (ns) | Read energy (pJ) | Largest bitline drop (mV) | Least capture margin (ps) | Samples |
|---|---|---|---|---|---|
| tt | 1.78 | 4.84 | 555 | 500 | 5 |
| ss_cold | 2.62 | 3.69 | 628 | 710 | 100 |
| ff_hot | 1.40 | 5.95 | 598 | 399 | 5 |
| sn_fp_hot | 2.27 | 3.71 | 386 | 542 | 5 |
| fn_sp_cold | 2.39 | 3.73 | 812 | 803 | 5 |

The specification sets read energy at tt only. The mismatch rows of the
project's own run the samples that their spread in `make sweeps` justifies;
the sweep's 100 samples a corner and their statistics are in doc/corners.rst,
and .ci/run prints the count, mean and sigma of every figure over CI's own
samples. CPU time of each bench in the same run, one ngspice thread a run:

| Configuration and bench | Runs | CPU s | Longest run, s |
|---|---|---|---|
| column_slice offset | 30 | 113 | 4.9 |
| eldcol array | 5 | 2960 | 691 |
| eldcol bist | 1 | 2.7 | 2.7 |
| eldcol clock | 2 | 1166 | 608 |
| eldcol column | 140 | 2623 | 26.9 |
| eldcol cosim | 1 | 559 | 559 |
| eldcol flow | 1 | 101 | 101 |
| eldcol headroom | 5 | 4.8 | 1.2 |
| eldcol model | 5 | 898 | 185 |
| eldcol model_read | 1 | 17.0 | 17.0 |
| eldcol noise | 5 | 4.0 | 1.1 |
| eldcol offset | 160 | 491 | 4.7 |
| eldcol write | 5 | 4.6 | 1.1 |
| total | | 8944 | |

The figures are ngspice's analysis time for a deck, which leaves out loading
the kit's models, and the whole CPU time that a command bench (bist, flow,
model, model_read) reports. The flow runs on two threads. `signoff run` used
9,688 s of CPU (9,443 user and 245 system) and 1,629 s of wall time on the
macro's configuration, with its fault runs, which took 31 s of wall time.
The whole of `make check` took 9,971 s of CPU (9,717 user and 255 system)
and 1,704 s (28.4 minutes) of wall time on 8 cores, and the whole of
`bash .ci/run` about 28 minutes. That is over the CI budget of 9,000 CPU s.

The CPU time of the same decks moves by up to 46 % between runs on this
machine, with nothing else running. The clean-clone run of 1b0d7d5, whose decks are the
same as c9c28f1's, took 8,879 s of CPU for `make check` half an hour before
the run above, and the same work took 7,611 s in the run of 5cb6005 and 9,205 s
in that of fc80033. The run above was the slowest: its array, clock and column
runs took 12 to 16 % longer than in the run of 1b0d7d5 and 31 to 46 % longer
than in that of 5cb6005. The budget is held on this machine's faster days
only. By an estimate from the table above, the locked rows alone (the array
at five corners, the column bench's ss_cold samples and nominal runs, the
offset rows, the model's runs at each corner's own supply, the flow and the
slice) took about 6,400 s of CPU with their runs' set-up, which leaves about
2,600 s for the rows of the project's own on such a day. The
clean-clone run of 6ca1cf8 (5cb6005 with documents only), held to two of the
machine's cores by `taskset -c 0,1`, gave the same verdicts with 8,522 s of
CPU for `make check` and 76 minutes of wall time, within CI's 120 minutes.

![array bench at tt](doc/array_tt.png)

The plot was drawn by `python3 -m measure.plots` from the array run at tt of the
same CI run. It shows the last write of
the checkerboard and the first reads: the read wordline is a short pulse that ends
before `sae` rises, the bitlines swing by less than 1 V, the amplifier's node falls
and Q toggles on every read.

![column slice layout](doc/column_slice.png)

The slice's layout, 7.0 by 31.0 um, drawn by `make layout-plot` from the GDS that
layout/column_slice.tcl writes. The bitlines enter at the top; the input pair's
2 x 2 cross is in the middle. The datasheet's other plots (access across the
corners, the model against the transistors and the failure probability against
VDD) were drawn by `python3 -m measure.datasheet_plots` from the CI run above.

## Use

```
make          # the array bench at tt, printing its figures
make check    # the tests, the slice's layout, the controller's simulation image,
              # then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports (requirements.txt).
`make BENCH CORNER=ss_cold` runs one bench at one corner, for BENCH in array,
unique, clock, column, offset, write, headroom, noise, energy, cosim, bist, flow
and model. The unique and energy benches are not run by CI: the clock bench
reads the same unique words at the stated minimum clock, and the energy bench's
split is recorded in the datasheet. `make layout` writes the slice's GDS to
build/layout/, `make layout-plot` draws doc/column_slice.png from it, `make rtl`
compiles the self-test controller for the co-simulation, `make sweeps` runs the
mismatch rows at their full sample counts and `make crossings` runs the benches
at the crossing corners, both outside CI, and each rewrites its part of
doc/corners.rst.
`make netlists` types out the generated netlists again (spice/array.spice,
spice/eldcol.spice, and the array, unique-word, clock, co-simulation, column
and energy benches, with the energy bench's copy of the macro that has a supply
for each kind of block). `python3 -m measure.datasheet_plots build/signoff/eldcol doc` draws
the datasheet's plots from a run of the macro's configuration.

## Tools

- signoff, the project's sign-off command. Only a last line of SIGNOFF PASS from
  `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list, signoff/pending.
- ngspice (45 was used), with XSPICE's d_cosim and Icarus Verilog (13.0 was
  used) for the co-simulation and the self-test bench.
- Magic (8.3.629 was used) for the slice's layout, with Netgen and KLayout for
  signoff's LVS and DRC.
- OpenROAD flow scripts under FLOW_HOME, with Yosys (0.69) and OpenROAD, for the
  self-test controller on sky130hd.
- The SKY130 kit (sky130A) under PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib and pytest.
