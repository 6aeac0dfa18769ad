* nmos pair into a cross-coupled pmos latch, stacked tail
.subckt sense_amp dl dlb sae vbias y yb vdd vss

* input pair, two fingers a side for a common-centroid layout. L = 0.5 rather than
* 0.15 gives less offset at under half the drain width, and its higher overdrive
* pulls the resolved low node further below the output latch's trip point.
xm1a y dl cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.23 pd=3.58 ps=1.8
xm1b y dl cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.23 pd=3.58 ps=1.8
xm2a yb dlb cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.23 pd=3.58 ps=1.8
xm2b yb dlb cs vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.23 pd=3.58 ps=1.8

* latch. The losing side's pmos carries the tail current after resolution, so it
* must hold the high node well above the output latch's trip point at fn_sp_cold.
xm3 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 yb y vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output reset and equalizer, minimum width to limit the sae kick on y and yb
xm5 y sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm6 yb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm7 y sae yb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail switch above the source. Below it, the source's gate capacitance dragged
* vbias down by about 40 mV as the eight tails turned on.
xm9 cs sae tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.3
* tail source, four times the bias diode, about 45 ua at tt
xm8 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.6 as=1.16 pd=4.3 ps=8.58

* completion latch
* The resolved low node stops at the pair's common source, near the output latch's
* trip point at some corners. Once the pmos latch has decided, a cross-coupled nmos
* pair switched by a delayed sae pulls that node towards ground for the rest of
* the sense pulse. It turns on soon after sae, so with a small input its own
* mismatch enters the decision (about 0.26 mV per mV at tt with the second delay
* stage at L = 0.35, error budget).
xm10 y yb lat vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.15 pd=2.58 ps=1.3
xm11 yb y lat vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.15 pd=2.58 ps=1.3
* sae in the stack as well, so the latch lets go at once when sae falls rather than
* fighting the output reset for the length of the delay
xm12 lat sae_late lat_a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.3 pd=2.3 ps=2.3
xm18 lat_a sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
* local delay, a small first stage to keep the load on sae low and a long second
* stage that sets the delay. The second stage is sized for the drawn slice, whose
* wiring and gate pads add about 2 fF to each delay node. At L = 0.8 the drawn
* delay was 0.82 ns at ss_cold against 0.51 ns here, and reads of 0 failed with
* mismatch. At L = 0.5 the drawn delay was 0.59 ns there and one read in 100
* samples still failed. At L = 0.35 none failed.
xm13 sae_d sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm14 sae_d sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm15 sae_late sae_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm16 sae_late sae_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sense_amp
