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
The blocks, their ports and the places where the design departs from its plan are
in doc/architecture.rst. The sense amplifier's error budget is doc/error_budget.rst,
the review of the plan is doc/design_review.rst and the failures met on the way are
doc/failures.rst.

## Results

The table is the one that `signoff run signoff/eldcol.toml` wrote to spec/table.md
in the full run of 2026-12-25 on this tree (schematic netlists, estimated wire loads,
no extracted layout yet). Rows that are not met stand in signoff/pending with their
reasons.

RESULTS_TABLE

CPU time of the longest runs, from the same run (ngspice analysis time, one thread
each): CPU_TABLE

![array bench at tt](doc/array_tt.png)

The plot was drawn by `python3 -m measure.plots` from the array bench at tt
(`signoff sim signoff/eldcol.toml array --corner tt`). It shows the last write of
the checkerboard and the first reads: the read wordline is a short pulse that ends
as `sae` rises, the bitlines swing by less than 1 V, the amplifier's node falls
and Q toggles on every read.

## Use

```
make          # the array bench at tt, printing its figures
make check    # the tests, then signoff run on each configuration in signoff/
```

Both install the Python packages that the project imports (requirements.txt).
`make BENCH CORNER=ss_cold` runs one bench at one corner, for BENCH in array,
unique, column, offset, write, headroom and noise. `make netlists` types out the
generated netlists again (spice/array.spice, spice/eldcol.spice and the array and
unique-word benches).

## Tools

- signoff, the project's sign-off command. Only a last line of SIGNOFF PASS from
  `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is
  on the pending list, signoff/pending.
- ngspice (45 was used).
- The SKY130 kit (sky130A) under PDK_ROOT.
- Python 3 with numpy, scipy, matplotlib and pytest.
