# The netlist of a small mirror equals a case written out here, line for line.

proc read_case {name} {
    set fh [open [file join $::hp_root tests cases $name.spice]]
    set t [read $fh]; close $fh
    return $t
}
test netlist-mirror-n11 "NMOS 1:1 of two units a device" -body {
    set p [hyaprim::checked mirror {type n w 1 l 1 ratios {1 1} mult 2}]
    string equal [hyaprim::mirror::netlist hp_mirror_case_n11 $p] [read_case hp_mirror_case_n11]
} -result 1
test netlist-mirror-p126 "PMOS 1:2:6 in two rows" -body {
    set p [hyaprim::checked mirror {type p w 2.5 l 2 ratios {1 2 6} mult 2 rows 2 iunit 5e-6}]
    string equal [hyaprim::mirror::netlist hp_mirror_case_p126 $p] [read_case hp_mirror_case_p126]
} -result 1
test netlist-mirror-dummies-left-out "dummies are not in the netlist: fingers = units x unit_fingers" -body {
    set p [hyaprim::checked mirror {ratios {1 4} dummies 3 unit_fingers 4}]
    set ms {}
    foreach d [hyaprim::mirror::devices $p] { lappend ms [dict get $d params m] }
    set ms
} -result {4 16}
