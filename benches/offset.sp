sense offset of the column slice, searched by bisection on the input difference

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbias vdd vss sa_bias
xslice bl0 blb0 bl1 blb1 dl dlb pcb sel sel_b sae vbias y yb vdd vss column_slice
xout y yb q vdd vss output_latch

* bitlines, about 15 ff each
cbl0 bl0 0 15f
cblb0 blb0 0 15f
cbl1 bl1 0 15f
cblb1 blb1 0 15f

* column 0 selected, controls through kit buffers
vlow low 0 0
vhigh high 0 {vdd}
xsel low 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2
xselb high 0 0 vdd vdd sel_b sky130_fd_sc_hd__buf_2
vpcb pcbsrc 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.6n {vdd} 3.7n 0 4.5n 0 4.6n {vdd})
xpcb pcbsrc 0 0 vdd vdd pcb sky130_fd_sc_hd__buf_2
vsae saesrc 0 pwl(0 0 1.9n 0 2n {vdd} 3.4n {vdd} 3.5n 0 7n 0 7.1n {vdd})
xsae saesrc 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* A read of 0 first sets the output latch to a known state. Then the
* input difference dd = v(bl0) - v(blb0), about a level cm below vdd, is applied
* through a cell-like 10 kohm. inject is a known offset in series with bl0 (0 by
* default), which the search must return with its sign.
.param dd=0 cm=0.075 inject=0
vbl blsrc 0 pwl(0 {vdd} 1.6n {vdd} 1.7n {vdd-0.3} 3.6n {vdd-0.3} 3.7n {vdd} 4.7n {vdd} 4.8n {vdd-cm+dd/2})
vinject blsrc blinj {inject}
rbl blinj bl0 10k
vblb blbsrc 0 pwl(0 {vdd} 4.7n {vdd} 4.8n {vdd-cm-dd/2})
rblb blbsrc blb0 10k
rbl1 high bl1 10k
rblb1 high blb1 10k

* The latch's regeneration needs a 20 ps step ceiling. With 0.5 ns the
* simulator stepped over it and the decision flipped.
.save v(y) v(yb)
.tran 50p 8n 0 20p

.control
* The two ends of the bracket are run first. A search whose ends decide alike has
* no flip point inside it, so no figure is printed and the run counts as failed.
set lower = -0.096
set upper = 0.096

* lower end, must read 0
alterparam dd = $lower
reset
run
meas tran ylevel find v(y) at=7.9n
meas tran yblevel find v(yb) at=7.9n
let reads_one = ylevel lt yblevel
set lower_reads_one = "$&reads_one"
rusage time
destroy all

* upper end, must read 1
alterparam dd = $upper
reset
run
meas tran ylevel find v(y) at=7.9n
meas tran yblevel find v(yb) at=7.9n
let reads_one = ylevel lt yblevel
set upper_reads_one = "$&reads_one"
rusage time
destroy all

if $lower_reads_one = 0
  if $upper_reads_one = 1
    set searched = 1
  end
end

* bisection, 12 steps of the 192 mV bracket leave 47 uV
if $?searched
  let step = 0
  while step < 12
    let middle = ($lower + $upper)/2
    set middle = "$&middle"
    alterparam dd = $middle
    reset
    run
    meas tran ylevel find v(y) at=7.9n
    meas tran yblevel find v(yb) at=7.9n
    if ylevel < yblevel
      set upper = $middle
    else
      set lower = $middle
    end
    rusage time
    destroy all
    let step = step + 1
  end
  let offset = 1000*($lower + $upper)/2
  echo "offset_mv = $&offset"
else
  echo "no offset: the bracket ends read $lower_reads_one and $upper_reads_one, not 0 and 1"
end
.endc
.end
