# Row's unit netlist, rate and row timing

source [file join $::hp_root unit schematic.tcl]
source [file join $::hp_root unit row_timing.tcl]
source [file join $::hp_root tests signed.tcl]
set unitdir [file join $::hp_root build tests unit]
file delete -force $unitdir
file mkdir $unitdir

proc unit_read {path} {
    if {![file isfile $path]} { error "no file $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}
set unitnet [unit_read [file join $::hp_root build spice hp_unit.spice]]
set neuronpath [file join $::hp_root build spice hp_neuron.spice]
set synapsepath [file join $::hp_root build spice hp_synapse.spice]

# the netlist
puts "unit: the schematic"
test unit-ports "hp_unit has the straps and the tile's own pins, in order" -body {
    regexp -line -inline {^\.subckt hp_unit .*$} $unitnet
} -result {{.subckt hp_unit VDD VSS VREF VTH DUMP IBIAS IW SPK RESET FIRE}}
test unit-blocks "the neuron, its OTA and the synapse stand in the unit as in their own schematics" -body {
    set neuron [unit_read $neuronpath]
    set synapse [unit_read $synapsepath]
    lmap block [concat [unit::blocks $neuron $neuronpath {hp_ota hp_neuron}] [unit::blocks $synapse $synapsepath hp_synapse]] {
        expr {[string first $block $unitnet] >= 0}
    }
} -result {1 1 1}
test unit-syn-joined "the synapse's SYN is the neuron's SYN" -body {
    list [regexp -line -inline {^XNEURON .*$} $unitnet] [regexp -line -inline {^XSYNAPSE .*$} $unitnet]
} -result {{{XNEURON VDD VSS IBIAS SYN VREF VTH RESET FIRE VMEM hp_neuron}} {{XSYNAPSE VDD VSS IW SPK SYN DUMP hp_synapse}}}
test unit-block-missing "a neuron file without the OTA's block is refused" -body {
    catch {unit::netlist $neuronpath "* nothing\n" $synapsepath [unit_read $synapsepath]} err
    set err
} -match glob -result {unit: no .subckt hp_ota ... .ends hp_ota block in *}

# the unit's rate against the neuron's own at tt, both from their sign-offs
puts "unit: the rate against the neuron's"
foreach name {f_low_khz f_high_khz} {
    test unit-rate-neuron-$name "the unit's $name at tt within 2 % of the neuron's with an ideal source" -body {
        set got [dict get [signed::figures unit rate tt $name] $name]
        set neuron [dict get [signed::figures neuron rate tt $name] $name]
        puts "unit: $name [format %.4g $got] kHz, the neuron's [format %.4g $neuron] kHz"
        expr {abs($got / $neuron - 1) < 0.02}
    } -result 1
}

# the row timing's deck and its reading of the first FIRE
puts "unit: the row timing"
test unit-row-deck "sixteen units, each with its own current, sink and reset, and a first FIRE each" -body {
    set corner {name tt process tt temp 27 vdd 3.3 res nom cap nom}
    set deck [row_timing::deck /dev/null $corner]
    list [regexp -all -line {^X\d+ .* hp_unit$} $deck] [regexp -all -line {^Iw\d+ } $deck] \
        [regexp -all -line {^Iref\d+ } $deck] [regexp -all -line {^Vreset\d+ } $deck] \
        [regexp -all -line {^meas tran first\d+ } $deck] [string match *d_cosim* $deck]
} -result {16 16 16 16 16 0}
proc unit_row_case {name crossing} {
    set deck "* one fire line\nVf fire1 0 PWL(0 0 1u 0 2u $crossing)\n.control\ntran 10n 3u\nmeas tran first1 when v(fire1)=1.65 rise=1\n.endc\n.end\n"
    set saved $::row_timing::count
    set ::row_timing::count 1
    set rc [catch {row_timing::run $deck [file join $::unitdir $name] 1 0} result]
    set ::row_timing::count $saved
    return [list $rc $result]
}
test unit-row-read "a first FIRE is read from the run" -body {
    lassign [unit_row_case fires 3.3] rc result
    lassign $result seconds times
    list $rc [expr {abs([lindex $times 0] - 1.5e-6) < 1e-8}]
} -result {0 1}
test unit-row-no-fire "a unit that never fires fails the timing" -body {
    unit_row_case silent 1.0
} -match glob -result {1 {*}}

# Four tiles: two side by side, one flipped over them and one flipped under them, so that the
# rows share VDD at the top edge and VREF at the bottom edge. Magic's full rules find no error.
puts "unit: four tiles abutted"
test unit-abut "tiles abut side by side, and row over row with every other row flipped" -body {
    addpath [file join $::hp_root build mag]
    load hp_unit
    select top cell
    units microns
    lassign [box values] x1 y1 x2 y2
    units default
    if {"hp_unit_abut" in [cellname list allcells]} { load hp_unit; cellname delete hp_unit_abut }
    cellname create hp_unit_abut
    load hp_unit_abut
    set below [expr {$y1 - ($y2 - $y1)}]
    foreach {x y flip} [list $x1 $y1 "" $x2 $y1 "" $x1 $y2 v $x1 $below v] {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell hp_unit {*}$flip
    }
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    set count
} -result 0
