* bitline precharge and equalize
.subckt precharge bl blb pcb vdd

* restores a bitline from 0 v to within 20 mv of vdd in 0.55 ns at ss_cold
xm1 bl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2 blb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* equalizer, which only trims the difference left by the precharge devices
xm3 bl pcb blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends precharge
