# ngspice runs and their figures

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

# Run TEXT as DIR/NAME.sp in the folder DIR and return ngspice's output, also kept in
# DIR/NAME.log. A second deck in a used folder would share its .spiceinit and data files, so it
# is refused. There is no time-out, since a deck bounds its own work by its point counts.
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
    # one thread, and the HSPICE mode the kit's models need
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
    # ngspice reports most errors with exit 0, so its output is read for error lines too.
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

# Every figure line `name = number` of TEXT, as a dict name -> number. A figure line with no
# number or a garbled one, or a name printed twice, is an error, never skipped.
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
