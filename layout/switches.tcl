# Switch-cell drawing: queued vias, pins, generated devices and half-cell coordinates

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Queue a cut so that every via is painted after the metal around it
proc via {type x y {w 0.2} {h 0.2}} {
    lappend ::vias [list $type [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]]
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Generate one device definition and remove its placed copy
proc device {kind params} {
    magic::gencell sg13g2::$kind scratch {*}[dict merge [sg13g2::${kind}_defaults] $params]
    set def [instance list celldef scratch]
    select cell scratch
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    getcell $def $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Half-cell coordinates: y is measured outwards from the axis
proc hy {y} {expr {$::axis + $::side * $y}}
proc hrect {layer x1 y1 x2 y2} {rect $layer $x1 [hy $y1] $x2 [hy $y2]}
proc hvia {type x y} {via $type $x [hy $y]}
