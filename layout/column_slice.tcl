# column slice: two precharges, the 2:1 mux and the sense amplifier
# run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column_slice.tcl

set out build/layout
file mkdir $out
snap internal
drc off

proc um {v} { return [format "%.3fum" $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.2}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# via1 with its m1 and m2 stretched along dir (v on a drain strip, h on a gate pad)
proc via1 {x y {dir v}} {
    set hx [expr {$dir eq "v" ? 0.13 : 0.18}]
    set hy [expr {$dir eq "v" ? 0.18 : 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}
proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc via12 {x y {dir v}} {
    via1 $x $y $dir
    via2 $x $y
}
proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

# One generator cell per instance, placed with the centre of its gates at x y.
# Returns the heights of its top and bottom gate pads, found in the drawn cell,
# because a device with one gate contact is not centred on its gate.
proc device {name kind w l nf x y {extra {}}} {
    set params [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
        [list w $w l $l nf $nf guard 0] $extra]
    load $name -silent
    sky130::sky130_fd_pr__${kind}_01v8_draw $params
    set unit [expr {1.0 / [lindex [box values 0 0 1um 1um; box values] 2]}]
    box values -100um -100um 100um 100um
    select area [expr {$kind eq "pfet" ? "pmos" : "nmos"}]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    box values -100um -100um 100um 100um
    select area pc
    lassign [select bbox] p1 p2 p3 p4
    select clear
    load column_slice -silent
    box values [um $x] [um $y] [um $x] [um $y]
    set gx [expr {($x1 + $x2) / 2}]
    set gy [expr {($y1 + $y2) / 2}]
    getcell $name 0 child $gx $gy
    set top [expr {$y + ($p4 - 0.085 / $unit - $gy) * $unit}]
    set bottom [expr {$y + ($p2 + 0.085 / $unit - $gy) * $unit}]
    return [list $top $bottom]
}

# gate i of a device centred on x
proc gatex {x l nf i} { return [expr {$x + ($i - ($nf - 1) / 2.0) * ($l + 0.29)}] }

# gate pad at x y up to the metal 3 trunk at xt
proc gate_to_trunk {x y xt} {
    via1 $x $y h
    hwire m2 $y $x $xt
    via2 $xt $y
}

# two gates on one pad row, each to the other side's trunk; the second climbs a
# stub so that the two metal 2 runs cross on different rows
proc crossed_gates {xa xb pad ta tb} {
    gate_to_trunk $xa $pad $ta
    set stub [expr {$pad + 0.5}]
    vwire m1 $xb $pad $stub 0.26
    gate_to_trunk $xb $stub $tb
}

# tap rail with an m1 strap, kind p (substrate) or n (well)
proc rail {kind yc x1 x2} {
    rect m1 $x1 [expr {$yc - 0.24}] $x2 [expr {$yc + 0.24}]
    set c1 [expr {$x1 + 0.4}]
    set c2 [expr {$x2 - 0.4}]
    rect ${kind}sd [expr {$c1 - 0.12}] [expr {$yc - 0.125}] [expr {$c2 + 0.12}] [expr {$yc + 0.125}]
    rect ${kind}sc $c1 [expr {$yc - 0.085}] $c2 [expr {$yc + 0.085}]
    rect li [expr {$c1 - 0.08}] [expr {$yc - 0.085}] [expr {$c2 + 0.08}] [expr {$yc + 0.085}]
    rect mcon $c1 [expr {$yc - 0.085}] $c2 [expr {$yc + 0.085}]
}

proc pin {name layer x y} {
    box values [um [expr {$x - 0.07}]] [um [expr {$y - 0.07}]] [um [expr {$x + 0.07}]] [um [expr {$y + 0.07}]]
    paint $layer
    label $name c $layer
    port make
}

load column_slice -silent

set width 7.0
set height 31.0
set xc [expr {$width / 2.0}]

# trunks on m3
set x_sae_d 0.4
set x_dl 1.8
set x_y [expr {$xc - 0.79}]
set x_cs $xc
set x_yb [expr {$xc + 0.79}]
set x_dlb [expr {$width - $x_dl}]
set x_sae 6.6

set top {topc 1 botc 0}
set bottom {topc 0 botc 1}

# power rails and edge straps
rail n 0.35 0 6.5
rail n 7.45 0 4.95
rail p 8.25 0.5 $width
rail p 11.95 0.5 $width
rail p 22.9 3.0 $width
rect m1 0.5 22.66 3.0 23.14
rail n 30.6 0 6.5
rect m1 0 0 0.25 $height
rect m1 6.75 8.0 $width 23.2
rect nwell 0 0 $width 7.76
rect nwell 0 26.975 $width $height

# pmos latch, mirrored about the axis
set padl [lindex [device sa_m3 pfet 4 0.15 1 [expr {$x_y - 0.22}] 3.1 $top] 0]
device sa_m4 pfet 4 0.15 1 [expr {$x_yb + 0.22}] 3.1 $top
foreach x [list [expr {$x_y - 0.44}] [expr {$x_yb + 0.44}]] {
    vwire m1 $x 0.35 3.1 0.23
}
via12 $x_y 4.2
via12 $x_yb 4.2
crossed_gates [expr {$x_y - 0.22}] [expr {$x_yb + 0.22}] $padl $x_yb $x_y

# reset and equalizer row, gates joined on li
set extra [concat $top {viagate 0}]
set padr [lindex [device sa_m5 pfet 0.42 0.15 1 [expr {$x_y - 0.22}] 6.48 $extra] 0]
device sa_m7 pfet 0.42 0.15 1 $xc 6.48 $extra
device sa_m6 pfet 0.42 0.15 1 [expr {$x_yb + 0.22}] 6.48 $extra
rect li [expr {$x_y - 0.5}] [expr {$padr - 0.085}] [expr {$x_yb + 0.96}] [expr {$padr + 0.085}]
mcon [expr {$x_yb + 0.96}] $padr
hwire m1 $padr [expr {$x_yb + 0.96}] $x_sae 0.23
via12 $x_sae $padr h
foreach x [list [expr {$x_y - 0.44}] [expr {$x_yb + 0.44}]] {
    vwire m1 $x 6.48 7.45 0.23
}
via12 $x_y 6.48
via12 $x_yb 6.48
via1 [expr {$xc - 0.22}] 6.48
via1 [expr {$xc + 0.22}] 6.48
hwire m2 6.48 $x_y [expr {$xc - 0.22}]
hwire m2 6.48 $x_yb [expr {$xc + 0.22}]

# completion latch, mirrored about the axis
set pad10 [lindex [device sa_m10 nfet 1 0.5 2 $xc 9.45 $top] 0]
via12 $x_y 9.7
via12 $x_yb 9.7
set g0 [gatex $xc 0.5 2 0]
set g1 [gatex $xc 0.5 2 1]
crossed_gates $g0 $g1 $pad10 $x_yb $x_y
set pad18 [lindex [device sa_m18 nfet 1.5 0.15 1 6.1 9.7 $top] 0]
via1 $xc 9.25
hwire m2 9.25 [expr {2 * $xc - 4.88}] 4.88
vwire m1 6.32 8.25 9.7 0.23

# The completion switch sits at the left edge beside the second delay stage,
# split in two to fit, so that the delayed enable is a short local net. Its
# source runs back over the row to the sae switch, which has pulled it low by then.
set pad15 [lindex [device sa_m15 pfet 0.84 0.35 1 1.27 6.35 $bottom] 1]
set pad16 [lindex [device sa_m16 nfet 0.42 0.35 1 1.27 9.0 $top] 0]
set pad12 [lindex [device sa_m12a nfet 1 0.15 1 0.8 10.9 $bottom] 1]
device sa_m12b nfet 1 0.15 1 1.8 10.9 $bottom
vwire m1 0.875 6.35 7.45 0.23
vwire m1 0.875 8.25 9.0 0.23

# delayed enable, the switch halves joined on poly
rect poly 0.8 [expr {$pad12 - 0.14}] 1.8 [expr {$pad12 + 0.14}]
rect m1 1.62 [expr {$pad12 - 0.13}] 1.98 [expr {$pad12 + 0.13}]
via1 1.665 6.35
via1 1.665 9.0
vwire m2 1.6 6.35 $pad12
via1 0.8 $pad12 h
hwire m2 $pad12 0.8 1.6

# lat on the outer strips, lat_a on the inner ones
via1 0.58 10.6
via1 2.02 10.6
hwire m2 10.6 0.58 2.1
vwire m2 2.1 9.25 10.6
hwire m1 11.15 1.02 1.58 0.23
via1 1.3 11.15 h
hwire m2 11.25 1.3 5.3
vwire m2 5.3 9.6 11.25
via1 5.3 9.6
hwire m1 9.6 5.3 5.88 0.23

# first stage output from the trunk
foreach y [list $pad15 $pad16] {
    via1 1.12 $y h
    hwire m2 $y 1.12 $x_sae_d
    via2 $x_sae_d $y
}
via1 6.1 $pad18 h
hwire m2 $pad18 6.1 $x_sae
via2 $x_sae $pad18

# input pair, a 2 x 2 cross on a shared source with dummies at the row ends
# both rows 4.99 um from the nearest nwell edge, the latch well below and the
# delay well above
set dummy_x [list [expr {$xc - 1.745}] [expr {$xc + 1.745}]]
set padlow [lindex [device sa_pair_low nfet 1.5 0.5 2 $xc 13.5 $top] 0]
set padhigh [lindex [device sa_pair_high nfet 1.5 0.5 2 $xc 16.3 $top] 0]
foreach x $dummy_x side {left right} {
    device sa_dummy_low_$side nfet 1.5 0.5 1 $x 13.5 $top
    device sa_dummy_high_$side nfet 1.5 0.5 1 $x 16.3 $top
    rect m1 [expr {$x - 0.51}] 11.95 [expr {$x + 0.51}] [expr {$padhigh + 0.115}]
}
via12 $x_cs 13.5
via12 $x_cs 16.3
via12 $x_y 16.3
via12 $x_yb 16.3
via1 $x_yb 13.95
hwire m2 13.95 $x_yb $x_y
via2 $x_y 13.95
via1 $x_y 13.05
hwire m2 13.05 $x_y $x_yb
via2 $x_yb 13.05
gate_to_trunk $g0 $padhigh $x_dl
gate_to_trunk $g1 $padhigh $x_dlb
crossed_gates $g0 $g1 $padlow $x_dlb $x_dl

# tail switch and source
set pad9 [lindex [device sa_m9 nfet 2 0.15 1 3.72 19.3 $bottom] 1]
set pad8 [lindex [device sa_m8 nfet 4 0.5 1 4.895 20.3 $bottom] 1]
via12 $x_cs 19.0
hwire m1 19.8 3.94 4.5 0.23
vwire m1 5.29 20.3 22.9 0.23
via1 3.72 $pad9 h

# sae runs on to the mirror of its trunk so that dl and dlb cross it alike
hwire m2 $pad9 $x_sae_d $x_sae
via2 $x_sae $pad9

# first stage of the sense enable delay, nmos below the vss rail
set pad14 [lindex [device sa_m14 nfet 0.42 0.15 1 2.445 20.61 [concat $bottom {viagate 0}]] 1]
vwire m1 2.225 20.61 22.9 0.23
rect li 2.445 [expr {$pad14 - 0.085}] 3.07 [expr {$pad14 + 0.085}]
mcon 3.07 $pad14
via1 3.07 $pad14
vwire m2 3.07 $pad9 $pad14
vwire m1 2.665 19.84 20.61 0.23
hwire m1 19.84 0.575 2.665 0.23
via1 0.575 19.84
hwire m2 19.84 0.575 $x_sae_d
via2 $x_sae_d 19.84

# The pmos sits in a well under the vss rail, whose lower edge is as far above
# the pair's upper row as the latch's well is below the lower row. A well any
# nearer the pair would shift one row's threshold and not the other's.
rect nwell 0 22.04 2.99 23.08
device sa_m13 pfet 0.42 0.15 1 1.5 22.56 {topc 0 botc 0 viasrc 0 viadrn 0}

# gate from the nmos on poly, drain on li
rect poly 2.37 20.9 2.52 22.05
rect poly 1.425 21.9 2.52 22.05
rect poly 1.425 21.9 1.575 22.25
rect li 2.58 20.61 2.75 22.645
rect li 1.635 22.475 2.75 22.645

# well tap and source to the vdd strap
rect nsd 0.38 22.435 0.86 22.685
rect nsc 0.5 22.475 0.74 22.645
rect li 0.04 22.475 1.365 22.645
mcon 0.125 22.56

# vss plates under the pair's input trunks, across the delay
foreach x [list $x_dl $x_dlb] {
    rect m2 [expr {$x - 0.25}] 18.3 [expr {$x + 0.25}] 22.9
    via1 $x 22.9
}

# trunks
vwire m3 $x_sae_d $pad15 19.84 0.3
vwire m3 $x_y 4.2 16.3 0.38
vwire m3 $x_yb 4.2 16.3 0.38
vwire m3 $x_cs 13.5 19.0 0.38
vwire m3 $x_sae $padr $pad9 0.38

# vss shields between the trunks of the pair's nodes and the timing nets
foreach x [list 1.98 [expr {$width - 1.98}]] {
    vwire m3 $x 4.0 11.95 0.38
    via12 $x 8.25
    via12 $x 11.95
}
foreach x [list 1.1 [expr {$width - 1.1}]] {
    vwire m3 $x 11.95 22.9 0.38
    via12 $x 11.95
    via12 $x 22.9
}

# mux: nmos row with pads on top, pmos row with pads below
set y_dl 23.7
set y_dlb 24.3
set ybus [lindex [device mux_n0 nfet 1 0.15 1 0.88 25.5 $top] 0]
device mux_n1 nfet 1 0.15 1 2.32 25.5 $top
device mux_n2 nfet 1 0.15 1 4.38 25.5 $top
device mux_n3 nfet 1 0.15 1 5.82 25.5 $top
set ya [expr {$ybus + 0.9}]
set ymid [expr {$ybus + 0.45}]
set yp [expr {$ya + 0.82}]
device mux_p0 pfet 1 0.15 1 0.88 $yp $bottom
device mux_p1 pfet 1 0.15 1 2.32 $yp $bottom
device mux_p2 pfet 1 0.15 1 4.38 $yp $bottom
device mux_p3 pfet 1 0.15 1 5.82 $yp $bottom

# sel crosses from the pmos row's left half to the nmos row's right half on m1,
# sel_b the other way, dipping to li under sel's jog
hwire m1 $ya 0.74 3.3 0.23
vwire m1 3.3 $ya $ybus 0.23
hwire m1 $ybus 3.3 5.96 0.23
hwire m1 $ya 3.72 5.96 0.23
vwire m1 3.72 $ya $ymid 0.23
mcon 3.72 $ymid
rect li 2.88 [expr {$ymid - 0.085}] 3.72 [expr {$ymid + 0.085}]
mcon 2.88 $ymid
vwire m1 2.88 $ymid $ybus 0.23
hwire m1 $ybus 0.74 2.88 0.23

foreach x {0.66 4.16} {
    via12 $x 25.5
    via12 $x $yp
    vwire m3 $x $yp $y_dl 0.38
    via2 $x $y_dl
}
foreach x {2.54 6.04} {
    via12 $x 25.5
    via12 $x $yp
    vwire m3 $x $yp $y_dlb 0.38
    via2 $x $y_dlb
}
hwire m2 $y_dl 0.66 4.16
hwire m2 $y_dlb 2.54 6.04
via2 $x_dl $y_dl
via2 $x_dlb $y_dlb
vwire m3 $x_dl $y_dl [expr {$padlow + 0.5}] 0.38
vwire m3 $x_dlb $y_dlb $padlow 0.38

# precharge row, pads below on one pcb bar
set ypc [expr {$yp + 0.5 + 0.505}]
foreach column {0 1} {
    set x0 [expr {$column * $xc}]
    device pre${column}_m1 pfet 0.6 0.15 1 [expr {$x0 + 0.6}] [expr {$ypc + 0.62}] $bottom
    device pre${column}_m3 pfet 0.42 0.15 1 [expr {$x0 + 1.6}] [expr {$ypc + 0.53}] $bottom
    device pre${column}_m2 pfet 0.6 0.15 1 [expr {$x0 + 2.6}] [expr {$ypc + 0.62}] $bottom
    set ystrip [expr {$ypc + 0.53}]
    via1 [expr {$x0 + 0.82}] $ystrip
    via1 [expr {$x0 + 1.38}] $ystrip
    via1 [expr {$x0 + 1.82}] $ystrip
    via1 [expr {$x0 + 2.38}] $ystrip
    rect m2 [expr {$x0 + 0.69}] [expr {$ystrip - 0.18}] [expr {$x0 + 1.51}] [expr {$ystrip + 0.18}]
    rect m2 [expr {$x0 + 1.69}] [expr {$ystrip - 0.18}] [expr {$x0 + 2.51}] [expr {$ystrip + 0.18}]
    foreach x [list [expr {$x0 + 0.38}] [expr {$x0 + 2.82}]] {
        vwire m1 $x $ystrip 30.6 0.23
    }

    # bitlines down to the mux
    foreach x [list [expr {$x0 + 1.1}] [expr {$x0 + 2.1}]] {
        vwire m2 $x 25.5 [expr {$height - 0.1}] 0.2
        via1 $x 25.5
        via1 $x $yp
    }
}
hwire m1 $ypc 0.6 6.1 0.26
rect m1 0.2 [expr {$ypc + 0.32}] 0.4 30.6

# ports
pin bl0 m2 1.1 [expr {$height - 0.1}]
pin blb0 m2 2.1 [expr {$height - 0.1}]
pin bl1 m2 4.6 [expr {$height - 0.1}]
pin blb1 m2 5.6 [expr {$height - 0.1}]
pin dl m2 1.2 $y_dl
pin dlb m2 5.8 $y_dlb
pin pcb m1 3.5 $ypc
pin sel m1 1.5 $ya
pin sel_b m1 1.5 $ybus
pin sae m3 $x_sae 12.0
pin vbias m1 4.895 $pad8
pin y m3 $x_y 12.0
pin yb m3 $x_yb 12.0
pin vdd m1 3.0 30.6
pin vss m1 3.0 22.9

select top cell
drc on
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        puts "drc: $why: $b"
        incr count
    }
}

gds write $out/column_slice.gds
if {$count > 0} {
    puts stderr "$count drc errors in column_slice"
    exit 1
}
quit -noprompt
