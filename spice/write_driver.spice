* nmos write driver on dl and dlb
.subckt write_driver dl dlb d d_b wen vss

* 2 um stacks take the far bitline below the cell's trip point about 50 ps
* after the wordline crosses half supply at sn_fp_hot

* writes a 1
xm1 dlb d s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.29
xm2 s1 wen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.29 ps=4.58

* writes a 0
xm3 dl d_b s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.29
xm4 s3 wen vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.29 ps=4.58
.ends write_driver
