# Block layout from built cells

namespace eval block {
    # The top cell, each placed subcell's origin, and each subcell's cell name, bbox and ports
    variable cell ""
    variable at {}
    variable built {}
    variable magic_layer {metal1 m1 metal2 m2 metal3 m3 metal4 m4}
    namespace export place port snap net tag put put_row on under
}

# Start the block CELL with nothing built or placed
proc block::start {name} {
    variable cell
    variable at
    variable built
    set cell $name
    set at {}
    set built {}
}

# Build subcell NAME, cell CELL_NAME, of primitive PRIM into DIR/mag
proc block::build_cell {name prim params dir} {
    variable cell
    variable built
    variable magic_layer
    set result [hyaprim::build $prim ${cell}_$name $params $dir]
    set ports {}
    foreach p [dict get $result ports] {
        lassign $p port layer bx
        dict set ports $port [list [dict get $magic_layer $layer] {*}$bx]
    }
    dict set built $name [list cell ${cell}_$name bbox [dict get $result bbox] ports $ports]
}

# Subcell NAME as the built cell CELL_NAME of MAGDIR, placed whole: its bbox and its ports on
# metal3 and metal4, read from its file
proc block::read_cell {name cell_name magdir} {
    variable built
    set path [file join $magdir $cell_name.mag]
    if {![file readable $path]} { error "block: no $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    if {![regexp -line {^magscale ([0-9]+) ([0-9]+)$} $text -> num den]} { error "block: $path has no magscale" }
    set u [expr {0.01 * $num / $den}]
    set ports {}
    foreach {- layer x1 y1 x2 y2 port} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport } $text] {
        dict set ports $port [list [dict get {metal4 m4 metal3 m3} $layer] \
            [expr {$x1 * $u}] [expr {$y1 * $u}] [expr {$x2 * $u}] [expr {$y2 * $u}]]
    }
    load $cell_name
    select top cell
    # box values reads in Magic's internal units unless asked for microns
    units microns
    set bbox [box values]
    units default
    select clear
    dict set built $name [list cell $cell_name bbox $bbox ports $ports]
}

# A new top cell, drawn by the script DRAW, saved into MAGDIR
proc block::finish {magdir draw} {
    variable cell
    variable built
    set mag [file join $magdir $cell.mag]
    file delete $mag
    if {$cell in [cellname list allcells]} {
        load [dict get [lindex [dict values $built] 0] cell]
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    uplevel 1 $draw
    select clear
    set here [pwd]
    cd $magdir
    save $cell
    cd $here
    if {![file isfile $mag]} { error "block: Magic did not write $mag" }
}

# Place subcell NAME with its origin at (X, Y); getcell puts the bbox's lower left at the box's.
proc block::place {name x y} {
    variable at
    variable built
    lassign [dict get $built $name bbox] x1 y1
    box values [expr {$x + $x1}]um [expr {$y + $y1}]um [expr {$x + $x1}]um [expr {$y + $y1}]um
    getcell [dict get $built $name cell]
    dict set at $name [list $x $y]
}

# Port PORT of placed subcell NAME: {layer x1 y1 x2 y2} in the top cell
proc block::port {name port} {
    variable at
    variable built
    lassign [dict get $at $name] x y
    if {![dict exists $built $name ports $port]} { error "block: $name has no port $port" }
    lassign [dict get $built $name ports $port] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
}

proc block::snap {v} {
    return [hyaprim::draw::ongrid $v]
}

# A net: each pin is stacked up to metal4 and dropped on a metal4 line to the metal3 trunk at
# TRUNK; PINS are {layer x y}. The trunk spans the pins' x. A pin given as {m4 x y} or
# {m3 x y} is reached without a stack below it.
proc block::net {trunk pins {width 0.5}} {
    set xs {}
    foreach p $pins {
        lassign $p layer x y
        if {$layer ne "m4"} { hyaprim::route::stack $x $y $layer m4 }
        if {abs($y - $trunk) > 1e-6} { hyaprim::route::wire m4 $x $y $x $trunk $width }
        hyaprim::route::stack $x $trunk m3 m4
        lappend xs $x
    }
    set xs [lsort -real $xs]
    if {[lindex $xs 0] < [lindex $xs end]} {
        hyaprim::route::wire m3 [lindex $xs 0] $trunk [lindex $xs end] $trunk $width
    }
}

# Label NAME on a metal4 box at (X, Y); INDEX > 0 makes it that port of the cell
proc block::tag {name x y index} {
    set h 0.25
    set b [hyaprim::draw::rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    if {$index > 0} {
        hyaprim::draw::label_port $name metal4 $b $index
    } else {
        lassign $b x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        # Magic knows its commands only by their bare names, so the call is made from the global level.
        uplevel #0 [list label $name c metal4]
        select clear
    }
}

# Place NAME with its bbox's lower left at (LEFT, BOTTOM); returns its right and top
proc block::put {name left bottom} {
    variable built
    lassign [dict get $built $name bbox] x1 y1 x2 y2
    place $name [snap [expr {$left - $x1}]] [snap [expr {$bottom - $y1}]]
    return [list [expr {$left + $x2 - $x1}] [expr {$bottom + $y2 - $y1}]]
}

# Cells left to right from LEFT on BOTTOM, GAP apart; returns the row's right and top
proc block::put_row {names left bottom gap} {
    set top $bottom
    foreach name $names {
        lassign [put $name $left $bottom] right t
        set top [expr {max($top, $t)}]
        set left [expr {$right + $gap}]
    }
    return [list $right $top]
}

# A point on port PORT of NAME at X, on the middle of the track; X must lie on the port
proc block::on {name port x} {
    lassign [port $name $port] layer x1 y1 x2 y2
    if {$x < $x1 || $x > $x2} { error "block: x = $x is off $name's $port ($x1 to $x2)" }
    return [list $layer [snap $x] [snap [expr {($y1 + $y2) / 2.0}]]]
}

# A point D below the bottom side of ring port PORT of NAME at X, joined to it by metal1: a
# via stack on the ring itself would crowd the cell's own metal1 inside the ring.
proc block::under {name port x {d 1.0}} {
    lassign [on $name $port $x] layer x y
    lassign [port $name $port] - x1 y1 x2 y2
    set w [expr {$y2 - $y1}]
    set yb [snap [expr {$y1 - $d}]]
    hyaprim::route::wire m1 $x $y $x $yb [expr {max($w, [hyaprim::rule m1_w])}]
    return [list m1 $x $yb]
}
