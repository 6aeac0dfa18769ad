* clock buffer, timing chain and enables
.subckt control clk ce we wle pcb sae wen open open_b vdd vss

* clock buffer
xmp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clk_i drives the chain and four gates
xmp2 clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* latched mode complements
xmp3 ce_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn3 ce_b ce vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp4 we_b we vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn4 we_b we vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* read mode, settles during the low phase
xmp5 rd_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp6 rd_b we_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn5 rd_b ce s5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14
xmn6 s5 we_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26
xmp7 rd rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn7 rd rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* timing chain, long-channel stages of about 85 ps at tt
xc1 clk_i d1 vdd vss control_stage
xc2 d1 d2 vdd vss control_stage
xc3 d2 d3 vdd vss control_stage
xc4 d3 d4 vdd vss control_stage
xc5 d4 d5 vdd vss control_stage
xc6 d5 d6 vdd vss control_stage
xc7 d6 d7 vdd vss control_stage
xc8 d7 d8 vdd vss control_stage
xc9 d8 d9 vdd vss control_stage
xc10 d9 d10 vdd vss control_stage
xc11 d10 d11 vdd vss control_stage
xc12 d11 d12 vdd vss control_stage
xc13 d12 d13 vdd vss control_stage

* read wordline timer, done_b = not (wle or (done and clk_i))
* Set by wle itself and held until clk falls, so the read wordline is a full pulse
* of about three gate delays whatever the corner, and cannot ring.
xmp90 done_c wle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.3
xmp91 done_b done done_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
xmp92 done_b clk_i done_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
xmn90 done_b wle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn91 done_b done done_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14
xmn92 done_n clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26
xmp93 done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn93 done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wordline enable, clk_i and ce and (we or done_b)
* A read's wordline is cut by the timer soon after it opens, so the bitlines swing
* only as far as sensing needs. A write holds it until clk falls.
xmp8 wle_b clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp9 wle_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp10 wle_b we s12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.3
xmp11 s12 done_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
xmn8 wle_b clk_i s10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.8
xmn9 s10 ce s11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.8 ps=1.8
xmn10 s11 we vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
xmn11 s11 done_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
* sixteen nand3 inputs and the wire across the decoder, about 70 fF
xmp12 wle wle_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn12 wle wle_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* write enable, clk_i and ce and we
xmp13 wen_b clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp14 wen_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp15 wen_b we vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn13 wen_b clk_i s14 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.8
xmn14 s14 ce s15 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.8 ps=1.8
xmn15 s15 we vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
* eight write drivers and their wire
xmp16 wen wen_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn16 wen wen_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense start, d4 a little later, so the wordline is off when sae fires
xmp96 d4_x d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn96 d4_x d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp97 sae_s d4_x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn97 sae_s d4_x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense enable pulse, rd and sae_s and d13
xmp17 sae_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp18 sae_b sae_s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp19 sae_b d13 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn17 sae_b sae_s s18 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.8
xmn18 s18 d13 s19 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.8 ps=1.8
xmn19 s19 rd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
* eight amplifiers (tail switch, reset, completion switch and delay) and the wire
xmp20 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn20 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wordline fall as seen at the far row, wle through two slow stages
xw1 wle wle_x vdd vss control_stage
xw2 wle_x wle_d vdd vss control_stage

* Precharge and the input latches wait for clk low, the delayed wordline enable and
* the end of the sense pulse, so nothing moves under a live wordline or amplifier.

* precharge release, ce and (clk or wle_d or sae)
* Taken from the clock pin, two stages ahead of clk_i, so that precharge lets go
* before the wordline rises.
xmp21 idle_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.44 pd=6.58 ps=3.3
xmp22 idle_b wle_d idle_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.44 as=0.44 pd=3.3 ps=3.3
xmp23 idle sae idle_b vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.44 as=0.87 pd=3.3 ps=6.58
xmn21 idle clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn22 idle wle_d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn23 idle sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 48 precharge gates and the wire along the array, about 70 fF, on the rising edge
xmp24 pc_a idle vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=1.02 pd=14.58 ps=7.3
xmp25 pcb ce_b pc_a vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=1.02 as=2.03 pd=7.3 ps=14.58
xmn24 pcb idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn25 pcb ce_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch reopen, none of clk_i, wle_d, wen, sae
xmp26 op_a clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.3
xmp27 op_b wle_d op_a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.3 ps=2.3
xmp28 op_c wen op_b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.3 ps=2.3
xmp29 op_n sae op_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
xmn26 op_n clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn27 op_n wle_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn28 op_n wen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn29 op_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* fifteen latches and their wire
xmp30 open_b op_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn30 open_b op_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp31 open open_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn31 open open_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends control

.subckt control_stage a y vdd vss
* long channel sets the delay
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends control_stage
