# Unit schematic from the neuron's and the synapse's

source [file join [file dirname [info script]] .. common devices.tcl]

namespace eval unit {}

# The .subckt NAME ... .ends NAME blocks of TEXT, in order
proc unit::blocks {text path names} {
    set out {}
    foreach name $names {
        if {![regexp "(?w)^\\.subckt $name .*?^\\.ends $name *\$" $text block]} {
            error "unit: no .subckt $name ... .ends $name block in $path"
        }
        lappend out $block
    }
    return $out
}

# The unit's netlist: the neuron with its OTA, the synapse, and the tile that joins them on SYN
proc unit::netlist {neuron_path neuron synapse_path synapse} {
    set l [list "* hp_unit: the row's unit, written by unit/schematic.tcl from the neuron's and the synapse's schematics"]
    lappend l {*}[blocks $neuron $neuron_path {hp_ota hp_neuron}] {*}[blocks $synapse $synapse_path hp_synapse]
    lappend l ".subckt hp_unit VDD VSS VREF VTH DUMP IBIAS IW SPK RESET FIRE"
    lappend l "XNEURON VDD VSS IBIAS SYN VREF VTH RESET FIRE VMEM hp_neuron"
    lappend l "XSYNAPSE VDD VSS IW SPK SYN DUMP hp_synapse"
    lappend l ".ends hp_unit"
    return "[join $l \n]\n"
}

proc unit::main {argv} {
    if {[llength $argv] != 3} { error "usage: tclsh unit/schematic.tcl NEURON_SPICE SYNAPSE_SPICE OUT" }
    lassign $argv neuron_path synapse_path out
    foreach path [list $neuron_path $synapse_path] {
        if {![file readable $path]} { error "cannot read $path" }
    }
    set fh [open $neuron_path]; set neuron [read $fh]; close $fh
    set fh [open $synapse_path]; set synapse [read $fh]; close $fh
    devices::write $out [netlist $neuron_path $neuron $synapse_path $synapse]
    puts "unit: wrote $out"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {unit::main $::argv} err]} {
        puts stderr "unit: $err"
        exit 1
    }
}
