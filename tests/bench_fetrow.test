# benches/prim_fetrow.sp against cells/prims.tcl: each single-row cell is instantiated with a
# kit reference of each device's w, l and finger count, and on the schematic netlists at tt
# (plain ngspice) each cell equals its reference and prints a positive drain current.

set fbench [file join $::hp_root benches prim_fetrow.sp]
source [file join $::hp_root cells prims.tcl]

test fetbench-refs-match-cells "each fetrow cell has a kit reference of the same fingers and prints its error" -body {
    set fh [open $fbench]; set text [read $fh]; close $fh
    set bad {}; set seen 0
    foreach {cell prim params} $hyaprim_cells {
        if {$prim ne "fetrow"} continue
        set p [hyaprim::checked $prim $params]
        if {![regexp -line "^X_(\\w+) .* $cell\\s*$" $text -> tag]} { lappend bad "$cell: not instantiated"; continue }
        foreach d [hyaprim::fetrow::devices $p] {
            set w [dict get $d params w]; set l [dict get $d params l]; set m [dict get $d params m]
            if {![regexp -line "^X_${tag}k .* [dict get $d model] w=$w l=$l m=$m\\s*$" $text]} { lappend bad "$cell: no reference w=$w l=$l m=$m" }
            set dev [string tolower [string range [dict get $d name] 1 end]]
            if {![regexp -line "^echo \"${cell}_${dev}_err_pct = " $text]} { lappend bad "$cell: ${dev} error not printed" }
        }
        incr seen
    }
    list $seen $bad
} -result {3 {}}

test fetbench-schematic "on the schematic each device equals its reference, with a positive current" -body {
    set dir [file join $::hp_root build tests fetbench]
    file mkdir $dir
    set cells ""
    foreach {cell prim params} $hyaprim_cells {
        if {$prim ne "fetrow"} continue
        append cells [hyaprim::fetrow::netlist $cell [hyaprim::checked $prim $params]]
    }
    set fh [open $fbench]; set lines [lrange [split [read $fh] \n] 1 end]; close $fh
    set fh [open [file join $dir fet.sp] w]
    puts $fh "* prim_fetrow schematic run"
    puts $fh ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $fh ".param vdd=3.3"
    puts $fh $cells
    puts $fh [join $lines \n]
    close $fh
    set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1\nset ngbehavior=hsa"; close $fh
    set here [pwd]; cd $dir
    set rc [catch {exec ngspice -b fet.sp 2>@1} out]
    cd $here
    set bad {}; set n 0
    foreach line [split $out \n] {
        if {[regexp {^(\w+)_(id_ua|err_pct) += +(\S+)} [string trim $line] -> k f v]} {
            incr n
            if {$f eq "id_ua" && !($v > 1)} { lappend bad "$k: id $v uA" }
            if {$f eq "err_pct" && abs($v) > 1e-6} { lappend bad "$k: err $v %" }
        }
    }
    if {$n != 8} { lappend bad "$n figures printed (rc $rc)" }
    set bad
} -result {}
