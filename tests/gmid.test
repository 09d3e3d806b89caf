# gm/Id tables and their look-up

source [file join $::hp_root common corners.tcl]
source [file join $::hp_root common spice.tcl]
source [file join $::hp_root ota gmid.tcl]
set gm_dir [file join $::hp_root build tests gmid]
file delete -force $gm_dir
file mkdir $gm_dir
set gm_cs [corners::read [file join $::hp_root signoff ota.limits.toml]]
proc gm_corner {name} { lindex $::gm_cs [lsearch -exact -index 1 $::gm_cs $name] }

test gmid-probe-name {@m.xN1.msky130_fd_pr__nfet_g5v0d10v5[id] reads the drain current of XN1 (and the pfet's)} -body {
    set deck "* probe names of the kit's subckt devices\n"
    append deck [corners::header [gm_corner tt] include]
    append deck {Vg g 0 1.2
Vd d 0 1.65
XN1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
Vgp gp 0 -1.2
Vdp dp 0 -1.65
XP1 dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.control
op
echo "idn_model = $&@m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]"
echo "idn_source = $&i(Vd)"
echo "idp_model = $&@m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]"
echo "idp_source = $&i(Vdp)"
.endc
.end
}
    set f [spice::figures [spice::run [file join $gm_dir probe] probe $deck]]
    set n [expr {[spice::figure $f idn_model] / -[spice::figure $f idn_source]}]
    set p [expr {abs([spice::figure $f idp_model] / [spice::figure $f idp_source])}]
    list [expr {abs($n - 1) < 1e-4}] [expr {abs($p - 1) < 1e-4}] [expr {[spice::figure $f idn_model] > 1e-5}]
} -result {1 1 1}

# The tables at tt, ss and ff, each in its own folder (one run each).
set gm_tables {}
foreach c {tt ss ff} {
    dict set gm_tables $c [gmid::tables [file join $gm_dir $c] [corners::header [gm_corner $c]]]
}
set gm_tt [dict get $gm_tables tt]

test gmid-tables-exist "at tt: eight tables, TYPE_lL.csv, of 231 rows each, |VGS| 0.2 to 2.5 V" -body {
    set out {}
    foreach f $gm_tt {
        set rows [gmid::read_table $f]
        lappend out [list [file tail $f] [llength $rows] [lindex $rows 0 0] [lindex $rows end 0]]
    }
    set out
} -result {{nfet_l0p5.csv 231 0.2000 2.5000} {nfet_l1.csv 231 0.2000 2.5000} {nfet_l2.csv 231 0.2000 2.5000} {nfet_l4.csv 231 0.2000 2.5000} {pfet_l0p5.csv 231 0.2000 2.5000} {pfet_l1.csv 231 0.2000 2.5000} {pfet_l2.csv 231 0.2000 2.5000} {pfet_l4.csv 231 0.2000 2.5000}}

test gmid-monotone "at tt: gm/Id falls strictly with |VGS| from 0.1 uA/um to the strong end, every table" -body {
    set bad {}
    foreach f $gm_tt {
        set prev ""
        foreach row [gmid::read_table $f] {
            lassign $row vgs idw g
            if {$idw < 1e-7} continue
            if {$prev ne "" && $g >= $prev} { lappend bad "[file tail $f] at $vgs V"; break }
            set prev $g
        }
    }
    set bad
} -result {}

# q/kT at 27 C: the largest gm/Id of any transistor (n = 1).
set gm_one_over_ut [expr {1.602176634e-19 / (1.380649e-23 * 300.15)}]

test gmid-weak-bound "at tt: the largest gm/Id is below q/kT (38.7 /V at 27 C); the weak end is above 10 /V" -body {
    set bad {}
    foreach f $gm_tt {
        set rows [gmid::read_table $f]
        set top [tcl::mathfunc::max {*}[lmap r $rows { lindex $r 2 }]]
        set weak [lindex $rows 0 2]
        if {$top >= $gm_one_over_ut || $weak <= 10} { lappend bad "[file tail $f]: largest $top, weak end $weak" }
    }
    set bad
} -result {}

test gmid-gm-is-slope "at tt: gm/Id equals d ln(Id)/dVGS from the Id column within 3 %, every row" -body {
    set bad {}
    foreach f $gm_tt {
        set rows [gmid::read_table $f]
        for {set i 1} {$i < [llength $rows] - 1} {incr i} {
            lassign [lindex $rows [expr {$i - 1}]] v0 i0
            lassign [lindex $rows [expr {$i + 1}]] v1 i1
            set slope [expr {log($i1 / $i0) / ($v1 - $v0)}]
            set g [lindex $rows $i 2]
            if {abs($slope / $g - 1) > 0.03} { lappend bad "[file tail $f] at [lindex $rows $i 0] V: $g against $slope"; break }
        }
    }
    set bad
} -result {}

# VT of table ROWS: the tangent of sqrt(Id/W) at its steepest, extrapolated to zero current.
proc gm_vt {rows} {
    set best 0
    for {set i 1} {$i < [llength $rows] - 1} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] v0 i0
        lassign [lindex $rows [expr {$i + 1}]] v1 i1
        set d [expr {(sqrt($i1) - sqrt($i0)) / ($v1 - $v0)}]
        if {$d > $best} { set best $d; set k $i }
    }
    return [expr {[lindex $rows $k 0] - sqrt([lindex $rows $k 1]) / $best}]
}

# 25 % is loose for the square law, yet a factor of 2 or a wrong column is 50 % off or more.
test gmid-square-law "at tt: at |VGS| = VT + 0.4 V, gm/Id is within 25 % of 2 / 0.4 V, every table" -body {
    set bad {}
    set notes {}
    foreach f $gm_tt {
        set vt [gm_vt [gmid::read_table $f]]
        set g [dict get [gmid::lookup $f [expr {$vt + 0.4}] vgs] gm_id]
        set ratio [expr {$g * 0.4 / 2}]
        if {abs($ratio - 1) > 0.25} { lappend bad [file tail $f] }
        lappend notes [format "%s VT %.3f V gm/Id %.2f /V ratio %.3f" [file tail $f] $vt $g $ratio]
    }
    list $bad $notes
} -match glob -result {{} *}

test gmid-corner-sense "at 1 uA/um, ss needs a larger |VGS| than ff, each type and length" -body {
    set bad {}
    foreach fs [dict get $gm_tables ss] ff [dict get $gm_tables ff] {
        set vs [dict get [gmid::lookup $fs 1e-6 id_per_w] vgs]
        set vf [dict get [gmid::lookup $ff 1e-6 id_per_w] vgs]
        if {$vs <= $vf} { lappend bad "[file tail $fs]: ss $vs V, ff $vf V" }
    }
    set bad
} -result {}

# A table of three rows, written here.
proc gm_case {name text} {
    set f [file join $::gm_dir cases $name.csv]
    file mkdir [file dirname $f]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}
set gm_small [gm_case small "# three rows\nvgs,id_per_w,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n0.6,1e-7,16,0.06,0.4\n0.7,1e-6,10,0.1,0.2\n"]

# A looked-up row with every value to 6 digits.
proc gm_round {row} { dict map {k v} $row { format %.6g $v } }

test gmid-lookup-rows "lookup: a row's own gm/Id gives that row; halfway between two rows interpolates, Id/W on its log" -body {
    list [gm_round [gmid::lookup $gm_small 16]] [gm_round [gmid::lookup $gm_small 13]] \
        [gm_round [gmid::lookup $gm_small 3.16227766e-7 id_per_w]]
} -result {{vgs 0.6 id_per_w 1e-07 gm_id 16 vdsat 0.06 gds_id 0.4} {vgs 0.65 id_per_w 5.5e-07 gm_id 13 vdsat 0.08 gds_id 0.3} {vgs 0.65 id_per_w 3.16228e-07 gm_id 13 vdsat 0.08 gds_id 0.3}}

test gmid-lookup-tables "lookup in the tt tables: gm/Id of 10 /V lands between the two rows around it" -body {
    set bad {}
    foreach f $gm_tt {
        set v [dict get [gmid::lookup $f 10] vgs]
        set ok 0
        foreach a [lrange [gmid::read_table $f] 0 end-1] b [lrange [gmid::read_table $f] 1 end] {
            if {[lindex $a 0] <= $v && $v <= [lindex $b 0] && [lindex $a 2] >= 10 && [lindex $b 2] <= 10} { set ok 1 }
        }
        if {!$ok} { lappend bad "[file tail $f]: vgs $v" }
    }
    set bad
} -result {}

test gmid-lookup-outside "lookup outside the table fails: above the monotone stretch, below the strong end" -body {
    set f [lindex $gm_tt 0]
    list [catch {gmid::lookup $f 100} e1] [string match "gmid::lookup: gm_id 100 is outside the table *" $e1] \
        [catch {gmid::lookup $f 0.1} e2] [string match "gmid::lookup: gm_id 0.1 is outside the table *" $e2] \
        [catch {gmid::lookup $gm_small 25} e3] [catch {gmid::lookup $gm_small 1e-5 id_per_w} e4]
} -result {1 1 1 1 1 1}

test gmid-lookup-stretch "lookup searches the stretch that ends at strong inversion: a gm/Id met only before a hump fails" -body {
    set f [gm_case hump "vgs,id_per_w,gm_id,vdsat,gds_id\n0.4,1e-10,30,0.04,0.5\n0.5,1e-9,17,0.04,0.5\n0.6,1e-8,19,0.05,0.5\n0.7,1e-7,12,0.06,0.4\n"]
    list [catch {gmid::lookup $f 25} err] [string map [list $f CASE] $err] [format %.6f [dict get [gmid::lookup $f 18] vgs]]
} -result {1 {gmid::lookup: gm_id 25 is outside the table CASE (12 to 19)} 0.614286}

test gmid-csv-missing "a missing table fails" -body {
    list [catch {gmid::lookup [file join $gm_dir nofile.csv] 10} err] [string map [list $gm_dir DIR] $err]
} -result {1 {gmid: no table DIR/nofile.csv}}

test gmid-csv-garbled "a wrong header, a short row, a word, a nan and a |VGS| that does not rise each fail" -body {
    set out {}
    foreach {name text} {
        header   "vgs,id,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n0.6,1e-7,16,0.06,0.4\n"
        short    "vgs,id_per_w,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n0.6,1e-7,16,0.06\n"
        word     "vgs,id_per_w,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n0.6,1e-7,high,0.06,0.4\n"
        nan      "vgs,id_per_w,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n0.6,1e-7,nan,0.06,0.4\n"
        falling  "vgs,id_per_w,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n0.5,1e-7,16,0.06,0.4\n"
        noheader "0.5,1e-8,20,0.05,0.5\n0.6,1e-7,16,0.06,0.4\n"
        onerow   "vgs,id_per_w,gm_id,vdsat,gds_id\n0.5,1e-8,20,0.05,0.5\n"
    } {
        set f [gm_case $name $text]
        if {![catch {gmid::lookup $f 18} err]} { set err accepted }
        lappend out [string map [list $f $name] $err]
    }
    set out
} -result {{gmid: header:1: header 'vgs,id,gm_id,vdsat,gds_id' is not vgs,id_per_w,gm_id,vdsat,gds_id} {gmid: short:3: 4 fields, not 5: 0.6,1e-7,16,0.06} {gmid: word:3: 'high' is not a number} {gmid: nan:3: 'nan' is not a number} {gmid: falling:3: vgs 0.5 does not rise} {gmid: noheader:1: header '0.5,1e-8,20,0.05,0.5' is not vgs,id_per_w,gm_id,vdsat,gds_id} {gmid: onerow: fewer than two rows}}
