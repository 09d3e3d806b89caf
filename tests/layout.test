# OTA layout source and the built cell

source [file join $::hp_root ota layout.tcl]
namespace eval ::layoutsizes [list source [file join $::hp_root ota sizes.tcl]]
set lsizes $::layoutsizes::hp_ota_sizes

proc layout_group {name} {
    foreach {n prim params} [ota_layout::groups $::lsizes] {
        if {$n eq $name} { return [list $prim $params] }
    }
    error "no group $name"
}

# Device groups from the sizes
test layout-groups-cover "every device of the sizes is in a group that the primitives accept" -body {
    set bad {}
    foreach {name prim params} [ota_layout::groups $lsizes] {
        if {[catch {hyaprim::checked $prim $params} err]} { lappend bad "$name: $err" }
    }
    list [llength [ota_layout::groups $lsizes]] $bad
} -result {33 {}}
test layout-pmir-units "the PMOS mirror holds M8, M5 and M7 in units of two half-width fingers" -body {
    lassign [layout_group pmir] prim p
    list $prim [dict get $p ratios] [expr {[dict get $p w] * 2 == [dict get $lsizes M8 w]}]
} -result {mirror {1 2 6} 1}
test layout-load-centroid "the load's row holds M3 and M4 finger for finger, symmetric about its middle" -body {
    lassign [layout_group load] prim p
    set f [dict get $p fingers]
    list [regexp -all A $f] [regexp -all B $f] [expr {$f eq [string reverse $f]}]
} -result {8 8 1}
test layout-odd-fingers "a device of odd fingers is drawn as twice the fingers at half the width" -body {
    ota_layout::fingers {type p w 9.6 l 0.6 m 1}
} -result {4.8 2}
test layout-even-fingers "a device of even fingers keeps them" -body {
    ota_layout::fingers {type n w 4 l 1 m 4}
} -result {4 4}
test layout-unmatched-pair "a pair whose sides differ is refused" -body {
    set s [dict replace $lsizes M2 [dict replace [dict get $lsizes M2] w 4]]
    list [catch {ota_layout::groups $s} err] [string match "*M1 and M2 differ in w*" $err]
} -result {1 1}
test layout-missing-device "sizes without Cc are refused" -body {
    list [catch {ota_layout::groups [dict remove $lsizes CC]} err] [string match "*no CC*" $err]
} -result {1 1}
test layout-cc-square "a Cc of units that make no square array is refused" -body {
    set s [dict replace $lsizes CC [dict replace [dict get $lsizes CC] units 12]]
    list [catch {ota_layout::groups $s} err] [string match "*not a square array*" $err]
} -result {1 1}

# The built top cell: its ports in the schematic's order, its inner nets labelled
proc layout_labels {} {
    set path [file join $::hp_root build mag hp_ota.mag]
    if {![file exists $path]} { error "no $path (run make layout)" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        if {![regexp {^rlabel \S+ .* (\S+)$} [lindex $lines $i] -> text]} continue
        set port 0
        regexp {^port ([0-9]+) } [lindex $lines [expr {$i + 1}]] -> port
        lappend out $text $port
    }
    return $out
}
test layout-ports "hp_ota's ports are VDD VSS INP INN OUT IBIAS in order, and O1, NZ, TAIL, D1, VB are labelled" -body {
    set l [layout_labels]
    list [lmap n {VDD VSS INP INN OUT IBIAS} { dict get $l $n }] [lmap n {O1 NZ TAIL D1 VB} { dict exists $l $n }]
} -result {{1 2 3 4 5 6} {1 1 1 1 1}}
test layout-subcells "hp_ota places one cell of each group" -body {
    set fh [open [file join $::hp_root build mag hp_ota.mag]]; set text [read $fh]; close $fh
    set cells {}
    foreach {- c} [regexp -all -inline -line {^use (\S+) } $text] { lappend cells $c }
    lsort $cells
} -result {hp_ota_cc hp_ota_load hp_ota_m10 hp_ota_m11 hp_ota_m12 hp_ota_m6 hp_ota_m9 hp_ota_pair hp_ota_pmir hp_ota_rb hp_ota_rz}
