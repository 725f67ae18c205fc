# Bias generator layout

drc off
load bias -force
select top cell
box values 0um 0um 0um 0um

source layout/draw.tcl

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
set ntop 11.0
set pbottom 44.0
set ymid 27.6
set yvdd 55.5
set yr 90.1
set ytop 123.75
set ports {vbp vbpc vbnc vbn vcmo vcmi ready}

# Channel tracks: the NMOS row reaches only the lower ones and the PMOS row only
# the upper ones, so that their metal2 drops never meet. Nets on both rows get
# one track in each half, joined on metal4 at the left.
set shared {vbnr vbp kick vbn vbpc vgc dr3 ycs cmref shift sense senseb ready}
set lower {degen dsrc nb yf vcmi VDD}
set upper {VSS xk xs vbnc tail vcmo}
foreach net $shared {
    lappend lower $net.n
    lappend upper $net.p
}
set tracks [dict create]
set reach [dict create]
set index 0
foreach name [concat $lower $upper] {
    dict set tracks $name [expr {12.8 + 0.8 * $index}]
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
    set side [expr {$y < $::ymid ? "lower" : "upper"}]
    if {$net eq "VSS" && $side eq "lower"} {
        vwire metal2 $x $y 1.0
        return
    }
    if {$net eq "VDD" && $side eq "upper"} {
        vwire metal2 $x $y $::yvdd
        return
    }
    set yt [track $net $side]
    set dir [expr {$yt > $y ? 1 : -1}]
    vwire metal2 $x $y [expr {$yt + $dir * 0.15}]
    pad via2 $x $yt 0.1
    touch $net $x $side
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
        set params [list w $w l $l nf 1 doports 0 viagate 0]
        if {$w < 0.3} {
            lappend params topc 0 botc 0
        } elseif {$type eq "sg13_lv_nmos"} {
            lappend params topc 1 botc 0
        } else {
            lappend params topc 0 botc 1
        }
        dict set ::defs $key [device $type [concat $params $args]]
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

# NMOS hang from a common gate line, PMOS stand on one
proc nmos {name w l x source drain gatenet {gx 0.0}} {
    mos $name sg13_lv_nmos $w $l $x [expr {$::ntop - $w / 2.0}] $source $drain $gatenet $gx
}
proc pmos {name w l x source drain gatenet {gx 0.0}} {
    mos $name sg13_lv_pmos $w $l $x [expr {$::pbottom + $w / 2.0}] $source $drain $gatenet $gx
}

# Supply rails with substrate and well ties
rect psd 0.3 0.1 [expr {$width - 0.3}] 1.1
rect psc 0.5 0.3 [expr {$width - 0.5}] 0.9
rect nwell 0.5 43.1 51.0 57.3
rect nsd 0.8 54.9 50.7 55.9
rect nsc 1.0 55.1 50.5 55.7
foreach layer {metal1 metal2} {
    rect $layer 0 0 $width 2.0
    rect $layer 0 54.5 $width 56.5
}
rect via1 0.5 1.2 [expr {$width - 0.5}] 1.8
rect via1 0.5 55.9 50.5 56.3
rect metal2 1.0 123.0 80.0 124.5

# Start-up pull-down and release
nmos MS1 0.3 0.5 2.5 VSS vbp kick
nmos MS3 1 1 5.0 VSS kick vbnr

# Beta-multiplier pair: MN2 in four units around MN1, dummies at both ends
set pair {DN1 VSS VSS dummy MN2A degen vbp vbnr MN2B degen vbp vbnr MN1 VSS vbnr vbnr
          MN2C degen vbp vbnr MN2D degen vbp vbnr DN2 VSS VSS dummy}
set x 8.5
foreach {name source drain gatenet} $pair {
    nmos $name 4 1 $x $source $drain $gatenet
    set x [expr {$x + 3.0}]
}

# vbn diode and the replica stack, 8 um sinks as in OTA1
# The gate of a 0.3 um or shorter device leaves beside its source column.
nmos MN13 8 1 29.5 VSS vbn vbn
nmos MN16 8 1 32.5 VSS yf vbn
nmos MN15 1 0.13 35.5 yf ycs VDD -0.8
nmos MN14 2.5 0.3 38.5 ycs dr3 vgc -0.8
nmos MN3 1.25 0.3 41.5 nb vgc vgc -0.8

# Cascode, common-mode and ready NMOS
nmos MN4 1 1 44.5 VSS vbpc vbnr
nmos MN5 2.3 1 47.5 VSS cmref vbnr
nmos MN10 1 1 50.5 cmref shift shift
nmos MN11 2 1 53.5 vcmi VDD shift
nmos MN12 2 1 56.5 VSS vcmi vbnr
nmos MN6 4 1 59.5 dsrc sense vbnr
nmos MN7 0.15 1 62.5 VSS sense kick
nmos MN8 0.15 0.5 65.5 VSS senseb sense
nmos MN9 0.3 0.13 68.5 VSS ready senseb -0.8

# Cascode replica and the dr3 load
pmos MP4S 0.9 0.13 3.0 xk xs VSS -0.8
pmos MP4 2.7 0.3 5.5 xs vbpc vbpc -0.8
pmos MP11 3 0.5 8.0 VDD dr3 dr3

# PMOS mirror: MP1 and MP2 in four units each, ABBAABBA, MP10 in two units at
# the same distance either side
set mirror {DP1 VDD dummy MP3 vgc vbp MP10A vbn vbp MP1A vbnr vbp MP2A vbp vbp
            MP2B vbp vbp MP1B vbnr vbp MP1C vbnr vbp MP2C vbp vbp MP2D vbp vbp
            MP1D vbnr vbp MP10B vbn vbp MP9 shift vbp MP6 sense vbp DP2 VDD dummy}
set x 10.5
foreach {name drain gatenet} $mirror {
    pmos $name 1.5 0.5 $x VDD $drain $gatenet
    set x [expr {$x + 2.2}]
}

# Start-up load above the mirror, its drain and gate dropping between units
mos MS2 sg13_lv_pmos 0.15 20 29.98 49.0 VDD kick VSS -0.78

# Ready inverters and the follower bias
pmos MP7 0.3 0.5 44.0 VDD senseb sense
pmos MP8 0.6 0.13 46.5 VDD ready senseb -0.8
pmos MP12 9.6 1 49.5 VDD vbnc vbp

# Follower replica MP13 in its own well on vbnc, two 6 um fingers as OTA1's MF.
# Both gate contacts are joined so that the fingers extract as one device.
set x13 55.5
set y13 [expr {$pbottom + 3.0}]
place [mosdef sg13_lv_pmos 6 1 nf 2] MP13 $x13 [expr {$y13 - 0.095}]
set ypad [expr {$pbottom - 0.22}]
rect metal1 [expr {$x13 - 1.17}] [expr {$ypad - 0.08}] [expr {$x13 + 1.17}] [expr {$ypad + 0.08}]
gate ycs $x13 $ypad -1 -0.69
drop vbnc [expr {$x13 - 1.38}] $y13
drop VSS $x13 $y13
drop vbnc [expr {$x13 + 1.38}] $y13
rect nwell 53.0 42.9 58.75 51.1
rect nsd 57.55 45.0 58.15 49.0
rect nsc 57.65 45.1 58.05 48.9
rect metal1 [expr {$x13 + 1.38}] [expr {$y13 - 0.15}] 58.05 [expr {$y13 + 0.15}]

# MP5 in its own well on the tail, gate and drain both on cmref
set x5 63.0
pmos MP5 2 0.2 $x5 tail cmref cmref -0.8
set y5 [expr {$pbottom + 1.0}]
rect nwell 60.85 42.9 64.2 46.1
rect nsd 61.45 44.2 62.05 45.8
rect nsc 61.55 44.3 61.95 45.7
rect metal1 61.55 [expr {$y5 - 0.15}] [expr {$x5 - 0.29}] [expr {$y5 + 0.15}]

# Resistor segments, vertical at a 1.5 um pitch
proc rx {position} {
    return [expr {3.0 + 1.5 * $position}]
}
set rdefs [dict create]
proc rdef {length} {
    if {![dict exists $::rdefs $length]} {
        dict set ::rdefs $length [device rppd [list w 0.5 l $length bar 0 guard 0 doports 0]]
    }
    return [dict get $::rdefs $length]
}
proc segment {length position} {
    place [rdef $length] R$position [rx $position] $::yr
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

# R4 5 x 63 um, RD 2 x 45.5 um, R1 13 um
chain {32 33 34 35 36} 63 -1 m2
rail 63 32 -1
headriser tail 63 36 1
chain {37 38} 45.5 1 m2
rail 45.5 37 1
headriser dsrc 45.5 38 1
chain {39} 13 1 m2
rail 13 39 1
headriser degen 13 39 -1

# String RA, RM, RB in three tiers of about 16.5 um segments. RA (4 x 16.5),
# RB (3 x 17) and two of RM's segments share the middle tier, RM (26 x 16.54)
# fills the tiers above and below, so that all three have their centroid at the
# middle of the block. Middle-tier columns sit at whole positions, the outer
# tiers at half positions in between.
proc bx {position} {
    return [expr {65.25 + 1.5 * $position}]
}
set tiers [list [expr {$yr - 19.85}] $yr [expr {$yr + 20.25}]]
set heads [dict create]
proc bseg {name length position tier} {
    set yc [lindex $::tiers $tier]
    place [rdef $length] $name [bx $position] $yc
    set offset [expr {$length / 2.0 + 0.24}]
    dict set ::heads $name [list [bx $position] [expr {$yc - $offset}] [expr {$yc + $offset}]]
}

# Head of a segment: x, y and the gap it lies in (gap g is under tier g)
proc bhead {name side} {
    lassign [dict get $::heads $name] x ybottom ytop
    set tier [string index $name 2]
    if {$side eq "bottom"} {
        return [list $x $ybottom $tier]
    }
    return [list $x $ytop [expr {$tier + 1}]]
}

# Tier 1: B A M A B A M A B from the left
foreach {name length position} {
    RB1_1 17 0 RA1_1 16.5 1 RM1_1 16.54 2 RA1_2 16.5 3 RB1_2 17 4
    RA1_3 16.5 5 RM1_2 16.54 6 RA1_4 16.5 7 RB1_3 17 8
} {
    bseg $name $length $position 1
}
for {set k 0} {$k < 12} {incr k} {
    bseg RM0_[expr {$k + 1}] 16.54 [expr {$k - 1.5}] 0
    bseg RM2_[expr {$k + 1}] 16.54 [expr {$k - 1.5}] 2
}

# Series order of the string, each step naming the head it leaves by
set order {RA1_4 top RA1_3 bottom RA1_2 top RA1_1 bottom}
for {set k 1} {$k <= 12} {incr k} {
    lappend order RM0_$k [expr {$k % 2 ? "bottom" : "top"}]
}
lappend order RM1_2 top
for {set k 12} {$k >= 1} {incr k -1} {
    lappend order RM2_$k [expr {$k % 2 ? "bottom" : "top"}]
}
lappend order RM1_1 bottom RB1_1 top RB1_2 bottom RB1_3 top

# Links: neighbours in an outer tier on metal2 at the heads, all others on
# metal3 lanes in the gap between the tiers
set lanes {}
set links {}
set previous ""
foreach {name leave} $order {
    set enter [expr {$leave eq "top" ? "bottom" : "top"}]
    if {$previous ne ""} {
        lappend links [list $previous [bhead $name $enter] $name]
    }
    set previous [bhead $name $leave]
}
set nets {}
foreach link $links {
    lassign $link from to name
    lassign $from x1 y1 gap
    lassign $to x2 y2 gap2
    if {$gap != $gap2} {error "link to $name crosses a tier"}
    if {abs($y1 - $y2) < 0.01 && abs($x1 - $x2) < 1.6} {
        hwire metal2 $y1 $x1 $x2
        continue
    }
    lappend lanes [list $gap [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $x1 $y1 $x2 $y2 $name]
}

# Lanes in a gap: the lowest free one whose span clears every other there
proc lanebase {gap} {
    set low -1e9
    set high 1e9
    dict for {name head} $::heads {
        lassign $head x ybottom ytop
        set tier [string index $name 2]
        if {$tier == $gap - 1} {set low [expr {max($low, $ytop)}]}
        if {$tier == $gap} {set high [expr {min($high, $ybottom)}]}
    }
    return [list $low $high]
}
set taken [dict create]
set laney [dict create]
foreach lane [lsort -real -index 1 $lanes] {
    lassign $lane gap xmin xmax x1 y1 x2 y2 name
    set level 0
    while {[dict exists $taken $gap,$level]} {
        set clear 1
        foreach span [dict get $taken $gap,$level] {
            lassign $span a b
            if {$xmin < $b + 0.8 && $xmax > $a - 0.8} {set clear 0}
        }
        if {$clear} break
        incr level
    }
    dict lappend taken $gap,$level [list $xmin $xmax]
    lassign [lanebase $gap] low high
    set y [expr {$low + 0.8 + 0.6 * $level}]
    if {$y > $high - 0.8} {error "gap $gap is too low for lane $level"}
    foreach {x yh} [list $x1 $y1 $x2 $y2] {
        vwire metal2 $x $yh $y 0.3
        via 2 $x $y
    }
    hwire metal3 $y $xmin $xmax
    dict set laney $name $y
}

# Ends: VDD down to the lower rail, VSS up to the upper one on metal4
lassign [bhead RA1_4 bottom] x y
stack $x $y 2 4
vwire metal4 $x $yvdd $y 0.3
stack $x $yvdd 2 4
lassign [bhead RB1_3 top] x y
stack $x $y 2 4
vwire metal4 $x $y $ytop 0.3
stack $x $ytop 2 4

# Taps xk and nb from their lanes down to the tracks
set y [dict get $laney RM0_1]
via 3 64.0 $y
riser xk 64.0 $y
set y [dict get $laney RB1_1]
via 3 67.5 $y
riser nb 67.5 $y lower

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
set yb0 59.5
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
set ya1 117.1
foreach {name xc top xtop xbottom} {XC2 19.85 vcmo 18.75 24.75 XC1 59.15 vcmi 54.75 60.75} {
    place $c36 $name $xc [expr {$ya1 - 18.85}]
    riser $top $xtop [topplate $xtop $ya1 1]
    set y [expr {$ya1 - 0.3}]
    via 4 $xbottom $y
    vwire metal4 $xbottom $y $ytop 0.3
    stack $xbottom $ytop 2 4
}

# Upper VSS rail down to its track
stack 1.5 $ytop 2 4
riser VSS 1.5 $ytop

# Supply tracks to their rails
vwire metal2 0.6 1.0 [expr {[track VSS] + 0.15}]
pad via2 0.6 [track VSS] 0.1
touch VSS 0.6
vwire metal2 80.4 [expr {[track VDD] - 0.15}] $yvdd
pad via2 80.4 [track VDD] 0.1
touch VDD 80.4

# Join the two halves of each shared net
set x 7.6
foreach net $shared {
    set y1 [track $net lower]
    set y2 [track $net upper]
    vwire metal4 $x $y1 $y2 0.3
    foreach y [list $y1 $y2] {via 3 $x $y}
    touch $net $x lower
    touch $net $x upper
    set x [expr {$x + 0.8}]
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
label_port VDD metal2 0.0 54.5 1.0 56.5

select top cell
puts "bias bounding box: [box values]"
gds write build/layout/bias.gds
quit -noprompt
