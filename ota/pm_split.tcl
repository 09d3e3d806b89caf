# Phase margin's mismatch by device group

source [file join [file dirname [info script]] .. common limits.tcl]

namespace eval split {
    variable groups {
        pair      {M1 M2}
        load      {M3 M4}
        cascodes  {M11 M12}
        mirror    {M5 M7 M8 M9}
        m5        {M5}
        m7        {M7}
        m8        {M8}
        m9        {M9}
        stage     {M6}
        bias      {M10 RB}
        rz        {RZ}
        cc        {CC}
    }
}

# The schematic TEXT with mult=1e9 on every device line not in KEEP (device names of the sizes),
# m unchanged. The kit divides each device's mismatch term by sqrt(l w mult), so only the
# group's mismatch is drawn, and the loop bench runs over the same fixed-seed samples on each copy.
proc split::copy {text keep} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^X(\w+) } $line -> name]} {
            regsub {_\d+$} $name {} base
            if {$base ni $keep} {
                if {[regexp {mult=\S+} $line]} {
                    regsub {mult=\S+} $line {mult=1e9} line
                } else {
                    append line " mult=1e9"
                }
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Phase margins of the loop bench's run folders under DIR, by sample
proc split::margins {dir corner samples} {
    set out {}
    for {set n 1} {$n <= $samples} {incr n} {
        set log [file join $dir spec loop ${corner}_sample_$n run.log]
        if {![file readable $log]} { error "split: no run log $log" }
        set fh [open $log]; set text [read $fh]; close $fh
        if {![regexp -line {^pm_deg = (\S+)$} $text -> pm] || ![string is double -strict $pm]} {
            error "split: $log printed no pm_deg"
        }
        lappend out $pm
    }
    return $out
}

proc split::stats {values} {
    set n [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [list $mean [expr {sqrt($ss / $n)}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# the phase margin row's least value in the specification's limits file PATH
proc split::limit {path} {
    set rows [limits::read $path]
    if {![dict exists $rows phase_margin min]} { error "split: $path has no phase_margin row with a min" }
    return [dict get $rows phase_margin min]
}

# how many of VALUES lie under LIMIT
proc split::under {values limit} {
    set n 0
    foreach v $values { if {$v < $limit} { incr n } }
    return $n
}

proc split::run {schematic corner samples dir jobs} {
    variable groups
    set bar [limit signoff/ota.limits.toml]
    set fh [open $schematic]; set text [read $fh]; close $fh
    file mkdir $dir
    set runs [list all {} none [list] {*}[concat {*}[lmap {g keep} $groups { list $g $keep }]]]
    set results {}
    foreach {group keep} $runs {
        if {$group eq "all"} {
            set net $schematic
        } else {
            set net [file join $dir $group.spice]
            set fh [open $net w]; puts -nonewline $fh [copy $text $keep]; close $fh
        }
        set out [file join $dir $group]
        puts "split: $group ([expr {$group eq "all" ? "every device" : [join $keep]}])"
        catch {exec signoff sim signoff/ota.toml loop --schematic -D schematic=$net --corner $corner \
                   --samples $samples -j $jobs --out $out 2>@1} text_run
        set pms [margins $out $corner $samples]
        dict set results $group $pms
        lassign [stats $pms] mean sigma least most
        puts [format "split: %-9s mean %.3f deg, sigma %.3f deg, %.3f to %.3f deg, %d under %g deg" \
                  $group $mean $sigma $least $most [under $pms $bar] $bar]
    }
    return $results
}

if {[info exists argv0] && [file tail $argv0] eq "pm_split.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh ota/pm_split.tcl SCHEMATIC CORNER SAMPLES DIR JOBS"
        exit 2
    }
    if {[catch {split::run {*}$argv} err]} {
        puts stderr $err
        exit 1
    }
}
