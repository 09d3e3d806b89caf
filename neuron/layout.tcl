# Neuron layout from the primitives

source [file join [file dirname [info script]] .. common block.tcl]

namespace eval neuron_layout {
    variable cell hp_neuron
    # The integrator, placed whole from its own build
    variable ota hp_ota
    namespace import ::block::*
}

# Sizes as the schematic reads them
proc neuron_layout::sizes {path} {
    if {![file readable $path]} { error "neuron layout: cannot read $path" }
    namespace eval ::neuron_layout::read [list source $path]
    if {![info exists ::neuron_layout::read::hp_neuron_sizes]} { error "neuron layout: $path sets no hp_neuron_sizes" }
    return $::neuron_layout::read::hp_neuron_sizes
}

# Fingers of a device of M fingers in units of two: a finger of w/2 twice when M is odd, so
# every row ends on its source.
proc neuron_layout::fingers {dev} {
    set m [dict get $dev m]
    if {$m % 2} { return [list [expr {[dict get $dev w] / 2.0}] [expr {2 * $m}]] }
    return [list [dict get $dev w] $m]
}

# A finger row of device KIND in its own ring, a dummy at each end. SOURCE names the source
# net when it is not a supply, so that the dummies are tied to it.
proc neuron_layout::single {s kind {source S}} {
    set d [dict get $s $kind]
    lassign [fingers $d] w n
    return [list type [dict get $d type] w $w l [dict get $d l] fingers "d[string repeat A $n]d" \
        gates {A G} drains {A D} source $source dummy $source ring 1]
}

# Every device group: name, primitive, parameters
proc neuron_layout::groups {s} {
    foreach k {cint switch_n switch_p resetb_n resetb_p bias_p bias_n tail pair load stage_p stage_n
               inv1_n inv1_p inv2_n inv2_p} {
        if {![dict exists $s $k]} { error "neuron layout: the sizes have no $k" }
    }
    foreach k {bias_n tail stage_n} {
        foreach q {type w l} {
            if {[dict get $s $k $q] ne [dict get $s bias_n $q]} { error "neuron layout: $k and bias_n differ in $q, so they cannot share a mirror" }
        }
    }

    # Cint, its top plate on VMEM
    set c [dict get $s cint]
    lappend g cint mimcap [list w [dict get $c w] l [dict get $c l] rows [dict get $c rows] cols [dict get $c cols]]

    # The reset switch has its source and dummies on VMEM, the OTA's driven output, so that the
    # integrating node SYN keeps only the inner drains and the least junction leakage at 125 C.
    foreach k {switch_n switch_p} { lappend g $k fetrow [dict replace [single $s $k VMEM] drains {A SYN}] }
    lappend g resetb_n fetrow [single $s resetb_n] resetb_p fetrow [single $s resetb_p]

    # NMOS mirror NB : CT : CO. The sizes give NB and CT one unit of two fingers each, and two
    # branches of an odd unit count share no centroid, so each unit is drawn as four fingers of
    # half the width.
    set n [dict get $s bias_n]
    set unit [dict get $n m]
    if {$unit != 2} { error "neuron layout: bias_n has $unit fingers, and the mirror is drawn for two" }
    set ratios [lmap k {bias_n tail stage_n} {
        set m [dict get $s $k m]
        if {$m % $unit} { error "neuron layout: $k has $m fingers, not a whole number of bias_n's $unit" }
        expr {$m / $unit}
    }]
    lappend g nmir mirror [list type n w [expr {[dict get $n w] / 2.0}] l [dict get $n l] ratios $ratios mult 2 unit_fingers 2 iunit 10e-6]
    lappend g bias_p fetrow [single $s bias_p]

    # input pair, side A on VMEM and side B on VTH
    set p [dict get $s pair]
    if {[dict get $p m] % 4} { error "neuron layout: the pair has [dict get $p m] fingers, not two rows of two-finger units" }
    lappend g pair diffpair [list type n w [dict get $p w] l [dict get $p l] units [expr {[dict get $p m] / 4}] unit_fingers 2 itail 10e-6]

    # PMOS load, diode on DB, in half-width fingers for the same reason as the NMOS mirror
    set d [dict get $s load]
    if {[dict get $d m] != 2} { error "neuron layout: the load has [dict get $d m] fingers a side, and the mirror is drawn for two" }
    lappend g load mirror [list type p w [expr {[dict get $d w] / 2.0}] l [dict get $d l] ratios {1 1} mult 2 unit_fingers 2 iunit 5e-6]
    lappend g stage_p fetrow [single $s stage_p]

    # output inverters, CO to F1 to FIRE, the NMOS of both in one row and the PMOS in another
    foreach t {n p} { lappend g out_$t fetrow [inverters $s $t] }
    return $g
}

# Both output inverters of TYPE in one row of equal fingers: the narrower device's finger,
# and the wider device as that many more.
proc neuron_layout::inverters {s type} {
    set one [dict get $s inv1_$type]
    set two [dict get $s inv2_$type]
    if {[dict get $one l] != [dict get $two l]} { error "neuron layout: inv1_$type and inv2_$type differ in l, so they cannot share a row" }
    lassign [fingers $one] w1 n1
    lassign [fingers $two] w2 n2
    set w [expr {min($w1, $w2)}]
    set row d
    foreach letter {A B} wk [list $w1 $w2] nk [list $n1 $n2] {
        set count [expr {$wk * $nk / $w}]
        if {abs($count - round($count)) > 1e-9 || round($count) % 2} {
            error "neuron layout: inv_$type widths $w1 x $n1 and $w2 x $n2 share no even finger count"
        }
        append row [string repeat $letter [expr {round($count)}]]
    }
    append row d
    return [list type $type w $w l [dict get $one l] fingers $row gates {A CO B F1} drains {A F1 B FIRE} ring 1]
}

# Build the subcells and the top cell into DIR/mag
proc neuron_layout::build {sizes_file dir} {
    variable cell
    variable ota
    block::start $cell
    foreach {name prim params} [groups [sizes $sizes_file]] {
        block::build_cell $name $prim $params $dir
    }
    set magdir [file normalize [file join $dir mag]]
    addpath $magdir
    block::read_cell ota $ota $magdir
    block::finish $magdir { floorplan; wiring }
    puts "built $cell (layout): [file join $dir mag $cell.mag]"
}

# The OTA at the origin and Cint on its right, under the switch and the RESETB inverter. The
# comparator stands in a column on the far right, the pair over its mirror, then the load, the
# second stage with the bias, and the output inverters on top.
proc neuron_layout::floorplan {} {
    set gap 3.0
    place ota 0.0 0.0
    lassign [dict get $block::built ota bbox] - - ota_right
    set left [expr {$ota_right + $gap}]
    lassign [put cint $left 0.0] cint_right cint_top

    # The switch row stands 6.3 um above Cint, room for four metal3 lines that keep 1.34 um
    # from the MiM layer.
    put_row {switch_n switch_p resetb_n resetb_p} $left [expr {$cint_top + 6.3}] $gap

    # a 4 um channel right of Cint for SYN and VSS
    set left [expr {$cint_right + 4.0}]
    lassign [put nmir $left 0.0] - nmir_top
    lassign [put pair $left [expr {$nmir_top + $gap}]] - pair_top
    lassign [put load $left [expr {$pair_top + $gap}]] - load_top
    lassign [put_row {stage_p bias_p} $left [expr {$load_top + $gap}] $gap] - stage_top
    put_row {out_n out_p} $left [expr {$stage_top + $gap}] $gap
}

# Wires: horizontal runs on metal3, vertical on metal4, each net its own lines. The access
# points were laid out so that no net's stack falls on another net's line.
proc neuron_layout::wiring {} {
    set p 1.0
    # VSS below the cell and up the channel right of Cint, VDD along the top
    net -6.5 [list [on ota VSS -42.0] [on nmir S 116.0] [under nmir B 119.0] [under pair B 125.0] {m4 113.2 56.0}] $p
    net 42.4 [list [under switch_n B 71.6] [under resetb_n B 92.4] [on resetb_n S 93.6] {m3 113.2 42.4}]
    net 56.0 [list {m3 113.2 56.0} [under out_n B 123.0 1.5] [on out_n S 116.1]]
    net 55.0 [list [under load B 115.3] [on load S 128.9] [on stage_p S 117.5] [under stage_p B 130.5] \
        [on bias_p S 136.9] [under bias_p B 140.2] [under out_p B 128.5] {m3 141.5 55.0}]
    net 68.0 [list [on ota VDD -8.5] [under switch_p B 81.3] [under resetb_p B 102.2] [on resetb_p S 105.5] \
        [on out_p S 135.0] {m4 141.5 55.0}] $p

    # bias and the integrator's inputs, the OTA's pins on its left edge
    net 66.6 [list {m3 -49.0 66.6} [on ota IBIAS -45.0] [on bias_p G 138.5]]
    net 36.0 [list [on ota INP -45.0] {m3 -49.0 36.0}]
    net 34.245 [list [on ota INN -45.0] {m3 -49.0 34.245}]

    # SYN round the integrator to Cint's bottom plate and the switch
    net -4.5 [list {m3 -47.5 34.245} {m4 111.6 43.5}]
    # The stub joins the plate from below, since other metal3 keeps 1.34 um from the MiM layer.
    hyaprim::route::wire m3 90.0 -4.5 90.0 [lindex [port cint BOT] 2] 1.0
    net 43.5 [list [on switch_n SYN 73.96] [on switch_p SYN 85.2] {m3 111.6 43.5}]

    # VMEM from the integrator's output to Cint, the switch and the comparator
    set top [port cint TOP]
    set ytop [expr {([lindex $top 2] + [lindex $top 4]) / 2.0}]
    net 40.2 [list [on ota OUT 68.0] {m4 78.0 40.2} [on switch_n VMEM 72.8] [on switch_p VMEM 86.4] [on pair GA 119.09] {m3 143.6 40.2}]
    # VMEM to Cint's top plate
    hyaprim::route::wire m4 78.0 $ytop 78.0 40.2

    # RESET to the switch and the RESETB inverter
    lassign [on switch_n G 74.3] - xg yg
    hyaprim::route::stack $xg $yg m2 m4
    # RESET to the switch's NMOS gate
    hyaprim::route::wire m4 $xg $yg $xg 56.6
    net 56.6 [list [list m4 $xg 56.6] [on resetb_n G 95.1] [on resetb_p G 104.0] {m4 98.0 68.0}]

    # RESETB to the switch's PMOS gate
    net 41.3 [list [on resetb_n D 94.76] [on resetb_p D 104.42] [on switch_p G 83.4]]

    # comparator
    net 9.0 [list [on nmir D0 129.8] [on bias_p D 138.12]]
    net 13.155 [list [on nmir D1 122.0] [on pair TAIL 122.0]]
    net 30.5 [list [on pair DA 118.29] [on load D1 126.4] [on stage_p G 126.4]]
    net 31.4 [list [on pair DB 120.87] [on load D0 123.0]]
    net 24.0 [list [on pair GB 121.67] {m3 143.6 24.0}]
    net 42.3 [list [on nmir D2 132.6] [on stage_p D 119.5]]

    # output inverters
    net 60.8 [list {m4 132.6 42.3} [on out_n CO 117.2] [on out_p CO 130.7]]
    net 61.8 [list [on out_n F1 120.5] [on out_p F1 132.0]]
    net 59.8 [list [on out_n FIRE 119.0] [on out_p FIRE 133.8] {m3 143.6 59.8}]

    # ports at the edges, in the schematic's order, and the inner nets
    tag VDD -8.5 68.0 1
    tag VSS -42.0 -6.5 2
    tag IBIAS -49.0 66.6 3
    tag SYN -49.0 34.245 4
    tag VREF -49.0 36.0 5
    tag VTH 143.6 24.0 6
    tag RESET 98.0 68.0 7
    tag FIRE 143.6 59.8 8
    tag VMEM 143.6 40.2 9
    tag RESETB 83.4 41.3 0
    tag DA 126.4 30.5 0
    tag DB 123.0 31.4 0
    tag CT 122.0 13.155 0
    tag NB 138.12 9.0 0
    tag CO 132.6 42.3 0
    tag F1 132.0 61.8 0
}
