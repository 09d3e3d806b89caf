# Listed misses against the tests that ran

set missesdir [file join $::hp_root build tests misses]
file delete -force $missesdir

# misses.tcl on results CASE, written from FILES (name and text pairs), and the list MISSES
proc misses_run {case files misses} {
    set dir [file join $::missesdir $case]
    file mkdir [file join $dir results]
    foreach {name text} $files {
        set fh [open [file join $dir results $name] w]; puts -nonewline $fh $text; close $fh
    }
    set fh [open [file join $dir misses.txt] w]; puts -nonewline $fh $misses; close $fh
    set status [catch {exec tclsh [file join $::hp_root tests misses.tcl] [file join $dir results] [file join $dir misses.txt]} out]
    set lines [lsearch -all -inline -not -exact [split $out \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

puts "misses: listed misses against the results of two processes"
set misseslist "# listed misses\n\nslow-case   a reason\n"
test misses-found "a listed miss that ran in either process is held" -body {
    misses_run found {a.test.txt "fast-case passed\n" b.test.txt "slow-case failed\n"} $misseslist
} -result {0 {misses: 2 test files, 1 passed, 1 failed, 0 skipped, 0 file errors; 1 listed misses, 0 naming no test}}
test misses-no-test "a listed miss that names no test that ran fails" -body {
    lindex [misses_run no_test {a.test.txt "fast-case passed\n"} $misseslist] 0
} -result 1
test misses-no-results "no results at all fail" -body {
    misses_run none {} $misseslist
} -match glob -result {1 {misses: no results in *}}
test misses-garbled "a results line that is not a name and a state fails" -body {
    misses_run garbled {a.test.txt "fast-case maybe\n"} $misseslist
} -result {1 {misses: unparsed line in a.test.txt: fast-case maybe}}
test misses-no-list "a missing list fails" -body {
    set dir [file join $::missesdir no_list]
    file mkdir [file join $dir results]
    set fh [open [file join $dir results a.test.txt] w]; puts $fh "fast-case passed"; close $fh
    list [catch {exec tclsh [file join $::hp_root tests misses.tcl] [file join $dir results] [file join $dir none.txt]} out] \
        [string match "misses: no list *none.txt*" $out]
} -result {1 1}
