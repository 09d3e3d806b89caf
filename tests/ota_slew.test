# OTA slew bench against hand values and a finer step

set ota_slew [ota_sim slew $otanet]

# The slew deck's circuit with the input held at LEVEL.
proc ota_slew_held {level} {
    set circuit [ota_circuit ota_slew]
    if {[regsub -line {^Vin inp 0 PULSE\(.*\)$} $circuit "Vin inp 0 $level" circuit] != 1} {
        error "ota_slew.sp has no line Vin inp 0 PULSE(...)"
    }
    return $circuit
}

# Currents at the step's midpoint, 1.0 V, where the 10 to 90 % band is centred
set m5 [ota_device M5]
set m7 [ota_device M7]
set slewop [ota_deck slew_op $otanet "[ota_slew_held 1.0]\n.control\nsave all $m5\[id\] $m7\[id\]\nop\nlet i5 = abs($m5\[id\])\nlet i7 = abs($m7\[id\])\necho \"i5 = \$&i5\"\necho \"i7 = \$&i7\"\n.endc\n.end\n"]
set slewccsize [dict get $otasizes CC]
if {[dict get $slewccsize w] != [dict get $slewccsize l]} { error "Cc units are not square" }
set slewcc [kit::mim_c [dict get $slewccsize units] [dict get $slewccsize w]]
set slewload 2e-12
set slew_miller [expr {[spice::figure $slewop i5] / $slewcc / 1e6}]
set slew_output [expr {[spice::figure $slewop i7] / ($slewload + $slewcc) / 1e6}]
puts [format "  at 1.0 V: I5 %.2f uA, I7 %.2f uA, Cc %.3f pF; I5 / Cc %.2f V/us, I7 / (CL + Cc) %.2f V/us" \
    [expr {[spice::figure $slewop i5] * 1e6}] [expr {[spice::figure $slewop i7] * 1e6}] [expr {$slewcc * 1e12}] $slew_miller $slew_output]

# Both edges slew on Cc
# The rising edge is the one the output stage could limit, since M7 sources a fixed current. M6
# keeps conducting through it, so the first stage's I5 into Cc sets both edges.
test ota-slew-hand "sr_rise_vus and sr_fall_vus each within 25 % of I5 / Cc at the step's midpoint" -body {
    set text {}
    set fits {}
    foreach edge {rise fall} {
        set sr [dict get $ota_slew sr_${edge}_vus]
        lappend fits [expr {abs($sr / $slew_miller - 1) <= 0.25}]
        lappend text [format "%s %.2f V/us, I5 / Cc %.2f V/us, ratio %.3f" $edge $sr $slew_miller [expr {$sr / $slew_miller}]]
    }
    puts "  slew against I5 / Cc: [join $text {; }]"
    list {*}$fits [join $text {; }]
} -match glob -result {1 1 *}

test ota-slew-output-bound "neither edge reads within 25 % of I7 / (CL + Cc), the output stage's bound" -body {
    set text {}
    set fits {}
    foreach edge {rise fall} {
        set sr [dict get $ota_slew sr_${edge}_vus]
        lappend fits [expr {abs($sr / $slew_output - 1) <= 0.25}]
        lappend text [format "%s %.2f V/us, I7 / (CL + Cc) %.2f V/us, ratio %.3f" $edge $sr $slew_output [expr {$sr / $slew_output}]]
    }
    puts "  slew against I7 / (CL + Cc): [join $text {; }]"
    list {*}$fits [join $text {; }]
} -match glob -result {0 0 *}

test ota-slew-m6-conducts "M6 keeps a tenth of its quiescent current while OUT rises from 0.6 V to 1.4 V" -body {
    set m6 [ota_device M6]
    set circuit [ota_circuit ota_slew]
    set f [ota_deck slew_m6 $otanet "$circuit\n.control\nsave all v(out) $m6\[id\]\ntran 0.5n 1.05u\nlet i6 = abs($m6\[id\])\nlet w = (v(out) gt 0.6)*(v(out) lt 1.4)\nlet points = mean(w)*length(w)\nlet low = vecmin(w*i6 + (1 - w)*i6\[0\])\nlet quiescent = i6\[0\]\necho \"points = \$&points\"\necho \"low = \$&low\"\necho \"quiescent = \$&quiescent\"\n.endc\n.end\n"]
    set points [spice::figure $f points]
    if {$points < 10} { error "only $points points between 0.6 V and 1.4 V on the rising edge" }
    set low [spice::figure $f low]
    set quiescent [spice::figure $f quiescent]
    set text [format "M6 during the rising slew %.2f uA, quiescent %.2f uA, over %d points" \
        [expr {$low * 1e6}] [expr {$quiescent * 1e6}] [expr {round($points)}]]
    puts "  $text"
    list [expr {$low >= 0.1 * $quiescent}] $text
} -match glob -result {1 *}

# Settling against a ten times finer time step
test ota-slew-settle-step "settle_ns within 5 % of the deck run with a ten times finer time step" -body {
    set deck [ota_read [file join $::hp_root benches ota_slew.sp]]
    if {![regexp -line {^tran ([0-9.]+)n (\S+)$} $deck line step stop]} { error "ota_slew.sp has no line tran STEPn STOP" }
    set fine [string map [list $line "tran [expr {$step / 10.0}]n $stop"] $deck]
    set f [ota_deck slew_fine $otanet [string range $fine [string first \n $fine] end]]
    set a [dict get $ota_slew settle_ns]
    set b [spice::figure $f settle_ns]
    set text [format "settling at %sn %.3f ns, at %sn %.3f ns" $step $a [expr {$step / 10.0}] $b]
    puts "  $text"
    list [expr {abs($a / $b - 1) <= 0.05}] $text
} -match glob -result {1 *}

# Cc removed: the follower oscillates and never settles
test ota-slew-nocc-figures "with Cc removed the slew bench still prints every figure" -body {
    set f [ota_sim slew $otanocc]
    puts "  slew with Cc removed: [join [lmap {k v} $f {string cat "$k $v"}] {, }]"
    set missing {}
    foreach name {sr_rise_vus sr_fall_vus settle_rise_ns settle_fall_ns settle_ns} {
        if {![dict exists $f $name]} { lappend missing $name }
    }
    set missing
} -result {}

# OUT held at 1.0 V through 10 ohm inside a copy of the schematic: the output never reaches
# either edge's target, so each edge's settling must read the whole half period.
set otastuck [ota_write hp_ota_stuck.spice [string map [list ".ends hp_ota" "Rstuck OUT STUCK 10\nVstuck STUCK VSS 1.0\n.ends hp_ota"] [ota_read $otanet]]]
test ota-slew-stuck-output "an output held in place reads a settling time of the whole half period on both edges" -body {
    set f [ota_sim slew $otastuck]
    puts "  slew with OUT held: [join [lmap {k v} $f {string cat "$k $v"}] {, }]"
    lmap name {settle_rise_ns settle_fall_ns settle_ns} { format %.0f [dict get $f $name] }
} -result {1000 1000 1000}

# The settling's two bounds, each just inside and just past: an offset OUT - INP of 45 and 55 mV
# against the 50 mV of an output that follows, and a final value 9 and 11 mV from the rising
# edge's target against the 10 mV band. A source in series with M2's gate, inside a copy of
# the schematic, sets the offset; for the band it appears only above 1 V, after the offset is read.
proc ota_slew_gate {name source} {
    set text [ota_read $::otanet]
    if {[regsub -line {^(XM2 O1) INP } $text {\1 INPG } text] != 1} { error "the schematic has no line XM2 O1 INP" }
    ota_write $name [string map [list ".ends hp_ota" "$source\n.ends hp_ota"] $text]
}
proc ota_slew_settling {net} {
    set f [ota_sim slew $net]
    puts "  [file rootname [file tail $net]]: settle_rise_ns [dict get $f settle_rise_ns], settle_fall_ns [dict get $f settle_fall_ns]"
    lmap name {settle_rise_ns settle_fall_ns} { expr {[dict get $f $name] < 1000 ? "settled" : "whole"} }
}
test ota-slew-offset-bound "an offset of 45 mV still settles on both edges, 55 mV reads the whole half period" -body {
    list [ota_slew_settling [ota_slew_gate hp_ota_offset45.spice "Voffset INPG INP 0.045"]] \
        [ota_slew_settling [ota_slew_gate hp_ota_offset55.spice "Voffset INPG INP 0.055"]]
} -result {{settled settled} {whole whole}}
test ota-slew-band-bound "a rising edge that ends 9 mV from its target settles, 11 mV reads the whole half period" -body {
    list [ota_slew_settling [ota_slew_gate hp_ota_band9.spice "Boffset INPG INP V = V(INP) > 1 ? 0.009 : 0"]] \
        [ota_slew_settling [ota_slew_gate hp_ota_band11.spice "Boffset INPG INP V = V(INP) > 1 ? 0.011 : 0"]]
} -result {{settled settled} {whole settled}}
