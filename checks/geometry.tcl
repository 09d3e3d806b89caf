# geometry: what a built cell holds, read from Magic's own extraction (.ext), not from the
# drawing code's bookkeeping. Used by the tests of every device primitive:
#   - each branch's finger count, finger width and length against its netlist;
#   - each branch's centroid against the reference branch's (common centroid);
#   - a resistor's segments (count, drawn length and width) and their series chain.
# Pure Tcl: runs in tclsh or Magic. Any line it cannot read is an error, never a skip.

namespace eval geometry {}

# The device lines of an .ext file with the scale they are read at: a list of
# {lineno line} and the length of one internal unit in um. A missing file, an unparsed scale
# line, a device before the scale line or no scale line at all is an error.
proc geometry::ext_lines {path} {
    if {![file readable $path]} {
        error "geometry: cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set unit ""
    set lines {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match "scale *" $line]} {
            if {[catch {lassign $line - r c lscale}] || ![string is double -strict $lscale] || $lscale <= 0} {
                error "geometry: $path line $n: scale line unparsed: $line"
            }
            # lscale is in units of 1e-8 m per internal unit (500000 -> 0.005 um).
            set unit [expr {$lscale * 1e-8}]
            continue
        }
        if {![string match "device *" $line]} continue
        if {$unit eq ""} {
            error "geometry: $path line $n: device before any scale line"
        }
        lappend lines [list $n $line]
    }
    if {$unit eq ""} {
        error "geometry: $path has no scale line"
    }
    return [list $lines $unit]
}

# Devices of an .ext file. Returns a list of dicts:
#   model x y w l gate sub terms   (x, y, w, l in um; terms: the other terminals' nets;
#   for a capacitor, gate is the top plate's net)
proc geometry::read_ext {path} {
    lassign [ext_lines $path] lines unit
    set devs {}
    foreach nl $lines {
        lassign $nl n line
        if {[catch {llength $line} len] || $len < 12} {
            error "geometry: $path line $n: device line unparsed: $line"
        }
        lassign $line - kind model x1 y1 x2 y2
        # Transistors, and capacitors (csubckt: the top plate stands where a gate would).
        if {$kind ni {msubckt mosfet subckt csubckt}} {
            error "geometry: $path line $n: device kind '$kind' unparsed"
        }
        foreach v [list $x1 $y1 $x2 $y2] {
            if {![string is integer -strict $v]} {
                error "geometry: $path line $n: device position '$v' unparsed"
            }
        }
        set rest [lrange $line 7 end]
        set params {}
        while {[llength $rest] && [regexp {^([a-z]+)=(.*)$} [lindex $rest 0] -> k v]} {
            dict set params $k $v
            set rest [lrange $rest 1 end]
        }
        foreach k {l w} {
            if {![dict exists $params $k] || ![string is double -strict [dict get $params $k]]} {
                error "geometry: $path line $n: device has no numeric $k"
            }
        }
        # Substrate node, then one triple (node length attributes) a terminal: gate first.
        if {([llength $rest] - 1) % 3 != 0 || [llength $rest] < 7} {
            error "geometry: $path line $n: terminals unparsed: $rest"
        }
        set sub [lindex $rest 0]
        set nodes {}
        foreach {node len attr} [lrange $rest 1 end] {
            if {![string is integer -strict $len]} {
                error "geometry: $path line $n: terminal length '$len' unparsed"
            }
            lappend nodes $node
        }
        lappend devs [dict create model $model \
            x [expr {$x1 * $unit}] y [expr {$y1 * $unit}] \
            w [expr {[dict get $params w] * $unit}] l [expr {[dict get $params l] * $unit}] \
            gate [lindex $nodes 0] sub $sub terms [lrange $nodes 1 end]]
    }
    if {![llength $devs]} {
        error "geometry: $path holds no device"
    }
    return $devs
}

# Group devices by branch: the terminal that is not SOURCE names the branch. A device with
# every terminal on SOURCE is a dummy. Returns a dict net -> {count w l xs ys gates}, with
# the key "dummy" for dummies; a device that touches SOURCE on no terminal is an error.
proc geometry::branches {devs source} {
    set out {}
    foreach d $devs {
        set terms [dict get $d terms]
        set others {}
        foreach t $terms { if {$t ne $source} { lappend others $t } }
        if {[llength $others] == 0 && [dict get $d gate] eq $source} {
            set net dummy
        } elseif {[llength $others] == 1 && [llength $terms] == 2} {
            set net [lindex $others 0]
        } else {
            error [format "geometry: device at (%.3f, %.3f) um has terminals {%s}, not one on %s" \
                [dict get $d x] [dict get $d y] $terms $source]
        }
        if {![dict exists $out $net]} {
            dict set out $net [dict create count 0 w {} l {} xs {} ys {} gates {}]
        }
        dict with out $net {
            incr count
            lappend w [dict get $d w]
            lappend l [dict get $d l]
            lappend xs [dict get $d x]
            lappend ys [dict get $d y]
            lappend gates [dict get $d gate]
        }
    }
    return $out
}

proc geometry::mean {xs} {
    if {![llength $xs]} { error "geometry: mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
}

# Centroid offset of every branch of BR (from branches) but "dummy" against branch REF.
# Returns {net offset} of the worst branch; an error when REF is missing or there is no
# other branch. TOL (um) is applied by the caller.
proc geometry::worst_centroid {br ref} {
    if {![dict exists $br $ref]} {
        error "geometry: reference branch $ref has no device"
    }
    set cx [mean [dict get $br $ref xs]]
    set cy [mean [dict get $br $ref ys]]
    set worst ""
    set wo -1.0
    dict for {net b} $br {
        if {$net eq $ref || $net eq "dummy"} continue
        set dx [expr {[mean [dict get $b xs]] - $cx}]
        set dy [expr {[mean [dict get $b ys]] - $cy}]
        set o [expr {hypot($dx, $dy)}]
        if {$o > $wo} { set wo $o; set worst $net }
    }
    if {$worst eq ""} {
        error "geometry: no branch besides $ref"
    }
    return [list $worst $wo]
}

# The centroid rule: the worst branch within TOL um of REF's centroid. Returns {net offset}
# (offset to 0.001 um), or an error naming the branch and its offset.
proc geometry::centroid_ok {br ref tol} {
    lassign [worst_centroid $br $ref] net off
    if {$off > $tol + 1e-9} {
        error [format "geometry: centroid of %s is %.3f um from %s's (limit %.3f um)" $net $off $ref $tol]
    }
    return [list $net [format %.3f $off]]
}

# Resistors of an .ext file (Magic's rsubckt devices, such as res_high_po). Returns a list of
# dicts: model x y l w sub terms   (x, y, l, w in um; l is the drawn body length, w the
# width of the terminal edges, the mean of the two; terms: the two end nets). Any other
# device, or a line it cannot read, is an error.
proc geometry::read_res {path} {
    lassign [ext_lines $path] lines unit
    set devs {}
    foreach nl $lines {
        lassign $nl n line
        if {[catch {llength $line} len] || $len < 8} {
            error "geometry: $path line $n: device line unparsed: $line"
        }
        lassign $line - kind model x1 y1
        if {$kind ne "rsubckt"} {
            error "geometry: $path line $n: device kind '$kind' is not a resistor (rsubckt)"
        }
        foreach v [list $x1 $y1] {
            if {![string is integer -strict $v]} {
                error "geometry: $path line $n: device position '$v' unparsed"
            }
        }
        set rest [lrange $line 7 end]
        set params {}
        while {[llength $rest] && [regexp {^([a-z]+)=(.*)$} [lindex $rest 0] -> k v]} {
            dict set params $k $v
            set rest [lrange $rest 1 end]
        }
        if {![dict exists $params l] || ![string is integer -strict [dict get $params l]]} {
            error "geometry: $path line $n: resistor has no whole l"
        }
        # Substrate node, the body's own node (length 0), then the two ends.
        if {[llength $rest] != 10} {
            error "geometry: $path line $n: terminals unparsed: $rest"
        }
        set sub [lindex $rest 0]
        set terms {}
        set edge 0
        foreach {node elen attr} [lrange $rest 4 end] {
            if {![string is integer -strict $elen]} {
                error "geometry: $path line $n: terminal length '$elen' unparsed"
            }
            lappend terms $node
            incr edge $elen
        }
        lappend devs [dict create model $model \
            x [expr {$x1 * $unit}] y [expr {$y1 * $unit}] \
            l [expr {[dict get $params l] * $unit}] w [expr {$edge / 2.0 * $unit}] \
            sub $sub terms $terms]
    }
    if {![llength $devs]} {
        error "geometry: $path holds no resistor"
    }
    return $devs
}

# The series chain of resistors DEVS from net A to net B, and the dummies (both ends on
# DUMMY). Returns a dict: chain (the devices in order from A), dummies (the rest). A device
# with one end on DUMMY, a branch, a chain that does not reach B, or a device off the chain
# is an error.
proc geometry::res_chain {devs a b dummy} {
    set dums {}
    set live {}
    foreach d $devs {
        lassign [dict get $d terms] t1 t2
        if {$t1 eq $dummy && $t2 eq $dummy} {
            lappend dums $d
        } elseif {$t1 eq $dummy || $t2 eq $dummy} {
            error [format "geometry: resistor at (%.3f, %.3f) um has one end on %s: {%s}" \
                [dict get $d x] [dict get $d y] $dummy [dict get $d terms]]
        } else {
            lappend live $d
        }
    }
    set chain {}
    set at $a
    while {$at ne $b} {
        set found {}
        foreach i [lsort -integer -decreasing [lsearch -all $live *]] {
            if {$at in [dict get [lindex $live $i] terms]} { lappend found $i }
        }
        if {[llength $found] == 0} {
            error "geometry: the chain from $a stops at $at after [llength $chain] resistor(s)"
        }
        if {[llength $found] > 1} {
            error "geometry: the chain from $a branches at $at ([llength $found] resistors)"
        }
        set i [lindex $found 0]
        set d [lindex $live $i]
        set live [lreplace $live $i $i]
        lappend chain $d
        lassign [dict get $d terms] t1 t2
        set at [expr {$t1 eq $at ? $t2 : $t1}]
    }
    if {[llength $live]} {
        error "geometry: [llength $live] resistor(s) off the chain from $a to $b"
    }
    return [dict create chain $chain dummies $dums]
}
