# OTA2 layout

drc off
load ota2 -force
select top cell
units microns

source layout/draw.tcl
source layout/devices.tcl

set devices [dict create]

# Floorplan, coordinates in um; the axis is x = 0, the p half is on the left
set xedge 23.0
set ytop 47.2
set yvdd [expr {$ytop - 2.0}]
set yA 8.7
set yB 16.6
set yP 22.5
set yF 22.5
set yD 30.0
set yE 36.0
set youtn 2.6
set youtp 3.4
set yvbn 4.2
set yfold 12.0
set ytap 13.5
set band [dict create vbpc 38.9 vbp 39.7 cmc 40.5 vcmo 41.3 p2b 42.1 p2 42.9 p1b 43.7 p1 44.5]

# Rails, substrate and well ties
rect nwell -$xedge 26.8 $xedge $ytop
rect psd [expr {-$xedge + 0.3}] 0.1 [expr {$xedge - 0.3}] 1.1
rect psc [expr {-$xedge + 0.5}] 0.3 [expr {$xedge - 0.5}] 0.9
rect nsd [expr {-$xedge + 0.3}] [expr {$ytop - 1.6}] [expr {$xedge - 0.3}] [expr {$ytop - 0.6}]
rect nsc [expr {-$xedge + 0.5}] [expr {$ytop - 1.4}] [expr {$xedge - 0.5}] [expr {$ytop - 0.8}]
foreach ybottom [list 0.0 $yvdd] {
    rect metal1 -$xedge $ybottom $xedge [expr {$ybottom + 2.0}]
    rect metal2 -$xedge $ybottom $xedge [expr {$ybottom + 2.0}]
}
rect via1 [expr {-$xedge + 0.5}] 1.2 [expr {$xedge - 0.5}] 1.8
rect via1 [expr {-$xedge + 0.5}] [expr {$yvdd + 0.2}] [expr {$xedge - 0.5}] [expr {$yvdd + 0.6}]

# Substrate tie above the sinks
foreach s {-1 1} {
    rect psd [expr {$s * 1.0}] [expr {$ytap - 0.3}] [expr {$s * 22.5}] [expr {$ytap + 0.3}]
    rect psc [expr {$s * 1.2}] [expr {$ytap - 0.2}] [expr {$s * 22.3}] [expr {$ytap + 0.2}]
    rect metal1 [expr {$s * 1.0}] [expr {$ytap - 0.3}] [expr {$s * 22.5}] [expr {$ytap + 0.3}]
}

# Output tracks along the VSS edge, across the whole cell
hwire metal3 $youtn -$xedge $xedge 0.4
hwire metal3 $youtp -$xedge $xedge 0.4

# vbn from its port down the axis to the sink gates
hwire metal3 $yvbn -11.74 11.74
vwire metal4 0 $yvbn $ytop 0.3
cut3 0 $yvbn

# Input pair, one diffusion: D AA BB BB AA D, A = M1 (inp), B = M2 (inn)
# Fingers are 2 um so that each device has four and the pattern stays common-centroid.
mos PAIR sg13_lv_pmos 2 0.4 10 0 $yP topc 0 botc 1 conn_gates 0 viagate 0
set ygp [gatey PAIR bottom]
set yga [expr {$yP - 3.1}]
set ygb [expr {$yP - 2.3}]
foreach index {1 2 7 8} {
    set x [finger PAIR $index]
    gatetap $x $ygp -1 $yga
    cut2 $x $yga
}
foreach index {3 4 5 6} {
    set x [finger PAIR $index]
    gatetap $x $ygp -1 $ygb
    cut2 $x $ygb
}
hwire metal3 $yga -4.3 [finger PAIR 8]
hwire metal3 $ygb -4.3 [finger PAIR 6]
foreach {index column next} {0 0 1 9 10 9} {
    set x [finger PAIR $index]
    set xc [col PAIR $column]
    set xn [col PAIR $next]
    rect metal1 [expr {min($x, $xc) - 0.13}] [expr {$ygp - 0.08}] [expr {max($x, $xc) + 0.13}] [expr {$ygp + 0.08}]
    rect metal1 [expr {$xc - 0.15}] [expr {$ygp - 0.08}] [expr {$xc + 0.15}] [expr {$yP - 0.8}]
    rect metal1 [expr {min($xc, $xn) - 0.15}] [expr {$yP + 0.8}] [expr {max($xc, $xn) + 0.15}] [expr {$yP + 1.15}]
}
strap PAIR {1 3 5 7 9} $yP [col PAIR 1] [col PAIR 9]
strap PAIR {2 8} [expr {$yP + 0.8}] [col PAIR 2] 5.0
strap PAIR {4 6} [expr {$yP - 0.8}] -5.0 [col PAIR 6]

# Pair well, tied to the tail
rect nwell -4.6 20.4 4.6 24.9
rect nsd -3.9 24.2 3.9 24.6
rect nsc -3.7 24.3 3.7 24.5
rect metal1 -3.9 24.2 3.9 24.6

# Inputs from the left edge on metal5, down to the gate lines
foreach {net y} [list inp $yga inn $ygb] {
    hwire metal5 $y -$xedge -4.3 0.4
    stack -4.3 $y 3 5
    label_port $net metal5 -$xedge [expr {$y - 0.2}] [expr {-$xedge + 0.5}] [expr {$y + 0.2}]
}

# Tail source on the axis, tail risers to the pair
mos MT sg13_lv_pmos 4 0.5 6 0 $yD topc 1 botc 0 conn_gates 1 viagate 0
strap MT {1 3 5} [expr {$yD - 1.0}] -2.0 2.0
torail MT {0 2 4 6} $yvdd
foreach x {-1.56 1.56} {
    cut3 $x $yP
    vwire metal4 $x $yP [expr {$yD - 1.0}] 0.3
    cut3 $x [expr {$yD - 1.0}]
    stack $x 24.4 1 4
}
foreach x {-1.76 1.76} {
    set y [bartap MT top $x]
    via 2 $x $y
}
hwire metal3 [expr {$yD + 2.5}] -1.76 1.76
cut3 1.76 [expr {$yD + 2.5}]
vwire metal4 1.76 [expr {$yD + 2.5}] [dict get $band vbp] 0.3
cut3 1.76 [dict get $band vbp]

# One half of the folded cascode, mirrored about x = 0
proc half {s} {
    global yA yB yP yF yD yE yfold ytap youtn youtp yvbn yvdd band xedge
    set L [expr {$s < 0 ? "P" : "N"}]
    set yout [expr {$s < 0 ? $youtp : $youtn}]

    # folding sink, drains on the fold strap, sources to the rail
    mos MS$L sg13_lv_nmos 8 1 8 [expr {$s * 7.6}] $yA topc 0 botc 1 conn_gates 1 viagate 0
    torail MS$L {0 2 4 6 8} 2.0
    strap MS$L {1 3 5 7} $yfold [col MS$L 1] [col MS$L 7]
    foreach index {1 7} {
        set x [col MS$L $index]
        set y [bartap MS$L bottom $x]
        cut2 $x $y
    }
    foreach index {0 4 8} {
        set x [col MS$L $index]
        rect metal1 [expr {$x - 0.15}] [expr {$yA + 3.8}] [expr {$x + 0.15}] [expr {$ytap - 0.2}]
    }

    # fold node up to the pair drains and the level-shift gate
    set xf [expr {$s * 5.0}]
    cut3 $xf $yfold
    vwire metal4 $xf $yfold 24.5 0.3
    cut3 $xf [expr {$yP + ($s > 0 ? 0.8 : -0.8)}]
    cut3 $xf 24.5
    hwire metal3 24.5 $xf [expr {$s * 10.5}]

    # NMOS cascode, source down to the fold strap, drain on the output trunk
    set xo [expr {$s * 6.03}]
    mos MC$L sg13_lv_nmos 4 0.5 1 [expr {$s * 6.47}] $yB topc 1 botc 0
    set xcs [expr {$s * 6.91}]
    vwire metal2 $xcs $yfold $yB 0.2
    via 2 $xcs $yfold
    stack $xo $yB 2 4
    vwire metal4 $xo $yB [expr {$yD - 1.0}] 0.3
    set ygc [gatey MC$L top]
    cut2 [expr {$s * 6.47}] $ygc
    vwire metal2 [expr {$s * 6.47}] [expr {$ygc - 0.15}] [expr {$ygc + 0.65}] 0.2
    hwire metal3 $ygc [expr {$s * 6.47}] [expr {$s * 9.76}]

    # booster, gate on the level-shift output l, drain on the cascode gate g
    mos MB$L sg13_lv_nmos 0.4 3 1 [expr {$s * 10.5}] $yB topc 1 botc 0 viagate 0
    foreach x [list [expr {$s * 8.81}] [expr {$s * 12.19}]] {
        rect metal1 [expr {$x - 0.3}] [expr {$yB - 0.13}] [expr {$x + 0.3}] [expr {$yB + 0.13}]
    }
    set xd [expr {$s * 8.81}]
    vwire metal2 $xd $yB [expr {$ygc + 0.15}] 0.2
    cut2 $xd $ygc
    set xs [expr {$s * 12.19}]
    vwire metal2 $xs $ytap $yB 0.2
    via 1 $xs $ytap
    set yl [bartap MB$L top [expr {$s * 10.5}]]
    cut2 [expr {$s * 10.5}] $yl
    hwire metal3 $yl [expr {$s * 10.5}] [expr {$s * 11.56}]
    cut3 [expr {$s * 11.56}] $yl
    vwire metal4 [expr {$s * 11.56}] $yl $yE 0.3

    # level shift in its own well, bulk on its source l
    mos MF$L sg13_lv_pmos 3 0.5 2 [expr {$s * 10.5}] $yF topc 1 botc 0 conn_gates 1 viagate 0
    rect nwell [expr {$s * 9.0}] 19.8 [expr {$s * 12.0}] 24.9
    rect nsd [expr {$s * 9.6}] 20.2 [expr {$s * 11.4}] 20.6
    rect nsc [expr {$s * 9.8}] 20.3 [expr {$s * 11.2}] 20.5
    rect metal1 [expr {$s * 9.6}] 20.2 [expr {$s * 11.4}] 20.6
    set x [expr {$s * 10.5}]
    rect metal1 [expr {$x - 0.15}] 20.4 [expr {$x + 0.15}] 21.2
    vwire metal2 $x $yl $yF 0.2
    foreach x [list [expr {$s * 9.62}] [expr {$s * 11.38}]] {
        vwire metal2 $x $ytap $yF 0.2
        via 1 $x $ytap
    }
    set y [bartap MF$L top [expr {$s * 10.5}]]
    cut2 [expr {$s * 10.5}] $y

    # PMOS cascode: drains on the output trunk, sources up to the CMFB sources
    mos MK$L sg13_lv_pmos 4 0.3 8 [expr {$s * 6.71}] $yD topc 1 botc 0 conn_gates 1 viagate 0
    strap MK$L {1 3 5 7} [expr {$yD - 1.0}] [col MK$L 1] [col MK$L 7]
    cut3 $xo [expr {$yD - 1.0}]
    strap MK$L {0 2 4 6 8} [expr {$yD + 1.0}] [col MK$L 0] [col MK$L 8]
    set yk [expr {$yD + 2.5}]
    foreach index {3 5} {
        set x [col MK$L $index]
        bartap MK$L top $x
        via 2 $x $yk
    }
    hwire metal3 $yk [expr {$s * 4.4}] [col MK$L [expr {$s > 0 ? 5 : 3}]]
    cut3 [expr {$s * 4.4}] $yk
    vwire metal4 [expr {$s * 4.4}] $yk [dict get $band vbpc] 0.3
    cut3 [expr {$s * 4.4}] [dict get $band vbpc]

    # CMFB-controlled source
    mos MU$L sg13_lv_pmos 4 0.5 3 [expr {$s * 7.0}] $yE topc 0 botc 1 conn_gates 1 viagate 0
    foreach x [list [expr {$s * 5.68}] [expr {$s * 7.44}]] {
        vwire metal2 $x $yE $yvdd 0.2
    }
    hwire metal3 [expr {$yE - 1.0}] [expr {$s * 6.56}] [expr {$s * 8.32}]
    foreach x [list [expr {$s * 6.56}] [expr {$s * 8.32}]] {
        via 2 $x [expr {$yE - 1.0}]
    }
    set xu [expr {$s * 8.0}]
    cut3 $xu [expr {$yD + 1.0}]
    vwire metal4 $xu [expr {$yD + 1.0}] [expr {$yE - 1.0}] 0.3
    cut3 $xu [expr {$yE - 1.0}]
    set x [expr {$s * 6.56}]
    set y [bartap MU$L bottom $x]
    via 2 $x $y
    hwire metal3 $y $x [expr {$s * 14.2}]
    cut3 [expr {$s * 14.2}] $y

    # booster load ML (drain g) and level-shift current MH (drain l)
    mos ML$L sg13_lv_pmos 1.8 0.5 1 [expr {$s * 10.2}] $yE topc 0 botc 1
    mos MH$L sg13_lv_pmos 1.2 0.5 1 [expr {$s * 12.0}] $yE topc 0 botc 1
    foreach x [list [expr {$s * 10.64}] [expr {$s * 12.44}]] {
        vwire metal2 $x $yE $yvdd 0.2
    }
    set xg [expr {$s * 9.76}]
    cut3 $xg [gatey MC$L top]
    vwire metal4 $xg [gatey MC$L top] $yE 0.3
    stack $xg $yE 2 4
    stack [expr {$s * 11.56}] $yE 2 4
    set yb [expr {$yE - 1.7}]
    foreach name [list ML$L MH$L] x [list [expr {$s * 10.2}] [expr {$s * 12.0}]] {
        vwire metal2 $x [expr {$yb - 0.15}] [gatey $name bottom] 0.2
        cut2 $x $yb
    }
    hwire metal3 $yb [expr {$s * 10.2}] [expr {$s * 17.4}]
    cut3 [expr {$s * 17.4}] $yb

    # output: trunk over to the CMFB and down to the edge track
    hwire metal3 25.5 $xo [expr {$s * 21.5}]
    cut3 $xo 25.5
    cut3 [expr {$s * 21.5}] 25.5
    cut3 [expr {$s * 21.5}] $yout

    cmfb $s
}

# Switched-capacitor CMFB of one half: transmission gates B2 B1 A1 A2 and two caps
proc cmfb {s} {
    global yB yD yout band youtn youtp
    set L [expr {$s < 0 ? "P" : "N"}]
    set yout [expr {$s < 0 ? $youtp : $youtn}]
    set trunks [dict create cmc {14.2 10.0} r {15.8 5.4} vbp {17.4 16.6} vcmo {18.4 16.6} s {20.0 5.4} out [list 21.5 $yout]]
    set gates {B2 {15.0 cmc r p1} B1 {16.6 r vbp p2} A1 {19.2 vcmo s p2} A2 {20.8 s out p1}}
    foreach sw [dict keys $gates] {
        lassign [dict get $gates $sw] xc innet outnet clock
        set x [expr {$s * $xc}]
        set xin [expr {$s * ($xc - 0.255)}]
        set xout [expr {$s * ($xc + 0.255)}]
        set tin [expr {$s * [lindex [dict get $trunks $innet] 0]}]
        set tout [expr {$s * [lindex [dict get $trunks $outnet] 0]}]
        set nname [string map {A1 NSA1 A2 NSA2 B1 NSB1 B2 NSB2} $sw]$L
        set pname [string map {A1 PSA1 A2 PSA2 B1 PSB1 B2 PSB2} $sw]$L
        mos M$nname sg13_lv_nmos 1 0.13 1 $x $yB topc 1 botc 0
        mos M$pname sg13_lv_pmos 1 0.13 1 $x $yD topc 0 botc 1
        foreach y [list $yB $yD] {
            hwire metal2 $y $xin $tin 0.4
            hwire metal2 $y $xout $tout 0.4
        }
        set yline [expr {$clock eq "p1" ? $yB + 1.6 : $yB + 2.4}]
        vwire metal2 $x [gatey M$nname top] [expr {$yline + 0.15}] 0.2
        cut2 $x $yline
        set yline [expr {$clock eq "p1" ? $yD - 1.6 : $yD - 2.4}]
        vwire metal2 $x [gatey M$pname bottom] [expr {$yline - 0.15}] 0.2
        cut2 $x $yline
    }
    foreach net [dict keys $trunks] {
        lassign [dict get $trunks $net] xt ybottom
        set x [expr {$s * $xt}]
        set ytrunk [expr {[dict exists $band $net] ? [dict get $band $net] : $yD}]
        vwire metal4 $x $ybottom $ytrunk 0.4
        foreach y [list $yB $yD] {stack $x $y 2 4}
        if {[dict exists $band $net]} {cut3 $x [dict get $band $net]}
    }

    # clock lines to the gates, fed from the band
    foreach clock {p1 p2} xc {15.0 16.6} dy {1.6 2.4} x1 {15.0 16.6} x2 {20.8 19.2} {
        set x [expr {$s * $xc}]
        set yline [expr {$yB + $dy}]
        hwire metal3 $yline [expr {$s * $x1}] [expr {$s * $x2}]
        cut3 $x $yline
        vwire metal4 $x $yline [dict get $band $clock] 0.3
        cut3 $x [dict get $band $clock]
    }
    foreach clock {p1b p2b} xc {20.8 19.2} dy {1.6 2.4} x1 {15.0 16.6} x2 {20.8 19.2} {
        set x [expr {$s * $xc}]
        set yline [expr {$yD - $dy}]
        hwire metal3 $yline [expr {$s * $x1}] [expr {$s * $x2}]
        cut3 $x $yline
        vwire metal4 $x $yline [dict get $band $clock] 0.3
        cut3 $x [dict get $band $clock]
    }

    # CC: top plate to the output, bottom plate to cmc
    cap XCC$L 3.16 [expr {$s * 16.0}] 10.0
    via 4 [expr {$s * 14.2}] 10.0
    rect metal6 [expr {$s * 16.5}] 9.15 [expr {$s * 22.2}] 10.85
    rect metal5 [expr {$s * 20.95}] 9.45 [expr {$s * 22.05}] 10.55
    pad via5 [expr {$s * 21.5}] 10.0 0.31
    via 4 [expr {$s * 21.5}] 10.0

    # CS: top plate to s, bottom plate to r
    cap XCS$L 2.24 [expr {$s * 17.2}] 5.4
    via 4 [expr {$s * 15.8}] 5.4
    rect metal6 [expr {$s * 17.5}] 4.55 [expr {$s * 20.65}] 6.25
    rect metal5 [expr {$s * 19.45}] 4.85 [expr {$s * 20.55}] 5.95
    pad via5 [expr {$s * 20.0}] 5.4 0.31
    via 4 [expr {$s * 20.0}] 5.4
}

half -1
half 1

# Bias and clock band under the VDD rail
foreach net [dict keys $band] {
    set y [dict get $band $net]
    set reach [dict get {vbpc 4.4 vbp 17.4 cmc 14.2 vcmo 18.4 p2b 19.2 p2 16.6 p1b 20.8 p1 15.0} $net]
    hwire metal3 $y -$reach $reach
}

# Top-edge ports, each stub down to its band line
set stubs {vbpc -3.0 vbp -6.0 cmc -7.0 vcmo -8.0 p2b -9.0 p2 -10.0 p1b -11.0 p1 -12.0 vbnc -2.0 vbn 0.0}
foreach {net x} $stubs {
    set ylow [expr {[dict exists $band $net] ? [dict get $band $net] : $ytop - 0.6}]
    vwire metal4 $x $ylow $ytop 0.3
    cut3 $x [expr {$ytop - 0.4}]
    rect metal3 [expr {$x - 0.2}] [expr {$ytop - 0.6}] [expr {$x + 0.2}] $ytop
    label_port $net metal3 [expr {$x - 0.2}] [expr {$ytop - 0.5}] [expr {$x + 0.2}] $ytop
    if {[dict exists $band $net]} {cut3 $x [dict get $band $net]}
}

# Right-edge outputs and supply labels
label_port outp metal3 [expr {$xedge - 0.5}] [expr {$youtp - 0.2}] $xedge [expr {$youtp + 0.2}]
label_port outn metal3 [expr {$xedge - 0.5}] [expr {$youtn - 0.2}] $xedge [expr {$youtn + 0.2}]
label_port VSS metal2 -$xedge 0.0 [expr {-$xedge + 1.0}] 2.0
label_port VDD metal2 -$xedge $yvdd [expr {-$xedge + 1.0}] $ytop

select top cell
gds write build/layout/ota2.gds
quit -noprompt
