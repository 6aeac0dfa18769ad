sense amplifier input-referred noise in the balanced state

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

* The band runs to 1/(4 tau) with tau = 0.34 ns, the amplifier's resolution time
* at tt (headroom bench), so 735 MHz. Noise below 1 MHz is drift, not noise, over
* one read.
.control
noise v(y, yb) vnoise dec 20 1meg 735meg
setplot noise2
let vn = 1e6*inoise_total
echo "vn_uv_rms = $&vn"
noise v(vbias) vnoise dec 20 1meg 735meg
setplot noise4
let bias_noise = 1e6*onoise_total
echo "bias_noise_uv_rms = $&bias_noise"
rusage time
.endc
.end
