* row decoder and wordline driver, one row
.subckt row_decoder pa pb wle wl vdd vss

* nand3 decode, wle nearest the output because it arrives last
xmp1 nd wle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 nd pa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 nd pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three in series, so three times the width of a lone pull-down
xmn1 nd wle s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56
xmn2 s1 pa s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56
xmn3 s2 pb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1

* wordline driver, about 30 fF of access gates and wire
* rising edge sets the read, so the pull-up is the wide one
xmp4 wl nd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4 wl nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends row_decoder
