sense amplifier headroom, tail saturation and resolved levels

* the amplifier alone, on its schematic; the drawn slice is not used here
.include $ROOT/spice/sense_amp.spice

vdd vdd 0 {vdd}
vss vss 0 0

* one bias block feeds the eight amplifiers of the macro
xbias vbias vdd vss sa_bias

* balanced amplifier. Its latch nodes are tied so that the operating point is the
* metastable one, which a plain .op leaves for either resolved state.
xsa0 dl0 dlb0 sae vbias y0 yb0 vdd vss sense_amp
vbalance y0 yb0 0
* The operating point is the sensing phase, before the completion latch fires, so
* this amplifier's delayed enable is held low.
vsensing xsa0.sae_late 0 0
xol0 y0 yb0 q0 vdd vss output_latch
rdl0 vdd dl0 5k
rdlb0 vdd dlb0 5k
cdl0 dl0 0 15f
cdlb0 dlb0 0 15f

* data lines precharged, then dlb drawn down by the specification's floor, where
* the resolved low node sits highest
.param dv=0.09
vdl dlsrc 0 {vdd}
vdlb dlbsrc 0 pwl(0 {vdd} 1n {vdd} 1.2n {vdd-dv})

xsa1 dl1 dlb1 sae vbias y1 yb1 vdd vss sense_amp
xol1 y1 yb1 q1 vdd vss output_latch
rdl1 dlsrc dl1 5k
rdlb1 dlbsrc dlb1 5k
cdl1 dl1 0 15f
cdlb1 dlb1 0 15f

xsa2 dl2 dlb2 sae vbias y2 yb2 vdd vss sense_amp
xol2 y2 yb2 q2 vdd vss output_latch
rdl2 dlsrc dl2 5k
rdlb2 dlbsrc dlb2 5k
cdl2 dl2 0 15f
cdlb2 dlb2 0 15f

xsa3 dl3 dlb3 sae vbias y3 yb3 vdd vss sense_amp
xol3 y3 yb3 q3 vdd vss output_latch
rdl3 dlsrc dl3 5k
rdlb3 dlbsrc dlb3 5k
cdl3 dl3 0 15f
cdlb3 dlb3 0 15f

xsa4 dl4 dlb4 sae vbias y4 yb4 vdd vss sense_amp
xol4 y4 yb4 q4 vdd vss output_latch
rdl4 dlsrc dl4 5k
rdlb4 dlbsrc dlb4 5k
cdl4 dl4 0 15f
cdlb4 dlb4 0 15f

xsa5 dl5 dlb5 sae vbias y5 yb5 vdd vss sense_amp
xol5 y5 yb5 q5 vdd vss output_latch
rdl5 dlsrc dl5 5k
rdlb5 dlbsrc dlb5 5k
cdl5 dl5 0 15f
cdlb5 dlb5 0 15f

xsa6 dl6 dlb6 sae vbias y6 yb6 vdd vss sense_amp
xol6 y6 yb6 q6 vdd vss output_latch
rdl6 dlsrc dl6 5k
rdlb6 dlbsrc dlb6 5k
cdl6 dl6 0 15f
cdlb6 dlb6 0 15f

xsa7 dl7 dlb7 sae vbias y7 yb7 vdd vss sense_amp
xol7 y7 yb7 q7 vdd vss output_latch
rdl7 dlsrc dl7 5k
rdlb7 dlbsrc dlb7 5k
cdl7 dl7 0 15f
cdlb7 dlb7 0 15f

* sense enable through a kit buffer, high for the operating point
vsae saesrc 0 pwl(0 {vdd} 0.1n {vdd} 0.2n 0 3n 0 3.1n {vdd})
xsae saesrc 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* Two more amplifiers read the same 90 mV with their output latches preset, one
* already holding the value read and one holding its complement. Their sense
* enable starts low, because at the balanced operating point both latch inputs sit
* below the inverters' trip and set and reset would both assert.
xsa8 dl8 dlb8 sae_read vbias y8 yb8 vdd vss sense_amp
xol8 y8 yb8 q8 vdd vss output_latch
rdl8 dlsrc dl8 5k
rdlb8 dlbsrc dlb8 5k
cdl8 dl8 0 15f
cdlb8 dlb8 0 15f
xsa9 dl9 dlb9 sae_read vbias y9 yb9 vdd vss sense_amp
xol9 y9 yb9 q9 vdd vss output_latch
rdl9 dlsrc dl9 5k
rdlb9 dlbsrc dlb9 5k
cdl9 dl9 0 15f
cdlb9 dlb9 0 15f
vsae_read readsrc 0 pwl(0 0 3n 0 3.1n {vdd})
xsae_read readsrc 0 0 vdd vdd sae_read sky130_fd_sc_hd__buf_2
.ic v(xol8.qa)={vdd} v(xol8.qb)=0 v(xol9.qa)=0 v(xol9.qb)={vdd}

* a 20 ps step ceiling, as in the offset bench, so that regeneration is resolved
.save v(q8) v(q9) v(vdd) v(dl0) v(y0) v(xsa0.cs) v(xsa0.tail) v(y1) v(yb1) v(sae) v(vbias)
.tran 50p 5n 0 20p

.control
op
let vth_pair = @m.xsa0.xm1a.msky130_fd_pr__nfet_01v8[vth]
let vdsat_tail = @m.xsa0.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let icm_margin = 1000*(v(y0) - v(dl0) + vth_pair)
let tail_margin = 1000*(v(xsa0.tail) - vdsat_tail)
let tail_current = 1e6*@m.xsa0.xm9.msky130_fd_pr__nfet_01v8[id]
let vgs_p = 1000*(v(vdd) - v(y0))
let vth_n = 1000*vth_pair
let source_level = 1000*v(xsa0.cs)
let switch_drop = 1000*(v(xsa0.cs) - v(xsa0.tail))
let vbias_level = 1000*v(vbias)
echo "icm_margin_mv = $&icm_margin"
echo "tail_margin_mv = $&tail_margin"
echo "tail_ua = $&tail_current"
echo "vgs_p_mv = $&vgs_p"
echo "vth_n_mv = $&vth_n"
echo "source_mv = $&source_level"
echo "switch_mv = $&switch_drop"
echo "vbias_mv = $&vbias_level"

run
let half = v(vdd)[0]/2
let trip = 0.6*v(vdd)[0]
meas tran t_sae when v(sae)=$&half rise=1
meas tran t_trip when v(y1)=$&trip fall=1
meas tran low find v(y1) at=4.5n
meas tran high find v(yb1) at=4.5n
meas tran vbias_min min v(vbias) from=3n to=4.5n
meas tran vbias_max max v(vbias) from=3n to=4.5n
meas tran vbias_rest find v(vbias) at=3n
let t_resolve = 1e9*(t_trip - t_sae)
let low_level = 1000*low
let high_level = 1000*high
let vbias_kick = 1000*max(vbias_max - vbias_rest, vbias_rest - vbias_min)
echo "t_resolve_ns = $&t_resolve"
echo "low_mv = $&low_level"
echo "high_mv = $&high_level"
echo "vbias_kick_mv = $&vbias_kick"

* the held q must not dip, and the toggled one must cross half supply once
meas tran held_min min v(q8) from=3n to=5n
meas tran toggled_end find v(q9) at=4.9n
let q_dip = 1000*(v(vdd)[0] - held_min)
let toggled = v(q9)
let index = 1
let toggles = 0
while index < length(time)
  if time[index] > 3n
    if (toggled[index] - half)*(toggled[index - 1] - half) < 0
      let toggles = toggles + 1
    end
  end
  let index = index + 1
end
let latch_errors = 0
if held_min < half
  let latch_errors = latch_errors + 1
end
if toggled_end < half
  let latch_errors = latch_errors + 1
end
if toggles > 1
  let latch_errors = latch_errors + 1
end
echo "q_dip_mv = $&q_dip"
echo "latch_errors = $&latch_errors"
rusage time
.endc
.end
