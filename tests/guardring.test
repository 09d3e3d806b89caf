# Guard-ring check tests

# Sourced with GUARDRING_CELLS unset, so that it only defines its procs.
if {[info exists ::env(GUARDRING_CELLS)]} {
    set gr_env $::env(GUARDRING_CELLS)
    unset ::env(GUARDRING_CELLS)
}
source [file join $::hp_root checks guardring.tcl]
if {[info exists gr_env]} { set ::env(GUARDRING_CELLS) $gr_env }

set grdir [file join $::hp_root build tests guardring]
set grcases [file join $::hp_root tests cases]
file mkdir $grdir

# A new, empty edit cell NAME; saved as grdir/NAME.mag (save names the cell after its file).
proc gr_fresh {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} { cellname delete $name }
    cellname create $name
    load $name
    select top cell
}
proc gr_save {name} {
    select clear
    save [file join $::grdir $name.mag]
    return [file join $::grdir $name.mag]
}

# A ring drawn by hand into the edit cell: tap frame ring_w wide on the centre line
# (cx1, cy1)-(cx2, cy2), 0.17 um contacts every PITCH from the lower-left corner, bottom and
# top corner to corner, left and right between, an mcon on each, li and metal1 strips on
# the centre line, and port B on the bottom (else the top) metal1. Sides in SKIP are left
# out whole; DROP lists {side index} tap contacts left out, and NOMCON mcons left out.
proc gr_hand_ring {kind cx1 cy1 cx2 cy2 pitch {skip {}} {drop {}} {nomcon {}}} {
    set R hyaprim::rule
    set h [expr {[$R ring_w] / 2.0}]
    set c [expr {[$R licon] / 2.0}]
    set l2 [expr {[$R li_w] / 2.0}]; set le [expr {$c + [$R li_over_licon]}]
    set m2 [expr {[$R ring_m1_w] / 2.0}]; set me [expr {$c + [$R m1_over_mcon_dir]}]
    set tap [expr {$kind eq "ptap" ? "mvpsd" : "mvnsd"}]
    set tc  [expr {$kind eq "ptap" ? "mvpsc" : "mvnsc"}]
    set port {}
    foreach side {bottom top left right} {
        if {$side in $skip} continue
        set pts {}
        switch $side {
            bottom - top {
                set y [expr {$side eq "bottom" ? $cy1 : $cy2}]
                hyaprim::draw::rect $tap [expr {$cx1 - $h}] [expr {$y - $h}] [expr {$cx2 + $h}] [expr {$y + $h}]
                hyaprim::draw::rect locali [expr {$cx1 - $le}] [expr {$y - $l2}] [expr {$cx2 + $le}] [expr {$y + $l2}]
                set m1 [hyaprim::draw::rect metal1 [expr {$cx1 - $me}] [expr {$y - $m2}] [expr {$cx2 + $me}] [expr {$y + $m2}]]
                if {![llength $port]} { set port $m1 }
                for {set x $cx1} {$x <= $cx2 + 1e-9} {set x [expr {$x + $pitch}]} { lappend pts $x $y }
            }
            left - right {
                set x [expr {$side eq "left" ? $cx1 : $cx2}]
                hyaprim::draw::rect $tap [expr {$x - $h}] [expr {$cy1 + $h}] [expr {$x + $h}] [expr {$cy2 - $h}]
                hyaprim::draw::rect locali [expr {$x - $l2}] [expr {$cy1 - $le}] [expr {$x + $l2}] [expr {$cy2 + $le}]
                hyaprim::draw::rect metal1 [expr {$x - $m2}] [expr {$cy1 - $me}] [expr {$x + $m2}] [expr {$cy2 + $me}]
                for {set y [expr {$cy1 + $pitch}]} {$y < $cy2 - 1e-9} {set y [expr {$y + $pitch}]} { lappend pts $x $y }
            }
        }
        set i 0
        foreach {x y} $pts {
            set sq [list [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]
            if {[list $side $i] ni $drop} { hyaprim::draw::rect $tc {*}$sq }
            if {[list $side $i] ni $nomcon} { hyaprim::draw::rect mcon {*}$sq }
            incr i
        }
    }
    if {[llength $port]} { hyaprim::draw::label_port B metal1 $port 1 }
}

# A 1 x 2 um diffusion of TYPE (n or p) at (x, y) crossed by a 0.5 um poly: one transistor.
proc gr_fet {type x y} {
    hyaprim::draw::rect [expr {$type eq "n" ? "mvndiff" : "mvpdiff"}] $x $y [expr {$x + 1}] [expr {$y + 2}]
    hyaprim::draw::rect poly [expr {$x - 0.13}] [expr {$y + 0.75}] [expr {$x + 1.13}] [expr {$y + 1.25}]
}

# The primitive's ring into the edit cell, around BOX, with port B on its metal1.
proc gr_ring {kind box} {
    set r [hyaprim::guardring::draw [dict create kind $kind box $box width [hyaprim::rule ring_w] net B]]
    hyaprim::draw::label_port B metal1 [lindex [dict get $r ports] 0 2] 1
    return $r
}

# Count of the lines that begin "guardring STATE ".
proc gr_count {lines state} {
    return [llength [lsearch -all $lines "guardring $state *"]]
}

# Intact rings, from the primitive.
test guardring-ptap-intact "an intact ptap ring from the primitive is ok" -body {
    hyaprim::build guardring gr_ptap {kind ptap box {0 0 5 5}} $grdir
    set l [guardring::check_cell [file join $grdir mag gr_ptap.mag]]
    list [llength $l] [string match "guardring ok gr_ptap ptap@*" [lindex $l 0]] [guardring::fine $l]
} -result {1 1 1}
test guardring-ntap-intact "an intact ntap ring from the primitive is ok" -body {
    hyaprim::build guardring gr_ntap {kind ntap box {0 0 3 2}} $grdir
    set l [guardring::check_cell [file join $grdir mag gr_ntap.mag]]
    list [llength $l] [string match "guardring ok gr_ntap ntap@*" [lindex $l 0]] [guardring::fine $l]
} -result {1 1 1}

# The built mirrors: with parameter ring 1 every transistor is ringed and every ring is ok;
# without it (ring 0, or a mirror with no ring parameter) the transistors are UNRINGED.
source [file join $::hp_root cells prims.tcl]
foreach {cell prim params} $hyaprim_cells {
    if {$prim ne "mirror"} continue
    set p [hyaprim::checked $prim $params]
    set want [expr {[dict exists $p ring] && [dict get $p ring] eq "1" ? "ringed" : "unringed"}]
    test guardring-$cell "$cell: built layout is $want, as its parameters say" -body {
        set l [guardring::check_cell [file join $::hp_root build mag $cell.mag]]
        if {[guardring::fine $l]} {
            set got ringed
        } elseif {[gr_count $l UNRINGED] && ![gr_count $l ERROR]} {
            set got unringed
        } else {
            set got $l
        }
        set got
    } -result $want
}

# One side's taps (diffusion and contacts) left out: the ring is open.
test guardring-no-top-side "a ring without its top side is BROKEN, open at the top" -body {
    gr_fresh gr_no_top
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 top
    set l [guardring::check_cell [gr_save gr_no_top]]
    list [llength $l] [string match "guardring BROKEN gr_no_top ptap@*: open: no enclosed area; top edge not covered from x=0.205 to x=2.675 um" [lindex $l 0]]
} -result {1 1}
test guardring-no-left-side "a ring without its left side is BROKEN, open at the left" -body {
    gr_fresh gr_no_left
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 left
    set l [guardring::check_cell [gr_save gr_no_left]]
    list [llength $l] [string match "guardring BROKEN gr_no_left ptap@*: open: no enclosed area; left edge not covered from y=0.205 to y=2.675 um" [lindex $l 0]]
} -result {1 1}
test guardring-primitive-top-erased "the primitive's ring with its top tap row erased is BROKEN" -body {
    gr_fresh gr_erased
    set r [gr_ring ntap {0 0 3 2}]
    lassign [dict get $r outer] x1 y1 x2 y2
    lassign [dict get $r inner] - - - iy2
    box ${x1}um ${iy2}um ${x2}um ${y2}um
    erase mvnsd
    erase mvnsc
    set l [guardring::check_cell [gr_save gr_erased]]
    list [llength $l] [string match "guardring BROKEN gr_erased ntap@*: open: no enclosed area; top edge not covered*" [lindex $l 0]]
} -result {1 1}

test guardring-corner-point "a ring closed at a corner point only is BROKEN, open there" -body {
    gr_fresh gr_point
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 top
    hyaprim::draw::rect mvpsd -0.205 2.675 2.675 3.085
    lindex [guardring::check_cell [gr_save gr_point]] 0
} -result {guardring BROKEN gr_point ptap@-0.205,-0.205: open: no enclosed area; top edge not covered from x=2.675 to x=3.085 um; right edge not covered from y=2.675 to y=3.085 um}
test guardring-cross-bar "a tap bar across the ring leaves two holes: BROKEN" -body {
    gr_fresh gr_cross
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    hyaprim::draw::rect mvpsd 0 1.3 2.88 1.6
    guardring::check_cell [gr_save gr_cross]
} -result {{guardring BROKEN gr_cross ptap@-0.205,-0.205: enclosed area is not one rectangle}}
test guardring-tab "a tap tab outside the ring: its sides are not known, BROKEN" -body {
    gr_fresh gr_tab
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    hyaprim::draw::rect mvpsd 3.085 1 3.5 1.5
    guardring::check_cell [gr_save gr_tab]
} -result {{guardring BROKEN gr_tab ptap@-0.205,-0.205: not a full frame: no tap at (3.085, -0.205) um inside its outer box}}

# Contact pitch: 0.360 um is the limit.
test guardring-pitch-360 "contacts at 0.360 um all round are ok" -body {
    gr_fresh gr_pitch360
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    guardring::check_cell [gr_save gr_pitch360]
} -result {{guardring ok gr_pitch360 ptap@-0.205,-0.205}}
test guardring-pitch-365 "contacts at 0.365 um are past the pitch on every side" -body {
    gr_fresh gr_pitch365
    gr_hand_ring ptap 0 0 2.92 2.92 0.365
    set l [guardring::check_cell [gr_save gr_pitch365]]
    set m [lindex $l 0]
    list [llength $l] [string match "guardring BROKEN gr_pitch365 ptap@-0.205,-0.205: *" $m] \
        [regexp -all {side: contact gap 0\.365 um from [xy]=[0-9.]+ to [xy]=[0-9.]+ um \(pitch 0\.360 um\), 8 gaps past it} $m]
} -result {1 1 4}
test guardring-one-contact-missing "one top contact left out leaves a 0.720 um gap" -body {
    gr_fresh gr_gap
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {} {{top 4}}
    guardring::check_cell [gr_save gr_gap]
} -result {{guardring BROKEN gr_gap ptap@-0.205,-0.205: top side: contact gap 0.720 um from x=1.080 to x=1.800 um (pitch 0.360 um)}}
test guardring-corner-missing "the lower-left corner contact left out leaves a 0.720 um gap round it" -body {
    gr_fresh gr_corner
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {} {{bottom 0}}
    guardring::check_cell [gr_save gr_corner]
} -result {{guardring BROKEN gr_corner ptap@-0.205,-0.205: lower-left corner: contact gap 0.720 um from (0.000, 0.360) to (0.360, 0.000) um (pitch 0.360 um)}}
test guardring-top-contacts-missing "tap all round but no contact on the top side: a 3.600 um gap" -body {
    gr_fresh gr_top_bare
    set drop {}
    for {set i 0} {$i <= 8} {incr i} { lappend drop [list top $i] }
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {} $drop
    guardring::check_cell [gr_save gr_top_bare]
} -result {{guardring BROKEN gr_top_bare ptap@-0.205,-0.205: upper-right, upper-left corners: contact gap 3.600 um from (2.880, 2.520) to (0.000, 2.520) um (pitch 0.360 um)}}
test guardring-no-contacts "tap all round and no contact at all" -body {
    gr_fresh gr_bare
    set drop {}
    foreach side {bottom top} { for {set i 0} {$i <= 8} {incr i} { lappend drop [list $side $i] } }
    foreach side {left right} { for {set i 0} {$i < 7} {incr i} { lappend drop [list $side $i] } }
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {} $drop
    guardring::check_cell [gr_save gr_bare]
} -result {{guardring BROKEN gr_bare ptap@-0.205,-0.205: no contact}}

# Two rings, one broken: the cell fails whichever ring the check reads first.
proc gr_two_rings {name broken_first} {
    gr_fresh $name
    set bad  {{} {{top 4}}}
    set good {{} {}}
    lassign [expr {$broken_first ? [list $bad $good] : [list $good $bad]}] a b
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {*}$a
    gr_hand_ring ptap 5 0 7.88 2.88 0.36 {*}$b
    return [guardring::check_cell [gr_save $name]]
}
test guardring-two-broken-first "two rings, the broken one read first: BROKEN, the other ok" -body {
    set l [gr_two_rings gr_two_a 1]
    list [gr_count $l BROKEN] [gr_count $l ok] [guardring::fine $l] \
        [lsearch -all $l "guardring BROKEN gr_two_a ptap@-0.205,-0.205: top side*"]
} -result {1 1 0 0}
test guardring-two-broken-second "two rings, the broken one read second: BROKEN, the other ok" -body {
    set l [gr_two_rings gr_two_b 0]
    list [gr_count $l BROKEN] [gr_count $l ok] [guardring::fine $l] \
        [lsearch -all $l "guardring BROKEN gr_two_b ptap@4.795,-0.205: top side*"]
} -result {1 1 0 1}

# Transistors and their body's ring.
test guardring-fet-no-ring "a transistor with no ring is UNRINGED" -body {
    gr_fresh gr_fet_bare
    gr_fet n 0 0
    guardring::check_cell [gr_save gr_fet_bare]
} -result {{guardring UNRINGED gr_fet_bare: mvnmos at (0.000, 0.750) um has no closed ptap ring around it}}
test guardring-nmos-in-ntap "an NMOS inside an ntap ring is UNRINGED" -body {
    gr_fresh gr_nmos_ntap
    gr_fet n 0 0
    gr_ring ntap {-0.5 -0.5 1.5 2.5}
    set l [guardring::check_cell [gr_save gr_nmos_ntap]]
    list [gr_count $l ok] [lsearch -inline $l "guardring UNRINGED *"]
} -result {1 {guardring UNRINGED gr_nmos_ntap: mvnmos at (0.000, 0.750) um has no closed ptap ring around it}}
test guardring-nmos-in-ptap "an NMOS inside a ptap ring is ok" -body {
    gr_fresh gr_nmos_ptap
    gr_fet n 0 0
    gr_ring ptap {-0.5 -0.5 1.5 2.5}
    set l [guardring::check_cell [gr_save gr_nmos_ptap]]
    list [llength $l] [guardring::fine $l]
} -result {1 1}
test guardring-pmos-in-ntap "a PMOS inside an ntap ring is ok" -body {
    gr_fresh gr_pmos_ntap
    gr_fet p 0 0
    gr_ring ntap {-0.5 -0.5 1.5 2.5}
    set l [guardring::check_cell [gr_save gr_pmos_ntap]]
    list [llength $l] [guardring::fine $l]
} -result {1 1}
test guardring-nmos-in-broken-ptap "an NMOS inside a broken ptap ring is UNRINGED too" -body {
    gr_fresh gr_nmos_broken
    gr_fet n 0.5 0.5
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {} {{top 4}}
    set l [guardring::check_cell [gr_save gr_nmos_broken]]
    list [gr_count $l BROKEN] [gr_count $l UNRINGED] [guardring::fine $l]
} -result {1 1 0}
test guardring-fet-outside-ring "an NMOS beside a closed ptap ring is UNRINGED" -body {
    gr_fresh gr_nmos_beside
    gr_fet n 4 0
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    set l [guardring::check_cell [gr_save gr_nmos_beside]]
    list [gr_count $l ok] [gr_count $l UNRINGED]
} -result {1 1}
test guardring-res-outside-ring "a poly resistor beside a closed ptap ring is UNRINGED" -body {
    gr_fresh gr_res_beside
    hyaprim::draw::rect ppolyres 4 0 4.35 2
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    set l [guardring::check_cell [gr_save gr_res_beside]]
    list [gr_count $l ok] [lsearch -inline $l "guardring UNRINGED *"]
} -result {1 {guardring UNRINGED gr_res_beside: ppolyres at (4.000, 0.000) um has no closed ptap ring around it}}
test guardring-res-in-ntap "a poly resistor inside an ntap ring is UNRINGED" -body {
    gr_fresh gr_res_ntap
    hyaprim::draw::rect ppolyres 0.5 0.5 0.85 2
    gr_ring ntap {-0.5 -0.5 1.5 2.5}
    set l [guardring::check_cell [gr_save gr_res_ntap]]
    gr_count $l UNRINGED
} -result 1
test guardring-res-in-ptap "a poly resistor inside a ptap ring is ok" -body {
    gr_fresh gr_res_ptap
    hyaprim::draw::rect ppolyres 0.5 0.5 0.85 2
    gr_ring ptap {-0.5 -0.5 1.5 2.5}
    set l [guardring::check_cell [gr_save gr_res_ptap]]
    list [llength $l] [guardring::fine $l]
} -result {1 1}

# Every clean built ringed cell: one ring, ok.
source [file join $::hp_root tests ringdamage.tcl]
set fh [open [file join $::hp_root build ring_cells.txt]]
set gr_ringed [split [string trim [read $fh]] \n]
close $fh
foreach cell $gr_ringed {
    test guardring-built-$cell "$cell as built: one ring, ok" -body {
        set l [guardring::check_cell [file join $::hp_root build mag $cell.mag]]
        list [llength $l] [guardring::fine $l]
    } -result {1 1}
}

# Built cell CELL changed by SCRIPT (given mag, the parsed cell, and f, its ring's frame; it
# returns the changed mag), saved as NAME.mag and checked.
proc gr_damaged {cell name script} {
    set mag [ringdamage::parse [file join $::hp_root build mag $cell.mag]]
    set mag [apply [list {mag f} $script] $mag [ringdamage::frame $mag]]
    return [guardring::check_cell [ringdamage::write $mag [file join $::grdir $name.mag]]]
}
# The first line of LINES that is not about a transistor.
proc gr_ring_line {lines} {
    return [lindex [lsearch -all -inline -not $lines "guardring UNRINGED *"] 0]
}

# A side's metal1 strip deleted: the side reaches metal1 only through li.
test guardring-n10-bottom-metal1 "hp_pair_n10 without its bottom metal1: BROKEN, and port B is off the ring" -body {
    set m [gr_ring_line [gr_damaged hp_pair_n10 gr_n10_metal1_bottom {
        ringdamage::delete $mag [dict get $f sides bottom] metal1
    }]]
    list [string match "guardring BROKEN gr_n10_metal1_bottom ptap@*" $m] \
        [string match "*metal1: bottom side not covered in * gaps*" $m] \
        [string match "*port B is not on the ring's metal1: its label on metal1 at*" $m]
} -result {1 1 1}
test guardring-p40-right-metal1 "hp_pair_p40 without its right metal1: BROKEN" -body {
    gr_ring_line [gr_damaged hp_pair_p40 gr_p40_metal1_right {
        ringdamage::delete $mag [dict get $f sides right] metal1
    }]
} -match glob -result {guardring BROKEN gr_p40_metal1_right ntap@*metal1: right side not covered in * gaps from y=*}
test guardring-p40-top-metal1 "hp_pair_p40 without its top metal1: BROKEN" -body {
    gr_ring_line [gr_damaged hp_pair_p40 gr_p40_metal1_top {
        ringdamage::delete $mag [dict get $f sides top] metal1
    }]
} -match glob -result {guardring BROKEN gr_p40_metal1_top ntap@*metal1: top side not covered in * gaps from x=*}
test guardring-n4x1-left-metal1 "hp_fet_n4x1 without its left metal1: BROKEN" -body {
    gr_ring_line [gr_damaged hp_fet_n4x1 gr_n4x1_metal1_left {
        ringdamage::delete $mag [dict get $f sides left] metal1
    }]
} -match glob -result {guardring BROKEN gr_n4x1_metal1_left ptap@*metal1: left side not covered in * gaps from y=*}

# An li strip deleted under intact metal1, with every contact and mcon left standing: each
# contact still reaches metal1 through its own mcon, but loses its li enclosure (li.5), and
# the ring is no longer the ring drawn. Held BROKEN, as a metal1 strip is.
test guardring-li-strip "hp_mirror_n14 without its bottom li: BROKEN on li only" -body {
    set m [gr_ring_line [gr_damaged hp_mirror_n14 gr_n14_li_bottom {
        ringdamage::delete $mag [dict get $f sides bottom] locali
    }]]
    list [string match "guardring BROKEN gr_n14_li_bottom ptap@*: li: bottom side not covered in * gaps*" $m] \
        [string match "*metal1*" $m] [string match "*mcon*" $m]
} -result {1 0 0}
test guardring-li-cut "an li strip cut one grid step across: BROKEN there" -body {
    gr_fresh gr_li_cut
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    hyaprim::draw::clear locali 1.25 2.7 1.255 3.0
    guardring::check_cell [gr_save gr_li_cut]
} -result {{guardring BROKEN gr_li_cut ptap@-0.205,-0.205: li: top side not covered from x=1.250 to x=1.255 um}}
# A strip counts only where it has paint on both sides of the centre line.
test guardring-li-to-line "li narrowed to end on the centre line: BROKEN" -body {
    gr_fresh gr_li_line
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    hyaprim::draw::clear locali 1.2 2.88 1.3 3.0
    guardring::check_cell [gr_save gr_li_line]
} -result {{guardring BROKEN gr_li_line ptap@-0.205,-0.205: li: top side not covered from x=1.200 to x=1.300 um}}
test guardring-li-past-line "li narrowed to end one grid step past the centre line: ok" -body {
    gr_fresh gr_li_past
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    hyaprim::draw::clear locali 1.2 2.885 1.3 3.0
    guardring::check_cell [gr_save gr_li_past]
} -result {{guardring ok gr_li_past ptap@-0.205,-0.205}}

# mcons: at the contact pitch all round.
test guardring-mcon-missing "one top mcon left out leaves a 0.720 um mcon gap" -body {
    gr_fresh gr_mcon_gap
    gr_hand_ring ptap 0 0 2.88 2.88 0.36 {} {} {{top 4}}
    guardring::check_cell [gr_save gr_mcon_gap]
} -result {{guardring BROKEN gr_mcon_gap ptap@-0.205,-0.205: top side: mcon gap 0.720 um from x=1.080 to x=1.800 um (pitch 0.360 um)}}
test guardring-mcon-side "hp_fet_n1x2 with the mcons of its top side erased: BROKEN" -body {
    gr_ring_line [gr_damaged hp_fet_n1x2 gr_n1x2_mcon_top {
        ringdamage::erase $mag [dict get $f sides top] mcon
    }]
} -match glob -result {guardring BROKEN gr_n1x2_mcon_top ptap@*: upper-right, upper-left corners: mcon gap * um from *}

# The tap type flipped: n-tap needs n-well under it all, p-tap none.
test guardring-flip-ptap "hp_pair_n10 with its ring drawn n-tap: the ring is BROKEN, out of n-well" -body {
    gr_ring_line [gr_damaged hp_pair_n10 gr_n10_flip { ringdamage::flip $mag }]
} -result {guardring BROKEN gr_n10_flip ntap@-0.915,-2.805: not in n-well: no n-well at (-0.915, -2.805) um}
test guardring-flip-ntap "hp_fet_p2x2 with its ring drawn p-tap: the ring is BROKEN, in n-well" -body {
    gr_ring_line [gr_damaged hp_fet_p2x2 gr_p2x2_flip { ringdamage::flip $mag }]
} -match glob -result {guardring BROKEN gr_p2x2_flip ptap@*: in n-well from (*) to (*) um}
test guardring-ptap-well-abut "n-well abutting a ptap ring's outer edge: ok" -body {
    gr_fresh gr_well_abut
    set r [gr_ring ptap {0 0 3 2}]
    lassign [dict get $r outer] x1 y1 x2 y2
    hyaprim::draw::rect nwell $x2 $y1 [expr {$x2 + 1}] $y2
    guardring::check_cell [gr_save gr_well_abut]
} -match glob -result {{guardring ok gr_well_abut ptap@*}}
test guardring-ptap-well-over "n-well one grid step over a ptap ring: BROKEN" -body {
    gr_fresh gr_well_over
    set r [gr_ring ptap {0 0 3 2}]
    lassign [dict get $r outer] x1 y1 x2 y2
    hyaprim::draw::rect nwell [expr {$x2 - 0.005}] $y1 [expr {$x2 + 1}] $y2
    lindex [guardring::check_cell [gr_save gr_well_over]] 0
} -match glob -result {guardring BROKEN gr_well_over ptap@*: in n-well from (*) to (*) um}
test guardring-ntap-well-edge "n-well ending on an ntap ring's outer edge: ok" -body {
    gr_fresh gr_well_edge
    set r [gr_ring ntap {0 0 3 2}]
    lassign [dict get $r outer] x1 y1 x2 y2
    hyaprim::draw::clear nwell $x2 [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
    guardring::check_cell [gr_save gr_well_edge]
} -match glob -result {{guardring ok gr_well_edge ntap@*}}
test guardring-ntap-well-short "n-well one grid step short of an ntap ring: BROKEN" -body {
    gr_fresh gr_well_short
    set r [gr_ring ntap {0 0 3 2}]
    lassign [dict get $r outer] x1 y1 x2 y2
    hyaprim::draw::clear nwell [expr {$x2 - 0.005}] [expr {$y1 - 1}] [expr {$x2 + 1}] [expr {$y2 + 1}]
    lindex [guardring::check_cell [gr_save gr_well_short]] 0
} -match glob -result {guardring BROKEN gr_well_short ntap@*: not in n-well: no n-well at (*) um}

# The body port: a port label wholly on the ring's metal1.
proc gr_port_case {name layer grow} {
    gr_fresh $name
    set r [hyaprim::guardring::draw [dict create kind ptap box {0 0 3 2} width [hyaprim::rule ring_w] net B]]
    set bx [lindex [dict get $r ports] 0 2]
    if {$layer ne ""} {
        lassign $bx x1 y1 x2 y2
        hyaprim::draw::label_port B $layer [list $x1 $y1 [expr {$x2 + $grow}] $y2] 1
    }
    return [guardring::check_cell [gr_save $name]]
}
test guardring-port-on "port B on the ring's metal1 strip: ok" -body {
    gr_port_case gr_port_on metal1 0
} -match glob -result {{guardring ok gr_port_on ptap@*}}
# Magic's label command trims a label to its paint, so this one is a patch of the text.
test guardring-port-long "port B label one grid step longer than the strip: BROKEN" -body {
    gr_ring_line [gr_damaged hp_fet_n1x2 gr_port_long {
        set labels [dict get $mag text labels]
        set i [lsearch -glob $labels "rlabel metal1 * B"]
        lassign [lindex $labels $i] - - x1 y1 x2 y2
        lset labels $i "rlabel metal1 $x1 $y1 [expr {$x2 + 1}] $y2 0 B"
        dict set mag text labels $labels
        return $mag
    }]
} -match glob -result {guardring BROKEN gr_port_long ptap@*: port B is not on the ring's metal1: its label on metal1 at (-0.805, -2.110) to (11.010, -1.820) um}
test guardring-port-metal2 "port B on metal2 over the strip: BROKEN" -body {
    gr_port_case gr_port_m2 metal2 0
} -match glob -result {{guardring BROKEN gr_port_m2 ptap@*: port B is not on the ring's metal1: its label on metal2 at *}}
test guardring-port-none "no body port at all: BROKEN" -body {
    gr_port_case gr_port_none "" 0
} -match glob -result {{guardring BROKEN gr_port_none ptap@*: no body port: the cell has no port BODY or B and no label INSTANCE.BODY or INSTANCE.B}}
test guardring-port-island "port B on metal1 inside the ring, not joined to it: BROKEN" -body {
    gr_fresh gr_port_island
    set r [hyaprim::guardring::draw [dict create kind ptap box {0 0 3 2} width [hyaprim::rule ring_w] net B]]
    hyaprim::draw::label_port B metal1 [hyaprim::draw::rect metal1 1 1 2 1.5] 1
    guardring::check_cell [gr_save gr_port_island]
} -match glob -result {{guardring BROKEN gr_port_island ptap@*: port B is not on the ring's metal1: its label on metal1 at (1.000, 1.000) to (2.000, 1.500) um}}
test guardring-res-no-body "a resistor cell without its BODY label: its B, a resistor end, is not the ring's port" -body {
    gr_ring_line [gr_damaged hp_res_1p41_5k gr_res_no_body {
        set out {}; set skip 0
        foreach line [dict get $mag text labels] {
            if {[string match "rlabel * BODY" $line]} { set skip 1; continue }
            if {$skip} { set skip 0; continue }
            lappend out $line
        }
        dict set mag text labels $out
        return $mag
    }]
} -match glob -result {guardring BROKEN gr_res_no_body ptap@*: port B is not on the ring's metal1: its label on metal1 at (*) um}

# The flattened OTA, written by make layout with build/ring_ota.txt, which names it and
# every subcell of the OTA drawn with a ring. Its rings carry the subcells' body labels.
set gr_flat [file join $::hp_root build mag hp_ota_flat.mag]
proc gr_ota_ringed {} {
    set fh [open [file join $::hp_root build ring_ota.txt]]
    set cells [split [string trim [read $fh]] \n]
    close $fh
    if {"hp_ota_flat" ni $cells} { error "build/ring_ota.txt does not name hp_ota_flat" }
    return [lsearch -all -inline -not -exact $cells hp_ota_flat]
}
test guardring-ota-flat "the flattened OTA: one ring a ringed subcell, all ok, every device ringed" -body {
    set subs [gr_ota_ringed]
    set l [guardring::check_cell $gr_flat]
    set layers [dict keys [dict get [guardring::read_mag $gr_flat] paint]]
    list [expr {[llength $subs] > 0}] [expr {[gr_count $l ok] == [llength $subs]}] [gr_count $l UNRINGED] \
        [guardring::fine $l] [lsort [lsearch -all -inline -regexp $layers {^(mv[np]mos|ppolyres)$}]]
} -result {1 1 0 1 {mvnmos mvpmos ppolyres}}
test guardring-ota-flat-current "the flat copy is not older than hp_ota.mag, which the check refuses" -body {
    set top [file join $::hp_root build mag hp_ota.mag]
    list [expr {[file mtime $gr_flat] >= [file mtime $top]}] [guardring::check_cell $top]
} -result {1 {{guardring ERROR hp_ota: has subcells; this check reads flat cells}}}
test guardring-ota-subcells "each ringed subcell of the OTA as built: one ring, ok" -body {
    set subs [gr_ota_ringed]
    set bad {}
    foreach cell $subs {
        set l [guardring::check_cell [file join $::hp_root build mag $cell.mag]]
        if {[llength $l] != 1 || ![guardring::fine $l]} { lappend bad $l }
    }
    list [expr {[llength $subs] > 0}] $bad
} -result {1 {}}

# The flattened OTA changed by SCRIPT (given mag, the parsed text; it returns the changed
# mag), saved as NAME.mag and checked.
proc gr_flat_damaged {name script} {
    set mag [ringdamage::parse $::gr_flat]
    set mag [apply [list mag $script] $mag]
    return [guardring::check_cell [ringdamage::write $mag [file join $::grdir $name.mag]]]
}
# MAG with its label TEXT replaced by the lines in ARGS, or removed.
proc gr_relabel {mag text args} {
    set labels [dict get $mag text labels]
    set i [lsearch -exact [lmap line $labels { lindex $line end }] $text]
    if {$i < 0} { error "the flattened OTA has no label $text" }
    dict set mag text labels [lreplace $labels $i $i {*}$args]
    return $mag
}
# Label TEXT of MAG as {layer x1 y1 x2 y2}.
proc gr_label_at {mag text} {
    foreach line [dict get $mag text labels] {
        if {[lindex $line end] eq $text} { return [lrange $line 1 5] }
    }
    error "the flattened OTA has no label $text"
}
# Ring frame of subcell hp_ota_NAME in the flattened OTA, with its unit: ringdamage's frame of
# the subcell, moved by its instance's transform in hp_ota.mag.
proc gr_ota_frame {name} {
    set sub [ringdamage::parse [file join $::hp_root build mag hp_ota_$name.mag]]
    set u [dict get $sub unit]
    set fh [open $::gr_flat]; set head [read $fh 200]; close $fh
    if {![regexp {\nmagscale (\d+) (\d+)\n} $head -> n d] || 0.01 * $n / $d != $u} {
        error "hp_ota_$name and the flat copy differ in unit"
    }
    set f [ringdamage::frame $sub]
    set fh [open [file join $::hp_root build mag hp_ota.mag]]; set lines [split [read $fh] \n]; close $fh
    set i [lsearch -regexp $lines "^use hp_ota_$name +hp_ota_${name}_0\$"]
    if {$i < 0} { error "hp_ota.mag has no instance hp_ota_${name}_0" }
    set tr [lsearch -inline -start $i $lines "transform *"]
    lassign [lrange $tr 1 end] a b dx d e dy
    if {"$a $b $d $e" ne "1 0 0 1"} { error "hp_ota_${name}_0 is not placed unrotated: $tr" }
    set by [list $dx $dy $dx $dy]
    dict set f outer [lmap v [dict get $f outer] o $by { expr {$v + $o} }]
    foreach side {bottom top left right} {
        dict set f sides $side [lmap v [dict get $f sides $side] o $by { expr {$v + $o} }]
    }
    return [dict set f unit $u]
}
# Name the check gives the ring of FRAME, of KIND.
proc gr_ring_name {kind f} {
    lassign [dict get $f outer] x1 y1
    set u [dict get $f unit]
    return [format "%s@%.3f,%.3f" $kind [expr {$x1 * $u}] [expr {$y1 * $u}]]
}
# Lines of L other than "ok" and UNRINGED, with cell NAME and the ring of FRAME (of KIND)
# written RING.
proc gr_faults {l name kind f} {
    set out {}
    foreach line $l {
        if {![string match "guardring ok *" $line] && ![string match "guardring UNRINGED *" $line]} {
            lappend out [string map [list "$name [gr_ring_name $kind $f]" RING] $line]
        }
    }
    return $out
}

test guardring-ota-flat-copy "the flattened OTA's text written back unchanged: every ring ok" -body {
    guardring::fine [gr_flat_damaged gr_flat_copy { return $mag }]
} -result 1

# The body label of a flattened block's ring: INSTANCE.BODY, else INSTANCE.B, on its metal1.
test guardring-ota-no-body "the flattened OTA without hp_ota_m6_0.B: M6's ring is BROKEN" -body {
    set l [gr_flat_damaged gr_flat_no_m6_b { gr_relabel $mag hp_ota_m6_0.B }]
    list [gr_faults $l gr_flat_no_m6_b ptap [gr_ota_frame m6]] [expr {[gr_count $l ok] == [llength [gr_ota_ringed]] - 1}]
} -match glob -result {{{guardring BROKEN RING: no subcell body label on the ring's metal1 (the block has *, each INSTANCE.BODY or INSTANCE.B)}} 1}
test guardring-ota-res-no-body "without hp_ota_rz_0.BODY, Rz's ring does not pass on hp_ota_rz_0.B, a resistor end" -body {
    set l [gr_flat_damaged gr_flat_no_rz_body { gr_relabel $mag hp_ota_rz_0.BODY }]
    gr_faults $l gr_flat_no_rz_body ptap [gr_ota_frame rz]
} -match glob -result {{guardring BROKEN RING: no subcell body label on the ring's metal1 *}}
test guardring-ota-body-metal2 "hp_ota_m6_0.B moved to metal2 over the strip: BROKEN" -body {
    set l [gr_flat_damaged gr_flat_m6_b_m2 {
        lassign [gr_label_at $mag hp_ota_m6_0.B] - x1 y1 x2 y2
        gr_relabel $mag hp_ota_m6_0.B "rlabel metal2 $x1 $y1 $x2 $y2 0 hp_ota_m6_0.B"
    }]
    gr_faults $l gr_flat_m6_b_m2 ptap [gr_ota_frame m6]
} -match glob -result {{guardring BROKEN RING: no subcell body label on the ring's metal1 *}}
test guardring-ota-body-long "hp_ota_m6_0.B one grid step longer than the strip: BROKEN" -body {
    set l [gr_flat_damaged gr_flat_m6_b_long {
        lassign [gr_label_at $mag hp_ota_m6_0.B] layer x1 y1 x2 y2
        gr_relabel $mag hp_ota_m6_0.B "rlabel $layer $x1 $y1 [expr {$x2 + 1}] $y2 0 hp_ota_m6_0.B"
    }]
    gr_faults $l gr_flat_m6_b_long ptap [gr_ota_frame m6]
} -match glob -result {{guardring BROKEN RING: no subcell body label on the ring's metal1 *}}
test guardring-ota-body-plain-b "hp_ota_m6_0.B renamed B, a plain label: BROKEN" -body {
    set l [gr_flat_damaged gr_flat_m6_plain_b {
        lassign [gr_label_at $mag hp_ota_m6_0.B] layer x1 y1 x2 y2
        gr_relabel $mag hp_ota_m6_0.B "rlabel $layer $x1 $y1 $x2 $y2 0 B"
    }]
    gr_faults $l gr_flat_m6_plain_b ptap [gr_ota_frame m6]
} -match glob -result {{guardring BROKEN RING: no subcell body label on the ring's metal1 *}}
test guardring-ota-body-port-b "a port B of the block's own on M6's ring: read as one cell, every other ring BROKEN" -body {
    set l [gr_flat_damaged gr_flat_port_b {
        lassign [gr_label_at $mag hp_ota_m6_0.B] layer x1 y1 x2 y2
        set labels [dict get $mag text labels]
        lappend labels "rlabel $layer $x1 $y1 $x2 $y2 0 B" "port 7 nsew"
        dict set mag text labels $labels
    }]
    set broken [lsearch -all -inline $l "guardring BROKEN *"]
    list [expr {[lsearch -all -inline $l "guardring ok *"] eq [list "guardring ok gr_flat_port_b [gr_ring_name ptap [gr_ota_frame m6]]"]}] \
        [expr {[llength $broken] == [llength [gr_ota_ringed]] - 1}] \
        [llength [lsearch -all -inline -not $broken "guardring BROKEN gr_flat_port_b *: port B is not on the ring's metal1: its label on metal1 at *"]]
} -result {1 1 0}

# A ring of the block damaged, and a transistor moved out of its ring.
test guardring-ota-tap-row "the pair's top tap row deleted from the flattened OTA: its ring BROKEN, open at the top" -body {
    set f [gr_ota_frame pair]
    set l [gr_flat_damaged gr_flat_pair_tap_row "ringdamage::erase \$mag [list [dict get $f sides top]] {ptap ntap licon}"]
    list [gr_faults $l gr_flat_pair_tap_row ntap $f] [expr {[gr_count $l ok] == [llength [gr_ota_ringed]] - 1}] \
        [expr {[gr_count $l UNRINGED] > 0}]
} -match glob -result {{{guardring BROKEN RING: open: no enclosed area; top edge not covered from x=* to x=* um}} 1 1}
# M6's first transistor in the flattened OTA moved down, WHERE: onto its ring's inner bottom
# edge (edge), one grid step past it (past), or 2 um below the ring (out). Returns the lines
# and the UNRINGED line the moved transistor would give.
proc gr_move_m6_fet {name where} {
    set f [gr_ota_frame m6]
    lassign [dict get $f outer] X1 Y1 X2 Y2
    set w [dict get $f w]
    set u [dict get $f unit]
    set mag [ringdamage::parse $::gr_flat]
    set rects [dict get $mag paint mvnmos]
    set i 0
    foreach r $rects {
        lassign $r a b c d
        if {$a >= $X1 + $w && $c <= $X2 - $w && $b >= $Y1 + $w && $d <= $Y2 - $w} break
        incr i
    }
    if {$i == [llength $rects]} { error "no mvnmos inside M6's ring" }
    set to [dict get [dict create edge [expr {$Y1 + $w}] past [expr {$Y1 + $w - 1}] \
        out [expr {$Y1 - round(2.0 / $u) - ($d - $b)}]] $where]
    dict set mag paint mvnmos [lreplace $rects $i $i [list $a $to $c [expr {$to + $d - $b}]]]
    set l [guardring::check_cell [ringdamage::write $mag [file join $::grdir $name.mag]]]
    return [list $l [format "guardring UNRINGED %s: mvnmos at (%.3f, %.3f) um has no closed ptap ring around it" \
        $name [expr {$a * $u}] [expr {$to * $u}]]]
}
test guardring-ota-fet-out "an M6 transistor of the flattened OTA moved 2 um below its ring: UNRINGED" -body {
    lassign [gr_move_m6_fet gr_flat_fet_out out] l want
    list [expr {[lsearch -all -inline $l "guardring UNRINGED *"] eq [list $want]}] \
        [expr {[gr_count $l ok] == [llength $l] - 1}] [expr {[gr_count $l ok] == [llength [gr_ota_ringed]]}]
} -result {1 1 1}
test guardring-ota-fet-edge "an M6 transistor moved onto its ring's inner edge: still ringed" -body {
    lassign [gr_move_m6_fet gr_flat_fet_edge edge] l
    guardring::fine $l
} -result 1
test guardring-ota-fet-past "an M6 transistor moved one grid step past its ring's inner edge: UNRINGED" -body {
    lassign [gr_move_m6_fet gr_flat_fet_past past] l want
    list [expr {[lsearch -all -inline $l "guardring UNRINGED *"] eq [list $want]}] [gr_count $l BROKEN]
} -result {1 0}

# Cells the check cannot decide: each is an ERROR or none, and never fine.
test guardring-missing-file "a missing file is an ERROR" -body {
    set l [guardring::check_cell [file join $grcases guardring_no_such_cell.mag]]
    list [string match "guardring ERROR guardring_no_such_cell: cannot read *" [lindex $l 0]] [guardring::fine $l]
} -result {1 0}
test guardring-garbled-file "a garbled rect line is an ERROR naming the line" -body {
    guardring::check_cell [file join $grcases guardring_garbled.mag]
} -result {{guardring ERROR guardring_garbled: line 10 unparsed: 'rect 0 0 82 x'}}
test guardring-cut-short "a file cut before << end >> is an ERROR" -body {
    set fh [open [file join $grdir mag gr_ptap.mag]]; set t [read $fh]; close $fh
    set fh [open [file join $grdir gr_cut.mag] w]
    puts -nonewline $fh [string range $t 0 [string first "<< end >>" $t]-1]
    close $fh
    lindex [guardring::check_cell [file join $grdir gr_cut.mag]] 0
} -result {guardring ERROR gr_cut: no << end >> line: file cut short}
# gr_ptap.mag with its label lines changed by SUBS (regsub pairs), saved as NAME.mag.
proc gr_label_patch {name subs} {
    set fh [open [file join $::grdir mag gr_ptap.mag]]; set t [read $fh]; close $fh
    foreach {re to} $subs {
        if {![regsub $re $t $to t]} { error "gr_ptap.mag has no match for '$re'" }
    }
    set path [file join $::grdir $name.mag]
    set fh [open $path w]; puts -nonewline $fh $t; close $fh
    return $path
}
test guardring-port-first "a port line with no label before it is an ERROR" -body {
    lindex [guardring::check_cell [gr_label_patch gr_port_first {{<< labels >>\n} "<< labels >>\nport 9 nsew\n"}]] 0
} -match glob -result {guardring ERROR gr_port_first: line * port line with no label before it}
test guardring-label-inverted "a label with its corners swapped is an ERROR" -body {
    lindex [guardring::check_cell [gr_label_patch gr_label_swap {{rlabel metal1 (-?\d+) (-?\d+) (-?\d+) (-?\d+)} {rlabel metal1 \3 \4 \1 \2}}]] 0
} -match glob -result {guardring ERROR gr_label_swap: line * inverted label 'rlabel metal1 *'}
test guardring-not-mag "a file that is not a .mag is an ERROR" -body {
    lindex [guardring::check_cell [file join $grcases hp_mirror_case_n11.spice]] 0
} -result {guardring ERROR hp_mirror_case_n11: line 1 is not 'magic': not a .mag file}
test guardring-subcells "a cell with subcells is an ERROR" -body {
    guardring::check_cell [file join $grcases guardring_subcell.mag]
} -result {{guardring ERROR guardring_subcell: has subcells; this check reads flat cells}}
test guardring-unknown-device "a device the check has no ring rule for is an ERROR" -body {
    gr_fresh gr_varactor
    hyaprim::draw::rect varactor 0 0 1 1
    guardring::check_cell [gr_save gr_varactor]
} -result {{guardring ERROR gr_varactor: holds varactor, a device this check has no ring rule for}}
test guardring-non-manhattan-tap "a non-Manhattan tap is an ERROR" -body {
    gr_fresh gr_tri
    gr_hand_ring ptap 0 0 2.88 2.88 0.36
    box 4um 0um 5um 1um
    splitpaint ne mvpsd
    lindex [guardring::check_cell [gr_save gr_tri]] 0
} -match glob -result {guardring ERROR gr_tri: line * non-Manhattan mvpsubdiff, which this check cannot read}
test guardring-none "a cell with no transistor and no ring is none, not fine" -body {
    gr_fresh gr_empty
    hyaprim::draw::rect metal1 0 0 1 1
    set l [guardring::check_cell [gr_save gr_empty]]
    list $l [guardring::fine $l]
} -result {{{guardring none gr_empty: no transistor, no ring}} 0}
# Units: without magscale one unit is 0.01 um, so the same numbers read twice as large.
test guardring-no-magscale "the intact ptap ring read without its magscale line has 0.720 um gaps" -body {
    set fh [open [file join $grdir mag gr_ptap.mag]]; set t [read $fh]; close $fh
    if {![regsub {\nmagscale 1 2\n} $t "\n" t]} { error "gr_ptap.mag has no magscale 1 2 line" }
    set fh [open [file join $grdir gr_noscale.mag] w]; puts -nonewline $fh $t; close $fh
    set m [lindex [guardring::check_cell [file join $grdir gr_noscale.mag]] 0]
    list [string match "guardring BROKEN gr_noscale ptap@*" $m] [regexp -all {contact gap 0\.720 um} $m]
} -result {1 4}

# The script in its own Magic: exit 0 on an intact ring, non-zero on a broken one or none.
proc gr_run {cells} {
    set rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech magic sky130A.magicrc]
    set ::env(GUARDRING_CELLS) $cells
    set code [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::hp_root checks guardring.tcl] </dev/null 2>@1} out opts]
    unset ::env(GUARDRING_CELLS)
    set exit 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "magic did not run: $out" }
        set exit [lindex $ec 2]
    }
    return [list $exit [lsearch -all -inline [split $out \n] "guardring *"]]
}
test guardring-script-exit "the script exits 0 on an intact ring and 1 on a broken one or no cell" -body {
    set ok [gr_run [file join $grdir mag gr_ptap.mag]]
    set bad [gr_run [list [file join $grdir mag gr_ptap.mag] [file join $grdir gr_no_top.mag]]]
    set none [gr_run ""]
    list [lindex $ok 0] [llength [lindex $ok 1]] [lindex $bad 0] [gr_count [lindex $bad 1] BROKEN] \
        [gr_count [lindex $bad 1] ok] [lindex $none 0]
} -result {0 1 1 1 1 1}

# A ring of the flattened block must carry the body label of the instance inside it.
test guardring-ota-other-body "M6's ring carrying M10's body label in place of its own: BROKEN" -body {
    set l [gr_flat_damaged gr_flat_m6_other_b {
        lassign [gr_label_at $mag hp_ota_m6_0.B] layer x1 y1 x2 y2
        gr_relabel $mag hp_ota_m6_0.B "rlabel $layer $x1 $y1 $x2 $y2 0 hp_ota_m10_0.B"
    }]
    list [gr_faults $l gr_flat_m6_other_b ptap [gr_ota_frame m6]] [expr {[gr_count $l ok] == [llength [gr_ota_ringed]] - 1}]
} -match glob -result {{{guardring BROKEN RING: no subcell body label on the ring's metal1 (the block has *, each INSTANCE.BODY or INSTANCE.B)}} 1}
