# The common-centroid pair: its dummies, its pattern, its netlist (the design review, DR4;
# second review of the plan, case 1). The drawn centroids are held in tests/geometry.test.

proc pair_with {args} {
    return [hyaprim::diffpair::check [dict merge [hyaprim::diffpair::defaults] $args]]
}
test pair-auto-pattern "two units a side a row are laid ABBA over BAAB" -body {
    dict get [pair_with units 2] pattern
} -result {ABBA BAAB}
test pair-auto-pattern-one-unit "one unit a side a row is laid AB over BA" -body {
    dict get [pair_with units 1] pattern
} -result {AB BA}
test pair-centroid-refused "AABB over AABB puts the sides apart in x and is refused" -body {
    list [catch {pair_with pattern {AABB AABB}} err] [string match "*centroid of side B*not common-centroid*" $err]
} -result {1 1}
test pair-centroid-2d "AABB over BBAA shares one centroid and is taken" -body {
    catch {pair_with pattern {AABB BBAA}}
} -result 0
test pair-dummy-on-tail "the row-end dummies are tied to TAIL on every terminal" -body {
    set out {}
    foreach rp [hyaprim::diffpair::row_params [pair_with]] {
        set r [hyaprim::fetrow::regions [hyaprim::fetrow::check $rp]]
        lappend out [dict get $rp dummy] [lindex $r 0] [lindex $r 1] [lindex $r end-1] [lindex $r end]
    }
    lsort -unique $out
} -result TAIL
test pair-dummy-to-rail-refused "a pair row whose end dummies are tied to the rail is refused" -body {
    set rp [lindex [hyaprim::diffpair::row_params [pair_with]] 0]
    dict set rp dummy VDD
    list [catch {hyaprim::fetrow::check $rp} err] [string match "*parameter dummy: dummy finger 0 is tied to VDD*" $err]
} -result {1 1}
test pair-netlist-p40 "the 40/1 PMOS pair's netlist equals the case" -body {
    set p [hyaprim::checked diffpair {type p w 5 l 1 units 2 itail 2e-05}]
    set fh [open [file join $::hp_root tests cases hp_pair_case_p40.spice]]
    set want [read $fh]; close $fh
    string equal [hyaprim::diffpair::netlist hp_pair_case_p40 $p] $want
} -result 1
