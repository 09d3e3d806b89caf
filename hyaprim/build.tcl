# hyaprim::build: make one cell of a primitive, as the kit's device generators do:
# check, draw into a new cell, label the ports, save the .mag, write the .spice.

namespace eval hyaprim {}

# Check only, outside Magic too: PARAMS (a few overrides) over the primitive's defaults,
# checked; or the primitive's error.
proc hyaprim::checked {prim params} {
    if {[info commands ::hyaprim::${prim}::check] eq ""} {
        error "hyaprim: no primitive named '$prim'"
    }
    if {[catch {dict size $params}]} {
        error "$prim: parameters are not a dict: '$params'"
    }
    return [::hyaprim::${prim}::check [dict merge [::hyaprim::${prim}::defaults] $params]]
}

# Build CELL of primitive PRIM into DIR/mag/CELL.mag and DIR/spice/CELL.spice.
# Runs in Magic. Nothing is drawn when the check fails.
proc hyaprim::build {prim cell params {dir build}} {
    set p [checked $prim $params]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "hyaprim::build: cell name '$cell' is not a name"
    }
    file mkdir [file join $dir mag] [file join $dir spice]
    if {[lsearch [cellname list allcells] $cell] >= 0} {
        cellname delete $cell
    }
    cellname create $cell
    load $cell
    select top cell
    set res [::hyaprim::${prim}::draw $p]
    set i 1
    foreach pt [dict get $res ports] {
        lassign $pt name layer bx
        hyaprim::draw::label_port $name $layer $bx $i
        incr i
    }
    select clear
    save [file join $dir mag $cell.mag]
    set fh [open [file join $dir spice $cell.spice] w]
    puts -nonewline $fh [::hyaprim::${prim}::netlist $cell $p]
    close $fh
    return $res
}
