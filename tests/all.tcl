# Tcl test runner
package require tcltest
namespace import ::tcltest::*
tcltest::configure -verbose {} -singleproc 1

set ::hp_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::hp_root hyaprim]
package require hyaprim
source [file join $::hp_root checks geometry.tcl]

# HP_TESTS names the test files of this run, else every tests/*.test runs. Each file's outcomes
# go to HP_RESULTS/FILE.txt, one "name state" line a test, for tests/misses.tcl; its wall and
# processor seconds go to HP_TIMES as part lines of the time table.
set ::hp_files [lsort [glob -directory [file join $::hp_root tests] *.test]]
if {[info exists ::env(HP_TESTS)] && [string trim $::env(HP_TESTS)] ne ""} {
    set ::hp_files {}
    foreach name $::env(HP_TESTS) {
        set path [file join $::hp_root tests $name]
        if {![file isfile $path]} {
            puts "no test file tests/$name"
            exit 1
        }
        lappend ::hp_files $path
    }
}
set ::hp_result_dir [expr {[info exists ::env(HP_RESULTS)] ? $::env(HP_RESULTS) : [file join $::hp_root build tests results]}]
file mkdir $::hp_result_dir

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

# Processor seconds of this process and of the children it has waited for. Magic's interpreter
# has no clock command, so wall time comes from time.
set ::hp_ticks [exec getconf CLK_TCK]
proc hp_cpu {} {
    set fh [open /proc/self/stat]; set stat [read $fh]; close $fh
    set fields [split [string trim [string range $stat [expr {[string last ) $stat] + 2}] end]]]
    return [expr {double([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / $::hp_ticks}]
}

# Each file is sourced at the global level, where its own variables live, so the runner keeps
# its state in a procedure.
proc hp_run_file {path} {
    set name [file tail $path]
    puts "--- $name"
    set first [llength $::hp_results]
    set cpu [hp_cpu]
    set us [lindex [time {
        if {[catch {uplevel #0 [list source $path]} err]} {
            puts "ERROR in $name: $err"
            incr ::hp_errors
            lappend ::hp_results [list "file $name" error]
        }
    }] 0]
    set cpu [expr {[hp_cpu] - $cpu}]
    set status 0
    set fh [open [file join $::hp_result_dir $name.txt] w]
    foreach r [lrange $::hp_results $first end] {
        puts $fh $r
        lassign $r test state
        set listed [expr {$test in $::hp_misses}]
        if {$state in {error skipped} || ($state eq "passed") == $listed} { set status 1 }
    }
    close $fh
    puts [format "time %s: %.1f s, %.1f s of processor" $name [expr {$us / 1e6}] $cpu]
    if {[info exists ::env(HP_TIMES)]} {
        set fh [open $::env(HP_TIMES) a]
        puts $fh [format "2\t%s\t%.1f\t%d\t%.1f" $name [expr {$us / 1e6}] $status $cpu]
        close $fh
    }
}

set ::hp_errors 0
foreach ::hp_file $::hp_files { hp_run_file $::hp_file }
set errors $::hp_errors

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
        error {}
    }
}
puts "tests: $misses listed misses, $errors file errors"
puts "$passed passed, $failed failed"
exit [expr {($bad || $errors) ? 1 : 0}]
