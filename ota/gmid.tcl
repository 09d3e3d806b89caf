# gm/Id tables and their look-up

source [file join [file dirname [file dirname [file normalize [info script]]]] common spice.tcl]

namespace eval gmid {
    variable models {nfet sky130_fd_pr__nfet_g5v0d10v5 pfet sky130_fd_pr__pfet_g5v0d10v5}
    variable width 10
    variable lengths {0.5 1 2 4}
    variable vds 1.65
    variable vgs_from 0.2
    variable vgs_to 2.5
    variable vgs_step 0.01
    variable points 231
    variable columns {vgs id_per_w gm_id vdsat gds_id}
}

# The table of TYPE (nfet or pfet) and length L in DIR.
proc gmid::path {dir type l} {
    return [file join $dir ${type}_l[string map {. p} $l].csv]
}

# The model's own parameter PARAM of the instance X<tag> of MODEL at top level.
proc gmid::probe {tag model param} {
    return "@m.x$tag.m$model\[$param\]"
}

# Run the tables at the corner that HEADER (corners::header) sets up; write them into DIR and
# return their paths, nfet l = 0.5 .. 4 then pfet. All eight devices sit in one deck on one gate
# sweep, in the run folder DIR/run, and the figures are the BSIM4 instance's own inside the
# kit's subckt. One CSV a type and length, DIR/TYPE_lL.csv, holds the columns
#   vgs       |VGS|                V
#   id_per_w  |Id| / W             A/um
#   gm_id     gm / |Id|            1/V
#   vdsat     |vdsat| of the model V
#   gds_id    gds / |Id|           1/V
# after # lines that give the device, the bias, the corner and the run.
proc gmid::tables {dir header} {
    variable models
    variable width
    variable lengths
    variable vds
    variable vgs_from
    variable vgs_to
    variable vgs_step
    variable points
    variable columns
    set run [file join $dir run]
    file mkdir $run
    foreach f [glob -nocomplain -directory $run *.dat] { file delete $f }

    set corner [string trim [lindex [split $header \n] 0]]
    set deck "* gm/Id tables: g5v0d10v5 nfet and pfet, w = $width um, |VDS| = $vds V, body on source\n"
    append deck $header\n
    append deck "Vgs gn 0 0\n"
    append deck "* PMOS gate at minus the sweep: |VGS| is the same for both types\n"
    append deck "Egp gp 0 gn 0 -1\n"
    append deck "Vdn dn 0 $vds\n"
    append deck "Vdp dp 0 -$vds\n"
    set saves {}
    set writes {}
    set i 0
    foreach {type model} $models {
        foreach l $lengths {
            incr i
            set tag [string index $type 0]$i
            if {$type eq "nfet"} {
                append deck "X$tag dn gn 0 0 $model w=$width l=$l\n"
            } else {
                append deck "X$tag dp gp 0 0 $model w=$width l=$l\n"
            }
            set vecs {}
            foreach p {id gm gds vdsat} { lappend vecs [probe $tag $model $p] }
            lappend saves {*}$vecs
            lappend writes "wrdata [file tail [file rootname [path $run $type $l]]].dat [join $vecs]"
        }
    }
    append deck ".control\n"
    append deck "save v(gn) [join $saves]\n"
    append deck "dc Vgs $vgs_from $vgs_to $vgs_step\n"
    append deck "set wr_singlescale\n"
    append deck "set wr_vecnames\n"
    append deck "[join $writes \n]\n"
    append deck ".endc\n.end\n"
    spice::run $run gmid $deck

    set out {}
    foreach {type model} $models {
        foreach l $lengths {
            set dat [file join $run [file tail [file rootname [path $run $type $l]]].dat]
            if {![file isfile $dat]} { error "gmid::tables: ngspice wrote no $dat" }
            set fh [open $dat]
            set lines [split [string trim [::read $fh]] \n]
            close $fh
            set rows [lrange $lines 1 end]
            if {[llength $rows] != $points} {
                error "gmid::tables: $dat holds [llength $rows] points, the sweep has $points"
            }
            set csv [path $dir $type $l]
            set fh [open $csv w]
            puts $fh "# gm/Id table: $model w=$width l=$l um, |VDS| = $vds V, VSB = 0, |VGS| $vgs_from to $vgs_to V by $vgs_step V"
            puts $fh "# [string trimleft $corner {* }]"
            puts $fh "# run: [file join $run gmid.sp]"
            puts $fh "# units: V, A/um, 1/V, V, 1/V"
            puts $fh [join $columns ,]
            foreach row $rows {
                lassign $row vgs id gm gds vdsat
                set id [expr {abs($id)}]
                if {$id <= 0} { error "gmid::tables: $dat: zero drain current at VGS $vgs" }
                puts $fh [format "%.4f,%.6e,%.6e,%.6e,%.6e" [expr {abs($vgs)}] [expr {$id / $width}] \
                    [expr {$gm / $id}] [expr {abs($vdsat)}] [expr {$gds / $id}]]
            }
            close $fh
            lappend out $csv
        }
    }
    return $out
}

# The rows of the table PATH, each a list in the order of gmid::columns. A missing file, a
# header other than the columns, a row not of five numbers or |VGS| not rising is an error.
proc gmid::read_table {path} {
    variable columns
    if {![file isfile $path]} { error "gmid: no table $path" }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    set rows {}
    set header 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {!$header} {
            if {$t ne [join $columns ,]} { error "gmid: $path:$lineno: header '$t' is not [join $columns ,]" }
            set header 1
            continue
        }
        set row [split $t ,]
        if {[llength $row] != [llength $columns]} { error "gmid: $path:$lineno: [llength $row] fields, not [llength $columns]: $t" }
        foreach v $row {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]} {
                error "gmid: $path:$lineno: '$v' is not a number"
            }
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            error "gmid: $path:$lineno: vgs [lindex $row 0] does not rise"
        }
        lappend rows $row
    }
    if {!$header} { error "gmid: $path: no header line" }
    if {[llength $rows] < 2} { error "gmid: $path: fewer than two rows" }
    return $rows
}

# The row of table PATH at VALUE of COLUMN (gm_id, vgs or id_per_w), interpolated between the
# two rows around it, as a dict of the columns. The search runs over the stretch of rows,
# ending at the strong-inversion end, in which COLUMN is strictly monotone; id_per_w is
# interpolated on its logarithm (exponential in weak inversion).
proc gmid::lookup {path value {column gm_id}} {
    variable columns
    set k [lsearch -exact {vgs id_per_w gm_id} $column]
    if {$k < 0} { error "gmid::lookup: column '$column': vgs, id_per_w or gm_id" }
    set c [lsearch -exact $columns $column]
    if {![string is double -strict $value]} { error "gmid::lookup: $column '$value' is not a number" }
    set rows [read_table $path]
    # sense: +1 where the column rises with |VGS|, -1 for gm/Id
    set sense [expr {$column eq "gm_id" ? -1 : 1}]
    set last [expr {[llength $rows] - 1}]
    set first $last
    while {$first > 0 && $sense * ([lindex $rows $first $c] - [lindex $rows [expr {$first - 1}] $c]) > 0} {
        incr first -1
    }
    set lo [lindex $rows $first $c]
    set hi [lindex $rows $last $c]
    if {$sense < 0} { lassign [list $hi $lo] lo hi }
    if {$first == $last || $value < $lo || $value > $hi} {
        error "gmid::lookup: $column $value is outside the table $path ($lo to $hi)"
    }
    # Bisection: rows a and b bracket value, a the weaker.
    set a $first
    set b $last
    while {$b - $a > 1} {
        set m [expr {($a + $b) / 2}]
        if {$sense * ([lindex $rows $m $c] - $value) > 0} { set b $m } else { set a $m }
    }
    set va [lindex $rows $a $c]
    set vb [lindex $rows $b $c]
    if {$column eq "id_per_w"} {
        set f [expr {log($value / $va) / log($vb / $va)}]
    } else {
        set f [expr {($value - $va) / double($vb - $va)}]
    }
    set out {}
    foreach name $columns ra [lindex $rows $a] rb [lindex $rows $b] {
        dict set out $name [expr {$ra + $f * ($rb - $ra)}]
    }
    dict set out $column [expr {double($value)}]
    return $out
}

# tclsh ota/gmid.tcl OUTDIR LIMITS CORNER...: the tables of each named corner of LIMITS in
# OUTDIR/CORNER/.
proc gmid::main {argv} {
    if {[llength $argv] < 3} { error "usage: tclsh ota/gmid.tcl OUTDIR LIMITS CORNER..." }
    set argv [lassign $argv outdir limits]
    uplevel #0 [list source [file join [file dirname [file dirname [file normalize [info script]]]] common corners.tcl]]
    set all [corners::read $limits]
    foreach name $argv {
        set i [lsearch -exact -index 1 $all $name]
        if {$i < 0} { error "gmid: $limits has no corner $name" }
        set paths [tables [file join $outdir $name] [corners::header [lindex $all $i]]]
        puts "gmid $name: [llength $paths] tables in [file join $outdir $name]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gmid::main $::argv} err]} {
        puts stderr "gmid: $err"
        exit 1
    }
}
