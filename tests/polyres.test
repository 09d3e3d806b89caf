# The poly resistor (hyaprim/polyres.tcl), its bench (benches/prim_polyres.sp) and its
# built cells.
#
# 1. Checks: every parameter refused when missing, garbled or out of range, with an error
#    that names it; the combinations of dummies, dummy_net and ring that leave a net with no
#    metal; a refused build writes nothing. (tests/params.test holds the same for every
#    primitive; here the error must read "polyres: parameter KEY".)
# 2. Netlist: a case written out here, line for line; the model of each width.
# 3. Geometry, from Magic's extraction of each built cell (checks/geometry.tcl, read_res and
#    res_chain, with their own cases first): the segments form one series chain from A to B
#    with as many segments as the netlist; each drawn body is the netlist's l less 0.16 um and
#    the model's width; the dummies have both ends on dummy_net; all sit on BODY.
# 4. Guard ring: each built cell's ring is closed at the drawn pitch (checks/guardring.tcl).
# 5. The bench against a hand calculation: R = segments x (rcon + l x rsheet), rcon and
#    rsheet of the model width read from the kit's model file (libs.ref, sky130_fd_pr), and
#    an ngspice run of the bench on the schematic netlists at tt, 27 C. The hand figure is
#    from the kit's discrete model, the run from its scalable one: they differ by 1.9 % at
#    w 1.41, l 4.2 um; 3 % apart catches a factor of 2, a lost head and a segment too few.

source [file join $::hp_root cells prims.tcl]
set prdir [file join $::hp_root build tests polyres]
set prcases [file join $::hp_root tests cases]
file mkdir $prdir

proc pr_with {args} {
    return [hyaprim::polyres::check [dict merge [hyaprim::polyres::defaults] $args]]
}
# "ok" when PARAMS over the defaults is refused with an error that begins
# "polyres: parameter KEY"; else what happened.
proc pr_refused {params key} {
    if {![catch {hyaprim::polyres::check [dict merge [hyaprim::polyres::defaults] $params]} err]} {
        return "accepted: $params"
    }
    if {![string match "polyres: parameter $key *" $err]} {
        return "error does not name $key: $err"
    }
    return ok
}

# 1. Checks.
foreach {key values} {
    w         {{} 1p41 0.3 0.70 1.4 6}
    l         {{} x 0.5 100.5 2.001}
    segments  {{} 1.5 0 41}
    dummies   {{} x 3 -1}
    dummy_net {{} 2D {D U} A B b Body}
    ring      {{} on 2}
} {
    test polyres-missing-$key "a missing $key is refused, naming it" -body {
        set p [hyaprim::polyres::defaults]
        dict unset p $key
        list [catch {hyaprim::polyres::check $p} err] $err
    } -result [list 1 "polyres: parameter $key is missing"]
    set i 0
    foreach v $values {
        test polyres-bad-$key-$i "$key = '$v' is refused, naming it" -body {
            pr_refused [list $key $v] $key
        } -result ok
        incr i
    }
}
test polyres-every-width "each of the kit's five model widths is taken, written as given or padded" -body {
    set out {}
    foreach w {0.35 0.69 1.41 2.85 5.73 1.410} { lappend out [hyaprim::polyres::model [dict get [pr_with w $w] w]] }
    set out
} -result {sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85 sky130_fd_pr__res_high_po_5p73 sky130_fd_pr__res_high_po_1p41}
# A refused draw leaves the cell empty, for one bad value of every parameter.
proc pr_layers {} {
    select top cell
    select area
    set l [lindex [what -list] 0]
    select clear
    return $l
}
test polyres-draws-nothing "a refused draw paints nothing, for a bad value of each parameter" -body {
    set out {}
    foreach bad {{w 0.7} {l 0.2} {segments 0} {dummies 3} {dummy_net B} {ring 2} {dummies 0 dummy_net DUM}} {
        cellname create tpolyres_empty
        load tpolyres_empty
        set refused [catch {hyaprim::polyres::draw [dict merge [hyaprim::polyres::defaults] $bad]}]
        set layers [pr_layers]
        load tpolyres_scratch
        cellname delete tpolyres_empty
        if {!$refused || $layers ne ""} { lappend out "$bad: refused $refused, layers {$layers}" }
    }
    set out
} -result {}
test polyres-draws-something "the probe sees a drawn resistor" -body {
    cellname create tpolyres_probe
    load tpolyres_probe
    hyaprim::polyres::draw [hyaprim::polyres::defaults]
    set layers [pr_layers]
    load tpolyres_scratch
    cellname delete tpolyres_probe
    expr {"ppolyres" in $layers && "xpolycontact" in $layers && "metal1" in $layers}
} -result 1
test polyres-dummy-net-no-dummy "a dummy net of its own with no dummy is refused" -body {
    pr_refused {dummies 0 dummy_net DUM} dummy_net
} -result ok
test polyres-dummy-body-no-ring "dummies on BODY with no ring have no metal: refused" -body {
    pr_refused {ring 0 dummies 2 dummy_net BODY} dummy_net
} -result ok
test polyres-taken-combinations "no ring with no dummies, or with dummies on their own net, is taken" -body {
    list [catch {pr_with ring 0 dummies 0}] [catch {pr_with ring 0 dummies 1 dummy_net DUM}] \
        [hyaprim::polyres::ports [pr_with ring 0 dummies 1 dummy_net DUM]]
} -result {0 0 {A B DUM BODY}}
test polyres-build-writes-nothing "a refused build writes no .mag or .spice" -body {
    set dir [file join $prdir refused]
    file delete -force $dir
    set refused [catch {hyaprim::build polyres tpolyres_refused {w 0.5} $dir}]
    list $refused [llength [glob -nocomplain -directory $dir -type f */*]]
} -result {1 0}

# 2. Netlist.
test polyres-netlist-case "3 x 1p41 with two dummies a side on DUM equals the case" -body {
    set p [hyaprim::checked polyres {w 1.41 l 4.2 segments 3 dummies 2 dummy_net DUM}]
    set fh [open [file join $prcases hp_res_case_1p41.spice]]; set want [read $fh]; close $fh
    string equal [hyaprim::polyres::netlist hp_res_case_1p41 $p] $want
} -result 1
test polyres-netlist-ports "BODY is last; the dummy net is a port only when it is not BODY" -body {
    list [hyaprim::polyres::ports [pr_with]] [hyaprim::polyres::ports [pr_with dummy_net VDUM]]
} -result {{A B BODY} {A B VDUM BODY}}
test polyres-netlist-one "one segment runs A to B" -body {
    set d [hyaprim::polyres::devices [pr_with segments 1]]
    list [llength $d] [dict get [lindex $d 0] pins]
} -result {1 {A B BODY}}

# 3. Geometry: the reader and the chain on written cases first.
test polyres-read-missing "a missing .ext file fails" -body {
    list [catch {geometry::read_res [file join $prcases no_such_res.ext]} err] [string match "*cannot read*" $err]
} -result {1 1}
test polyres-read-garbled "a garbled terminal length fails, naming the line" -body {
    list [catch {geometry::read_res [file join $prcases ext_res_garbled.ext]} err] \
        [string match "*ext_res_garbled.ext line 9: terminal length 'seventy' unparsed" $err]
} -result {1 1}
test polyres-read-no-scale "an .ext without its scale line fails" -body {
    list [catch {geometry::read_res [file join $prcases ext_res_noscale.ext]} err] [string match "*scale*" $err]
} -result {1 1}
test polyres-read-no-device "an .ext with no device fails" -body {
    list [catch {geometry::read_res [file join $prcases ext_nodevice.ext]} err] [string match "*no resistor*" $err]
} -result {1 1}
test polyres-read-transistor "a transistor is not read as a resistor" -body {
    list [catch {geometry::read_res [file join $prcases ext_two_branch.ext]} err] [string match "*'msubckt' is not a resistor*" $err]
} -result {1 1}
test polyres-read-case "three segments and two dummies read in um; a dummy's joined ends give its width" -body {
    set d [geometry::read_res [file join $prcases ext_res_three.ext]]
    set ls {}; set ws {}
    foreach r $d { lappend ls [format %.3f [dict get $r l]]; lappend ws [format %.3f [dict get $r w]] }
    list [llength $d] [lsort -unique $ls] [lsort -unique $ws] [lsort -unique [lmap r $d {dict get $r sub}]]
} -result {5 1.840 0.350 BODY}
test polyres-chain-case "the case's chain runs A to B through three segments" -body {
    set c [geometry::res_chain [geometry::read_res [file join $prcases ext_res_three.ext]] A B DUM]
    list [llength [dict get $c chain]] [llength [dict get $c dummies]] \
        [lmap r [dict get $c chain] {format %.2f [dict get $r x]}]
} -result {3 2 {0.83 1.66 2.49}}
test polyres-chain-branch "a fourth resistor off a middle node is a branch" -body {
    list [catch {geometry::res_chain [geometry::read_res [file join $prcases ext_res_branch.ext]] A B DUM} err] \
        [string match "*branches at a_166_368#*" $err]
} -result {1 1}
test polyres-chain-half-dummy "a dummy with one end on the chain fails" -body {
    list [catch {geometry::res_chain [geometry::read_res [file join $prcases ext_res_half_dummy.ext]] A B DUM} err] \
        [string match "*one end on DUM*" $err]
} -result {1 1}
test polyres-chain-open "a chain that never reaches its far end fails" -body {
    list [catch {geometry::res_chain [geometry::read_res [file join $prcases ext_res_three.ext]] A C DUM} err] \
        [string match "*stops at B after 3 resistor(s)*" $err]
} -result {1 1}

# The built cells.
set prext [file join $prdir ext]
file mkdir $prext
proc pr_extract {cell} {
    set mag [file join $::hp_root build mag $cell.mag]
    if {![file exists $mag]} { error "no built layout $mag (run make build)" }
    load $mag
    select top cell
    extract path $::prext
    extract no all
    extract all
    return [file join $::prext $cell.ext]
}
set pr_seen 0
foreach {cell prim params} $hyaprim_cells {
    if {$prim ne "polyres"} continue
    incr pr_seen
    set p [hyaprim::checked $prim $params]
    test polyres-$cell-segments "$cell: drawn segments, body length and width equal the netlist's" -body {
        set c [geometry::res_chain [geometry::read_res [pr_extract $cell]] A B [dict get $p dummy_net]]
        set bad {}
        set devs [hyaprim::polyres::devices $p]
        set drawn [dict get $c chain]
        if {[llength $drawn] != [llength $devs]} { lappend bad "[llength $drawn] segments drawn, netlist [llength $devs]" }
        set dl [hyaprim::rule res_l_delta]
        foreach r [concat $drawn [dict get $c dummies]] {
            set where [format "(%.3f, %.3f)" [dict get $r x] [dict get $r y]]
            if {[dict get $r model] ne [hyaprim::polyres::model [dict get $p w]]} { lappend bad "$where: model [dict get $r model]" }
            if {abs([dict get $r l] + $dl - [dict get $p l]) > 1e-6} { lappend bad "$where: body [dict get $r l] um, netlist l [dict get $p l] less $dl" }
            if {abs([dict get $r w] - [dict get $p w]) > 1e-6} { lappend bad "$where: w [dict get $r w] um, netlist [dict get $p w]" }
            if {[dict get $r sub] ne "BODY"} { lappend bad "$where: body terminal on [dict get $r sub]" }
        }
        if {[llength [dict get $c dummies]] != 2 * [dict get $p dummies]} {
            lappend bad "[llength [dict get $c dummies]] dummies, want [expr {2 * [dict get $p dummies]}]"
        }
        set bad
    } -result {}
}
test polyres-cells-listed "cells/prims.tcl lists three poly resistors" -body { set pr_seen } -result 3

# 4. The guard ring of each built cell, with the project's check.
if {[info exists ::env(GUARDRING_CELLS)]} {
    set pr_gr_env $::env(GUARDRING_CELLS)
    unset ::env(GUARDRING_CELLS)
}
source [file join $::hp_root checks guardring.tcl]
if {[info exists pr_gr_env]} { set ::env(GUARDRING_CELLS) $pr_gr_env }
foreach {cell prim params} $hyaprim_cells {
    if {$prim ne "polyres"} continue
    test polyres-$cell-ring "$cell: one ptap ring, closed, contacts at the drawn pitch" -body {
        set l [guardring::check_cell [file join $::hp_root build mag $cell.mag]]
        list [llength $l] [string match "guardring ok $cell ptap@*" [lindex $l 0]] [guardring::fine $l]
    } -result {1 1 1}
}

# 5. The bench and the hand calculation.
set prbench [file join $::hp_root benches prim_polyres.sp]

# rcon and rsheet of the kit's discrete model file PATH: {rcon rsheet}; a missing file or
# value, or one that is not a number, is an error.
proc pr_model_values {path} {
    if {![file readable $path]} { error "polyres test: cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    set out {}
    foreach k {rcon rsheet} {
        if {![regexp -line "^\\+\\s*$k\\s*=\\s*(\\S+)\\s*$" $t -> v]} { error "polyres test: $path has no $k" }
        if {![string is double -strict $v] || $v <= 0} { error "polyres test: $path: $k = '$v' is not a positive number" }
        lappend out $v
    }
    return $out
}
proc pr_pdk {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}
proc pr_model_file {w} {
    return [file join [pr_pdk] sky130A libs.ref sky130_fd_pr spice [hyaprim::polyres::model $w].model.spice]
}
test polyres-model-missing "a missing model file fails" -body {
    list [catch {pr_model_values [file join $prdir nokit.model.spice]} err] [string match "*cannot read*" $err]
} -result {1 1}
test polyres-model-garbled "a garbled rsheet fails, and a model file without rcon fails" -body {
    set fh [open [pr_model_file 1.41]]; set t [read $fh]; close $fh
    if {![regsub -line {^(\+\s*rsheet\s*=\s*)\S+} $t {\1230.O5} g]} { error "the model file has no rsheet line" }
    set fh [open [file join $prdir garbled.model.spice] w]; puts -nonewline $fh $g; close $fh
    regsub -all -line {^\+\s*rcon\s*=.*$} $t {} n
    set fh [open [file join $prdir norcon.model.spice] w]; puts -nonewline $fh $n; close $fh
    list [catch {pr_model_values [file join $prdir garbled.model.spice]} e1] [string match "*rsheet = '230.O5'*" $e1] \
         [catch {pr_model_values [file join $prdir norcon.model.spice]} e2] [string match "*has no rcon*" $e2]
} -result {1 1 1 1}

test polyres-bench-matches-cells "the bench's kit chain of each cell has its model, l and count" -body {
    set fh [open $prbench]; set text [read $fh]; close $fh
    set bad {}; set seen 0
    foreach {cell prim params} $hyaprim_cells {
        if {$prim ne "polyres"} continue
        set p [hyaprim::checked $prim $params]
        regexp {^hp_res_(.*)$} $cell -> tag
        set re "^X_${tag}_k\[0-9\]+ +\\S+ +\\S+ +0 +(\\S+) +l=(\\S+)\\s*$"
        set chain [regexp -all -inline -line $re $text]
        if {[llength $chain] / 3 != [dict get $p segments]} { lappend bad "$cell: [expr {[llength $chain] / 3}] kit segments, cell [dict get $p segments]" }
        foreach {- m l} $chain {
            if {$m ne [hyaprim::polyres::model [dict get $p w]] || abs($l - [dict get $p l]) > 1e-9} { lappend bad "$cell: kit $m l=$l"; break }
        }
        if {![regexp -line "^X_$tag +(.*) $cell\\s*$" $text -> pins] || [llength $pins] != [llength [hyaprim::polyres::ports $p]]} {
            lappend bad "$cell: not placed with [llength [hyaprim::polyres::ports $p]] pins"
        }
        foreach f {r_ohm err_pct} {
            if {![regexp -line "^echo \"${cell}_$f = " $text]} { lappend bad "$cell: $f not printed" }
        }
        if {[dict get $p dummy_net] ne "BODY" && ![regexp -line "^echo \"${cell}_dummy_leak_a = " $text]} { lappend bad "$cell: leakage not printed" }
        incr seen
    }
    list $seen $bad
} -result {3 {}}

# The bench on the schematic netlists at tt, 27 C, with CHANGES (from to ...) in a copy.
proc pr_run_bench {changes} {
    set dir [file join $::prdir bench]
    file mkdir $dir
    set cells ""
    foreach {cell prim params} $::hyaprim_cells {
        append cells [hyaprim::${prim}::netlist $cell [hyaprim::checked $prim $params]]
    }
    foreach {from to} $changes {
        if {[string first $from $cells] < 0} { error "polyres test: '$from' is not in the netlists" }
        set cells [string map [list $from $to] $cells]
    }
    set fh [open $::prbench]; set body [lrange [split [read $fh] \n] 1 end]; close $fh
    set fh [open [file join $dir run.sp] w]
    puts $fh "* prim_polyres hand-calculation run"
    puts $fh ".lib [pr_pdk]/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $fh ".param vdd=3.3"
    puts $fh ".temp 27"
    puts $fh $cells
    puts $fh [join $body \n]
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ngbehavior=hsa"
    close $fh
    set here [pwd]
    cd $dir
    set rc [catch {exec nice ngspice -b run.sp 2>@1} out]
    cd $here
    set figs {}
    foreach line [split $out \n] {
        if {[regexp {^(hp_res_\w+) = (\S+)$} [string trim $line] -> n v]} {
            if {![string is double -strict $v]} { error "polyres test: $n = '$v' unparsed" }
            dict set figs $n $v
        }
    }
    if {[dict size $figs] == 0} { error "polyres test: ngspice printed no figure (rc $rc): [string range $out end-400 end]" }
    return $figs
}

# Parameters of CELL in cells/prims.tcl, checked.
proc pr_cell {cell} {
    foreach {c prim params} $::hyaprim_cells {
        if {$c eq $cell} { return [hyaprim::checked $prim $params] }
    }
    error "polyres test: cells/prims.tcl has no $cell"
}
set pr_figs [pr_run_bench {}]
test polyres-hand-kit "hp_res_1p41_5k: the kit chain's R at tt equals segments x (rcon + l x rsheet) within 3 %" -body {
    set p [pr_cell hp_res_1p41_5k]
    lassign [pr_model_values [pr_model_file [dict get $p w]]] rcon rsheet
    set hand [expr {[dict get $p segments] * ($rcon + [dict get $p l] * $rsheet)}]
    set sim [dict get $pr_figs hp_res_1p41_5k_r_ohm]
    set dev [expr {100.0 * ($sim / $hand - 1)}]
    list [expr {abs($dev) <= 3.0}] [format "hand %.1f ohm, ngspice %.1f ohm, %+.2f %%" $hand $sim $dev]
} -match glob -result {1 *}
test polyres-bench-nominal "on the schematic netlists every cell equals its kit chain: each error reads 0" -body {
    set out {}
    foreach c {hp_res_1p41_5k hp_res_p35_9k hp_res_2p85_12k} {
        set e [dict get $pr_figs ${c}_err_pct]
        if {abs($e) > 0.01} { lappend out "$c: $e %" }
    }
    set out
} -result {}
test polyres-bench-leak "with no DC path to the body, each dummy port draws only the simulator's shunt" -body {
    set out {}
    foreach c {hp_res_p35_9k hp_res_2p85_12k} {
        set i [dict get $pr_figs ${c}_dummy_leak_a]
        if {$i < 0 || $i > 1e-9} { lappend out "$c: $i A" }
    }
    set out
} -result {}
# In a copy: hp_res_1p41_5k with 3 of its 4 segments reads 3/4 - 1 = -25 %; hp_res_2p85_12k
# with its last segment at l 40 in place of 20 reads 20 um x rsheet over its kit chain's R
# (the nominal run's), about +18.8 %. 0.5 points apart catches a swapped sign or scale.
test polyres-bench-changed "one segment dropped, one lengthened, in a copy: the errors equal the hand values" -body {
    set f [pr_run_bench {
        "XR4 J3 B BODY sky130_fd_pr__res_high_po_1p41 l=4.2\n" ""
        "XR3 J2 J3 BODY sky130_fd_pr__res_high_po_1p41 l=4.2" "XR3 J2 B BODY sky130_fd_pr__res_high_po_1p41 l=4.2"
        "XR5 J4 B BODY sky130_fd_pr__res_high_po_2p85 l=20" "XR5 J4 B BODY sky130_fd_pr__res_high_po_2p85 l=40"
    }]
    lassign [pr_model_values [pr_model_file 2.85]] rcon rsheet
    set want2 [expr {100.0 * 20 * $rsheet / [dict get $pr_figs hp_res_2p85_12k_r_ohm]}]
    set e1 [dict get $f hp_res_1p41_5k_err_pct]
    set e2 [dict get $f hp_res_2p85_12k_err_pct]
    list [expr {abs($e1 + 25.0) <= 0.5}] [expr {abs($e2 - $want2) <= 0.5}] \
        [format "1p41_5k %.2f %% (hand -25.00), 2p85_12k %.2f %% (hand %.2f)" $e1 $e2 $want2]
} -match glob -result {1 1 *}
test polyres-bench-missing-figure "a run that prints no figure fails" -body {
    list [catch {pr_run_bench {".subckt hp_res_1p41_5k " ".subckt hp_res_gone "}} err] [string match "*no figure*" $err]
} -result {1 1}
