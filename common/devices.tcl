# Schematic device lines

# Rule values, for the finger row's source and drain length
if {[info commands ::hyaprim::rule] eq ""} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] hyaprim rules.tcl]
}

namespace eval devices {
    variable models {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5}
}

# MOS device XNAME of DEV, a dict {type n|p w W l L m M}, w and l in um
proc devices::mos {name d g s b dev} {
    variable models
    foreach k {type w l m} {
        if {![dict exists $dev $k]} { error "devices: $name has no $k" }
    }
    set type [dict get $dev type]
    if {![dict exists $models $type]} { error "devices: $name has type '$type', not n or p" }
    # mult as well as m, as the kit's symbols write it: the kit divides each mismatch term by
    # sqrt(l w mult), and m alone would give all fingers of a device one draw.
    set m [dict get $dev m]
    return "X$name $d $g $s $b [dict get $models $type] w=[dict get $dev w] l=[dict get $dev l] mult=$m m=$m"
}

# A resistor of SEGMENTS res_high_po segments in series from A to B, body VSS, one line a segment
proc devices::res {name a b dev} {
    foreach k {w l segments} {
        if {![dict exists $dev $k]} { error "devices: $name has no $k" }
    }
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f [dict get $dev w]]]
    set n [dict get $dev segments]
    set out {}
    set from $a
    for {set i 1} {$i <= $n} {incr i} {
        set to [expr {$i == $n ? $b : "${name}_$i"}]
        lappend out "X${name}_$i $from $to VSS $model l=[dict get $dev l]"
        set from $to
    }
    return $out
}

# MiM capacitor XNAME of UNITS units of W x L um, top plate on TOP
proc devices::mim {name top bot w l units} {
    if {![string is entier -strict $units] || $units < 1} {
        error "devices: $name has units '$units', not a whole number of 1 or more"
    }
    # mult for the cap's mismatch term too
    return "X$name $top $bot sky130_fd_pr__cap_mim_m3_1 w=$w l=$l mult=$units m=$units"
}

# Source and drain diffusion of DEV laid out as one finger row of m fingers, sources at both
# ends, each region as long as the finger row draws it (two contact-to-gate spaces and a contact), as
# ad= as= pd= ps= for one finger, since m multiplies them. The kit's schematic models leave
# them at 0, which drops the junctions' capacitance and leakage.
proc devices::diffusion {dev} {
    foreach k {w m} {
        if {![dict exists $dev $k]} { error "devices: diffusion of a device with no $k" }
    }
    set w [dict get $dev w]
    set m [dict get $dev m]
    if {![string is double -strict $w] || $w <= 0} { error "devices: diffusion of w '$w', not a positive width" }
    if {![string is entier -strict $m] || $m < 1} { error "devices: diffusion of m '$m', not a whole number of 1 or more" }
    set length [expr {2.0 * [hyaprim::rule cont_to_gate] + [hyaprim::rule licon]}]
    set drains [expr {($m + 1) / 2}]
    set sources [expr {($m + 2) / 2}]
    return [format "ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [expr {$drains * $w * $length / $m}] [expr {$sources * $w * $length / $m}] \
        [expr {2.0 * $drains * ($w + $length) / $m}] [expr {2.0 * $sources * ($w + $length) / $m}]]
}

# The value that the sizes file PATH sets in NAME
proc devices::sizes {path name} {
    if {![file readable $path]} { error "cannot read $path" }
    if {[namespace exists ::devices::file]} { namespace delete ::devices::file }
    namespace eval ::devices::file [list source $path]
    if {![info exists ::devices::file::$name]} { error "$path sets no $name" }
    return [set ::devices::file::$name]
}

# TEXT into PATH, its folder made first
proc devices::write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}
