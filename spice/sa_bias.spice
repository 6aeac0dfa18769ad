* tail bias for the eight sense amplifiers
.subckt sa_bias vbias vdd vss

* about 10 ua at tt from 325 ohm/sq poly
xr1 vdd vbias vss sky130_fd_pr__res_high_po w=0.35 l=100

* diode, one quarter of each amplifier's tail source
xm1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling, 128 um2 of gate, holds vbias within 25 mV as the eight tails switch
xm2 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 vss vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends sa_bias
