# Unit tile from the built neuron and synapse

source [file join [file dirname [info script]] .. common block.tcl]

namespace eval unit_layout {
    variable cell hp_unit
    namespace import ::block::*

    # The tile's edges, the straps along its bottom and top, and the pin lines at the top. VREF
    # and VDD are the outermost lines, so that tiles flipped row by row share them at the edges.
    variable left 0.0
    variable right 333.25
    variable strap {VSS -9.0 DUMP -10.5 VREF -12.0 IBIAS 70.0 RESET 71.5 VTH 73.0 VDD 74.5}
}

# The tile draws no device group of its own, so it has no sizes and no groups for the block
# build's list of ringed cells.
proc unit_layout::sizes {path} {
    return {}
}
proc unit_layout::groups {sizes} {
    return {}
}

# Place the built synapse and neuron whole, and wire them into DIR/mag/hp_unit.mag
proc unit_layout::build {sizes_file dir} {
    variable cell
    set magdir [file normalize [file join $dir mag]]
    foreach name {hp_neuron hp_synapse} {
        if {![file readable [file join $magdir $name.mag]]} { error "unit layout: no [file join $magdir $name.mag] (run make neuron-layout synapse-layout)" }
    }
    block::start $cell
    addpath $magdir
    block::read_cell synapse hp_synapse $magdir
    block::read_cell neuron hp_neuron $magdir
    block::finish $magdir { floorplan; wiring }
    puts "built $cell (layout): [file join $dir mag $cell.mag]"
}

# The synapse on the left and the neuron on the right, their bottoms level, 6 um apart, so that
# the synapse's SYN and DUMP on its right edge face the neuron's SYN and VREF on its left edge.
proc unit_layout::floorplan {} {
    lassign [put synapse 0.0 -7.0] synapse_right
    put neuron [expr {$synapse_right + 6.0}] -7.0
}

# The middle of port PORT of placed NAME, as a pin {m4 x y}
proc unit_layout::pin {name port} {
    lassign [port $name $port] layer x1 y1 x2 y2
    return [list $layer [snap [expr {($x1 + $x2) / 2.0}]] [snap [expr {($y1 + $y2) / 2.0}]]]
}

# Wires: horizontal runs on metal3, vertical on metal4, as in the cells. The straps run the
# tile's width along its bottom and top, outside both cells, and each port drops to its strap
# in the gap between the cells or beyond their outer edges.
proc unit_layout::wiring {} {
    variable left
    variable right
    variable strap
    set edge [expr {$left + 0.75}]
    set far [expr {$right - 0.5}]
    lassign [pin synapse SYN] - syn_x syn_y
    lassign [pin neuron SYN] - nsyn_x nsyn_y
    lassign [pin neuron VREF] - vref_x vref_y
    # the gap's three lines, each its own x
    set syn_line [expr {$syn_x + 2.5}]
    set vref_line [expr {$syn_x + 4.0}]
    set dump_line [expr {$syn_x + 5.5}]

    # straps
    foreach name {VSS DUMP VREF VDD VTH} {
        hyaprim::route::wire m3 $left [dict get $strap $name] $right [dict get $strap $name] 1.0
    }
    net [dict get $strap VSS] [list [list m3 $edge [dict get $strap VSS]] [pin synapse VSS] [pin neuron VSS]] 1.0
    # the synapse's VDD strap is reached right of its port, whose x the IBIAS line takes
    lassign [pin synapse VDD] - - synapse_vdd
    net [dict get $strap VDD] [list [list m3 $edge [dict get $strap VDD]] [list m3 [expr {$edge + 4.25}] $synapse_vdd] \
        [pin neuron VDD]] 1.0

    # SYN across the gap, right of the synapse's own ports
    net $syn_y [list [pin synapse SYN] [list m4 $syn_line $nsyn_y]]
    net $nsyn_y [list [list m4 $syn_line $nsyn_y] [pin neuron SYN]]

    # DUMP and VREF down the gap to their straps
    lassign [pin synapse DUMP] - dump_x dump_y
    net $dump_y [list [pin synapse DUMP] [list m4 $dump_line [dict get $strap DUMP]]]
    net [dict get $strap DUMP] [list [list m3 $edge [dict get $strap DUMP]] [list m4 $dump_line [dict get $strap DUMP]]] 1.0
    net $vref_y [list [pin neuron VREF] [list m4 $vref_line [dict get $strap VREF]]]
    net [dict get $strap VREF] [list [list m3 $edge [dict get $strap VREF]] [list m4 $vref_line [dict get $strap VREF]]] 1.0

    # VTH beyond the neuron's right edge, up to its strap
    lassign [pin neuron VTH] - vth_x vth_y
    net $vth_y [list [pin neuron VTH] [list m4 [expr {$vth_x + 2.0}] [dict get $strap VTH]]]
    net [dict get $strap VTH] [list [list m3 $edge [dict get $strap VTH]] [list m4 [expr {$vth_x + 2.0}] [dict get $strap VTH]]] 1.0

    # the tile's own pins: IBIAS and RESET over the top to the left and right edges, FIRE out
    # of the neuron's right edge, IW and SPK where the synapse has them
    net [dict get $strap IBIAS] [list [pin neuron IBIAS] [list m3 $edge [dict get $strap IBIAS]]]
    net [dict get $strap RESET] [list [pin neuron RESET] [list m3 $far [dict get $strap RESET]]]
    lassign [pin neuron FIRE] - fire_x fire_y
    net $fire_y [list [pin neuron FIRE] [list m3 $far $fire_y]]

    # ports in the schematic's order, and SYN and VMEM inside
    tag VDD $edge [dict get $strap VDD] 1
    tag VSS $edge [dict get $strap VSS] 2
    tag VREF $edge [dict get $strap VREF] 3
    tag VTH $edge [dict get $strap VTH] 4
    tag DUMP $edge [dict get $strap DUMP] 5
    tag IBIAS $edge [dict get $strap IBIAS] 6
    lassign [pin synapse IW] - x y
    tag IW $x $y 7
    lassign [pin synapse SPK] - x y
    tag SPK $x $y 8
    tag RESET $far [dict get $strap RESET] 9
    tag FIRE $far $fire_y 10
    tag SYN $syn_line $nsyn_y 0
    lassign [pin neuron VMEM] - x y
    tag VMEM $x $y 0
}
