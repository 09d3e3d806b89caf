# spice: run one ngspice deck in its own folder and read the figures it prints.
#
# run: DIR/NAME.sp is the whole deck; DIR/.spiceinit holds one thread and the HSPICE-compatible
# mode the kit's models need; ngspice -b runs in DIR, its output (stdout and stderr) kept in
# DIR/NAME.log and returned. One run folder a run: a second deck in the same folder would share
# its .spiceinit and data files, so it is refused. ngspice reports most errors with exit 0, so
# the output is read for its error lines too; a run with one is an error quoting it, never a
# result. No time-out: a deck bounds its own work by its point counts.
#
# figures: every line `name = number` of the output (echo "name = $&x", and meas, which pads
# with spaces and may append at= or targ= trig= fields), as a dict. A figure line with no
# number or a garbled one, or a name printed twice, is an error, never skipped. ngspice's own
# memory report line `Stack = 0 bytes.` is not a figure.
#
# Plain Tcl: runs in tclsh and in Magic's interpreter.

namespace eval spice {
    # The program run; a test points it elsewhere to see a missing ngspice refused.
    variable program ngspice
    # Lines that mark an ngspice error. "instance line, ignored" is ngspice's warning for a
    # deck line it drops (a resistor with no value): the deck is not the one written.
    variable error_marks {
        "Error" "error:" "fatal" "Simulation interrupted" "no simulations run"
        "Timestep too small" "instance line, ignored"
    }
    # ngspice's own report lines that read like a figure (the memory report after a batch run).
    variable own_lines {{^Stack = [0-9]+ bytes\.$}}
}

# Run TEXT as DIR/NAME.sp; return ngspice's output.
proc spice::run {dir name text} {
    variable program
    variable error_marks
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} { error "spice::run: deck name '$name': letters, digits, . _ - only" }
    set exe [auto_execok $program]
    if {$exe eq ""} { error "spice::run $name.sp: no ngspice: '$program' is not found on PATH" }
    file mkdir $dir
    foreach other [glob -nocomplain -directory $dir -tails -types f *.sp] {
        if {$other ne "$name.sp"} {
            error "spice::run $name.sp: $dir already holds the deck $other (one run folder a run)"
        }
    }
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    file delete $log
    set fh [open $deck w]
    puts -nonewline $fh $text
    if {[string index $text end] ne "\n"} { puts $fh "" }
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ngbehavior=hsa"
    close $fh

    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$exe -b $name.sp 2>@1} out opts]
    cd $here
    set fh [open $log w]
    puts $fh $out
    close $fh

    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default { error "spice::run $deck: could not run $program: $out" }
        }
    }
    foreach line [split $out \n] {
        foreach mark $error_marks {
            if {[string first $mark $line] >= 0} {
                error "spice::run $deck: ngspice error (exit $status): [string trim $line]"
            }
        }
    }
    if {$status ne "0"} {
        set last ""
        foreach line [split $out \n] { if {[string trim $line] ne ""} { set last [string trim $line] } }
        error "spice::run $deck: ngspice exit $status: $last"
    }
    return $out
}

# Every figure line `name = number` of TEXT, as a dict name -> number.
proc spice::figures {text} {
    variable own_lines
    set num {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    set figs {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$} $t -> name rest]} continue
        set own 0
        foreach re $own_lines { if {[regexp $re $t]} { set own 1 } }
        if {$own} continue
        set rest [string trim $rest]
        if {$rest eq ""} { error "figure $name printed with no value" }
        set value [lindex [split $rest] 0]
        set tail [string trim [string range $rest [string length $value] end]]
        if {![regexp "^$num\$" $value]} { error "figure $name: '$rest' is not a number" }
        # meas appends at=, targ= and trig= (or from= to=) after the value.
        if {$tail ne "" && ![regexp "^(\[a-z\]+=\\s*$num\\s*)+\$" $tail]} {
            error "figure $name: '$rest' is not a number"
        }
        if {[dict exists $figs $name]} { error "figure $name printed twice" }
        dict set figs $name $value
    }
    return $figs
}

# The value of figure NAME in FIGS (from spice::figures).
proc spice::figure {figs name} {
    if {![dict exists $figs $name]} { error "figure $name missing" }
    return [dict get $figs $name]
}
