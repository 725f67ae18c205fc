# Second integrator, integ2

source layout/draw.tcl

proc label_port {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
}

proc via3_at {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4_at {x y {half 0.5} {cut 0.3}} {
    rect m4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via4 [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Unit grid of the array. Each column holds one capacitor of one side, so its top
# plates join on TopMetal1 and its bottom plates on Metal5; every column drops its
# top plate above the array and its bottom plate below it, one drop a column.
set pitch_x 5.3
# Rows 5.12 um apart: a unit's Metal5 plate (4.8 um) and a trim unit's (4.94 um) face
# each other over 4.8 um under each Cs2b, which M5.e holds 0.24 um apart; 0.25 here
set pitch_y 5.12
set ring_top 33.0
set unit_side 3.6
set trim_side 3.74
set trunk_pitch 0.9

# Columns left to right between the dummy columns: C is Ci2, A Cs2a, B Cs2b
set columns {Ap An Cp Cn Cn Cp Cp Bp Bn Cn Cn Cp Cn Cp An Ap}
set nets {
    Cp {sump x2n} Cn {sumn x2p} Ap {aop aip} An {aon ain} Bp {bop bip} Bn {bon bin}
}
set top_trunks {sump aon bon bop aop sumn}
set bottom_trunks {x2n x2p aip ain bip bin}

proc colx {column} {return [expr {$column * $::pitch_x}]}
proc rowy {row} {
    if {$row > 5} {return $::ring_top}
    return [expr {$row * $::pitch_y}]
}
proc top_trunk_y {net} {
    return [expr {$::ring_top + 3.2 + $::trunk_pitch * [lsearch $::top_trunks $net]}]
}
proc bottom_trunk_y {net} {
    return [expr {-3.3 - $::trunk_pitch * [lsearch $::bottom_trunks $net]}]
}

# Join two units of one column (or one ring row) on Metal5 and TopMetal1
proc vjoin {x y1 y2 half} {
    rect m5 [expr {$x - $half}] [expr {$y1 + $half - 0.1}] [expr {$x + $half}] [expr {$y2 - $half + 0.1}]
    rect m6 [expr {$x - 0.82}] [expr {$y1 + 1.5}] [expr {$x + 0.82}] [expr {$y2 - 1.5}]
}
proc hjoin {x1 x2 y} {
    rect m5 [expr {$x1 + 2.3}] [expr {$y - 2.4}] [expr {$x2 - 2.3}] [expr {$y + 2.4}]
    rect m6 [expr {$x1 + 1.5}] [expr {$y - 0.82}] [expr {$x2 - 1.5}] [expr {$y + 0.82}]
}

proc caparray {} {
    global columns nets unit_side trim_side caps_bbox ring_top
    load integ2_caps
    box values 0 0 0 0
    foreach {kind side} [list unit $unit_side trim $trim_side] {
        magic::gencell sg13g2::cap_cmim scratch_$kind {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
        set cell($kind) [instance list celldef scratch_$kind]
        select cell scratch_$kind
        delete
    }
    proc put {def x y} {
        getcell $def 0 child 0 0 parent [snap $x]um [snap $y]um
        identify cap_[incr ::unit_count]
        select clear
    }
    set ::unit_count 0

    # Dummy ring: both rows, both end columns, and the two units under each Cs2b
    set last [expr {[llength $columns] + 1}]
    for {set c 0} {$c <= $last} {incr c} {
        put $cell(unit) [colx $c] [rowy 0]
        put $cell(unit) [colx $c] [rowy 6]
        if {$c < $last} {
            hjoin [colx $c] [colx [expr {$c + 1}]] [rowy 0]
            hjoin [colx $c] [colx [expr {$c + 1}]] [rowy 6]
        }
    }
    foreach c [list 0 $last] {
        for {set r 1} {$r <= 5} {incr r} {put $cell(unit) [colx $c] [rowy $r]}
        for {set r 0} {$r <= 5} {incr r} {vjoin [colx $c] [rowy $r] [rowy [expr {$r + 1}]] 2.4}

        # Short the ring's plates together and take them to VSS on the left
        set y [expr {([rowy 5] + $ring_top) / 2.0}]
        rect via5 [expr {[colx $c] - 0.45}] [expr {$y - 0.05}] [expr {[colx $c] + 0.45}] [expr {$y + 0.85}]
        if {$c == 0} {
            via4_at [colx $c] [expr {$y - 0.7}]
            rect m4 -0.2 [expr {$y - 0.7}] 0.2 -8.7
            via3_at 0 -8.7
        }
    }

    # Capacitor columns
    set c 0
    foreach kind $columns {
        incr c
        set x [colx $c]
        lassign [dict get $nets $kind] top bottom
        if {[string index $kind 0] eq "B"} {
            foreach r {1 2} {put $cell(unit) $x [rowy $r]}
            vjoin $x [rowy 0] [rowy 1] 2.4
            vjoin $x [rowy 1] [rowy 2] 2.4
            set rows {3 4 5}
            set def $cell(trim)
            set half [expr {$trim_side / 2.0 + 0.6}]
        } else {
            set rows {1 2 3 4 5}
            set def $cell(unit)
            set half 2.4
        }
        foreach r $rows {put $def $x [rowy $r]}
        foreach r [lrange $rows 0 end-1] {vjoin $x [rowy $r] [rowy [expr {$r + 1}]] $half}

        # Top plate: TopMetal1 out of the last unit to a Metal5 island, Metal4 up to its trunk
        set ytop [rowy 5]
        rect m6 [expr {$x - 0.82}] [expr {$ytop + 1.5}] [expr {$x + 0.82}] [expr {$ytop + 4.05}]
        rect m5 [expr {$x - 0.6}] [expr {$ytop + 2.75}] [expr {$x + 0.6}] [expr {$ytop + 4.5}]
        rect via5 [expr {$x - 0.45}] [expr {$ytop + 2.85}] [expr {$x + 0.45}] [expr {$ytop + 3.75}]
        rect via4 [expr {$x - 0.3}] [expr {$ytop + 3.85}] [expr {$x + 0.3}] [expr {$ytop + 4.4}]
        set yt [top_trunk_y $top]
        rect m4 [expr {$x - 0.5}] [expr {$ytop + 3.75}] [expr {$x + 0.5}] [expr {$ytop + 4.5}]
        rect m4 [expr {$x - 0.2}] [expr {$ytop + 4.0}] [expr {$x + 0.2}] [expr {$yt + 0.25}]
        rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]

        # Bottom plate: Metal4 down from between its two lowest units to its trunk
        set yv [expr {([rowy [lindex $rows 0]] + [rowy [lindex $rows 1]]) / 2.0}]
        set yb [bottom_trunk_y $bottom]
        rect m4 [expr {$x - 0.3}] [expr {$yv - 0.3}] [expr {$x + 0.3}] [expr {$yv + 0.3}]
        rect via4 [expr {$x - 0.3}] [expr {$yv - 0.3}] [expr {$x + 0.3}] [expr {$yv + 0.3}]
        rect m4 [expr {$x - 0.2}] [expr {$yb - 0.25}] [expr {$x + 0.2}] $yv
        rect via3 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
    }

    # Trunks on Metal3 past both ends of the array
    set xl -4.0
    set xr [expr {[colx $last] + 4.0}]
    foreach net $::top_trunks {
        set y [top_trunk_y $net]
        rect m3 $xl [expr {$y - 0.25}] $xr [expr {$y + 0.25}]
    }
    foreach net $::bottom_trunks {
        set y [bottom_trunk_y $net]
        rect m3 $xl [expr {$y - 0.25}] $xr [expr {$y + 0.25}]
    }
    set caps_bbox [list $xl -9.2 $xr [expr {[top_trunk_y sumn] + 0.5}]]
}

caparray

# Read the switch and OTA cells as drawn
gds readonly true
gds read build/layout/sw2.gds
gds read build/layout/ota2.gds

# OTA pin places, read from its labels
load ota2
select top cell
set ota_pins [dict create]
foreach name {inp inn outp outn p1 p1b p2 p2b vcmo vbp vbpc vbnc vbn VDD VSS} {
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    dict set ota_pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2

load integ2
box values 0 0 0 0

proc place {cell name x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# Jog a net from an M3 stub at (x1, y1) to one at (x2, y2) through an M4 riser at xr
proc jog {x1 y1 xr x2 y2} {
    rect m3 [expr {min($x1, $xr) - 0.3}] [expr {$y1 - 0.25}] [expr {max($x1, $xr) + 0.3}] [expr {$y1 + 0.25}]
    rect m3 [expr {min($x2, $xr) - 0.3}] [expr {$y2 - 0.25}] [expr {max($x2, $xr) + 0.3}] [expr {$y2 + 0.25}]
    rect m4 [expr {$xr - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$xr + 0.3}] [expr {max($y1, $y2) + 0.3}]
    via3_at $xr $y1
    via3_at $xr $y2
}

# Row placement: sw2, the array and OTA2, bottoms on y = 0
set sw_width 80.0
set sw_height 81.0
set caps_x [expr {$sw_width + 14.0 - [lindex $caps_bbox 0]}]
set caps_y 37.2
set caps_right [expr {$caps_x + [lindex $caps_bbox 2]}]
set ota_x [expr {$caps_right + 7.5 - $ota_x1}]
set ota_left [expr {$ota_x + $ota_x1}]
set ota_right [expr {$ota_x + $ota_x2}]
set right [expr {$ota_right + 3.0}]
set top 88.0
place sw2 xsw 0 0
place integ2_caps xcaps $caps_x $caps_y
place ota2 xota $ota_x 0

proc ota_pin {name} {
    lassign [dict get $::ota_pins $name] x y
    return [list [expr {$x + $::ota_x}] $y]
}

# Switches to the array: sw2's right-edge pins, their nets here, risers left to right
set left_nets {
    aip 66.5 aip  bip 67.5 bip  aop 68.5 aop  bop 69.5 bop  sump 70.5 sumn  outp 71.5 x2p
    outn 72.5 x2n  ain 47.5 ain  bin 46.5 bin  aon 45.5 aon  bon 44.5 bon  sumn 43.5 sump
}
set column 0
foreach {pin ysw net} $left_nets {
    if {[lsearch $top_trunks $net] >= 0} {
        set ytrunk [expr {$caps_y + [top_trunk_y $net]}]
    } else {
        set ytrunk [expr {$caps_y + [bottom_trunk_y $net]}]
    }
    jog $sw_width $ysw [expr {$sw_width + 1.5 + 1.0 * $column}] [expr {$caps_x + [lindex $caps_bbox 0]}] $ytrunk
    incr column
}

# Summing nodes to the OTA inputs, which are on Metal5 at its left edge
foreach {net pin xr xv} [list sump inp 5.3 1.2 sumn inn 3.5 3.2] {
    set xr [expr {$caps_right + $xr}]
    set ytrunk [expr {$caps_y + [top_trunk_y $net]}]
    lassign [ota_pin $pin] xp yp
    set xv [expr {$ota_left - $xv}]
    rect m3 [expr {$caps_right - 0.3}] [expr {$ytrunk - 0.25}] [expr {$xr + 0.3}] [expr {$ytrunk + 0.25}]
    via3_at $xr $ytrunk
    rect m4 [expr {$xr - 0.2}] [expr {$yp - 0.2}] [expr {$xr + 0.2}] [expr {$ytrunk + 0.3}]
    rect m4 [expr {$xr - 0.2}] [expr {$yp - 0.2}] [expr {$xv + 0.5}] [expr {$yp + 0.2}]
    via4_at $xv $yp 0.25 0.15
    rect m5 $xv [expr {$yp - 0.2}] [expr {$ota_left + 0.5}] [expr {$yp + 0.2}]
}

# Outputs under the OTA to its output pins on the right, then to the right edge
foreach {net pin xr xo y} {x2n outn 1.5 1.0 -3.0 x2p outp 2.5 2.0 -2.0} {
    set xr [expr {$caps_right + $xr}]
    set ytrunk [expr {$caps_y + [bottom_trunk_y $net]}]
    lassign [ota_pin $pin] xp yp
    set xo [expr {$ota_right + $xo}]
    rect m3 [expr {$caps_right - 0.3}] [expr {$ytrunk - 0.25}] [expr {$xr + 0.3}] [expr {$ytrunk + 0.25}]
    jog $xr $ytrunk $xr $xo $y
    jog $xo $y $xo $ota_right $yp
    rect m3 [expr {$ota_right - 0.5}] [expr {$yp - 0.2}] $right [expr {$yp + 0.2}]
    label_port $net m3 [expr {$right - 0.5}] [expr {$yp - 0.2}] $right [expr {$yp + 0.2}]
}

# Supply rails across the array and down to the OTA's VDD
foreach layer {m1 m2} {
    rect $layer $sw_width 0.0 $ota_left 2.0
    rect $layer $sw_width [expr {$sw_height - 2.0}] [expr {$ota_left + 3.0}] $sw_height
}
set ota_vdd [lindex [ota_pin VDD] 1]
rect m2 [expr {$ota_left + 1.0}] [expr {$ota_vdd - 0.5}] [expr {$ota_left + 3.0}] $sw_height
rect via1 [expr {$sw_width + 0.5}] 0.8 [expr {$ota_left - 0.5}] 1.2
rect via1 [expr {$sw_width + 0.5}] [expr {$sw_height - 1.2}] [expr {$ota_left + 2.5}] [expr {$sw_height - 0.8}]
label_port VSS m2 [expr {$sw_width + 2.0}] 0.5 [expr {$sw_width + 4.0}] 1.5
label_port VDD m2 [expr {$sw_width + 2.0}] [expr {$sw_height - 1.5}] [expr {$sw_width + 4.0}] [expr {$sw_height - 0.5}]

# Dummy ring down to the VSS rail
set xleg $caps_x
set yleg [expr {$caps_y - 8.7}]
rect m3 [expr {$xleg - 0.3}] [expr {$yleg - 0.3}] [expr {$xleg + 0.3}] [expr {$yleg + 0.3}]
rect via2 [expr {$xleg - 0.1}] [expr {$yleg - 0.1}] [expr {$xleg + 0.1}] [expr {$yleg + 0.1}]
rect m2 [expr {$xleg - 0.3}] 0.5 [expr {$xleg + 0.3}] [expr {$yleg + 0.3}]

# Left-edge ports of the switches
foreach {net y} {x1p 61.5 x1n 52.5 vcmi 57.0 VREFN 4.5 vcm 6.0 VREFP 7.5} {
    set half [expr {$net in {x1p x1n} ? 0.25 : 0.3}]
    label_port $net m3 0 [expr {$y - $half}] 0.5 [expr {$y + $half}]
}

# Clock and level stubs of the switches up to the top edge
set sw_top {p1d 10 p1db 11.5 dn 19.5 dp 21 dpb 29.5 dnb 31 vcmo 37.2 p2d 39 p2db 40.5
    p1 46.5 p2 57 rs 68 rsb 74.5 p1b 77.0 p2b 78.2}
foreach {net x} $sw_top {
    rect m3 [expr {$x - 0.3}] [expr {$sw_height - 0.5}] [expr {$x + 0.3}] $top
    label_port $net m3 [expr {$x - 0.3}] [expr {$top - 0.5}] [expr {$x + 0.3}] $top
}

# OTA bias stubs up to the top edge
foreach net {vbp vbpc vbnc vbn} {
    lassign [ota_pin $net] x y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] $top
    label_port $net m3 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top
}

# Phases and vcmo shared by the switches and the OTA, over the array on Metal4
foreach {net y} {p1 82.5 p1b 83.5 p2 84.5 p2b 85.5 vcmo 86.5} {
    set xsw [dict get $sw_top $net]
    lassign [ota_pin $net] xota yota
    rect m4 [expr {$xsw - 0.3}] [expr {$y - 0.25}] [expr {$xota + 0.3}] [expr {$y + 0.25}]
    via3_at $xsw $y
    rect m3 [expr {$xota - 0.2}] [expr {$yota - 0.3}] [expr {$xota + 0.2}] [expr {$y + 0.3}]
    via3_at $xota $y
}

select top cell
puts "integ2 bounding box: [box values]"
gds write build/layout/integ2.gds
quit -noprompt
