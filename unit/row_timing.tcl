# Row cost from sixteen units

source [file join [file dirname [info script]] .. common corners.tcl]

namespace eval row_timing {
    variable count 16
    variable current 50e-9
    variable stop 60e-6
}

# The deck: COUNT extracted units at tt side by side, each with its own weight current and IBIAS
# sink, SPK held high, from VREF to past the first FIRE. Each RESET is the controller's 500 ns
# power-up pulse, which is all that the controller does before the first FIRE: two d_cosim
# instances of the controller in one ngspice 45 run end in a segmentation fault, after the
# warning "Duplicate value 1 in cm_irreversible()", also with two libraries built from renamed
# modules.
proc row_timing::deck {netlist corner} {
    variable count
    variable current
    variable stop
    set d "* sixteen hp_unit tiles from VREF to the first FIRE\n[corners::header $corner include]\n"
    append d ".options rshunt=1e12\n.include $netlist\n"
    append d "Vdd vdd 0 3.3\nVref vref 0 1.0\nVth vth 0 2.2\nVspk spk 0 3.3\n"
    for {set k 1} {$k <= $count} {incr k} {
        append d "Iw$k vdd iw$k DC $current\nIref$k ibias$k 0 10u\n"
        append d "X$k vdd 0 vref vth vref ibias$k iw$k spk reset$k fire$k hp_unit\n"
        append d "Vreset$k reset$k 0 PWL(0 3.3 500n 3.3 501n 0)\n"
    }
    # a hundredth of Cint's 1.2 V ramp at the weight current, the rate benches' step
    set step [expr {2.126e-12 * 1.2 / $current / 100}]
    append d ".control\ntran $step $stop 0 $step\n"
    for {set k 1} {$k <= $count} {incr k} {
        append d "meas tran first$k when v(fire$k)=1.65 rise=1\n"
    }
    append d ".endc\n.end\n"
    return $d
}

# Run the deck in DIR with THREADS threads on the cores CORES; returns the wall seconds and
# the first FIRE times
proc row_timing::run {deck dir threads cores} {
    variable count
    file mkdir $dir
    set fh [open [file join $dir row.sp] w]; puts -nonewline $fh $deck; close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=$threads"
    puts $fh "set ngbehavior=hsa"
    close $fh
    set here [pwd]
    cd $dir
    # timed by time, since Magic's interpreter, where the tests run this, has no clock command
    set us [lindex [time { set rc [catch {exec taskset -c $cores ngspice -b row.sp 2>@1} out] }] 0]
    set seconds [expr {$us / 1e6}]
    cd $here
    set fh [open [file join $dir row.log] w]; puts $fh $out; close $fh
    if {$rc} { error "row timing: ngspice failed in $dir: [string range $out end-400 end]" }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|.*timestep too small)} $line]} { error "row timing: ngspice error in $dir: $line" }
    }
    set times {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![regexp -line "^first$k\\s*=\\s*(\\S+)" $out -> t] || ![string is double -strict $t]} {
            error "row timing: no first FIRE of unit $k in $dir"
        }
        lappend times $t
    }
    return [list $seconds $times]
}

proc row_timing::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh unit/row_timing.tcl NETLIST OUTDIR" }
    lassign $argv netlist outdir
    if {![file readable $netlist]} { error "row timing: cannot read $netlist (run make signoff)" }
    foreach corner [corners::read signoff/unit.limits.toml] {
        if {[dict get $corner name] eq "tt"} { set tt $corner }
    }
    set deck [deck [file normalize $netlist] $tt]
    foreach {threads cores} {1 0 4 0-3} {
        puts "row timing: sixteen units at tt, $threads thread(s) on core(s) $cores"
        lassign [run $deck [file join $outdir threads$threads] $threads $cores] seconds times
        set first [::tcl::mathfunc::min {*}$times]
        set last [::tcl::mathfunc::max {*}$times]
        puts [format "row timing: %d thread(s): %.1f s, first FIRE at %.3f to %.3f us" $threads $seconds \
            [expr {$first * 1e6}] [expr {$last * 1e6}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {row_timing::main $::argv} err]} {
        puts stderr $err
        exit 1
    }
}
