# Comparator layout

drc off
load cmp -force
select top cell
units microns

source layout/draw.tcl
source layout/devices.tcl

set devices [dict create]

# Floorplan, coordinates in um; the StrongARM axis is x = 0, the an side on the left
set xleft -13.0
set xright 15.6
set ytop 17.6
set yvdd [expr {$ytop - 2.0}]
set yinn 2.6
set yinp 3.4
set yshield 4.2
set yR1 6.0
set yR2 9.0
set yR3 12.8
# via row on the PMOS and NMOS drains, clear of the kit's gate pads
set yP [expr {$yR3 + 0.1}]
set yN [expr {$yR2 - 0.1}]
set y1 10.2
set y2 10.8
set y3 11.4
set yclk 13.8
set yv 14.4
set yvb 15.0

# Rails, substrate and well ties
rect nwell $xleft 11.0 $xright $ytop
rect psd [expr {$xleft + 0.3}] 0.1 [expr {$xright - 0.3}] 1.1
rect psc [expr {$xleft + 0.5}] 0.3 [expr {$xright - 0.5}] 0.9
rect nsd [expr {$xleft + 0.3}] [expr {$ytop - 1.6}] [expr {$xright - 0.3}] [expr {$ytop - 0.6}]
rect nsc [expr {$xleft + 0.5}] [expr {$ytop - 1.4}] [expr {$xright - 0.5}] [expr {$ytop - 0.8}]
foreach ybottom [list 0.0 $yvdd] {
    rect metal1 $xleft $ybottom $xright [expr {$ybottom + 2.0}]
    rect metal2 $xleft $ybottom $xright [expr {$ybottom + 2.0}]
}
rect via1 [expr {$xleft + 0.5}] 1.2 [expr {$xright - 0.5}] 1.8
rect via1 [expr {$xleft + 0.5}] [expr {$yvdd + 0.2}] [expr {$xright - 0.5}] [expr {$yvdd + 0.6}]

# Inputs along the VSS edge, under a grounded shield that keeps clk and frc off them
hwire metal3 $yinn $xleft 0.8 0.4
hwire metal3 $yinp $xleft 2.4 0.4
hwire metal3 $yshield $xleft $xright 0.3
label_port inn metal3 $xleft [expr {$yinn - 0.2}] [expr {$xleft + 0.5}] [expr {$yinn + 0.2}]
label_port inp metal3 $xleft [expr {$yinp - 0.2}] [expr {$xleft + 0.5}] [expr {$yinp + 0.2}]

# Source of an NMOS (down) or PMOS (up) to its rail, on metal2
proc tovss {x y} {
    global yshield
    vwire metal2 $x 2.0 $y 0.2
    via 2 $x $yshield
}

proc tovdd {x y} {
    global yvdd
    vwire metal2 $x $y $yvdd 0.2
}

# Input pair A B B A (A = M1 on inp, B = M2 on inn), tail switch halves outside
foreach {name x gate} {M1A -2.4 inp M2A -0.8 inn M2B 0.8 inn M1B 2.4 inp} {
    mos $name sg13_lv_nmos 2 0.13 1 $x $yR1 topc 0 botc 1
    set yline [expr {$gate eq "inp" ? $yinp : $yinn}]
    vwire metal2 $x [expr {$yline - 0.15}] [gatey $name bottom] 0.2
    cut2 $x $yline
}
foreach {name s} {MTA -1 MTB 1} {
    mos $name sg13_lv_nmos 1 0.13 1 [expr {$s * 5.0}] $yR1 topc 1 botc 0
    tovss [expr {$s * 5.255}] $yR1
}
hwire metal3 $yR1 -4.745 4.745
foreach x {-4.745 -2.145 -0.545 0.545 2.145 4.745} {via 2 $x $yR1}

# Drain straps: each of di1 and di2 has one half below the tail strap and one
# above it, crossing at the axis, so that both see the same surroundings.
# With di1 wholly below, it carried 0.3 fF more than di2 and set a 3 mV offset.
set ylow [expr {$yR1 - 0.65}]
set yhigh [expr {$yR1 + 0.65}]
hwire metal3 $ylow -4.345 -0.7
hwire metal3 $ylow 0.7 4.345
hwire metal3 $yhigh -2.655 -0.7
hwire metal3 $yhigh 0.7 2.655
via 2 -2.655 $ylow
via 2 1.055 $ylow
via 2 -1.055 $yhigh
via 2 2.655 $yhigh
cut3 -0.7 $ylow
hwire metal4 $ylow -0.85 0.15
vwire metal4 0 $ylow $yhigh 0.3
hwire metal4 $yhigh -0.15 0.85
cut3 0.7 $yhigh
stack -0.7 $yhigh 3 5
hwire metal5 $yhigh -0.9 0.7 0.3
vwire metal5 0.7 $ylow $yhigh 0.3
stack 0.7 $ylow 3 5

# di1 and di2 up to the cross-coupled NMOS and the precharge switches
foreach {x ybottom yend} [list -1.855 $ylow $yR2 1.855 $ylow $yR2 -4.345 $ylow $yP 4.345 $ylow $yP] {
    cut3 $x $ybottom
    vwire metal4 $x $ybottom $yend 0.3
    stack $x $yend 2 4
}

# Inverter-like column: NMOS below, PMOS above, gates joined on metal1 and
# drains on a metal2 riser on the outer (or given) side
proc column {nname nw pname pw x drain} {
    global yR2 yR3
    mos $nname sg13_lv_nmos $nw 0.13 1 $x $yR2 topc 1 botc 0 viagate 0
    mos $pname sg13_lv_pmos $pw 0.13 1 $x $yR3 topc 0 botc 1 viagate 0
    vwire metal1 $x [gatey $nname top] [gatey $pname bottom] 0.2
    if {$drain ne ""} {vwire metal2 $drain $yR2 $yR3 0.2}
}

# Gate input: from a metal2 riser at xfrom on metal3 to a metal1 stub at xstub
proc feed {xfrom y xcut xstub} {
    if {$xfrom ne ""} {
        cut2 $xfrom $y
        hwire metal3 $y $xfrom $xcut
    }
    scut $xcut $y
    set reach [expr {$xstub > $xcut ? -0.15 : 0.15}]
    hwire metal1 $y [expr {$xcut + $reach}] $xstub 0.26
}

# Gate contact down on metal1 to the clock or forcing line at y3.
# The kit's metal2 gate pad would sit too close to the drain strips of a 0.5 um device.
proc gatedrop {x ypad} {
    global y3
    vwire metal1 $x [expr {$y3 - 0.15}] $ypad 0.2
    pad metal1 $x $y3 0.2
    scut $x $y3
}

# Cross-coupled StrongARM core, an on the left and ap on the right
column M3 1 M5 1 -1.6 -1.345
column M4 1 M6 1 1.6 1.345
tovdd -1.855 $yR3
tovdd 1.855 $yR3
feed 1.345 $y1 -2.4 -1.6
feed -1.345 $y2 2.4 1.6

# Precharge switches on an, ap, di1 and di2, clocked from the clk line above them.
# The clock stays out of the band between the rows, where it coupled to an alone.
foreach {name x xd xs} {M7 -3.0 -2.745 -3.255 M8 3.0 2.745 3.255 M9 -4.6 -4.345 -4.855 M10 4.6 4.345 4.855} {
    mos $name sg13_lv_pmos 0.5 0.13 1 $x $yR3 topc 1 botc 0 viagate 0
    tovdd $xs $yR3
    vwire metal1 $x [gatey $name top] $yclk 0.2
    hwire metal1 $yclk $x [expr {$xd + ($xd > $x ? 0.15 : -0.15)}] 0.26
    pad metal1 $xd $yclk 0.2
    scut $xd $yclk
}
foreach {xa xb} {-1.345 -2.745 1.345 2.745} {
    hwire metal3 $yP $xa $xb
    via 2 $xa $yP
    via 2 $xb $yP
}
hwire metal3 $yclk -5.0 5.0
foreach {s ylow} [list -1 $yclk 1 $ytop] {
    set x [expr {$s * 5.0}]
    cut2 $x [gatey [expr {$s < 0 ? "MTA" : "MTB"}] top]
    vwire metal2 $x [gatey MTA top] [expr {[gatey MTA top] + 0.7}] 0.2
    cut3 $x [gatey [expr {$s < 0 ? "MTA" : "MTB"}] top]
    vwire metal4 $x [gatey MTA top] $ylow 0.3
    cut3 $x $yclk
}

# Output buffers, an and ap each through two inverters
foreach s {-1 1} {
    set L [expr {$s < 0 ? "A" : "B"}]
    set names [expr {$s < 0 ? {MB1 MB2 MB5 MB6} : {MB3 MB4 MB7 MB8}}]
    lassign $names n1 p1 n2 p2
    column $n1 0.5 $p1 0.5 [expr {$s * 6.4}] [expr {$s * 6.655}]
    column $n2 0.5 $p2 1 [expr {$s * 8.0}] [expr {$s * 8.255}]
    foreach x [list [expr {$s * 6.145}] [expr {$s * 7.745}]] {
        tovss $x $yR2
        tovdd $x $yR3
    }
    set yin [expr {$s < 0 ? $y2 : $y1}]
    set yout [expr {$s < 0 ? $y1 : $y2}]
    feed "" $yin [expr {$s * 6.0}] [expr {$s * 6.4}]
    feed [expr {$s * 6.655}] $yout [expr {$s * 7.6}] [expr {$s * 8.0}]
    feed [expr {$s * 8.255}] $yin [expr {$s * 10.0}] [expr {$s * 9.6}]
}
hwire metal3 $y1 -2.4 6.0
hwire metal3 $y2 -6.0 2.4

# NAND latch, v half on the left, vb half on the right, mirrored
column ML3 0.5 ML1 0.5 -9.6 -9.345
column ML4 0.5 ML2 0.5 -11.2 ""
column ML5 0.5 ML9 0.5 9.6 9.345
column ML6 0.5 ML10 0.5 11.2 ""
tovss -11.455 $yR2
tovss 11.455 $yR2
tovdd -9.855 $yR3
tovdd -10.945 $yR3
foreach {xa xb} {-9.855 -10.945 9.855 10.945} {
    via 2 $xa $yN
    via 2 $xb $yN
}
hwire metal3 $yN -10.945 -9.855
hwire metal3 $yN 9.855 10.945

# Forcing devices: ML7 pulls vb low, ML8 cuts the vb pull-ups
mos ML7 sg13_lv_nmos 1 0.13 1 13.4 $yR2 topc 1 botc 0 viagate 0
mos ML8 sg13_lv_pmos 1 0.13 1 12.8 $yR3 topc 0 botc 1 viagate 0
tovss 13.145 $yR2
tovdd 13.055 $yR3
hwire metal3 $yP 9.855 12.545
foreach x {9.855 10.945 12.545} {via 2 $x $yP}

# frc from its port down to both gates, away from the inputs
set xfrc 14.6
set yg7 10.4
set yg8 [gatey ML8 bottom]
vwire metal1 13.4 [gatey ML7 top] [expr {$yg7 + 0.13}] 0.2
hwire metal1 $yg7 13.4 $xfrc 0.26
pad metal1 $xfrc $yg7 0.2
scut $xfrc $yg7
gatedrop 12.8 $yg8
hwire metal3 $y3 12.8 $xfrc
cut3 $xfrc $yg7
cut3 $xfrc $y3
vwire metal4 $xfrc $yg7 $ytop 0.3

# v and vb lines above the PMOS row, each back to the other half's gate
foreach x {-9.345 -11.455} {
    vwire metal2 $x $yR3 [expr {$yv + 0.15}] 0.2
    cut2 $x $yv
}
foreach x {9.345 11.455 13.655} {
    set ybottom [expr {$x > 13 ? $yR2 : $yR3}]
    vwire metal2 $x $ybottom [expr {$yvb + 0.15}] 0.2
    cut2 $x $yvb
}
hwire metal3 $yv -11.455 11.9
hwire metal3 $yvb -11.9 13.655
foreach {s yline} [list -1 $yvb 1 $yv] {
    set x [expr {$s * 11.9}]
    stack $x $y1 1 4
    hwire metal1 $y1 $x [expr {$s * 11.2}] 0.2
    vwire metal4 $x $y1 $yline 0.3
    cut3 $x $yline
}

# Top-edge ports
foreach {net x yline} [list v -10.4 $yv vb 10.4 $yvb clk 5.0 "" frc $xfrc ""] {
    if {$yline ne ""} {
        vwire metal4 $x $yline $ytop 0.3
        cut3 $x $yline
    }
    cut3 $x [expr {$ytop - 0.4}]
    rect metal3 [expr {$x - 0.2}] [expr {$ytop - 0.6}] [expr {$x + 0.2}] $ytop
    label_port $net metal3 [expr {$x - 0.2}] [expr {$ytop - 0.5}] [expr {$x + 0.2}] $ytop
}
label_port VSS metal2 $xleft 0.0 [expr {$xleft + 1.0}] 2.0
label_port VDD metal2 $xleft $yvdd [expr {$xleft + 1.0}] $ytop

select top cell
gds write build/layout/cmp.gds
quit -noprompt
