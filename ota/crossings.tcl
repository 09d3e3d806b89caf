# Crossings of the OTA's ranges

namespace eval crossings {
    variable config ota/crossings.toml
    variable limits signoff/ota.limits.toml
    variable benches {ac loop supply slew swing}

    # name, corner of ota/crossings.toml, supply
    variable crossings {
        ss_cold            ss_cold        3.3
        ff_hot_3v0         ff_hot         3.0
        ss_hot_3v0         ss_hot         3.0
        ss_hot_rclow_3v0   ss_hot_rclow   3.0
        fs_hot_rclow_3v0   fs_hot_rclow   3.0
        sf_cold_3v0        sf_cold        3.0
        ff_cold_rchigh     ff_cold_rchigh 3.3
        ff_hot_rchigh      ff_hot_rchigh  3.3
        fs_cold_rchigh     fs_cold_rchigh 3.3
        fs_hot_rchigh      fs_hot_rchigh  3.3
        ss_cold_rclow      ss_cold_rclow  3.3
        sf_cold_rclow      sf_cold_rclow  3.3
        sf_hot_rclow       sf_hot_rclow   3.3
    }

    # row, its column heading
    variable rows {
        gain            {gain dB}
        gbw             {GBW MHz}
        phase_margin    {PM deg}
        gain_margin     {GM dB}
        ac_phase_margin {open-loop PM deg}
        slew_rise       {rise V/us}
        slew_fall       {fall V/us}
        settling_1pct   {settling ns}
        supply_current  {IDD uA}
        swing_low       {swing low V}
        swing_high      {swing high V}
    }
    variable spec_vdd 3.3
}

# A plain decimal number, as signoff writes it; Tcl alone would also take nan and inf.
proc crossings::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# The figures of one crossing from signoff's values.csv: a dict row -> value. Every row of the
# five benches must be there once, at WHERE, as a number; anything else is an error.
proc crossings::read_values {path where} {
    variable rows
    if {![file readable $path]} { error "crossings: no figures at $path" }
    set fh [open $path]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossings: $path: unexpected heading '[lindex $lines 0]'"
    }
    set values {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "crossings: $path:$n: unparsed line '$line'" }
        lassign $fields row at value unit netlist
        if {![dict exists $rows $row]} continue
        if {$at ne $where} { error "crossings: $path:$n: row $row is at '$at', not '$where'" }
        if {$netlist ne "layout"} { error "crossings: $path:$n: row $row was run on the $netlist, not the extracted layout" }
        if {![number $value]} { error "crossings: $path:$n: row $row value '$value' is not a number" }
        if {[dict exists $values $row]} { error "crossings: $path:$n: row $row given twice" }
        dict set values $row $value
    }
    foreach row [dict keys $rows] {
        if {![dict exists $values $row]} { error "crossings: $path: no figure for row $row at $where" }
    }
    return $values
}

# met, missed, or empty for a row with no limit; LIMITS is limits::read's dict.
proc crossings::judge {limits row value} {
    if {![dict exists $limits $row]} { return "" }
    set bar [dict get $limits $row]
    if {[dict exists $bar min] && $value < [dict get $bar min]} { return missed }
    if {[dict exists $bar max] && $value > [dict get $bar max]} { return missed }
    return met
}

# One markdown table of every crossing; RESULTS is a list of {name corner vdd values}.
# A miss at the specification's supply is marked MISSED, one at another supply "missed at V".
proc crossings::table {limits results} {
    variable rows
    variable spec_vdd
    set head {crossing corner VDD}
    foreach {row heading} $rows { lappend head $heading }
    set out "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    set misses {}
    foreach result $results {
        lassign $result name corner vdd values
        set cells [list $name $corner $vdd]
        foreach {row heading} $rows {
            set value [dict get $values $row]
            set cell [format %.4g $value]
            if {[judge $limits $row $value] eq "missed"} {
                if {$vdd == $spec_vdd} {
                    append cell " MISSED"
                    lappend misses "$row at $name"
                } else {
                    append cell " (missed at $vdd V)"
                }
            }
            lappend cells $cell
        }
        append out "| [join $cells { | }] |\n"
    }
    return [list $out $misses]
}

# The result file: a first line naming the run, then one line a crossing and row.
proc crossings::write_results {path stamp results} {
    set fh [open $path w]
    puts $fh "# $stamp"
    puts $fh "crossing,corner,vdd,row,value"
    foreach result $results {
        lassign $result name corner vdd values
        dict for {row value} $values { puts $fh "$name,$corner,$vdd,$row,$value" }
    }
    close $fh
}

# The result file read back: {STAMP RESULTS}, in the order written. Every crossing of the
# study must be there with every row, as a number; anything else is an error.
proc crossings::read_results {path} {
    variable crossings
    variable rows
    if {![file readable $path]} { error "crossings: no result file $path (run make crossings)" }
    set fh [open $path]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {![regexp {^# (.+)$} [lindex $lines 0] -> stamp]} { error "crossings: $path: the first line names no run" }
    if {[lindex $lines 1] ne "crossing,corner,vdd,row,value"} { error "crossings: $path: unexpected heading '[lindex $lines 1]'" }
    set found {}
    set n 2
    foreach line [lrange $lines 2 end] {
        incr n
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "crossings: $path:$n: unparsed line '$line'" }
        lassign $fields name corner vdd row value
        if {![dict exists $rows $row]} { error "crossings: $path:$n: unknown row '$row'" }
        if {![number $value]} { error "crossings: $path:$n: row $row value '$value' is not a number" }
        if {[dict exists $found $name values $row]} { error "crossings: $path:$n: row $row at $name given twice" }
        dict set found $name corner $corner
        dict set found $name vdd $vdd
        dict set found $name values $row $value
    }
    set results {}
    foreach {name corner vdd} $crossings {
        if {![dict exists $found $name]} { error "crossings: $path: no figures for crossing $name" }
        if {[dict get $found $name corner] ne $corner || [dict get $found $name vdd] != $vdd} {
            error "crossings: $path: crossing $name is not $corner at $vdd V"
        }
        set values [dict get $found $name values]
        foreach row [dict keys $rows] {
            if {![dict exists $values $row]} { error "crossings: $path: no figure for row $row at $name" }
        }
        lappend results [list $name $corner $vdd $values]
        dict unset found $name
    }
    if {[dict size $found]} { error "crossings: $path: crossings not in the study: [dict keys $found]" }
    return [list $stamp $results]
}

# Run every crossing through signoff sim, then print and write the table.
proc crossings::run {outdir results_path stamp jobs} {
    variable config
    variable benches
    variable crossings
    variable limits
    variable spec_vdd
    set bars [limits::read $limits]
    set results {}
    foreach {name corner vdd} $crossings {
        set out [file join $outdir $name]
        set at {}
        set where $corner
        if {$vdd != $spec_vdd} {
            set at [list --at vdd=$vdd]
            set where "$corner vdd=$vdd"
        }
        puts "crossings: $name ($corner at $vdd V)"
        set start [clock milliseconds]
        # signoff sim exits 1 when a row is missed, which a 3.0 V crossing may be
        set status [catch {exec signoff sim $config {*}$benches --corner $corner {*}$at --samples 0 \
                -j $jobs --out $out >& $out.out} err]
        if {$status && ![string match "*child process exited abnormally*" $err]} {
            error "crossings: signoff sim at $name did not run: $err"
        }
        set values [read_values [file join $out spec values.csv] $where]
        puts [format "crossings: %s done in %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
        lappend results [list $name $corner $vdd $values]
    }
    lassign [table $bars $results] text misses
    write_results $results_path $stamp $results
    set fh [open [file join $outdir table.md] w]; puts -nonewline $fh $text; close $fh
    puts ""
    puts -nonewline $text
    puts ""
    puts "crossings: figures in $results_path, table in [file join $outdir table.md]"
    if {[llength $misses]} {
        puts "crossings: missed at $spec_vdd V: [join $misses {, }]"
        return 1
    }
    puts "crossings: every binding row met at $spec_vdd V"
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "crossings.tcl"} {
    source [file join [file dirname [info script]] .. common limits.tcl]
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh ota/crossings.tcl OUTDIR RESULTS STAMP JOBS"
        exit 2
    }
    lassign $argv outdir results_path stamp jobs
    file delete -force $outdir
    file mkdir $outdir
    if {[catch {crossings::run $outdir $results_path $stamp $jobs} rc]} {
        puts stderr $rc
        exit 1
    }
    exit $rc
}
