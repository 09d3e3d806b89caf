# Run every tests/*.test with tcltest in this one interpreter (Magic's, so that the
# geometry tests can extract), then close with "N passed, N failed".
# A failing test listed in tests/misses.txt is a listed miss: printed, and CI goes on.
# Any other failure, a listed miss that now passes, or a file that errors exits 1.
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {} -singleproc 1

set ::hp_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::hp_root hyaprim]
package require hyaprim
source [file join $::hp_root checks geometry.tcl]

# Listed misses: one test name a line, then its reason.
set ::hp_misses {}
set mf [file join $::hp_root tests misses.txt]
if {[file exists $mf]} {
    set fh [open $mf]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend ::hp_misses [lindex $line 0]
    }
    close $fh
}

# Record each test's outcome by the change in tcltest's own failure count.
set ::hp_results {}
rename ::tcltest::test ::tcltest::_test_orig
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set skipped $::tcltest::numTests(Skipped)
    uplevel 1 [list ::tcltest::_test_orig $name {*}$args]
    if {$::tcltest::numTests(Skipped) != $skipped} {
        lappend ::hp_results [list $name skipped]
    } elseif {$::tcltest::numTests(Failed) != $before} {
        lappend ::hp_results [list $name failed]
    } else {
        lappend ::hp_results [list $name passed]
    }
}
proc test {name args} { uplevel 1 [list ::tcltest::test $name {*}$args] }

set errors 0
foreach f [lsort [glob -directory [file join $::hp_root tests] *.test]] {
    puts "--- [file tail $f]"
    if {[catch {uplevel #0 [list source $f]} err]} {
        puts "ERROR in [file tail $f]: $err"
        incr errors
    }
}

set passed 0; set failed 0; set misses 0; set bad 0
foreach r $::hp_results {
    lassign $r name state
    set listed [expr {$name in $::hp_misses}]
    switch $state {
        passed {
            incr passed
            if {$listed} { puts "listed miss now passes, drop it from tests/misses.txt: $name"; incr bad }
        }
        failed {
            incr failed
            if {$listed} { puts "listed miss: $name"; incr misses } else { puts "FAILED: $name"; incr bad }
        }
        skipped { puts "SKIPPED (counts as a failure): $name"; incr failed; incr bad }
    }
}
foreach m $::hp_misses {
    if {[lsearch -index 0 $::hp_results $m] < 0} { puts "listed miss names no test: $m"; incr bad }
}
puts "tests: $misses listed misses, $errors file errors"
puts "$passed passed, $failed failed"
exit [expr {($bad || $errors) ? 1 : 0}]
