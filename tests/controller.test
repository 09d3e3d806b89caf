# Neuron reset controller timing

source [file join $::hp_root common spice.tcl]
set ctl_source [file join $::hp_root neuron controller.v]
set ctl_dir [file join $::hp_root build tests controller]
file delete -force $ctl_dir
set ctl_libs {}

# Build the controller with the Verilator FLAGS into DIR and return its library.
# vlnggen names the library after the source and exits 0 on a failed build, so the
# library's presence is the result.
proc controller_build {dir flags} {
    file mkdir $dir
    set so [file join $dir controller.so]
    set here [pwd]
    cd $dir
    # time, not clock: Magic's interpreter has no clock command
    set took [lindex [time {catch {exec ngspice -- vlnggen --timing -j 0 {*}$flags $::ctl_source 2>@1} out}] 0]
    cd $here
    set fh [open [file join $dir build.log] w]
    puts $fh $out
    close $fh
    puts "controller: built [file tail $dir] in [format %.1f [expr {$took / 1e6}]] s"
    if {![file exists $so]} {
        set why ""
        set last ""
        foreach line [split $out \n] {
            set line [string trim $line]
            if {[regexp {%Error|%Warning-USER} $line]} { append why "$line\n" }
            if {$line ne ""} { set last $line }
        }
        if {$why eq ""} { set why $last }
        error "controller build [file tail $dir] [join $flags] made no library: [string trim $why]"
    }
    return $so
}

# Library NAME: the one of make controller when it is newer than the source, else one
# built here with FLAGS. A failed build fails every test that asks for it.
proc controller_lib {name flags} {
    if {![dict exists $::ctl_libs $name]} {
        set made [file join $::hp_root build controller $name.so]
        if {[file exists $made] && [file mtime $made] > [file mtime $::ctl_source]} {
            puts "controller: $name from make controller"
            dict set ::ctl_libs $name [list 0 $made]
        } else {
            dict set ::ctl_libs $name [list [catch {controller_build [file join $::ctl_dir lib $name] $flags} so] $so]
        }
    }
    lassign [dict get $::ctl_libs $name] failed so
    if {$failed} { error $so }
    return $so
}

# comparator at 1 V, controller, RESET driver
# The d_cosim delay is kept above the first time step: a shorter one makes the power-up edge
# arrive before its own step and ngspice warns of an impossible delay.
set ctl_fixture {afire [vmem] [fire_d] fire_adc
.model fire_adc adc_bridge(in_low=1 in_high=1 rise_delay=1p fall_delay=1p)
actl [fire_d] [reset_d] null ctl
.model ctl d_cosim simulation="@LIB@" delay=0.1n
areset [reset_d] [reset] reset_dac
.model reset_dac dac_bridge(out_low=0 out_high=3.3 t_rise=0.1n t_fall=0.1n)
Rreset reset 0 1meg
}

# A ramp of 1 V/us from START volts, discharged while RESET is high
proc ramp {{start 0}} {
    return "Iramp 0 vmem DC 1u\nCmem vmem 0 1p\n.ic v(vmem)=$start\nSreset vmem 0 reset 0 sw_reset
.model sw_reset sw vt=1.65 vh=0.05 ron=100 roff=1e12\n"
}

# FIRE rising and falling at the crossings EDGES, in ns
proc fire_source {edges} {
    set points {0 0}
    set level 0
    foreach t $edges {
        lappend points [format %.2fn [expr {$t - 0.05}]] $level
        set level [expr {2 - $level}]
        lappend points [format %.2fn [expr {$t + 0.05}]] $level
    }
    return "Vfire vmem 0 PWL([join $points])\n"
}

# Run bench NAME on library LIB for STOP ns with the measures MEAS; return its figures, times
# in ns and those named v_* in volts. FIRE edges are where vmem crosses 1 V, RESET edges where
# reset crosses 1.65 V.
proc controller_bench {name lib circuit stop meas} {
    puts "controller: bench $name"
    set text "* controller bench $name\n$circuit"
    append text [string map [list @LIB@ $lib] $::ctl_fixture]
    append text ".control\ntran 0.1n ${stop}n 0 0.05n\n"
    foreach line $meas { append text "meas tran $line\n" }
    append text ".endc\n.end\n"
    set out [spice::run [file join $::ctl_dir $name] $name $text]

    # d_cosim reports a library it cannot load as a plain message and runs on
    foreach mark {"Cannot open" "failed to load" "mismatched XSPICE"} {
        if {[string first $mark $out] >= 0} { error "controller bench $name: d_cosim: $mark ($lib)" }
    }
    set figs {}
    dict for {key value} [spice::figures $out] {
        dict set figs $key [expr {[string match v_* $key] ? $value : $value * 1e9}]
    }
    return $figs
}
proc fire_rise {n} { return "fire_r$n when v(vmem)=1 rise=$n" }
proc fire_fall {n} { return "fire_f$n when v(vmem)=1 fall=$n" }
proc reset_rise {n} { return "reset_r$n when v(reset)=1.65 rise=$n" }
proc reset_fall {n} { return "reset_f$n when v(reset)=1.65 fall=$n" }

# TARGET when VALUE lies within TOL of it, else VALUE
proc near {value target tol} {
    if {abs($value - $target) <= $tol} { return $target }
    return [format %.3f $value]
}
# RESET follows a FIRE edge within half a ns
proc follows {reset fire} {
    set d [expr {$reset - $fire}]
    if {$d >= 0 && $d <= 0.5} { return follows }
    return [format "%.3f ns after" $d]
}

# power-up
test controller-por "RESET is high from 0 for T_POR and the ramp is held meanwhile" -body {
    set f [controller_bench por [controller_lib controller {}] [ramp] 1000 [list \
        [reset_rise 1] [reset_fall 1] "v_low min v(reset) from=1n to=499n" \
        "v_held max v(vmem) from=1n to=499n" "v_after max v(reset) from=501n to=1000n"]]
    list [follows [spice::figure $f reset_r1] 0] [near [spice::figure $f reset_f1] 500 0.2] \
        [expr {[spice::figure $f v_low] > 3.2}] [expr {[spice::figure $f v_held] < 0.01}] \
        [expr {[spice::figure $f v_after] < 0.1}]
} -result {follows 500 1 1 1}
test controller-por-fire-inside "a FIRE 1 ns before the power-up end opens a window at that end with no low glitch" -body {
    set f [controller_bench por_inside [controller_lib controller {}] [fire_source {499 520}] 900 [list \
        [reset_fall 1] "v_low min v(reset) from=1n to=649n"]]
    list [near [spice::figure $f reset_f1] 650 0.2] [expr {[spice::figure $f v_low] > 3.2}]
} -result {650 1}
test controller-por-fire-past "a FIRE 1 ns after the power-up end opens its own window" -body {
    set f [controller_bench por_past [controller_lib controller {}] [fire_source {501 520}] 900 [list \
        [fire_rise 1] [reset_fall 1] [reset_rise 2] [reset_fall 2]]]
    list [near [spice::figure $f reset_f1] 500 0.2] [follows [spice::figure $f reset_r2] [spice::figure $f fire_r1]] \
        [near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] 150 0.1]
} -result {500 follows 150}

# one window a spike
test controller-window "the ramp fires, RESET rises at once, lasts T_REFRACTORY and the ramp starts again" -body {
    set f [controller_bench window [controller_lib controller {}] [ramp] 2900 [list \
        [fire_rise 1] [fire_fall 1] [fire_rise 2] [reset_rise 2] [reset_fall 2] [reset_rise 3] [reset_fall 3]]]
    set fire_width [expr {[spice::figure $f fire_f1] - [spice::figure $f fire_r1]}]
    list [near [spice::figure $f fire_r1] 1500 2] [expr {$fire_width > 0 && $fire_width < 5}] \
        [follows [spice::figure $f reset_r2] [spice::figure $f fire_r1]] \
        [near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] 150 0.1] \
        [near [expr {[spice::figure $f fire_r2] - [spice::figure $f reset_f2]}] 1000 2] \
        [follows [spice::figure $f reset_r3] [spice::figure $f fire_r2]] \
        [near [expr {[spice::figure $f reset_f3] - [spice::figure $f reset_r3]}] 150 0.1]
} -result {1500 1 follows 150 1000 follows 150}
test controller-short-pulse "FIRE pulses of 149 ns and 1 ns, shorter than T_RESET, each give a full window" -body {
    set f [controller_bench short [controller_lib controller {}] [fire_source {700 849 1000 1001}] 1300 [list \
        [fire_rise 1] [fire_rise 2] [reset_rise 2] [reset_fall 2] [reset_rise 3] [reset_fall 3]]]
    list [follows [spice::figure $f reset_r2] [spice::figure $f fire_r1]] \
        [near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] 150 0.1] \
        [follows [spice::figure $f reset_r3] [spice::figure $f fire_r2]] \
        [near [expr {[spice::figure $f reset_f3] - [spice::figure $f reset_r3]}] 150 0.1]
} -result {follows 150 follows 150}

# FIRE falling 1 ns before and after a window's end
test controller-window-end-inside "a FIRE falling 1 ns before the window's end: RESET falls at that end" -body {
    set f [controller_bench end_inside [controller_lib controller {}] [fire_source {700 849}] 1200 [list \
        [reset_rise 2] [reset_fall 2]]]
    near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] 150 0.1
} -result 150
test controller-window-end-past "a FIRE falling 1 ns after the window's end: a second window with no low glitch" -body {
    set f [controller_bench end_past [controller_lib controller {}] [fire_source {700 851}] 1200 [list \
        [reset_rise 2] [reset_fall 2] "v_low min v(reset) from=701n to=999n"]]
    list [near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] 300 0.1] \
        [expr {[spice::figure $f v_low] > 3.2}]
} -result {300 1}

# A ramp with no switch that rises through the threshold and, its current reversed, comes
# back down through it WIDTH ns later.
proc held_ramp {width} {
    set turn [expr {(1000 + (1000 + $width)) / 2.0 - 0.05}]
    return "Iramp 0 vmem PWL(0 1u ${turn}n 1u [expr {$turn + 0.1}]n -1u)\nCmem vmem 0 1p\n.ic v(vmem)=0\n"
}
proc held_bench {name width windows} {
    set reset_width [expr {150 * $windows}]
    set f [controller_bench $name [controller_lib controller {}] [held_ramp $width] 1900 [list \
        [fire_rise 1] [fire_fall 1] [reset_rise 2] [reset_fall 2] \
        "v_low min v(reset) from=1001n to=[expr {1000 + $reset_width - 1}]n"]]
    list [near [expr {[spice::figure $f fire_f1] - [spice::figure $f fire_r1]}] $width 0.2] \
        [follows [spice::figure $f reset_r2] [spice::figure $f fire_r1]] \
        [near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] $reset_width 0.1] \
        [expr {[spice::figure $f v_low] > 3.2}]
}
test controller-held-inside "FIRE held 449 ns: RESET stays high three windows and falls at the third end" -body {
    held_bench held_inside 449 3
} -result {449 follows 450 1}
test controller-held-past "FIRE held 451 ns: RESET stays high four windows and falls at the fourth end" -body {
    held_bench held_past 451 4
} -result {451 follows 600 1}

# no power-up pulse
test controller-nopor "with T_POR 0 RESET starts low and answers the first FIRE" -body {
    set f [controller_bench nopor [controller_lib controller_nopor {-GT_POR=0}] [fire_source {200 220}] 600 [list \
        [fire_rise 1] [reset_rise 1] [reset_fall 1] "v_start max v(reset) from=0 to=199n"]]
    list [expr {[spice::figure $f v_start] < 0.1}] [follows [spice::figure $f reset_r1] [spice::figure $f fire_r1]] \
        [near [expr {[spice::figure $f reset_f1] - [spice::figure $f reset_r1]}] 150 0.1]
} -result {1 follows 150}
test controller-nopor-saturated "with T_POR 0 a ramp above the threshold at 0 is answered at once and discharged" -body {
    set f [controller_bench nopor_saturated [controller_lib controller_nopor {-GT_POR=0}] [ramp 2] 1400 [list \
        [reset_rise 1] [reset_fall 1] "v_start find v(vmem) at=0" [fire_fall 1] [fire_rise 1]]]
    list [expr {[spice::figure $f v_start] > 1.9}] [follows [spice::figure $f reset_r1] 0] \
        [expr {[spice::figure $f fire_f1] < 5}] [near [spice::figure $f reset_f1] 150 0.2] \
        [near [expr {[spice::figure $f fire_r1] - [spice::figure $f reset_f1]}] 1000 2]
} -result {1 follows 1 150 1000}

# T_REFRACTORY against T_RESET
test controller-refractory-equal "T_REFRACTORY equal to T_RESET, both 100 ns, builds and gives windows of 100 ns" -body {
    set f [controller_bench equal [controller_lib controller_equal {-GT_RESET=100 -GT_REFRACTORY=100}] [fire_source {700 710}] 1000 [list \
        [reset_rise 2] [reset_fall 2]]]
    near [expr {[spice::figure $f reset_f2] - [spice::figure $f reset_r2]}] 100 0.1
} -result 100
test controller-refractory-short "T_REFRACTORY 1 ns short of T_RESET is refused with a message" -body {
    list [catch {controller_build [file join $ctl_dir lib refused] {-GT_REFRACTORY=149}} err] \
        [string match "*T_REFRACTORY 149 ns is shorter than T_RESET 150 ns*" $err]
} -result {1 1}

# missing library
test controller-missing-library "a deck naming a library that is not there fails" -body {
    list [catch {controller_bench missing [file join $ctl_dir lib none controller.so] [fire_source {700 710}] 1000 {}} err] \
        [string match "*d_cosim*" $err]
} -result {1 1}
