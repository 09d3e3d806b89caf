# Passive values of the kit

namespace eval kit {}

proc kit::pdk {} {
    if {[info exists ::env(PDK_ROOT)]} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc kit::read_file {path} {
    if {![file readable $path]} { error "kit: cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

proc kit::value {path text key} {
    if {![regexp -line "^\\+?\\s*$key\\s*=\\s*(\\S+)" $text -> v]} { error "kit: $path has no $key" }
    if {![string is double -strict $v] || $v <= 0} { error "kit: $path: $key = '$v' is not a positive number" }
    return $v
}

# MiM cap per area (F/um^2) and per perimeter (F/um), typical: {camimc cpmimc}
proc kit::mim {} {
    set path [file join [pdk] sky130A libs.tech combined rescap res_typical__cap_typical__lin.spice]
    set t [read_file $path]
    return [list [value $path $t camimc] [value $path $t cpmimc]]
}

# Head (ohm) and body (ohm per um of length) of the p+ poly resistor of model width W, from the
# kit's discrete model file, typical: {rcon rsheet}
proc kit::res {w} {
    set name [string map {. p} [format %.2f $w]]
    set path [file join [pdk] sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__res_high_po_$name.model.spice]
    set t [read_file $path]
    return [list [value $path $t rcon] [value $path $t rsheet]]
}

# C of N square MiM units of side S (um), typical.
proc kit::mim_c {n s} {
    lassign [mim] ca cp
    return [expr {$n * ($ca * $s * $s + $cp * 4.0 * $s)}]
}

# Segment length (model l, um) for a resistor of R ohm in N segments of width W.
proc kit::res_l {r n w} {
    lassign [res $w] rcon rsheet
    set l [expr {($r / $n - $rcon) / $rsheet}]
    if {$l < 0.51} { error "kit: $r ohm in $n segments of $w um needs l = [format %.3f $l] um, under the 0.51 um a segment is drawn at" }
    return [expr {round($l * 100) / 100.0}]
}

# R of N segments of width W and model length L, typical.
proc kit::res_r {n w l} {
    lassign [res $w] rcon rsheet
    return [expr {$n * ($rcon + $l * $rsheet)}]
}
