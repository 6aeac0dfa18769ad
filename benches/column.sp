eldcol column bench, one column of 16 cells read through the slice
.include $ROOT/spice/column_slice.spice

* supplies
vmacro vdd 0 {vdd}
vio vio 0 {vdd}

* clock and column select; the select moves at the falling edge
vclk clk_s 0 pulse(0 {vdd} 2.5n 20p 20p 2.48n 5n)
xbclk clk_s 0 0 vio vio clk sky130_fd_sc_hd__buf_4
vsel sel_s 0 pwl(0 0 5n 0 5.02n {vdd})
xbsel sel_s 0 0 vio vio sel sky130_fd_sc_hd__buf_2
xbselb sel 0 0 vio vio sel_b sky130_fd_sc_hd__inv_2

* control chain and bias, reads only
xctl clk vdd 0 wle pcb sae wen open open_b vdd 0 control
xbias vbias vdd 0 sa_bias

* wordline driver of row 15, the row read
xrow vdd vdd wle wl vdd 0 row_decoder

* column 0 reads a 0 and column 1 a 1, each against 15 cells of the opposite data
xc0_0 bl0 blb0 0 vdd 0 bitcell
xc0_1 bl1 blb1 0 vdd 0 bitcell
xc1_0 bl0 blb0 0 vdd 0 bitcell
xc1_1 bl1 blb1 0 vdd 0 bitcell
xc2_0 bl0 blb0 0 vdd 0 bitcell
xc2_1 bl1 blb1 0 vdd 0 bitcell
xc3_0 bl0 blb0 0 vdd 0 bitcell
xc3_1 bl1 blb1 0 vdd 0 bitcell
xc4_0 bl0 blb0 0 vdd 0 bitcell
xc4_1 bl1 blb1 0 vdd 0 bitcell
xc5_0 bl0 blb0 0 vdd 0 bitcell
xc5_1 bl1 blb1 0 vdd 0 bitcell
xc6_0 bl0 blb0 0 vdd 0 bitcell
xc6_1 bl1 blb1 0 vdd 0 bitcell
xc7_0 bl0 blb0 0 vdd 0 bitcell
xc7_1 bl1 blb1 0 vdd 0 bitcell
xc8_0 bl0 blb0 0 vdd 0 bitcell
xc8_1 bl1 blb1 0 vdd 0 bitcell
xc9_0 bl0 blb0 0 vdd 0 bitcell
xc9_1 bl1 blb1 0 vdd 0 bitcell
xc10_0 bl0 blb0 0 vdd 0 bitcell
xc10_1 bl1 blb1 0 vdd 0 bitcell
xc11_0 bl0 blb0 0 vdd 0 bitcell
xc11_1 bl1 blb1 0 vdd 0 bitcell
xc12_0 bl0 blb0 0 vdd 0 bitcell
xc12_1 bl1 blb1 0 vdd 0 bitcell
xc13_0 bl0 blb0 0 vdd 0 bitcell
xc13_1 bl1 blb1 0 vdd 0 bitcell
xc14_0 bl0 blb0 0 vdd 0 bitcell
xc14_1 bl1 blb1 0 vdd 0 bitcell
xc15_0 bl0 blb0 wl vdd 0 bitcell
xc15_1 bl1 blb1 wl vdd 0 bitcell

* slice, output latch and q load
xslice bl0 blb0 bl1 blb1 dl dlb pcb sel sel_b sae vbias y yb vdd 0 column_slice
xout y yb q vdd 0 output_latch
xload q 0 0 vio vio qn sky130_fd_sc_hd__inv_4

* estimated wire loads, and the gates of the rest of the macro on the shared nets
cbl0 bl0 0 5f
cblb0 blb0 0 5f
cbl1 bl1 0 5f
cblb1 blb1 0 5f
cwl wl 0 5f
* 15 more row decoders on wle, 15 more slices on pcb, 7 more amplifiers on sae
cwle wle 0 60f
cpcb pcb 0 190f
csae sae 0 30f
cwen wen 0 10f
copen open 0 20f
copenb open_b 0 20f

.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc1_1.q)=0 v(xc1_1.qb)={vdd} v(xc2_0.q)={vdd} v(xc2_0.qb)=0 v(xc2_1.q)=0 v(xc2_1.qb)={vdd} v(xc3_0.q)={vdd} v(xc3_0.qb)=0 v(xc3_1.q)=0 v(xc3_1.qb)={vdd} v(xc4_0.q)={vdd} v(xc4_0.qb)=0 v(xc4_1.q)=0 v(xc4_1.qb)={vdd} v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc5_1.q)=0 v(xc5_1.qb)={vdd} v(xc6_0.q)={vdd} v(xc6_0.qb)=0 v(xc6_1.q)=0 v(xc6_1.qb)={vdd} v(xc7_0.q)={vdd} v(xc7_0.qb)=0 v(xc7_1.q)=0 v(xc7_1.qb)={vdd} v(xc8_0.q)={vdd} v(xc8_0.qb)=0 v(xc8_1.q)=0 v(xc8_1.qb)={vdd} v(xc9_0.q)={vdd} v(xc9_0.qb)=0 v(xc9_1.q)=0 v(xc9_1.qb)={vdd} v(xc10_0.q)={vdd} v(xc10_0.qb)=0 v(xc10_1.q)=0 v(xc10_1.qb)={vdd} v(xc11_0.q)={vdd} v(xc11_0.qb)=0 v(xc11_1.q)=0 v(xc11_1.qb)={vdd} v(xc12_0.q)={vdd} v(xc12_0.qb)=0 v(xc12_1.q)=0 v(xc12_1.qb)={vdd} v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc13_1.q)=0 v(xc13_1.qb)={vdd} v(xc14_0.q)={vdd} v(xc14_0.qb)=0 v(xc14_1.q)=0 v(xc14_1.qb)={vdd}
.ic v(xc15_0.q)=0 v(xc15_0.qb)={vdd} v(xc15_1.q)={vdd} v(xc15_1.qb)=0 v(xout.qa)={vdd} v(xout.qb)=0

.save v(clk) v(sae) v(dl) v(dlb) v(q) v(vdd) v(bl0) v(blb0) v(bl1) v(blb1) v(wl) v(y) v(yb)
.tran 50p 11n 0 0.5n
.control
run
let vh = 0.5*v(vdd)[0]

* differential at the amplifier's gates as sae crosses half supply
meas tran t_sae0 when v(sae)=vh rise=1
meas tran t_sae1 when v(sae)=vh rise=2
meas tran dl0 find v(dl) at=t_sae0
meas tran dlb0 find v(dlb) at=t_sae0
meas tran dl1 find v(dl) at=t_sae1
meas tran dlb1 find v(dlb) at=t_sae1
let diff0 = (dlb0 - dl0)*1e3
let diff1 = (dl1 - dlb1)*1e3
let bl_diff_mv = diff0
if diff1 < diff0
  let bl_diff_mv = diff1
end

* q sampled just before each next rising edge
meas tran q0 find v(q) at=7.4n
meas tran q1 find v(q) at=10.9n
let read_failures = 0
if q0 > vh
  let read_failures = read_failures + 1
end
if q1 < vh
  let read_failures = read_failures + 1
end
echo "bl_diff_mv = $&bl_diff_mv"
echo "read_failures = $&read_failures"
rusage time
.endc
.end
