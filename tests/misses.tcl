# Listed misses against every test run
set root [file normalize [file join [file dirname [info script]] ..]]
set results [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build tests results]}]
set listing [expr {$argc > 1 ? [lindex $argv 1] : [file join $root tests misses.txt]}]

# the tests that ran, from each file's results
set ran {}
set files [lsort [glob -nocomplain -directory $results *.test.txt]]
if {![llength $files]} {
    puts "misses: no results in $results (run the Tcl tests first)"
    exit 1
}
set counts {passed 0 failed 0 skipped 0 error 0}
foreach path $files {
    set fh [open $path]; set text [read $fh]; close $fh
    foreach line [split [string trim $text] \n] {
        if {$line eq ""} continue
        if {[catch {llength $line} n] || $n != 2 || [lindex $line 1] ni {passed failed skipped error}} {
            puts "misses: unparsed line in [file tail $path]: $line"
            exit 1
        }
        lappend ran [lindex $line 0]
        dict incr counts [lindex $line 1]
    }
}

# each listed miss must name a test that ran
if {![file isfile $listing]} {
    puts "misses: no list $listing"
    exit 1
}
set fh [open $listing]; set text [read $fh]; close $fh
set bad 0
set listed 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    incr listed
    if {[lindex $line 0] ni $ran} {
        puts "listed miss names no test: [lindex $line 0]"
        incr bad
    }
}
puts [format "misses: %d test files, %d passed, %d failed, %d skipped, %d file errors; %d listed misses, %d naming no test" \
          [llength $files] [dict get $counts passed] [dict get $counts failed] [dict get $counts skipped] \
          [dict get $counts error] $listed $bad]
exit [expr {$bad ? 1 : 0}]
