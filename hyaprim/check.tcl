# Parameter checks that every primitive's `check` shares. Each raises an error that names the
# primitive, the parameter, the value given and the range allowed.

namespace eval hyaprim::check {}

# PARAMS must hold every key of DEFAULTS and no other: a missing or unknown key is an
# error naming it. Callers that take a few overrides merge them over `defaults` first.
proc hyaprim::check::complete {prim defaults params} {
    if {[catch {dict size $params}]} {
        error "$prim: parameters are not a dict: '$params'"
    }
    dict for {k v} $params {
        if {![dict exists $defaults $k]} {
            error "$prim: parameter $k is unknown (known: [join [dict keys $defaults] {, }])"
        }
    }
    foreach k [dict keys $defaults] {
        if {![dict exists $params $k]} {
            error "$prim: parameter $k is missing"
        }
    }
    return $params
}

# A number in lo..hi (um unless UNIT says), on the manufacturing grid if ONGRID.
proc hyaprim::check::number {prim key v lo hi {unit um} {ongrid 1}} {
    if {![string is double -strict $v]} {
        error "$prim: parameter $key = '$v' is not a number ($lo to $hi $unit)"
    }
    if {$v < $lo - 1e-12 || $v > $hi + 1e-12} {
        error "$prim: parameter $key = $v is out of range ($lo to $hi $unit)"
    }
    if {$ongrid} {
        set g [hyaprim::rule grid]
        if {abs($v / $g - round($v / $g)) > 1e-6} {
            error "$prim: parameter $key = $v is off the $g um grid"
        }
    }
    return $v
}

# A whole number in lo..hi.
proc hyaprim::check::integer {prim key v lo hi} {
    if {![string is integer -strict $v]} {
        error "$prim: parameter $key = '$v' is not a whole number ($lo to $hi)"
    }
    if {$v < $lo || $v > $hi} {
        error "$prim: parameter $key = $v is out of range ($lo to $hi)"
    }
    return $v
}

# One of CHOICES.
proc hyaprim::check::choice {prim key v choices} {
    if {$v ni $choices} {
        error "$prim: parameter $key = '$v' is not one of: [join $choices {, }]"
    }
    return $v
}

# A net name that SPICE and Magic labels both take.
proc hyaprim::check::net {prim key v} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $v]} {
        error "$prim: parameter $key = '$v' is not a net name (a letter, then letters, digits or _)"
    }
    return $v
}
