# Second-integrator switches

load sw2
box values 0um 0um 0um 0um

# Cell outline and placement grid
set width 80.0
set height 81.0
set axis 57.0
set nrow 5.5
set prow 18.0
set track {aip 9.5 bip 10.5 aop 11.5 bop 12.5 sum 13.5 outp 14.5 outn 15.5}
set vias {}
set lanes [dict create]

source layout/switches.tcl

# Strap half-widths on Metal3 by device width: a 1 um device has room for
# two narrow straps only if they leave its columns in opposite directions
proc halfwidth {w} {
    if {$w >= 4} {return 0.25}
    if {$w >= 2} {return 0.2}
    return 0.14
}

# Place a MOS switch; each strap is {net offset xend} and starts at its columns
proc mos {name def x y w nf lane outer inner} {
    place $def $name $x [hy $y]
    set pitch 0.51
    set half [halfwidth $w]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + $k * $pitch - $nf * $pitch / 2.0}]
    }

    # Outer columns (and the only left one of a single finger) on the first strap
    lassign $outer net offset xend
    set cols [expr {$nf == 1 ? [list [lindex $columns 0]] : [list [lindex $columns 0] [lindex $columns end]]}]
    foreach col $cols {hvia via2 $col [expr {$y + $offset}]}
    set xs [concat $cols $xend]
    hrect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y + $offset - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + $offset + $half}]
    lassign $inner net offset xend
    set col [lindex $columns 1]
    hvia via2 $col [expr {$y + $offset}]
    if {$nf == 1} {
        set xs [list [expr {$col - 0.15}] [expr {$xend + 0.15}]]
    } else {
        set xs [list [expr {[lindex $columns 0] - 0.15}] [expr {[lindex $columns end] + 0.15}] $xend]
    }
    hrect m3 [tcl::mathfunc::min {*}$xs] [expr {$y + $offset - $half}] \
        [tcl::mathfunc::max {*}$xs] [expr {$y + $offset + $half}]

    # Gate out on Metal2; the inner gate pad gets Metal2 for its minimum area
    set gate [expr {$y + $w / 2.0 + 0.22}]
    set inner [expr {$y - $w / 2.0 - 0.22}]
    hrect m2 [expr {$x - 0.4}] [expr {$inner - 0.1}] [expr {$x + 0.4}] [expr {$inner + 0.1}]
    gate $x $gate $lane
}

# Run a gate strap out on Metal2 to its clock lane
proc gate {x y lane} {
    set end [expr {$lane > $x ? $lane + 0.25 : $lane - 0.25}]
    hrect m2 $x [expr {$y - 0.1}] $end [expr {$y + 0.1}]
    hrect m3 [expr {$lane - 0.2}] [expr {$y - 0.2}] [expr {$lane + 0.2}] [expr {$y + 0.2}]
    hvia via2 $lane $y
    hvia via3 $lane $y
    dict lappend ::lanes $lane [hy $y]
}

proc strap {x1 x2 y {half 0.25}} {
    hrect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Vertical Metal4 link with a via at each listed height
proc riser {x ys} {
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m4 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 0.25}]
    foreach y $ys {via via3 $x $y}
}
proc hriser {x ys} {
    set global {}
    foreach y $ys {lappend global [hy $y]}
    riser $x $global
}

# Device definitions
set n4x2 [device sg13_lv_nmos {w 4 l 0.13 nf 2 conn_gates 1}]
set p4x2 [device sg13_lv_pmos {w 4 l 0.13 nf 2 conn_gates 1}]
set n4x1 [device sg13_lv_nmos {w 4 l 0.13 nf 1}]
set p4x1 [device sg13_lv_pmos {w 4 l 0.13 nf 1}]
set n2x1 [device sg13_lv_nmos {w 2 l 0.13 nf 1}]
set p2x1 [device sg13_lv_pmos {w 2 l 0.13 nf 1}]
set n1x1 [device sg13_lv_nmos {w 1 l 0.13 nf 1}]

# Draw one half: the p half above the axis, the n half mirrored below it
proc half {sgn suffix input dac} {
    global n4x2 p4x2 n4x1 p4x1 n2x1 p2x1 n1x1 nrow prow track
    set ::side $sgn
    lassign $dac nname ngate pname pgate
    foreach net {aip bip aop bop sum} {set t($net) [dict get $track $net]}
    set n4 [expr {$nrow + 1.0}]
    set p4 [expr {$prow + 1.0}]

    # Cs2a sampling gate from x1
    mos MAN$suffix $n4x2 5 $nrow 4 2 10 {aip 1.0 8.4} {x1 -1.0 0}
    mos MAP$suffix $p4x2 5 $prow 4 2 11.5 {aip 1.0 8.4} {x1 -1.0 1.3}
    hriser 1.5 [list [expr {$nrow - 1.0}] [expr {$prow - 1.0}]]
    hriser 8.2 [list $n4 $t(aip) $p4]

    # Cs2b plate to vcm in PHI1
    mos MBMN$suffix $n4x1 15 $nrow 4 1 10 {bip 1.0 17.4} {vcm -1.0 16.2}
    mos MBMP$suffix $p4x1 15 $prow 4 1 11.5 {bip 1.0 17.4} {vcm -1.0 16.2}
    hriser 17.2 [list $n4 $t(bip) $p4]

    # Reference switches of the Cs2b DAC
    mos $nname $n1x1 24.5 $nrow 1 1 $ngate {bip 0.2 23.1} {VREFN -0.2 26.2}
    mos $pname $p2x1 24.5 $prow 2 1 $pgate {bip 0.45 23.1} {VREFP -0.45 27.4}
    hriser 23.3 [list [expr {$nrow + 0.2}] $t(bip) [expr {$prow + 0.45}]]

    # Cs2a plate to vcmo in PHI2
    mos MAMN$suffix $n4x2 35 $nrow 4 2 39 {aip 1.0 32.8} {vcmo -1.0 37.4}
    mos MAMP$suffix $p4x2 35 $prow 4 2 40.5 {aip 1.0 32.8} {vcmo -1.0 37.4}
    hriser 33.0 [list $n4 $t(aip) $p4]

    # Bottom-plate switches to vcmi and transfer switches to the summing node
    mos MAV$suffix $n2x1 44 $nrow 2 1 46.5 {aop 0.45 42.8} {vcmi -0.45 45.2}
    mos MBV$suffix $n1x1 49 $nrow 1 1 46.5 {vcmi -0.2 48.2} {bop 0.2 50.7}
    hriser 43.0 [list [expr {$nrow + 0.45}] $t(aop)]
    hriser 50.5 [list [expr {$nrow + 0.2}] $t(bop)]
    mos MASU$suffix $n2x1 54 $nrow 2 1 57 {aop 0.45 52.3} {sum -0.45 55.7}
    mos MBSU$suffix $n1x1 60 $nrow 1 1 57 {sum -0.2 58.3} {bop 0.2 61.7}
    hriser 52.5 [list [expr {$nrow + 0.45}] $t(aop)]
    hriser 55.5 [list [expr {$nrow - 0.45}] $t(sum)]
    hriser 58.5 [list [expr {$nrow - 0.2}] $t(sum)]
    hriser 61.5 [list [expr {$nrow + 0.2}] $t(bop)]

    # Summing-node reset switch
    mos MRS$suffix $n1x1 65 $nrow 1 1 68 {sum 0.2 63.3} {vcmi -0.2 66.5}
    hriser 63.5 [list [expr {$nrow + 0.2}] $t(sum)]

    # Plate tracks out to the right edge
    foreach {net x1} {aip 8.0 bip 17.0 aop 42.8 bop 50.3 sum 55.3} {
        strap $x1 $::width $t($net) 0.25
    }
}

half 1 P x1p {MDNP 19.5 MDPP 29.5}
half -1 N x1n {MDPN 21 MDNN 31}
set side 1

# Output reset transmission gate, above the axis only
mos MRN $n4x1 71 $nrow 4 1 68 {outn 1.0 69.3} {outp -1.0 72.7}
mos MRP $p4x1 71 $prow 4 1 74.5 {outn 1.0 69.3} {outp -1.0 72.7}
hriser 69.5 [list [expr {$nrow + 1.0}] [dict get $track outn] [expr {$prow + 1.0}]]
hriser 72.5 [list [expr {$nrow - 1.0}] [dict get $track outp] [expr {$prow - 1.0}]]
strap 69.3 $width [dict get $track outn] 0.25
strap 72.3 $width [dict get $track outp] 0.25

# Ports on the right edge: sw2's own names, the p half on sump
foreach {net y} [list aip 9.5 bip 10.5 aop 11.5 bop 12.5 sump 13.5 outp 14.5 outn 15.5] {
    pin $net m3 [expr {$width - 0.5}] [expr {$axis + $y - 0.25}] $width [expr {$axis + $y + 0.25}]
}
foreach {net y} [list ain 9.5 bin 10.5 aon 11.5 bon 12.5 sumn 13.5] {
    pin $net m3 [expr {$width - 0.5}] [expr {$axis - $y - 0.25}] $width [expr {$axis - $y + 0.25}]
}
pin x1p m3 0 [expr {$axis + $nrow - 1.25}] 0.5 [expr {$axis + $nrow - 0.75}]
pin x1n m3 0 [expr {$axis - $nrow + 0.75}] 0.5 [expr {$axis - $nrow + 1.25}]

# Common-mode input along the axis, with risers from the vcmi straps
rect m3 0 [expr {$axis - 0.3}] 66.8 [expr {$axis + 0.3}]
riser 45.2 [list [expr {$axis - $nrow + 0.45}] $axis [expr {$axis + $nrow - 0.45}]]
riser 48.2 [list [expr {$axis - $nrow + 0.2}] $axis [expr {$axis + $nrow - 0.2}]]
riser 66.5 [list [expr {$axis - $nrow + 0.2}] $axis [expr {$axis + $nrow - 0.2}]]
pin vcmi m3 0 [expr {$axis - 0.3}] 0.5 [expr {$axis + 0.3}]

# References and midpoint from the bottom edge
rect m3 0 4.2 26.5 4.8
rect m3 0 5.7 16.5 6.3
rect m3 0 7.2 27.7 7.8
pin VREFN m3 0 4.2 0.5 4.8
pin vcm m3 0 5.7 0.5 6.3
pin VREFP m3 0 7.2 0.5 7.8
riser 26.2 [list 4.5 [expr {$axis - $nrow + 0.2}] [expr {$axis + $nrow - 0.2}]]
riser 27.4 [list 7.5 [expr {$axis - $prow + 0.45}] [expr {$axis + $prow - 0.45}]]
riser 16.2 [list 6.0 [expr {$axis - $prow + 1.0}] [expr {$axis - $nrow + 1.0}] \
    [expr {$axis + $nrow - 1.0}] [expr {$axis + $prow - 1.0}]]

# Plate drive level from the top edge
riser 37.2 [list [expr {$axis - $prow + 1.0}] [expr {$axis - $nrow + 1.0}] \
    [expr {$axis + $nrow - 1.0}] [expr {$axis + $prow - 1.0}] [expr {$height - 1.5}]]
rect m3 36.9 [expr {$height - 2}] 37.5 $height
pin vcmo m3 36.9 [expr {$height - 0.5}] 37.5 $height

# Supply rails, straps and substrate ties
rect psd 3 0.5 [expr {$width - 3}] 1.5
rect psc 3.2 0.7 [expr {$width - 3.2}] 1.3
rect psd 3.5 [expr {$axis - 0.5}] [expr {$width - 3}] [expr {$axis + 0.5}]
rect psc 3.7 [expr {$axis - 0.3}] [expr {$width - 3.2}] [expr {$axis + 0.3}]
rect nwell 2.5 [expr {$axis + 14}] [expr {$width - 2.5}] $height
rect nwell 2.5 [expr {$axis - 24}] [expr {$width - 4.5}] [expr {$axis - 14}]
rect nsd 3 [expr {$height - 1.5}] [expr {$width - 3}] [expr {$height - 0.5}]
rect nsc 3.2 [expr {$height - 1.3}] [expr {$width - 3.2}] [expr {$height - 0.7}]
rect nsd 3 [expr {$axis - 23.5}] [expr {$width - 5}] [expr {$axis - 22.5}]
rect nsc 3.2 [expr {$axis - 23.3}] [expr {$width - 5.2}] [expr {$axis - 22.7}]
foreach layer {m1 m2} {
    rect $layer 0 0 $width 2
    rect $layer 0 [expr {$height - 2}] $width $height
    rect $layer 0 [expr {$axis - 24}] 2 $height
    rect $layer 0 [expr {$axis - 24}] [expr {$width - 4}] [expr {$axis - 22}]
    rect $layer [expr {$width - 2}] 0 $width [expr {$axis + 0.6}]
}
rect m1 3 [expr {$axis - 0.6}] $width [expr {$axis + 0.6}]
for {set x 0.5} {$x < $width} {set x [expr {$x + 0.6}]} {
    via via1 $x 1.8
    via via1 $x [expr {$height - 1.8}]
    if {$x < $width - 4.5} {via via1 $x [expr {$axis - 22.2}]}
}
for {set y 33.5} {$y < $height - 0.5} {set y [expr {$y + 0.6}]} {
    via via1 1 $y
}
for {set y 0.5} {$y < $axis} {set y [expr {$y + 0.6}]} {
    via via1 [expr {$width - 1}] $y
}
pin VDD m2 40 [expr {$height - 1.5}] 42 [expr {$height - 0.5}]
pin VSS m2 40 0.5 42 1.5

# Clock lanes to the top edge; gate pads closer than a micron are joined
foreach {name x} {p1d 10 p1db 11.5 dn 19.5 dp 21 dpb 29.5 dnb 31 p2d 39 p2db 40.5 p1 46.5 p2 57 rs 68 rsb 74.5} {
    set ys [lsort -real [dict get $lanes $x]]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        if {$high - $low < 1.0} {rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high}
    }
    riser $x [concat $ys [expr {$height - 1.5}]]
    rect m3 [expr {$x - 0.3}] [expr {$height - 2}] [expr {$x + 0.3}] $height
    pin $name m3 [expr {$x - 0.3}] [expr {$height - 0.5}] [expr {$x + 0.3}] $height
}

# Phases that sw2 passes by without using
foreach {name x} {p1b 77.0 p2b 78.2} {
    rect m3 [expr {$x - 0.3}] [expr {$height - 2}] [expr {$x + 0.3}] $height
    pin $name m3 [expr {$x - 0.3}] [expr {$height - 0.5}] [expr {$x + 0.3}] $height
}

# Paint the queued cuts
foreach cut $vias {
    lassign $cut type x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

select top cell
puts "sw2 bounding box: [box values]"
gds write build/layout/sw2.gds
quit -noprompt
