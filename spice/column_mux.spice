* 2:1 transmission-gate mux of two bitline pairs onto dl, dlb
.subckt column_mux bl0 blb0 bl1 blb1 dl dlb sel sel_b vdd vss

* column 0, passed while sel is low. 1 um gates keep dl within 60 ps of the
* bitline during precharge at ss_cold.
xn0 bl0 sel_b dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 bl0 sel dl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 blb0 sel_b dlb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 blb0 sel dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* column 1, passed while sel is high
xn2 bl1 sel dl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 bl1 sel_b dl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 blb1 sel dlb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 blb1 sel_b dlb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends column_mux
