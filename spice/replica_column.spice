* replica column: a bitline of 16 cells, 8 of them reading a 0 on every read
.subckt replica_column rbl rblb rwle_b pcb rdone vdd vss

* replica cells, pulling rbl down on every read
xon0 rbl rblb rwl vdd vss replica_cell
xon1 rbl rblb rwl vdd vss replica_cell
xon2 rbl rblb rwl vdd vss replica_cell
xon3 rbl rblb rwl vdd vss replica_cell
xon4 rbl rblb rwl vdd vss replica_cell
xon5 rbl rblb rwl vdd vss replica_cell
xon6 rbl rblb rwl vdd vss replica_cell
xon7 rbl rblb rwl vdd vss replica_cell

* the rest of the column, held off, leaking into rbl as a column of zeros would
xoff8 rbl rblb vss vdd vss replica_cell
xoff9 rbl rblb vss vdd vss replica_cell
xoff10 rbl rblb vss vdd vss replica_cell
xoff11 rbl rblb vss vdd vss replica_cell
xoff12 rbl rblb vss vdd vss replica_cell
xoff13 rbl rblb vss vdd vss replica_cell
xoff14 rbl rblb vss vdd vss replica_cell
xoff15 rbl rblb vss vdd vss replica_cell

* replica wordline driver, a row's driver scaled to 8 of its 16 cells
xmp4 rwl rwle_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4 rwl rwle_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* precharge and equalize as on every bitline
xpre rbl rblb pcb vdd replica_precharge

* trip detector for the sense enable
xmp1 rdone rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 rdone rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends replica_column

* a bitcell whose qb is tied to vdd, so it always reads a 0 on rbl
.subckt replica_cell bl blb wl vdd vss
xpd0 q vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.29 ps=1.29
xpd1 vdd q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.29 ps=1.29
xpu0 q vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71
xpu1 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 as=0.06 pd=0.71 ps=0.71
xpg1 blb wl vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 as=0.06 pd=0.71 ps=0.71
.ends replica_cell

.subckt replica_precharge bl blb pcb vdd
xm1 bl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xm2 blb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xm3 bl pcb blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends replica_precharge
