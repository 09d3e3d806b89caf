# Neuron schematic from the sizes

source [file join [file dirname [file dirname [file normalize [info script]]]] common devices.tcl]

namespace eval neuron {
    variable devices {cint switch_n switch_p resetb_n resetb_p bias_p bias_n tail pair load stage_p stage_n
                      inv1_n inv1_p inv2_n inv2_p}
    variable sizes {}
}

# The device line of sizes entry KIND, named X followed by NAME
proc neuron::dev {name kind d g s b} {
    variable sizes
    return [devices::mos $name $d $g $s $b [dict get $sizes $kind]]
}

# The .subckt hp_ota block of the OTA's schematic, which the neuron places whole
proc neuron::ota_block {text} {
    if {![regexp {(?w)^\.subckt hp_ota .*?^\.ends hp_ota *$} $text block]} {
        error "neuron: no .subckt hp_ota ... .ends hp_ota block in the OTA's schematic"
    }
    return $block
}

proc neuron::netlist {sizes ota} {
    variable devices
    foreach k $devices {
        if {![dict exists $sizes $k]} { error "neuron: the sizes have no $k" }
    }
    set ::neuron::sizes $sizes
    set l [list "* hp_neuron: integrate-and-fire neuron, written by neuron/schematic.tcl from neuron/sizes.tcl" \
               [ota_block $ota] "" ".subckt hp_neuron VDD VSS IBIAS SYN VREF VTH RESET FIRE VMEM"]

    # integrator
    lappend l "X1 VDD VSS VREF SYN VMEM IBIAS hp_ota"
    set c [dict get $sizes cint]
    set units [expr {[dict get $c rows] * [dict get $c cols]}]
    lappend l [devices::mim CINT VMEM SYN [dict get $c w] [dict get $c l] $units]

    # reset switch and its inverter
    lappend l [dev SN switch_n VMEM RESET SYN VSS]
    lappend l [dev SP switch_p VMEM RESETB SYN VDD]
    lappend l [dev RN resetb_n RESETB RESET VSS VSS]
    lappend l [dev RP resetb_p RESETB RESET VDD VDD]

    # comparator bias from IBIAS, a copy of the OTA's diode
    lappend l [dev BP bias_p NB IBIAS VDD VDD]
    lappend l [dev BN bias_n NB NB VSS VSS]
    lappend l [dev CT tail CT NB VSS VSS]

    # VMEM above VTH pulls DA down, and the second stage raises CO
    lappend l [dev PA pair DA VMEM CT VSS]
    lappend l [dev PB pair DB VTH CT VSS]
    lappend l [dev LA load DA DB VDD VDD]
    lappend l [dev LB load DB DB VDD VDD]
    lappend l [dev SP2 stage_p CO DA VDD VDD]
    lappend l [dev SN2 stage_n CO NB VSS VSS]

    # two inverters to FIRE
    lappend l [dev I1N inv1_n F1 CO VSS VSS]
    lappend l [dev I1P inv1_p F1 CO VDD VDD]
    lappend l [dev I2N inv2_n FIRE F1 VSS VSS]
    lappend l [dev I2P inv2_p FIRE F1 VDD VDD]
    lappend l ".ends hp_neuron"
    return "[join $l \n]\n"
}

proc neuron::main {argv} {
    if {[llength $argv] != 3} { error "usage: tclsh neuron/schematic.tcl SIZES OTA_SPICE OUT" }
    lassign $argv sizes_file ota_file out
    set sizes [devices::sizes $sizes_file hp_neuron_sizes]
    if {![file readable $ota_file]} { error "cannot read $ota_file" }
    set fh [open $ota_file]; set ota [read $fh]; close $fh
    devices::write $out [netlist $sizes $ota]
    puts "neuron: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {neuron::main $::argv} err]} {
        puts stderr "neuron: $err"
        exit 1
    }
}
