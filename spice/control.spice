* clock buffer, replica timing and enables
.subckt control clk ce we rbl rdone wle rwle_b pcb sae wen open open_b rd vdd vss

* clock buffer
xmp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clk_i drives four gates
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

* wordline enable, clk_i and ce and (we or rbl)
* rbl drives this gate directly, so the replica's trip cuts the wordlines
* without a detector stage in the loop.
* A read's wordline is cut once the replica trips, so the bitlines swing only as
* far as sensing needs. A write holds it until clk falls.
* The clock's pull-up is 2 um because the 4 um we and rbl devices load wle_b, and
* with 1 um the write wordline fell late enough at ss_cold to leave 45 mV on the
* data lines of the next read with CLK low for 2.5 ns.
xmp8 wle_b clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp9 wle_b ce vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp10 wle_b we s12 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.3
xmp11 s12 rbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.3 ps=8.58
xmn8 wle_b clk_i s10 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.8
xmn9 s10 ce s11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.8 ps=1.8
xmn10 s11 we vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
xmn11 s11 rbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58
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

* sense enable, rd and rdone and wle_off and end_b
* The replica has tripped and the delayed wordline enable is low, so every read
* wordline is off when sae fires.
xmp17 sae_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp18 sae_b rdone vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp19 sae_b wle_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp94 sae_b end_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn17 sae_b wle_off s18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.3
xmn18 s18 rdone s19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.3 ps=2.3
xmn19 s19 end_b s20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.3 ps=2.3
xmn94 s20 rd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
* eight amplifiers (tail switch, reset, completion switch and delay) and the wire
xmp20 sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn20 sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica wordline enable, clk_i and rd and rbl
* Two gates ahead of the row decoders, so the replica trips early enough to cover
* the delay from its trip to the wordlines' fall.
xmp95 rwle_b clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp96 rwle_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp97 rwle_b rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn95 rwle_b rbl s95 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.8
xmn96 s95 rd s96 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.22 pd=1.8 ps=1.8
xmn97 s96 clk_i vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.8 ps=3.58

* end of the sense pulse, end_b = not (sae_dly or (end and rdone))
* Set a fixed delay after sae and held until precharge restores the replica, so
* sae is one pulse a read. The last two stages are longer because with four
* control stages the output latch captured as little as 98 ps before the pulse
* end at sn_fp_hot in 100 mismatch samples.
xe1 sae e1 vdd vss control_stage
xe2 e1 e2 vdd vss control_stage
xe3 e2 e3 vdd vss pulse_stage
xe4 e3 sae_dly vdd vss pulse_stage
xmp90 end_c sae_dly vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.3
xmp91 end_b end end_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
xmp92 end_b rdone end_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.3 ps=4.58
xmn90 end_b sae_dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn91 end_b end end_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=1.14
xmn92 end_n rdone vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=1.14 ps=2.26
xmp93 end end_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn93 end end_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wordline fall as seen at the far row, wle through two slow stages
xw1 wle wle_x vdd vss control_stage
xw2 wle_x wle_d vdd vss control_stage

* far wordlines off, neither wle nor wle_d
* The replica trips before wle_d has risen, so wle_d alone let sae start a runt
* of up to 0.37 V while the read wordline was still up.
xmp98 s98 wle vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.24 pd=3.94 ps=1.97
xmp99 wle_off wle_d s98 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94
xmn98 wle_off wle_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn99 wle_off wle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Precharge and the input latches wait for clk low, the delayed wordline enable and
* the end of the read, so nothing moves under a live wordline or amplifier.

* read in flight, rd and rdone and end_b, from the replica's trip to the end of
* the sense pulse
* The replica trips and the wordline falls well before sae at the slow corners,
* so a clock that falls in between must not start precharge or reopen the
* latches under the amplifier's inputs. rd keeps it from holding precharge off
* for good when the macro starts with rbl low and no read latched.
xmp70 busy_b rdone vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp71 busy_b end_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp69 busy_b rd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn70 busy_b rdone s70 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.19 pd=3.1 ps=1.56
xmn71 s70 end_b s69 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.19 pd=1.56 ps=1.56
xmn69 s69 rd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.19 as=0.37 pd=1.56 ps=3.1
xmp72 busy busy_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn72 busy busy_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge release, ce and (clk or wle_d or busy or sae)
* Taken from the clock pin, two stages ahead of clk_i, so that precharge lets go
* before the wordline rises. The pmos stack is 4 um so that four in series pull
* up as fast as three of 3 um did. With 3 um, precharge after a write started late
* enough at ss_cold to cut a later read's differential to 12 mV with CLK low for
* 2.5 ns, and a gate merging sae and busy ahead of the stack delayed it after a
* read.
xmp21 idle_a clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.3
xmp22 idle_b wle_d idle_a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.3 ps=4.3
xmp73 idle_c busy idle_b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.3 ps=4.3
xmp23 idle sae idle_c vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.3 ps=8.58
xmn21 idle clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn22 idle wle_d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmn73 idle busy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn23 idle sae vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 48 precharge gates and the wire along the array, about 70 fF, on the rising edge
xmp24 pc_a idle vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=1.02 pd=14.58 ps=7.3
xmp25 pcb ce_b pc_a vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=1.02 as=2.03 pd=7.3 ps=14.58
xmn24 pcb idle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn25 pcb ce_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch reopen, none of clk_i, wle_d, wen, busy, sae
xmp26 op_a clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.36 pd=5.58 ps=2.79
xmp27 op_b wle_d op_a vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.36 as=0.36 pd=2.79 ps=2.79
xmp28 op_c wen op_b vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.36 as=0.36 pd=2.79 ps=2.79
xmp74 op_d busy op_c vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.36 as=0.36 pd=2.79 ps=2.79
xmp29 op_n sae op_d vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.36 as=0.73 pd=2.79 ps=5.58
xmn26 op_n clk_i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn27 op_n wle_d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn28 op_n wen vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn74 op_n busy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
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

.subckt pulse_stage a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pulse_stage
