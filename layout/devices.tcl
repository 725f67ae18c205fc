# Kit devices placed by their diffusion, and the cuts that wire them

# Place a kit device with its diffusion centred on x y.
# With a gate contact on one side only the generator recentres the cell,
# which moves the diffusion away from the contact: 0.095 um for NMOS, and
# 0.03 um for PMOS, whose n-well margin sets the far edge of the cell.
proc mos {name type w l nf x y args} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf doports 0] $args]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$params
    set offset [expr {[string match *pmos $type] ? 0.03 : 0.095}]
    set shift 0.0
    if {[dict get $params topc] && ![dict get $params botc]} {set shift -$offset}
    if {![dict get $params topc] && [dict get $params botc]} {set shift $offset}
    moveto $name $x [expr {$y - $shift}]
    dict set ::devices $name [list x $x y $y w $w l $l nf $nf]
}

proc moveto {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [snap [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [snap [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

proc cap {name side x y} {
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name {*}$params
    moveto $name $x $y
}

# Source or drain column of a placed device
proc col {name index} {
    set d [dict get $::devices $name]
    set pitch [expr {[dict get $d l] + 0.38}]
    return [expr {[dict get $d x] + ($index - [dict get $d nf] / 2.0) * $pitch}]
}

proc finger {name index} {
    return [expr {([col $name $index] + [col $name [expr {$index + 1}]]) / 2.0}]
}

# Gate contact row above or below the diffusion
proc gatey {name side} {
    set d [dict get $::devices $name]
    set offset [expr {[dict get $d w] / 2.0 + 0.22}]
    if {$side eq "top"} {return [expr {[dict get $d y] + $offset}]}
    return [expr {[dict get $d y] - $offset}]
}

# Strap columns of a device onto a metal3 wire at height y
proc strap {name columns y x1 x2} {
    hwire metal3 $y $x1 $x2
    foreach index $columns {
        via 2 [col $name $index] $y
    }
}

# Run columns on metal2 up or down to a rail edge
proc torail {name columns edge} {
    set y [dict get [dict get $::devices $name] y]
    foreach index $columns {
        vwire metal2 [col $name $index] $y $edge 0.2
    }
}

# Take a metal1 gate bar (no gate vias) to metal2 clear of the strips
proc bartap {name side x} {
    set d [dict get $::devices $name]
    set dir [expr {$side eq "top" ? 1 : -1}]
    set y [expr {[dict get $d y] + $dir * ([dict get $d w] / 2.0 + 0.5)}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - $dir * 0.3}] [expr {$x + 0.2}] [expr {$y + $dir * 0.2}]
    via 1 $x $y
    return $y
}

# Lone gate contact (no gate vias): metal1 out of the device, a via1,
# and a metal2 stub on to yend
proc gatetap {x ypad dir yend} {
    set yvia [expr {$ypad + $dir * 0.38}]
    rect metal1 [expr {$x - 0.13}] [expr {$ypad - $dir * 0.08}] [expr {$x + 0.13}] [expr {$yvia + $dir * 0.15}]
    pad via1 $x $yvia 0.1
    vwire metal2 $x [expr {$yvia - $dir * 0.15}] [expr {$yend + $dir * 0.15}] 0.2
    return $yvia
}

# Cut from a metal2 stub or gate bar to a metal3 wire at the same place
proc cut2 {x y} {
    pad metal3 $x $y 0.15
    pad via2 $x $y 0.1
}

# Cut from a metal1 column (device drawn without its metal2 strips) to metal3
proc scut {x y} {
    pad via1 $x $y 0.1
    pad metal2 $x $y 0.2
    pad via2 $x $y 0.1
    pad metal3 $x $y 0.2
}

proc mstrap {name columns y x1 x2} {
    hwire metal3 $y $x1 $x2
    foreach index $columns {
        scut [col $name $index] $y
    }
}

# Take metal1 columns down (dir -1) or up on metal2 from a via near the column's end
proc m2drop {name columns dir yend} {
    set d [dict get $::devices $name]
    set yvia [expr {[dict get $d y] + $dir * ([dict get $d w] / 2.0 - 0.3)}]
    foreach index $columns {
        set x [col $name $index]
        pad via1 $x $yvia 0.1
        vwire metal2 $x [expr {$yvia - $dir * 0.15}] $yend 0.2
    }
}

proc cut3 {x y} {
    pad metal3 $x $y 0.2
    pad metal4 $x $y 0.2
    pad via3 $x $y 0.1
}

