# Results of the last sign-off
package require json

namespace eval signed {
    variable checked {}
}

# The folder of the last whole run of signoff/CONFIG.toml under ROOT, once its report is read and
# each input that the report lists is held to the file as it is now. A missing, garbled,
# partial or stale run is an error that names make signoff.
proc signed::folder {config {root ""}} {
    variable checked
    if {$root eq ""} { set root $::hp_root }
    set dir [file join $root build signoff $config]
    if {[dict exists $checked $dir]} { return $dir }
    set path [file join $dir report.json]
    if {![file isfile $path]} { error "no sign-off results $path: run make signoff first" }
    set fh [open $path]; set text [read $fh]; close $fh
    if {[catch {json::json2dict $text} report] || [catch {dict size $report}] ||
        ![dict exists $report name] || ![dict exists $report verdict] || ![dict exists $report inputs]} {
        error "$path: garbled report, no name, verdict or inputs: run make signoff"
    }
    if {[dict get $report name] ne $config} {
        error "$path: a report of [dict get $report name], not of $config"
    }
    if {[dict get $report verdict] ni {PASS OPEN}} {
        error "$path: the last run of signoff/$config.toml ended [dict get $report verdict], not a whole run that passed or is open: run make signoff"
    }
    set inputs [dict get $report inputs]
    if {[catch {dict size $inputs} count] || !$count} { error "$path: no inputs listed: run make signoff" }

    # each input's digest now
    set here [pwd]
    cd $root
    set missing {}
    foreach f [dict keys $inputs] {
        if {![file isfile $f]} { lappend missing $f }
    }
    if {[llength $missing]} {
        cd $here
        error "$path: stale, its input [lindex $missing 0] is gone: run make signoff"
    }
    set status [catch {exec sha256sum {*}[dict keys $inputs]} text]
    cd $here
    if {$status} { error "sha256sum failed on the inputs of $path: $text" }
    foreach line [split $text \n] {
        if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> sum file] || ![dict exists $inputs $file]} {
            error "sha256sum printed an unread line: $line"
        }
        if {[dict get $inputs $file] ne $sum} {
            error "$path: stale, $file has changed since the sign-off: run make signoff"
        }
    }
    dict set checked $dir 1
    return $dir
}

# Figures that the sign-off's run of BENCH at WHERE printed, as a dict, from the "name = number"
# lines of its log and of its post script's log, where it has one. Each of NAMES must be printed
# once, as a number.
proc signed::figures {config bench where names {root ""}} {
    set dir [signed::folder $config $root]
    set run [file join $dir spec $bench $where]
    set log [file join $run run.log]
    if {![file isfile $log]} { error "no run of $bench at $where in $dir: the sign-off ran no such bench or corner" }
    set found {}
    foreach log [list $log [file join $run post.log]] {
        if {![file isfile $log]} continue
        set fh [open $log]; set text [read $fh]; close $fh
        foreach line [split $text \n] {
            if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} continue
            if {[dict exists $found $name]} { error "$log: $name printed twice" }
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$log: $name = '$value' is not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$run: no figure $name in run.log or post.log" }
    }
    return $found
}

# The netlist of CELL that the sign-off extracted and simulated
proc signed::netlist {config cell {root ""}} {
    set path [file join [signed::folder $config $root] netlists $cell.spice]
    if {![file isfile $path]} { error "no extracted netlist $path: run make signoff" }
    return $path
}

# A file that the sign-off's run of BENCH at WHERE wrote in its folder
proc signed::output {config bench where name {root ""}} {
    set path [file join [signed::folder $config $root] spec $bench $where $name]
    if {![file isfile $path]} { error "no $name in the sign-off's run of $bench at $where: $path" }
    return $path
}
