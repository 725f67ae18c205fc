# First integrator, integ1

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
}

# Unit pitch and array grid
# The channels are 12 um so that the sump and sumn fingers sit at opposite sides:
# at 7 um they coupled 59 fF across the OTA inputs and slowed the settling.
set side 10.28
set chan 12.0
set pitch_x [expr {$side + $chan}]
set pitch_y [expr {$side + 0.6}]
set midgap 5.3

proc colx {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

# The gap between grid rows 3 and 4 carries the Cs1 tracks
proc rowy {row} {
    global pitch_y midgap
    set y [expr {$row * $pitch_y}]
    if {$row >= 4} {set y [expr {$y + $midgap - 0.6}]}
    return $y
}

# Core pattern, top row first: p and n are Ci1 units, P and N are Cs1
set pattern {
    {p n p p n p}
    {n p n n p n}
    {n n N P n n}
    {p p P N p p}
    {p n p p n p}
    {n p n n p n}
}

# Tie a dummy's plates together and down to metal3, towards channel edge a
proc dummy_tie {column row dir} {
    global side chan
    set x0 [colx $column]
    set yc [snap [expr {[rowy $row] + $side / 2.0}]]
    if {$dir eq "right"} {
        set a [expr {$x0 + $side}]
        rect m6 [expr {$a - 2.0}] [expr {$yc - 1.0}] [expr {$a + 2.63}] [expr {$yc + 1.0}]
        rect m5 [expr {$a - 0.5}] [expr {$yc - 1.0}] [expr {$a + 2.73}] [expr {$yc + 1.0}]
        rect m4 [expr {$a - 0.1}] [expr {$yc - 0.5}] [expr {$a + 2.1}] [expr {$yc + 0.5}]
        rect via5 [expr {$a + 1.0}] [expr {$yc - 0.45}] [expr {$a + 1.9}] [expr {$yc + 0.45}]
        rect via4 [expr {$a + 0.1}] [expr {$yc - 0.3}] [expr {$a + 0.7}] [expr {$yc + 0.3}]
        rect m3 [expr {$a + 0.9}] [expr {$yc - 0.5}] [expr {$a + 2.0}] [expr {$yc + 0.5}]
        rect via3 [expr {$a + 1.15}] [expr {$yc - 0.3}] [expr {$a + 1.75}] [expr {$yc + 0.3}]
    } else {
        set a [expr {$x0 - 7.0}]
        rect m6 [expr {$a + 4.37}] [expr {$yc - 1.0}] [expr {$x0 + 2.0}] [expr {$yc + 1.0}]
        rect m5 [expr {$a + 4.27}] [expr {$yc - 1.0}] [expr {$x0 + 0.5}] [expr {$yc + 1.0}]
        rect m4 [expr {$a + 4.9}] [expr {$yc - 0.5}] [expr {$a + 7.1}] [expr {$yc + 0.5}]
        rect via5 [expr {$a + 5.1}] [expr {$yc - 0.45}] [expr {$a + 6.0}] [expr {$yc + 0.45}]
        rect via4 [expr {$a + 6.3}] [expr {$yc - 0.3}] [expr {$a + 6.9}] [expr {$yc + 0.3}]
        rect m3 [expr {$a + 5.0}] [expr {$yc - 0.5}] [expr {$a + 6.1}] [expr {$yc + 0.5}]
        rect via3 [expr {$a + 5.25}] [expr {$yc - 0.3}] [expr {$a + 5.85}] [expr {$yc + 0.3}]
    }
}

# Join a Ci1 unit to the finger pair of the channel on its left (p) or right (n)
proc unit_tie {column row kind} {
    global side chan
    set x0 [colx $column]
    set yc [snap [expr {[rowy $row] + $side / 2.0}]]
    if {$kind eq "p"} {
        set a [expr {$x0 - 7.0}]
        rect m6 [expr {$a + 4.37}] [expr {$yc - 1.0}] [expr {$x0 + 2.0}] [expr {$yc + 1.0}]
        rect m5 [expr {$a + 4.27}] [expr {$yc - 1.0}] [expr {$x0 + 0.5}] [expr {$yc + 1.0}]
        rect via4 [expr {$a + 4.47}] [expr {$yc - 0.6}] [expr {$a + 5.97}] [expr {$yc + 0.6}]
    } else {
        set a [expr {$x0 + $side}]
        rect m6 [expr {$a - 2.0}] [expr {$yc - 1.0}] [expr {$a + 2.63}] [expr {$yc + 1.0}]
        rect m5 [expr {$a - 0.5}] [expr {$yc - 1.0}] [expr {$a + 2.73}] [expr {$yc + 1.0}]
        rect via4 [expr {$a + 1.03}] [expr {$yc - 0.6}] [expr {$a + 2.53}] [expr {$yc + 0.6}]
    }
}

# Drop a net from metal4 (or topmetal1 when top is set) to a metal3 stub that ends at xedge
proc drop {x y xedge top} {
    set dir [expr {$xedge < $x ? 1.0 : -1.0}]
    set xv [expr {$x - $dir * 1.0}]
    if {$top} {
        rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect via5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        rect m5 [expr {min($x, $xv) - 0.6}] [expr {$y - 0.6}] [expr {max($x, $xv) + 0.6}] [expr {$y + 0.6}]
        rect via4 [expr {$xv - 0.3}] [expr {$y - 0.3}] [expr {$xv + 0.3}] [expr {$y + 0.3}]
        rect m4 [expr {min($x, $xv) - 0.5}] [expr {$y - 0.5}] [expr {max($x, $xv) + 0.5}] [expr {$y + 0.5}]
    } else {
        rect m4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    }
    rect via3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    if {$xedge > $x} {
        rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] $xedge [expr {$y + 0.4}]
    } else {
        rect m3 $xedge [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# Cs1/Ci1 array: 6 by 6 common-centroid core inside a ring of dummies
proc caparray {} {
    global side chan midgap pattern caps_bbox caps_pins
    load integ1_caps
    box values 0 0 0 0
    set params [dict merge [sg13g2::cap_cmim_defaults] {w 9.075 l 9.075}]
    magic::gencell sg13g2::cap_cmim unit_0_0 {*}$params
    set unit [lindex [cellname list children integ1_caps] 0]
    select clear

    # Units and dummies
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            if {$row == 0 && $column == 0} continue
            box [snap [colx $column]]um [snap [rowy $row]]um [snap [colx $column]]um [snap [rowy $row]]um
            getcell $unit
            identify unit_${column}_${row}
        }
    }

    # Dummy ties: top row and right column reach right, bottom row and left column left
    for {set column 0} {$column < 8} {incr column} {
        dummy_tie $column 7 right
        dummy_tie $column 0 left
    }
    for {set row 1} {$row < 7} {incr row} {
        dummy_tie 0 $row left
        dummy_tie 7 $row right
    }

    # Dummy ring on metal3 (VSS)
    set xr [expr {[colx 7] + $side}]
    set yb [snap [expr {$side / 2.0}]]
    set yt [snap [expr {[rowy 7] + $side / 2.0}]]
    rect m3 -1.95 [expr {$yb - 0.5}] [expr {$xr + 1.95}] [expr {$yb + 0.5}]
    rect m3 -1.95 [expr {$yt - 0.5}] [expr {$xr + 1.95}] [expr {$yt + 0.5}]
    rect m3 -1.95 [expr {$yb - 0.5}] -0.95 [expr {$yt + 0.5}]
    rect m3 [expr {$xr + 0.95}] [expr {$yb - 0.5}] [expr {$xr + 1.95}] [expr {$yt + 0.5}]

    # Ci1 units to their fingers
    for {set r 0} {$r < 6} {incr r} {
        set line [lindex $pattern [expr {5 - $r}]]
        for {set c 0} {$c < 6} {incr c} {
            set kind [lindex $line $c]
            if {$kind eq "p" || $kind eq "n"} {
                unit_tie [expr {$c + 1}] [expr {$r + 1}] $kind
            }
        }
    }

    # Fingers: sump over x1n from the top spine, sumn over x1p from the bottom spine
    set ytop [expr {[rowy 7] + $side}]
    for {set k 0} {$k < 7} {incr k} {
        set a [expr {[colx $k] + $side}]
        if {$k < 6} {
            rect m6 [expr {$a + $chan - 2.63}] [rowy 1] [expr {$a + $chan - 0.93}] [expr {$ytop + 1.5}]
            rect m4 [expr {$a + $chan - 2.63}] [rowy 1] [expr {$a + $chan - 0.93}] [expr {$ytop + 1.5}]
        }
        if {$k > 0} {
            rect m6 [expr {$a + 0.93}] -1.5 [expr {$a + 2.63}] [expr {[rowy 6] + $side}]
            rect m4 [expr {$a + 0.93}] -1.5 [expr {$a + 2.63}] [expr {[rowy 6] + $side}]
        }
    }

    # Spines and their drops to the edge stubs
    set xl -14.0
    set xe [expr {$xr + 14.0}]
    rect m6 -12.0 [expr {$ytop + 1.0}] [expr {$xr + 12.0}] [expr {$ytop + 3.0}]
    rect m4 -6.0 [expr {$ytop + 1.0}] [expr {$xr + 6.0}] [expr {$ytop + 3.0}]
    rect m6 -12.0 -3.0 [expr {$xr + 12.0}] -1.0
    rect m4 -6.0 -3.0 [expr {$xr + 6.0}] -1.0
    rect m6 -12.0 [expr {$ytop + 1.0}] -10.0 [expr {$ytop + 6.5}]
    rect m6 [expr {$xr + 10.0}] [expr {$ytop + 1.0}] [expr {$xr + 12.0}] [expr {$ytop + 6.5}]
    rect m6 -12.0 -6.5 -10.0 -1.0
    rect m6 [expr {$xr + 10.0}] -6.5 [expr {$xr + 12.0}] -1.0
    drop -11.0 [expr {$ytop + 5.5}] $xl 1
    drop [expr {$xr + 11.0}] [expr {$ytop + 5.5}] $xe 1
    drop -11.0 -5.5 $xl 1
    drop [expr {$xr + 11.0}] -5.5 $xe 1
    drop -5.5 [expr {$ytop + 2.0}] $xl 0
    drop [expr {$xr + 5.5}] [expr {$ytop + 2.0}] $xe 0
    drop -5.5 -2.0 $xl 0
    drop [expr {$xr + 5.5}] -2.0 $xe 0
    set caps_pins [dict create \
        sump [list $xl [expr {$ytop + 5.5}] $xe [expr {$ytop + 5.5}]] \
        x1n [list $xl [expr {$ytop + 2.0}] $xe [expr {$ytop + 2.0}]] \
        x1p [list $xl -2.0 $xe -2.0] \
        sumn [list $xl -5.5 $xe -5.5]]

    # Cs1 tracks in the middle gap, cin con cop cip from the bottom
    set ym [expr {[rowy 3] + $side}]
    set mid [expr {$ym + $midgap / 2.0}]
    set xend [expr {[colx 4] + $side - 1.0}]
    set tracks {cin 0.6 con 1.7 cop 2.8 cip 3.9}
    set drops {cin {-5.0 -3.6} con {-6.5 -1.2} cop {-6.5 1.2} cip {-5.0 3.6}}
    foreach {net offset} $tracks {
        set y1 [expr {$ym + $offset}]
        set yc [expr {$y1 + 0.4}]
        lassign [dict get $drops $net] xd shift
        set ypin [snap [expr {$mid + $shift}]]
        rect m5 [expr {$xd - 0.5}] $y1 $xend [expr {$y1 + 0.8}]
        rect via4 [expr {$xd - 0.3}] [expr {$yc - 0.2}] [expr {$xd + 0.3}] [expr {$yc + 0.2}]
        rect m4 [expr {$xd - 0.4}] [expr {min($yc, $ypin) - 0.4}] [expr {$xd + 0.4}] [expr {max($yc, $ypin) + 0.4}]
        drop $xd $ypin $xl 0
        dict set caps_pins $net [list $xl $ypin]
    }

    # Cs1 units: upper P and lower N in grid column 4 reach their tracks directly
    set x0 [colx 4]
    rect m5 [expr {$x0 + 1.0}] [expr {$ym + 3.9}] [expr {$x0 + 3.0}] [expr {$ym + $midgap + 0.2}]
    rect m6 [expr {$x0 + 1.0}] [expr {$ym + 2.5}] [expr {$x0 + 2.64}] [expr {$ym + $midgap + 1.0}]
    rect via5 [expr {$x0 + 1.51}] [expr {$ym + 2.89}] [expr {$x0 + 2.13}] [expr {$ym + 3.51}]
    rect m5 [expr {$x0 + $side - 3.0}] [expr {$ym - 0.2}] [expr {$x0 + $side - 1.0}] [expr {$ym + 1.4}]
    rect m6 [expr {$x0 + $side - 2.64}] [expr {$ym - 1.0}] [expr {$x0 + $side - 1.0}] [expr {$ym + 2.8}]
    rect via5 [expr {$x0 + $side - 2.13}] [expr {$ym + 1.79}] [expr {$x0 + $side - 1.51}] [expr {$ym + 2.41}]

    # Lower P and upper N in grid column 3 cross the other pair's tracks
    set x0 [colx 3]
    rect m6 [expr {$x0 + 1.0}] [expr {$ym - 1.0}] [expr {$x0 + 2.64}] [expr {$ym + 4.0}]
    rect via5 [expr {$x0 + 1.51}] [expr {$ym + 2.89}] [expr {$x0 + 2.13}] [expr {$ym + 3.51}]
    rect m4 [expr {$x0 + 3.4}] [expr {$ym - 0.6}] [expr {$x0 + 4.2}] [expr {$ym + 4.7}]
    rect via4 [expr {$x0 + 3.5}] [expr {$ym - 0.5}] [expr {$x0 + 4.1}] [expr {$ym - 0.1}]
    rect via4 [expr {$x0 + 3.5}] [expr {$ym + 4.1}] [expr {$x0 + 4.1}] [expr {$ym + 4.5}]
    rect m6 [expr {$x0 + $side - 2.64}] [expr {$ym + 1.3}] [expr {$x0 + $side - 1.0}] [expr {$ym + $midgap + 1.0}]
    rect via5 [expr {$x0 + $side - 2.13}] [expr {$ym + 1.79}] [expr {$x0 + $side - 1.51}] [expr {$ym + 2.41}]
    rect m4 [expr {$x0 + $side - 4.2}] [expr {$ym + 0.6}] [expr {$x0 + $side - 3.4}] [expr {$ym + $midgap + 0.6}]
    rect via4 [expr {$x0 + $side - 4.1}] [expr {$ym + $midgap + 0.1}] [expr {$x0 + $side - 3.5}] [expr {$ym + $midgap + 0.5}]
    rect via4 [expr {$x0 + $side - 4.1}] [expr {$ym + 0.8}] [expr {$x0 + $side - 3.5}] [expr {$ym + 1.2}]

    set caps_bbox [list $xl -7.0 $xe [expr {$ytop + 7.0}]]
    dict set caps_pins VSS [list -1.95 $yb]
}

caparray

# Check the array alone
if {[info exists caps_only]} {
    load integ1_caps
    foreach net {sump x1n x1p sumn} {
        lassign [dict get $caps_pins $net] xl y
        label_port $net m3 $xl [expr {$y - 0.4}] [expr {$xl + 0.5}] [expr {$y + 0.4}]
    }
    foreach net {cip cop con cin} {
        lassign [dict get $caps_pins $net] xl y
        label_port $net m3 $xl [expr {$y - 0.4}] [expr {$xl + 0.5}] [expr {$y + 0.4}]
    }
    lassign [dict get $caps_pins VSS] x y
    label_port VSS m3 $x [expr {$y - 0.5}] [expr {$x + 1.0}] [expr {$y + 0.5}]
    puts "integ1_caps bbox $caps_bbox"
    gds write build/scratch/integ1/integ1_caps.gds
    quit -noprompt
}

# Read the switch and OTA cells as drawn
gds readonly true
gds read build/layout/sw1.gds
gds read build/layout/ota1.gds

load integ1
box values 0 0 0 0

proc place {cell name x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Jog a net from an M3 stub at (x1, y1) to one at (x2, y2) through an M4 riser at xr
proc jog {x1 y1 xr x2 y2} {
    rect m3 [expr {min($x1, $xr) - 0.3}] [expr {$y1 - 0.3}] [expr {max($x1, $xr) + 0.3}] [expr {$y1 + 0.3}]
    rect m3 [expr {min($x2, $xr) - 0.3}] [expr {$y2 - 0.3}] [expr {max($x2, $xr) + 0.3}] [expr {$y2 + 0.3}]
    rect m4 [expr {$xr - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$xr + 0.3}] [expr {max($y1, $y2) + 0.3}]
    via3_at $xr $y1
    via3_at $xr $y2
}

# Row placement: sw1, array, ota1, bottoms on y = 0
set sw_width 170.0
set sw_height 81.0
set ota_half 38.0
set ota_vdd 65.0
set caps_x [expr {$sw_width + 14.0 - [lindex $caps_bbox 0]}]
set caps_y [expr {-[lindex $caps_bbox 1]}]
set caps_right [expr {$caps_x + [lindex $caps_bbox 2]}]
set ota_x [expr {$caps_right + 12.0 + $ota_half}]
set right [expr {$ota_x + $ota_half}]
set top 110.5
set bottom -4.5
place sw1 xsw 0 0
place integ1_caps xcaps $caps_x $caps_y
place ota1 xota $ota_x 0

proc pin_y {net} {
    global caps_pins caps_y
    return [expr {[lindex [dict get $caps_pins $net] 1] + $caps_y}]
}

# Switches to the array: sw1 port heights, then risers left to right
set left_nets {x1n 52.0 sump 47.0 cin 37.0 con 42.0 cop 72.0 cip 77.0 x1p 62.0 sumn 67.0}
set column 0
foreach {net ysw} $left_nets {
    jog $sw_width $ysw [expr {$sw_width + 1.5 + 1.5 * $column}] [expr {$caps_x - 14.0}] [pin_y $net]
    incr column
}

# Array to the OTA inputs on its left edge
set ota_left [expr {$ota_x - $ota_half}]
set right_risers [dict create sump 1.75 x1n 3.25 x1p 4.75 sumn 6.25]
foreach {net yota} {sump 20.8 sumn 19.0} {
    set xr [expr {$caps_right + [dict get $right_risers $net]}]
    jog $caps_right [pin_y $net] $xr $ota_left $yota
}

# Outputs under the OTA to the right edge; the OTA's output pins are on its bottom edge
foreach {net y xota} {x1p -2.0 -9.0 x1n -3.5 9.0} {
    set xr [expr {$caps_right + [dict get $right_risers $net]}]
    jog $caps_right [pin_y $net] $xr $right $y
    set xota [expr {$ota_x + $xota}]
    rect m4 [expr {$xota - 0.15}] [expr {$y - 0.3}] [expr {$xota + 0.15}] 0.5
    via3_at $xota $y
    label_port $net m3 [expr {$right - 0.5}] [expr {$y - 0.3}] $right [expr {$y + 0.3}]
}

# Supply straps across the array
foreach layer {m1 m2} {
    rect $layer $sw_width 0.0 $ota_left 2.0
    rect $layer $sw_width [expr {$sw_height - 2.0}] [expr {$caps_right + 9.0}] $sw_height
    rect $layer [expr {$caps_right + 7.0}] $ota_vdd $ota_left [expr {$ota_vdd + 2.0}]
}
rect m2 [expr {$caps_right + 7.0}] $ota_vdd [expr {$caps_right + 9.0}] $sw_height
rect via1 [expr {$sw_width + 0.5}] 0.8 [expr {$ota_left - 0.5}] 1.2
rect via1 [expr {$sw_width + 0.5}] [expr {$sw_height - 1.2}] [expr {$caps_right + 8.5}] [expr {$sw_height - 0.8}]
rect via1 [expr {$caps_right + 7.5}] [expr {$ota_vdd + 0.8}] [expr {$ota_left - 0.5}] [expr {$ota_vdd + 1.2}]
label_port VSS m2 [expr {$sw_width + 2.0}] 0.5 [expr {$sw_width + 4.0}] 1.5
label_port VDD m2 [expr {$sw_width + 2.0}] [expr {$sw_height - 1.5}] [expr {$sw_width + 4.0}] [expr {$sw_height - 0.5}]

# Dummy ring legs down to the VSS strap
foreach xleg [list [expr {$caps_x - 1.45}] [expr {$caps_x + [lindex $caps_bbox 2] - 14.0 + 1.45}]] {
    rect m3 [expr {$xleg - 0.5}] 0.5 [expr {$xleg + 0.5}] [expr {[pin_y VSS]}]
    rect m2 [expr {$xleg - 0.5}] 0.5 [expr {$xleg + 0.5}] 1.5
    rect via2 [expr {$xleg - 0.3}] 0.7 [expr {$xleg + 0.3}] 1.3
}

# Left-edge ports of the switches
foreach {net y} {INP 61.3 INN 52.7 vcmi 57.0 VREFN 4.5 VREFP 7.5 vcm 6.0} {
    rect m3 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    label_port $net m3 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
}

# Clock and bias stubs up to the top edge
set sw_top {p1i 17 p1ib 27 p1c 37 p1cb 47 dp 53 dn 56 dpb 70 dnb 73 p1 79 p1b 88 p2 97.5 p2b 106 rs 115 rsb 126}
foreach {net x} $sw_top {
    rect m3 [expr {$x - 0.3}] [expr {$sw_height - 0.5}] [expr {$x + 0.3}] $top
    label_port $net m3 [expr {$x - 0.3}] [expr {$top - 0.5}] [expr {$x + 0.3}] $top
}
set ota_top 67.0
foreach {net x} {vbnc -17.44 vcmo -30.0 vbpc -4.4 vbp 4.4 vbn 0.0 ch -7.0 chb 7.0} {
    set x [expr {$ota_x + $x}]
    rect m3 [expr {$x - 0.25}] [expr {$ota_top - 0.5}] [expr {$x + 0.25}] $top
    label_port $net m3 [expr {$x - 0.25}] [expr {$top - 0.5}] [expr {$x + 0.25}] $top
}

# Shared phases from the switches over the array to the OTA
foreach {net y xota} {p1 106.5 -24.0 p1b 107.5 -35.8 p2 108.5 -23.2 p2b 109.5 -35.0} {
    set xsw [dict get $sw_top $net]
    set xota [expr {$ota_x + $xota}]
    rect m4 [expr {$xsw - 0.3}] [expr {$y - 0.25}] [expr {$xota + 0.3}] [expr {$y + 0.25}]
    via3_at $xsw $y
    rect m3 [expr {$xota - 0.25}] [expr {$ota_top - 0.5}] [expr {$xota + 0.25}] [expr {$y + 0.3}]
    via3_at $xota $y
}

select top cell
puts "integ1 bounding box: [box values]"
gds write build/layout/integ1.gds
quit -noprompt
