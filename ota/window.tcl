# window: the output window of a gain curve, for the swing rows of the OTA's specification
# (swing_low, swing_high: the lowest and highest output level at which the open-loop DC gain
# stays within 6 dB of its peak). The method is the swing bench's (hyaprim: architecture,
# section 5): from the peak, bisection outward to where gain = peak - 6 dB.
#
# The gain comes from a command prefix: `{*}$gaincmd V` returns the DC gain in dB with the
# output held at V (a servo bench, one simulation a call). So every bound here is a count of
# calls fixed by the options before the first call (max_calls), never a time.
#
# 1. Scan: `points` levels evenly from LO to HI, both ends included.
# 2. Peak: the greatest gain of the scan (the first, on a tie). A higher gain met later by the
#    bisection between two scan levels does not move it: the scan step is the peak's grain.
# 3. Inside: gain >= peak - drop. On each side of the peak, the scan's first level outside and
#    the last inside before it bracket the edge; bisection halves the bracket a fixed number of
#    times, until it is no wider than `tol`.
# 4. The edge returned is the bracket's inside end: a level at which the gain was measured
#    within the drop, no more than `tol` inside the true crossing (the conservative side for
#    both limits).
# 5. A side with no scan level outside is open: its edge is LO or HI itself, flagged 0.
#
# Refused, with an error naming the level: a gain command that errors, a gain that is not a
# number, NaN or infinite. Never skipped: a hole in the curve would move the edge.
# Refused too: a gain that leaves the window and comes back within the drop on the same side
# of the peak (two windows). The specification's "lowest level at which the gain stays within
# 6 dB" is then ambiguous (the outer window's end, or the inner one's?), so no edge is
# guessed. This is seen at the scan's grain only: a dip narrower than one scan step, or a
# second crossing inside the bisected bracket, is not.

namespace eval window {}

# Options and their defaults: 27 scan levels, 5 mV, 6 dB (the specification's drop).
proc window::defaults {} {
    return [dict create points 27 tol 0.005 drop 6.0]
}

# Most bisection steps a side: bounds the calls however fine a tolerance is asked for.
proc window::max_steps {} {
    return 30
}

# A level as printed in errors: 0.1 mV, finer than any tolerance a bench would ask for.
proc window::level {v} {
    return "[format %.4f $v] V"
}

# A finite number, or an error naming WHAT and its value.
proc window::finite {what v} {
    if {![string is double -strict $v]} {
        error "window: $what is '$v', not a number"
    }
    if {[catch {expr {double($v)}} d] || !($d > -Inf && $d < Inf)} {
        error "window: $what is '$v', not a finite number"
    }
    return $d
}

# Checked options from ARGS (-points N -tol V -drop DB), merged over the defaults.
# An unknown option, a missing value or a value out of range is refused, naming it.
proc window::check {argl} {
    if {[llength $argl] % 2} {
        error "window: options come in pairs (-points N -tol V -drop DB): '$argl'"
    }
    set opts [defaults]
    foreach {k v} $argl {
        set key [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $opts $key]} {
            error "window: option $k is unknown (known: -[join [dict keys $opts] {, -}])"
        }
        dict set opts $key $v
    }
    set n [dict get $opts points]
    if {![string is integer -strict $n] || $n < 3 || $n > 1001} {
        error "window: option -points = '$n' is not a whole number 3 to 1001"
    }
    foreach key {tol drop} {
        set v [finite "option -$key" [dict get $opts $key]]
        if {$v <= 0} {
            error "window: option -$key = $v is not above 0"
        }
        dict set opts $key $v
    }
    return $opts
}

# Checked LO and HI as numbers, LO below HI.
proc window::range {lo hi} {
    set lo [finite "LO" $lo]
    set hi [finite "HI" $hi]
    if {$lo >= $hi} {
        error "window: LO = [level $lo] is not below HI = [level $hi]"
    }
    return [list $lo $hi]
}

# Bisection steps a side for the options: the fewest that bring one scan step down to tol.
# Counted, not searched for: refused if more than max_steps would be needed.
proc window::steps {lo hi opts} {
    set step [expr {($hi - $lo) / ([dict get $opts points] - 1.0)}]
    set tol [dict get $opts tol]
    for {set n 0} {$n < [max_steps] && $step / pow(2, $n) > $tol} {incr n} {}
    if {$step / pow(2, $n) > $tol} {
        error "window: option -tol = $tol V needs more than [max_steps] bisection steps from a\
            scan step of [format %.4g $step] V"
    }
    return $n
}

# Most gain-command calls a search makes: the scan, then each side's bisection.
# The count the swing bench budgets its simulations by.
proc window::max_calls {lo hi args} {
    lassign [range $lo $hi] lo hi
    set opts [check $args]
    return [expr {[dict get $opts points] + 2 * [steps $lo $hi $opts]}]
}

# The gain at level V from GAINCMD, checked: an error or a value that is not a finite number
# is an error naming the level.
proc window::gain_at {gaincmd v} {
    if {[catch {uplevel #0 [linsert $gaincmd end $v]} g]} {
        error "window: gain at [level $v]: $g"
    }
    return [finite "gain at [level $v]" $g]
}

# One side's edge: bisection between level IN (inside) and OUT (outside), STEPS times.
# Returns the inside end of the last bracket.
proc window::bisect {gaincmd in out floor steps} {
    for {set i 0} {$i < $steps} {incr i} {
        set mid [expr {($in + $out) / 2.0}]
        if {[gain_at $gaincmd $mid] >= $floor} {
            set in $mid
        } else {
            set out $mid
        }
    }
    return $in
}

# One side of the peak from the scan: the index of the first level outside walking from the
# peak by DIR (-1 or +1), or -1 if none. A level inside again past it is two windows: refused.
proc window::first_outside {vs gs ipk dir floor side} {
    set iout -1
    for {set i [expr {$ipk + $dir}]} {$i >= 0 && $i < [llength $gs]} {incr i $dir} {
        set inside [expr {[lindex $gs $i] >= $floor}]
        if {$iout < 0 && !$inside} {
            set iout $i
        } elseif {$iout >= 0 && $inside} {
            error "window: the gain leaves and re-enters the window $side the peak (outside at\
                [level [lindex $vs $iout]], within the drop again at [level [lindex $vs $i]]):\
                two windows, the edge is ambiguous"
        }
    }
    return $iout
}

# The window of the gain curve GAINCMD over LO..HI. Returns a dict: peak_db, peak_v, low_v,
# high_v, low_closed, high_closed (1: a crossing found inside LO..HI; 0: open, edge at LO or HI).
proc window::search {gaincmd lo hi args} {
    lassign [range $lo $hi] lo hi
    set opts [check $args]
    set n [dict get $opts points]
    set steps [steps $lo $hi $opts]

    # 1. Scan, LO to HI.
    set vs {}; set gs {}
    for {set i 0} {$i < $n} {incr i} {
        set v [expr {$i == $n - 1 ? $hi : $lo + $i * ($hi - $lo) / ($n - 1.0)}]
        lappend vs $v
        lappend gs [gain_at $gaincmd $v]
    }

    # 2. Peak: the first of the greatest.
    set ipk 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $gs $i] > [lindex $gs $ipk]} { set ipk $i }
    }
    set peak [lindex $gs $ipk]
    set floor [expr {$peak - [dict get $opts drop]}]

    # 3. Each side: bracket from the scan (two windows refused before any bisection), then bisect.
    set ilow [first_outside $vs $gs $ipk -1 $floor below]
    set ihigh [first_outside $vs $gs $ipk 1 $floor above]
    if {$ilow < 0} {
        set low $lo; set low_closed 0
    } else {
        set low [bisect $gaincmd [lindex $vs [expr {$ilow + 1}]] [lindex $vs $ilow] $floor $steps]
        set low_closed 1
    }
    if {$ihigh < 0} {
        set high $hi; set high_closed 0
    } else {
        set high [bisect $gaincmd [lindex $vs [expr {$ihigh - 1}]] [lindex $vs $ihigh] $floor $steps]
        set high_closed 1
    }
    return [dict create peak_db $peak peak_v [lindex $vs $ipk] low_v $low high_v $high \
        low_closed $low_closed high_closed $high_closed]
}

# The worst window over corners. RESULTS is a list of {corner dict} pairs, each dict from
# search. Returns low_v (the greatest low edge) with low_corner, high_v (the least high edge)
# with high_corner; on a tie, the first given. Empty, malformed or missing a key: an error
# naming the corner, since a corner left out would pass the row unseen.
proc window::worst {results} {
    if {[llength $results] == 0} {
        error "window: no corner results"
    }
    set keys {peak_db peak_v low_v high_v low_closed high_closed}
    set w {}
    foreach pair $results {
        if {[llength $pair] != 2} {
            error "window: a result is not a {corner dict} pair: '$pair'"
        }
        lassign $pair corner d
        if {[catch {dict size $d}]} {
            error "window: corner $corner: result is not a dict: '$d'"
        }
        foreach k $keys {
            if {![dict exists $d $k]} {
                error "window: corner $corner: result has no $k"
            }
        }
        set low [finite "corner $corner: low_v" [dict get $d low_v]]
        set high [finite "corner $corner: high_v" [dict get $d high_v]]
        if {$w eq "" || $low > [dict get $w low_v]} {
            dict set w low_v $low
            dict set w low_corner $corner
        }
        if {![dict exists $w high_v] || $high < [dict get $w high_v]} {
            dict set w high_v $high
            dict set w high_corner $corner
        }
    }
    return [dict create low_v [dict get $w low_v] low_corner [dict get $w low_corner] \
        high_v [dict get $w high_v] high_corner [dict get $w high_corner]]
}

# Margins of window W (from worst or search) to the rows' limits, in V: {LOWMAX - low_v,
# high_v - HIGHMIN}. Positive is met; the sign is what the sizing script prints and gates on.
proc window::margins {w lowmax highmin} {
    foreach k {low_v high_v} {
        if {[catch {dict exists $w $k} has] || !$has} {
            error "window: window has no $k: '$w'"
        }
    }
    set low [finite "low_v" [dict get $w low_v]]
    set high [finite "high_v" [dict get $w high_v]]
    set lowmax [finite "LOWMAX" $lowmax]
    set highmin [finite "HIGHMIN" $highmin]
    return [list [expr {$lowmax - $low}] [expr {$high - $highmin}]]
}
