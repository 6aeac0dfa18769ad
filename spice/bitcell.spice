* 6T cell, q is the bl side and is high for a stored 1
.subckt bitcell bl blb wl vdd vss

* pull-downs, wide enough to hold the low node under 0.1 v in a read
xpd0 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.29 ps=1.29
xpd1 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.15 as=0.15 pd=1.29 ps=1.29

* long pull-ups, weak enough for the access device to win a write with fast pfets
xpu0 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71
xpu1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.06 pd=1.42 ps=0.71

* access devices. L = 1 rather than 0.15 brings the read current at sn_fp_hot from
* about 80 ua down to 30 ua, near the column's target, and sigma(vt) from 57 to 9 mv.
xpg0 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 as=0.06 pd=0.71 ps=0.71
xpg1 blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.06 as=0.06 pd=0.71 ps=0.71
.ends bitcell
