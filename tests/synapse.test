# Synapse netlists and the charge by hand

source [file join $::hp_root synapse schematic.tcl]
source [file join $::hp_root synapse layout.tcl]
source [file join $::hp_root common corners.tcl]
source [file join $::hp_root common spice.tcl]
source [file join $::hp_root tests signed.tcl]
set synapsedir [file join $::hp_root build tests synapse]
file delete -force $synapsedir
file mkdir $synapsedir
set synapsenet [file join $::hp_root build spice hp_synapse.spice]
namespace eval ::synapse_test_sizes [list source [file join $::hp_root synapse sizes.tcl]]
set synapsesizes $::synapse_test_sizes::hp_synapse_sizes

proc synapse_read {path} {
    if {![file isfile $path]} { error "no file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# The device line of instance NAME in the synapse's netlist, as {model params}
proc synapse_device {name} {
    if {![regexp -line "^X$name \\S+ \\S+ \\S+ \\S+ (\\S+) (.*)$" [synapse_read $::synapsenet] -> model params]} {
        error "no device X$name in $::synapsenet"
    }
    return [list $model $params]
}

# A parameter of a device line's parameters
proc synapse_param {params key} {
    if {![regexp "(?:^| )$key=(\\S+)" $params -> value]} { error "no $key in '$params'" }
    return $value
}

# the netlist
puts "synapse: the schematic"
test synapse-ports "hp_synapse has the ports of the plan's table, in order" -body {
    regexp -line -inline {^\.subckt hp_synapse .*$} [synapse_read $synapsenet]
} -result {{.subckt hp_synapse VDD VSS IW SPK SYN DUMP}}
test synapse-mult "every kit device of the synapse carries mult equal to m" -body {
    set bad {}
    foreach line [split [synapse_read $synapsenet] \n] {
        if {![string match X* $line]} continue
        if {![regexp {mult=(\S+) m=(\S+)} $line -> mult m] || $mult ne $m} { lappend bad $line }
    }
    set bad
} -result {}
test synapse-steer-drain "the diffusion on STEER, the output's drains and the switches' sources, is under 28 um wide" -body {
    set width 0
    foreach {name key} {OUT ad SYN as DUMP as} {
        lassign [synapse_device $name] model params
        set width [expr {$width + [synapse_param $params $key] * [synapse_param $params m] / 0.29}]
    }
    puts "synapse: [format %.2f $width] um of diffusion on STEER"
    expr {$width < 28}
} -result 1
test synapse-sizes-missing "a sizes dict without the gate drivers is refused" -body {
    catch {synapse::netlist [dict remove $synapsesizes driver]} err
    set err
} -result {synapse: the sizes have no driver}

# the layout's device groups
puts "synapse: the layout's groups"
proc synapse_group {name} {
    foreach {n prim params} [synapse_layout::groups $::synapsesizes] {
        if {$n eq $name} { return [list $prim $params] }
    }
    error "no group $name"
}
test synapse-groups-cover "every device of the sizes is in a group that the primitives accept" -body {
    set bad {}
    foreach {name prim params} [synapse_layout::groups $synapsesizes] {
        if {[catch {hyaprim::checked $prim $params} err]} { lappend bad "$name: $err" }
    }
    list [llength [synapse_layout::groups $synapsesizes]] $bad
} -result {30 {}}
test synapse-mirror-units "the mirror holds four output fingers beside four of the diode's, crossed between two rows" -body {
    lassign [synapse_group mirror] prim p
    list $prim [dict get $p ratios] [expr {[dict get $p mult] * [dict get $p unit_fingers]}] [dict get $p pattern]
} -result {mirror {1 1} 4 {01 10}}
test synapse-switch-row "both switches share one row on STEER, each drain inside its two half fingers" -body {
    lassign [synapse_group switches] prim p
    list [dict get $p fingers] [dict get $p source] [dict get $p drains] [expr {[dict get $p w] * 2}]
} -result {AABB STEER {A SYN B DUMP} 1.0}
test synapse-mirror-fingers "a mirror of another finger count is refused" -body {
    set other $synapsesizes
    dict set other mirror m 8
    catch {synapse_layout::groups $other} err
    set err
} -result {synapse layout: the mirror has 8 fingers a side, and its pattern is drawn for four}

# charge at tt against IW T_SPK
set tspk 4e-6
foreach {current name} {5e-9 q_5na_fc 50e-9 q_50na_fc 500e-9 q_500na_fc} {
    test synapse-charge-hand-$name "the charge at tt within 5 % of IW T_SPK, drawn out of SYN" -body {
        set got [dict get [signed::figures synapse charge tt $name] $name]
        set hand [expr {$current * $tspk * 1e15}]
        puts "synapse: $name [format %.4g $got] fC, by hand [format %.4g $hand] fC"
        expr {abs($got / $hand - 1) < 0.05}
    } -result 1
}

# The synapse limits' corner tt_hot
proc synapse_hot {} {
    foreach corner [corners::read [file join $::hp_root signoff synapse.limits.toml]] {
        if {[dict get $corner name] eq "tt_hot"} { return $corner }
    }
    error "synapse: no corner tt_hot in signoff/synapse.limits.toml"
}

# The diffusion of each net of NETS in the netlist at PATH, at tt_hot: every device line with a
# drain or source on the net, alone, both its drain and source at 1.0 V so that no channel current
# flows, gate and body at 0. Returns net -> pA, the sum of those terminals' currents.
proc synapse_junctions {path nets dir} {
    set deck "* synapse junctions alone at tt_hot\n[corners::header [synapse_hot] include]\n"
    set sums {}
    set k 0
    foreach line [split [synapse_read $path] \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\S+) (.*)$} $line -> d g s b model params]} continue
        foreach {side net} [list d $d s $s] {
            set net [string toupper $net]
            if {$net ni $nets} continue
            incr k
            append deck "Vj$k j$k 0 1.0\nVo$k o$k 0 1.0\n"
            append deck [expr {$side eq "d" ? "Xj$k j$k 0 o$k 0 $model $params\n" : "Xj$k o$k 0 j$k 0 $model $params\n"}]
            dict lappend sums $net $k
        }
    }
    append deck ".control\nop\n"
    dict for {net ks} $sums {
        append deck "let sum = 0\n"
        foreach k $ks { append deck "let sum = sum - i(vj$k)\n" }
        append deck "echo \"[string tolower $net]_pa = \$&sum\"\n"
    }
    append deck ".endc\n.end\n"
    set figures [spice::figures [spice::run $dir junctions $deck]]
    set out {}
    foreach net $nets {
        set name [string tolower $net]_pa
        if {![dict exists $figures $name]} { error "synapse: no device has a drain or source on $net in $path" }
        dict set out $net [expr {[dict get $figures $name] * 1e12}]
    }
    return $out
}

# the sign-off's netlist, its junctions and its gate levels at IW = 0
set signednet [signed::netlist synapse hp_synapse]
set junction [synapse_junctions $signednet {SYN STEER} [file join $synapsedir junctions]]
puts "synapse: junctions of the sign-off's netlist at tt_hot, pA: $junction"

test synapse-leak-junction "SYN's leak at tt_hot within 10 % of SYN's junctions alone" -body {
    set got [dict get [signed::figures synapse charge tt_hot leak_pa] leak_pa]
    set hand [dict get $junction SYN]
    puts "synapse: leak [format %.3g $got] pA, the junction alone [format %.3g $hand] pA"
    expr {abs($got / $hand - 1) < 0.1}
} -result 1

# At IW = 0 no channel forms, since each switch gate rises only to IW's level, about 0 V, so the
# pedestal is leakage over the 4.55 us window: SYN's own junction, and the share of STEER's
# junctions that the SYN switch carries. Both switches are then under threshold, and their shares
# follow their gate levels, 1 / (1 + exp((GDUMP - GSYN) / (n UT))) for the SYN switch. The
# levels come from a run of the synapse alone: IW's node floats at IW = 0, and SPK's edges move
# it a few tens of mV.
set deck "* synapse gates at IW = 0, tt_hot\n[corners::header [synapse_hot] include]\n.options reltol=1e-4 chgtol=1e-18\n[synapse_read $signednet]\n"
append deck {Vdd vdd 0 3.3
Iw vdd iw 0
Vsyn syn 0 1.0
Vdump dump 0 1.0
Vspk spk 0 PULSE(0 3.3 1u 2n 2n 3.998u 1)
X1 vdd 0 iw spk syn dump hp_synapse
.control
tran 0.5n 5.5u 0 0.5n
foreach t 0.9u 3u 5.4u
  meas tran s find v(x1.gsyn) at=$t
  meas tran d find v(x1.gdump) at=$t
  let gap = d - s
  echo "gap $t = $&gap"
end
.endc
.end
}
set gaps [spice::run [file join $synapsedir gates] gates $deck]
set gapvalues {}
foreach when {0.9u 3u 5.4u} {
    if {![regexp -line "^gap $when = (\\S+)$" $gaps -> value] || ![string is double -strict $value]} {
        error "synapse: no gate gap at $when in the gates run"
    }
    lappend gapvalues $value
}
puts "synapse: GDUMP - GSYN at IW = 0, tt_hot, before, during and after the spike: $gapvalues V"

test synapse-pedestal-hand "the pedestal at tt_hot within 20 % of the junctions' leakage over the window, drawn out of SYN" -body {
    set got [dict get [signed::figures synapse charge tt_hot pedestal_level_fc] pedestal_level_fc]
    set steer [dict get $junction STEER]
    set nut [expr {1.3 * 1.380649e-23 * (125 + 273.15) / 1.602177e-19}]
    set charge 0
    foreach gap $gapvalues span {0.05 4.0 0.5} {
        set share [expr {1 / (1 + exp($gap / $nut))}]
        set charge [expr {$charge + ([dict get $junction SYN] + $share * $steer) * $span * 1e-3}]
    }
    puts "synapse: pedestal [format %.3g $got] fC, by hand [format %.3g $charge] fC"
    expr {abs($got / $charge - 1) < 0.2}
} -result 1
