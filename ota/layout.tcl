# OTA layout from the primitives

source [file join [file dirname [info script]] .. common block.tcl]

namespace eval ota_layout {
    variable cell hp_ota
    namespace import ::block::*
}

# Sizes as the schematic reads them
proc ota_layout::sizes {path} {
    if {![file readable $path]} { error "layout: cannot read $path" }
    namespace eval ::ota_layout::read [list source $path]
    if {![info exists ::ota_layout::read::hp_ota_sizes]} { error "layout: $path sets no hp_ota_sizes" }
    return $::ota_layout::read::hp_ota_sizes
}

# Fingers of a device of M fingers in units of two: a finger of w/2 twice when M is odd, so
# every row ends on its source.
proc ota_layout::fingers {dev} {
    set m [dict get $dev m]
    if {$m % 2} { return [list [expr {[dict get $dev w] / 2.0}] [expr {2 * $m}]] }
    return [list [dict get $dev w] $m]
}

# A row of COUNT fingers of one letter, a dummy at each end
proc ota_layout::row {count} {
    return "d[string repeat A $count]d"
}

# Every device group: name, primitive, parameters
proc ota_layout::groups {s} {
    foreach k {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 RB RZ CC} {
        if {![dict exists $s $k]} { error "layout: the sizes have no $k" }
    }
    foreach {a b} {M1 M2 M3 M4 M11 M12 M5 M8 M7 M8} {
        foreach k {type w l} {
            if {[dict get $s $a $k] ne [dict get $s $b $k]} { error "layout: $a and $b differ in $k, so they cannot share a cell" }
        }
    }
    if {[dict get $s M1 m] != [dict get $s M2 m] || [dict get $s M3 m] != [dict get $s M4 m]} {
        error "layout: the pair or the load is not matched in fingers"
    }

    # PMOS mirror M8 : M5 : M7 in units of two fingers
    set m8 [dict get $s M8]
    set wf [expr {[dict get $m8 w] / 2.0}]
    set ratios [lmap k {M8 M5 M7} { dict get $s $k m }]
    lappend g pmir mirror [list type p w $wf l [dict get $m8 l] ratios $ratios unit_fingers 2 iunit [dict get $s ibias]]

    # the cascode bias source M9
    lassign [fingers [dict get $s M9]] w n
    lappend g m9 fetrow [list type p w $w l [dict get $s M9 l] fingers [row $n] gates {A G} drains {A D} ring 1]

    # input pair, side A M1 (INN), side B M2 (INP)
    set m1 [dict get $s M1]
    if {[dict get $m1 m] % 4} { error "layout: M1 has [dict get $m1 m] fingers, not two rows of two-finger units" }
    lappend g pair diffpair [list type p w [dict get $m1 w] l [dict get $m1 l] units [expr {[dict get $m1 m] / 4}] unit_fingers 2 itail [dict get $s i5]]

    # load M3 (A) and M4 (B) in one row, common centroid, gates together
    set m3 [dict get $s M3]
    if {[dict get $m3 m] % 2} { error "layout: M3 has an odd finger count" }
    set pattern [string map {A AA B BB} [hyaprim::diffpair::abba [expr {[dict get $m3 m] / 2}]]]
    lappend g load fetrow [list type n w [dict get $m3 w] l [dict get $m3 l] fingers d${pattern}d \
        gates {A G B G} drains {A DA B DB} ring 1 flip 1]

    # cascodes, flipped so the drain track is on top
    foreach k {M11 M12} {
        lassign [fingers [dict get $s $k]] w n
        lappend g [string tolower $k] fetrow [list type n w $w l [dict get $s $k l] fingers [row $n] gates {A G} drains {A D} ring 1 flip 1]
    }

    # bias diode M10 and second stage M6
    lassign [fingers [dict get $s M10]] w n
    lappend g m10 fetrow [list type n w $w l [dict get $s M10 l] fingers [row $n] gates {A D} drains {A D} ring 1]
    lassign [fingers [dict get $s M6]] w n
    lappend g m6 fetrow [list type n w $w l [dict get $s M6 l] fingers [row $n] gates {A G} drains {A D} ring 1]

    # resistors and Cc
    foreach k {RB RZ} {
        set r [dict get $s $k]
        lappend g [string tolower $k] polyres [list w [dict get $r w] l [dict get $r l] segments [dict get $r segments] dummies 1 dummy_net BODY ring 1]
    }
    set cc [dict get $s CC]
    set side [expr {round(sqrt([dict get $cc units]))}]
    if {$side * $side != [dict get $cc units]} { error "layout: Cc's [dict get $cc units] units are not a square array" }
    lappend g cc mimcap [list w [dict get $cc w] l [dict get $cc l] rows $side cols $side]
    return $g
}

# Build the subcells and the top cell into DIR/mag
proc ota_layout::build {sizes_file dir} {
    variable cell
    block::start $cell
    foreach {name prim params} [groups [sizes $sizes_file]] {
        block::build_cell $name $prim $params $dir
    }
    set magdir [file normalize [file join $dir mag]]
    addpath $magdir
    block::finish $magdir { floorplan; wiring }
    puts "built $cell (layout): [file join $dir mag $cell.mag]"
}

# Width, height and the x of a port's middle, of subcell NAME before placing
proc ota_layout::size {name} {
    lassign [dict get $block::built $name bbox] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
proc ota_layout::middle {name port} {
    if {![dict exists $block::built $name ports $port]} { error "layout: $name has no port $port" }
    lassign [dict get $block::built $name ports $port] - x1 y1 x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc ota_layout::put_centred {name port axis bottom} {
    lassign [dict get $block::built $name bbox] x1 y1 x2 y2
    set x [snap [expr {$axis - [middle $name $port]}]]
    place $name $x [snap [expr {$bottom - $y1}]]
    return [list [expr {$x + $x1}] [expr {$bottom + $y2 - $y1}] [expr {$x + $x2}]]
}

# Rows up the axis: load, cascodes, pair, PMOS mirror; bias on the left, second stage and Cc
# on the right.
proc ota_layout::floorplan {} {
    set gap 3.0
    set axis 0.0
    lassign [put_centred load S $axis 0.0] load_left load_top load_right
    set casc_bottom [expr {$load_top + $gap}]
    lassign [size m11] w11 h11
    lassign [put m11 [expr {$axis - 2.0 - $w11}] $casc_bottom] - casc_top
    put m12 [expr {$axis + 2.0}] $casc_bottom
    lassign [put_centred pair TAIL $axis [expr {$casc_top + $gap}]] pair_left pair_top pair_right
    lassign [put_centred pmir S $axis [expr {$pair_top + $gap}]] pmir_left pmir_top pmir_right
    lassign [size m9] w9 h9
    put m9 [expr {$pmir_left - $gap - $w9}] [expr {$pair_top + $gap}]

    # bias: M10 under Rb, left of the pair
    lassign [size rb] wrb hrb
    lassign [size m10] w10 h10
    set left [expr {min($pair_left, $load_left) - $gap - max($wrb, $w10)}]
    put m10 $left $casc_bottom
    put rb $left [expr {$casc_top + $gap}]

    # second stage: M6 and Rz right of the cascodes, Cc right of the pair
    set right [expr {max($load_right, $axis + 2.0 + $w11) + $gap}]
    lassign [put m6 $right 0.0] m6_right
    put rz [expr {$m6_right + $gap}] 0.0
    put cc [expr {$pair_right + $gap}] [expr {$casc_top + $gap}]
}

# Wires: horizontal runs on metal3, vertical on metal4, each net its own lines. The access
# points were laid out so that no net's stack falls on another net's line.
proc ota_layout::wiring {} {
    set p 1.0
    # supplies
    net -2.0 [list [under load B -21.0] [on load S -19.0] [under m11 B -12.0] [under m12 B 12.0] \
        [under m10 B -42.0] [on m10 S -40.5] [under rb BODY -42.0] [under m6 B 25.9] [on m6 S 26.9] \
        [under rz BODY 47.7]] $p
    net 62.5 [list [on pmir S -8.5] [under pmir B -10.0] [on m9 S -16.5] [under m9 B -20.5]] $p

    # bias
    net 61.0 [list [on pmir D0 0.0] [on m9 G -17.6] {m3 -45.0 61.0}]
    net 23.2 [list [on m9 D -17.63] [on rb A -39.0] [on m11 G -5.6] [on m12 G 5.6]]
    net 22.2 [list [on rb B -33.3] [on m10 D -36.0]]
    net 47.5 [list [on pmir D1 -4.0] [on pair TAIL -24.5] [under pair B -26.0 0.5]]

    # first stage
    net 34.245 [list [on pair GA -21.0] {m3 -45.0 34.245}]
    net 36.0 [list [on pair GB -15.0] {m3 -45.0 36.0}]
    net 22.0 [list [on pair DA -10.5] [on m11 D -7.5] [on load G -8.5]]
    net 22.0 [list [on pair DB 9.0] [on m12 D 7.5] [on m6 G 28.0] [on rz A 50.6]]
    net 10.5 [list [on m11 S -9.5] [on load DA -10.5]]
    net 11.2 [list [on m12 S 9.5] [on load DB 10.5]]

    # second stage and Cc
    # Cc's bottom plate is reached by a wide stub: its metal3 keeps 1.34 um from the MiM
    # layer except where it joins the plate.
    net 22.8 [list [on pmir D2 7.0] [on m6 D 40.0] {m3 68.0 22.8}]
    set xb [expr {[lindex [port cc BOT] 1] + 11.2}]
    hyaprim::draw::rect metal3 [expr {$xb - 1.0}] 22.55 [expr {$xb + 1.0}] [lindex [port cc BOT] 4]
    lassign [on rz B 56.3] - xz yz
    set top [port cc TOP]
    set ytop [expr {([lindex $top 2] + [lindex $top 4]) / 2.0}]
    set xtop [expr {[lindex $top 3] - 0.6}]
    hyaprim::route::stack $xz $yz m1 m3
    hyaprim::route::wire m3 $xz $yz 66.0 $yz
    hyaprim::route::stack 66.0 $yz m3 m4
    hyaprim::route::wire m4 66.0 $yz 66.0 [expr {$ytop + 1.8}]
    hyaprim::route::stack 66.0 [expr {$ytop + 1.8}] m3 m4
    hyaprim::route::wire m3 $xtop [expr {$ytop + 1.8}] 66.0 [expr {$ytop + 1.8}]
    hyaprim::route::stack $xtop [expr {$ytop + 1.8}] m3 m4
    hyaprim::route::wire m4 $xtop [expr {$ytop + 1.8}] $xtop $ytop

    # ports at the edges, in the schematic's order, and the inner nets
    tag VDD -8.5 62.5 1
    tag VSS -42.0 -2.0 2
    tag INP -45.0 36.0 3
    tag INN -45.0 34.245 4
    tag OUT 68.0 22.8 5
    tag IBIAS -45.0 61.0 6
    tag O1 7.5 22.0 0
    tag D1 -8.5 22.0 0
    tag VB -17.63 23.2 0
    tag TAIL -4.0 47.5 0
    tag NZ 66.0 30.0 0
}
