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

# A case's verdict: "ok" or "off", with both figures
proc model_case {name model transistor tolerance how} {
    switch $how {
        abs { set error [expr {abs($model - $transistor)}] }
        rel { set error [expr {abs($model - $transistor) / abs($transistor)}] }
    }
    set verdict [expr {$error <= $tolerance ? "ok" : "off"}]
    puts [format "model: %-28s model %-10.5g transistor level %-10.5g error %.4g (limit %g) %s" \
              $name $model $transistor $error $tolerance $verdict]
    return $verdict
}

# figure, tolerance key, absolute or relative
set modelcases {
    gain_db        gain_db      abs
    gbw_mhz        gbw          rel
    pm_deg         pm_deg       abs
    sr_rise_vus    slew         rel
    sr_fall_vus    slew         rel
    out_low_v      swing_v      abs
    out_high_v     swing_v      abs
    starved_gbw1   starved_gbw  rel
    starved_gbw2   starved_gbw  rel
    sr_starved_vus starved_slew rel
    out_end_v      end_v        abs
    out_top_v      follower_v   abs
    out_bottom_v   follower_v   abs
}
set modelstarved {starved_gbw1 starved_gbw2 sr_starved_vus out_end_v out_top_v}

# the corners: tt and the one the fit names
set cards [model_read $modelcards]
if {[llength [regexp -all -inline -line {^\* \w+, least icmr_high: } $cards]] != 1 ||
    ![regexp -line {^\* (\w+), least icmr_high: } $cards -> modelworst]} {
    error "$modelcards names no single worst corner"
}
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
    foreach {figure key how} $modelcases {
        test model-$corner-$figure "the model's $figure at $corner against the extracted OTA's" -body {
            model_case "$corner $figure" [dict get $model $figure] [dict get $transistor $figure] [dict get $modeltol $key] $how
        } -result ok
    }
}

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
        foreach {figure key how} $modelcases {
            if {$figure ni $modelstarved} continue
            set verdict [model_case "no tail: $corner $figure" [dict get $model $figure] \
                             [dict get $modeltransistor $corner $figure] [dict get $modeltol $key] $how]
            if {$verdict eq "off"} { incr off }
        }
        lappend caught [list $corner [expr {$off > 0}]]
    }
    set caught
} -result [lmap c [dict keys $modeltransistor] { list $c 1 }]
