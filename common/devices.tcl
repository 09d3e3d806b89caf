# Schematic device lines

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
