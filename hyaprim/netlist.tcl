# The SPICE writer that every primitive calls. A device is a dict with keys
# name, model, pins (list of nets in the model's order) and params (a dict, written in order).

namespace eval hyaprim::netlist {}

# The kit's model of a 5 V transistor of TYPE n or p.
proc hyaprim::netlist::mos_model {type} {
    switch -- $type {
        n { return sky130_fd_pr__nfet_g5v0d10v5 }
        p { return sky130_fd_pr__pfet_g5v0d10v5 }
        default { error "hyaprim::netlist::mos_model: type '$type' is not n or p" }
    }
}

# A transistor device: drain gate source body, w and l in um, m fingers in parallel.
proc hyaprim::netlist::mos {name type d g s b w l m} {
    return [dict create name $name model [mos_model $type] pins [list $d $g $s $b] \
                params [dict create w $w l $l m $m]]
}

# The .subckt text of CELL with PORTS and DEVICES.
proc hyaprim::netlist::subckt {cell ports devices {comment ""}} {
    set out ""
    if {$comment ne ""} {
        foreach line [split $comment \n] { append out "* $line\n" }
    }
    append out ".subckt $cell [join $ports { }]\n"
    foreach d $devices {
        set line "X[dict get $d name] [join [dict get $d pins] { }] [dict get $d model]"
        dict for {k v} [dict get $d params] { append line " $k=$v" }
        append out "$line\n"
    }
    append out ".ends $cell\n"
    return $out
}
