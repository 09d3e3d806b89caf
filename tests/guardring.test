# The guard-ring check (checks/guardring.tcl) on cells drawn here: intact rings from the
# primitive, rings drawn by hand with one fault each, transistors with and without a ring,
# the built mirrors, unreadable files, and the script's exit code.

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
# top corner to corner, left and right between. Sides in SKIP are left out (tap and
# contacts); DROP lists {side index} contacts left out.
proc gr_hand_ring {kind cx1 cy1 cx2 cy2 pitch {skip {}} {drop {}}} {
    set h [expr {[hyaprim::rule ring_w] / 2.0}]
    set c [expr {[hyaprim::rule licon] / 2.0}]
    set tap [expr {$kind eq "ptap" ? "mvpsd" : "mvnsd"}]
    set tc  [expr {$kind eq "ptap" ? "mvpsc" : "mvnsc"}]
    foreach side {bottom top left right} {
        if {$side in $skip} continue
        set pts {}
        switch $side {
            bottom - top {
                set y [expr {$side eq "bottom" ? $cy1 : $cy2}]
                hyaprim::draw::rect $tap [expr {$cx1 - $h}] [expr {$y - $h}] [expr {$cx2 + $h}] [expr {$y + $h}]
                for {set x $cx1} {$x <= $cx2 + 1e-9} {set x [expr {$x + $pitch}]} { lappend pts $x $y }
            }
            left - right {
                set x [expr {$side eq "left" ? $cx1 : $cx2}]
                hyaprim::draw::rect $tap [expr {$x - $h}] [expr {$cy1 + $h}] [expr {$x + $h}] [expr {$cy2 - $h}]
                for {set y [expr {$cy1 + $pitch}]} {$y < $cy2 - 1e-9} {set y [expr {$y + $pitch}]} { lappend pts $x $y }
            }
        }
        set i 0
        foreach {x y} $pts {
            if {[list $side $i] ni $drop} {
                hyaprim::draw::rect $tc [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
            }
            incr i
        }
    }
}

# A 1 x 2 um diffusion of TYPE (n or p) at (x, y) crossed by a 0.5 um poly: one transistor.
proc gr_fet {type x y} {
    hyaprim::draw::rect [expr {$type eq "n" ? "mvndiff" : "mvpdiff"}] $x $y [expr {$x + 1}] [expr {$y + 2}]
    hyaprim::draw::rect poly [expr {$x - 0.13}] [expr {$y + 0.75}] [expr {$x + 1.13}] [expr {$y + 1.25}]
}

# The primitive's ring into the edit cell, around BOX.
proc gr_ring {kind box} {
    hyaprim::guardring::draw [dict create kind $kind box $box width [hyaprim::rule ring_w] net B]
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
