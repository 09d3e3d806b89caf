# Guard-ring geometry check

namespace eval guardring {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Tap and tap-contact types of each ring kind, MV and LV names.
    variable tap  {ptap {mvpsubdiff psubdiff} ntap {mvnsubdiff nsubdiff}}
    variable cont {ptap {mvpsubdiffcont psubdiffcont} ntap {mvnsubdiffcont nsubdiffcont}}
    # Transistor types and the ring kind of their body; the p+ and xhigh poly resistors sit
    # on the substrate in a p-tap ring (the polyres primitive draws one).
    variable body {
        mvnmos ptap mvnnmos ptap mvnmosesd ptap nmos ptap nmoslvt ptap nnmos ptap
        scnmos ptap npd ptap npass ptap nsonos ptap
        mvpmos ntap mvpmosesd ntap pmos ntap pmoslvt ntap pmosmvt ntap pmoshvt ntap
        scpmos ntap scpmoshvt ntap ppu ntap
        ppolyres ptap xpolyres ptap
    }
    # Devices whose ring this check does not know: refused, never passed.
    variable unknown {varactor mvvaractor varactorhvt sramnvar srampvar}
    # Magic writes a contact as its own type, with no li or metal1 under it in the file.
    variable li {locali viali}
    variable m1 {metal1 viali via1}
    variable mcon viali
    # Body port names: the first that the cell has as a port is the one every ring carries.
    # A poly resistor cell has both, and its B is a resistor end. A cell with neither port is
    # read as a flattened block. Each of its rings must carry the label INSTANCE.BODY, or
    # INSTANCE.B for an instance without INSTANCE.BODY, plain or port, of the instance whose
    # other labels lie inside the ring.
    variable body_ports {BODY B}
}

# A .mag file: dict unit (um per internal unit), paint (layer -> rects in internal units),
# labels (each a dict text layer rect port), subcells (0/1). Any line not of a form Magic
# writes is an error.
proc guardring::read_mag {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    if {[lindex $lines 0] ne "magic"} {
        error "line 1 is not 'magic': not a .mag file"
    }
    set int {-?[0-9]+}
    set i4 "$int $int $int $int"
    set tech ""; set num 1; set den 1
    set sect ""; set ended 0; set subcells 0
    set paint {}
    set labels {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set bad "line $n unparsed: '$line'"
        if {$ended} { error "line $n after << end >>: '$line'" }
        if {[regexp {^<< ([A-Za-z0-9_]+) >>$} $line -> sect]} {
            if {$sect eq "end"} { set ended 1 }
            continue
        }
        if {$sect eq ""} {
            if {[regexp {^tech (\S+)$} $line -> tech]} continue
            if {[regexp {^magscale ([0-9]+) ([0-9]+)$} $line -> num den] && $num > 0 && $den > 0} continue
            if {[regexp {^timestamp [0-9]+$} $line]} continue
            error $bad
        }
        switch -- $sect {
            labels {
                set ri "^rlabel (\\S+) (?:s )?($int) ($int) ($int) ($int) $int (.+)\$"
                set fi "^flabel (\\S+) (?:s )?($int) ($int) ($int) ($int) $int \\S+ $int $int $int $int (.+)\$"
                if {[regexp $ri $line -> layer x1 y1 x2 y2 text] || [regexp $fi $line -> layer x1 y1 x2 y2 text]} {
                    if {$x2 < $x1 || $y2 < $y1} { error "line $n: inverted label '$line'" }
                    lappend labels [dict create text $text layer $layer rect [list $x1 $y1 $x2 $y2] port 0]
                    continue
                }
                if {[regexp {^port [0-9]+ \S+( \S+)*$} $line]} {
                    if {![llength $labels]} { error "line $n: port line with no label before it" }
                    lset labels end [dict replace [lindex $labels end] port 1]
                    continue
                }
                error $bad
            }
            properties {
                if {[regexp {^string \S+( .*)?$} $line]} continue
                error $bad
            }
        }
        if {[regexp "^rect ($int) ($int) ($int) ($int)\$" $line -> x1 y1 x2 y2]} {
            if {$x2 <= $x1 || $y2 <= $y1} { error "line $n: empty rect '$line'" }
            dict lappend paint $sect [list $x1 $y1 $x2 $y2]
            continue
        }
        if {[regexp "^tri $i4 \\S+\$" $line]} {
            if {[watched $sect]} { error "line $n: non-Manhattan $sect, which this check cannot read" }
            continue
        }
        if {[regexp {^use \S+ .*$} $line]} { set subcells 1; continue }
        if {[regexp "^(timestamp $int|transform $int $int $int $int $int $int|box $i4|array $int $int $int $int $int $int)\$" $line]} continue
        error $bad
    }
    if {!$ended} { error "no << end >> line: file cut short" }
    if {![string match sky130* $tech]} {
        error "tech '$tech' is not sky130: its unit is not known"
    }
    # sky130 lambda is 0.01 um; magscale N D makes the internal unit N/D of it.
    return [dict create unit [expr {0.01 * $num / $den}] paint $paint labels $labels subcells $subcells]
}

# A layer this check reads: tap, tap contact, li, metal1, n-well or transistor.
proc guardring::watched {layer} {
    variable tap; variable cont; variable body; variable unknown; variable li; variable m1
    return [expr {$layer in [concat {*}[dict values $tap] {*}[dict values $cont] $li $m1 nwell] ||
                  [dict exists $body $layer] || $layer in $unknown}]
}

# Rects of every layer in LAYERS.
proc guardring::gather {paint layers} {
    set out {}
    foreach t $layers {
        if {[dict exists $paint $t]} { lappend out {*}[dict get $paint $t] }
    }
    return $out
}

# Rects A and B share an edge segment or overlap (a shared corner only is apart).
proc guardring::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set xo [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set yo [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($xo >= 0 && $yo > 0) || ($xo > 0 && $yo >= 0)}]
}

# Connected groups of RECTS: a list of index lists, in order of each group's first rect.
proc guardring::components {rects} {
    set n [llength $rects]
    set up {}
    for {set i 0} {$i < $n} {incr i} { lappend up $i }
    # Rects that touch share a bucket of a coarse grid (edges on a bucket line in both), so
    # only rects within one bucket are compared; a sweep in x alone is quadratic in a column.
    set size 256
    set i 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        for {set kx [expr {$x1 / $size}]} {$kx <= $x2 / $size} {incr kx} {
            for {set ky [expr {$y1 / $size}]} {$ky <= $y2 / $size} {incr ky} {
                lappend cell($kx,$ky) $i
            }
        }
        incr i
    }
    foreach key [array names cell] {
        set members $cell($key)
        set m [llength $members]
        for {set a 0} {$a < $m} {incr a} {
            set i [lindex $members $a]
            set ri [lindex $rects $i]
            for {set b [expr {$a + 1}]} {$b < $m} {incr b} {
                set j [lindex $members $b]
                if {![touch $ri [lindex $rects $j]]} continue
                set ti [find up $i]; set tj [find up $j]
                if {$ti < $tj} { lset up $tj $ti } elseif {$tj < $ti} { lset up $ti $tj }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find up $i] $i }
    return [dict values $groups]
}

# Root of I in the list UPVAR of parents, shortening the path on the way.
proc guardring::find {upvar i} {
    upvar 1 $upvar up
    while {[set p [lindex $up $i]] != $i} {
        set g [lindex $up $p]
        lset up $i $g
        set i $g
    }
    return $i
}

proc guardring::bbox {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Area that RECTS enclose, on a grid cut at every rect edge. The outside floods in from the
# border through 8 neighbours, so a ring closed at a corner point only stays open.
# Returns {} (open), "many" (not one rectangle), or the hole {x1 y1 x2 y2}.
# Also sets GAPVAR to the first cell of the bbox, off the hole, that no rect covers.
proc guardring::hole {rects gapvar} {
    upvar 1 $gapvar gap
    set gap ""
    set xs {}; set ys {}
    foreach r $rects { lassign $r a b c d; lappend xs $a $c; lappend ys $b $d }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set cov {}
    foreach r $rects {
        lassign $r a b c d
        for {set i [lsearch -sorted -integer $xs $a]} {[lindex $xs $i] < $c} {incr i} {
            for {set j [lsearch -sorted -integer $ys $b]} {[lindex $ys $j] < $d} {incr j} {
                dict set cov $i,$j 1
            }
        }
    }
    set out [dict create -1,-1 1]
    set todo {{-1 -1}}
    while {[llength $todo]} {
        set next {}
        foreach c $todo {
            lassign $c i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set a [expr {$i + $di}]; set b [expr {$j + $dj}]
                if {$a < -1 || $b < -1 || $a > $nx || $b > $ny} continue
                if {[dict exists $out $a,$b] || [dict exists $cov $a,$b]} continue
                dict set out $a,$b 1
                lappend next [list $a $b]
            }
        }
        set todo $next
    }
    set in {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![dict exists $cov $i,$j] && ![dict exists $out $i,$j]} { lappend in [list $i $j] }
        }
    }
    if {![llength $in]} { return {} }
    set is [lsort -integer [lsearch -all -inline -index 0 -subindices $in *]]
    set js [lsort -integer [lsearch -all -inline -index 1 -subindices $in *]]
    set i0 [lindex $is 0]; set i1 [lindex $is end]; set j0 [lindex $js 0]; set j1 [lindex $js end]
    if {[llength $in] != ($i1 - $i0 + 1) * ($j1 - $j0 + 1)} { return many }
    for {set i 0} {$i < $nx && $gap eq ""} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {($i < $i0 || $i > $i1 || $j < $j0 || $j > $j1) && ![dict exists $cov $i,$j]} {
                set gap [list [lindex $xs $i] [lindex $ys $j]]
                break
            }
        }
    }
    return [list [lindex $xs $i0] [lindex $ys $j0] [lindex $xs [expr {$i1 + 1}]] [lindex $ys [expr {$j1 + 1}]]]
}

# Where the outline of an open ring's bbox is not covered: a list of messages.
proc guardring::edge_gaps {rects u} {
    lassign [bbox $rects] X1 Y1 X2 Y2
    set out {}
    # edge, axis along it, rect index on the edge, span indices, edge coordinate, ends.
    foreach {edge ax k i0 i1 at lo hi} [list bottom x 1 0 2 $Y1 $X1 $X2  top x 3 0 2 $Y2 $X1 $X2 \
                                             left y 0 1 3 $X1 $Y1 $Y2  right y 2 1 3 $X2 $Y1 $Y2] {
        set spans {}
        foreach r $rects {
            if {[lindex $r $k] == $at} { lappend spans [list [lindex $r $i0] [lindex $r $i1]] }
        }
        lappend spans [list $hi $hi]
        set p $lo
        foreach s [lsort -integer -index 0 $spans] {
            lassign $s a b
            if {$a > $p} {
                lappend out [format "%s edge not covered from %s=%.3f to %s=%.3f um" \
                    $edge $ax [expr {$p * $u}] $ax [expr {$a * $u}]]
            }
            set p [expr {max($p, $b)}]
        }
    }
    return $out
}

# Centre line of a ring {left bottom right top}: midway between the outer box and the hole.
proc guardring::centre {box h} {
    lassign $box X1 Y1 X2 Y2
    lassign $h hx1 hy1 hx2 hy2
    return [list [expr {($X1 + $hx1) / 2.0}] [expr {($Y1 + $hy1) / 2.0}] \
                 [expr {($hx2 + $X2) / 2.0}] [expr {($hy2 + $Y2) / 2.0}]]
}

# Contact gaps of a closed ring, all round its centre line. BOX is the outer box, H the
# hole, CENTRES the centres of the contacts of kind WHAT; each stands on the loop where its
# strip crosses it. A gap past PITCH (um) is named by its side, or by the corners it goes
# round (a corner without a contact leaves a gap round it).
proc guardring::loop_gaps {box h centres u pitch {what contact}} {
    lassign $h hx1 hy1 hx2 hy2
    lassign [centre $box $h] cl cb cr ct
    set lx [expr {$cr - $cl}]; set ly [expr {$ct - $cb}]
    set per [expr {2 * ($lx + $ly)}]
    # Loop position s: bottom left to right, right side up, top right to left, left down.
    set ss {}
    foreach c $centres {
        lassign $c x0 y0
        set x [expr {min(max($x0, $cl), $cr)}]; set y [expr {min(max($y0, $cb), $ct)}]
        if {$y0 <= $hy1} {
            lappend ss [expr {$x - $cl}]
        } elseif {$y0 >= $hy2} {
            lappend ss [expr {$lx + $ly + $cr - $x}]
        } elseif {$x0 >= $hx2} {
            lappend ss [expr {$lx + $y - $cb}]
        } else {
            lappend ss [expr {2 * $lx + $ly + $ct - $y}]
        }
    }
    if {![llength $ss]} { return [list "no $what"] }
    set ss [lsort -real $ss]
    lappend ss [expr {[lindex $ss 0] + $per}]
    set corners {}
    foreach k [list 0 $per] {
        lappend corners $k lower-left [expr {$k + $lx}] lower-right \
            [expr {$k + $lx + $ly}] upper-right [expr {$k + 2 * $lx + $ly}] upper-left
    }
    set found {}
    for {set i 1} {$i < [llength $ss]} {incr i} {
        set a [lindex $ss $i-1]; set b [lindex $ss $i]
        set g [expr {($b - $a) * $u}]
        if {$g <= $pitch + 1e-6} continue
        set round {}
        foreach {s name} $corners { if {$s > $a + 1e-9 && $s < $b - 1e-9} { lappend round $name } }
        lassign [loop_point $a $lx $ly $cl $cb] xa ya
        lassign [loop_point $b $lx $ly $cl $cb] xb yb
        if {[llength $round]} {
            set key "[join $round {, }] corner[expr {[llength $round] > 1 ? "s" : ""}]"
            set at [format "(%.3f, %.3f) to (%.3f, %.3f) um" [expr {$xa * $u}] [expr {$ya * $u}] [expr {$xb * $u}] [expr {$yb * $u}]]
        } else {
            set m [expr {fmod(($a + $b) / 2.0, $per)}]
            set side [expr {$m < $lx ? "bottom" : $m < $lx + $ly ? "right" : $m < 2 * $lx + $ly ? "top" : "left"}]
            set key "$side side"
            lassign [expr {$side in {bottom top} ? [list x $xa $xb] : [list y $ya $yb]}] ax p q
            set at [format "%s=%.3f to %s=%.3f um" $ax [expr {min($p, $q) * $u}] $ax [expr {max($p, $q) * $u}]]
        }
        if {![dict exists $found $key]} { dict set found $key [dict create worst -1 at "" past 0] }
        if {$g > [dict get $found $key worst]} {
            dict set found $key worst $g
            dict set found $key at $at
        }
        dict set found $key past [expr {[dict get $found $key past] + 1}]
    }
    set out {}
    dict for {key f} $found {
        set m [format "%s: %s gap %.3f um from %s (pitch %.3f um)" $key $what [dict get $f worst] [dict get $f at] $pitch]
        if {[dict get $f past] > 1} { append m ", [dict get $f past] gaps past it" }
        lappend out $m
    }
    return $out
}

# Point {x y} at loop position S (see loop_gaps).
proc guardring::loop_point {s lx ly cl cb} {
    set s [expr {fmod($s, 2 * ($lx + $ly))}]
    if {$s <= $lx} { return [list [expr {$cl + $s}] $cb] }
    if {$s <= $lx + $ly} { return [list [expr {$cl + $lx}] [expr {$cb + $s - $lx}]] }
    if {$s <= 2 * $lx + $ly} { return [list [expr {$cl + 2 * $lx + $ly - $s}] [expr {$cb + $ly}]] }
    return [list $cl [expr {$cb + 2 * ($lx + $ly) - $s}]]
}

# Centres of the contacts that RECTS make, a connected group each.
proc guardring::centres {rects} {
    set out {}
    foreach g [components $rects] {
        set cb {}
        foreach i $g { lappend cb [lindex $rects $i] }
        lassign [bbox $cb] a b c d
        lappend out [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
    }
    return $out
}

# Spans of LO..HI that SPANS leave open, in order.
proc guardring::open_spans {spans lo hi} {
    set out {}
    set p $lo
    foreach s [lsort -real -index 0 $spans] {
        lassign $s a b
        if {$a > $p} { lappend out [list $p [expr {min($a, $hi)}]] }
        set p [expr {max($p, $b)}]
        if {$p >= $hi} break
    }
    if {$p < $hi} { lappend out [list $p $hi] }
    return $out
}

# Where RECTS of LAYER leave the ring's centre line open: a message a side. A point of the
# line counts as covered only with paint on both sides of it, so a rect that merely meets
# the line is no cover.
proc guardring::strip_gaps {layer rects box h u} {
    lassign [centre $box $h] cl cb cr ct
    set out {}
    foreach {side ax at lo hi} [list bottom x $cb $cl $cr  right y $cr $cb $ct \
                                      top x $ct $cl $cr  left y $cl $cb $ct] {
        lassign [expr {$ax eq "x" ? {0 2 1 3} : {1 3 0 2}}] a1 a2 c1 c2
        set below {}; set above {}
        foreach r $rects {
            set p [lindex $r $c1]; set q [lindex $r $c2]
            if {$p > $at || $q < $at} continue
            set s [list [lindex $r $a1] [lindex $r $a2]]
            if {$p < $at} { lappend below $s }
            if {$q > $at} { lappend above $s }
        }
        set covered [open_spans [concat [open_spans $below $lo $hi] [open_spans $above $lo $hi]] $lo $hi]
        set gaps [open_spans $covered $lo $hi]
        if {![llength $gaps]} continue
        set p [expr {[lindex $gaps 0 0] * $u}]; set q [expr {[lindex $gaps end 1] * $u}]
        if {[llength $gaps] == 1} {
            lappend out [format "%s: %s side not covered from %s=%.3f to %s=%.3f um" $layer $side $ax $p $ax $q]
        } else {
            lappend out [format "%s: %s side not covered in %d gaps from %s=%.3f to %s=%.3f um" \
                $layer $side [llength $gaps] $ax $p $ax $q]
        }
    }
    return $out
}

# A point {x y} of BOX that no rect of RECTS covers, or "" when they cover it all. A box of
# no width or no height is a line or a point, covered where it lies on paint.
proc guardring::uncovered {box rects} {
    lassign $box x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    set in {}
    foreach r $rects {
        lassign $r a b c d
        if {$c < $x1 || $a > $x2 || $d < $y1 || $b > $y2} continue
        lappend in $r
        foreach v [list $a $c] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
        foreach v [list $b $d] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {max([llength $xs] - 1, 1)}]; set ny [expr {max([llength $ys] - 1, 1)}]
    set cov {}
    foreach r $in {
        lassign $r a b c d
        lassign [cells $xs $a $c] i0 i1
        lassign [cells $ys $b $d] j0 j1
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} { dict set cov $i,$j 1 }
        }
    }
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            if {![dict exists $cov $i,$j]} { return [list [lindex $xs $i] [lindex $ys $j]] }
        }
    }
    return ""
}

# First and last cell of the cuts CS (sorted) that LO..HI covers; one cut is one cell.
proc guardring::cells {cs lo hi} {
    if {[llength $cs] == 1} { return {0 0} }
    set i [lsearch -bisect -integer $cs $lo]
    if {$i < 0 || [lindex $cs $i] < $lo} { incr i }
    set j [expr {[lsearch -bisect -integer $cs $hi] - 1}]
    return [list $i [expr {min($j, [llength $cs] - 2)}]]
}

# Rects A and B overlap in area: the overlap box, else "".
proc guardring::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1)}]; set y1 [expr {max($ay1, $by1)}]
    set x2 [expr {min($ax2, $bx2)}]; set y2 [expr {min($ay2, $by2)}]
    if {$x2 <= $x1 || $y2 <= $y1} { return "" }
    return [list $x1 $y1 $x2 $y2]
}

# Rect R meets the centre line CL (left bottom right top) of a ring.
proc guardring::on_line {r cl} {
    lassign $r a b c d
    lassign $cl l bo ri t
    if {$c < $l || $a > $ri || $d < $bo || $b > $t} { return 0 }
    return [expr {$a <= $l || $c >= $ri || $b <= $bo || $d >= $t}]
}

# One tap component of KIND: dict name state (ok/BROKEN) why hole. CELL holds the cell's
# paint, labels, body port and body labels, for the wiring, well and port of a closed ring.
proc guardring::ring {kind rects isc u pitch cell} {
    set box [bbox $rects]
    set name [format "%s@%.3f,%.3f" $kind [expr {[lindex $box 0] * $u}] [expr {[lindex $box 1] * $u}]]
    set r [dict create name $name state BROKEN why "" hole {}]
    set h [hole $rects gap]
    if {$h eq ""} {
        set why "open: no enclosed area"
        set eg [edge_gaps $rects $u]
        if {[llength $eg]} { append why "; [join $eg {; }]" } else {
            append why [format "; a %.3f x %.3f um strip" [expr {([lindex $box 2] - [lindex $box 0]) * $u}] [expr {([lindex $box 3] - [lindex $box 1]) * $u}]]
        }
        return [dict set r why $why]
    }
    if {$h eq "many"} { return [dict set r why "enclosed area is not one rectangle"] }
    if {$gap ne ""} {
        return [dict set r why [format "not a full frame: no tap at (%.3f, %.3f) um inside its outer box" \
            [expr {[lindex $gap 0] * $u}] [expr {[lindex $gap 1] * $u}]]]
    }
    dict set r hole $h
    set crects {}
    foreach x $rects c $isc { if {$c} { lappend crects $x } }
    set faults [loop_gaps $box $h [centres $crects] $u $pitch]
    lappend faults {*}[wiring $kind $rects $box $h $u $pitch $cell]
    if {[llength $faults]} { return [dict set r why [join $faults {; }]] }
    return [dict set r state ok]
}

# Body labels of a flattened block, one an instance (see body_ports).
proc guardring::subcell_bodies {labels} {
    variable body_ports
    set found {}
    foreach l $labels {
        if {[regexp {^(.+)\.(BODY|B)$} [dict get $l text] -> inst name]} { dict lappend found $inst $name }
    }
    set out {}
    dict for {inst names} $found {
        foreach n $body_ports { if {$n in $names} { lappend out $inst.$n; break } }
    }
    return $out
}

# Faults of a closed ring's li and metal1 loops, its mcons, its well and its body port.
proc guardring::wiring {kind rects box h u pitch cell} {
    variable li; variable m1; variable mcon; variable cont; variable body_ports
    set paint [dict get $cell paint]
    set out {}

    # li and metal1 loops on the centre line
    set lr [gather $paint [concat $li {*}[dict values $cont]]]
    lappend out {*}[strip_gaps li $lr $box $h $u]
    lappend out {*}[strip_gaps metal1 [gather $paint $m1] $box $h $u]

    # mcons all round, at the contact pitch
    lassign $box X1 Y1 X2 Y2
    lassign $h hx1 hy1 hx2 hy2
    set mr {}
    foreach r [gather $paint $mcon] {
        lassign $r a b c d
        set x [expr {($a + $c) / 2.0}]; set y [expr {($b + $d) / 2.0}]
        if {$x < $X1 || $x > $X2 || $y < $Y1 || $y > $Y2} continue
        if {$x > $hx1 && $x < $hx2 && $y > $hy1 && $y < $hy2} continue
        lappend mr $r
    }
    lappend out {*}[loop_gaps $box $h [centres $mr] $u $pitch mcon]

    # n-tap in n-well, p-tap out of it
    set well [gather $paint nwell]
    if {$kind eq "ntap"} {
        set p [uncovered $box $well]
        if {$p ne ""} {
            lappend out [format "not in n-well: no n-well at (%.3f, %.3f) um" [expr {[lindex $p 0] * $u}] [expr {[lindex $p 1] * $u}]]
        }
    } else {
        set o ""
        foreach r $rects {
            foreach w $well { set o [overlap $r $w]; if {$o ne ""} break }
            if {$o ne ""} break
        }
        if {$o ne ""} {
            lassign $o a b c d
            lappend out [format "in n-well from (%.3f, %.3f) to (%.3f, %.3f) um" \
                [expr {$a * $u}] [expr {$b * $u}] [expr {$c * $u}] [expr {$d * $u}]]
        }
    }

    # body port on the ring's metal1
    set port [dict get $cell port]
    set bodies [dict get $cell bodies]
    if {![llength $bodies]} {
        lappend out "no body port: the cell has no port [join $body_ports { or }] and no label INSTANCE.[join $body_ports { or INSTANCE.}]"
        return $out
    }
    set cl [centre $box $h]
    set m1r {}
    foreach r [gather $paint $m1] {
        lassign $r a b c d
        if {[overlap $r $box] eq "" || ($a >= $hx1 && $b >= $hy1 && $c <= $hx2 && $d <= $hy2)} continue
        lappend m1r $r
    }
    set ringm1 {}
    foreach g [components $m1r] {
        set on 0
        foreach i $g { if {[on_line [lindex $m1r $i] $cl]} { set on 1; break } }
        if {$on} { foreach i $g { lappend ringm1 [lindex $m1r $i] } }
    }
    # In a flattened block the ring's label must be the body of the instance it surrounds: the
    # one whose other labels lie inside the ring.
    if {$port eq ""} {
        set inside {}
        foreach l [dict get $cell labels] {
            lassign [dict get $l rect] a b c d
            set x [expr {($a + $c) / 2.0}]; set y [expr {($b + $d) / 2.0}]
            if {$x <= $hx1 || $x >= $hx2 || $y <= $hy1 || $y >= $hy2} continue
            if {[regexp {^(.+)\.[^.]+$} [dict get $l text] -> inst]} { dict set inside $inst 1 }
        }
        set held {}
        foreach b $bodies {
            if {[dict exists $inside [regsub {\.[^.]+$} $b {}]]} { lappend held $b }
        }
        set all [llength $bodies]
        set bodies $held
    }
    set first ""
    foreach l [dict get $cell labels] {
        if {[dict get $l text] ni $bodies || ($port ne "" && ![dict get $l port])} continue
        if {[dict get $l layer] eq "metal1" && [uncovered [dict get $l rect] $ringm1] eq ""} { return $out }
        if {$first eq ""} { set first $l }
    }
    if {$port eq ""} {
        lappend out "no subcell body label on the ring's metal1 (the block has $all, each INSTANCE.[join $body_ports { or INSTANCE.}])"
        return $out
    }
    lassign [dict get $first rect] a b c d
    lappend out [format "port %s is not on the ring's metal1: its label on %s at (%.3f, %.3f) to (%.3f, %.3f) um" \
        $port [dict get $first layer] [expr {$a * $u}] [expr {$b * $u}] [expr {$c * $u}] [expr {$d * $u}]]
    return $out
}

# Lines for one cell, each starting "guardring ".
proc guardring::check_cell {path} {
    variable tap; variable cont; variable body; variable unknown; variable body_ports
    set cell [file rootname [file tail $path]]
    if {[catch {read_mag $path} m]} { return [list "guardring ERROR $cell: $m"] }
    if {[dict get $m subcells]} { return [list "guardring ERROR $cell: has subcells; this check reads flat cells"] }
    set u [dict get $m unit]
    set paint [dict get $m paint]
    set pitch [hyaprim::rule ring_pitch]
    foreach t $unknown {
        if {[dict exists $paint $t]} { return [list "guardring ERROR $cell: holds $t, a device this check has no ring rule for"] }
    }
    set ports {}
    foreach l [dict get $m labels] { if {[dict get $l port]} { lappend ports [dict get $l text] } }
    set port ""
    foreach n $body_ports { if {$n in $ports} { set port $n; break } }
    set bodies [expr {$port ne "" ? [list $port] : [subcell_bodies [dict get $m labels]]}]
    set cellinfo [dict create paint $paint labels [dict get $m labels] port $port bodies $bodies]
    set lines {}
    set rings {}
    foreach kind {ptap ntap} {
        set rects {}; set isc {}
        foreach t [dict get $tap $kind] {
            if {[dict exists $paint $t]} { foreach r [dict get $paint $t] { lappend rects $r; lappend isc 0 } }
        }
        foreach t [dict get $cont $kind] {
            if {[dict exists $paint $t]} { foreach r [dict get $paint $t] { lappend rects $r; lappend isc 1 } }
        }
        foreach g [components $rects] {
            set gr {}; set gc {}
            foreach i $g { lappend gr [lindex $rects $i]; lappend gc [lindex $isc $i] }
            set r [ring $kind $gr $gc $u $pitch $cellinfo]
            dict set r kind $kind
            lappend rings $r
            if {[dict get $r state] eq "ok"} {
                lappend lines "guardring ok $cell [dict get $r name]"
            } else {
                lappend lines "guardring BROKEN $cell [dict get $r name]: [dict get $r why]"
            }
        }
    }
    set nfet 0
    dict for {t kind} $body {
        if {![dict exists $paint $t]} continue
        set rects [dict get $paint $t]
        foreach g [components $rects] {
            incr nfet
            set fr {}
            foreach i $g { lappend fr [lindex $rects $i] }
            lassign [bbox $fr] a b c d
            set inside 0
            foreach r $rings {
                if {[dict get $r kind] ne $kind || [dict get $r state] ne "ok"} continue
                lassign [dict get $r hole] h1 h2 h3 h4
                if {$a >= $h1 && $b >= $h2 && $c <= $h3 && $d <= $h4} { set inside 1; break }
            }
            if {!$inside} {
                lappend lines [format "guardring UNRINGED %s: %s at (%.3f, %.3f) um has no closed %s ring around it" \
                    $cell $t [expr {$a * $u}] [expr {$b * $u}] $kind]
            }
        }
    }
    if {!$nfet && ![llength $rings]} { return [list "guardring none $cell: no transistor, no ring"] }
    return $lines
}

# A cell is fine when it has lines and each is "ok".
proc guardring::fine {lines} {
    if {![llength $lines]} { return 0 }
    foreach l $lines { if {![string match "guardring ok *" $l]} { return 0 } }
    return 1
}

# Check every path of PATHS, print the lines; 0 when all cells are fine, else 1.
proc guardring::main {paths} {
    if {![llength $paths]} {
        puts "guardring ERROR: GUARDRING_CELLS names no cell"
        return 1
    }
    set rc 0
    foreach p $paths {
        set cell [file rootname [file tail $p]]
        if {[catch {check_cell $p} lines]} { set lines [list "guardring ERROR $cell: check failed: $lines"] }
        foreach l $lines { puts $l }
        if {![fine $lines]} { set rc 1 }
    }
    return $rc
}

# Run as GUARDRING_CELLS="a.mag b.mag" magic -dnull -noconsole -rcfile RC checks/guardring.tcl.
# With GUARDRING_CELLS unset, sourcing this file only defines the procs.
lappend auto_path [file join $guardring::root hyaprim]
if {[info exists ::env(GUARDRING_CELLS)]} {
    if {[catch {package require hyaprim; guardring::main $::env(GUARDRING_CELLS)} rc]} {
        puts "guardring ERROR: $rc"
        set rc 2
    }
    exit $rc
}
package require hyaprim
