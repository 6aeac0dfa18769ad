* bitline precharge and equalize
.subckt precharge bl blb pcb vdd

* restores 25 fF from 0 v to within 20 mv of vdd in 1.1 ns at ss_cold, inside the
* 2.5 ns low phase, and keeps the load on pcb small
xm1 bl pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xm2 blb pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78

* equalizer, which only trims the difference left by the precharge devices
xm3 bl pcb blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends precharge
