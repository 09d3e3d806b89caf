# guardring: every guard ring of a built flat cell is closed, and its contacts stand at most
# ring_pitch apart all round its centre line, corners included; every transistor lies inside
# a closed, unbroken ring of its body's tap, and every poly resistor inside a p-tap ring. Read from the saved .mag text, not from the
# drawing code.
#
# In Magic:  GUARDRING_CELLS="a.mag b.mag" magic -dnull -noconsole -rcfile RC checks/guardring.tcl
# prints one line a ring and one a transistor without a ring, and exits 0 only when every
# line is "ok" (ERROR and none are not). Unset, sourcing this file only defines the procs.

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
}

# Paint of a .mag file: dict unit (um per internal unit), paint (layer -> rects in internal
# units), subcells (0/1). Any line not of a form Magic writes is an error.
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
                if {[regexp "^rlabel \\S+ (s )?$i4 $int .+\$" $line]} continue
                if {[regexp "^flabel \\S+ (s )?$i4 $int \\S+ $int $int $int $int .+\$" $line]} continue
                if {[regexp {^port [0-9]+ \S+( \S+)*$} $line]} continue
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
    return [dict create unit [expr {0.01 * $num / $den}] paint $paint subcells $subcells]
}

# A layer this check reads: tap, tap contact or transistor.
proc guardring::watched {layer} {
    variable tap; variable cont; variable body; variable unknown
    return [expr {$layer in [concat {*}[dict values $tap] {*}[dict values $cont]] ||
                  [dict exists $body $layer] || $layer in $unknown}]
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
    for {set i 0} {$i < $n} {incr i} { dict set up $i $i }
    # Sweep in x: only rects that start before this one ends can touch it.
    set order [lsort -integer -index 0 -indices $rects]
    for {set a 0} {$a < $n} {incr a} {
        set i [lindex $order $a]
        set ri [lindex $rects $i]
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            set j [lindex $order $b]
            set rj [lindex $rects $j]
            if {[lindex $rj 0] > [lindex $ri 2]} break
            if {[touch $ri $rj]} {
                set ti [find up $i]; set tj [find up $j]
                if {$ti != $tj} { dict set up [expr {max($ti, $tj)}] [expr {min($ti, $tj)}] }
            }
        }
    }
    set groups {}
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [find up $i] $i }
    return [dict values $groups]
}

proc guardring::find {upvar i} {
    upvar 1 $upvar up
    while {[dict get $up $i] != $i} { set i [dict get $up $i] }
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

# Contact gaps of a closed ring, all round its centre line. BOX is the outer box, H the
# hole, CENTRES the contact centres; each stands on the loop where its strip crosses it. A
# gap past PITCH (um) is named by its side, or by the corners it goes round (a corner
# without a contact leaves a gap round it).
proc guardring::loop_gaps {box h centres u pitch} {
    lassign $box X1 Y1 X2 Y2
    lassign $h hx1 hy1 hx2 hy2
    set cl [expr {($X1 + $hx1) / 2.0}]; set cr [expr {($hx2 + $X2) / 2.0}]
    set cb [expr {($Y1 + $hy1) / 2.0}]; set ct [expr {($hy2 + $Y2) / 2.0}]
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
    if {![llength $ss]} { return [list "no contact"] }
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
        set m [format "%s: contact gap %.3f um from %s (pitch %.3f um)" $key [dict get $f worst] [dict get $f at] $pitch]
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

# One tap component of KIND: dict name state (ok/BROKEN) why hole.
proc guardring::ring {kind rects isc u pitch} {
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
    set centres {}
    foreach g [components $crects] {
        set cb {}
        foreach i $g { lappend cb [lindex $crects $i] }
        lassign [bbox $cb] a b c d
        lappend centres [list [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
    }
    set sg [loop_gaps $box $h $centres $u $pitch]
    if {[llength $sg]} { return [dict set r why [join $sg {; }]] }
    return [dict set r state ok]
}

# Lines for one cell, each starting "guardring ".
proc guardring::check_cell {path} {
    variable tap; variable cont; variable body; variable unknown
    set cell [file rootname [file tail $path]]
    if {[catch {read_mag $path} m]} { return [list "guardring ERROR $cell: $m"] }
    if {[dict get $m subcells]} { return [list "guardring ERROR $cell: has subcells; this check reads flat cells"] }
    set u [dict get $m unit]
    set paint [dict get $m paint]
    set pitch [hyaprim::rule ring_pitch]
    foreach t $unknown {
        if {[dict exists $paint $t]} { return [list "guardring ERROR $cell: holds $t, a device this check has no ring rule for"] }
    }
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
            set r [ring $kind $gr $gc $u $pitch]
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

lappend auto_path [file join $guardring::root hyaprim]
if {[info exists ::env(GUARDRING_CELLS)]} {
    if {[catch {package require hyaprim; guardring::main $::env(GUARDRING_CELLS)} rc]} {
        puts "guardring ERROR: $rc"
        set rc 2
    }
    exit $rc
}
package require hyaprim
