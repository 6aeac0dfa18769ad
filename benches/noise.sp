sense amplifier input-referred noise in the balanced state

* the amplifier alone, on its schematic; the drawn slice is not used here
.include $ROOT/spice/sense_amp.spice

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbias vdd vss sa_bias
xsa dl dlb sae vbias y yb vdd vss sense_amp
xout y yb q vdd vss output_latch

* A 1 H coil ties the latch nodes for the operating point only, so that .noise
* linearizes about the metastable state rather than a resolved one.
lbalance y yb 1

* sensing phase, before the completion latch fires
vsensing xsa.sae_late 0 0

* data lines at the precharge level through the mux resistance and their loads,
* the noise input in series with dl
vdl dlsrc 0 {vdd}
vnoise dlsrc dlin dc 0 ac 1
rdl dlin dl 5k
rdlb vdd dlb 5k
cdl dl 0 15f
cdlb dlb 0 15f

* sense enable held high through a kit buffer
vsae saesrc 0 {vdd}
xsae saesrc 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* Resolution time of this corner, from eight more amplifiers on a bias of their own
* reading the specification's 90 mV floor, as in the headroom bench. They share no
* node with the amplifier above but the supply, so they add nothing to its noise.
xbias_r vbias_r vdd vss sa_bias
vrdl rdlsrc 0 {vdd}
vrdlb rdlbsrc 0 pwl(0 {vdd} 1n {vdd} 1.2n {vdd-0.09})
vsae_r saersrc 0 pwl(0 0 3n 0 3.1n {vdd})
xsae_r saersrc 0 0 vdd vdd sae_r sky130_fd_sc_hd__buf_2
xres0 rdl0 rdlb0 sae_r vbias_r ry0 ryb0 vdd vss sense_amp
xrol0 ry0 ryb0 rq0 vdd vss output_latch
rrdl0 rdlsrc rdl0 5k
rrdlb0 rdlbsrc rdlb0 5k
crdl0 rdl0 0 15f
crdlb0 rdlb0 0 15f
xres1 rdl1 rdlb1 sae_r vbias_r ry1 ryb1 vdd vss sense_amp
xrol1 ry1 ryb1 rq1 vdd vss output_latch
rrdl1 rdlsrc rdl1 5k
rrdlb1 rdlbsrc rdlb1 5k
crdl1 rdl1 0 15f
crdlb1 rdlb1 0 15f
xres2 rdl2 rdlb2 sae_r vbias_r ry2 ryb2 vdd vss sense_amp
xrol2 ry2 ryb2 rq2 vdd vss output_latch
rrdl2 rdlsrc rdl2 5k
rrdlb2 rdlbsrc rdlb2 5k
crdl2 rdl2 0 15f
crdlb2 rdlb2 0 15f
xres3 rdl3 rdlb3 sae_r vbias_r ry3 ryb3 vdd vss sense_amp
xrol3 ry3 ryb3 rq3 vdd vss output_latch
rrdl3 rdlsrc rdl3 5k
rrdlb3 rdlbsrc rdlb3 5k
crdl3 rdl3 0 15f
crdlb3 rdlb3 0 15f
xres4 rdl4 rdlb4 sae_r vbias_r ry4 ryb4 vdd vss sense_amp
xrol4 ry4 ryb4 rq4 vdd vss output_latch
rrdl4 rdlsrc rdl4 5k
rrdlb4 rdlbsrc rdlb4 5k
crdl4 rdl4 0 15f
crdlb4 rdlb4 0 15f
xres5 rdl5 rdlb5 sae_r vbias_r ry5 ryb5 vdd vss sense_amp
xrol5 ry5 ryb5 rq5 vdd vss output_latch
rrdl5 rdlsrc rdl5 5k
rrdlb5 rdlbsrc rdlb5 5k
crdl5 rdl5 0 15f
crdlb5 rdlb5 0 15f
xres6 rdl6 rdlb6 sae_r vbias_r ry6 ryb6 vdd vss sense_amp
xrol6 ry6 ryb6 rq6 vdd vss output_latch
rrdl6 rdlsrc rdl6 5k
rrdlb6 rdlbsrc rdlb6 5k
crdl6 rdl6 0 15f
crdlb6 rdlb6 0 15f
xres7 rdl7 rdlb7 sae_r vbias_r ry7 ryb7 vdd vss sense_amp
xrol7 ry7 ryb7 rq7 vdd vss output_latch
rrdl7 rdlsrc rdl7 5k
rrdlb7 rdlbsrc rdlb7 5k
crdl7 rdl7 0 15f
crdlb7 rdlb7 0 15f

.control
* sae at half supply to the falling node at 0.6 VDD, 20 ps step ceiling for the
* regeneration
save v(vdd) v(sae_r) v(ry1)
tran 50p 5n 0 20p
let half = 0.5*v(vdd)[0]
let trip = 0.6*v(vdd)[0]
meas tran t_sae when v(sae_r)=half rise=1
meas tran t_trip when v(ry1)=trip fall=1
let tau = t_trip - t_sae
let t_resolve = 1e9*tau
echo "t_resolve_ns = $&t_resolve"

* The band runs to 1/(4 tau) of this corner. Noise below 1 MHz is drift, not noise,
* over one read.
let band = 0.25/tau
let band_mhz = 1e-6*band
echo "band_mhz = $&band_mhz"
set band = "$&band"

* The transient's short save list would leave .noise with no data.
save all
noise v(y, yb) vnoise dec 20 1meg $band
let vn = 1e6*inoise_total
echo "vn_uv_rms = $&vn"
noise v(vbias) vnoise dec 20 1meg $band
let bias_noise = 1e6*onoise_total
echo "bias_noise_uv_rms = $&bias_noise"
rusage time
.endc
.end
