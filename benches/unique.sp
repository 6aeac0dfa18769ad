eldcol unique-word bench, address-derived words written and read back
.include $ROOT/spice/array.spice
.include $ROOT/spice/column_slice.spice
.include $ROOT/spice/eldcol.spice

* supplies, the macro apart from its drivers and loads
vmacro vdd 0 {vdd}
vio vio 0 {vdd}

* clock, high for the first half of each cycle
vclk clk_s 0 pulse(0 {vdd} 2.5n 0.02n 0.02n 2.48n 5.0n)
xbclk clk_s 0 0 vio vio clk sky130_fd_sc_hd__buf_4

* inputs, changed at the falling edge
vce ce_s 0 pwl(0n {vdd})
xbce ce_s 0 0 vio vio ce sky130_fd_sc_hd__buf_2
vwe we_s 0 pwl(0n {vdd} 160n {vdd} 160.02n 0)
xbwe we_s 0 0 vio vio we sky130_fd_sc_hd__buf_2
va0 a0_s 0 pwl(0n 0 5n 0 5.02n {vdd} 15n {vdd} 15.02n 0 25n 0 25.02n {vdd} 35n {vdd} 35.02n 0 45n 0 45.02n {vdd} 55n {vdd} 55.02n 0 65n 0 65.02n {vdd} 75n {vdd} 75.02n 0 85n 0 85.02n {vdd} 95n {vdd} 95.02n 0 105n 0 105.02n {vdd} 115n {vdd} 115.02n 0 125n 0 125.02n {vdd} 135n {vdd} 135.02n 0 145n 0 145.02n {vdd} 150n {vdd} 150.02n 0 155n 0 155.02n {vdd} 160n {vdd} 160.02n 0 165n 0 165.02n {vdd} 175n {vdd} 175.02n 0 185n 0 185.02n {vdd} 195n {vdd} 195.02n 0 205n 0 205.02n {vdd} 215n {vdd} 215.02n 0 225n 0 225.02n {vdd} 235n {vdd} 235.02n 0 245n 0 245.02n {vdd} 255n {vdd} 255.02n 0 265n 0 265.02n {vdd} 275n {vdd} 275.02n 0 285n 0 285.02n {vdd} 295n {vdd} 295.02n 0 305n 0 305.02n {vdd} 315n {vdd} 315.02n 0)
xba0 a0_s 0 0 vio vio a0 sky130_fd_sc_hd__buf_2
va1 a1_s 0 pwl(0n 0 10n 0 10.02n {vdd} 20n {vdd} 20.02n 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0 70n 0 70.02n {vdd} 80n {vdd} 80.02n 0 90n 0 90.02n {vdd} 100n {vdd} 100.02n 0 110n 0 110.02n {vdd} 120n {vdd} 120.02n 0 130n 0 130.02n {vdd} 140n {vdd} 140.02n 0 150n 0 150.02n {vdd} 160n {vdd} 160.02n 0 170n 0 170.02n {vdd} 180n {vdd} 180.02n 0 190n 0 190.02n {vdd} 200n {vdd} 200.02n 0 210n 0 210.02n {vdd} 220n {vdd} 220.02n 0 230n 0 230.02n {vdd} 240n {vdd} 240.02n 0 250n 0 250.02n {vdd} 260n {vdd} 260.02n 0 270n 0 270.02n {vdd} 280n {vdd} 280.02n 0 290n 0 290.02n {vdd} 300n {vdd} 300.02n 0 310n 0 310.02n {vdd})
xba1 a1_s 0 0 vio vio a1 sky130_fd_sc_hd__buf_2
va2 a2_s 0 pwl(0n 0 20n 0 20.02n {vdd} 40n {vdd} 40.02n 0 60n 0 60.02n {vdd} 80n {vdd} 80.02n 0 100n 0 100.02n {vdd} 120n {vdd} 120.02n 0 140n 0 140.02n {vdd} 160n {vdd} 160.02n 0 180n 0 180.02n {vdd} 200n {vdd} 200.02n 0 220n 0 220.02n {vdd} 240n {vdd} 240.02n 0 260n 0 260.02n {vdd} 280n {vdd} 280.02n 0 300n 0 300.02n {vdd})
xba2 a2_s 0 0 vio vio a2 sky130_fd_sc_hd__buf_2
va3 a3_s 0 pwl(0n 0 40n 0 40.02n {vdd} 80n {vdd} 80.02n 0 120n 0 120.02n {vdd} 160n {vdd} 160.02n 0 200n 0 200.02n {vdd} 240n {vdd} 240.02n 0 280n 0 280.02n {vdd})
xba3 a3_s 0 0 vio vio a3 sky130_fd_sc_hd__buf_2
va4 a4_s 0 pwl(0n 0 80n 0 80.02n {vdd} 160n {vdd} 160.02n 0 240n 0 240.02n {vdd})
xba4 a4_s 0 0 vio vio a4 sky130_fd_sc_hd__buf_2
vd0 d0_s 0 pwl(0n {vdd} 5n {vdd} 5.02n 0 15n 0 15.02n {vdd} 25n {vdd} 25.02n 0 35n 0 35.02n {vdd} 45n {vdd} 45.02n 0 55n 0 55.02n {vdd} 65n {vdd} 65.02n 0 75n 0 75.02n {vdd} 85n {vdd} 85.02n 0 95n 0 95.02n {vdd} 105n {vdd} 105.02n 0 115n 0 115.02n {vdd} 125n {vdd} 125.02n 0 135n 0 135.02n {vdd} 145n {vdd} 145.02n 0 150n 0 150.02n {vdd} 155n {vdd} 155.02n 0)
xbd0 d0_s 0 0 vio vio d0 sky130_fd_sc_hd__buf_2
vd1 d1_s 0 pwl(0n {vdd} 10n {vdd} 10.02n 0 20n 0 20.02n {vdd} 30n {vdd} 30.02n 0 40n 0 40.02n {vdd} 50n {vdd} 50.02n 0 60n 0 60.02n {vdd} 70n {vdd} 70.02n 0 80n 0 80.02n {vdd} 90n {vdd} 90.02n 0 100n 0 100.02n {vdd} 110n {vdd} 110.02n 0 120n 0 120.02n {vdd} 130n {vdd} 130.02n 0 140n 0 140.02n {vdd} 150n {vdd} 150.02n 0)
xbd1 d1_s 0 0 vio vio d1 sky130_fd_sc_hd__buf_2
vd2 d2_s 0 pwl(0n 0 5n 0 5.02n {vdd} 15n {vdd} 15.02n 0 20n 0 20.02n {vdd} 25n {vdd} 25.02n 0 35n 0 35.02n {vdd} 40n {vdd} 40.02n 0 45n 0 45.02n {vdd} 55n {vdd} 55.02n 0 60n 0 60.02n {vdd} 65n {vdd} 65.02n 0 75n 0 75.02n {vdd} 80n {vdd} 80.02n 0 85n 0 85.02n {vdd} 95n {vdd} 95.02n 0 100n 0 100.02n {vdd} 105n {vdd} 105.02n 0 115n 0 115.02n {vdd} 120n {vdd} 120.02n 0 125n 0 125.02n {vdd} 135n {vdd} 135.02n 0 140n 0 140.02n {vdd} 145n {vdd} 145.02n 0 150n 0 150.02n {vdd} 155n {vdd} 155.02n 0)
xbd2 d2_s 0 0 vio vio d2 sky130_fd_sc_hd__buf_2
vd3 d3_s 0 pwl(0n 0 10n 0 10.02n {vdd} 25n {vdd} 25.02n 0 30n 0 30.02n {vdd} 35n {vdd} 35.02n 0 40n 0 40.02n {vdd} 50n {vdd} 50.02n 0 65n 0 65.02n {vdd} 70n {vdd} 70.02n 0 75n 0 75.02n {vdd} 80n {vdd} 80.02n 0 90n 0 90.02n {vdd} 105n {vdd} 105.02n 0 110n 0 110.02n {vdd} 115n {vdd} 115.02n 0 120n 0 120.02n {vdd} 130n {vdd} 130.02n 0 145n 0 145.02n {vdd} 155n {vdd} 155.02n 0)
xbd3 d3_s 0 0 vio vio d3 sky130_fd_sc_hd__buf_2
vd4 d4_s 0 pwl(0n 0 25n 0 25.02n {vdd} 50n {vdd} 50.02n 0 70n 0 70.02n {vdd} 75n {vdd} 75.02n 0 80n 0 80.02n {vdd} 105n {vdd} 105.02n 0 130n 0 130.02n {vdd} 155n {vdd} 155.02n 0)
xbd4 d4_s 0 0 vio vio d4 sky130_fd_sc_hd__buf_2
vd5 d5_s 0 pwl(0n {vdd} 50n {vdd} 50.02n 0 105n 0 105.02n {vdd} 155n {vdd} 155.02n 0)
xbd5 d5_s 0 0 vio vio d5 sky130_fd_sc_hd__buf_2
vd6 d6_s 0 pwl(0n 0 50n 0 50.02n {vdd} 155n {vdd} 155.02n 0)
xbd6 d6_s 0 0 vio vio d6 sky130_fd_sc_hd__buf_2
vd7 d7_s 0 pwl(0n 0 155n 0 155.02n {vdd} 160n {vdd} 160.02n 0)
xbd7 d7_s 0 0 vio vio d7 sky130_fd_sc_hd__buf_2

* macro and q loads
xdut clk ce we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 vdd 0 eldcol
xload0 q0 0 0 vio vio qn0 sky130_fd_sc_hd__inv_4
xload1 q1 0 0 vio vio qn1 sky130_fd_sc_hd__inv_4
xload2 q2 0 0 vio vio qn2 sky130_fd_sc_hd__inv_4
xload3 q3 0 0 vio vio qn3 sky130_fd_sc_hd__inv_4
xload4 q4 0 0 vio vio qn4 sky130_fd_sc_hd__inv_4
xload5 q5 0 0 vio vio qn5 sky130_fd_sc_hd__inv_4
xload6 q6 0 0 vio vio qn6 sky130_fd_sc_hd__inv_4
xload7 q7 0 0 vio vio qn7 sky130_fd_sc_hd__inv_4

* cells preset to the inverse pattern, q at the complement of the first read
.ic v(xdut.xarr.xr0_c0.qb)={vdd} v(xdut.xarr.xr0_c0.q)=0 v(xdut.xarr.xr0_c1.q)={vdd} v(xdut.xarr.xr0_c1.qb)=0 v(xdut.xarr.xr0_c2.qb)={vdd} v(xdut.xarr.xr0_c2.q)=0 v(xdut.xarr.xr0_c3.qb)={vdd} v(xdut.xarr.xr0_c3.q)=0 v(xdut.xarr.xr0_c4.q)={vdd} v(xdut.xarr.xr0_c4.qb)=0 v(xdut.xarr.xr0_c5.qb)={vdd} v(xdut.xarr.xr0_c5.q)=0 v(xdut.xarr.xr0_c6.q)={vdd} v(xdut.xarr.xr0_c6.qb)=0 v(xdut.xarr.xr0_c7.q)={vdd} v(xdut.xarr.xr0_c7.qb)=0 v(xdut.xarr.xr0_c8.q)={vdd} v(xdut.xarr.xr0_c8.qb)=0 v(xdut.xarr.xr0_c9.q)={vdd} v(xdut.xarr.xr0_c9.qb)=0 v(xdut.xarr.xr0_c10.qb)={vdd} v(xdut.xarr.xr0_c10.q)=0 v(xdut.xarr.xr0_c11.qb)={vdd} v(xdut.xarr.xr0_c11.q)=0 v(xdut.xarr.xr0_c12.q)={vdd} v(xdut.xarr.xr0_c12.qb)=0 v(xdut.xarr.xr0_c13.q)={vdd} v(xdut.xarr.xr0_c13.qb)=0 v(xdut.xarr.xr0_c14.q)={vdd} v(xdut.xarr.xr0_c14.qb)=0 v(xdut.xarr.xr0_c15.q)={vdd} v(xdut.xarr.xr0_c15.qb)=0
.ic v(xdut.xarr.xr1_c0.qb)={vdd} v(xdut.xarr.xr1_c0.q)=0 v(xdut.xarr.xr1_c1.q)={vdd} v(xdut.xarr.xr1_c1.qb)=0 v(xdut.xarr.xr1_c2.q)={vdd} v(xdut.xarr.xr1_c2.qb)=0 v(xdut.xarr.xr1_c3.q)={vdd} v(xdut.xarr.xr1_c3.qb)=0 v(xdut.xarr.xr1_c4.q)={vdd} v(xdut.xarr.xr1_c4.qb)=0 v(xdut.xarr.xr1_c5.qb)={vdd} v(xdut.xarr.xr1_c5.q)=0 v(xdut.xarr.xr1_c6.qb)={vdd} v(xdut.xarr.xr1_c6.q)=0 v(xdut.xarr.xr1_c7.qb)={vdd} v(xdut.xarr.xr1_c7.q)=0 v(xdut.xarr.xr1_c8.q)={vdd} v(xdut.xarr.xr1_c8.qb)=0 v(xdut.xarr.xr1_c9.q)={vdd} v(xdut.xarr.xr1_c9.qb)=0 v(xdut.xarr.xr1_c10.qb)={vdd} v(xdut.xarr.xr1_c10.q)=0 v(xdut.xarr.xr1_c11.qb)={vdd} v(xdut.xarr.xr1_c11.q)=0 v(xdut.xarr.xr1_c12.q)={vdd} v(xdut.xarr.xr1_c12.qb)=0 v(xdut.xarr.xr1_c13.q)={vdd} v(xdut.xarr.xr1_c13.qb)=0 v(xdut.xarr.xr1_c14.q)={vdd} v(xdut.xarr.xr1_c14.qb)=0 v(xdut.xarr.xr1_c15.q)={vdd} v(xdut.xarr.xr1_c15.qb)=0
.ic v(xdut.xarr.xr2_c0.qb)={vdd} v(xdut.xarr.xr2_c0.q)=0 v(xdut.xarr.xr2_c1.q)={vdd} v(xdut.xarr.xr2_c1.qb)=0 v(xdut.xarr.xr2_c2.qb)={vdd} v(xdut.xarr.xr2_c2.q)=0 v(xdut.xarr.xr2_c3.qb)={vdd} v(xdut.xarr.xr2_c3.q)=0 v(xdut.xarr.xr2_c4.qb)={vdd} v(xdut.xarr.xr2_c4.q)=0 v(xdut.xarr.xr2_c5.q)={vdd} v(xdut.xarr.xr2_c5.qb)=0 v(xdut.xarr.xr2_c6.qb)={vdd} v(xdut.xarr.xr2_c6.q)=0 v(xdut.xarr.xr2_c7.q)={vdd} v(xdut.xarr.xr2_c7.qb)=0 v(xdut.xarr.xr2_c8.q)={vdd} v(xdut.xarr.xr2_c8.qb)=0 v(xdut.xarr.xr2_c9.qb)={vdd} v(xdut.xarr.xr2_c9.q)=0 v(xdut.xarr.xr2_c10.qb)={vdd} v(xdut.xarr.xr2_c10.q)=0 v(xdut.xarr.xr2_c11.qb)={vdd} v(xdut.xarr.xr2_c11.q)=0 v(xdut.xarr.xr2_c12.q)={vdd} v(xdut.xarr.xr2_c12.qb)=0 v(xdut.xarr.xr2_c13.q)={vdd} v(xdut.xarr.xr2_c13.qb)=0 v(xdut.xarr.xr2_c14.q)={vdd} v(xdut.xarr.xr2_c14.qb)=0 v(xdut.xarr.xr2_c15.q)={vdd} v(xdut.xarr.xr2_c15.qb)=0
.ic v(xdut.xarr.xr3_c0.qb)={vdd} v(xdut.xarr.xr3_c0.q)=0 v(xdut.xarr.xr3_c1.q)={vdd} v(xdut.xarr.xr3_c1.qb)=0 v(xdut.xarr.xr3_c2.q)={vdd} v(xdut.xarr.xr3_c2.qb)=0 v(xdut.xarr.xr3_c3.q)={vdd} v(xdut.xarr.xr3_c3.qb)=0 v(xdut.xarr.xr3_c4.qb)={vdd} v(xdut.xarr.xr3_c4.q)=0 v(xdut.xarr.xr3_c5.q)={vdd} v(xdut.xarr.xr3_c5.qb)=0 v(xdut.xarr.xr3_c6.q)={vdd} v(xdut.xarr.xr3_c6.qb)=0 v(xdut.xarr.xr3_c7.qb)={vdd} v(xdut.xarr.xr3_c7.q)=0 v(xdut.xarr.xr3_c8.qb)={vdd} v(xdut.xarr.xr3_c8.q)=0 v(xdut.xarr.xr3_c9.qb)={vdd} v(xdut.xarr.xr3_c9.q)=0 v(xdut.xarr.xr3_c10.qb)={vdd} v(xdut.xarr.xr3_c10.q)=0 v(xdut.xarr.xr3_c11.qb)={vdd} v(xdut.xarr.xr3_c11.q)=0 v(xdut.xarr.xr3_c12.q)={vdd} v(xdut.xarr.xr3_c12.qb)=0 v(xdut.xarr.xr3_c13.q)={vdd} v(xdut.xarr.xr3_c13.qb)=0 v(xdut.xarr.xr3_c14.q)={vdd} v(xdut.xarr.xr3_c14.qb)=0 v(xdut.xarr.xr3_c15.q)={vdd} v(xdut.xarr.xr3_c15.qb)=0
.ic v(xdut.xarr.xr4_c0.qb)={vdd} v(xdut.xarr.xr4_c0.q)=0 v(xdut.xarr.xr4_c1.q)={vdd} v(xdut.xarr.xr4_c1.qb)=0 v(xdut.xarr.xr4_c2.qb)={vdd} v(xdut.xarr.xr4_c2.q)=0 v(xdut.xarr.xr4_c3.qb)={vdd} v(xdut.xarr.xr4_c3.q)=0 v(xdut.xarr.xr4_c4.q)={vdd} v(xdut.xarr.xr4_c4.qb)=0 v(xdut.xarr.xr4_c5.qb)={vdd} v(xdut.xarr.xr4_c5.q)=0 v(xdut.xarr.xr4_c6.qb)={vdd} v(xdut.xarr.xr4_c6.q)=0 v(xdut.xarr.xr4_c7.qb)={vdd} v(xdut.xarr.xr4_c7.q)=0 v(xdut.xarr.xr4_c8.qb)={vdd} v(xdut.xarr.xr4_c8.q)=0 v(xdut.xarr.xr4_c9.qb)={vdd} v(xdut.xarr.xr4_c9.q)=0 v(xdut.xarr.xr4_c10.qb)={vdd} v(xdut.xarr.xr4_c10.q)=0 v(xdut.xarr.xr4_c11.qb)={vdd} v(xdut.xarr.xr4_c11.q)=0 v(xdut.xarr.xr4_c12.q)={vdd} v(xdut.xarr.xr4_c12.qb)=0 v(xdut.xarr.xr4_c13.q)={vdd} v(xdut.xarr.xr4_c13.qb)=0 v(xdut.xarr.xr4_c14.q)={vdd} v(xdut.xarr.xr4_c14.qb)=0 v(xdut.xarr.xr4_c15.q)={vdd} v(xdut.xarr.xr4_c15.qb)=0
.ic v(xdut.xarr.xr5_c0.qb)={vdd} v(xdut.xarr.xr5_c0.q)=0 v(xdut.xarr.xr5_c1.q)={vdd} v(xdut.xarr.xr5_c1.qb)=0 v(xdut.xarr.xr5_c2.q)={vdd} v(xdut.xarr.xr5_c2.qb)=0 v(xdut.xarr.xr5_c3.q)={vdd} v(xdut.xarr.xr5_c3.qb)=0 v(xdut.xarr.xr5_c4.q)={vdd} v(xdut.xarr.xr5_c4.qb)=0 v(xdut.xarr.xr5_c5.qb)={vdd} v(xdut.xarr.xr5_c5.q)=0 v(xdut.xarr.xr5_c6.q)={vdd} v(xdut.xarr.xr5_c6.qb)=0 v(xdut.xarr.xr5_c7.q)={vdd} v(xdut.xarr.xr5_c7.qb)=0 v(xdut.xarr.xr5_c8.q)={vdd} v(xdut.xarr.xr5_c8.qb)=0 v(xdut.xarr.xr5_c9.q)={vdd} v(xdut.xarr.xr5_c9.qb)=0 v(xdut.xarr.xr5_c10.q)={vdd} v(xdut.xarr.xr5_c10.qb)=0 v(xdut.xarr.xr5_c11.q)={vdd} v(xdut.xarr.xr5_c11.qb)=0 v(xdut.xarr.xr5_c12.qb)={vdd} v(xdut.xarr.xr5_c12.q)=0 v(xdut.xarr.xr5_c13.qb)={vdd} v(xdut.xarr.xr5_c13.q)=0 v(xdut.xarr.xr5_c14.q)={vdd} v(xdut.xarr.xr5_c14.qb)=0 v(xdut.xarr.xr5_c15.q)={vdd} v(xdut.xarr.xr5_c15.qb)=0
.ic v(xdut.xarr.xr6_c0.qb)={vdd} v(xdut.xarr.xr6_c0.q)=0 v(xdut.xarr.xr6_c1.q)={vdd} v(xdut.xarr.xr6_c1.qb)=0 v(xdut.xarr.xr6_c2.qb)={vdd} v(xdut.xarr.xr6_c2.q)=0 v(xdut.xarr.xr6_c3.qb)={vdd} v(xdut.xarr.xr6_c3.q)=0 v(xdut.xarr.xr6_c4.qb)={vdd} v(xdut.xarr.xr6_c4.q)=0 v(xdut.xarr.xr6_c5.q)={vdd} v(xdut.xarr.xr6_c5.qb)=0 v(xdut.xarr.xr6_c6.q)={vdd} v(xdut.xarr.xr6_c6.qb)=0 v(xdut.xarr.xr6_c7.qb)={vdd} v(xdut.xarr.xr6_c7.q)=0 v(xdut.xarr.xr6_c8.q)={vdd} v(xdut.xarr.xr6_c8.qb)=0 v(xdut.xarr.xr6_c9.q)={vdd} v(xdut.xarr.xr6_c9.qb)=0 v(xdut.xarr.xr6_c10.q)={vdd} v(xdut.xarr.xr6_c10.qb)=0 v(xdut.xarr.xr6_c11.q)={vdd} v(xdut.xarr.xr6_c11.qb)=0 v(xdut.xarr.xr6_c12.qb)={vdd} v(xdut.xarr.xr6_c12.q)=0 v(xdut.xarr.xr6_c13.qb)={vdd} v(xdut.xarr.xr6_c13.q)=0 v(xdut.xarr.xr6_c14.q)={vdd} v(xdut.xarr.xr6_c14.qb)=0 v(xdut.xarr.xr6_c15.q)={vdd} v(xdut.xarr.xr6_c15.qb)=0
.ic v(xdut.xarr.xr7_c0.qb)={vdd} v(xdut.xarr.xr7_c0.q)=0 v(xdut.xarr.xr7_c1.q)={vdd} v(xdut.xarr.xr7_c1.qb)=0 v(xdut.xarr.xr7_c2.q)={vdd} v(xdut.xarr.xr7_c2.qb)=0 v(xdut.xarr.xr7_c3.q)={vdd} v(xdut.xarr.xr7_c3.qb)=0 v(xdut.xarr.xr7_c4.qb)={vdd} v(xdut.xarr.xr7_c4.q)=0 v(xdut.xarr.xr7_c5.q)={vdd} v(xdut.xarr.xr7_c5.qb)=0 v(xdut.xarr.xr7_c6.qb)={vdd} v(xdut.xarr.xr7_c6.q)=0 v(xdut.xarr.xr7_c7.q)={vdd} v(xdut.xarr.xr7_c7.qb)=0 v(xdut.xarr.xr7_c8.q)={vdd} v(xdut.xarr.xr7_c8.qb)=0 v(xdut.xarr.xr7_c9.qb)={vdd} v(xdut.xarr.xr7_c9.q)=0 v(xdut.xarr.xr7_c10.q)={vdd} v(xdut.xarr.xr7_c10.qb)=0 v(xdut.xarr.xr7_c11.q)={vdd} v(xdut.xarr.xr7_c11.qb)=0 v(xdut.xarr.xr7_c12.qb)={vdd} v(xdut.xarr.xr7_c12.q)=0 v(xdut.xarr.xr7_c13.qb)={vdd} v(xdut.xarr.xr7_c13.q)=0 v(xdut.xarr.xr7_c14.q)={vdd} v(xdut.xarr.xr7_c14.qb)=0 v(xdut.xarr.xr7_c15.q)={vdd} v(xdut.xarr.xr7_c15.qb)=0
.ic v(xdut.xarr.xr8_c0.qb)={vdd} v(xdut.xarr.xr8_c0.q)=0 v(xdut.xarr.xr8_c1.q)={vdd} v(xdut.xarr.xr8_c1.qb)=0 v(xdut.xarr.xr8_c2.qb)={vdd} v(xdut.xarr.xr8_c2.q)=0 v(xdut.xarr.xr8_c3.qb)={vdd} v(xdut.xarr.xr8_c3.q)=0 v(xdut.xarr.xr8_c4.q)={vdd} v(xdut.xarr.xr8_c4.qb)=0 v(xdut.xarr.xr8_c5.qb)={vdd} v(xdut.xarr.xr8_c5.q)=0 v(xdut.xarr.xr8_c6.q)={vdd} v(xdut.xarr.xr8_c6.qb)=0 v(xdut.xarr.xr8_c7.q)={vdd} v(xdut.xarr.xr8_c7.qb)=0 v(xdut.xarr.xr8_c8.qb)={vdd} v(xdut.xarr.xr8_c8.q)=0 v(xdut.xarr.xr8_c9.qb)={vdd} v(xdut.xarr.xr8_c9.q)=0 v(xdut.xarr.xr8_c10.q)={vdd} v(xdut.xarr.xr8_c10.qb)=0 v(xdut.xarr.xr8_c11.q)={vdd} v(xdut.xarr.xr8_c11.qb)=0 v(xdut.xarr.xr8_c12.qb)={vdd} v(xdut.xarr.xr8_c12.q)=0 v(xdut.xarr.xr8_c13.qb)={vdd} v(xdut.xarr.xr8_c13.q)=0 v(xdut.xarr.xr8_c14.q)={vdd} v(xdut.xarr.xr8_c14.qb)=0 v(xdut.xarr.xr8_c15.q)={vdd} v(xdut.xarr.xr8_c15.qb)=0
.ic v(xdut.xarr.xr9_c0.qb)={vdd} v(xdut.xarr.xr9_c0.q)=0 v(xdut.xarr.xr9_c1.q)={vdd} v(xdut.xarr.xr9_c1.qb)=0 v(xdut.xarr.xr9_c2.q)={vdd} v(xdut.xarr.xr9_c2.qb)=0 v(xdut.xarr.xr9_c3.q)={vdd} v(xdut.xarr.xr9_c3.qb)=0 v(xdut.xarr.xr9_c4.q)={vdd} v(xdut.xarr.xr9_c4.qb)=0 v(xdut.xarr.xr9_c5.qb)={vdd} v(xdut.xarr.xr9_c5.q)=0 v(xdut.xarr.xr9_c6.qb)={vdd} v(xdut.xarr.xr9_c6.q)=0 v(xdut.xarr.xr9_c7.qb)={vdd} v(xdut.xarr.xr9_c7.q)=0 v(xdut.xarr.xr9_c8.qb)={vdd} v(xdut.xarr.xr9_c8.q)=0 v(xdut.xarr.xr9_c9.qb)={vdd} v(xdut.xarr.xr9_c9.q)=0 v(xdut.xarr.xr9_c10.q)={vdd} v(xdut.xarr.xr9_c10.qb)=0 v(xdut.xarr.xr9_c11.q)={vdd} v(xdut.xarr.xr9_c11.qb)=0 v(xdut.xarr.xr9_c12.qb)={vdd} v(xdut.xarr.xr9_c12.q)=0 v(xdut.xarr.xr9_c13.qb)={vdd} v(xdut.xarr.xr9_c13.q)=0 v(xdut.xarr.xr9_c14.q)={vdd} v(xdut.xarr.xr9_c14.qb)=0 v(xdut.xarr.xr9_c15.q)={vdd} v(xdut.xarr.xr9_c15.qb)=0
.ic v(xdut.xarr.xr10_c0.qb)={vdd} v(xdut.xarr.xr10_c0.q)=0 v(xdut.xarr.xr10_c1.q)={vdd} v(xdut.xarr.xr10_c1.qb)=0 v(xdut.xarr.xr10_c2.qb)={vdd} v(xdut.xarr.xr10_c2.q)=0 v(xdut.xarr.xr10_c3.qb)={vdd} v(xdut.xarr.xr10_c3.q)=0 v(xdut.xarr.xr10_c4.qb)={vdd} v(xdut.xarr.xr10_c4.q)=0 v(xdut.xarr.xr10_c5.q)={vdd} v(xdut.xarr.xr10_c5.qb)=0 v(xdut.xarr.xr10_c6.qb)={vdd} v(xdut.xarr.xr10_c6.q)=0 v(xdut.xarr.xr10_c7.q)={vdd} v(xdut.xarr.xr10_c7.qb)=0 v(xdut.xarr.xr10_c8.qb)={vdd} v(xdut.xarr.xr10_c8.q)=0 v(xdut.xarr.xr10_c9.q)={vdd} v(xdut.xarr.xr10_c9.qb)=0 v(xdut.xarr.xr10_c10.q)={vdd} v(xdut.xarr.xr10_c10.qb)=0 v(xdut.xarr.xr10_c11.qb)={vdd} v(xdut.xarr.xr10_c11.q)=0 v(xdut.xarr.xr10_c12.qb)={vdd} v(xdut.xarr.xr10_c12.q)=0 v(xdut.xarr.xr10_c13.qb)={vdd} v(xdut.xarr.xr10_c13.q)=0 v(xdut.xarr.xr10_c14.q)={vdd} v(xdut.xarr.xr10_c14.qb)=0 v(xdut.xarr.xr10_c15.q)={vdd} v(xdut.xarr.xr10_c15.qb)=0
.ic v(xdut.xarr.xr11_c0.qb)={vdd} v(xdut.xarr.xr11_c0.q)=0 v(xdut.xarr.xr11_c1.q)={vdd} v(xdut.xarr.xr11_c1.qb)=0 v(xdut.xarr.xr11_c2.q)={vdd} v(xdut.xarr.xr11_c2.qb)=0 v(xdut.xarr.xr11_c3.q)={vdd} v(xdut.xarr.xr11_c3.qb)=0 v(xdut.xarr.xr11_c4.qb)={vdd} v(xdut.xarr.xr11_c4.q)=0 v(xdut.xarr.xr11_c5.q)={vdd} v(xdut.xarr.xr11_c5.qb)=0 v(xdut.xarr.xr11_c6.q)={vdd} v(xdut.xarr.xr11_c6.qb)=0 v(xdut.xarr.xr11_c7.qb)={vdd} v(xdut.xarr.xr11_c7.q)=0 v(xdut.xarr.xr11_c8.q)={vdd} v(xdut.xarr.xr11_c8.qb)=0 v(xdut.xarr.xr11_c9.q)={vdd} v(xdut.xarr.xr11_c9.qb)=0 v(xdut.xarr.xr11_c10.qb)={vdd} v(xdut.xarr.xr11_c10.q)=0 v(xdut.xarr.xr11_c11.qb)={vdd} v(xdut.xarr.xr11_c11.q)=0 v(xdut.xarr.xr11_c12.qb)={vdd} v(xdut.xarr.xr11_c12.q)=0 v(xdut.xarr.xr11_c13.qb)={vdd} v(xdut.xarr.xr11_c13.q)=0 v(xdut.xarr.xr11_c14.q)={vdd} v(xdut.xarr.xr11_c14.qb)=0 v(xdut.xarr.xr11_c15.q)={vdd} v(xdut.xarr.xr11_c15.qb)=0
.ic v(xdut.xarr.xr12_c0.qb)={vdd} v(xdut.xarr.xr12_c0.q)=0 v(xdut.xarr.xr12_c1.q)={vdd} v(xdut.xarr.xr12_c1.qb)=0 v(xdut.xarr.xr12_c2.qb)={vdd} v(xdut.xarr.xr12_c2.q)=0 v(xdut.xarr.xr12_c3.qb)={vdd} v(xdut.xarr.xr12_c3.q)=0 v(xdut.xarr.xr12_c4.q)={vdd} v(xdut.xarr.xr12_c4.qb)=0 v(xdut.xarr.xr12_c5.qb)={vdd} v(xdut.xarr.xr12_c5.q)=0 v(xdut.xarr.xr12_c6.qb)={vdd} v(xdut.xarr.xr12_c6.q)=0 v(xdut.xarr.xr12_c7.qb)={vdd} v(xdut.xarr.xr12_c7.q)=0 v(xdut.xarr.xr12_c8.q)={vdd} v(xdut.xarr.xr12_c8.qb)=0 v(xdut.xarr.xr12_c9.q)={vdd} v(xdut.xarr.xr12_c9.qb)=0 v(xdut.xarr.xr12_c10.qb)={vdd} v(xdut.xarr.xr12_c10.q)=0 v(xdut.xarr.xr12_c11.qb)={vdd} v(xdut.xarr.xr12_c11.q)=0 v(xdut.xarr.xr12_c12.qb)={vdd} v(xdut.xarr.xr12_c12.q)=0 v(xdut.xarr.xr12_c13.qb)={vdd} v(xdut.xarr.xr12_c13.q)=0 v(xdut.xarr.xr12_c14.q)={vdd} v(xdut.xarr.xr12_c14.qb)=0 v(xdut.xarr.xr12_c15.q)={vdd} v(xdut.xarr.xr12_c15.qb)=0
.ic v(xdut.xarr.xr13_c0.qb)={vdd} v(xdut.xarr.xr13_c0.q)=0 v(xdut.xarr.xr13_c1.q)={vdd} v(xdut.xarr.xr13_c1.qb)=0 v(xdut.xarr.xr13_c2.q)={vdd} v(xdut.xarr.xr13_c2.qb)=0 v(xdut.xarr.xr13_c3.q)={vdd} v(xdut.xarr.xr13_c3.qb)=0 v(xdut.xarr.xr13_c4.q)={vdd} v(xdut.xarr.xr13_c4.qb)=0 v(xdut.xarr.xr13_c5.qb)={vdd} v(xdut.xarr.xr13_c5.q)=0 v(xdut.xarr.xr13_c6.q)={vdd} v(xdut.xarr.xr13_c6.qb)=0 v(xdut.xarr.xr13_c7.q)={vdd} v(xdut.xarr.xr13_c7.qb)=0 v(xdut.xarr.xr13_c8.qb)={vdd} v(xdut.xarr.xr13_c8.q)=0 v(xdut.xarr.xr13_c9.qb)={vdd} v(xdut.xarr.xr13_c9.q)=0 v(xdut.xarr.xr13_c10.qb)={vdd} v(xdut.xarr.xr13_c10.q)=0 v(xdut.xarr.xr13_c11.qb)={vdd} v(xdut.xarr.xr13_c11.q)=0 v(xdut.xarr.xr13_c12.qb)={vdd} v(xdut.xarr.xr13_c12.q)=0 v(xdut.xarr.xr13_c13.qb)={vdd} v(xdut.xarr.xr13_c13.q)=0 v(xdut.xarr.xr13_c14.q)={vdd} v(xdut.xarr.xr13_c14.qb)=0 v(xdut.xarr.xr13_c15.q)={vdd} v(xdut.xarr.xr13_c15.qb)=0
.ic v(xdut.xarr.xr14_c0.qb)={vdd} v(xdut.xarr.xr14_c0.q)=0 v(xdut.xarr.xr14_c1.q)={vdd} v(xdut.xarr.xr14_c1.qb)=0 v(xdut.xarr.xr14_c2.qb)={vdd} v(xdut.xarr.xr14_c2.q)=0 v(xdut.xarr.xr14_c3.qb)={vdd} v(xdut.xarr.xr14_c3.q)=0 v(xdut.xarr.xr14_c4.qb)={vdd} v(xdut.xarr.xr14_c4.q)=0 v(xdut.xarr.xr14_c5.q)={vdd} v(xdut.xarr.xr14_c5.qb)=0 v(xdut.xarr.xr14_c6.q)={vdd} v(xdut.xarr.xr14_c6.qb)=0 v(xdut.xarr.xr14_c7.qb)={vdd} v(xdut.xarr.xr14_c7.q)=0 v(xdut.xarr.xr14_c8.qb)={vdd} v(xdut.xarr.xr14_c8.q)=0 v(xdut.xarr.xr14_c9.qb)={vdd} v(xdut.xarr.xr14_c9.q)=0 v(xdut.xarr.xr14_c10.qb)={vdd} v(xdut.xarr.xr14_c10.q)=0 v(xdut.xarr.xr14_c11.qb)={vdd} v(xdut.xarr.xr14_c11.q)=0 v(xdut.xarr.xr14_c12.qb)={vdd} v(xdut.xarr.xr14_c12.q)=0 v(xdut.xarr.xr14_c13.qb)={vdd} v(xdut.xarr.xr14_c13.q)=0 v(xdut.xarr.xr14_c14.q)={vdd} v(xdut.xarr.xr14_c14.qb)=0 v(xdut.xarr.xr14_c15.q)={vdd} v(xdut.xarr.xr14_c15.qb)=0
.ic v(xdut.xarr.xr15_c0.qb)={vdd} v(xdut.xarr.xr15_c0.q)=0 v(xdut.xarr.xr15_c1.q)={vdd} v(xdut.xarr.xr15_c1.qb)=0 v(xdut.xarr.xr15_c2.q)={vdd} v(xdut.xarr.xr15_c2.qb)=0 v(xdut.xarr.xr15_c3.q)={vdd} v(xdut.xarr.xr15_c3.qb)=0 v(xdut.xarr.xr15_c4.qb)={vdd} v(xdut.xarr.xr15_c4.q)=0 v(xdut.xarr.xr15_c5.q)={vdd} v(xdut.xarr.xr15_c5.qb)=0 v(xdut.xarr.xr15_c6.qb)={vdd} v(xdut.xarr.xr15_c6.q)=0 v(xdut.xarr.xr15_c7.q)={vdd} v(xdut.xarr.xr15_c7.qb)=0 v(xdut.xarr.xr15_c8.qb)={vdd} v(xdut.xarr.xr15_c8.q)=0 v(xdut.xarr.xr15_c9.q)={vdd} v(xdut.xarr.xr15_c9.qb)=0 v(xdut.xarr.xr15_c10.qb)={vdd} v(xdut.xarr.xr15_c10.q)=0 v(xdut.xarr.xr15_c11.q)={vdd} v(xdut.xarr.xr15_c11.qb)=0 v(xdut.xarr.xr15_c12.qb)={vdd} v(xdut.xarr.xr15_c12.q)=0 v(xdut.xarr.xr15_c13.q)={vdd} v(xdut.xarr.xr15_c13.qb)=0 v(xdut.xarr.xr15_c14.q)={vdd} v(xdut.xarr.xr15_c14.qb)=0 v(xdut.xarr.xr15_c15.qb)={vdd} v(xdut.xarr.xr15_c15.q)=0
.ic v(xdut.xout0.qa)=0 v(xdut.xout0.qb)={vdd} v(xdut.xout1.qa)=0 v(xdut.xout1.qb)={vdd} v(xdut.xout2.qa)={vdd} v(xdut.xout2.qb)=0 v(xdut.xout3.qa)={vdd} v(xdut.xout3.qb)=0 v(xdut.xout4.qa)={vdd} v(xdut.xout4.qb)=0 v(xdut.xout5.qa)=0 v(xdut.xout5.qb)={vdd} v(xdut.xout6.qa)={vdd} v(xdut.xout6.qb)=0 v(xdut.xout7.qa)={vdd} v(xdut.xout7.qb)=0

.save v(clk) v(vdd) i(vmacro) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wle) v(xdut.sae) v(xdut.pcb) v(xdut.wl0) v(xdut.wl1) v(xdut.dl0) v(xdut.dlb0) v(xdut.y0) v(xdut.yb0)
.tran 50p 322.5n 0 0.5n
.control
set filetype=binary
run
write array.raw v(clk) v(vdd) i(vmacro) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wle) v(xdut.sae) v(xdut.pcb) v(xdut.wl0) v(xdut.wl1) v(xdut.dl0) v(xdut.dlb0) v(xdut.y0) v(xdut.yb0)
rusage time
.endc
.end
