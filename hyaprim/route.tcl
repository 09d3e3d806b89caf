# route: straight wires and via stacks, li up to metal4, for the arrays and for the blocks
# built from the primitives. Every width, pad and overlap comes from rules.tcl.
#
#   hyaprim::route::wire LAYER X1 Y1 X2 Y2 ?W?   an axis-parallel wire on its centre line,
#                                               ends grown by W/2 so that joins are covered
#   hyaprim::route::stack XC YC FROM TO          contacts and pads from FROM up to TO
# Layers, bottom up: li m1 m2 m3 m4. Both return the boxes they paint.

namespace eval hyaprim::route {
    variable layers {li m1 m2 m3 m4}
    # Magic's paint name of each layer.
    variable paint {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
    # The contact between a layer and the one above: paint name, drawn size, and the pad
    # overlap of the metal below and above (each in one direction where a rule says so).
    variable via {
        li {type mcon size mcon below 0 above m1_over_mcon_dir}
        m1 {type via1 size via1 below m1_over_via1_dir above m2_over_via1_dir}
        m2 {type via2 size via2 below m2_over_via2_dir above m3_over_via2}
        m3 {type via3 size via3 below m3_over_via3_dir above m4_over_via3}
    }
}

# The minimum width of LAYER.
proc hyaprim::route::min_width {layer} {
    switch -- $layer {
        li { return [hyaprim::rule li_w] }
        m1 { return [hyaprim::rule m1_w] }
        m2 { return [hyaprim::rule m2_w] }
        m3 { return [hyaprim::rule m3_w] }
        m4 { return [hyaprim::rule m4_w] }
        default { error "route: layer '$layer' is not one of: li, m1, m2, m3, m4" }
    }
}

# Refuse a wire that route can't draw; returns the width used.
proc hyaprim::route::check_wire {layer x1 y1 x2 y2 w} {
    set wmin [min_width $layer]
    if {$w eq ""} { set w $wmin }
    foreach {k v} [list x1 $x1 y1 $y1 x2 $x2 y2 $y2 w $w] {
        if {![string is double -strict $v]} {
            error "route: wire $k = '$v' is not a number"
        }
    }
    if {$w < $wmin - 1e-9} {
        error "route: wire width $w is under the $layer minimum $wmin"
    }
    if {abs($x1 - $x2) > 1e-9 && abs($y1 - $y2) > 1e-9} {
        error "route: wire ($x1,$y1)-($x2,$y2) is not horizontal or vertical"
    }
    return $w
}

# An axis-parallel wire of width W (the layer's minimum if empty) on LAYER.
proc hyaprim::route::wire {layer x1 y1 x2 y2 {w ""}} {
    variable paint
    set w [check_wire $layer $x1 $y1 $x2 $y2 $w]
    set h [expr {$w / 2.0}]
    return [hyaprim::draw::rect [dict get $paint $layer] \
        [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
        [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]]
}

# The layers from FROM to TO, bottom up; an error names a bad or upside-down pair.
proc hyaprim::route::span {from to} {
    variable layers
    set a [lsearch $layers $from]
    set b [lsearch $layers $to]
    if {$a < 0} { error "route: layer '$from' is not one of: [join $layers {, }]" }
    if {$b < 0} { error "route: layer '$to' is not one of: [join $layers {, }]" }
    if {$b <= $a} { error "route: stack from $from to $to does not go up" }
    return [lrange $layers $a $b]
}

# A square pad of side S centred on (xc, yc); its area is grown to AREA if smaller,
# keeping it square, on the grid.
proc hyaprim::route::pad_side {s area} {
    if {$s * $s < $area} {
        set s [expr {sqrt($area)}]
    }
    set g [hyaprim::rule grid]
    return [expr {2.0 * $g * ceil($s / (2.0 * $g) - 1e-9)}]
}

# A via stack centred on (XC, YC) from layer FROM up to TO: one contact of each kind with
# square pads on every layer it passes, each pad the larger of what the contact below and
# the contact above ask, and at least the layer's minimum width and area.
proc hyaprim::route::stack {xc yc from to} {
    variable via
    variable paint
    set ls [span $from $to]
    set need {}
    # Pad each layer needs: from the contact below it and the contact above it.
    foreach l $ls { dict set need $l [min_width $l] }
    foreach l [lrange $ls 0 end-1] {
        set v [dict get $via $l]
        set size [hyaprim::rule [dict get $v size]]
        set k [lsearch $ls $l]
        set up [lindex $ls [expr {$k + 1}]]
        set below [expr {$size + 2.0 * [hyaprim::rule_or_zero [dict get $v below]]}]
        set above [expr {$size + 2.0 * [hyaprim::rule_or_zero [dict get $v above]]}]
        dict set need $l  [expr {max([dict get $need $l], $below)}]
        dict set need $up [expr {max([dict get $need $up], $above)}]
    }
    set area {li li_area m1 m1_area m2 m2_area m3 m3_area m4 m4_area}
    set boxes {}
    foreach l $ls {
        set s [pad_side [dict get $need $l] [hyaprim::rule_or_zero [dict get $area $l]]]
        set h [expr {$s / 2.0}]
        lappend boxes [hyaprim::draw::rect [dict get $paint $l] \
            [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]]
    }
    foreach l [lrange $ls 0 end-1] {
        set v [dict get $via $l]
        set h [expr {[hyaprim::rule [dict get $v size]] / 2.0}]
        lappend boxes [hyaprim::draw::rect [dict get $v type] \
            [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]]
    }
    return $boxes
}

# A rule's value, or 0 for the name 0 (no overlap asked).
proc hyaprim::rule_or_zero {name} {
    if {$name eq "0"} { return 0 }
    return [hyaprim::rule $name]
}
