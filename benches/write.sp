eldcol write bench, far cell of a column written through the mux

* supplies
vmacro vdd 0 {vdd}
vio vio 0 {vdd}

* precharge lets go before the wordline rises, as in the macro
vpcb pcb_s 0 pwl(0 0 1n 0 1.1n {vdd} 3.6n {vdd} 3.7n 0 6n 0 6.1n {vdd} 8.6n {vdd} 8.7n 0)
xbpcb pcb_s 0 0 vio vio pcb sky130_fd_sc_hd__buf_4

* wordline enable and write enable rise together, so the bitline is still high at wordline rise
vwle wle_s 0 pwl(0 0 1.2n 0 1.3n {vdd} 3.3n {vdd} 3.4n 0 6.2n 0 6.3n {vdd} 8.3n {vdd} 8.4n 0)
xbwle wle_s 0 0 vio vio wle sky130_fd_sc_hd__buf_4
xbwen wle_s 0 0 vio vio wen sky130_fd_sc_hd__buf_2

* data 1 for the first write and 0 for the second, changed during precharge
vd d_s 0 pwl(0 {vdd} 4.5n {vdd} 4.6n 0)
xbd d_s 0 0 vio vio d sky130_fd_sc_hd__buf_2
xbdb d_s 0 0 vio vio d_b sky130_fd_sc_hd__inv_2

* column 15 selected
xbsel vio 0 0 vio vio sel sky130_fd_sc_hd__buf_2
xbselb vio 0 0 vio vio sel_b sky130_fd_sc_hd__inv_2

* wordline driver of row 15
xrow vdd vdd wle wl vdd 0 row_decoder

* slice of columns 14 and 15, amplifier idle
xslice bl14 blb14 bl15 blb15 dl dlb pcb sel sel_b 0 vbias y yb vdd 0 column_slice
xbias vbias vdd 0 sa_bias
xwd dl dlb d d_b wen 0 write_driver

* columns 14 and 15
xr0_c14 bl14 blb14 0 vdd 0 bitcell
xr0_c15 bl15 blb15 0 vdd 0 bitcell
xr1_c14 bl14 blb14 0 vdd 0 bitcell
xr1_c15 bl15 blb15 0 vdd 0 bitcell
xr2_c14 bl14 blb14 0 vdd 0 bitcell
xr2_c15 bl15 blb15 0 vdd 0 bitcell
xr3_c14 bl14 blb14 0 vdd 0 bitcell
xr3_c15 bl15 blb15 0 vdd 0 bitcell
xr4_c14 bl14 blb14 0 vdd 0 bitcell
xr4_c15 bl15 blb15 0 vdd 0 bitcell
xr5_c14 bl14 blb14 0 vdd 0 bitcell
xr5_c15 bl15 blb15 0 vdd 0 bitcell
xr6_c14 bl14 blb14 0 vdd 0 bitcell
xr6_c15 bl15 blb15 0 vdd 0 bitcell
xr7_c14 bl14 blb14 0 vdd 0 bitcell
xr7_c15 bl15 blb15 0 vdd 0 bitcell
xr8_c14 bl14 blb14 0 vdd 0 bitcell
xr8_c15 bl15 blb15 0 vdd 0 bitcell
xr9_c14 bl14 blb14 0 vdd 0 bitcell
xr9_c15 bl15 blb15 0 vdd 0 bitcell
xr10_c14 bl14 blb14 0 vdd 0 bitcell
xr10_c15 bl15 blb15 0 vdd 0 bitcell
xr11_c14 bl14 blb14 0 vdd 0 bitcell
xr11_c15 bl15 blb15 0 vdd 0 bitcell
xr12_c14 bl14 blb14 0 vdd 0 bitcell
xr12_c15 bl15 blb15 0 vdd 0 bitcell
xr13_c14 bl14 blb14 0 vdd 0 bitcell
xr13_c15 bl15 blb15 0 vdd 0 bitcell
xr14_c14 bl14 blb14 0 vdd 0 bitcell
xr14_c15 bl15 blb15 0 vdd 0 bitcell
xr15_c14 bl14 blb14 wl vdd 0 bitcell
xr15_c15 bl15 blb15 wl vdd 0 bitcell

* rest of row 15, half-selected, each column with its own precharge
* (the precharge schematic here; the selected pair's slice is the drawn one)
.include $ROOT/spice/precharge.spice
xr15_c0 bl0 blb0 wl vdd 0 bitcell
xr15_c1 bl1 blb1 wl vdd 0 bitcell
xr15_c2 bl2 blb2 wl vdd 0 bitcell
xr15_c3 bl3 blb3 wl vdd 0 bitcell
xr15_c4 bl4 blb4 wl vdd 0 bitcell
xr15_c5 bl5 blb5 wl vdd 0 bitcell
xr15_c6 bl6 blb6 wl vdd 0 bitcell
xr15_c7 bl7 blb7 wl vdd 0 bitcell
xr15_c8 bl8 blb8 wl vdd 0 bitcell
xr15_c9 bl9 blb9 wl vdd 0 bitcell
xr15_c10 bl10 blb10 wl vdd 0 bitcell
xr15_c11 bl11 blb11 wl vdd 0 bitcell
xr15_c12 bl12 blb12 wl vdd 0 bitcell
xr15_c13 bl13 blb13 wl vdd 0 bitcell
xpre0 bl0 blb0 pcb vdd precharge
xpre1 bl1 blb1 pcb vdd precharge
xpre2 bl2 blb2 pcb vdd precharge
xpre3 bl3 blb3 pcb vdd precharge
xpre4 bl4 blb4 pcb vdd precharge
xpre5 bl5 blb5 pcb vdd precharge
xpre6 bl6 blb6 pcb vdd precharge
xpre7 bl7 blb7 pcb vdd precharge
xpre8 bl8 blb8 pcb vdd precharge
xpre9 bl9 blb9 pcb vdd precharge
xpre10 bl10 blb10 pcb vdd precharge
xpre11 bl11 blb11 pcb vdd precharge
xpre12 bl12 blb12 pcb vdd precharge
xpre13 bl13 blb13 pcb vdd precharge

* estimated wire loads: 16 cells at 2.7 um on metal 2 for a bitline or the wordline
cbl14 bl14 0 5f
cblb14 blb14 0 5f
cbl15 bl15 0 5f
cblb15 blb15 0 5f
cwl wl 0 5f
* 15 more nand3 inputs on wle, 7 more drivers on wen, precharge wire along the array
cwle wle 0 60f
cwen wen 0 50f
cpcb pcb 0 20f
cd d 0 5f
cdb d_b 0 5f

* every cell holds 1 except the far cell, which takes a 1 and then a 0
.ic v(xr15_c15.q)=0 v(xr15_c15.qb)={vdd}
.ic v(xr0_c14.q)={vdd} v(xr0_c14.qb)=0 v(xr0_c15.q)={vdd} v(xr0_c15.qb)=0 v(xr1_c14.q)={vdd} v(xr1_c14.qb)=0 v(xr1_c15.q)={vdd} v(xr1_c15.qb)=0
.ic v(xr2_c14.q)={vdd} v(xr2_c14.qb)=0 v(xr2_c15.q)={vdd} v(xr2_c15.qb)=0 v(xr3_c14.q)={vdd} v(xr3_c14.qb)=0 v(xr3_c15.q)={vdd} v(xr3_c15.qb)=0
.ic v(xr4_c14.q)={vdd} v(xr4_c14.qb)=0 v(xr4_c15.q)={vdd} v(xr4_c15.qb)=0 v(xr5_c14.q)={vdd} v(xr5_c14.qb)=0 v(xr5_c15.q)={vdd} v(xr5_c15.qb)=0
.ic v(xr6_c14.q)={vdd} v(xr6_c14.qb)=0 v(xr6_c15.q)={vdd} v(xr6_c15.qb)=0 v(xr7_c14.q)={vdd} v(xr7_c14.qb)=0 v(xr7_c15.q)={vdd} v(xr7_c15.qb)=0
.ic v(xr8_c14.q)={vdd} v(xr8_c14.qb)=0 v(xr8_c15.q)={vdd} v(xr8_c15.qb)=0 v(xr9_c14.q)={vdd} v(xr9_c14.qb)=0 v(xr9_c15.q)={vdd} v(xr9_c15.qb)=0
.ic v(xr10_c14.q)={vdd} v(xr10_c14.qb)=0 v(xr10_c15.q)={vdd} v(xr10_c15.qb)=0 v(xr11_c14.q)={vdd} v(xr11_c14.qb)=0 v(xr11_c15.q)={vdd} v(xr11_c15.qb)=0
.ic v(xr12_c14.q)={vdd} v(xr12_c14.qb)=0 v(xr12_c15.q)={vdd} v(xr12_c15.qb)=0 v(xr13_c14.q)={vdd} v(xr13_c14.qb)=0 v(xr13_c15.q)={vdd} v(xr13_c15.qb)=0
.ic v(xr14_c14.q)={vdd} v(xr14_c14.qb)=0 v(xr14_c15.q)={vdd} v(xr14_c15.qb)=0 v(xr15_c14.q)={vdd} v(xr15_c14.qb)=0
.ic v(xr15_c0.q)={vdd} v(xr15_c0.qb)=0 v(xr15_c1.q)={vdd} v(xr15_c1.qb)=0 v(xr15_c2.q)={vdd} v(xr15_c2.qb)=0 v(xr15_c3.q)={vdd} v(xr15_c3.qb)=0
.ic v(xr15_c4.q)={vdd} v(xr15_c4.qb)=0 v(xr15_c5.q)={vdd} v(xr15_c5.qb)=0 v(xr15_c6.q)={vdd} v(xr15_c6.qb)=0 v(xr15_c7.q)={vdd} v(xr15_c7.qb)=0
.ic v(xr15_c8.q)={vdd} v(xr15_c8.qb)=0 v(xr15_c9.q)={vdd} v(xr15_c9.qb)=0 v(xr15_c10.q)={vdd} v(xr15_c10.qb)=0 v(xr15_c11.q)={vdd} v(xr15_c11.qb)=0
.ic v(xr15_c12.q)={vdd} v(xr15_c12.qb)=0 v(xr15_c13.q)={vdd} v(xr15_c13.qb)=0

.save v(vdd) v(wl) v(xr15_c15.q) v(xr15_c15.qb)
.tran 50p 10n 0 0.5n
.control
run
let vh = 0.5*v(vdd)[0]
let diff = v(xr15_c15.q) - v(xr15_c15.qb)

* wordline rise of each write
meas tran t_wl1 when v(wl)=vh rise=1
meas tran t_wl0 when v(wl)=vh rise=2

* First crossing of q and qb after each wordline rise and before the next cycle's
* wordline (6 ns), so a write that fails cannot lend its crossing to the other one.
* The scan replaces meas, which would void the run when a write never crosses.
let t_x1 = 0
let t_x0 = 0
let index = 1
while index < length(time)
  let before = diff[index - 1]
  let after = diff[index]
  if before*after < 0
    let crossing = time[index - 1] + (time[index] - time[index - 1])*before/(before - after)
    if t_x1 = 0
      if crossing > t_wl1
        if crossing < 6n
          let t_x1 = crossing
        end
      end
    end
    if t_x0 = 0
      if crossing > t_wl0
        let t_x0 = crossing
      end
    end
  end
  let index = index + 1
end

* data held after each write, sampled in the following precharge
meas tran q1 find v(xr15_c15.q) at=5.5n
meas tran q0 find v(xr15_c15.q) at=9.5n
let flipped1 = 0
let flipped0 = 0
if t_x1 > 0
  if q1 > vh
    let flipped1 = 1
  end
end
if t_x0 > 0
  if q0 < vh
    let flipped0 = 1
  end
end
let writes_flipped = flipped1 + flipped0
echo "writes_flipped = $&writes_flipped"

* flip times only for writes that flipped
let t_flip1 = (t_x1 - t_wl1)*1e9
let t_flip0 = (t_x0 - t_wl0)*1e9
if flipped1 = 1
  echo "t_flip1_ns = $&t_flip1"
end
if flipped0 = 1
  echo "t_flip0_ns = $&t_flip0"
end
if writes_flipped = 2
  let t_flip_ns = t_flip1
  if t_flip0 > t_flip1
    let t_flip_ns = t_flip0
  end
  echo "t_flip_ns = $&t_flip_ns"
end
rusage time
.endc
.end
