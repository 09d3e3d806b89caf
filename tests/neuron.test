# Neuron schematic and benches

# The benches on the extracted layout run on the netlist that the sign-off of the same make test
# extracted, and the OTA's own supply figure is that sign-off's.
source [file join $::hp_root neuron schematic.tcl]
source [file join $::hp_root tests signed.tcl]
set neurondir [file join $::hp_root build tests neuron]
file delete -force $neurondir
file mkdir $neurondir
set neuronnet [file join $::hp_root build spice hp_neuron.spice]
set neuronota [file join $::hp_root build spice hp_ota.spice]
namespace eval ::neuron_test_sizes [list source [file join $::hp_root neuron sizes.tcl]]
set neuronsizes $::neuron_test_sizes::hp_neuron_sizes

proc neuron_read {path} {
    if {![file isfile $path]} { error "no file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}
proc neuron_write {name text} {
    set path [file join $::neurondir $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# Figures of signoff sim on the neuron's NETLIST, as "BENCH CORNER" -> {name value ...}
proc neuron_sim {out benches netlist args} {
    set here [pwd]
    cd $::hp_root
    set on [list --schematic -D schematic=$netlist]
    puts "neuron: signoff sim $benches [join $args] on [string map [list $::hp_root/ {}] $netlist]"
    # Magic's interpreter has no clock command, so the run is timed by time
    set us [lindex [time {
        set status [catch {exec signoff sim signoff/neuron.toml {*}$benches {*}$on \
                               --samples 0 --out $out {*}$args 2>@1} text]
    }] 0]
    cd $here
    puts [format "neuron: done in %.1f s" [expr {$us / 1e6}]]
    if {$status && ![string match "*child process exited abnormally*" $text]} { error "signoff sim did not run: $text" }
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+): (.*)$} $line -> bench corner rest] || $bench ni $benches} continue
        set figures {}
        foreach item [split $rest ,] {
            if {![regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value] || ![string is double -strict $value]} {
                error "$bench at $corner: unread figure '[string trim $item]'"
            }
            dict set figures $name $value
        }
        dict set found "$bench $corner" $figures
    }
    if {![dict size $found]} { error "signoff sim printed no figures: [string range $text 0 800]" }
    return $found
}

# the netlist
puts "neuron: the schematic"
test neuron-ports "hp_neuron has the ports of the plan's table, in order" -body {
    regexp -line -inline {^\.subckt hp_neuron .*$} [neuron_read $neuronnet]
} -result {{.subckt hp_neuron VDD VSS IBIAS SYN VREF VTH RESET FIRE VMEM}}
test neuron-ota-whole "the OTA's subcircuit is placed as signed off, with no m on it" -body {
    set text [neuron_read $neuronnet]
    list [expr {[string first [neuron::ota_block [neuron_read $neuronota]] $text] >= 0}] \
        [regexp -line -inline {^X1 .*$} $text]
} -result {1 {{X1 VDD VSS VREF SYN VMEM IBIAS hp_ota}}}
test neuron-mult "every kit device of the neuron carries mult equal to m" -body {
    set block [lindex [regexp -inline {(?w)^\.subckt hp_neuron .*?^\.ends hp_neuron} [neuron_read $neuronnet]] 0]
    set bad {}
    foreach line [split $block \n] {
        if {![string match X* $line] || [string match "X1 *" $line]} continue
        if {![regexp {mult=(\S+) m=(\S+)$} $line -> mult m] || $mult ne $m} { lappend bad $line }
    }
    set bad
} -result {}
test neuron-cint-sides "Cint's top plate on VMEM and its bottom plate on SYN" -body {
    regexp -line -inline {^XCINT \S+ \S+} [neuron_read $neuronnet]
} -result {{XCINT VMEM SYN}}
test neuron-sizes-missing "a sizes dict without the comparator's tail is refused" -body {
    catch {neuron::netlist [dict remove $neuronsizes tail] [neuron_read $neuronota]} err
    set err
} -result {neuron: the sizes have no tail}
test neuron-ota-missing "an OTA file with no hp_ota subcircuit is refused" -body {
    catch {neuron::netlist $neuronsizes "* nothing here\n"} err
    set err
} -match glob -result {*no .subckt hp_ota*}

# Cint by a second simulation, for the rate's hand value
puts "neuron: Cint at tt"
set cint [dict get $neuronsizes cint]
set cunits [expr {[dict get $cint rows] * [dict get $cint cols]}]
set cdeck "* Cint alone\n.lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt\n"
append cdeck "Vc top 0 DC 0 AC 1\nXc top 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $cint w] l=[dict get $cint l] mult=$cunits m=$cunits\n"
append cdeck ".control\nac lin 1 1e6 1e6\nlet c = mag(i(vc))/(2*pi*1e6)\necho \"cint = \$&c\"\n.endc\n.end\n"
source [file join $::hp_root common spice.tcl]
set cvalue [spice::figure [spice::figures [spice::run [file join $neurondir cint] cint $cdeck]] cint]
puts "neuron: Cint [format %.4g [expr {$cvalue * 1e12}]] pF"

# rate at tt against the hand value
set rate [neuron_sim [file join $neurondir rate] rate $neuronnet --corner tt]
test neuron-rate-low-hand "the rate at 5 nA within 1 % of I / (Cint dV)" -body {
    set hand [expr {5e-9 / ($cvalue * 1.2) / 1e3}]
    set got [dict get $rate "rate tt" f_low_khz]
    puts "neuron: f_low [format %.4f $got] kHz, by hand [format %.4f $hand] kHz"
    expr {abs($got / $hand - 1) < 0.01}
} -result 1
test neuron-dead-time "the dead time at 500 nA, 1 / f - Cint dV / I, within 336 ns" -body {
    set f [expr {[dict get $rate "rate tt" f_high_khz] * 1e3}]
    set dead [expr {1 / $f - $cvalue * 1.2 / 500e-9}]
    puts "neuron: dead time at tt [format %.1f [expr {$dead * 1e9}]] ns"
    expr {$dead > 0 && $dead < 336e-9}
} -result 1

# A copy without Cint fires every few hundred ns: the count must end each current's run.
set nocint [neuron_write hp_neuron_no_cint.spice [regsub -line {^XCINT .*$} [neuron_read $neuronnet] "* Cint left out"]]
test neuron-no-cint "without Cint each current's run ends at the fourth edge and the span falls far under 50" -body {
    set figures [neuron_sim [file join $neurondir no_cint] rate $nocint --corner tt]
    set log [neuron_read [file join $neurondir no_cint spec rate tt run.log]]
    set counted [llength [regexp -all -inline -line {^edges at \S+ A: 4$} $log]]
    set span [dict get $figures "rate tt" span]
    puts "neuron: no Cint: span [format %.3g $span], $counted of 9 currents ended by the count"
    list $counted [expr {$span < 50}]
} -result {9 1}

# the start, reset and supply benches at every corner, on the extracted layout
set neuronext [signed::netlist neuron hp_neuron]
set start [neuron_sim [file join $neurondir start] start $neuronext -j [expr {max(1, [exec nproc])}]]
# The window may close before VMEM has come all the way down from the rail, so the test asks
# only that VMEM ends in the integrator's range, under VTH by half a volt.
test neuron-start "from a saturated integrator with no power-up pulse, FIRE and RESET rise and VMEM ends under VTH at every corner" -body {
    set bad {}
    dict for {where f} $start {
        puts "neuron: $where: $f"
        set v [dict get $f vmem_end_v]
        if {[dict get $f fires_ns] >= 5000 || [dict get $f reset_ns] >= 5000 || $v > 1.7 || $v < 0.5} {
            lappend bad "$where: $f"
        }
    }
    list [dict size $start] $bad
} -result {18 {}}

set nbenches [neuron_sim [file join $neurondir reset_supply] {reset supply} $neuronext -j [expr {max(1, [exec nproc])}]]
test neuron-reset "VMEM back within 1 % of VTH - VREF of VREF inside T_RESET, 150 ns, at every corner" -body {
    set bad {}
    set slowest {0 none}
    dict for {where f} $nbenches {
        if {![string match "reset *" $where]} continue
        set settle [dict get $f settle_ns]
        if {$settle > [lindex $slowest 0]} { set slowest [list $settle $where] }
        if {$settle >= 150 || abs([dict get $f reset_error_mv]) >= 12} { lappend bad "$where: $f" }
    }
    dict for {where f} $nbenches { puts "neuron: $where: $f" }
    puts "neuron: slowest reset [format %.1f [lindex $slowest 0]] ns at [lindex $slowest 1]"
    set bad
} -result {}
test neuron-supply-hand "the quiescent supply current at tt against the OTA's own plus the comparator's two 10 uA branches" -body {
    set idd [dict get $nbenches "supply tt" idd_ua]
    # the OTA's supply bench at tt on its extracted layout, from the sign-off's run; it holds its
    # follower at 1.65 V, and here OUT sits at VREF, 1.0 V
    set ota [dict get [signed::figures ota supply tt idd_ua] idd_ua]
    set hand [expr {$ota + 2 * 10.0}]
    puts "neuron: quiescent supply at tt [format %.2f $idd] uA, by hand [format %.2f $hand] uA (OTA [format %.2f $ota] uA and 2 x 10 uA)"
    expr {abs($idd / $hand - 1) < 0.2}
} -result 1
