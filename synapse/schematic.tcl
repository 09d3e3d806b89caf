# Synapse schematic from the sizes

source [file join [file dirname [info script]] .. common devices.tcl]

namespace eval synapse {
    variable devices {mirror cascode driver inv_n inv_p decap}
}

# The device line of sizes entry KIND, with the diffusion of its finger row
proc synapse::dev {sizes name kind d g s b} {
    set dev [dict get $sizes $kind]
    return "[devices::mos $name $d $g $s $b $dev] [devices::diffusion $dev]"
}

proc synapse::netlist {sizes} {
    variable devices
    foreach k $devices {
        if {![dict exists $sizes $k]} { error "synapse: the sizes have no $k" }
    }
    set s $sizes
    set l [list "* hp_synapse: current-steering synapse, written by synapse/schematic.tcl from synapse/sizes.tcl" \
               ".subckt hp_synapse VDD VSS IW SPK SYN DUMP"]

    # IW through the cascode's replica into the mirror's diode, so that IW sits one cascode
    # gate above MIRROR and the steered node STEER settles at MIRROR's level
    lappend l [dev $s REPLICA cascode IW IW MIRROR VSS]
    lappend l [dev $s DIODE mirror MIRROR MIRROR VSS VSS]
    lappend l [dev $s OUT mirror STEER MIRROR VSS VSS]

    # STEER to SYN during the spike, to DUMP between spikes
    lappend l [dev $s SYN cascode SYN GSYN STEER VSS]
    lappend l [dev $s DUMP cascode DUMP GDUMP STEER VSS]

    # each switch gate passed IW's level or pulled to VSS
    lappend l [dev $s PSYN driver IW SPK GSYN VSS]
    lappend l [dev $s QSYN driver GSYN SPKB VSS VSS]
    lappend l [dev $s PDUMP driver IW SPKB GDUMP VSS]
    lappend l [dev $s QDUMP driver GDUMP SPK VSS VSS]

    # SPKB
    lappend l [dev $s INVN inv_n SPKB SPK VSS VSS]
    lappend l [dev $s INVP inv_p SPKB SPK VDD VDD]

    # IW's decoupling, which holds the node at IW = 0 against SPK's edges
    set c [dict get $s decap]
    lappend l [devices::mim DECAP IW VSS [dict get $c w] [dict get $c l] [expr {[dict get $c rows] * [dict get $c cols]}]]
    lappend l ".ends hp_synapse"
    return "[join $l \n]\n"
}

proc synapse::main {argv} {
    if {[llength $argv] != 2} { error "usage: tclsh synapse/schematic.tcl SIZES OUT" }
    lassign $argv sizes_file out
    devices::write $out [netlist [devices::sizes $sizes_file hp_synapse_sizes]]
    puts "synapse: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {synapse::main $::argv} err]} {
        puts stderr "synapse: $err"
        exit 1
    }
}
