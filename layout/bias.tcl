# Bias generator layout

drc off
load bias -force
select top cell
box values 0um 0um 0um 0um

# Drawing helpers, coordinates in um

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc pad {layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a via with square pads on both of its metals
proc via {level x y} {
    set lower [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $level]
    set upper [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $level]
    pad $lower $x $y
    pad $upper $x $y
    pad via$level $x $y 0.1
}

proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x $y
    }
}

proc label_port {name layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}

# Generate one device definition and remove its placed copy
proc device {kind params} {
    box values 0 0 0 0
    magic::gencell sg13g2::$kind scratch {*}[dict merge [sg13g2::${kind}_defaults] $params]
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y} {
    getcell $def 0 child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
}

# Floorplan
set width 81.0
set yn 5.0
set yp 32.5
set yvdd 35.5
set yr 70.1
set ytop 103.75
set ports {vbp vbpc vbnc vbn vcmo vcmi ready}

# Channel tracks: the NMOS row reaches only the lower ones and the PMOS row only
# the upper ones, so that their metal2 drops never meet. Nets on both rows get
# one track in each half, joined on metal4 at the right.
set shared {vbn vbp kick vbpc cmref vbnc shift sense senseb ready}
set lower {degen dsrc nsrc vcmi VDD}
set upper {tail VSS vcmo}
foreach net $shared {
    lappend lower $net.n
    lappend upper $net.p
}
set tracks [dict create]
set reach [dict create]
set index 0
foreach name [concat $lower $upper] {
    dict set tracks $name [expr {8.6 + 0.8 * $index}]
    dict set reach $name {}
    incr index
}

# Track of a net as seen from the lower or upper half
proc trackname {net side} {
    if {$net in $::shared} {
        return [expr {$side eq "upper" ? "$net.p" : "$net.n"}]
    }
    return $net
}

proc track {net {side upper}} {
    return [dict get $::tracks [trackname $net $side]]
}

# Note where a net meets its track, for the track length
proc touch {net x {side upper}} {
    dict lappend ::reach [trackname $net $side] $x
}

# Drop a metal2 line from y to its net: a track, or a supply rail
proc drop {net x y} {
    switch $net {
        VSS {
            if {$y < $::yn + 10.0} {
                vwire metal2 $x $y 1.0
                return
            }
            vwire metal2 $x $y [expr {[track VSS] - 0.15}]
            pad via2 $x [track VSS] 0.1
            touch VSS $x
        }
        VDD {
            if {$y > $::yn + 10.0} {
                vwire metal2 $x $y $::yvdd
                return
            }
            vwire metal2 $x $y [expr {[track VDD] + 0.15}]
            pad via2 $x [track VDD] 0.1
            touch VDD $x
        }
        default {
            set side [expr {$y < $::yn + 10.0 ? "lower" : "upper"}]
            set yt [track $net $side]
            set dir [expr {$yt > $y ? 1 : -1}]
            vwire metal2 $x $y [expr {$yt + $dir * 0.15}]
            pad via2 $x $yt 0.1
            touch $net $x $side
        }
    }
}

# Take a gate contact up or down to a via1 and on to its net
proc gate {net x ypad dir {gx 0.0}} {
    set yv [expr {$ypad + $dir * 0.5}]
    vwire metal1 $x $ypad [expr {$yv + $dir * 0.15}] 0.28
    if {$gx != 0.0} {
        hwire metal1 $yv [expr {$x - 0.14}] [expr {$x + $gx + ($gx > 0 ? 0.14 : -0.14)}] 0.3
    }
    pad via1 [expr {$x + $gx}] $yv 0.1
    vwire metal2 [expr {$x + $gx}] [expr {$yv - 0.15}] [expr {$yv + 0.15}]
    drop $net [expr {$x + $gx}] $yv
}

# Device definitions, one a size
set defs [dict create]
proc mosdef {type w l args} {
    set key [list $type $w $l {*}$args]
    if {![dict exists $::defs $key]} {
        set params [list w $w l $l nf 1 doports 0 viagate 0 {*}$args]
        if {$w < 0.3} {
            lappend params topc 0 botc 0
        } elseif {$type eq "sg13_lv_nmos"} {
            lappend params topc 1 botc 0
        } else {
            lappend params topc 0 botc 1
        }
        dict set ::defs $key [device $type $params]
    }
    return [dict get $::defs $key]
}

# Place a MOS with its diffusion centre at x y, source on the left
# NMOS gates leave upwards and PMOS gates downwards. The generator's own gate
# contact on a 0.15 um device breaks M1.b against the widened diffusion, so those
# get a poly neck and a contact of their own.
proc mos {name type w l x y source drain gatenet {gx 0.0}} {
    set def [mosdef $type $w $l]
    set dir [expr {$type eq "sg13_lv_nmos" ? 1 : -1}]
    if {$w < 0.3} {
        set offset 0.0
        set half [expr {min($l, 0.4) / 2.0}]
        set ypad [expr {$y + $dir * 0.7}]
        rect poly [expr {$x - $half}] [expr {$y + $dir * 0.2}] [expr {$x + $half}] [expr {$ypad + $dir * 0.15}]
        pad pc $x $ypad 0.15
        set column [expr {$l / 2.0 + 0.22}]
    } else {
        set offset [expr {-$dir * 0.095}]
        set ypad [expr {$y + $dir * ($w / 2.0 + 0.22)}]
        set column [expr {($l + 0.38) / 2.0}]
    }
    place $def $name $x [expr {$y - $offset}]

    # Stretch short contact columns away from the gate to meet M1.d
    if {$w < 0.5} {
        foreach xc [list [expr {$x - $column}] [expr {$x + $column}]] {
            rect metal1 [expr {$xc - 0.15}] $y [expr {$xc + 0.15}] [expr {$y - $dir * 0.4}]
        }
    }
    drop $source [expr {$x - $column}] $y
    drop $drain [expr {$x + $column}] $y
    if {$gatenet eq "dummy"} {
        gate $source $x $ypad $dir [expr {-$column}]
    } elseif {$gatenet ne ""} {
        gate $gatenet $x $ypad $dir $gx
    }
}

# Supply rails with substrate and well ties
rect psd 0.3 0.1 [expr {$width - 0.3}] 1.1
rect psc 0.5 0.3 [expr {$width - 0.5}] 0.9
rect nwell 0.5 30.9 61.3 37.3
rect nsd 0.8 34.9 61.0 35.9
rect nsc 1.0 35.1 60.8 35.7
foreach layer {metal1 metal2} {
    rect $layer 0 0 $width 2.0
    rect $layer 0 34.5 $width 36.5
}
rect via1 0.5 1.2 [expr {$width - 0.5}] 1.8
rect via1 0.5 35.9 [expr {$width - 0.5}] 36.3
rect metal2 2.0 103.0 77.0 104.5

# Beta-multiplier pair: MN2 in four units around MN1, dummies at both ends
set pair {DN1 VSS VSS dummy MN2A degen vbp vbn MN2B degen vbp vbn MN1 VSS vbn vbn
          MN2C degen vbp vbn MN2D degen vbp vbn DN2 VSS VSS dummy}
set x 8.5
foreach {name source drain gatenet} $pair {
    mos $name sg13_lv_nmos 4 1 $x $yn $source $drain $gatenet
    set x [expr {$x + 3.0}]
}

# Start-up, cascode bias, common-mode and ready NMOS
mos MS1 sg13_lv_nmos 0.3 0.5 2.5 $yn VSS vbp kick
mos MS3 sg13_lv_nmos 1 1 5.0 $yn VSS kick vbn
mos MN4 sg13_lv_nmos 2 1 29.5 $yn VSS vbpc vbn
mos MN5 sg13_lv_nmos 2.3 1 32.5 $yn VSS cmref vbn
mos MN12 sg13_lv_nmos 2 1 35.5 $yn VSS vcmi vbn
mos MN6 sg13_lv_nmos 4 1 38.5 $yn dsrc sense vbn
mos MN3 sg13_lv_nmos 0.5 0.5 41.5 $yn nsrc vbnc vbnc
mos MN10 sg13_lv_nmos 1 1 44.5 $yn cmref shift shift
mos MN11 sg13_lv_nmos 2 1 47.5 $yn vcmi VDD shift
mos MN7 sg13_lv_nmos 0.15 1 50.5 $yn VSS sense kick
mos MN8 sg13_lv_nmos 0.15 0.5 53.5 $yn VSS senseb sense
mos MN9 sg13_lv_nmos 0.3 0.13 56.5 $yn VSS ready senseb -0.8

# PMOS mirror: MP1 and MP2 in four units each, ABBAABBA, outputs at both sides
set mirror {DP1 VDD dummy MP3 vbnc vbp MP1A vbn vbp MP2A vbp vbp MP2B vbp vbp
            MP1B vbn vbp MP1C vbn vbp MP2C vbp vbp MP2D vbp vbp MP1D vbn vbp
            MP9 shift vbp MP6 sense vbp DP2 VDD dummy}
set x 28.5
foreach {name drain gatenet} $mirror {
    mos $name sg13_lv_pmos 1.5 0.5 $x $yp VDD $drain $gatenet
    set x [expr {$x + 2.2}]
}

# Start-up load, cascode diode and ready inverters
mos MS2 sg13_lv_pmos 0.15 20 12.5 $yp VDD kick VSS
mos MP4 sg13_lv_pmos 1 1 25.5 $yp VDD vbpc vbpc
mos MP7 sg13_lv_pmos 0.3 0.5 57.5 $yp VDD senseb sense
mos MP8 sg13_lv_pmos 0.6 0.13 60.0 $yp VDD ready senseb -0.8

# MP5 in its own well on the tail, gate tied to its drain
set xp5 65.5
mos MP5 sg13_lv_pmos 1 0.4 $xp5 $yp tail cmref ""
set ypad [expr {$yp - 0.72}]
rect metal1 [expr {$xp5 - 0.18}] [expr {$ypad - 0.08}] [expr {$xp5 + 0.54}] [expr {$ypad + 0.08}]
rect metal1 [expr {$xp5 + 0.24}] [expr {$ypad - 0.08}] [expr {$xp5 + 0.54}] $yp
rect nwell 63.3 30.9 67.9 34.2
rect nsd 63.9 31.8 64.5 33.2
rect nsc 64.0 31.9 64.4 33.1
rect metal1 64.0 [expr {$yp - 0.15}] [expr {$xp5 - 0.3}] [expr {$yp + 0.15}]

# Resistor segments, vertical at a 1.5 um pitch
proc rx {position} {
    return [expr {3.0 + 1.5 * $position}]
}
set rdefs [dict create]
proc segment {length position} {
    if {![dict exists $::rdefs $length]} {
        dict set ::rdefs $length [device rppd [list w 0.5 l $length bar 0 guard 0 doports 0]]
    }
    place [dict get $::rdefs $length] R$position [rx $position] $::yr
}
proc head {length side} {
    return [expr {$::yr + $side * ($length / 2.0 + 0.24)}]
}

# Join two heads: metal2 at the heads, metal2 clear of them, or metal3
proc link {style length side from to} {
    set y [head $length $side]
    set x1 [rx $from]
    set x2 [rx $to]
    switch $style {
        m2 {
            hwire metal2 $y $x1 $x2
        }
        m2clear {
            set yl [expr {$y + $side * 0.6}]
            foreach x [list $x1 $x2] {
                vwire metal2 $x $y [expr {$yl + $side * 0.15}] 0.3
            }
            hwire metal2 $yl $x1 $x2
        }
        m3 {
            foreach x [list $x1 $x2] {
                rect metal2 [expr {$x - 0.25}] [expr {$y - 0.185}] [expr {$x + 0.25}] [expr {$y + 0.185}]
                pad via2 $x $y 0.1
            }
            hwire metal3 $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]
        }
    }
}

# Draw a series chain; sides alternate from the far side of its first head
proc chain {positions length first style} {
    set side [expr {-$first}]
    foreach position $positions {segment $length $position}
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        link $style $length $side [lindex $positions $k] [lindex $positions [expr {$k + 1}]]
        set side [expr {-$side}]
    }
}

# Take a head to a supply rail or down to its track on metal4
proc rail {length position side} {
    set y [head $length $side]
    if {$side > 0} {
        vwire metal2 [rx $position] $y $::ytop 0.3
    } else {
        vwire metal2 [rx $position] $y $::yvdd 0.3
    }
}
proc riser {net x ytop {side upper}} {
    set y [track $net $side]
    vwire metal4 $x $y $ytop 0.3
    via 3 $x $y
    touch $net $x $side
}
proc headriser {net length position side} {
    set x [rx $position]
    set y [head $length $side]
    stack $x $y 2 4
    riser $net $x $y [expr {$net in $::lower ? "lower" : "upper"}]
}

# Divider R5 and R6 interleaved segment by segment, 16 x 62.5 um each
set r5 {}
set r6 {}
for {set k 0} {$k < 16} {incr k} {
    lappend r5 [expr {2 * $k}]
    lappend r6 [expr {2 * $k + 1}]
}
chain $r5 62.5 -1 m2clear
chain $r6 62.5 1 m3
rail 62.5 0 -1
headriser vcmo 62.5 1 1
rail 62.5 31 1

# R5 ends on the bottom head of its last segment, under the link rows
set y [expr {[head 62.5 -1] - 1.2}]
vwire metal2 [rx 30] [head 62.5 -1] [expr {$y - 0.15}] 0.3
stack [rx 30] $y 2 4
riser vcmo [rx 30] $y

# R4 5 x 63 um, R2 4 x 38.5 um, RD 2 x 54.5 um, R1 15.5 um
chain {32 33 34 35 36} 63 -1 m2
rail 63 32 -1
headriser tail 63 36 1
chain {37 38 39 40} 38.5 1 m2
rail 38.5 37 1
headriser nsrc 38.5 40 1
chain {41 42} 54.5 1 m2
rail 54.5 41 1
headriser dsrc 54.5 42 1
chain {43} 15.5 1 m2
rail 15.5 43 1
headriser degen 15.5 43 -1

# MIM capacitors over the resistors, bottom plates on the supplies
# The generator clamps a side to 30 um unless its limits are raised
set c36 [device cap_cmim {w 36.5 l 36.5 wmax 36.5 lmax 36.5}]
set c18 [device cap_cmim {w 18 l 18}]

# Top plate out to a Metal5 island beside the plate edge, then metal4 at x
proc topplate {x yedge side} {
    set yi [expr {$yedge + $side * 1.0}]
    rect metal5 [expr {$x - 0.45}] [expr {$yi - 0.7}] [expr {$x + 1.35}] [expr {$yi + 0.7}]
    via 4 $x $yi
    pad via5 [expr {$x + 0.85}] $yi 0.31
    rect metal6 [expr {$x - 0.15}] [expr {$yedge - $side * 2.5}] [expr {$x + 1.85}] [expr {$yi + $side * 1.0}]
    return $yi
}

# Row of four 18 um capacitors
set yb0 39.5
foreach {name def xc top bottom xtop xbottom} [list \
        XC3 $c18 10.6 vbp VDD 6.75 12.75 \
        XC4 $c18 30.4 vbn VSS 26.25 32.25 \
        XC5 $c18 50.2 vbpc VDD 45.75 51.75 \
        XC6 $c18 70.0 vbnc VSS 65.25 71.25] {
    place $def $name $xc [expr {$yb0 + 9.6}]
    riser $top $xtop [topplate $xtop $yb0 -1]
    set y [expr {$yb0 + 0.3}]
    via 4 $xbottom $y
    if {$bottom eq "VDD"} {
        vwire metal4 $xbottom $yvdd $y 0.3
        stack $xbottom $yvdd 2 4
    } else {
        riser VSS $xbottom $y
    }
}

# Two 36.5 um capacitors above them
set ya1 97.1
foreach {name xc top xtop xbottom} {XC2 19.85 vcmo 18.75 24.75 XC1 59.15 vcmi 54.75 60.75} {
    place $c36 $name $xc [expr {$ya1 - 18.85}]
    riser $top $xtop [topplate $xtop $ya1 1]
    set y [expr {$ya1 - 0.3}]
    via 4 $xbottom $y
    vwire metal4 $xbottom $y $ytop 0.3
    stack $xbottom $ytop 2 4
}

# Upper VSS rail down to its track
stack 75.0 $ytop 2 4
riser VSS 75.0 $ytop

# Supply tracks to their rails
vwire metal2 0.6 1.0 [expr {[track VSS] + 0.15}]
pad via2 0.6 [track VSS] 0.1
touch VSS 0.6
vwire metal2 80.4 [expr {[track VDD] - 0.15}] $yvdd
pad via2 80.4 [track VDD] 0.1
touch VDD 80.4

# Join the two halves of each shared net
foreach net $shared x {68.5 69.3 70.1 72.1 72.9 73.7 76.0 76.8 77.6 78.4} {
    set y1 [track $net lower]
    set y2 [track $net upper]
    vwire metal4 $x $y1 $y2 0.3
    foreach y [list $y1 $y2] {via 3 $x $y}
    touch $net $x lower
    touch $net $x upper
}

# Tracks, out to the left edge for ports
dict for {name y} $tracks {
    set xs [dict get $reach $name]
    if {[llength $xs] == 0} continue
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {[lindex [split $name .] 0] in $ports && ![string match *.n $name]} {set x1 0.0}
    hwire metal3 $y $x1 $x2
}

# Port labels
foreach net $ports {
    set y [track $net upper]
    label_port $net metal3 0.0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}
label_port VSS metal2 0.0 0.0 1.0 2.0
label_port VDD metal2 0.0 34.5 1.0 36.5

select top cell
puts "bias bounding box: [box values]"
gds write build/layout/bias.gds
quit -noprompt
