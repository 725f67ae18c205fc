# OTA1 layout, chopped

drc off
load ota1 -force
select top cell
units microns

source layout/draw.tcl
source layout/devices.tcl

set devices [dict create]

# Floorplan, coordinates in um; the axis is x = 0, the p half is on the left
set xedge 38.0
set ytop 67.0
set yA 7.9
set ycsp 13.6
set ycsn 14.4
set yI 19.9
set yB 19.5
set yM 19.0
set yN 19.0
set yP 26.8
set yF 27.6
set yT 36.3
set yC 43.8
set yU 53.6
set yvdd [expr {$ytop - 2.0}]
set band [dict create p1 64.2 p1b 63.4 p2 62.6 p2b 61.8 vcmo 61.0 cmc 60.2 vbu 59.4 vbp 58.6 vbnc 57.8]

# Rails, substrate and well ties
rect nwell -$xedge 32.9 $xedge $ytop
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

# Substrate tie between the sinks and the cascodes, and the VDD tie at the well's foot
foreach s {-1 1} {
    rect psd [expr {$s * 4.0}] 12.8 [expr {$s * ($xedge - 0.5)}] 13.4
    rect psc [expr {$s * 4.2}] 12.9 [expr {$s * ($xedge - 0.7)}] 13.3
    rect metal1 [expr {$s * 4.0}] 12.8 [expr {$s * ($xedge - 0.5)}] 13.4
    rect nsd [expr {$s * 0.6}] 33.2 [expr {$s * ($xedge - 0.5)}] 33.7
    rect nsc [expr {$s * 0.8}] 33.3 [expr {$s * ($xedge - 0.7)}] 33.6
    rect metal1 [expr {$s * 0.6}] 33.2 [expr {$s * ($xedge - 0.5)}] 33.7
}

# NMOS chopper quad: chb switches above, ch switches below, fold nodes outside
mos MXN1 sg13_lv_nmos 4 0.13 4 -2.3 [expr {$yA + 2.62}] topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0
mos MXN2 sg13_lv_nmos 4 0.13 4 2.3 [expr {$yA + 2.62}] topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0
mos MXN3 sg13_lv_nmos 4 0.13 4 -2.3 [expr {$yA - 2.62}] topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0
mos MXN4 sg13_lv_nmos 4 0.13 4 2.3 [expr {$yA - 2.62}] topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0
hwire metal3 [expr {$yA + 0.4}] -3.32 7.0
hwire metal3 [expr {$yA - 0.4}] -7.0 3.32
foreach x {-2.3 2.3} {
    cut2 $x [expr {$yA + 0.4}]
    cut2 $x [expr {$yA - 0.4}]
}
mstrap MXN1 {1 3} [expr {$yA + 1.82}] [col MXN1 1] [col MXN1 3]
mstrap MXN2 {1 3} [expr {$yA + 1.82}] [col MXN2 1] [col MXN2 3]
mstrap MXN3 {1 3} [expr {$yA - 1.82}] [col MXN3 1] [col MXN3 3]
mstrap MXN4 {1 3} [expr {$yA - 1.82}] [col MXN4 1] [col MXN4 3]

# cs risers to the channel
foreach {x y0 y1} [list -1.79 [expr {$yA + 1.82}] $ycsp 2.81 [expr {$yA - 1.82}] $ycsp \
        1.79 [expr {$yA + 1.82}] $ycsn -2.81 [expr {$yA - 1.82}] $ycsn] {
    cut3 $x $y0
    vwire metal4 $x $y0 $y1 0.3
    cut3 $x $y1
}

# Input chopper: outer fingers on ch, inner on chb, gates on the side away from the pair
mos MXIL sg13_lv_nmos 4 0.13 2 -1.6 $yI topc 0 botc 1 conn_gates 0 viagate 0
mos MXIR sg13_lv_nmos 4 0.13 2 1.6 $yI topc 0 botc 1 conn_gates 0 viagate 0
set ygi [gatey MXIL bottom]
foreach {x yline} [list -1.855 16.0 1.855 16.0 -1.345 16.8 1.345 16.8] {
    gatetap $x $ygi -1 $yline
    cut2 $x $yline
}
hwire metal3 16.0 -7.0 1.855
hwire metal3 16.8 -1.855 7.0
strap MXIL {2} [expr {$yI + 0.9}] -3.2 [col MXIR 2]
via 2 [col MXIR 2] [expr {$yI + 0.9}]
strap MXIL {0} [expr {$yI - 0.9}] -3.2 [col MXIR 0]
via 2 [col MXIR 0] [expr {$yI - 0.9}]
vwire metal2 [col MXIL 1] $yI 22.85 0.2
cut2 [col MXIL 1] 22.7
vwire metal2 [col MXIR 1] $yI 23.65 0.2
cut2 [col MXIR 1] 23.5

# Input pair, one diffusion: D AA BB BB AA AA BB BB AA D, A = M1 (ginp), B = M2 (ginn)
mos PAIR sg13_lv_pmos 4 0.2 18 0 $yP topc 0 botc 1 conn_gates 0 viagate 0 viasrc 0 viadrn 0
set ygp [gatey PAIR bottom]
foreach index {1 2 7 8 9 10 15 16} {
    set x [finger PAIR $index]
    gatetap $x $ygp -1 22.7
    cut2 $x 22.7
}
foreach index {3 4 5 6 11 12 13 14} {
    set x [finger PAIR $index]
    gatetap $x $ygp -1 23.5
    cut2 $x 23.5
}
hwire metal3 22.7 -4.35 4.35
hwire metal3 23.5 -4.35 4.35
foreach {index column next} {0 0 1 17 18 17} {
    set x [finger PAIR $index]
    set xc [col PAIR $column]
    set xn [col PAIR $next]
    rect metal1 [expr {min($x, $xc) - 0.13}] [expr {$ygp - 0.08}] [expr {max($x, $xc) + 0.13}] [expr {$ygp + 0.08}]
    rect metal1 [expr {$xc - 0.15}] [expr {$ygp - 0.08}] [expr {$xc + 0.15}] [expr {$yP - 1.8}]
    rect metal1 [expr {min($xc, $xn) - 0.15}] [expr {$yP + 1.8}] [expr {max($xc, $xn) + 0.15}] [expr {$yP + 2.15}]
}
mstrap PAIR {1 3 5 7 9 11 13 15 17} $yP [col PAIR 1] [col PAIR 17]
mstrap PAIR {2 8 10 16} [expr {$yP + 1.6}] [col PAIR 2] 5.5
mstrap PAIR {4 6 12 14} [expr {$yP - 1.6}] -5.5 [col PAIR 14]

# Pair well and its tie to the tail
rect nwell -6.2 23.6 6.2 30.4
rect nsd -5.0 29.45 5.0 29.95
rect nsc -4.8 29.55 4.8 29.85
rect metal1 -5.0 29.45 5.0 29.95

# Fold nodes from the pair down to the sinks, both the same length
foreach x {-5.5 5.5} {
    vwire metal4 $x [expr {$yA - 3.42}] [expr {$yP + 1.6}] 0.3
    cut3 $x 11.32
    cut3 $x [expr {$yA - 3.42}]
}
cut3 5.5 [expr {$yP + 1.6}]
cut3 -5.5 [expr {$yP - 1.6}]

# Tail source
mos MT sg13_lv_pmos 4 0.5 12 0 $yT topc 1 botc 0 conn_gates 1 viagate 0
strap MT {1 3 5 7 9 11} [expr {$yT - 1.0}] [col MT 1] [col MT 11]
strap MT {0 2 4 6 8 10 12} [expr {$yT + 1.0}] [col MT 0] [col MT 12]
foreach x {-2.32 2.32} {
    cut3 $x $yP
    vwire metal4 $x $yP [expr {$yT - 1.0}] 0.3
    cut3 $x [expr {$yT - 1.0}]
    stack $x 29.7 1 4
}
foreach x {-3.5 3.5} {
    stack $x 33.45 1 4
    vwire metal4 $x 33.45 [expr {$yvdd + 1.0}] 0.3
    cut3 $x [expr {$yT + 1.0}]
    stack $x [expr {$yvdd + 1.0}] 2 4
}
set y [bartap MT top 4.4]
cut2 4.4 $y
cut3 4.4 $y
vwire metal4 4.4 $y $ytop 0.3

# PMOS chopper quad: ch switches above, chb below, up nodes outside
mos MXP1 sg13_lv_pmos 4 0.13 4 -2.3 [expr {$yC + 2.62}] topc 0 botc 1 conn_gates 1
mos MXP2 sg13_lv_pmos 4 0.13 4 2.3 [expr {$yC + 2.62}] topc 0 botc 1 conn_gates 1
mos MXP3 sg13_lv_pmos 4 0.13 4 -2.3 [expr {$yC - 2.62}] topc 1 botc 0 conn_gates 1
mos MXP4 sg13_lv_pmos 4 0.13 4 2.3 [expr {$yC - 2.62}] topc 1 botc 0 conn_gates 1
hwire metal3 [expr {$yC + 0.4}] -7.0 3.32
hwire metal3 [expr {$yC - 0.4}] -3.32 7.0
foreach x {-2.3 2.3} {
    cut2 $x [expr {$yC + 0.4}]
    cut2 $x [expr {$yC - 0.4}]
}
strap MXP1 {0 2 4} [expr {$yC + 3.42}] [col MXP1 0] [col MXP1 4]
strap MXP2 {0 2 4} [expr {$yC + 3.42}] [col MXP2 0] [col MXP2 4]
strap MXP3 {0 2 4} [expr {$yC - 3.42}] [col MXP3 0] [col MXP3 4]
strap MXP4 {0 2 4} [expr {$yC - 3.42}] [col MXP4 0] [col MXP4 4]

# k lines from the quad straight across to the PMOS cascode sources
strap MXP1 {1 3} [expr {$yC + 1.82}] -12.72 [col MXP1 3]
strap MXP2 {1 3} [expr {$yC + 1.82}] [col MXP2 1] 12.72
strap MXP3 {1 3} [expr {$yC - 1.42}] [col MXP3 1] 12.72
strap MXP4 {1 3} [expr {$yC - 2.22}] -12.72 [col MXP4 3]

# CMFB-controlled sources with the reference finger between them
mos MUR sg13_lv_pmos 8 0.5 1 0 $yU topc 0 botc 1 viagate 0
torail MUR {0} $yvdd
rect metal1 0.0 [expr {[gatey MUR bottom] - 0.1}] 0.59 [expr {$yU - 3.7}]
strap MUR {1} [expr {$yU - 2.0}] [col MUR 1] 1.2
cut3 1.2 [expr {$yU - 2.0}]
vwire metal4 1.2 [expr {$yU - 2.0}] [dict get $band vbu] 0.3
cut3 1.2 [dict get $band vbu]

# cmc to the CMFB sources, taken down from its port
hwire metal3 [expr {$yU - 4.5}] -8.24 8.24
cut3 -8.0 [expr {$yU - 4.5}]
vwire metal4 -8.0 [expr {$yU - 4.5}] $ytop 0.3
cut3 -8.0 [dict get $band cmc]

# vbpc to both PMOS cascodes
hwire metal3 [expr {$yC - 4.22}] -12.72 12.72
cut3 -4.4 [expr {$yC - 4.22}]
vwire metal4 -4.4 [expr {$yC - 4.22}] $ytop 0.3

# vbn from its port down the axis to the sink gates
vwire metal4 0 3.4 $ytop 0.3
cut3 0 3.4
hwire metal3 3.4 -33.28 36.2

# ch and chb down to the three quads, mirror images of each other
vwire metal4 -7.0 [expr {$yA - 0.4}] $ytop 0.3
vwire metal4 7.0 [expr {$yA + 0.4}] $ytop 0.3
foreach y [list [expr {$yA - 0.4}] 16.0 [expr {$yC + 0.4}]] {cut3 -7.0 $y}
foreach y [list [expr {$yA + 0.4}] 16.8 [expr {$yC - 0.4}]] {cut3 7.0 $y}

# Inputs from the left edge on metal5, down to the input chopper
foreach {net y} [list inp [expr {$yI + 0.9}] inn [expr {$yI - 0.9}]] {
    hwire metal3 $y -$xedge [expr {-$xedge + 1.0}] 0.5
    label_port $net metal3 -$xedge [expr {$y - 0.25}] [expr {-$xedge + 0.5}] [expr {$y + 0.25}]
    stack [expr {-$xedge + 0.7}] $y 3 5
    hwire metal5 $y [expr {-$xedge + 0.5}] -3.0 0.5
    stack -3.2 $y 3 5
}

# Bias and clock band under the VDD rail
foreach net [dict keys $band] {
    set y [dict get $band $net]
    set reach [dict get {p1 24.0 p1b 35.8 p2 23.2 p2b 35.0 vcmo 30.0 cmc 25.0 vbu 29.0 vbp 22.3 vbnc 17.44} $net]
    hwire metal3 $y -$reach $reach
}

# Top-edge ports, each stub continuous with its net's left-hand branch
set stubs {p1 -24.0 p1b -35.8 p2 -23.2 p2b -35.0 vcmo -30.0 cmc -8.0 vbp 4.4 vbnc -17.44 vbpc -4.4 vbn 0.0 ch -7.0 chb 7.0}
foreach {net x} $stubs {
    set ylow [expr {[dict exists $band $net] ? [dict get $band $net] : $ytop - 0.6}]
    vwire metal4 $x $ylow $ytop 0.3
    cut3 $x [expr {$ytop - 0.4}]
    rect metal3 [expr {$x - 0.2}] [expr {$ytop - 0.6}] [expr {$x + 0.2}] $ytop
    label_port $net metal3 [expr {$x - 0.2}] [expr {$ytop - 0.5}] [expr {$x + 0.2}] $ytop
    if {[dict exists $band $net]} {cut3 $x [dict get $band $net]}
}
cut3 4.4 [dict get $band vbp]

# One half of the folded cascode, mirrored about x = 0
proc half {s} {
    global yA ycsp ycsn yB yM yN yF yC yU yvdd ytop band xedge
    set L [expr {$s < 0 ? "P" : "N"}]
    set own [expr {$s < 0 ? $ycsp : $ycsn}]
    set other [expr {$s < 0 ? $ycsn : $ycsp}]

    # folding sink and booster tail on the vbn bar.
    # The sink is drawn without the generator's metal2 strips, which double the
    # coupling of the fold node to VSS and vbn; the pair, the NMOS chopper and the
    # NMOS cascode are drawn the same way, and settling at ss_cold depends on it.
    mos MS$L sg13_lv_nmos 8 1 16 [expr {$s * 16.8}] $yA topc 0 botc 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0
    m2drop MS$L {0 2 4 6 8 10 12 14 16} -1 2.0
    mstrap MS$L {1 3 5 7 9 11 13 15} [expr {$yA + 3.42}] [col MS$L [expr {$s < 0 ? 1 : 15}]] [expr {$s * 1.28}]
    hwire metal3 [expr {$yA - 3.42}] [expr {$s * 5.5}] [expr {$s * 1.28}]
    foreach index {1 5 11 15} {
        set x [col MS$L $index]
        set y [bartap MS$L bottom $x]
        via 2 $x $y
    }
    foreach index {0 8 16} {
        set x [col MS$L $index]
        rect metal1 [expr {$x - 0.15}] [expr {$yA + 3.8}] [expr {$x + 0.15}] 13.1
    }
    mos MTB$L sg13_lv_nmos 6 1 4 [expr {$s * 31.9}] [expr {$yA - 1.0}] topc 0 botc 1 conn_gates 1 viagate 0
    torail MTB$L {0 2 4} 2.0
    foreach index {1 3} {
        set x [col MTB$L $index]
        set y [bartap MTB$L bottom $x]
        via 2 $x $y
    }
    strap MTB$L {1 3} 8.4 [col MTB$L [expr {$s < 0 ? 1 : 3}]] [expr {$s * 16.5}]

    # chopper quad straps on this side
    set inner [expr {$s < 0 ? "MXN1 MXN3" : "MXN2 MXN4"}]
    foreach name $inner y [list [expr {$yA + 3.42}] [expr {$yA - 3.42}]] {
        foreach index {0 2 4} {scut [col $name $index] $y}
    }

    # NMOS cascode, sources down to the cs channel
    mos MC$L sg13_lv_nmos 8 0.3 4 [expr {$s * 9.0}] $yB topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0
    m2drop MC$L {1 3} -1 [expr {$own - 0.2}]
    foreach index {1 3} {
        via 2 [col MC$L $index] $own
    }
    if {$s < 0} {
        hwire metal3 $ycsp 2.81 -11.62
    } else {
        hwire metal3 $ycsn -2.81 [col MC$L 3]
    }
    mstrap MC$L {0 2 4} 22.3 [col MC$L 0] [col MC$L 4]
    cut3 [expr {$s * 9.0}] 22.3
    set ygc [gatey MC$L top]
    cut2 [expr {$s * 9.0}] $ygc
    hwire metal3 $ygc [expr {$s * 9.0}] [expr {$s * 14.62}]
    cut3 [expr {$s * 14.62}] $ygc

    # output: cascode drains, down to the bottom-edge port and over to the CMFB
    set xo [expr {$s * 9.0}]
    vwire metal4 $xo 0.0 [expr {$yC - 3.2}] 0.3
    cut3 $xo 25.0
    hwire metal3 25.0 $xo [expr {$s * 34.0}]
    cut3 [expr {$s * 34.0}] 25.0

    # booster pair, tbp in the middle, gp inside, dr outside
    mos MBR$L sg13_lv_nmos 3 1.5 2 [expr {$s * 16.5}] $yM topc 1 botc 0 conn_gates 0 viagate 0
    foreach index {0 1 2} {stack [col MBR$L $index] 18.3 2 4}
    vwire metal4 [expr {$s * 16.5}] 8.4 18.3 0.3
    cut3 [expr {$s * 16.5}] 8.4
    set ygb [gatey MBR$L top]
    foreach index {0 1} {
        set x [finger MBR$L $index]
        set y [gatetap $x $ygb 1 21.75]
        cut2 $x 21.6
        cut3 $x 21.6
    }
    set xdr [col MBR$L [expr {$s < 0 ? 0 : 2}]]
    set xgp [col MBR$L [expr {$s < 0 ? 2 : 0}]]
    set xvbnc [finger MBR$L [expr {$s < 0 ? 0 : 1}]]
    set xlp [finger MBR$L [expr {$s < 0 ? 1 : 0}]]
    vwire metal4 $xdr 18.3 [expr {$yU + 1.0}] 0.3
    vwire metal4 $xgp 18.3 [expr {$yU + 1.0}] 0.3
    vwire metal4 $xlp 21.6 50.0 0.3
    vwire metal4 $xvbnc 21.6 [dict get $band vbnc] 0.3
    cut3 $xvbnc [dict get $band vbnc]

    # booster follower in its own well, bulk on source
    mos MF$L sg13_lv_pmos 6 1 2 [expr {$s * 13.0}] $yF topc 1 botc 0 conn_gates 1 viagate 0
    rect nwell [expr {$s * 10.9}] 23.1 [expr {$s * 15.1}] 31.0
    rect nsd [expr {$s * 11.6}] 23.5 [expr {$s * 14.4}] 23.9
    rect nsc [expr {$s * 11.8}] 23.6 [expr {$s * 14.2}] 23.8
    rect metal1 [expr {$s * 11.6}] 23.5 [expr {$s * 14.4}] 23.9
    set xs [expr {$s < 0 ? [col MF$L 0] : [col MF$L 2]}]
    rect metal1 [expr {$xs - 0.15}] 23.5 [expr {$xs + 0.15}] 24.8
    strap MF$L {0 2} 26.0 $xlp [col MF$L [expr {$s < 0 ? 2 : 0}]]
    cut3 $xlp 26.0
    strap MF$L {1} 28.6 [col MF$L 1] [col MF$L 1]
    set xf [col MF$L 1]
    cut3 $xf 28.6
    vwire metal4 $xf 12.95 28.6 0.3
    stack $xf 12.95 1 4
    set xcs [expr {$s * 11.62}]
    set y [bartap MF$L top $xcs]
    cut2 $xcs $y
    cut3 $xcs $y
    set ycs [expr {$s < 0 ? $ycsp : $ycsn}]
    vwire metal4 $xcs $ycs $y 0.3
    cut3 $xcs $ycs
    if {$s > 0} {hwire metal3 $ycsn [col MCN 3] $xcs}

    # PMOS cascode, sources on the k lines from the quad
    mos MK$L sg13_lv_pmos 8 0.3 8 [expr {$s * 10.0}] $yC topc 0 botc 1 conn_gates 1
    strap MK$L {1 3 5 7} [expr {$yC - 3.2}] [col MK$L 1] [col MK$L 7]
    cut3 $xo [expr {$yC - 3.2}]
    foreach index {0 2 4 6 8} {
        via 2 [col MK$L $index] [expr {$yC + 1.82}]
        via 2 [col MK$L $index] [expr {$yC - 2.22 + ($s > 0 ? 0.8 : 0.0)}]
    }
    foreach x [list [expr {$s * 10.0}] [expr {$s * 8.0}] [expr {$s * 12.0}]] {
        cut2 $x [expr {$yC - 4.22}]
    }

    # CMFB-controlled source, drains up to the quad
    mos MU$L sg13_lv_pmos 8 0.5 8 [expr {$s * 5.6}] $yU topc 0 botc 1 conn_gates 1 viagate 0
    torail MU$L {0 2 4 6 8} $yvdd
    strap MU$L {1 3 5 7} [expr {$yU - 2.0}] [col MU$L [expr {$s < 0 ? 1 : 7}]] [expr {$s * 2.3}]
    foreach index [expr {$s < 0 ? {1 5} : {7 3}}] {
        set x [col MU$L $index]
        set y [bartap MU$L bottom $x]
        via 2 $x $y
    }
    set xu [expr {$s * 2.3}]
    cut3 $xu [expr {$yU - 2.0}]
    vwire metal4 $xu [expr {$yC - 3.42}] [expr {$yU - 2.0}] 0.3
    cut3 $xu [expr {$yC + 3.42}]
    cut3 $xu [expr {$yC - 3.42}]

    # booster load and diode, gates on dr
    mos ML$L sg13_lv_pmos 4 2 4 [expr {$s * 16.0}] [expr {$yU + 2.0}] topc 0 botc 1 conn_gates 1 viagate 0
    torail ML$L {0 2 4} $yvdd
    set xd [col ML$L [expr {$s < 0 ? 1 : 3}]]
    set xg [col ML$L [expr {$s < 0 ? 3 : 1}]]
    set y [bartap ML$L bottom $xd]
    vwire metal2 $xd $y [expr {$yU + 0.5}] 0.2
    set yl [expr {$yU + 1.0}]
    via 2 $xd $yl
    cut3 $xd $yl
    via 2 $xg $yl
    hwire metal3 $yl $xg $xgp
    cut3 $xgp $yl

    # booster follower current
    mos MH$L sg13_lv_pmos 9.6 1 1 [expr {$s * 22.3}] 52.0 topc 0 botc 1 viagate 0
    set xvdd [col MH$L [expr {$s < 0 ? 0 : 1}]]
    set xl [col MH$L [expr {$s < 0 ? 1 : 0}]]
    torail MH$L [expr {$s < 0 ? 0 : 1}] $yvdd
    strap MH$L {} 50.0 $xl $xlp
    via 2 $xl 50.0
    cut3 $xlp 50.0
    set xh [expr {$s * 22.3}]
    set y [bartap MH$L bottom $xh]
    cut2 $xh $y
    cut3 $xh $y
    vwire metal4 $xh $y [dict get $band vbp] 0.3
    cut3 $xh [dict get $band vbp]

    cmfb $s
}

# Switched-capacitor CMFB of one half: transmission gates B2 B1 A1 A2 and two caps
proc cmfb {s} {
    global yN yC band ytop
    set L [expr {$s < 0 ? "P" : "N"}]
    set yp $yC
    set trunks [dict create cmc 25.0 r 27.0 vbu 29.0 vcmo 30.0 s 32.0 out 34.0]
    set gates {B2 {26.0 cmc r p1} B1 {28.0 r vbu p2} A1 {31.0 vcmo s p2} A2 {33.0 s out p1}}
    foreach sw [dict keys $gates] {
        lassign [dict get $gates $sw] xc innet outnet clock
        set x [expr {$s * $xc}]
        set xin [expr {$s * ($xc - 0.255)}]
        set xout [expr {$s * ($xc + 0.255)}]
        set tin [expr {$s * [dict get $trunks $innet]}]
        set tout [expr {$s * [dict get $trunks $outnet]}]
        set nname [string map {A1 NSA1 A2 NSA2 B1 NSB1 B2 NSB2} $sw]$L
        set pname [string map {A1 PSA1 A2 PSA2 B1 PSB1 B2 PSB2} $sw]$L
        mos M$nname sg13_lv_nmos 1 0.13 1 $x $yN topc 1 botc 0
        mos M$pname sg13_lv_pmos 1 0.13 1 $x $yp topc 0 botc 1
        foreach y [list $yN $yp] {
            hwire metal2 $y $xin $tin 0.3
            hwire metal2 $y $xout $tout 0.3
        }
        set yline [expr {$clock eq "p1" ? $yN + 3.1 : $yN + 2.3}]
        vwire metal2 $x [gatey M$nname top] [expr {$yline + 0.15}] 0.2
        cut2 $x $yline
        set yline [expr {$clock eq "p1" ? $yp - 3.1 : $yp - 2.3}]
        vwire metal2 $x [gatey M$pname bottom] [expr {$yline - 0.15}] 0.2
        cut2 $x $yline
    }
    foreach net [dict keys $trunks] {
        set x [expr {$s * [dict get $trunks $net]}]
        set ytrunk [expr {[dict exists $band $net] ? [dict get $band $net] : $yp}]
        set ybottom [expr {$net eq "vbu" && $s > 0 ? 10.8 : $yN}]
        vwire metal4 $x $ybottom $ytrunk 0.4
        foreach y [list $yN $yp] {stack $x $y 2 4}
        if {[dict exists $band $net]} {cut3 $x [dict get $band $net]}
    }

    # clock lines to the gates, fed from the band
    foreach clock {p2 p1} xc {23.2 24.0} dy {2.3 3.1} {
        set x [expr {$s * $xc}]
        set yline [expr {$yN + $dy}]
        hwire metal3 $yline $x [expr {$s * 33.2}]
        cut3 $x $yline
        vwire metal4 $x $yline [dict get $band $clock] 0.3
        cut3 $x [dict get $band $clock]
    }
    foreach clock {p2b p1b} xc {35.0 35.8} dy {2.3 3.1} {
        set x [expr {$s * $xc}]
        set yline [expr {$yp - $dy}]
        hwire metal3 $yline [expr {$s * 25.7}] $x
        cut3 $x $yline
        vwire metal4 $x $yline [dict get $band $clock] 0.3
        cut3 $x [dict get $band $clock]
    }

    # CSP/CSN: top plate to s, bottom plate to r
    set xcap [expr {$s * 29.5}]
    cap XCS$L 4.47 $xcap 27.5
    via 4 [expr {$s * 27.0}] 27.5
    rect metal6 [expr {$s * 29.8}] 22.8 [expr {$s * 31.5}] 26.0
    rect metal5 [expr {$s * 30.2}] 23.2 [expr {$s * 32.4}] 24.3
    pad via5 [expr {$s * 30.65}] 23.75 0.31
    via 4 [expr {$s * 32.0}] 23.75

    # CCP/CCN: top plate to the output, bottom plate to cmc
    cap XCC$L 6.32 $xcap 35.5
    rect metal5 [expr {$s * 24.6}] 35.0 [expr {$s * 26.0}] 36.0
    via 4 [expr {$s * 25.0}] 35.5
    rect metal6 [expr {$s * 32.4}] 34.65 [expr {$s * 35.7}] 36.35
    rect metal5 [expr {$s * 33.55}] 35.0 [expr {$s * 35.5}] 36.0
    pad via5 [expr {$s * 34.9}] 35.5 0.31
    via 4 [expr {$s * 34.0}] 35.5
}

half -1
half 1

# vbu from the reference sink at the right end of the sink row
mos MNR sg13_lv_nmos 6 1 1 36.2 [expr {$yA - 1.0}] topc 0 botc 1 viagate 0
torail MNR {0} 2.0
set y [bartap MNR bottom 36.2]
via 2 36.2 $y
set x [col MNR 1]
vwire metal2 $x [expr {$yA - 1.0}] 10.95 0.2
via 2 $x 10.8
hwire metal3 10.8 29.0 $x
cut3 29.0 10.8

# CU: top plate to VDD, bottom plate on the vbu trunk
cap XCU 11.5 30.5 47.0
via 4 29.0 47.0
rect metal6 29.5 52.0 31.2 [expr {$ytop - 0.4}]
rect metal5 29.7 [expr {$yvdd + 0.1}] 31.0 [expr {$yvdd + 1.4}]
pad via5 30.35 [expr {$yvdd + 0.75}] 0.31
stack 30.35 [expr {$yvdd + 0.75}] 2 5

# Bottom-edge outputs and supply labels
label_port outp metal4 -9.15 0.0 -8.85 0.5
label_port outn metal4 8.85 0.0 9.15 0.5
label_port VSS metal2 -$xedge 0.0 [expr {-$xedge + 1.0}] 2.0
label_port VDD metal2 -$xedge $yvdd [expr {-$xedge + 1.0}] $ytop

select top cell
gds write build/layout/ota1.gds
quit -noprompt
