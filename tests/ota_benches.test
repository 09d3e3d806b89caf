# OTA benches against second simulations and hand values

source [file join $::hp_root common spice.tcl]
source [file join $::hp_root common corners.tcl]
source [file join $::hp_root common kit.tcl]
source [file join $::hp_root common devices.tcl]
source [file join $::hp_root ota schematic.tcl]

set otadir [file join $::hp_root build tests ota]
file delete -force $otadir
file mkdir $otadir
namespace eval ::otasizes [list source [file join $::hp_root ota sizes.tcl]]
set otasizes $::otasizes::hp_ota_sizes
set otabenches {ota_ac ota_loop ota_supply ota_slew ota_swing ota_icmr ota_cmrr ota_psrr ota_noise ota_thd ota_offset}

proc ota_write {name text} {
    set path [file join $::otadir $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
set otanet [ota_write hp_ota.spice [schematic::netlist $otasizes]]

proc ota_read {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# Figures of `signoff sim CONFIG BENCH` at CORNER, nominal only, from its line "BENCH CORNER: k=v, ...".
# A missed row exits 1 and still prints its figures; a run with no such line is an error.
proc ota_signoff_sim {config bench corner out args} {
    set here [pwd]
    cd $::hp_root
    catch {exec signoff sim $config {*}$bench --corner $corner --out $out {*}$args 2>@1} text
    cd $here
    return $text
}
proc ota_sim {bench netlist {corner tt}} {
    set out [file join $::otadir sim [file rootname [file tail $netlist]] $bench]
    set text [ota_signoff_sim signoff/ota.toml $bench $corner $out --samples 0 --schematic -D schematic=$netlist]
    if {![regexp -line "^$bench $corner: (.*)$" $text -> line]} {
        error "signoff sim $bench at $corner printed no figures: [string range $text 0 600]"
    }
    set figures {}
    foreach item [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name value] || ![string is double -strict $value]} {
            error "signoff sim $bench at $corner: unread figure '[string trim $item]' in: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# The circuit of a bench deck: its lines between the title and .control, with $ROOT, which
# signoff resolves in an included path, written out for a plain ngspice run.
proc ota_circuit_text {name text} {
    set lines [lrange [split $text \n] 1 end]
    set end [lsearch -exact $lines .control]
    if {$end < 0} { error "$name has no .control" }
    return [string map [list {$ROOT} $::hp_root] [join [lrange $lines 0 [expr {$end - 1}]] \n]]
}
proc ota_circuit {bench} {
    return [ota_circuit_text $bench.sp [ota_read [file join $::hp_root benches $bench.sp]]]
}

# A plain ngspice run at tt: the kit's library, vdd, rshunt as in signoff/ota.toml, NETLIST and BODY.
set otatt [lindex [corners::read [file join $::hp_root signoff ota.limits.toml]] 0]
proc ota_deck {name netlist body} {
    set text "* hp_ota test: $name\n[corners::header $::otatt]\n.param vdd=3.3\n.option rshunt=1e12\n"
    append text [ota_read $netlist] \n $body
    return [spice::figures [spice::run [file join $::otadir decks $name] $name $text]]
}
proc ota_device {name} { return "@m.x1.x[string tolower $name].msky130_fd_pr__[dict get {n nfet p pfet} [dict get $::otasizes $name type]]_g5v0d10v5" }

# Operating-point values of DEVICES (name param ...) in the circuit of BENCH, as figures
proc ota_op {name bench pairs} {
    set save {}; set echo ""
    foreach {m p} $pairs {
        set v "[ota_device $m]\[$p\]"
        lappend save $v
        append echo "let [string tolower $m]_$p = $v\necho \"[string tolower $m]_$p = \$&[string tolower $m]_$p\"\n"
    }
    return [ota_deck $name $::otanet "[ota_circuit $bench]\n.control\nsave all [join $save]\nop\n$echo.endc\n.end\n"]
}

# Every bench feeds the OTA as the sizes do, with 2 pF on OUT
test ota-benches-feed "each bench sinks the sizes' ibias from IBIAS, loads OUT with 2 pF, and places hp_ota" -body {
    set bad {}
    foreach bench $otabenches {
        set text [ota_read [file join $::hp_root benches $bench.sp]]
        if {![regexp -line {^Iref ibias 0 (\S+)\s*$} $text -> iref]} { lappend bad "$bench: no Iref from ibias"; continue }
        if {abs([spice_value $iref] - [dict get $otasizes ibias]) > 1e-12} { lappend bad "$bench: Iref $iref, sizes [dict get $otasizes ibias]" }
        if {![regexp -line {^CL out 0 2p\s*$} $text]} { lappend bad "$bench: no 2 pF on out" }
        if {![regexp -line {^X1 vdd 0 \S+ \S+ out ibias hp_ota\s*$} $text]} { lappend bad "$bench: hp_ota not placed with VDD VSS INP INN OUT IBIAS" }
    }
    set bad
} -result {}

# The open-loop benches include one servo and write none of its elements themselves
set otaservo [lsearch -all -inline -not -glob [split [ota_read [file join $::hp_root benches servo.sp]] \n] {[*]*}]
test ota-servo-file "benches/servo.sp holds every servo element, OUT at 1.65 V, and none of them drives INN" -body {
    set want {{Vtarget target 0 1.65} {Eservo servo inn target out 10} {Lservo servo inp {lservo}} {Cservo inp acin {cservo}} {Vac acin 0 DC 0 AC 1}}
    set missing {}
    foreach line $want {
        if {$line ni $otaservo} { lappend missing $line }
    }
    list $missing [lsearch -all -inline -regexp $otaservo {^[VEBGHIFL]\S* inn }]
} -result {{} {}}
# Faults of open-loop bench NAME, of deck text TEXT, against the servo
proc ota_servo_faults {name text} {
    set bad {}
    set raw [split $text \n]
    if {{.include $ROOT/benches/servo.sp} ni $raw} { lappend bad "$name: no .include \$ROOT/benches/servo.sp" }
    set own [lsearch -all -inline -nocase -regexp $raw {^(vtarget|eservo|lservo|cservo|vac) }]
    if {[llength $own]} { lappend bad "$name: its own $own" }
    # INN is driven by Vinn alone: the servo's output is only referred to it
    set lines [lsearch -all -inline -not -glob [split [ota_circuit_text $name $text] \n] {[*]*}]
    set drivers [lsearch -all -inline -regexp $lines {^[VEBGHIFL]\S* inn }]
    if {[llength $drivers] != 1 || ![string match {Vinn inn 0 *} [lindex $drivers 0]]} { lappend bad "$name: INN driven by: $drivers" }
    return $bad
}
set otaopen {ota_ac ota_swing ota_icmr ota_cmrr ota_psrr ota_noise}
test ota-servo-on-inp "the open-loop benches hold INN at a source and include the servo, with none of its elements of their own" -body {
    set bad {}
    foreach bench $otaopen {
        lappend bad {*}[ota_servo_faults $bench [ota_read [file join $::hp_root benches $bench.sp]]]
    }
    set bad
} -result {}
set otacmrr [ota_read [file join $::hp_root benches ota_cmrr.sp]]
test ota-servo-own-element "a bench that writes a servo element of its own is named" -body {
    ota_servo_faults cmrr_copy [string map [list "Vinn inn" "Eservo servo inn target out 10\nVinn inn"] $otacmrr]
} -result {{cmrr_copy: its own {Eservo servo inn target out 10}}}
test ota-servo-no-include "a bench without the include is named" -body {
    ota_servo_faults cmrr_copy [string map [list {.include $ROOT/benches/servo.sp} {}] $otacmrr]
} -result {{cmrr_copy: no .include $ROOT/benches/servo.sp}}
test ota-servo-inn-driven "a second source on INN is named" -body {
    ota_servo_faults cmrr_copy [string map [list "Vinn inn" "Vextra inn 0 1.2\nVinn inn"] $otacmrr]
} -match glob -result {{cmrr_copy: INN driven by: {Vextra inn 0 1.2} {Vinn inn 0 *}}}

# Cc removed: the loop crosses 0 dB with the phase past -180 deg
set otanocc [ota_write hp_ota_nocc.spice [join [lsearch -all -inline -not -regexp [split [ota_read $otanet] \n] {^XCC }] \n]]
test ota-nocc-copy "the copy lacks Cc and nothing else" -body {
    expr {[llength [split [ota_read $otanet] \n]] - [llength [split [ota_read $otanocc] \n]]}
} -result 1
set otanocc_ac [ota_sim ac $otanocc]
set otanocc_loop [ota_sim loop $otanocc]
test ota-nocc-ac-pm "with Cc removed the ac bench prints a phase margin below 0 deg" -body {
    set pm [dict get $otanocc_ac pm_deg]
    puts "  ac with Cc removed: pm_deg $pm"
    list [expr {$pm < 0}] $pm
} -match glob -result {1 *}
test ota-nocc-loop-pm "with Cc removed the loop bench prints a phase margin below 0 deg and a negative gain margin" -body {
    set pm [dict get $otanocc_loop pm_deg]
    set gm [dict get $otanocc_loop gm_db]
    puts "  loop with Cc removed: pm_deg $pm, gm_db $gm"
    list [expr {$pm < 0}] [expr {$gm < 0}] $pm $gm
} -match glob -result {1 1 *}

# Open loop against the loop probe at tt
set ota_ac [ota_sim ac $otanet]
set ota_loop [ota_sim loop $otanet]
test ota-pm-ac-loop "ac.pm_deg and loop.pm_deg agree within 3 deg at tt" -body {
    set a [dict get $ota_ac pm_deg]; set b [dict get $ota_loop pm_deg]
    puts "  phase margin at tt: ac $a deg, loop $b deg"
    list [expr {abs($a - $b) <= 3}] "ac $a, loop $b"
} -match glob -result {1 *}

# Loop gain at DC equals the open-loop gain at the follower's input level
test ota-loop-dc-gain "the probe's loop gain at 1 Hz equals the ac bench's gain with INN at 1.65 V, within 0.5 dB" -body {
    set out [file join $::otadir sim at165]
    set text [ota_signoff_sim signoff/ota.toml ac tt $out --samples 0 --schematic -D schematic=$otanet --at vcm=1.65]
    if {![regexp -line {^ac tt vcm=1.65: .*\mgain_db=([^,]+),} $text -> gain]} { error "no gain at vcm 1.65: $text" }
    set loop [dict get $ota_loop loop_dc_db]
    puts "  gain at 1.65 V: ac $gain dB, loop at 1 Hz $loop dB"
    list [expr {abs($gain - $loop) <= 0.5}] "ac $gain, loop $loop"
} -match glob -result {1 *}

# No -180 deg crossing below the sweep's end
test ota-loop-no-crossing "swept to 100 MHz only, the loop bench still prints a gain margin, under the full sweep's" -body {
    set text [string map {"ac dec 20 1 10e9" "ac dec 20 1 1e8"} [ota_read [file join $::hp_root benches ota_loop.sp]]]
    set f [ota_deck loop_1e8 $otanet [string range $text [string first \n $text] end]]
    set gm [spice::figure $f gm_db]
    puts "  gain margin swept to 100 MHz: $gm dB, to 10 GHz: [dict get $ota_loop gm_db] dB"
    list [dict exists $f f180] [expr {$gm > 0 && $gm < [dict get $ota_loop gm_db]}] $gm
} -match glob -result {0 1 *}

# GBW against gm1 / (2 pi Cc) from the operating point
test ota-gbw-hand "ac.gbw_mhz against gm1 / (2 pi Cc) at the ac bench's operating point, within 25 %" -body {
    set m2 [ota_device M2]
    set f [ota_deck gbw_op $otanet "[ota_circuit ota_ac]\n.control\nsave all $m2\[gm\]\nop\nlet gm1 = $m2\[gm\]\necho \"gm1 = \$&gm1\"\n.endc\n.end\n"]
    set cc [dict get $otasizes CC]
    if {[dict get $cc w] != [dict get $cc l]} { error "Cc units are not square" }
    set hand [expr {[spice::figure $f gm1] / (2 * acos(-1) * [kit::mim_c [dict get $cc units] [dict get $cc w]]) / 1e6}]
    set sim [dict get $ota_ac gbw_mhz]
    set text [format "GBW simulated %.3f MHz, hand %.3f MHz" $sim $hand]
    puts "  $text"
    list [expr {abs($sim / $hand - 1) <= 0.25}] $text
} -match glob -result {1 *}

# Supply current against the branches from VDD
test ota-idd-branches "supply.idd_ua against the sum of the drain currents of M8, M5, M7 and M9, within 2 %" -body {
    set save {}; set sum {}
    foreach m {M8 M5 M7 M9} {
        lappend save "[ota_device $m]\[id\]"
        lappend sum "abs([ota_device $m]\[id\])"
    }
    set f [ota_deck idd_op $otanet "[ota_circuit ota_supply]\n.control\nsave all [join $save]\nop\nlet branches = 1e6*([join $sum +])\necho \"branches_ua = \$&branches\"\n.endc\n.end\n"]
    set idd [dict get [ota_sim supply $otanet] idd_ua]
    set branches [spice::figure $f branches_ua]
    puts "  supply: idd $idd uA, branches $branches uA"
    list [expr {abs($idd / $branches - 1) <= 0.02}] "idd $idd uA, branches $branches uA"
} -match glob -result {1 *}

# Mismatch: the schematic's pair against the extracted pair cell of its size
# The 99 % interval of the ratio of two sigmas of 30 samples each is 1/1.64 to 1.64 (F with 29
# and 29 degrees of freedom). One random draw for all the fingers reads sqrt(m) times high.
source [file join $::hp_root cells prims.tcl]
proc ota_pair_cell {m1} {
    foreach {cell prim params} $::hyaprim_cells {
        if {$prim ne "diffpair"} continue
        set p [hyaprim::checked $prim $params]
        if {[dict get $p type] eq [dict get $m1 type] && [dict get $p w] == [dict get $m1 w] && [dict get $p l] == [dict get $m1 l]
            && 2 * [dict get $p units] * [dict get $p unit_fingers] == [dict get $m1 m]} {
            return $cell
        }
    }
    return ""
}
set paircell [ota_pair_cell [dict get $otasizes M1]]
proc ota_pair_sigma {name pair_lines args} {
    set cell $::paircell
    set dir [file join $::otadir pairs $name]
    file mkdir $dir
    foreach f [glob -directory [file join $::hp_root build spice] *.spice] { file copy -force $f $dir }
    if {[llength $pair_lines]} {
        set fh [open [file join $dir $cell.spice] w]
        puts $fh ".subckt $cell DA DB GA GB TAIL B\n[join $pair_lines \n]\n.ends $cell"
        close $fh
    }
    set text [ota_signoff_sim signoff/prims.toml prim_diffpair tt [file join $dir out] -D spice_dir=$dir {*}$args]
    if {![regexp -line "^prim_diffpair tt mismatch: .*\\m${cell}_vos_uv=\\S+\\(sigma (\[^)\]+)\\)" $text -> sigma]} {
        error "no 30-sample sigma of $cell ($name): [string range $text 0 600]"
    }
    return $sigma
}
test ota-pair-has-cell "a signed-off pair cell has the OTA's input devices, and M2 is M1's size" -body {
    list [expr {$paircell ne ""}] [expr {[dict get $otasizes M1] eq [dict get $otasizes M2]}]
} -result {1 1}
set pairsize [dict get $otasizes M1]
set pair_mult [list [devices::mos A DA GA TAIL B $pairsize] [devices::mos B DB GB TAIL B $pairsize]]
set pair_m_only [lmap line $pair_mult { regsub { mult=\d+} $line {} }]
set sigma_extracted [ota_pair_sigma extracted {}]
set sigma_mult [ota_pair_sigma mult $pair_mult --schematic]
set sigma_m_only [ota_pair_sigma m_only $pair_m_only --schematic]
test ota-pair-mismatch-schematic "the schematic writer's pair reads the extracted cell's offset sigma over 30 samples" -body {
    set r [expr {$sigma_mult / $sigma_extracted}]
    set text [format "pair offset sigma ($paircell): schematic %.0f uV, extracted %.0f uV" $sigma_mult $sigma_extracted]
    puts "  $text"
    list [expr {$r > 1 / 1.64 && $r < 1.64}] $text
} -match glob -result {1 *}
test ota-pair-mismatch-m-only "written with m alone, the pair reads outside that interval" -body {
    set r [expr {$sigma_m_only / $sigma_extracted}]
    set text [format "pair offset sigma ($paircell): m alone %.0f uV, extracted %.0f uV" $sigma_m_only $sigma_extracted]
    puts "  $text"
    list [expr {$r >= 1.64}] $text
} -match glob -result {1 *}
