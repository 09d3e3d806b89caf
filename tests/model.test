# Behavioural model against the extracted OTA

# The extracted OTA's figures come from the sign-off of the same make test where it ran the
# bench at the corner, and else from runs on the netlist that it extracted.
source [file join $::hp_root tests signed.tcl]
set modeldir [file join $::hp_root build tests model]
file delete -force $modeldir
file mkdir $modeldir
set modelosdi [file join $::hp_root build views hp_ota.osdi]
set modelcards [file join $::hp_root build views hp_ota_models.spice]

# tolerances of the side-by-side cases
set modeltol {gain_db 1.0 gbw 0.10 pm_deg 5.0 slew 0.15 swing_v 0.050 starved_gbw 0.10 starved_slew 0.15 end_v 0.050 follower_v 0.050}

# The open-loop gain at every level of the swing scan inside its 6 dB window is held to the
# peak gain's own 1 dB, so that one bound covers the gain wherever a user drives OUT. The 2 Vpp
# follower's THD at 10 kHz is held to 2 dB, 26 % of the distortion's amplitude, tighter than
# the 3 dB in the model's favour that the follower showed at ss_cold before the output stage
# was fitted to the scan.
set modelgaintol 1.0
set modelthdtol 2.0

proc model_read {path} {
    if {![file isfile $path]} { error "no file $path (run make views)" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# Figures of one signoff sim call, as a dict "BENCH WHERE" -> {name value ...}. Every bench of
# BENCHES at every one of WHERES must print its line, and every figure must be a number.
proc model_sim {out benches wheres args} {
    set here [pwd]
    cd $::hp_root
    puts "model: signoff sim [join $args] $benches"
    set status [catch {exec signoff sim {*}$args {*}$benches --samples 0 --out $out 2>@1} text]
    cd $here
    if {$status && ![string match "*child process exited abnormally*" $text]} { error "signoff sim did not run: $text" }
    set found {}
    foreach bench $benches {
        foreach where $wheres {
            if {![regexp -line "^$bench [string map {. \\.} $where]: (.*)$" $text -> line]} {
                error "signoff sim printed no figures for $bench at $where: [string range $text 0 800]"
            }
            set figures {}
            foreach item [split $line ,] {
                if {![regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value] || ![string is double -strict $value]} {
                    error "$bench at $where: unread figure '[string trim $item]'"
                }
                dict set figures $name $value
            }
            dict set found "$bench $where" $figures
        }
    }
    return $found
}

# A netlist whose hp_ota is the model with the parameter set CARD of MODELS
proc model_wrapper {path models card} {
    set fh [open $path w]
    puts $fh "* hp_ota as its behavioural model"
    puts $fh ".subckt hp_ota VDD VSS INP INN OUT IBIAS"
    puts $fh "N1 VDD VSS INP INN OUT IBIAS $card"
    puts $fh ".ends hp_ota"
    puts $fh ".include [file normalize $models]"
    close $fh
    return $path
}

# The figures of each case at CORNER in run folders under OUT: the extracted OTA's with no
# NETLIST, else those of the model netlist NETLIST run through CONFIG
proc model_figures {out corner levels {netlist ""} {config views/model.toml}} {
    if {$netlist eq ""} {
        set main {}
        foreach {bench names} {ac {gain_db gbw_mhz pm_deg} slew {sr_rise_vus sr_fall_vus} swing {out_low_v out_high_v}} {
            puts "model: $bench at $corner from the sign-off's run"
            dict set main "$bench $corner" [signed::figures ota $bench $corner $names]
        }
        set side [list --schematic -D schematic=[signed::netlist ota hp_ota]]
        set step [model_sim $out/step {step follower} [list $corner] views/fit.toml --corner $corner {*}$side]
        set config signoff/ota.toml
    } else {
        set side [list --schematic -D schematic=$netlist]
        set main [model_sim $out/main {ac slew swing step follower} [list $corner] $config --corner $corner {*}$side]
        set step $main
    }
    set at [join [lmap v $levels { format %g $v }] ,]
    set wheres [lmap v $levels { format "$corner vcm=%g" $v }]
    set starved [model_sim $out/levels ac $wheres $config --corner $corner --at vcm=$at {*}$side]
    set f {}
    foreach name {gain_db gbw_mhz pm_deg} { dict set f $name [dict get $main "ac $corner" $name] }
    foreach name {sr_rise_vus sr_fall_vus} { dict set f $name [dict get $main "slew $corner" $name] }
    foreach name {out_low_v out_high_v} { dict set f $name [dict get $main "swing $corner" $name] }
    foreach name {sr_starved_vus out_end_v} { dict set f $name [dict get $step "step $corner" $name] }
    foreach name {out_top_v out_bottom_v} { dict set f $name [dict get $step "follower $corner" $name] }
    foreach where $wheres n {1 2} { dict set f starved_gbw$n [dict get $starved "ac $where" gbw_mhz] }
    return $f
}

# The agreement at each case that the fit is not fitted to, for the datasheet: corner, case,
# model, transistor level, error and limit, in the unit named last
set modelagreement {}
proc model_record {corner name model transistor error limit unit verdict} {
    lappend ::modelagreement [list $corner $name [format %.5g $model] [format %.5g $transistor] \
                                  [format %.3g $error] [format %g $limit] $unit $verdict]
}

# A case's verdict: "ok" or "off", with both figures. A case that the fit is fitted to is printed
# as fitted: it shows that the fit reproduces its target, and counts as no agreement. CORNER and
# the case's NAME record the others for the datasheet.
proc model_case {name model transistor tolerance how {fitted 0} {corner ""}} {
    switch $how {
        abs { set error [expr {abs($model - $transistor)}] }
        rel { set error [expr {abs($model - $transistor) / abs($transistor)}] }
    }
    set verdict [expr {$error <= $tolerance ? "ok" : "off"}]
    puts [format "model: %-28s model %-10.5g transistor level %-10.5g error %.4g (limit %g) %s%s" \
              $name $model $transistor $error $tolerance $verdict [expr {$fitted ? ", fitted" : ""}]]
    if {$corner ne "" && !$fitted} {
        set case [lindex $name end]
        if {$how eq "rel"} {
            model_record $corner $case $model $transistor [expr {100 * $error}] [expr {100 * $tolerance}] % $verdict
        } else {
            model_record $corner $case $model $transistor $error $tolerance [expr {[string match *_db $case] ? "dB" : "V"}] $verdict
        }
    }
    return $verdict
}

# figure, tolerance key, absolute or relative, and whether the fit is fitted to it
set modelcases {
    gain_db        gain_db      abs 1
    gbw_mhz        gbw          rel 1
    pm_deg         pm_deg       abs 1
    sr_rise_vus    slew         rel 1
    sr_fall_vus    slew         rel 1
    out_low_v      swing_v      abs 1
    out_high_v     swing_v      abs 1
    starved_gbw1   starved_gbw  rel 0
    starved_gbw2   starved_gbw  rel 0
    sr_starved_vus starved_slew rel 0
    out_end_v      end_v        abs 0
    out_top_v      follower_v   abs 0
    out_bottom_v   follower_v   abs 0
}
set modelstarved {starved_gbw1 starved_gbw2 sr_starved_vus out_end_v out_top_v}

# The levels and gains of a swing scan that the bench wrote to PATH, two numbers a line
proc model_scan {path} {
    set text [model_read $path]
    set levels {}
    set gains {}
    foreach line [split [string trim $text] \n] {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] ||
            ![string is double -strict [lindex $line 1]]} {
            error "$path: unread line '$line'"
        }
        lappend levels [lindex $line 0]
        lappend gains [lindex $line 1]
    }
    if {[llength $levels] < 10} { error "$path: [llength $levels] levels, too few" }
    return [list $levels $gains]
}

# The transistor level's scan points inside its window (LOW, HIGH), each as {level model
# transistor fitted}, with the model's gain at the same level of its own scan. A level within
# 1 mV of one of FITTED is one that the fit is fitted to.
proc model_levels {transistor model low high fitted} {
    lassign $transistor tlevels tgains
    lassign $model mlevels mgains
    set rows {}
    foreach v $tlevels g $tgains {
        if {$v <= $low || $v >= $high} continue
        set found -1
        for {set i 0} {$i < [llength $mlevels]} {incr i} {
            if {abs([lindex $mlevels $i] - $v) < 1e-6} { set found $i; break }
        }
        if {$found < 0} { error "the model's scan has no level $v V" }
        set isfit 0
        foreach f $fitted {
            if {abs($f - $v) < 1e-3} { set isfit 1 }
        }
        lappend rows [list $v [lindex $mgains $found] $g $isfit]
    }
    if {![llength $rows]} { error "no scan level inside the window $low to $high V" }
    return $rows
}

# The largest error in dB of the rows that the fit is not fitted to
proc model_held_error {rows} {
    set worst 0.0
    foreach row $rows {
        lassign $row v m t isfit
        if {!$isfit} { set worst [expr {max($worst, abs($m - $t))}] }
    }
    return $worst
}

# The levels of ROWS that the fit is not fitted to and whose gain lies more than LIMIT dB off
proc model_off_levels {rows limit} {
    set off {}
    foreach row $rows {
        lassign $row v m t isfit
        if {!$isfit && abs($m - $t) > $limit} { lappend off [format %.4f $v] }
    }
    return $off
}

# A corner's score: the larger of its greatest gain error at the levels not fitted and its THD
# error, each over its own limit
proc model_score {rows thd gainlimit thdlimit} {
    lassign $thd m t
    return [expr {max([model_held_error $rows] / $gainlimit, abs($m - $t) / $thdlimit)}]
}

# The COUNT corners of greatest score in SCORES (corner and score pairs), SKIP left out, the
# earlier corner first among equal scores
proc model_worst {scores count skip} {
    set ranked {}
    set n 0
    foreach {corner score} $scores {
        if {![string is double -strict $score]} { error "score of $corner is not a number: '$score'" }
        if {$corner ne $skip} { lappend ranked [list $corner $score [incr n]] }
    }
    if {[llength $ranked] < $count} { error "[llength $ranked] corners to pick $count from" }
    set ranked [lsort -command {apply {{a b} {
        if {[lindex $a 1] != [lindex $b 1]} { return [expr {[lindex $a 1] < [lindex $b 1] ? 1 : -1}] }
        return [expr {[lindex $a 2] - [lindex $b 2]}]
    }}} $ranked]
    return [lmap r [lrange $ranked 0 [expr {$count - 1}]] { lindex $r 0 }]
}

# the cards: one a corner of the OTA's limits, each naming its fitted levels, one the corner
# of the narrowest input range
set cards [model_read $modelcards]
if {[llength [regexp -all -inline -line {^\* \w+, least icmr_high: } $cards]] != 1 ||
    ![regexp -line {^\* (\w+), least icmr_high: } $cards -> modelworst]} {
    error "$modelcards names no single worst corner"
}
set modelfitted {}
foreach {- corner list} [regexp -all -inline -line {^\* (\w+)(?:, least icmr_high)?: [^\n]*\n\* gain against the output level fitted at ([0-9., ]+) V$} $cards] {
    dict set modelfitted $corner [split [string map {" " ""} $list] ,]
}
source [file join $::hp_root common corners.tcl]
set modelcorners [lmap c [corners::read [file join $::hp_root signoff ota.limits.toml]] { dict get $c name }]
test model-cards-every-corner "a card for every corner of the OTA's limits, each naming the levels it is fitted at" -body {
    set named [lmap {- c} [regexp -all -inline -line {^\.model hp_ota_(\w+) hp_ota$} $cards] { set c }]
    list [expr {$named eq $modelcorners}] [expr {[lsort [dict keys $modelfitted]] eq [lsort $modelcorners]}]
} -result {1 1}
puts "model: corners tt and $modelworst"

# the starved levels: 0.2 and 0.4 V above the transistor level's 10 % tail drop
set modeltransistor {}
set modellevels {}
foreach corner [lsort -unique [list tt $modelworst]] {
    set drop [dict get [signed::figures ota icmr $corner tail_drop10_v] tail_drop10_v]
    dict set modellevels $corner [list [expr {round(($drop + 0.2) * 1000) / 1000.0}] [expr {round(($drop + 0.4) * 1000) / 1000.0}]]
    puts "model: $corner: tail 10 % down at $drop V, starved levels [dict get $modellevels $corner] V"
    dict set modeltransistor $corner [model_figures [file join $modeldir transistor $corner] $corner [dict get $modellevels $corner]]
}

# each case at each corner
foreach corner [dict keys $modeltransistor] {
    set netlist [model_wrapper [file join $modeldir wrapper_$corner.spice] $modelcards hp_ota_$corner]
    set model [model_figures [file join $modeldir model $corner] $corner [dict get $modellevels $corner] $netlist]
    set transistor [dict get $modeltransistor $corner]
    foreach {figure key how fitted} $modelcases {
        set about [expr {$fitted ? "the fit's own target" : "not fitted"}]
        test model-$corner-$figure "the model's $figure at $corner against the extracted OTA's ($about)" -body {
            model_case "$corner $figure" [dict get $model $figure] [dict get $transistor $figure] [dict get $modeltol $key] $how $fitted $corner
        } -result ok
    }
}

# Every card once on the swing and THD benches, against the sign-off's own runs at its corner
puts "model: every card on the swing and THD benches"
set modelswing {}
set modelthd {}
set modelscores {}
foreach corner $modelcorners {
    set netlist [model_wrapper [file join $modeldir wrapper_$corner.spice] $modelcards hp_ota_$corner]
    set out [file join $modeldir cards $corner]
    set runs [model_sim $out {swing thd} [list $corner] views/model.toml --corner $corner -j [expr {max(1, [exec nproc])}] \
                  --schematic -D schematic=$netlist]
    set window [signed::figures ota swing $corner {out_low_v out_high_v}]
    set rows [model_levels [model_scan [signed::output ota swing $corner swing.txt]] \
                  [model_scan [file join $out spec swing $corner swing.txt]] \
                  [dict get $window out_low_v] [dict get $window out_high_v] [dict get $modelfitted $corner]]
    dict set modelswing $corner $rows
    set thd [list [dict get $runs "thd $corner" thd_db] [dict get [signed::figures ota thd $corner thd_db] thd_db]]
    dict set modelthd $corner $thd
    dict set modelscores $corner [model_score $rows $thd $modelgaintol $modelthdtol]
    puts [format "model: %-14s gain %.2f dB off at most at the levels not fitted, THD model %.2f dB, transistor level %.2f dB" \
              $corner [model_held_error $rows] {*}$thd]
}
lassign [model_worst $modelscores 2 tt] modelworst1 modelworst2
puts "model: the two corners where the model differs most: $modelworst1 and $modelworst2"

# the cases at tt and at those two corners
foreach {name corner} [list tt tt worst1 $modelworst1 worst2 $modelworst2] {
    test model-$name-gain-levels "the model's open-loop gain at every level of the swing scan inside the window at $corner, within $modelgaintol dB where not fitted" -body {
        set rows [dict get $modelswing $corner]
        set off [model_off_levels $rows $modelgaintol]
        foreach row $rows {
            lassign $row v m t isfit
            set verdict [expr {[format %.4f $v] in $off ? "off" : "ok"}]
            puts [format "model: %-14s gain at %.4f V: model %.3f dB, transistor level %.3f dB, error %.3f dB %s" \
                      $corner $v $m $t [expr {$m - $t}] [expr {$isfit ? "fitted" : $verdict}]]
            if {!$isfit} {
                model_record $corner [format "gain_db at %.4f V" $v] $m $t [expr {abs($m - $t)}] $modelgaintol dB $verdict
            }
        }
        set off
    } -result {}
    test model-$name-thd "the model's THD of the 2 Vpp follower at 10 kHz at $corner, within $modelthdtol dB" -body {
        lassign [dict get $modelthd $corner] m t
        model_case "$corner thd_db" $m $t $modelthdtol abs 0 $corner
    } -result ok
}

# the pick of the worst corners
test model-worst-pick "the two greatest scores are picked in either order, tt left out" -body {
    list [model_worst {tt 9 a 1 b 3 c 2} 2 tt] [model_worst {tt 9 a 3 b 1 c 2} 2 tt] [model_worst {a 2 b 2 c 1} 2 tt]
} -result {{b c} {a c} {a b}}
test model-worst-pick-garbled "a score that is not a number fails" -body {
    model_worst {a 1 b x c 2} 2 tt
} -returnCodes error -result {score of b is not a number: 'x'}
test model-worst-pick-short "too few corners fail" -body {
    model_worst {tt 1 a 2} 2 tt
} -returnCodes error -result {1 corners to pick 2 from}
test model-levels-missing "a transistor-level scan point that the model's scan lacks fails" -body {
    model_levels {{0.5 1.0 1.5} {70 72 71}} {{0.5 1.5} {70 71}} 0.3 2.0 {}
} -returnCodes error -result {the model's scan has no level 1.0 V}
test model-off-levels-limit "a level 0.999 dB off is within 1 dB and one 1.001 dB off, either way, is not" -body {
    model_off_levels {{0.5 70.999 70 0} {1.0 72.001 73 0} {1.5 72.001 71 0} {2.0 69.999 71 0} {2.5 60 70 1}} 1.0
} -result {1.5000 2.0000}
test model-score-both-orders "the score is the larger share of its limit, gain or THD, whichever is larger" -body {
    set rows {{0.5 71.5 70 0} {1.0 72 72 1}}
    list [model_score $rows {-80 -81} 1.0 2.0] [model_score $rows {-80 -84} 1.0 2.0]
} -result {1.5 2.0}
test model-levels-fitted "levels within 1 mV of a fitted one count as fitted, and only the others set the error" -body {
    set rows [model_levels {{0.1 0.5 1.0 1.5} {60 70 72 71}} {{0.1 0.5 1.0 1.5} {61 73 72.5 71.2}} 0.3 2.0 {0.5004}]
    list $rows [model_held_error $rows]
} -result {{{0.5 73 70 1} {1.0 72.5 72 0} {1.5 71.2 71 0}} 0.5}

# The model without its tail term, compiled from a patched copy, must miss at least one of
# the starved cases at each corner.
set nofault [file join $modeldir no_tail]
file mkdir $nofault
file copy -force [file join $::hp_root views hp_ota.va] [file join $nofault hp_ota.va]
test model-no-tail "the model with its tail term deleted misses a starved case at each corner" -body {
    exec patch -d $nofault -p2 --quiet < [file join $::hp_root tests faults model_no_tail.patch]
    puts "model: compiling the model without its tail term"
    exec openvaf [file join $nofault hp_ota.va] -o [file join $nofault hp_ota.osdi] 2>@1
    set text [model_read [file join $::hp_root views model.toml]]
    set config [file join $nofault model.toml]
    set fh [open $config w]
    puts -nonewline $fh [string map [list build/views/hp_ota.osdi [file join $nofault hp_ota.osdi]] $text]
    close $fh
    set caught {}
    foreach corner [dict keys $modeltransistor] {
        set netlist [model_wrapper [file join $nofault wrapper_$corner.spice] $modelcards hp_ota_$corner]
        set model [model_figures [file join $nofault $corner] $corner [dict get $modellevels $corner] $netlist $config]
        set off 0
        foreach {figure key how fitted} $modelcases {
            if {$figure ni $modelstarved} continue
            set verdict [model_case "no tail: $corner $figure" [dict get $model $figure] \
                             [dict get $modeltransistor $corner $figure] [dict get $modeltol $key] $how]
            if {$verdict eq "off"} { incr off }
        }
        lappend caught [list $corner [expr {$off > 0}]]
    }
    set caught
} -result [lmap c [dict keys $modeltransistor] { list $c 1 }]

# The model with the former tanh knees, compiled from a patched copy, holds a flat gain
# over most of the swing, and must miss a level of the gain case at tt and at both worst corners.
set flat [file join $modeldir flat_knee]
file mkdir $flat
file copy -force [file join $::hp_root views hp_ota.va] [file join $flat hp_ota.va]
test model-flat-knee "the model with the former tanh knees misses the gain against the output level at each corner" -body {
    exec patch -d $flat -p2 --quiet < [file join $::hp_root tests faults model_flat_knee.patch]
    puts "model: compiling the model with the former tanh knees"
    exec openvaf [file join $flat hp_ota.va] -o [file join $flat hp_ota.osdi] 2>@1
    set text [model_read [file join $::hp_root views model.toml]]
    set config [file join $flat model.toml]
    set fh [open $config w]
    puts -nonewline $fh [string map [list build/views/hp_ota.osdi [file join $flat hp_ota.osdi]] $text]
    close $fh
    set caught {}
    foreach corner [lsort -unique [list tt $modelworst1 $modelworst2]] {
        set netlist [model_wrapper [file join $flat wrapper_$corner.spice] $modelcards hp_ota_$corner]
        set out [file join $flat $corner]
        model_sim $out swing [list $corner] $config --corner $corner --schematic -D schematic=$netlist
        set transistor [dict get $modelswing $corner]
        set rows [model_levels [list [lmap r $transistor { lindex $r 0 }] [lmap r $transistor { lindex $r 2 }]] \
                      [model_scan [file join $out spec swing $corner swing.txt]] 0 10 [dict get $modelfitted $corner]]
        set error [model_held_error $rows]
        puts [format "model: tanh knees: %s: %.2f dB off at most at the levels not fitted" $corner $error]
        lappend caught [list $corner [expr {$error > $modelgaintol}]]
    }
    set caught
} -result [lmap c [lsort -unique [list tt $modelworst1 $modelworst2]] { list $c 1 }]

# the agreement for the datasheet, under the first line of the cards it ran with
set fh [open [file join $modeldir agreement.csv] w]
puts $fh "# cards: [lindex [split $cards \n] 0]"
puts $fh "corner,case,model,transistor,error,limit,unit,verdict"
foreach row $modelagreement { puts $fh [join $row ,] }
close $fh
puts "model: [llength $modelagreement] cases not fitted written to [file join $modeldir agreement.csv]"
