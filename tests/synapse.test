# Synapse schematic and its charge by hand

source [file join $::hp_root synapse schematic.tcl]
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

# Each junction of a device line alone at tt_hot: drain and source at 1.0 V, so that no channel
# current flows, gate and body at 0. The drain's and the source's currents are printed apart.
foreach corner [corners::read [file join $::hp_root signoff synapse.limits.toml]] {
    if {[dict get $corner name] eq "tt_hot"} { set hot $corner }
}
set deck "* synapse junctions alone at tt_hot\n[corners::header $hot include]\n"
foreach name {SYN OUT DUMP} {
    lassign [synapse_device $name] model params
    set lower [string tolower $name]
    append deck "Vd_$lower d_$lower 0 1.0\nVs_$lower s_$lower 0 1.0\nX$name d_$lower 0 s_$lower 0 $model $params\n"
}
append deck ".control\nop\n"
foreach name {syn out dump} {
    append deck "let d = -i(vd_$name)\nlet s = -i(vs_$name)\necho \"${name}_drain_pa = \$&d\"\necho \"${name}_source_pa = \$&s\"\n"
}
append deck ".endc\n.end\n"
set junction [spice::figures [spice::run [file join $synapsedir junctions] junctions $deck]]
foreach k [lsort [dict keys $junction]] { dict set junction $k [expr {[dict get $junction $k] * 1e12}] }
puts "synapse: junctions at tt_hot, pA: $junction"

test synapse-leak-junction "SYN's leak at tt_hot within 10 % of the SYN switch's drain junction alone" -body {
    set got [dict get [signed::figures synapse charge tt_hot leak_pa] leak_pa]
    set hand [dict get $junction syn_drain_pa]
    puts "synapse: leak [format %.3g $got] pA, the junction alone [format %.3g $hand] pA"
    expr {abs($got / $hand - 1) < 0.1}
} -result 1

# At IW = 0 no channel forms, since each switch gate rises only to IW's level, about 0 V, so the
# pedestal is leakage over the 4.55 us window: SYN's own junction, and the share of STEER's
# junctions that the SYN switch carries. Both switches are then under threshold, and their shares
# follow their gate levels, 1 / (1 + exp((GDUMP - GSYN) / (n UT))) for the SYN switch. The
# levels come from a run of the synapse alone: IW's node floats at IW = 0, and SPK's edges move
# it a few tens of mV.
set deck "* synapse gates at IW = 0, tt_hot\n[corners::header $hot include]\n.options reltol=1e-4 chgtol=1e-18\n[synapse_read $synapsenet]\n"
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
    set steer [expr {[dict get $junction out_drain_pa] + [dict get $junction syn_source_pa] + [dict get $junction dump_source_pa]}]
    set nut [expr {1.3 * 1.380649e-23 * (125 + 273.15) / 1.602177e-19}]
    set charge 0
    foreach gap $gapvalues span {0.05 4.0 0.5} {
        set share [expr {1 / (1 + exp($gap / $nut))}]
        set charge [expr {$charge + ([dict get $junction syn_drain_pa] + $share * $steer) * $span * 1e-3}]
    }
    puts "synapse: pedestal [format %.3g $got] fC, by hand [format %.3g $charge] fC"
    expr {abs($got / $charge - 1) < 0.2}
} -result 1
