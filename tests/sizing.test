# The OTA's sizing (ota/sizing.tcl and the files it sources): targets refused when bad, the
# specification's limits read from the locked file, the kit's passive values, the relations'
# systematic-offset condition, the committed sizes equal to a fresh run of the relations, the
# schematic made of kit devices only, and the relations' predictions against ngspice at tt
# within 25 % (which catches a factor of 2 and a wrong sign).

source [file join $::hp_root ota sizing.tcl]
set szdir [file join $::hp_root build tests sizing]
file mkdir $szdir

# Targets: every key missing, garbled and out of range, each refused with an error naming it.
test sizing-targets-defaults "the default targets are accepted" -body {
    catch {targets::check [targets::defaults]}
} -result 0
dict for {k spec} [targets::table] {
    lassign $spec unit lo hi
    test sizing-targets-$k-missing "a missing $k is refused" -body {
        set t [targets::defaults]; dict unset t $k
        list [catch {targets::check $t} err] [string match "*targets: $k is missing*" $err]
    } -result {1 1}
    test sizing-targets-$k-garbled "a garbled $k is refused" -body {
        list [catch {targets::check [dict replace [targets::defaults] $k 1.0x]} err] [string match "*targets: $k = '1.0x'*" $err]
    } -result {1 1}
    test sizing-targets-$k-range "$k just past its range is refused" -body {
        set past [expr {$hi + max(abs($hi) * 0.01, 1e-12)}]
        list [catch {targets::check [dict replace [targets::defaults] $k $past]} err] [string match "*targets: $k = * out of range*" $err]
    } -result {1 1}
}
test sizing-targets-unknown "an unknown target is refused" -body {
    list [catch {targets::check [dict replace [targets::defaults] colour 1]} err] [string match "*colour is unknown*" $err]
} -result {1 1}
test sizing-targets-res-width "a resistor width the kit has no model for is refused" -body {
    list [catch {targets::check [dict replace [targets::defaults] res_w 1.4]} err] [string match "*res_w = 1.4 is not a kit model width*" $err]
} -result {1 1}
test sizing-targets-swing-order "out_low not below out_high is refused" -body {
    list [catch {targets::check [dict replace [targets::defaults] out_low 1.0 out_high 2.0 vdd 3.3]} e1] \
         [catch {targets::check [dict replace [targets::defaults] out_low 0.9 out_high 2.0]} e2]
} -result {0 0}
test sizing-targets-whole "a mirror ratio that is not whole is refused" -body {
    list [catch {targets::check [dict replace [targets::defaults] ratio_out 6.5]} err] [string match "*ratio_out = '6.5' is not a whole number*" $err]
} -result {1 1}

# The specification's limits.
set szlim [file join $::hp_root signoff ota.limits.toml]
proc sz_write {name text} {
    set p [file join $::szdir $name]
    set fh [open $p w]; puts -nonewline $fh $text; close $fh
    return $p
}
test sizing-limits-locked "the locked file gives the eight binding rows and their limits" -body {
    set r [limits::read $szlim]
    lmap k {gain gbw phase_margin slew_rise slew_fall supply_current swing_low swing_high} {
        set l [dict get $r $k]
        list $k [expr {[dict exists $l min] ? "min [dict get $l min]" : "max [dict get $l max]"}]
    }
} -result {{gain {min 60}} {gbw {min 10}} {phase_margin {min 55}} {slew_rise {min 8}} {slew_fall {min 8}} {supply_current {max 250}} {swing_low {max 0.4}} {swing_high {min 2.9}}}
test sizing-limits-stretch-left-out "stretch and mismatch rows are not binding" -body {
    set r [limits::read $szlim]
    list [dict exists $r mc_gain] [dict exists $r thd] [dict size $r]
} -result {0 0 8}
test sizing-limits-missing "a missing limits file fails" -body {
    list [catch {limits::read [file join $::szdir nokit.toml]} err] [string match "*cannot read*" $err]
} -result {1 1}
test sizing-limits-garbled "a garbled min fails, naming the line" -body {
    set p [sz_write garbled.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 6O\n"]
    list [catch {limits::read $p} err] [string match "*:4: min = '6O'*" $err]
} -result {1 1}
test sizing-limits-no-bound "a binding row with neither min nor max fails" -body {
    set p [sz_write nobound.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nunit = \"dB\"\n"]
    list [catch {limits::read $p} err] [string match "*binding row gain has neither min nor max*" $err]
} -result {1 1}
test sizing-limits-no-name "a \[\[spec\]\] block without a name fails" -body {
    set p [sz_write noname.toml "\[\[spec\]\]\nfigure = \"ac.gain_db\"\nmin = 60\n"]
    list [catch {limits::read $p} err] [string match "*has no name*" $err]
} -result {1 1}
test sizing-limits-none "a file with no binding row fails" -body {
    set p [sz_write none.toml "\[\[corner\]\]\nname = \"tt\"\n"]
    list [catch {limits::read $p} err] [string match "*no binding row*" $err]
} -result {1 1}
test sizing-limits-unparsed "an unparsed line inside a \[\[spec\]\] block fails" -body {
    set p [sz_write unparsed.toml "\[\[spec\]\]\nname = \"gain\"\nmin: 60\n"]
    list [catch {limits::read $p} err] [string match "*:3: unparsed*" $err]
} -result {1 1}

# The kit's passive values.
test sizing-kit-mim-hand "one 6 x 6 um MiM unit: 2.00 fF/um^2 x 36 + 0.19 fF/um x 24 = 76.56 fF" -body {
    format %.2f [expr {[kit::mim_c 1 6] * 1e15}]
} -result 76.56
test sizing-kit-res-round-trip "the segment length for a resistance gives it back within 0.1 %" -body {
    set l [kit::res_l 15000 4 1.41]
    expr {abs([kit::res_r 4 1.41 $l] / 15000.0 - 1) < 1e-3}
} -result 1
test sizing-kit-res-too-short "a resistance too small for its segments is refused" -body {
    list [catch {kit::res_l 800 4 1.41} err] [string match "*under the 0.51 um*" $err]
} -result {1 1}
test sizing-kit-res-nokit "a width with no model file fails" -body {
    list [catch {kit::res 1.0} err] [string match "*cannot read*" $err]
} -result {1 1}

# The agreement check that the predictions are held to: both sides of 25 %, both orders.
test sizing-agree-within "24 % off either way agrees" -body {
    list [sizing::agree 124 100] [sizing::agree 76 100]
} -result {1 1}
test sizing-agree-factor-two "a factor of 2 either way and a wrong sign disagree" -body {
    list [sizing::agree 200 100] [sizing::agree 50 100] [sizing::agree -100 100] [sizing::agree 100 200]
} -result {0 0 0 0}
test sizing-agree-garbled "a garbled or zero value fails" -body {
    list [catch {sizing::agree x 1}] [catch {sizing::agree 1 0}]
} -result {1 1}

# The relations at tt, from tables made here.
set szgmid [file join $szdir gmid tt]
set szcorners [corners::read $szlim]
set sztt [lindex $szcorners [lsearch -exact -index 1 $szcorners tt]]
set t [targets::check [targets::defaults]]
set gmid::lengths [lsort -real -unique [list {*}$gmid::lengths [dict get $t l_pair] [dict get $t l_load] [dict get $t l_casc] [dict get $t l_mirror]]]
gmid::tables $szgmid [corners::header $sztt include]
set szr [relations::size $t $szgmid]
set szr [relations::predict $szr $t [corners::header $sztt include] [file join $szdir gmid tt_op]]

test sizing-offset-condition "(W6/L6)/(W4/L4) = 2 I7 / I5 with L6 = L4, in the sizes" -body {
    set s [dict get $szr sizes]
    set m6 [dict get $s M6]; set m4 [dict get $s M4]
    list [expr {[dict get $m6 l] == [dict get $m4 l]}] \
         [expr {abs(([dict get $m6 m] * [dict get $m6 w]) / double([dict get $m4 m] * [dict get $m4 w]) - 2.0 * [dict get $s i7] / [dict get $s i5]) < 1e-9}]
} -result {1 1}
test sizing-sizes-current "the committed ota/sizes.tcl equals the relations run now" -body {
    set fresh [file join $szdir sizes.tcl]
    sizing::write_sizes $fresh [dict get $szr sizes] "tclsh ota/sizing.tcl"
    set fh [open $fresh]; set a [read $fh]; close $fh
    set fh [open [file join $::hp_root ota sizes.tcl]]; set b [read $fh]; close $fh
    expr {$a eq $b}
} -result 1
test sizing-schematic-kit-only "the schematic holds kit devices only, ports in order" -body {
    set text [schematic::netlist [dict get $szr sizes]]
    set bad {}
    foreach line [split [string trim $text] \n] {
        if {[string match "\\**" $line] || [string match ".ends *" $line]} continue
        if {[string match ".subckt *" $line]} {
            if {$line ne ".subckt hp_ota VDD VSS INP INN OUT IBIAS"} { lappend bad $line }
            continue
        }
        if {![regexp {^X\S+ .* sky130_fd_pr__(nfet_g5v0d10v5|pfet_g5v0d10v5|res_high_po_[0-9p]+|cap_mim_m3_1)( |$)} $line]} { lappend bad $line }
    }
    set bad
} -result {}
test sizing-schematic-missing "sizes without Rz are refused" -body {
    list [catch {schematic::netlist [dict remove [dict get $szr sizes] RZ]} err] [string match "*no RZ*" $err]
} -result {1 1}

# The sized schematic at tt, evaluated once for the tests below.
set szf [evaluate::corner $sztt [schematic::netlist [dict get $szr sizes]] $t [file join $szdir corners]]
set szctx [dict create dir [file join $szdir second] header [corners::header $sztt include] \
    netlist [schematic::netlist [dict get $szr sizes]] targets $t cache {} runs 0 cc 0]
file delete -force [file join $szdir second]

test sizing-predictions-tt "gain (as a ratio), GBW, slew and supply current of the relations within 25 % of ngspice at tt" -body {
    set f $szf
    set p [dict get $szr predict]
    set sr [expr {min([dict get $f sr_rise_vus], [dict get $f sr_fall_vus])}]
    set out {}
    foreach {k a b} [list gain [expr {pow(10, [dict get $p gain_db] / 20.0)}] [expr {pow(10, [dict get $f gain_db] / 20.0)}] \
                          gbw_mhz [dict get $p gbw_mhz] [dict get $f gbw_mhz] \
                          slew_vus [dict get $p slew_vus] $sr \
                          idd_ua [dict get $p idd_ua] [dict get $f idd_ua]] {
        lappend out [list $k [sizing::agree $a $b] [format %.3g/%.3g $a $b]]
    }
    set out
} -match glob -result {{gain 1 *} {gbw_mhz 1 *} {slew_vus 1 *} {idd_ua 1 *}}

# Second simulations: the same figures by other benches.
# INP's DC level that holds OUT at VT, from the servo bench's operating point.
proc sz_inp_at {vt} {
    set b [evaluate::servo $::szctx]
    append b ".control\nalterparam vt=$vt\nreset\nop\nlet vi = v(inp)\nprint vi\necho \"vinp = \$&vi\"\n.endc\n.end\n"
    set out [spice::run [file join $::szdir second inp_[string map {. p} $vt]] inp "* inp level\n[evaluate::top $::szctx]$b"]
    return [spice::figure [spice::figures $out] vinp]
}
# The open loop with INP as a plain source (no servo): DC level V0, AC 1.
proc sz_plain {name v0 control} {
    set b "X1 vdd 0 inp inn out ibias hp_ota\nVinn inn 0 [dict get $::t cm]\nVinp inp 0 DC $v0 AC 1\n.control\n$control\n.endc\n.end\n"
    set out [spice::run [file join $::szdir second $name] $name "* plain open loop\n[evaluate::top $::szctx]$b"]
    return [spice::figures $out]
}

test sizing-gain-dc-slope "the servo bench's DC gain at 1.65 V and at the swing's low edge equals dVout/dVinp of a DC sweep within 10 %" -body {
    set out {}
    foreach vt [list 1.65 [format %.4f [dict get $szf out_low_v]]] {
        set v0 [sz_inp_at $vt]
        set f [sz_plain dc_[string map {. p} $vt] $v0 [format {dc Vinp %.9f %.9f 1e-7
let d = deriv(v(out))
meas dc slope find d when v(out)=%s} [expr {$v0 - 2e-4}] [expr {$v0 + 2e-4}] $vt]]
        set servo [lindex [evaluate::gains $::szctx g_[string map {. p} $vt] vt [list $vt]] 0]
        set slope [expr {20 * log10(abs([spice::figure $f slope]))}]
        lappend out [list $vt [sizing::agree [expr {pow(10, $servo / 20.0)}] [expr {pow(10, $slope / 20.0)}] 0.10] [format "%.2f/%.2f dB" $servo $slope]]
    }
    set out
} -match glob -result {{1.65 1 *} {* 1 *}}

test sizing-pm-second-bench "the phase margin and unity-gain frequency read with INP a plain source equal the servo bench's" -body {
    set v0 [sz_inp_at 1.65]
    set f [sz_plain ac $v0 {ac dec 20 1 10e9
let gg = db(v(out)/v(inp))
let ph = 180/pi*cph(v(out)/v(inp))
meas ac ugf when gg=0
meas ac phu find ph at=ugf
let pm = 180 + phu
echo "pm_deg = $&pm"}]
    set pm [spice::figure $f pm_deg]
    set ugf [expr {[spice::figure $f ugf] / 1e6}]
    list [expr {abs($pm - [dict get $szf pm_deg]) < 2.0}] [sizing::agree $ugf [dict get $szf gbw_mhz] 0.05] \
        [format "pm %.1f/%.1f deg, ugf %.2f/%.2f MHz" $pm [dict get $szf pm_deg] $ugf [dict get $szf gbw_mhz]]
} -match glob -result {1 1 *}

test sizing-input-top-hand "the tail's saturation edge at tt is VDD - VSG1 - Vdsat5 from the tables within 0.1 V" -body {
    set l [dict get $szr lines]
    set sat5 [lsearch -inline -index 1 $l sat_M5]
    # sat_M5: VSD5 = VDD - 2.2 - VSG1 against Vdsat5, so the edge is at 2.2 - (Vdsat5 - VSD5).
    set hand [expr {[dict get $t cm_top] - ([dict get $sat5 limit] - [dict get $sat5 value])}]
    set sim [dict get $szf cm_sat5_v]
    list [expr {abs($sim - $hand) < 0.1}] [format "sim %.3f V, hand %.3f V" $sim $hand]
} -match glob -result {1 *}

test sizing-tail10-recheck "at the reported level the follower's tail current is 90 % of its value at 1.0 V" -body {
    set b "X1 vdd 0 inp out out ibias hp_ota\nVin inp 0 [dict get $t cm]\n.control\nop\nlet i0 = abs(@m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5\[id\])\nset i0v = \"\$&i0\"\nalter Vin dc=[dict get $szf cm_tail10_v]\nop\nlet i1 = abs(@m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5\[id\])\nlet r = i1/\$i0v\necho \"ratio = \$&r\"\n.endc\n.end\n"
    set out [spice::run [file join $szdir second tail10] tail10 "* tail check\n[evaluate::top $szctx]$b"]
    set r [spice::figure [spice::figures $out] ratio]
    list [expr {abs($r - 0.9) < 0.01}] [format %.4f $r]
} -match glob -result {1 *}

# The report's worst corner and margins.
set szcols {{gain gain_db min 60} {swing_low out_low_v max 0.4}}
proc sz_worst_fmt {w} {
    lmap {row v} $w { list $row [lindex $v 0] [format %.3f [lindex $v 1]] [lindex $v 2] }
}
test sizing-worst-order-1 "the worst corner is picked, the worse one given last" -body {
    sz_worst_fmt [sizing::worst [dict create a {gain_db 70 out_low_v 0.30} b {gain_db 65 out_low_v 0.35}] $::szcols]
} -result {{gain b 5.000 65} {swing_low b 0.050 0.35}}
test sizing-worst-order-2 "the worst corner is picked, the worse one given first" -body {
    sz_worst_fmt [sizing::worst [dict create b {gain_db 65 out_low_v 0.35} a {gain_db 70 out_low_v 0.30}] $::szcols]
} -result {{gain b 5.000 65} {swing_low b 0.050 0.35}}
test sizing-worst-split "each row picks its own worst corner" -body {
    set w [sizing::worst [dict create a {gain_db 61 out_low_v 0.30} b {gain_db 65 out_low_v 0.39}] $::szcols]
    list [lindex [dict get $w gain] 0] [lindex [dict get $w swing_low] 0]
} -result {a b}
test sizing-margin-at-limit "a figure at its limit has margin 0, just past it a negative one" -body {
    list [sizing::margin min 60 60] [expr {[sizing::margin min 60 59.99] < 0}] \
         [sizing::margin max 0.4 0.4] [expr {[sizing::margin max 0.4 0.401] < 0}]
} -result {0 1 0.0 1}
test sizing-worst-missing "a corner without a figure fails, naming it" -body {
    list [catch {sizing::worst [dict create a {gain_db 70}] $::szcols} err] [string match "*corner a has no out_low_v*" $err]
} -result {1 1}
test sizing-worst-garbled "a garbled figure or an empty set of corners fails" -body {
    list [catch {sizing::worst [dict create a {gain_db 7O out_low_v 0.3}] $::szcols}] [catch {sizing::worst {} $::szcols}] \
         [catch {sizing::margin mid 1 1}]
} -result {1 1 1}
test sizing-only-unknown-corner "-only naming a corner the specification lacks is refused before any run" -body {
    list [catch {exec [info nameofexecutable] [file join $::hp_root ota sizing.tcl] -only nokit_corner -sizes [file join $::szdir only.tcl] -dir [file join $::szdir only]} err] \
        [string match "*has no corner 'nokit_corner'*" $err]
} -result {1 1}
