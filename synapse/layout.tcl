# Synapse layout from the primitives

source [file join [file dirname [info script]] .. common block.tcl]
source [file join [file dirname [info script]] .. common devices.tcl]

namespace eval synapse_layout {
    variable cell hp_synapse
    namespace import ::block::*

    # the cell's edges, its straps, and the routing channels' trunks
    variable left -2.0
    variable right 127.5
    variable vss 0.5
    variable vdd 58.5
    variable trunk {SYN 2.5 DUMP 3.9 SPKB 5.3 SPK 16.5 GSYN 17.9 GDUMP 19.3 STEER 20.7 VSS 22.1 IW 23.5 MIRROR 24.9}
}

proc synapse_layout::sizes {path} {
    return [devices::sizes $path hp_synapse_sizes]
}

# A device of one finger drawn as two of half the width, so that the row ends on its source
proc synapse_layout::halves {dev} {
    if {[dict get $dev m] != 1} { error "synapse layout: [dict get $dev m] fingers where the layout draws one" }
    return [list type [dict get $dev type] w [expr {[dict get $dev w] / 2.0}] l [dict get $dev l]]
}

# Every device group: name, primitive, parameters
proc synapse_layout::groups {s} {
    foreach k {mirror cascode driver inv_n inv_p decap} {
        if {![dict exists $s $k]} { error "synapse layout: the sizes have no $k" }
    }

    # the 1:1 mirror, diode on D0 (MIRROR) and output on D1 (STEER), in units of two fingers
    set m [dict get $s mirror]
    if {[dict get $m m] != 4} { error "synapse layout: the mirror has [dict get $m m] fingers a side, and its pattern is drawn for four" }
    lappend g mirror mirror [list type n w [dict get $m w] l [dict get $m l] ratios {1 1} \
        mult 2 unit_fingers 2 rows 2 pattern {01 10} iunit 500e-9]

    # The cascode replica, and both switches in one row on their shared source STEER, so that
    # SYN keeps only the inner drain between two half fingers. Neither row has dummies: Magic
    # gives a dummy whose terminals are all on one net the net's whole diffusion once more, and
    # on STEER that would double the leakage that the pedestal carries at 125 C.
    lappend g replica fetrow [dict merge [halves [dict get $s cascode]] \
        {fingers AA gates {A IW} drains {A IW} source MIRROR ring 1}]
    lappend g switches fetrow [dict merge [halves [dict get $s cascode]] \
        {fingers AABB gates {A GSYN B GDUMP} drains {A SYN B DUMP} source STEER ring 1}]

    # gate drivers, one finger each at the least width
    set d [dict get $s driver]
    if {[dict get $d m] != 1} { error "synapse layout: the drivers have [dict get $d m] fingers where the layout draws one" }
    set one [list type n w [dict get $d w] l [dict get $d l] fingers A ring 1]
    lappend g psyn fetrow [dict merge $one {gates {A SPK} drains {A IW} source GSYN}]
    lappend g qsyn fetrow [dict merge $one {gates {A SPKB} drains {A GSYN} source VSS}]
    lappend g pdump fetrow [dict merge $one {gates {A SPKB} drains {A IW} source GDUMP}]
    lappend g qdump fetrow [dict merge $one {gates {A SPK} drains {A GDUMP} source VSS}]

    # SPKB
    lappend g inv_n fetrow [dict merge [halves [dict get $s inv_n]] \
        {fingers dAAd gates {A SPK} drains {A SPKB} source VSS dummy VSS ring 1}]
    lappend g inv_p fetrow [dict merge [halves [dict get $s inv_p]] \
        {fingers dAAd gates {A SPK} drains {A SPKB} source VDD dummy VDD ring 1}]

    # IW's decoupling capacitor, its top plate on IW
    set c [dict get $s decap]
    lappend g decap mimcap [list w [dict get $c w] l [dict get $c l] rows [dict get $c rows] cols [dict get $c cols] dummy 0]
    return $g
}

# Build the subcells and the top cell into DIR/mag
proc synapse_layout::build {sizes_file dir} {
    variable cell
    block::start $cell
    foreach {name prim params} [groups [sizes $sizes_file]] {
        block::build_cell $name $prim $params $dir
    }
    block::finish [file normalize [file join $dir mag]] { floorplan; wiring }
    puts "built $cell (layout): [file join $dir mag $cell.mag]"
}

# The mirror on top, and the small cells in a row under it between two channels: SYN, DUMP
# and SPKB below the row, the rest between the row and the mirror. The switches stand under the
# mirror's output, so that STEER has almost no wire, and their gate drivers beside them, so
# that the gate lines stay short: each edge takes a gate line's charge out of IW, and STEER's
# capacitance then draws charge out of SYN while IW recovers. The replica stands under the
# mirror's diode. IW runs between VSS and MIRROR, away from SPK, and its capacitor stands right
# of the row.
proc synapse_layout::floorplan {} {
    set row 8.5
    foreach {name x} {inv_p 2.0 inv_n 11.3 replica 38.0 psyn 64.0 qsyn 71.0 switches 77.85 pdump 86.0 qdump 93.0} {
        put $name $x $row
    }
    put decap 101.0 6.0
    put mirror 0.0 27.5
}

# A point on port PORT of placed NAME, DX from the subcell's origin
proc synapse_layout::pin {name port dx} {
    lassign [dict get $block::at $name] x
    return [on $name $port [expr {$x + $dx}]]
}

# A point under ring port B of placed NAME, DX from the subcell's origin
proc synapse_layout::ring {name dx} {
    lassign [dict get $block::at $name] x
    return [under $name B [expr {$x + $dx}]]
}

# Wires: horizontal runs on metal3, vertical on metal4, each net its own lines. Each pin's x is
# its own, so that no net's stack falls on another net's line.
proc synapse_layout::wiring {} {
    variable left
    variable right
    variable vss
    variable vdd
    variable trunk
    set edge [expr {$left + 0.5}]
    set far [expr {$right - 0.5}]

    # straps along the bottom and top edges
    hyaprim::route::wire m3 $left $vss $right $vss 1.0
    hyaprim::route::wire m3 $left $vdd $right $vdd 1.0
    net $vss [list [list m3 $edge $vss] [ring inv_n 4.5] [pin inv_n VSS 0.55] [ring replica 3.0] [ring psyn 3.2] \
        [ring qsyn 3.2] [pin qsyn VSS 0.15] [ring switches 4.0] [ring pdump 3.2] [ring qdump 3.2] \
        [pin qdump VSS 0.15] [pin decap BOT 7.0] [list m3 124.0 [dict get $trunk VSS]]] 1.0
    net [dict get $trunk VSS] [list [pin mirror S 118.15] [ring mirror 120.65] [list m4 124.0 [dict get $trunk VSS]]]
    net $vdd [list [list m3 $edge $vdd] [pin inv_p VDD 0.6] [ring inv_p 4.5]] 1.0

    # the weight current, its capacitor and the mirror
    net [dict get $trunk IW] [list [list m3 $edge [dict get $trunk IW]] [pin replica IW 0.6] [pin psyn IW 2.43] \
        [pin pdump IW 2.43] [pin decap TOP 2.0]]
    net [dict get $trunk MIRROR] [list [pin replica MIRROR 1.75] [pin mirror D0 40.72]]
    net [dict get $trunk STEER] [list [pin switches STEER 3.3] [pin mirror D1 81.3]]

    # SPK and SPKB
    net [dict get $trunk SPK] [list [list m3 $edge [dict get $trunk SPK]] [pin inv_p SPK 2.0] [pin inv_n SPK 2.1] \
        [pin psyn SPK 1.29] [pin qdump SPK 1.29]]
    net [dict get $trunk SPKB] [list [pin inv_p SPKB 1.72] [pin inv_n SPKB 1.72] [pin qsyn SPKB 1.29] \
        [pin pdump SPKB 1.29]]

    # the switch gates
    net [dict get $trunk GSYN] [list [pin psyn GSYN 0.15] [pin qsyn GSYN 2.43] [pin switches GSYN 0.6]]
    net [dict get $trunk GDUMP] [list [pin switches GDUMP 2.2] [pin pdump GDUMP 0.15] [pin qdump GDUMP 2.43]]

    # SYN and DUMP to the right edge
    net [dict get $trunk SYN] [list [pin switches SYN 0.93] [list m3 $far [dict get $trunk SYN]]]
    net [dict get $trunk DUMP] [list [pin switches DUMP 2.51] [list m3 $far [dict get $trunk DUMP]]]

    # ports at the edges, in the schematic's order, and the inner nets
    tag VDD $edge $vdd 1
    tag VSS $edge $vss 2
    tag IW $edge [dict get $trunk IW] 3
    tag SPK $edge [dict get $trunk SPK] 4
    tag SYN $far [dict get $trunk SYN] 5
    tag DUMP $far [dict get $trunk DUMP] 6
    foreach {name x} [list MIRROR [lindex [pin mirror D0 40.72] 1] STEER [lindex [pin mirror D1 81.3] 1] \
                          GSYN [lindex [pin psyn GSYN 0.15] 1] GDUMP [lindex [pin pdump GDUMP 0.15] 1] \
                          SPKB [lindex [pin inv_p SPKB 1.72] 1]] {
        tag $name $x [dict get $trunk $name] 0
    }
}
