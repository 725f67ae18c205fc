# Phase generator layout

drc off
load phases -force
select top cell
box values 0um 0um 0um 0um

source layout/draw.tcl

# Floorplan: VSS rail, track band, NMOS row, gate gap, PMOS row, VDD rail.
# The NMOS hang over the upper tracks of the band, so a drain or a gate reaches
# its track on metal2 within a few um.
set rows 24
set ybase 2.6
set ntop [expr {$ybase + 0.6 * $rows}]
set pbottom [expr {$ntop + 2.4}]
set height [expr {$pbottom + 10.5}]

# Track rows, counted from the top of the band down. Nets whose spans do not
# overlap share a row.
set rowof {
    d1a 0 d2a 0 chn 0 nIB 0 nCB 0 nDPB 0 nDNB 0 frcb 0
    d1b 1 d2b 1 chd 1 calb 1 nDPC 1 nDNC 1 rsi 1
    p1db 2 y2 2 vb 2 frci 2 p2db 3 PHI2 3
    ch 4 y1 4 cali 4 chb 5 chi 5 p1d 6 PHI1 6 p2d 7 v 7
    p1 8 p2 9 p1b 10 p2b 11 p1i 12 p1c 13 dp 14 dn 15 cclk 16
    frc 17 rsb 18 rs 19 dnb 20 dpb 21 p1cb 22 p1ib 23
}
set outputs {p1 p1b p1d p1db p1i p1ib p1c p1cb p2 p2b p2d p2db dp dpb dn dnb rs rsb frc cclk ch chb}
set inputs {PHI1 PHI2 v rsi cali frci chi}

set reach [dict create]

proc track {net} {
    if {![dict exists $::rowof $net]} {error "net $net has no track"}
    return [expr {$::ntop - 0.6 - 0.6 * [dict get $::rowof $net]}]
}

# Metal2 from a terminal to its track in the band
proc drop {net x y} {
    set yt [track $net]
    set dir [expr {$yt > $y ? 1 : -1}]
    vwire metal2 $x $y [expr {$yt + $dir * 0.15}]
    pad via2 $x $yt 0.1
    dict lappend ::reach $net $x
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

set defs [dict create]
proc mosdef {type w l} {
    set key [list $type $w $l]
    if {![dict exists $::defs $key]} {
        set params [list w $w l $l nf 1 doports 0 viagate 0]
        if {$type eq "sg13_lv_nmos"} {
            lappend params topc 1 botc 0
        } else {
            lappend params topc 0 botc 1
        }
        dict set ::defs $key [device $type $params]
    }
    return [dict get $::defs $key]
}

# Place a device with its diffusion centre at x y. The generator centres the
# cell on diffusion and gate contact together, 0.095 um off the diffusion.
proc place {def name x y dir} {
    getcell $def 0 child 0 0 parent [snap $x]um [snap [expr {$y + $dir * 0.095}]]um
    identify $name
    select clear
}

# Gate tap beside the left column: clear of it for either length
proc gateoffset {l} {
    return [expr {$l < 0.5 ? -0.8 : -1.1}]
}

# Gate contact row to a via1 at x + gx, with metal2 from the via on to yend
proc gatetap {x ypad dir gx yend} {
    set yv [expr {$ypad + $dir * 0.5}]
    vwire metal1 $x $ypad [expr {$yv + $dir * 0.15}] 0.28
    hwire metal1 $yv [expr {$x + min($gx, 0.0) - 0.14}] [expr {$x + max($gx, 0.0) + 0.14}] 0.3
    pad via1 [expr {$x + $gx}] $yv 0.1
    vwire metal2 [expr {$x + $gx}] [expr {min($yv - 0.15, $yend)}] [expr {max($yv + 0.15, $yend)}]
    return $yv
}

# One NMOS and the PMOS above it. Columns of one net are joined across the
# gap, and so are the gates; each net then drops from the NMOS side to its track.
proc pair {x n p} {
    lassign $n nname nw nl nleft nright ngate
    lassign $p pname pw pl pleft pright pgate
    set yn [expr {$::ntop - $nw / 2.0}]
    set yp [expr {$::pbottom + $pw / 2.0}]
    place [mosdef sg13_lv_nmos $nw $nl] $nname $x $yn 1
    place [mosdef sg13_lv_pmos $pw $pl] $pname $x $yp -1
    set column [expr {($nl + 0.38) / 2.0}]
    foreach nnet [list $nleft $nright] pnet [list $pleft $pright] \
            xc [list [expr {$x - $column}] [expr {$x + $column}]] {
        if {$nnet eq "VSS"} {
            vwire metal2 $xc $yn 1.0
        } else {
            drop $nnet $xc $yn
        }
        if {$pnet eq "VDD"} {
            vwire metal2 $xc $yp [expr {$::height - 1.0}]
        } elseif {$pnet eq $nnet} {
            vwire metal2 $xc $yn $yp
        }
    }
    set gx [gateoffset $nl]
    set ynpad [expr {$::ntop + 0.22}]
    set yppad [expr {$::pbottom - 0.22}]
    if {$ngate eq $pgate} {
        vwire metal1 $x $ynpad $yppad 0.28
        set yv [gatetap $x $ynpad 1 $gx $ynpad]
        drop $ngate [expr {$x + $gx}] $yv
    } else {
        # Pass gate held on: NMOS gate up to VDD, PMOS gate down to VSS
        gatetap $x $ynpad 1 0.8 [expr {$::height - 1.0}]
        gatetap $x $yppad -1 $gx 1.0
    }
}

# Device pairs from the output edge inwards: each NMOS, then the PMOS above it,
# with width, length, left column, right column and gate
set slots {
    {MNCH 4 0.13 VSS ch chn}          {MPCH 8 0.13 VDD ch chn}
    {MNCHB 4 0.13 VSS chb chd}        {MPCHB 8 0.13 VDD chb chd}
    {MNCHI 1.5 0.13 VSS chn chi}      {MPCHI 3 0.13 VDD chn chi}
    {MNCHT 1 0.13 chd chi VDD}        {MPCHT 2 0.13 chd chi VSS}
    {MNE1 1 0.13 VSS p1 p1b}          {MPE1 2 0.13 VDD p1 p1b}
    {MNL1 1 0.13 VSS p1d p1db}        {MPL1 2 0.13 VDD p1d p1db}
    {MNL1B 1 0.13 VSS p1db y1}        {MPL1B 2 0.13 VDD p1db y1}
    {MND1C 1 0.13 VSS y1 d1b}         {MPD1C 2 0.13 VDD y1 d1b}
    {MND1B 0.5 0.8 VSS d1b d1a}       {MPD1B 1 0.8 VDD d1b d1a}
    {MND1A 0.5 0.8 VSS d1a p1b}       {MPD1A 1 0.8 VDD d1a p1b}
    {MNE1B 1 0.13 VSS p1b PHI1}       {MPE1B 2 0.13 VDD p1b PHI1}
    {MNE2 1 0.13 VSS p2 p2b}          {MPE2 2 0.13 VDD p2 p2b}
    {MNL2 0.5 0.13 VSS p2d p2db}      {MPL2 1 0.13 VDD p2d p2db}
    {MNL2B 0.5 0.13 VSS p2db y2}      {MPL2B 1 0.13 VDD p2db y2}
    {MND2C 1 0.13 VSS y2 d2b}         {MPD2C 2 0.13 VDD y2 d2b}
    {MND2B 0.5 0.8 VSS d2b d2a}       {MPD2B 1 0.8 VDD d2b d2a}
    {MND2A 0.5 0.8 VSS d2a p2b}       {MPD2A 1 0.8 VDD d2a p2b}
    {MNE2B 1 0.13 VSS p2b PHI2}       {MPE2B 2 0.13 VDD p2b PHI2}
    {MNI 1 0.13 VSS p1i p1ib}         {MPI 2 0.13 VDD p1i p1ib}
    {MNC 2 0.13 VSS p1c p1cb}         {MPC 4 0.13 VDD p1c p1cb}
    {MNAIB 6 0.13 nIB p1ib y1}        {MPAIB 5 0.13 VDD p1ib y1}
    {MNBIB 6 0.13 VSS nIB calb}       {MPBIB 5 0.13 VDD p1ib calb}
    {MNACB 3 0.13 nCB p1cb y1}        {MPACB 3 0.13 VDD p1cb y1}
    {MNBCB 3 0.13 VSS nCB cali}       {MPBCB 3 0.13 VDD p1cb cali}
    {MNCAL 0.5 0.13 VSS calb cali}    {MPCAL 1 0.13 VDD calb cali}
    {MNDP 0.5 0.13 VSS dp dpb}        {MPDP 1 0.13 VDD dp dpb}
    {MNDN 0.5 0.13 VSS dn dnb}        {MPDN 1 0.13 VDD dn dnb}
    {MNADPB 2 0.13 nDPB dpb y2}       {MPADPB 2 0.13 VDD dpb y2}
    {MNBDPB 2 0.13 nDPC nDPB v}       {MPBDPB 2 0.13 VDD dpb v}
    {MNCDPB 2 0.13 VSS nDPC rsb}      {MPCDPB 2 0.13 VDD dpb rsb}
    {MNADNB 2 0.13 nDNB dnb y2}       {MPADNB 2 0.13 VDD dnb y2}
    {MNBDNB 2 0.13 nDNC nDNB vb}      {MPBDNB 2 0.13 VDD dnb vb}
    {MNCDNB 2 0.13 VSS nDNC rsb}      {MPCDNB 2 0.13 VDD dnb rsb}
    {MNVB 0.5 0.13 VSS vb v}          {MPVB 1 0.13 VDD vb v}
    {MNRS 1 0.13 VSS rs rsb}          {MPRS 2 0.13 VDD rs rsb}
    {MNRSB 1 0.13 VSS rsb rsi}        {MPRSB 2 0.13 VDD rsb rsi}
    {MNFR 0.5 0.13 VSS frc frcb}      {MPFR 1 0.13 VDD frc frcb}
    {MNFRB 0.5 0.13 VSS frcb frci}    {MPFRB 2 0.13 frcm frcb frci}
    {MNFRR 0.5 0.13 VSS frcb rsi}     {MPFRR 2 0.13 VDD frcm rsi}
    {MNCK 0.5 0.13 VSS cclk PHI2}     {MPCK 1 0.13 VDD cclk PHI2}
}

# Place and wire both rows: 2 um a pair, 2.4 um for the long delay devices
# and for the pass gate, whose gates leave on both sides
set x 2.5
set xpairs [dict create]
foreach {n p} $slots {
    set step [expr {[lindex $n 2] > 0.5 || [lindex $n 5] eq "VDD" ? 2.4 : 2.0}]
    set x [expr {$x + $step / 2.0 - 1.0}]
    pair $x $n $p
    dict set xpairs [lindex $n 0] $x
    dict set xpairs [lindex $p 0] $x
    set x [expr {$x + $step / 2.0 + 1.0}]
}
set width [expr {$x + 0.5}]

# Join PMOS drains that have no NMOS of their own net below them, on metal3
# over the PMOS row
proc column {name side} {
    set x [dict get $::xpairs $name]
    return [expr {$side eq "left" ? $x - 0.255 : $x + 0.255}]
}
foreach {lift columns} {
    2.5 {MPAIB right MPBIB right}
    1.5 {MPACB right MPBCB right}
    1.0 {MPADPB right MPBDPB right MPCDPB right}
    1.0 {MPADNB right MPBDNB right MPCDNB right}
    1.0 {MPFRB left MPFRR right}
} {
    set y [expr {$pbottom + $lift}]
    set xs {}
    foreach {name side} $columns {
        set xc [column $name $side]
        pad via2 $xc $y 0.1
        lappend xs $xc
    }
    hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
}

# Rails with the substrate and well ties under them
rect psd 0.3 0.1 [expr {$width - 0.3}] 1.1
rect psc 0.5 0.3 [expr {$width - 0.5}] 0.9
rect nwell 0.3 [expr {$pbottom - 1.0}] [expr {$width - 0.3}] [expr {$height - 0.2}]
rect nsd 0.8 [expr {$height - 1.5}] [expr {$width - 0.8}] [expr {$height - 0.5}]
rect nsc 1.0 [expr {$height - 1.3}] [expr {$width - 1.0}] [expr {$height - 0.7}]
foreach layer {metal1 metal2} {
    rect $layer 0 0 $width 2.0
    rect $layer 0 [expr {$height - 2.0}] $width $height
}
rect via1 0.5 1.2 [expr {$width - 0.5}] 1.8
rect via1 0.5 [expr {$height - 1.8}] [expr {$width - 0.5}] [expr {$height - 1.4}]

# Give ch and chb the same span, so that the pair has one length and load
set span [concat [dict get $reach ch] [dict get $reach chb]]
foreach net {ch chb} {
    dict set reach $net $span
}

# Run the ch drop on by one row, as far as the chb drop goes
set xc [expr {[dict get $xpairs MNCH] + 0.255}]
vwire metal2 $xc [track ch] [expr {[track chb] - 0.15}]

# Tracks: outputs run to the left edge, inputs to the right edge
dict for {net row} $rowof {
    set xs [dict get $reach $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    if {$net in $outputs} {set x1 0.0}
    if {$net in $inputs} {set x2 $width}
    hwire metal3 [track $net] $x1 $x2
}

# Port labels
foreach net $outputs {
    set y [track $net]
    label_port $net metal3 0.0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}
foreach net $inputs {
    set y [track $net]
    label_port $net metal3 [expr {$width - 0.5}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}
label_port VSS metal2 0.0 0.0 1.0 2.0
label_port VDD metal2 0.0 [expr {$height - 2.0}] 1.0 $height

select top cell
puts "phases bounding box: [box values]"
gds write build/layout/phases.gds
quit -noprompt
