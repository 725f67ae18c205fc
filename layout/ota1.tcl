# OTA1 layout

drc off
load ota1 -force
select top cell
units microns

# Drawing helpers, coordinates in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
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

# Stack vias from metal level bottom up to metal level top
proc stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        via $level $x $y
    }
}

# Place a kit device so that its diffusion centre lands on x y.
# With a gate contact on one side only the generator recentres the cell,
# which moves the diffusion 0.095 um away from the contact.
proc mos {name type w l nf x y args} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf doports 0] $args]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    set shift 0.0
    if {[dict get $params topc] && ![dict get $params botc]} {set shift -0.095}
    if {![dict get $params topc] && [dict get $params botc]} {set shift 0.095}
    place $name $x [expr {$y - $shift}]
    dict set ::devices $name [list x $x y $y w $w l $l nf $nf]
}

proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {$dx > 0} {move e [um $dx]} elseif {$dx < 0} {move w [um [expr {-$dx}]]}
    if {$dy > 0} {move n [um $dy]} elseif {$dy < 0} {move s [um [expr {-$dy}]]}
    select clear
}

proc cap {name side x y} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$params
    place $name $x $y
}

# Source or drain column index of a placed device
proc col {name index} {
    set d [dict get $::devices $name]
    set pitch [expr {[dict get $d l] + 0.38}]
    return [expr {[dict get $d x] + ($index - [dict get $d nf] / 2.0) * $pitch}]
}

# Gate contact row above or below the diffusion
proc gatey {name side} {
    set d [dict get $::devices $name]
    set offset [expr {[dict get $d w] / 2.0 + 0.22}]
    if {$side eq "top"} {return [expr {[dict get $d y] + $offset}]}
    return [expr {[dict get $d y] - $offset}]
}

# Strap a list of columns of one device onto a metal3 wire at height y
proc strap {name columns y x1 x2} {
    hwire metal3 $y $x1 $x2
    foreach index $columns {
        via 2 [col $name $index] $y
    }
}

# Run a column's metal2 up or down to a supply rail edge
proc torail {name columns edge} {
    set d [dict get $::devices $name]
    set y [dict get $d y]
    foreach index $columns {
        vwire metal2 [col $name $index] $y $edge 0.2
    }
}

# Widen a lone gate contact in metal1 and run metal2 from it to y
proc gatestub {x ypad yend} {
    set dir [expr {$yend > $ypad ? 1 : -1}]
    vwire metal1 $x $ypad [expr {$ypad + $dir * 0.5}] 0.28
    vwire metal2 $x $ypad [expr {$yend + $dir * 0.2}] 0.28
}

# Take a metal1 gate bar up to metal2 clear of the drain and source strips
proc bartap {name side x} {
    set d [dict get $::devices $name]
    set dir [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $d y] + $dir * ([dict get $d w] / 2.0 + 0.5)}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - $dir * 0.3}] [expr {$x + 0.2}] [expr {$y + $dir * 0.2}]
    via 1 $x $y
    return $y
}

# Give an unused gate contact enough metal1 and metal2 area
proc spare {x ypad dir} {
    rect metal1 [expr {$x - 0.265}] [expr {$ypad - 0.1}] [expr {$x + 0.265}] [expr {$ypad + 0.1}]
    vwire metal2 $x $ypad [expr {$ypad + $dir * 0.6}] 0.3
}

proc label_port {name layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make
}

set devices [dict create]

# Floorplan heights
set xedge 36.0
set yvss 0.0
set yvdd 45.0
set ynmos 5.5
set ypair 18.0
set ypmos 39.0
set bus [dict create p2 27.5 p1 28.5 p2b 29.5 p1b 30.5 vcmo 31.5 vbpc 32.5 cmc 33.5 vbp 34.5]

# Supply rails with substrate and well ties
rect nwell -$xedge 35.8 $xedge 45.6
rect psd [expr {-$xedge + 0.3}] 0.1 [expr {$xedge - 0.3}] 1.1
rect nsd [expr {-$xedge + 0.3}] 43.9 [expr {$xedge - 0.3}] 44.9
rect psc [expr {-$xedge + 0.5}] 0.3 [expr {$xedge - 0.5}] 0.9
rect nsc [expr {-$xedge + 0.5}] 44.1 [expr {$xedge - 0.5}] 44.7
foreach {ybottom} [list $yvss [expr {$yvdd - 2.0}]] {
    rect metal1 -$xedge $ybottom $xedge [expr {$ybottom + 2.0}]
    rect metal2 -$xedge $ybottom $xedge [expr {$ybottom + 2.0}]
}
rect via1 [expr {-$xedge + 0.5}] 1.2 [expr {$xedge - 0.5}] 1.8
rect via1 [expr {-$xedge + 0.5}] 43.2 [expr {$xedge - 0.5}] 43.8

# Bias and clock bus
foreach net [dict keys $bus] {
    if {$net eq "vbpc"} {
        hwire metal3 [dict get $bus $net] -15.3 15.3
    } else {
        hwire metal3 [dict get $bus $net] -35.0 35.0
    }
}

# Input pair, fingers D A A B B B B A A D on one diffusion
mos MP sg13_lv_pmos 4 0.4 10 0 $ypair guard 1 conn_gates 0
set gtop [gatey MP top]
set gbot [gatey MP bottom]
strap MP {0 1 3 5 7 9 10} $ypair -4.8 4.8
strap MP {2 8} [expr {$ypair + 1.2}] -3.2 3.2
strap MP {4 6} [expr {$ypair - 1.2}] -3.2 3.2
foreach side {-1 1} {
    set xring [expr {$side * 4.41}]
    set xpad [expr {$side * 4.62}]
    rect metal1 [expr {$side * 4.33}] [expr {$ypair - 0.25}] [expr {$side * 4.9}] [expr {$ypair + 0.25}]
    stack $xpad $ypair 1 3
}
proc finger {index} {
    return [expr {($index - 4.5) * 0.78}]
}
# inp on the top contacts of A, inn on the bottom contacts of B
foreach index {1 2 7 8} {
    set x [finger $index]
    rect metal1 [expr {$x - 0.265}] [expr {$gtop - 0.1}] [expr {$x + 0.265}] [expr {$gtop + 0.1}]
    vwire metal2 $x $gtop [expr {$ypair + 3.4}] 0.3
    via 2 $x [expr {$ypair + 3.2}]
    spare $x $gbot -1
}
foreach index {3 4 5 6} {
    set x [finger $index]
    rect metal1 [expr {$x - 0.265}] [expr {$gbot - 0.1}] [expr {$x + 0.265}] [expr {$gbot + 0.1}]
    vwire metal2 $x $gbot [expr {$ypair - 3.4}] 0.3
    via 2 $x [expr {$ypair - 3.2}]
    spare $x $gtop 1
}
hwire metal3 [expr {$ypair + 3.2}] -$xedge 2.93
hwire metal3 [expr {$ypair - 3.2}] -$xedge 1.37

# Dummy gates tie to the tail
foreach index {0 9} side {-1 1} {
    set x [finger $index]
    rect metal1 [expr {$x - 0.265}] [expr {$gtop - 0.1}] [expr {$x + 0.265}] [expr {$gtop + 0.1}]
    vwire metal2 $x $gtop [expr {$gtop + 0.55}] 0.3
    spare $x $gbot -1
    via 2 $x [expr {$gtop + 0.35}]
    hwire metal3 [expr {$gtop + 0.35}] $x [expr {$side * 4.62}]
    vwire metal3 [expr {$side * 4.62}] $ypair [expr {$gtop + 0.55}]
}


# Tail source
mos MT sg13_lv_pmos 4 0.5 12 0 $ypmos topc 0 botc 1 conn_gates 1 viagate 0
strap MT {1 3 5 7 9 11} [expr {$ypmos - 1.0}] -5.38 5.38
torail MT {0 2 4 6 8 10 12} [expr {$yvdd - 2.0}]
foreach x {-1.6 1.6} {
    via 3 $x $ypair
    via 3 $x [expr {$ypmos - 1.0}]
    vwire metal4 $x $ypair [expr {$ypmos - 1.0}]
}
foreach x {-3.5 3.5} {
    set y [bartap MT bottom $x]
    vwire metal2 $x $y [expr {[dict get $bus vbp] - 0.2}] 0.3
    via 2 $x [dict get $bus vbp]
}

# Sink gates joined across the axis
rect metal1 -2.5 [expr {$ynmos + 2.12}] 2.5 [expr {$ynmos + 2.32}]

# One half of the folded cascode, mirrored about x = 0
proc half {s suffix} {
    global ynmos ypair ypmos yvdd bus xedge
    set L [expr {$suffix eq "p" ? "P" : "N"}]

    # folding sink
    mos MS$L sg13_lv_nmos 4 1 8 [expr {$s * 7.0}] $ynmos topc 1 botc 0 conn_gates 1 viagate 0
    torail MS$L {0 2 4 6 8} 2.0
    strap MS$L {1 3 5 7} [expr {$ynmos + 1.0}] [expr {$s * 1.38}] [expr {$s * 15.98}]

    # NMOS cascode
    mos MC$L sg13_lv_nmos 4 0.5 2 [expr {$s * 15.0}] $ynmos topc 1 botc 0 conn_gates 1 viagate 0
    foreach index {0 2} {via 2 [col MC$L $index] [expr {$ynmos + 1.0}]}
    strap MC$L {1} [expr {$ynmos - 1.0}] [expr {$s * 14.7}] [expr {$s * 15.3}]
    set ygp [bartap MC$L top [expr {$s * 15.0}]]
    via 2 [expr {$s * 15.0}] $ygp

    # booster amplifier
    mos MB$L sg13_lv_nmos 0.8 3 1 [expr {$s * 19.5}] $ynmos topc 1 botc 0
    if {$s < 0} {set inner 1; set outer 0} else {set inner 0; set outer 1}
    torail MB$L [list $inner] 2.0
    via 2 [col MB$L $outer] $ynmos
    via 3 [col MB$L $outer] $ynmos
    stack [expr {$s * 19.5}] [gatey MB$L top] 2 4

    # gp from booster to cascode gate and booster load
    set xgp [expr {$s * 21.19}]
    hwire metal3 $ygp [expr {$s * 15.0}] $xgp
    via 3 $xgp $ygp
    vwire metal4 $xgp $ynmos $ypmos

    # booster source follower in its own well
    mos MF$L sg13_lv_pmos 12 0.5 1 [expr {$s * 10.0}] $ypair guard 1
    if {$s < 0} {set fin 1; set fout 0} else {set fin 0; set fout 1}
    set xs [col MF$L $fin]
    set xd [col MF$L $fout]
    set xlp [expr {$s * 19.5}]
    strap MF$L [list $fin] $ypair $xs $xlp
    rect metal1 [expr {$s * 10.87}] [expr {$ypair - 0.25}] [expr {$s * 11.45}] [expr {$ypair + 0.25}]
    stack [expr {$s * 11.2}] $ypair 1 3
    via 3 $xlp $ypair
    vwire metal4 $xlp [gatey MB$L top] $ypmos
    set yvs [expr {$ypair - 1.5}]
    set xvs [expr {$s * 10.9}]
    strap MF$L [list $fout] $yvs $xd $xvs
    via 3 $xvs $yvs
    vwire metal4 $xvs 1.0 $yvs
    stack $xvs 1.0 2 4
    set yg [gatey MF$L bottom]
    set xg [expr {$s * 10.0}]
    spare $xg [gatey MF$L top] 1
    rect metal1 [expr {$xg - 0.3}] [expr {$yg - 0.1}] [expr {$xg + 0.3}] [expr {$yg + 0.1}]
    vwire metal2 $xg [expr {$ypair - 7.4}] [expr {$yg + 0.08}] 0.28
    stack $xg [expr {$ypair - 7.4}] 2 4
    vwire metal4 $xg [expr {$ynmos + 1.0}] [expr {$ypair - 7.4}]
    via 3 $xg [expr {$ynmos + 1.0}]

    # fold node from the input pair
    set xf [expr {$s * 3.0}]
    set yf [expr {$ypair + $s * 1.2}]
    via 3 $xf $yf
    via 3 $xf [expr {$ynmos + 1.0}]
    vwire metal4 $xf [expr {$ynmos + 1.0}] $yf

    # CMFB-controlled source and PMOS cascode
    mos MU$L sg13_lv_pmos 4 0.5 6 [expr {$s * 9.0}] $ypmos topc 0 botc 1 conn_gates 1 viagate 0
    torail MU$L {0 2 4 6} [expr {$yvdd - 2.0}]
    mos MK$L sg13_lv_pmos 4 0.4 6 [expr {$s * 15.0}] $ypmos topc 0 botc 1 conn_gates 1
    hwire metal3 [expr {$ypmos - 1.0}] [expr {$s * 6.26}] [expr {$s * 17.44}]
    foreach index {1 3 5} {via 2 [col MU$L $index] [expr {$ypmos - 1.0}]}
    foreach index {0 2 4 6} {via 2 [col MK$L $index] [expr {$ypmos - 1.0}]}
    strap MK$L {1 3 5} [expr {$ypmos + 1.0}] [expr {$s * 12.56}] [expr {$s * 17.44}]
    set ygate [expr {$ypmos - 2.22}]
    set y [bartap MU$L bottom [expr {$s * 9.0}]]
    vwire metal2 [expr {$s * 9.0}] $y [expr {[dict get $bus cmc] - 0.2}] 0.3
    via 2 [expr {$s * 9.0}] [dict get $bus cmc]
    vwire metal2 [expr {$s * 14.6}] [expr {$ygate + 0.1}] [expr {[dict get $bus vbpc] - 0.2}] 0.3
    via 2 [expr {$s * 14.6}] [dict get $bus vbpc]

    # output node through both cascodes
    set xo [expr {$s * 15.0}]
    via 3 $xo [expr {$ynmos - 1.0}]
    via 3 $xo [expr {$ypmos + 1.0}]
    vwire metal4 $xo [expr {$ynmos - 1.0}] [expr {$ypmos + 1.0}]
    via 3 $xo 12.0
    hwire metal3 12.0 $xo [expr {$s * 34.0}]

    # booster bias and load
    mos MH$L sg13_lv_pmos 2.4 0.5 1 [expr {$s * 19.94}] $ypmos topc 0 botc 1
    mos ML$L sg13_lv_pmos 3.6 0.5 1 [expr {$s * 21.63}] $ypmos topc 0 botc 1
    torail MH$L [list $fout] [expr {$yvdd - 2.0}]
    torail ML$L [list $fout] [expr {$yvdd - 2.0}]
    stack $xlp $ypmos 2 4
    stack $xgp $ypmos 2 4
    foreach name [list MH$L ML$L] {
        set x [dict get [dict get $::devices $name] x]
        gatestub $x [gatey $name bottom] [dict get $bus vbp]
        via 2 $x [dict get $bus vbp]
    }

    cmfb $s $suffix
}

# Switched-capacitor CMFB of one half: transmission gates B2 B1 A1 A2 and two caps
proc cmfb {s suffix} {
    global ynmos ypmos bus
    set L [expr {$suffix eq "p" ? "P" : "N"}]
    set trunks [dict create cmc 25.0 r 27.0 vbp 29.0 vcmo 30.0 s 32.0 out 34.0]
    set gates {B2 {26.0 cmc r p1} B1 {28.0 r vbp p2} A1 {31.0 vcmo s p2} A2 {33.0 s out p1}}
    foreach sw [dict keys $gates] {
        lassign [dict get $gates $sw] xc innet outnet clock
        set x [expr {$s * $xc}]
        set xin [expr {$s * ($xc - 0.255)}]
        set xout [expr {$s * ($xc + 0.255)}]
        set tin [expr {$s * [dict get $trunks $innet]}]
        set tout [expr {$s * [dict get $trunks $outnet]}]
        set nname [string map {A1 NSA1 A2 NSA2 B1 NSB1 B2 NSB2} $sw]$L
        set pname [string map {A1 PSA1 A2 PSA2 B1 PSB1 B2 PSB2} $sw]$L
        mos M$nname sg13_lv_nmos 1 0.13 1 $x $ynmos topc 1 botc 0
        mos M$pname sg13_lv_pmos 1 0.13 1 $x $ypmos topc 0 botc 1
        foreach y [list $ynmos $ypmos] {
            hwire metal2 $y $xin $tin 0.3
            hwire metal2 $y $xout $tout 0.3
        }
        set yline [expr {$clock eq "p1" ? $ynmos + 3.1 : $ynmos + 2.3}]
        gatestub $x [gatey M$nname top] $yline
        via 2 $x $yline
        set yline [dict get $bus ${clock}b]
        gatestub $x [gatey M$pname bottom] $yline
        via 2 $x $yline
    }
    foreach net [dict keys $trunks] {
        set x [expr {$s * [dict get $trunks $net]}]
        vwire metal4 $x $ynmos $ypmos
        foreach y [list $ynmos $ypmos] {stack $x $y 2 4}
        if {[dict exists $bus $net]} {via 3 $x [dict get $bus $net]}
    }
    via 3 [expr {$s * 34.0}] 12.0

    # clocks down to the NMOS switches
    foreach clock {p2 p1} xc {23.2 24.0} yline [list [expr {$ynmos + 2.3}] [expr {$ynmos + 3.1}]] {
        set x [expr {$s * $xc}]
        hwire metal3 $yline $x [expr {$s * 33.2}]
        via 3 $x $yline
        via 3 $x [dict get $bus $clock]
        vwire metal4 $x $yline [dict get $bus $clock]
    }

    # CCP/CCN: top plate to the output, bottom plate to cmc
    set xcap [expr {$s * 29.5}]
    cap XCC$L 6.32 $xcap 21.5
    rect metal5 [expr {$s * 24.7}] 21.0 [expr {$s * 25.8}] 22.0
    via 4 [expr {$s * 25.0}] 21.5
    rect metal5 [expr {$s * 33.75}] 20.8 [expr {$s * 35.5}] 22.2
    via 4 [expr {$s * 34.0}] 21.5
    rect metal6 $xcap 20.65 [expr {$s * 35.65}] 22.35
    pad via5 [expr {$s * 34.9}] 21.5 0.31

    # CSP/CSN: top plate to s, bottom plate to r
    cap XCS$L 4.47 $xcap 13.5
    rect metal5 [expr {$s * 26.7}] 9.6 [expr {$s * 27.3}] 10.7
    via 4 [expr {$s * 27.0}] 9.9
    rect metal5 [expr {$s * 31.4}] 8.2 [expr {$s * 32.6}] 9.55
    via 4 [expr {$s * 32.0}] 8.5
    rect metal6 [expr {$s * 31.15}] 8.37 [expr {$s * 32.85}] 13.5
    pad via5 [expr {$s * 32.0}] 9.1 0.31
}

half -1 p
half 1 n

# vbn from its port to the sink gates
set ystub 42.6
set ytop 45.6
vwire metal4 0 [expr {$ynmos + 2.5}] [expr {$ystub + 0.3}]
rect metal1 -0.2 [expr {$ynmos + 2.2}] 0.2 [expr {$ynmos + 2.7}]
stack 0 [expr {$ynmos + 2.5}] 1 4

# Top-edge port stubs and their drops to the bus
set toports {cmc -12.0 vcmo -9.5 vbpc -7.0 vbp -4.5 vbn 0.0 p1 4.5 p1b 7.0 p2 9.5 p2b 12.0 vbnc -14.5}
foreach {net x} $toports {
    vwire metal3 $x $ystub $ytop 0.5
    label_port $net metal3 [expr {$x - 0.25}] [expr {$ytop - 0.5}] [expr {$x + 0.25}] $ytop
    if {[dict exists $bus $net] || $net eq "vbn"} {
        via 3 $x [expr {$ystub + 0.3}]
    }
    if {[dict exists $bus $net]} {
        vwire metal4 $x [dict get $bus $net] [expr {$ystub + 0.3}]
        via 3 $x [dict get $bus $net]
    }
}

# Left-edge port stubs
hwire metal3 24.5 -$xedge 15.0
via 3 15.0 24.5
foreach {net y} {outp 12.0 inn 14.8 inp 21.2 outn 24.5} {
    hwire metal3 $y -$xedge [expr {-$xedge + 1.0}] 0.5
    label_port $net metal3 -$xedge [expr {$y - 0.25}] [expr {-$xedge + 0.5}] [expr {$y + 0.25}]
}
hwire metal3 12.0 -$xedge -15.0

# Supply labels
label_port VSS metal2 -$xedge 0.0 [expr {-$xedge + 1.0}] 2.0
label_port VDD metal2 -$xedge [expr {$yvdd - 2.0}] [expr {-$xedge + 1.0}] $yvdd

select top cell
gds write build/layout/ota1.gds
quit -noprompt
