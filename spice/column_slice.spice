* one bit of the read path: two precharges, the mux and the sense amplifier
.subckt column_slice bl0 blb0 bl1 blb1 dl dlb pcb sel sel_b sae vbias y yb vdd vss

xpre0 bl0 blb0 pcb vdd precharge
xpre1 bl1 blb1 pcb vdd precharge
xmux bl0 blb0 bl1 blb1 dl dlb sel sel_b vdd vss column_mux
xsa dl dlb sae vbias y yb vdd vss sense_amp
.ends column_slice
