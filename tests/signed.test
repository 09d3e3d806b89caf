# Sign-off results as the tests read them

source [file join $::hp_root tests signed.tcl]
set signeddir [file join $::hp_root build tests signed]
file delete -force $signeddir

proc signed_write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# A project root CASE holding a run of configuration demo: one input, its report and the log of
# the ac bench at tt. VERDICT, LOG and REPORT (a JSON text with @SUM@ for the input's digest)
# replace the defaults.
set signedlog "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_db = 73.4517\nugf                 =  1.743524e+07\npm_deg = 76.2781\n"
proc signed_case {case args} {
    set opts [dict merge [list verdict PASS log $::signedlog \
        report {{"version": "1.6c", "name": "demo", "verdict": "@VERDICT@", "inputs": {"benches/demo.sp": "@SUM@"}}}] $args]
    set root [file join $::signeddir $case]
    signed_write [file join $root benches demo.sp] "* demo bench\n"
    set sum [lindex [exec sha256sum [file join $root benches demo.sp]] 0]
    set report [string map [list @SUM@ $sum @VERDICT@ [dict get $opts verdict]] [dict get $opts report]]
    signed_write [file join $root build signoff demo report.json] $report
    signed_write [file join $root build signoff demo spec ac tt run.log] [dict get $opts log]
    signed_write [file join $root build signoff demo netlists hp_demo.spice] "* hp_demo, extracted by Magic\n"
    return $root
}

puts "signed: the figures of a sign-off's run"
test signed-read "the named figures of a bench's run, a padded meas line among them" -body {
    signed::figures demo ac tt {gain_db ugf} [signed_case read]
} -result {gain_db 73.4517 ugf 1.743524e+07}
test signed-open "a run that is open reads as one that passed" -body {
    signed::figures demo ac tt pm_deg [signed_case open verdict OPEN]
} -result {pm_deg 76.2781}
test signed-file "a file that a bench's run wrote" -body {
    set root [signed_case file]
    signed_write [file join $root build signoff demo spec ac tt bode.txt] "1 73.4\n"
    file tail [signed::output demo ac tt bode.txt $root]
} -result bode.txt
test signed-no-file "a file that the run did not write" -body {
    signed::output demo ac tt bode.txt [signed_case no_file]
} -returnCodes error -match glob -result {no bode.txt in the sign-off's run of ac at tt: *}
test signed-netlist "the netlist that the sign-off extracted" -body {
    file tail [signed::netlist demo hp_demo [signed_case netlist]]
} -result hp_demo.spice

puts "signed: a missing, garbled, partial or stale run fails"
test signed-no-report "a folder without report.json" -body {
    set root [signed_case no_report]
    file delete [file join $root build signoff demo report.json]
    signed::figures demo ac tt gain_db $root
} -returnCodes error -match glob -result {no sign-off results *report.json: run make signoff first}
test signed-garbled-report "a report cut short" -body {
    set cut [string range {{"name": "demo", "verdict": "PASS", "inputs": {}}} 0 38]
    signed::figures demo ac tt gain_db [signed_case garbled report $cut]
} -returnCodes error -match glob -result {*garbled report*}
test signed-no-inputs "a report that lists no inputs" -body {
    signed::figures demo ac tt gain_db [signed_case no_inputs report {{"name": "demo", "verdict": "PASS", "inputs": {}}}]
} -returnCodes error -match glob -result {*no inputs listed*}
test signed-other-name "a report of another configuration" -body {
    signed::figures demo ac tt gain_db [signed_case other_name report {{"name": "ota", "verdict": "PASS", "inputs": {"benches/demo.sp": "@SUM@"}}}]
} -returnCodes error -match glob -result {*a report of ota, not of demo}
test signed-partial "a run with --only" -body {
    signed::figures demo ac tt gain_db [signed_case partial verdict PARTIAL]
} -returnCodes error -match glob -result {*ended PARTIAL, not a whole run*}
test signed-failed "a run that failed" -body {
    signed::figures demo ac tt gain_db [signed_case failed verdict FAIL]
} -returnCodes error -match glob -result {*ended FAIL, not a whole run*}
test signed-stale "an input changed after the sign-off" -body {
    set root [signed_case stale]
    signed_write [file join $root benches demo.sp] "* demo bench, changed\n"
    signed::figures demo ac tt gain_db $root
} -returnCodes error -match glob -result {*stale, benches/demo.sp has changed since the sign-off: run make signoff}
test signed-input-gone "an input deleted after the sign-off" -body {
    set root [signed_case gone]
    file delete [file join $root benches demo.sp]
    signed::figures demo ac tt gain_db $root
} -returnCodes error -match glob -result {*stale, its input benches/demo.sp is gone*}

puts "signed: a run or figure that is not there fails"
test signed-no-corner "a corner that the sign-off did not run" -body {
    signed::figures demo ac ss gain_db [signed_case no_corner]
} -returnCodes error -match glob -result {no run of ac at ss in *}
test signed-no-figure "a figure the log does not print" -body {
    signed::figures demo ac tt {gain_db gbw_mhz} [signed_case no_figure]
} -returnCodes error -match glob -result {*no figure gbw_mhz in run.log or post.log}
test signed-post "a figure of the post script's log beside the deck's" -body {
    set root [signed_case post]
    signed_write [file join $root build signoff demo spec ac tt post.log] "phase_margin_deg = 61.5\n"
    signed::figures demo ac tt {gain_db phase_margin_deg} $root
} -result {gain_db 73.4517 phase_margin_deg 61.5}
test signed-post-twice "a figure printed by the deck and again by its post script" -body {
    set root [signed_case post_twice]
    signed_write [file join $root build signoff demo spec ac tt post.log] "gain_db = 73.5\n"
    signed::figures demo ac tt gain_db $root
} -returnCodes error -match glob -result {*post.log: gain_db printed twice}
test signed-twice "a figure printed twice" -body {
    signed::figures demo ac tt gain_db [signed_case twice log "gain_db = 73.4\ngain_db = 73.5\n"]
} -returnCodes error -match glob -result {*gain_db printed twice}
test signed-not-a-number "a figure that is not a number" -body {
    signed::figures demo ac tt gain_db [signed_case nan log "gain_db = nan\n"]
} -returnCodes error -match glob -result {*gain_db = 'nan' is not a number}
test signed-no-netlist "a run without the cell's netlist" -body {
    set root [signed_case no_netlist]
    file delete [file join $root build signoff demo netlists hp_demo.spice]
    signed::netlist demo hp_demo $root
} -returnCodes error -match glob -result {no extracted netlist *hp_demo.spice: run make signoff}
