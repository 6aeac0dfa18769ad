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
    |                                          | bl, blb         |
    |                          8 column slices: precharge, 2:1 mux, sense amplifier
    |                                          | y, yb
    +------------------------------------> 8 output latches -> Q[7:0]
```

Each row holds two words interleaved bit by bit, so column 2i + A[0] carries bit i.
The column slice (two precharges, the mux and the sense amplifier of one bit) is
drawn by layout/column_slice.tcl, a Magic script on the kit's device generators,
and every bench that holds the slice simulates its extracted netlist. The blocks,
their ports, the timing, the wire loads and the places where the design departs
from its plan are in doc/architecture.rst. The sense amplifier's error budget is doc/error_budget.rst,
the reviews are doc/design_review.rst, the runs at the crossing corners are
doc/corners.rst and the failures met on the way are doc/failures.rst.

## Results

The table is the spec/table.md that `signoff run signoff/eldcol.toml` wrote when
`bash .ci/run` ran on a clean clone of this tree on 2026-12-25 (schematic netlists
with estimated wire loads, no extracted layout yet). Every figure comes from the
schematic, including the rows that name the extracted slice, because the slice is
not drawn yet. Rows that are not met, and the parts not built yet, stand in
signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard written over its inverse and read back, whole macro, typical corner | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Checkerboard written over its inverse and read back, whole macro, every corner | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Read access, clock to valid output, whole macro with the extracted slice | at most 4 | 2.1821 | ns | ss_cold | 1.1121 | 2.1821 | met on the schematic |
| Sense offset sigma, untrimmed, extracted slice | at most 10 | 6.1352 | mV | tt, sigma of 40 samples | 5.7453 | 6.1352 | met on the schematic |
| Bitline differential at sense enable, with unselected-cell leakage, transistors | at least 90 | 358.31 | mV | sn_fp_hot | 358.31 | 774.69 | met on the schematic |
| Read failures in 100 mismatch runs at 1.6 V and the slow corner, one column, transistors | at most 0 | 0 | reads | ss_cold sample 1 | 0 | 0 | met on the schematic |
| Cell flip after wordline rise, transistors | at most 1.5 | 0.49293 | ns | sn_fp_hot | 0.31507 | 0.49293 | met on the schematic |
| Read energy per access, transistors | at most 3 | 3.7212 | pJ | tt | 3.7212 | 3.7212 | missed on the schematic |
| Model against transistors on bitline differential at sense enable | at most 15 |  | % |  |  |  | not measured |
| Read access at the typical corner, stretch | at most 2.5 | 1.432 | ns | tt | 1.432 | 1.432 | met on the schematic (stretch) |
| Sense offset sigma, stretch | at most 6 | 6.1352 | mV | tt, sigma of 40 samples | 5.7453 | 6.1352 | missed on the schematic (stretch) |
| March C- controller against its reference sequence and injected faults | at most 0 |  | failures |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  | outputs |  |  |  | not measured |
| Routing and antenna violations after the OpenROAD flow | at most 0 |  | violations |  |  |  | not measured |
| Worst setup slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast corners with a 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| 32 address-derived words, all different, written over their inverse and read back, whole macro | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| Read failures with mismatch at sf, 1.95 V, 0 and 85 C, one column, transistors | at most 0 | 0 | reads | fn_sp_cold temp=0 vdd=1.95 sample 1 | 0 | 0 | met on the schematic |
| Pair's upper input common-mode margin with the inputs at the precharge level, from operating points | at least 0 | -212.38 | mV | fn_sp_cold | -212.38 | 118.79 | missed on the schematic (stretch) |
| Tail current source's V_DS less V_DSAT, from operating points | at least 0 | 378.07 | mV | ss_cold | 378.07 | 677.97 | met on the schematic (stretch) |
| Amplifier input-referred noise, a .noise estimate in the balanced state | at most 1000 | 1570 | uV rms | fn_sp_cold | 777.93 | 1570 | missed on the schematic (stretch) |

The checkerboard gave 256 of 256 bits at every corner. Its per-corner figures, from
the same run:

| Corner | Access (ns) | Read energy (pJ) | Largest bitline drop (mV) |
|---|---|---|---|
| tt | 1.43 | 3.72 | 906 |
| ss_cold | 2.18 | 2.83 | 954 |
| ff_hot | 1.11 | 4.69 | 953 |
| sn_fp_hot | 1.78 | 2.91 | 622 |
| fn_sp_cold | 1.88 | 2.82 | 1116 |

The specification sets read energy at tt only. CPU time of each bench in the same
run, one ngspice thread a run:

| Bench | Runs | CPU s | Longest run, s |
|---|---|---|---|
| array | 5 | 1818 | 384 |
| unique | 1 | 340 | 340 |
| offset | 120 | 327 | 4.1 |
| column | 145 | 130 | 1.9 |
| headroom | 5 | 3.1 | 0.6 |
| write | 5 | 3.6 | 1.0 |
| noise | 5 | 0.1 | 0.0 |

The figures are ngspice's analysis time, which leaves out loading the kit's
models. The whole of `make check` used 2961 s of user CPU and 604 s of wall time
on 8 cores.

![array bench at tt](doc/array_tt.png)

The plot was drawn by `python3 -m measure.plots` from the array run at tt of the
same CI run. It shows the last write of
the checkerboard and the first reads: the read wordline is a short pulse that ends
as `sae` rises, the bitlines swing by less than 1 V, the amplifier's node falls
and Q toggles on every read.

## Use

```
make          # the array bench at tt, printing its figures
make check    # the tests, the slice's layout, then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports (requirements.txt).
`make BENCH CORNER=ss_cold` runs one bench at one corner, for BENCH in array,
unique, clock, column, offset, write, headroom and noise. `make layout` writes the
slice's GDS to build/layout/, `make layout-plot` draws doc/column_slice.png from it,
and `make crossings` runs the benches at the crossing corners outside CI and
rewrites the table in doc/corners.rst. `make netlists` types out the
generated netlists again (spice/array.spice, spice/eldcol.spice, and the array,
unique-word, clock and column benches).

## Tools

- signoff, the project's sign-off command. Only a last line of SIGNOFF PASS from
  `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list, signoff/pending.
- ngspice (45 was used).
- Magic (8.3.629 was used) for the slice's layout, with Netgen and KLayout for
  signoff's LVS and DRC.
- The SKY130 kit (sky130A) under PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib and pytest.
