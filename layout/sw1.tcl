# First-integrator switches

load sw1
box values 0um 0um 0um 0um

# Cell outline and placement grid
set width 170.0
set height 81.0
set axis 57.0
set nrow 5.5
set prow 18.0
set track {cip 9.5 cop 10.5 sump 11.5 outp 12.5 outn 13.5}
set vias {}
set lanes [dict create]

source layout/switches.tcl

# Place a MOS switch with its drain and source straps on Metal3
proc mos {name def x y w nf drain source lane} {
    place $def $name $x [hy $y]
    set pitch 0.51
    for {set k 0} {$k <= $nf} {incr k} {
        set col [expr {$x + $k * $pitch - $nf * $pitch / 2.0}]
        if {$k % 2 == 0} {
            hvia via2 $col [expr {$y + $drain}]
        } else {
            hvia via2 $col [expr {$y + $source}]
        }
    }
    set gate [expr {$y + $w / 2.0 + 0.22}]
    set inner [expr {$y - $w / 2.0 - 0.22}]
    if {$nf == 1} {
        hrect m2 [expr {$x - 0.4}] [expr {$inner - 0.1}] [expr {$x + 0.4}] [expr {$inner + 0.1}]
    }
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
set n5x4 [device sg13_lv_nmos {w 5 l 0.13 nf 4 conn_gates 1}]
set p5x4 [device sg13_lv_pmos {w 5 l 0.13 nf 4 conn_gates 1}]
set n5x2 [device sg13_lv_nmos {w 5 l 0.13 nf 2 conn_gates 1}]
set p5x2 [device sg13_lv_pmos {w 5 l 0.13 nf 2 conn_gates 1}]
set n4x1 [device sg13_lv_nmos {w 4 l 0.13 nf 1}]
set p4x2 [device sg13_lv_pmos {w 4 l 0.13 nf 2 conn_gates 1}]
set n4x2 [device sg13_lv_nmos {w 4 l 0.13 nf 2 conn_gates 1}]
set n2x1 [device sg13_lv_nmos {w 2 l 0.13 nf 1}]
set rppd [device rppd {w 0.5 l 150 bar 0}]
set cmim [device cap_cmim {w 20 l 20}]

# Draw one half: the p half above the axis, the n half mirrored below it
proc half {sgn suffix plate input cop sum dac} {
    global n5x4 p5x4 n5x2 p5x2 n4x1 p4x2 nrow prow track
    set ::side $sgn
    lassign $dac nname ngate pname pgate
    set tcip [dict get $track cip]
    set tcop [dict get $track cop]
    set tsum [dict get $track sump]

    # Input transmission gate
    mos MIN$suffix $n5x4 22 $nrow 5 4 1.2 -1.2 17
    mos MIP$suffix $p5x4 22 $prow 5 4 1.2 -1.2 27
    strap 0 23.3 [expr {$nrow - 1.2}]
    strap 19.7 23.3 [expr {$prow - 1.2}]
    strap 20.7 24.3 [expr {$nrow + 1.2}]
    strap 20.7 24.3 [expr {$prow + 1.2}]
    hriser 20 [list [expr {$nrow - 1.2}] [expr {$prow - 1.2}]]
    hriser 24 [list [expr {$nrow + 1.2}] $tcip [expr {$prow + 1.2}]]

    # Calibration transmission gate
    mos MCN$suffix $n5x2 42 $nrow 5 2 1.2 -1.2 37
    mos MCP$suffix $p5x2 42 $prow 5 2 1.2 -1.2 47
    strap 39.7 42.3 [expr {$nrow - 1.2}]
    strap 39.7 42.3 [expr {$prow - 1.2}]
    strap 41.2 44.3 [expr {$nrow + 1.2}]
    strap 41.2 44.3 [expr {$prow + 1.2}]
    hriser 44 [list [expr {$nrow + 1.2}] $tcip [expr {$prow + 1.2}]]

    # Reference switches of the 1-bit DAC
    mos $nname $n4x1 64 $nrow 4 1 1.0 -1.0 $ngate
    mos $pname $p4x2 64 $prow 4 2 1.0 -1.0 $pgate
    strap 61.7 64.5 [expr {$nrow - 1.0}]
    strap 60.7 64.3 [expr {$prow - 1.0}]
    strap 63.5 66.3 [expr {$nrow + 1.0}]
    strap 63.2 66.3 [expr {$prow + 1.0}]
    hriser 66 [list [expr {$nrow + 1.0}] $tcip [expr {$prow + 1.0}]]

    # Bottom-plate and transfer switches
    mos MB$suffix $n4x1 84 $nrow 4 1 1.0 -1.0 79
    mos MS$suffix $n4x1 94 $nrow 4 1 1.0 -0.45 97.5
    strap 81.7 84.5 [expr {$nrow - 1.0}]
    strap 83.5 94.0 [expr {$nrow + 1.0}]
    hriser 85.5 [list [expr {$nrow + 1.0}] $tcop]

    # Summing-node reset switch
    mos MRS$suffix $::n4x2 108 $nrow 4 2 -0.45 0.45 115
    strap 94.0 108.8 [expr {$nrow - 0.45}] 0.2
    strap 107.6 109.8 [expr {$nrow + 0.45}] 0.2
    hriser 101 [list [expr {$nrow - 0.45}] $tsum]

    # Plate tracks out to the right edge
    strap 23.7 [expr {131 + 0.3}] $tcip
    strap 85.2 [expr {133 + 0.3}] $tcop
    strap 100.7 [expr {136 + 0.3}] $tsum
    hriser 131 [list $tcip 20]
    hriser 133 [list $tcop 15]
    hriser 136 [list $tsum 10]
    strap 130.7 $::width 20 0.3
    strap 132.7 $::width 15 0.3
    strap 135.7 $::width 10 0.3
    foreach {net y} [list $plate 20 $cop 15 $sum 10] {
        pin $net m3 [expr {$::width - 0.5}] [expr {[hy $y] - 0.3}] $::width [expr {[hy $y] + 0.3}]
    }
    pin $input m3 0 [expr {[hy [expr {$nrow - 1.2}]] - 0.25}] 0.5 [expr {[hy [expr {$nrow - 1.2}]] + 0.25}]
}

half 1 P cip INP cop sump {MDNP 56 MDPP 70}
half -1 N cin INN con sumn {MDPN 53 MDNN 73}
set side 1

# Output reset transmission gate, above the axis only
mos MRN $n4x2 122 $nrow 4 2 1.0 -1.0 115
mos MRP $p4x2 122 $prow 4 2 1.0 -1.0 126
strap 120.2 122.3 [expr {$nrow - 1.0}]
strap 120.2 122.3 [expr {$prow - 1.0}]
strap 121.3 123.8 [expr {$nrow + 1.0}]
strap 121.3 123.8 [expr {$prow + 1.0}]
hriser 120.5 [list [expr {$nrow - 1.0}] [dict get $track outn] [expr {$prow - 1.0}]]
hriser 123.5 [list [expr {$nrow + 1.0}] [dict get $track outp] [expr {$prow + 1.0}]]
strap 123.2 138.3 [dict get $track outp]
strap 120.2 140.3 [dict get $track outn]
hriser 138 [list [dict get $track outp] 5]
hriser 140 [list [dict get $track outn] -5]
strap 137.7 $width 5 0.3
strap 139.7 $width -5 0.3
pin outp m3 [expr {$width - 0.5}] [expr {$axis + 4.7}] $width [expr {$axis + 5.3}]
pin outn m3 [expr {$width - 0.5}] [expr {$axis - 5.3}] $width [expr {$axis - 4.7}]

# Common-mode input along the axis
rect m3 0 [expr {$axis - 0.3}] 109.8 [expr {$axis + 0.3}]
riser 82 [list [hy -4.5] $axis [hy 4.5]]
riser 109.5 [list [hy -5.95] $axis [hy 5.95]]
pin vcmi m3 0 [expr {$axis - 0.3}] 0.5 [expr {$axis + 0.3}]

# Reference divider along the bottom edge
place $rppd XRDN 85 4.5 90
place $rppd XRDP 85 7.5 90
foreach y {4.5 7.5} {
    rect m2 9.47 [expr {$y - 0.25}] 9.97 [expr {$y + 0.25}]
    via via2 9.72 $y
}
rect m2 160.05 4.3 160.51 7.7
via via2 160.28 6.0
rect m3 0 4.2 62.3 4.8
rect m3 0 7.2 61.3 7.8
rect m3 0 5.7 160.6 6.3
pin VREFN m3 0 4.2 0.5 4.8
pin VREFP m3 0 7.2 0.5 7.8
pin vcm m3 0 5.7 0.5 6.3
foreach x {30 85 140} {
    rect m1 [expr {$x - 0.5}] 1.9 [expr {$x + 0.5}] 3.7
    rect m1 [expr {$x - 0.5}] 5.3 [expr {$x + 0.5}] 6.7
}

# Reference and midpoint risers to the switches
riser 62 [list 4.5 [hy -4.5] [hy 4.5]]
riser 61 [list 7.5 [hy -17.0] [hy 17.0]]
riser 40 [list 6.0 [hy -4.3] [hy 4.3] [hy -16.8] [hy 16.8]]

# Midpoint decoupling capacitor, top plate to vcm and bottom plate to VSS
place $cmim XCVCM 150 20.8
rect m6 135.0 19.8 140.5 21.8
rect m5 135.2 20.1 138.6 21.5
via via5 136.4 20.8 0.62 0.62
via via4 137.8 20.8
rect m4 137.6 5.75 138.0 21.05
via via3 137.8 6.0
rect m5 160.0 20.3 169.8 21.3
rect m4 168.7 20.5 169.3 21.1
rect m3 168.7 20.5 169.3 21.1
foreach type {via4 via3 via2} {via $type 169.0 20.8}

# Supply rails, straps and substrate ties
rect psd 3 0.5 167 1.5
rect psc 3.2 0.7 166.8 1.3
rect psd 3.5 [expr {$axis - 0.5}] 167 [expr {$axis + 0.5}]
rect psc 3.7 [expr {$axis - 0.3}] 166.8 [expr {$axis + 0.3}]
rect nwell 2.5 [expr {$axis + 14}] 167.5 $height
rect nwell 2.5 [expr {$axis - 24}] 165.5 [expr {$axis - 14}]
rect nsd 3 [expr {$height - 1.5}] 167 [expr {$height - 0.5}]
rect nsc 3.2 [expr {$height - 1.3}] 166.8 [expr {$height - 0.7}]
rect nsd 3 [expr {$axis - 23.5}] 165 [expr {$axis - 22.5}]
rect nsc 3.2 [expr {$axis - 23.3}] 164.8 [expr {$axis - 22.7}]
foreach layer {m1 m2} {
    rect $layer 0 0 $width 2
    rect $layer 0 [expr {$height - 2}] $width $height
    rect $layer 0 [expr {$axis - 24}] 2 $height
    rect $layer 0 [expr {$axis - 24}] 166 [expr {$axis - 22}]
    rect $layer 168 0 $width [expr {$axis + 0.6}]
}
rect m1 3 [expr {$axis - 0.6}] $width [expr {$axis + 0.6}]
for {set x 0.5} {$x < $width} {set x [expr {$x + 0.6}]} {
    via via1 $x 1.8
    via via1 $x [expr {$height - 1.8}]
    if {$x < 165.5} {via via1 $x [expr {$axis - 22.2}]}
}
for {set y 33.5} {$y < $height - 0.5} {set y [expr {$y + 0.6}]} {
    via via1 1 $y
}
for {set y 0.5} {$y < $axis} {set y [expr {$y + 0.6}]} {
    if {$y < 20.0 || $y > 21.6} {via via1 169 $y}
}
pin VDD m2 84 [expr {$height - 1.5}] 86 [expr {$height - 0.5}]
pin VSS m2 84 0.5 86 1.5

# Clock lanes from the top edge
foreach {name x} {p1i 17 p1ib 27 p1c 37 p1cb 47 dp 53 dn 56 dpb 70 dnb 73 p1 79 p2 97.5 rs 115 rsb 126} {
    riser $x [concat [dict get $lanes $x] [expr {$height - 1.5}]]
    rect m3 [expr {$x - 0.3}] [expr {$height - 2}] [expr {$x + 0.3}] $height
    pin $name m3 [expr {$x - 0.3}] [expr {$height - 0.5}] [expr {$x + 0.3}] $height
}
foreach {name x} {p1b 88 p2b 106} {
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
puts "sw1 bounding box: [box values]"
gds write build/layout/sw1.gds
quit -noprompt
