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
doc/error_budget.rst, the reviews in doc/design_review.rst, the runs at the
crossing corners in doc/corners.rst and the failures met on the way in
doc/failures.rst.

## Results

The table joins the spec/table.md files that `signoff run signoff/eldcol.toml`
and `signoff run signoff/column_slice.toml` wrote when `bash .ci/run` ran on a
clean clone of commit cd0e292 on 2026-12-25 (the CI run that the datasheet
and doc/model.rst quote). The Netlist column says what each figure was
simulated on. Every bench that holds the column slice (array, unique, clock,
column, offset, write, cosim and the model bench) simulates Magic's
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
configuration ended SIGNOFF OPEN, with only the read energy failing, and
caught its four planted faults. The slice's own configuration passed DRC
(KLayout and Magic), LVS, extraction, its offset row and its layout fault,
with a last line of SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Checkerboard written over its inverse and read back, whole macro, typical corner | at least 256 | 256 | bits | tt | 256 | 256 | met | extracted slice |
| Checkerboard written over its inverse and read back, whole macro, every corner | at least 256 | 256 | bits | tt | 256 | 256 | met | extracted slice |
| Read access, clock to valid output, whole macro with the extracted slice | at most 4 | 2.3581 | ns | ss_cold | 1.2033 | 2.3581 | met | extracted slice |
| Sense offset sigma, untrimmed, extracted slice | at most 10 | 6.0491 | mV | tt, sigma of 40 samples | 5.0147 | 6.0491 | met | extracted slice |
| Bitline differential at sense enable, with unselected-cell leakage, transistors | at least 90 | 172.73 | mV | sn_fp_hot | 172.73 | 300.58 | met | extracted slice |
| Read failures in 100 mismatch runs at 1.6 V and the slow corner, one column, transistors | at most 0 | 0 | reads | ss_cold sample 1 | 0 | 0 | met | extracted slice |
| Cell flip after wordline rise, transistors | at most 1.5 | 0.53877 | ns | sn_fp_hot | 0.3421 | 0.53877 | met | extracted slice |
| Read energy per access, transistors | at most 3 | 4.1562 | pJ | tt | 4.1562 | 4.1562 | missed | extracted slice |
| Model against transistors on bitline differential at sense enable | at most 15 | 4.8316 | % | tt | 0.38897 | 4.8316 | met | model, extracted slice |
| Read access at the typical corner, stretch | at most 2.5 | 1.5372 | ns | tt | 1.5372 | 1.5372 | met (stretch) | extracted slice |
| Sense offset sigma, stretch | at most 6 | 6.0491 | mV | tt, sigma of 40 samples | 5.0147 | 6.0491 | missed (stretch) | extracted slice |
| March C- controller against its reference sequence and injected faults | at most 0 | 0 | failures | tt | 0 | 0 | met | logic in Icarus |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | logic in Icarus |
| Routing and antenna violations after the OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met | sky130hd flow |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 | 0.1016 | ns | tt | 0.1016 | 0.1016 | met | sky130hd flow |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 | 0.1706 | ns | tt | 0.1706 | 0.1706 | met | sky130hd flow |
| 32 address-derived words, all different, written over their inverse and read back, whole macro | at least 256 | 256 | bits | tt | 256 | 256 | met | extracted slice |
| Read failures with mismatch at sf, 1.95 V, 0 and 85 C, one column, transistors | at most 0 | 0 | reads | fn_sp_cold temp=0 vdd=1.95 sample 1 | 0 | 0 | met | extracted slice |
| Pair's upper input common-mode margin with the inputs at the precharge level, from operating points | at least 0 | -212.38 | mV | fn_sp_cold | -212.38 | 118.79 | missed (stretch) | amplifier schematic |
| Tail current source's V_DS less V_DSAT, from operating points | at least 0 | 378.07 | mV | ss_cold | 378.07 | 677.97 | met (stretch) | amplifier schematic |
| Amplifier input-referred noise, a .noise estimate in the balanced state | at most 1000 | 1680 | uV rms | fn_sp_cold | 796.53 | 1680 | missed (stretch) | amplifier schematic |
| Read failures in 100 mismatch runs at ss, 1.6 V and 85 C, one column, transistors | at most 0 | 0 | reads | ss_cold temp=85 sample 1 | 0 | 0 | met | extracted slice |
| Output latch errors (a dip of the held value, a wrong or a double toggle) with 90 mV on the amplifier, transistors | at most 0 | 0 | errors | tt | 0 | 0 | met | amplifier schematic |
| Sense offset, mean less and plus three sigma, untrimmed, within half the plan's 60 mV six-sigma offset term (Sense amplifier error budget, Budget against the bitline differential, offset line) | at least -30, at most 30 | 20.183 | mV | tt, 3sigma of 40 samples | -16.112 | 20.183 | met | extracted slice |
| Sense offset sigma with mismatch at ff_hot and sn_fp_hot, untrimmed | at most 10 | 6.7056 | mV | ff_hot, sigma of 40 samples | 5.9201 | 6.7056 | met | extracted slice |
| Writes of the far cell (a 1, then a 0) that crossed within their own cycle and held the value written, transistors | at least 2 | 2 | writes | tt | 2 | 2 | met | extracted slice |
| Smallest data-line differential at sae over every read of the checkerboard, signed towards the stored value, whole macro, held to the specification's floor for the bitline differential | at least 90 | 180.23 | mV | sn_fp_hot | 180.23 | 311.66 | met | extracted slice |
| Lowest peak of the selected wordline in a read of the checkerboard, as a share of VDD, whole macro. A faster wordline timer once left the macro's read wordlines at 1.08 to 1.20 V at the slow corners while the column bench passed, so the macro's own read wordline must reach near full swing, as it does in the column bench | at least 90 | 94.653 | % | ff_hot | 94.653 | 99.237 | met | extracted slice |
| Unique words and reads after a write of their inverse into another word of the same columns, at the stated minimum CLK high (1.25 ns) and low (2.75 ns) times, whole macro | at least 280 | 280 | bits | ss_cold | 280 | 280 | met | extracted slice |
| Smallest data-line differential at sae in the clock bench, signed towards the stored value, at the stated minimum CLK times | at least 90 | 159.7 | mV | sn_fp_hot | 159.7 | 215.59 | met | extracted slice |
| Time from the flip of the far cell (row 15, column 15) to the fall of CLK, latest of its writes in the clock bench, at the stated minimum CLK high time | at least 0 | 0.2715 | ns | sn_fp_hot | 0.2715 | 0.2846 | met | extracted slice |
| Self-test controller, co-simulated in Icarus, finished the physical checkerboard on the whole macro | at least 1 | 1 | flag | tt | 1 | 1 | met | extracted slice, Icarus |
| Self-test controller's fail flag after the physical checkerboard on the whole macro, co-simulated | at most 0 | 0 | flag | tt | 0 | 0 | met | extracted slice, Icarus |
| Bits of Q that the self-test controller compared in the co-simulated checkerboard | at least 256 | 256 | bits | tt | 256 | 256 | met | extracted slice, Icarus |
| Model's bitline differential at sense enable, smaller of the column bench's two reads, held to the specification's floor | at least 90 | 173.41 | mV | sn_fp_hot | 173.41 | 294.75 | met | model, extracted slice |
| Sense offset sigma of the extracted slice alone, untrimmed | at most 10 | 6.6835 | mV | ff_hot, sigma of 40 samples | 4.9934 | 6.6835 | met | extracted slice |

The checkerboard gave 256 of 256 bits at every corner. Its per-corner figures, from
the same run:

| Corner | Access (ns) | Read energy (pJ) | Largest bitline drop (mV) |
|---|---|---|---|
| tt | 1.54 | 4.16 | 743 |
| ss_cold | 2.36 | 3.19 | 764 |
| ff_hot | 1.20 | 5.27 | 787 |
| sn_fp_hot | 1.95 | 3.29 | 499 |
| fn_sp_cold | 2.04 | 3.18 | 910 |

The specification sets read energy at tt only. CPU time of each bench in the same
run, one ngspice thread a run:

| Configuration and bench | Runs | CPU s | Longest run, s |
|---|---|---|---|
| column_slice offset | 120 | 337 | 3.3 |
| eldcol array | 5 | 1955 | 425 |
| eldcol bist | 1 | 2.1 | 2.1 |
| eldcol clock | 2 | 659 | 362 |
| eldcol column | 245 | 1354 | 13.5 |
| eldcol cosim | 1 | 360 | 360 |
| eldcol flow | 1 | 87 | 87 |
| eldcol headroom | 5 | 4.0 | 0.9 |
| eldcol model | 5 | 547 | 114 |
| eldcol noise | 5 | 3.6 | 0.9 |
| eldcol offset | 200 | 570 | 5.0 |
| eldcol unique | 1 | 355 | 355 |
| eldcol write | 5 | 3.4 | 0.7 |

The figures are ngspice's analysis time for a deck, which leaves out loading
the kit's models, and the whole CPU time that a command bench (bist, flow,
model) reports. The flow runs on two threads. `signoff run` used 488 s of user
CPU and 67 s of wall time on the slice's configuration and 7111 s and 1417 s
on the macro's, with its fault runs, and the whole of `make check` 7683 s of
user CPU and 1516 s of wall time on 8 cores.

![array bench at tt](doc/array_tt.png)

The plot was drawn by `python3 -m measure.plots` from the array run at tt of the
same CI run. It shows the last write of
the checkerboard and the first reads: the read wordline is a short pulse that ends
as `sae` rises, the bitlines swing by less than 1 V, the amplifier's node falls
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
and model. `make layout` writes the slice's GDS to build/layout/, `make layout-plot`
draws doc/column_slice.png from it, `make rtl` compiles the self-test
controller for the co-simulation, and `make crossings` runs the benches at the
crossing corners outside CI and rewrites the table in doc/corners.rst.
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
