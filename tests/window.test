# The swing window search (ota/window.tcl), on gain curves written here as procs: no
# simulator. Levels 0 to 3.3 V (the rails) at the defaults (27 levels, 5 mV, 6 dB); the
# specification's limits are 0.4 V (swing_low, max) and 2.9 V (swing_high, min).
# Cases: just inside and just past each limit, the edge against an analytic crossing, open
# edges, a peak off the middle, the worst corner picked in both orders, a garbled or failing
# gain that names its level, two windows, and the count of gain calls.

source [file join $::hp_root ota window.tcl]

# A parabola peaking at PEAK dB at VPK, KL dB/V^2 below VPK and KR above.
proc curve_parabola {vpk kl kr peak v} {
    set k [expr {$v < $vpk ? $kl : $kr}]
    return [expr {$peak - $k * ($v - $vpk) ** 2}]
}
# A parabola about 1.65 V, DLOW dB down at 0.4 V and DHIGH dB down at 2.9 V.
proc curve_ends {dlow dhigh} {
    return [list curve_parabola 1.65 [expr {$dlow / 1.25 ** 2}] [expr {$dhigh / 1.25 ** 2}] 80.0]
}
# Its crossings of peak - 6 dB, analytic: {low high}.
proc crossing_ends {dlow dhigh} {
    return [list [expr {1.65 - 1.25 * sqrt(6.0 / $dlow)}] [expr {1.65 + 1.25 * sqrt(6.0 / $dhigh)}]]
}
# A flat top of 70 dB over 0.9 to 2.2 V, falling 25 dB/V below and 15 dB/V above:
# crossings at 0.66 and 2.60 V.
proc curve_flat_top {v} {
    if {$v < 0.9} { return [expr {70.0 - 25.0 * (0.9 - $v)}] }
    if {$v > 2.2} { return [expr {70.0 - 15.0 * ($v - 2.2)}] }
    return 70.0
}
proc curve_flat {v} { return 75.0 }
# Inside at 0 V, closed above: 1 dB/V^2 below 1.0 V, 20 dB/V^2 above.
proc curve_open_low {v} { return [curve_parabola 1.0 1.0 20.0 70.0 $v] }
# A gain that answers only up to 2.0 V, then with WHAT ("error" raises one).
proc curve_broken {what v} {
    if {$v <= 2.0} { return [curve_parabola 1.65 1.0 1.0 80.0 $v] }
    if {$what eq "error"} { error "servo did not converge" }
    return $what
}
# The 5.9 dB curve, failing only between 0.43 and 0.46 V: between two scan levels, so only
# the low side's first bisection step meets it (at 0.4442 V).
proc curve_broken_bisect {v} {
    if {$v > 0.43 && $v < 0.46} { error "servo did not converge" }
    return [curve_parabola 1.65 [expr {5.9 / 1.25 ** 2}] [expr {5.9 / 1.25 ** 2}] 80.0 $v]
}
# A peak at 1.65 V with a 10 dB notch at DIPLO..DIPHI, within the drop on either side of it.
proc curve_two_windows {diplo diphi v} {
    set g [curve_parabola 1.65 1.0 1.0 80.0 $v]
    if {$v >= $diplo && $v <= $diphi} { set g [expr {$g - 10.0}] }
    return $g
}
# Counts the calls it passes on.
proc counted {args} {
    incr ::window_calls
    return [uplevel #0 $args]
}
proc f4 {x} { return [format %.4f $x] }

# Each limit: just inside and just past, at each end.
test window-low-inside "5.9 dB down at 0.4 V: low edge below 0.4 V, margin positive" -body {
    set r [window::search [curve_ends 5.9 4.0] 0 3.3]
    lassign [window::margins $r 0.4 2.9] ml mh
    list [dict get $r low_closed] [expr {[dict get $r low_v] < 0.4}] [expr {$ml > 0}]
} -result {1 1 1}
test window-low-outside "6.1 dB down at 0.4 V: low edge above 0.4 V, margin negative" -body {
    set r [window::search [curve_ends 6.1 4.0] 0 3.3]
    lassign [window::margins $r 0.4 2.9] ml mh
    list [dict get $r low_closed] [expr {[dict get $r low_v] > 0.4}] [expr {$ml < 0}]
} -result {1 1 1}
test window-high-inside "5.9 dB down at 2.9 V: high edge above 2.9 V, margin positive" -body {
    set r [window::search [curve_ends 4.0 5.9] 0 3.3]
    lassign [window::margins $r 0.4 2.9] ml mh
    list [dict get $r high_closed] [expr {[dict get $r high_v] > 2.9}] [expr {$mh > 0}]
} -result {1 1 1}
test window-high-outside "6.1 dB down at 2.9 V: high edge below 2.9 V, margin negative" -body {
    set r [window::search [curve_ends 4.0 6.1] 0 3.3]
    lassign [window::margins $r 0.4 2.9] ml mh
    list [dict get $r high_closed] [expr {[dict get $r high_v] < 2.9}] [expr {$mh < 0}]
} -result {1 1 1}

# The edges against the analytic crossing: within tol, on the inside side.
test window-crossing-parabola "both edges of a parabola within 5 mV inside its crossings" -body {
    set r [window::search [curve_ends 5.9 6.1] 0 3.3]
    lassign [crossing_ends 5.9 6.1] xl xh
    set dl [expr {[dict get $r low_v] - $xl}]
    set dh [expr {$xh - [dict get $r high_v]}]
    list [expr {$dl >= 0 && $dl <= 0.005}] [expr {$dh >= 0 && $dh <= 0.005}] [f4 [dict get $r peak_db]]
} -result {1 1 80.0000}
test window-crossing-flat-top "a flat top with linear sides: edges within 5 mV inside 0.66 and 2.60 V" -body {
    set r [window::search curve_flat_top 0 3.3]
    set dl [expr {[dict get $r low_v] - 0.66}]
    set dh [expr {2.6 - [dict get $r high_v]}]
    list [expr {$dl >= 0 && $dl <= 0.005}] [expr {$dh >= 0 && $dh <= 0.005}] \
        [dict get $r low_closed] [dict get $r high_closed] [f4 [dict get $r peak_db]]
} -result {1 1 1 1 70.0000}
test window-crossing-gain-inside "the gain at each edge returned is within the drop" -body {
    set cmd [curve_ends 5.9 6.1]
    set r [window::search $cmd 0 3.3]
    set floor [expr {[dict get $r peak_db] - 6.0}]
    list [expr {[{*}$cmd [dict get $r low_v]] >= $floor}] [expr {[{*}$cmd [dict get $r high_v]] >= $floor}]
} -result {1 1}

# Open edges.
test window-flat "a flat curve: both edges open, at LO and HI; the peak is the first level of the tie" -body {
    set r [window::search curve_flat 0.1 3.2]
    list [dict get $r low_closed] [dict get $r high_closed] [f4 [dict get $r low_v]] [f4 [dict get $r high_v]] \
        [f4 [dict get $r peak_v]]
} -result {0 0 0.1000 3.2000 0.1000}
test window-open-low "inside at LO, closed above: low edge open at LO, high edge closed" -body {
    set r [window::search curve_open_low 0 3.3]
    set xh [expr {1.0 + sqrt(6.0 / 20.0)}]
    set dh [expr {$xh - [dict get $r high_v]}]
    list [dict get $r low_closed] [f4 [dict get $r low_v]] [dict get $r high_closed] [expr {$dh >= 0 && $dh <= 0.005}]
} -result {0 0.0000 1 1}

# A peak off the middle: 70 dB at 0.8 V, 10 dB/V^2. The scan's peak is its nearest level
# (0.7615 V); the edges are where the curve is 6 dB under that level's gain.
test window-peak-off-middle "a peak at 0.8 V is found there and both edges follow it" -body {
    set r [window::search [list curve_parabola 0.8 10.0 10.0 70.0] 0 3.3]
    set pk [dict get $r peak_db]
    set d [expr {sqrt((70.0 - $pk + 6.0) / 10.0)}]
    set dl [expr {[dict get $r low_v] - (0.8 - $d)}]
    set dh [expr {(0.8 + $d) - [dict get $r high_v]}]
    list [f4 [dict get $r peak_v]] [expr {abs([dict get $r peak_v] - 0.8) <= 3.3 / 26 / 2}] \
        [expr {$dl >= 0 && $dl <= 0.005}] [expr {$dh >= 0 && $dh <= 0.005}]
} -result {0.7615 1 1 1}

# The worst corner: the greatest low edge and the least high edge, from two corners whose
# worst ends differ, given in both orders.
set window_ss [window::search [curve_ends 5.9 6.1] 0 3.3]
set window_ff [window::search [curve_ends 6.1 5.9] 0 3.3]
proc worst_summary {w} {
    list [dict get $w low_corner] [f4 [dict get $w low_v]] [dict get $w high_corner] [f4 [dict get $w high_v]]
}
set window_want [list ff [f4 [dict get $window_ff low_v]] ss [f4 [dict get $window_ss high_v]]]
test window-worst-order-1 "worst: ss given first; low edge from ff, high edge from ss" -body {
    worst_summary [window::worst [list [list ss $window_ss] [list ff $window_ff]]]
} -result $window_want
test window-worst-order-2 "worst: ff given first; low edge from ff, high edge from ss" -body {
    worst_summary [window::worst [list [list ff $window_ff] [list ss $window_ss]]]
} -result $window_want
test window-worst-empty "worst of no corners fails" -body {
    list [catch {window::worst {}} err] $err
} -match glob -result {1 *no corner results*}
test window-worst-missing-key "worst: a result without high_v fails, naming its corner" -body {
    list [catch {window::worst [list [list ss $window_ss] [list ff [dict remove $window_ff high_v]]]} err] $err
} -match glob -result {1 *corner ff*no high_v*}
test window-worst-not-pair "worst: a result that is not a {corner dict} pair fails" -body {
    list [catch {window::worst [list [list ss $window_ss] ff]} err] $err
} -match glob -result {1 *not a {corner dict} pair*}
test window-worst-garbled "worst: a garbled low_v fails, naming its corner" -body {
    list [catch {window::worst [list [list ss [dict replace $window_ss low_v 0.4x]]]} err] $err
} -match glob -result {1 *corner ss: low_v is '0.4x'*}
test window-margins "margins: 0.35 and 2.95 V against 0.4 and 2.9 V" -body {
    lmap m [window::margins {low_v 0.35 high_v 2.95} 0.4 2.9] { f4 $m }
} -result {0.0500 0.0500}
test window-margins-missing-key "margins: a window without low_v fails" -body {
    list [catch {window::margins {high_v 2.95} 0.4 2.9} err] $err
} -match glob -result {1 *no low_v*}

# A gain that is missing or garbled fails, naming the level (the scan's first above 2.0 V,
# 2.0308 V); never skipped.
test window-gain-error "a gain command that errors fails, naming the level" -body {
    list [catch {window::search {curve_broken error} 0 3.3} err] $err
} -match glob -result {1 {window: gain at 2.0308 V: servo did not converge}}
foreach {name what} {garbled garbled nan nan inf inf empty {}} {
    test window-gain-$name "a gain of '$what' fails, naming the level" -body {
        list [catch {window::search [list curve_broken $what] 0 3.3} err] $err
    } -match glob -result "1 {window: gain at 2.0308 V is '$what', not a*number}"
}
test window-gain-error-bisect "a gain that errors during the bisection fails, naming that level" -body {
    list [catch {window::search curve_broken_bisect 0 3.3} err] $err
} -match glob -result {1 {window: gain at 0.4442 V: servo did not converge}}

# Range and options.
test window-range-equal "LO = HI fails" -body {
    list [catch {window::search curve_flat 1.0 1.0} err] $err
} -match glob -result {1 *LO = 1.0000 V is not below HI = 1.0000 V*}
test window-range-reversed "LO above HI fails" -body {
    list [catch {window::search curve_flat 3.3 0} err] $err
} -match glob -result {1 *LO = 3.3000 V is not below HI = 0.0000 V*}
test window-range-garbled "a garbled LO fails" -body {
    list [catch {window::search curve_flat 0.x 3.3} err] $err
} -match glob -result {1 *LO is '0.x', not a number*}
test window-option-unknown "an unknown option fails, naming it" -body {
    list [catch {window::search curve_flat 0 3.3 -step 0.1} err] $err
} -match glob -result {1 *option -step is unknown*}
test window-option-points "-points 2 fails" -body {
    list [catch {window::search curve_flat 0 3.3 -points 2} err] $err
} -match glob -result {1 *-points = '2'*}
test window-option-tol "-tol 0 fails" -body {
    list [catch {window::search curve_flat 0 3.3 -tol 0} err] $err
} -match glob -result {1 *-tol = 0.0 is not above 0*}
test window-option-tol-fine "a tolerance needing more than 30 steps a side fails before any call" -body {
    set ::window_calls 0
    list [catch {window::search {counted curve_flat} 0 3.3 -tol 1e-12} err] $::window_calls $err
} -match glob -result {1 0 *more than 30 bisection steps*}
test window-option-drop "-drop -1 fails" -body {
    list [catch {window::search curve_flat 0 3.3 -drop -1} err] $err
} -match glob -result {1 *-drop = -1.0 is not above 0*}

# Two windows: refused, on either side of the peak.
test window-two-windows-high "a notch above the peak (2.2 to 2.45 V) fails" -body {
    list [catch {window::search {curve_two_windows 2.2 2.45} 0 3.3} err] $err
} -match glob -result {1 {window: the gain leaves and re-enters the window above the peak (outside at 2.2846 V,*2.5385 V)*}}
test window-two-windows-low "a notch below the peak (0.6 to 0.8 V) fails" -body {
    list [catch {window::search {curve_two_windows 0.6 0.8} 0 3.3} err] $err
} -match glob -result {1 {window: the gain leaves and re-enters the window below the peak (outside at 0.7615 V,*0.5077 V)*}}

# The count of gain calls at the defaults over 0 to 3.3 V: 27 scan levels and 5 bisection
# steps a side (0.127 V / 2^5 = 4.0 mV <= 5 mV), 37 in all, whatever the curve.
test window-calls-bound "gain calls at the defaults: 37 at most; 37 closed both sides, 27 flat" -body {
    set ::window_calls 0
    window::search [list counted {*}[curve_ends 5.9 6.1]] 0 3.3
    set closed $::window_calls
    set ::window_calls 0
    window::search {counted curve_flat} 0 3.3
    set flat $::window_calls
    list [window::max_calls 0 3.3] $closed $flat [expr {$closed <= 37 && $flat <= 37}]
} -result {37 37 27 1}
