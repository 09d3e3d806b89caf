# Gain window search on known curves

source [file join $::hp_root common spice.tcl]
set windowdir [file join $::hp_root build tests window]
file delete -force $windowdir

# A deck whose gain v(out)/v(inp) is CURVE dB, a piecewise-linear function of the level of
# Vlevel, searched by benches/window.ctl over LO..HI. SETTINGS overrides the search's inputs.
proc window_case {name curve {settings {}}} {
    set inputs [dict merge {wlo 0 whi 3 wpoints 31 wsteps 5 wdrop 6} $settings]
    set text "* window case $name\nVlevel level 0 1.0\nVac inp 0 DC 0 AC 1\n"
    append text "Bout out 0 V = v(inp) * pow(10, pwl(v(level), [join $curve {, }]) / 20)\n"
    append text ".control\n"
    dict for {k v} $inputs {
        if {$v ne "-"} { append text "let $k = $v\n" }
    }
    append text "set wsource = vlevel\n.include [file join $::hp_root benches window.ctl]\nsetplot const\n"
    foreach k {wpeak wpeakv wlow whigh wlowopen whighopen} { append text "echo \"$k = \$&$k\"\n" }
    append text ".endc\n.end\n"
    return [spice::figures [spice::run [file join $::windowdir $name] $name $text]]
}
proc window_edges {f} {
    lmap k {wlow wlowopen whigh whighopen} { format %.3f [spice::figure $f $k] }
}

# A tent: 60.5 dB at 0 V, 70 dB at 1.5 V, 58.5 dB at 3 V. The floor, 64 dB, is crossed at
# 0.5526 and 2.2826 V. Each edge is the bracket's inside end: no more than 1/32 of the 0.1 V
# scan step inside the crossing, and never outside it.
set tent {0 60.5 1.5 70 3 58.5}
set tent_low [expr {3.5 * 1.5 / 9.5}]
set tent_high [expr {1.5 + 6 * 1.5 / 11.5}]
proc window_inside {edge crossing side} {
    set d [expr {$side eq "low" ? $edge - $crossing : $crossing - $edge}]
    expr {$d >= -1e-6 && $d <= 0.1 / 32 + 1e-6}
}
test window-tent "a tent's edges at the crossings, on the inside" -body {
    set f [window_case tent $tent]
    list [format %.1f [spice::figure $f wpeak]] [format %.2f [spice::figure $f wpeakv]] \
        [window_inside [spice::figure $f wlow] $tent_low low] [window_inside [spice::figure $f whigh] $tent_high high]
} -result {70.0 1.50 1 1}
test window-mirror "the mirrored tent gives the mirrored edges" -body {
    set f [window_case mirror {0 58.5 1.5 70 3 60.5}]
    list [window_inside [spice::figure $f wlow] [expr {3 - $tent_high}] low] \
        [window_inside [spice::figure $f whigh] [expr {3 - $tent_low}] high]
} -result {1 1}

# Ends of the range just inside and just past the floor
test window-low-end-inside "an end 0.01 dB above the floor is inside: that side is open at the range's end" -body {
    set f [window_case low_inside {0 64.01 1.5 70 3 58.5}]
    list [spice::figure $f wlow] [spice::figure $f wlowopen] [window_inside [spice::figure $f whigh] $tent_high high]
} -result {0 1 1}
test window-low-end-past "an end 0.01 dB below the floor closes that side inside the last step" -body {
    set f [window_case low_past {0 63.99 1.5 70 3 58.5}]
    list [expr {[spice::figure $f wlow] > 0 && [spice::figure $f wlow] <= 0.1}] [spice::figure $f wlowopen]
} -result {1 0}
test window-high-end-inside "the high end 0.01 dB above the floor is inside" -body {
    set f [window_case high_inside {0 60.5 1.5 70 3 64.01}]
    list [window_inside [spice::figure $f wlow] $tent_low low] [spice::figure $f whigh] [spice::figure $f whighopen]
} -result {1 3 1}
test window-high-end-past "the high end 0.01 dB below the floor closes the high side" -body {
    set f [window_case high_past {0 60.5 1.5 70 3 63.99}]
    list [expr {[spice::figure $f whigh] >= 2.9 && [spice::figure $f whigh] < 3}] [spice::figure $f whighopen]
} -result {1 0}

# Two peaks, the greater given first and then second
test window-peak-first-greater "of two peaks the greater is taken, given first" -body {
    format %.2f [spice::figure [window_case peaks_a {0 60 1 71 1.5 68 2 70 3 60}] wpeakv]
} -result 1.00
test window-peak-second-greater "of two peaks the greater is taken, given second" -body {
    format %.2f [spice::figure [window_case peaks_b {0 60 1 70 1.5 68 2 71 3 60}] wpeakv]
} -result 2.00

# A starved tail: the gain falls through the floor, then jumps back above it further out.
# The edge is the first crossing from the peak, never a level beyond the dip.
set starved {0 60.5 1.5 70 2.0 68 2.2 40 2.5 40 2.6 69 3 69}
test window-starved-tail "a dip and a recovery past the first crossing give the first crossing" -body {
    set f [window_case starved $starved]
    # from 68 dB at 2.0 V to 40 dB at 2.2 V: 64 dB at 2.0 + 0.2 x 4 / 28 V
    list [format %.2f [spice::figure $f wpeakv]] [window_inside [spice::figure $f whigh] [expr {2.0 + 0.2 * 4 / 28.0}] high]
} -result {1.50 1}
test window-starved-tail-above-peak "a recovery above the true peak still gives the first window" -body {
    set f [window_case starved_high {0 60.5 1.5 70 2.0 68 2.2 40 2.5 40 2.6 72 3 72}]
    list [format %.2f [spice::figure $f wpeakv]] [window_inside [spice::figure $f whigh] [expr {2.0 + 0.2 * 4 / 28.0}] high]
} -result {1.50 1}

# Missing and garbled inputs fail: no edge is ever printed
test window-missing-input "a search with no scan count fails" -body {
    list [catch {window_case missing $tent {wpoints -}} err] [string match "*error*" [string tolower $err]]
} -result {1 1}
test window-garbled-gain "a gain that cannot be evaluated fails the run" -body {
    list [catch {window_case garbled {0 60 1.5 70 2 -1e6 3 58}} err] [string match "*argument out of range*" $err]
} -result {1 1}
