# Crossings study: reading, judging and the table

source [file join $::hp_root common limits.tcl]
source [file join $::hp_root ota crossings.tcl]
set crossdir [file join $::hp_root build tests crossings]
file delete -force $crossdir
file mkdir $crossdir
set crossbars [limits::read [file join $::hp_root signoff ota.limits.toml]]
set crosscase [file join $::hp_root tests cases crossings_values_ss_hot_3v0.csv]

proc cross_read {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}
proc cross_write {name text} {
    set path [file join $::crossdir $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
# the case file with one line changed by a regsub
proc cross_variant {name pattern replacement} {
    cross_write $name [regsub -line $pattern [cross_read $::crosscase] $replacement]
}
proc cross_error {script} {
    if {![catch {uplevel 1 $script} err]} { return "no error" }
    return $err
}

# read a run's figures
puts "crossings: reading signoff's values.csv"
test crossings-read "every row of a run, at its crossing" -body {
    set v [crossings::read_values $crosscase "ss_hot vdd=3.0"]
    list [dict size $v] [dict get $v swing_high] [dict get $v settling_1pct]
} -result {11 2.76779 89.7207}
test crossings-read-missing "a run folder with no values.csv fails" -body {
    cross_error { crossings::read_values [file join $crossdir none.csv] "ss_hot vdd=3.0" }
} -match glob -result {*no figures at*}
test crossings-read-garbled "a line of four fields fails" -body {
    set p [cross_variant garbled.csv {^gbw,.*$} {gbw,ss_hot vdd=3.0,13.5522,MHz}]
    cross_error { crossings::read_values $p "ss_hot vdd=3.0" }
} -match glob -result {*unparsed line*}
test crossings-read-word "a value that is not a number fails" -body {
    set p [cross_variant word.csv {^gain,ss_hot vdd=3.0,[^,]*,} {gain,ss_hot vdd=3.0,nan,}]
    cross_error { crossings::read_values $p "ss_hot vdd=3.0" }
} -match glob -result {*not a number*}
test crossings-read-where "figures of another corner fail" -body {
    cross_error { crossings::read_values $crosscase "ss_hot" }
} -match glob -result {*not 'ss_hot'*}
test crossings-read-row-gone "a row the run did not print fails" -body {
    set p [cross_variant gone.csv {^swing_high,.*\n} {}]
    cross_error { crossings::read_values $p "ss_hot vdd=3.0" }
} -match glob -result {*no figure for row swing_high*}
test crossings-read-twice "a row given twice fails" -body {
    set p [cross_write twice.csv "[cross_read $crosscase]gain,ss_hot vdd=3.0,70,dB,layout\n"]
    cross_error { crossings::read_values $p "ss_hot vdd=3.0" }
} -match glob -result {*given twice*}
test crossings-read-schematic "figures of the schematic fail" -body {
    set p [cross_variant schematic.csv {^(gbw,.*),layout$} {\1,schematic}]
    cross_error { crossings::read_values $p "ss_hot vdd=3.0" }
} -match glob -result {*not the extracted layout*}
test crossings-read-heading "a file with another heading fails" -body {
    set p [cross_variant heading.csv {^row,where,.*$} {row,value}]
    cross_error { crossings::read_values $p "ss_hot vdd=3.0" }
} -match glob -result {*unexpected heading*}

# each limit just met and just missed
puts "crossings: judging against the locked limits"
test crossings-judge-min "a min row either side of its bar" -body {
    lmap v {59.99 60.01 54.99 55.01} r {gain gain phase_margin phase_margin} { crossings::judge $crossbars $r $v }
} -result {missed met missed met}
test crossings-judge-max "a max row either side of its bar" -body {
    lmap v {250.01 249.99 0.401 0.399} r {supply_current supply_current swing_low swing_low} { crossings::judge $crossbars $r $v }
} -result {missed met missed met}
test crossings-judge-swing-high "swing_high either side of 2.9 V" -body {
    lmap v {2.899 2.901} { crossings::judge $crossbars swing_high $v }
} -result {missed met}
test crossings-judge-no-limit "a row with no limit is not judged" -body {
    crossings::judge $crossbars settling_1pct 1e9
} -result {}

# the table marks misses by supply
puts "crossings: the table"
set crossvalues [crossings::read_values $crosscase "ss_hot vdd=3.0"]
test crossings-table-supply "a miss at 3.0 V is written as such, one at 3.3 V is MISSED" -body {
    set low [list ss_hot_3v0 ss_hot 3.0 $crossvalues]
    set spec [list ss_hot ss_hot 3.3 [dict replace $crossvalues gain 59.9 swing_high 2.95]]
    lassign [crossings::table $crossbars [list $low $spec]] text misses
    list [regexp {\| ss_hot_3v0 \|[^\n]*2\.768 \(missed at 3\.0 V\) \|} $text] \
        [regexp {\| ss_hot \|[^\n]*\| 59\.9 MISSED \|} $text] $misses
} -result {1 1 {{gain at ss_hot}}}
test crossings-table-order "misses listed in the order of the crossings, either order" -body {
    set a [list a ss 3.3 [dict replace $crossvalues swing_high 3.0 gain 50]]
    set b [list b ss 3.3 [dict replace $crossvalues swing_high 2.0]]
    list [lindex [crossings::table $crossbars [list $a $b]] 1] [lindex [crossings::table $crossbars [list $b $a]] 1]
} -result {{{gain at a} {swing_high at b}} {{swing_high at b} {gain at a}}}

# the result file
puts "crossings: the result file"
set crossall {}
foreach {name corner vdd} $crossings::crossings { lappend crossall [list $name $corner $vdd $crossvalues] }
test crossings-results-round "the result file reads back as written" -body {
    set p [file join $crossdir results.csv]
    crossings::write_results $p "make crossings, signoff 0, design 0" $crossall
    lassign [crossings::read_results $p] stamp back
    list $stamp [expr {$back eq $crossall}]
} -result {{make crossings, signoff 0, design 0} 1}
proc cross_results_variant {name pattern replacement} {
    set text [cross_read [file join $::crossdir results.csv]]
    cross_write $name [regsub -all -line $pattern $text $replacement]
}
test crossings-results-crossing-gone "a crossing missing from the file fails" -body {
    set p [cross_results_variant results_gone.csv {^sf_hot_rclow,.*\n} {}]
    cross_error { crossings::read_results $p }
} -match glob -result {*no figures for crossing sf_hot_rclow*}
test crossings-results-stamp "a file whose first line names no run fails" -body {
    set p [cross_results_variant results_stamp.csv {^# .*\n} {}]
    cross_error { crossings::read_results $p }
} -match glob -result {*names no run*}
test crossings-results-row "an unknown row fails" -body {
    set p [cross_results_variant results_row.csv {^(ss_cold,ss_cold,3.3),gain,} {\1,gainn,}]
    cross_error { crossings::read_results $p }
} -match glob -result {*unknown row 'gainn'*}
test crossings-results-missing "no result file fails" -body {
    cross_error { crossings::read_results [file join $crossdir none.csv] }
} -match glob -result {*no result file*}

# the committed table is the committed result file's
puts "crossings: docs/crossings.md against docs/results/crossings.csv"
test crossings-docs "the table in docs/crossings.md is the one of docs/results/crossings.csv, with its run" -body {
    lassign [crossings::read_results [file join $::hp_root docs results crossings.csv]] stamp results
    set text [lindex [crossings::table $crossbars $results] 0]
    set doc [cross_read [file join $::hp_root docs crossings.md]]
    list [expr {[string first $text $doc] >= 0}] [expr {[string first $stamp $doc] >= 0}]
} -result {1 1}
