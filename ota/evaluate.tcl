# evaluate: the sized schematic at one corner, held to the specification's own tests.
#
# Benches (one ngspice deck each, in the corner's run folder; 2 pF on OUT in every one):
#   ol     open loop: INN at Vcm, OUT held at 1.65 V by a bench servo into INP (the DC-only
#          loop E = Vcm + K (1.65 - V(OUT)) through a large L, AC in through a large C, DR7);
#          DC gain at 1 mHz, unity-gain frequency, phase margin = 180 + the unwrapped phase at
#          the first 0 dB crossing (sweep to 10 GHz, DR6 and DR8), the tail current
#   swing  the same bench with OUT held at each level: the window of window::search, the
#          scan levels in one deck and each bisection level a deck of its own
#   tail   unity-gain follower swept over the input: the input level at which the tail M5
#          leaves saturation (VSD5 = its model Vdsat), the input range's top; and the level at
#          which the tail current has fallen 10 % from its value at Vcm (the second review,
#          case 3). The specification's own icmr_high (gain within 6 dB of its peak) is not
#          used here: past the top the tail is starved to leakage and the gain read there is
#          the ratio of two vanishing conductances (tt, 2.54 to 2.77 V: the tail at VDD within
#          0.5 mV, the gain 19 dB at one level and 72 dB at the next), so that window has no
#          edge to find.
#   fol    unity-gain follower: supply current with the input at 1.65 V; 0.5 V to 1.5 V step
#          and back, 10 to 90 % slew both ways
# The servo's L and C: 1e6 H and 1 F for the DC gain at 1 mHz, so that the AC source and not
# the servo sets INP there; 1e3 H and 1e-3 F for the sweep to 10 GHz (1e6 H with 1 F left that
# sweep noisy at the hot corners: a 2 MHz crossing read at tt_hot where 1e3 H with 1e-3 F
# reads 16 MHz). The gain read either way is V(OUT)/V(INP), the OTA's own, whatever drives INP.

namespace eval evaluate {
    variable scan_points 27
    variable out_lo 0.1
    variable out_hi 3.2
}

proc evaluate::top {ctx} {
    set t [dict get $ctx targets]
    return "[dict get $ctx header]\n.param vdd=[dict get $t vdd]\n[dict get $ctx netlist]
Vdd vdd 0 {vdd}
Iref ibias 0 [dict get $t ibias]
CL out 0 [dict get $t cl]
"
}

# Open-loop bench body: INN at VCM, OUT held at VT by the servo; PARAM names the swept one.
# L and C: 1e6 H and 1 F for the DC gain at 1 mHz (the AC source, not the servo, sets INP
# there); 1e3 H and 1e-3 F for the sweep to 10 GHz (1e6 H with 1 F leaves that solution noisy).
proc evaluate::servo {ctx {l 1e6} {c 1}} {
    set t [dict get $ctx targets]
    return "X1 vdd 0 inp inn out ibias hp_ota
.param vt=1.65 vcm=[dict get $t cm]
Vinn inn 0 {vcm}
Eservo inp_dc 0 vol='vcm + 10*(vt - v(out))'
Lservo inp_dc inp $l
Cservo inp acin $c
Vac acin 0 DC 0 AC 1
"
}

proc evaluate::run {ctx name body} {
    set out [spice::run [file join [dict get $ctx dir] $name] $name "* hp_ota sizing: $name\n[top $ctx]$body"]
    return [spice::figures $out]
}

proc evaluate::key {v} { return [format %.6f $v] }

# DC gain (dB) with PARAM (vt or vcm) at each of VALUES, in one deck.
proc evaluate::gains {ctx name param values} {
    set b [servo $ctx]
    append b ".control\n"
    set i 0
    foreach v $values {
        append b "alterparam $param=$v\nreset\nac dec 2 1e-3 1e-2\nlet g = db(v(out)/v(inp))\nlet g0 = g\[0\]\necho \"g_$i = \$&g0\"\n"
        incr i
    }
    append b ".endc\n.end\n"
    set f [run $ctx $name $b]
    set out {}
    for {set i 0} {$i < [llength $values]} {incr i} {
        lappend out [spice::figure $f g_$i]
    }
    return $out
}

# The gain command for window::search: cached scan levels, else a deck of its own.
proc evaluate::gain_at {ctxname param v} {
    upvar #0 $ctxname ctx
    set k "$param [key $v]"
    if {[dict exists $ctx cache $k]} { return [dict get $ctx cache $k] }
    dict incr ctx runs
    set g [lindex [gains $ctx ${param}_[dict get $ctx runs] $param [list $v]] 0]
    dict set ctx cache $k $g
    return $g
}

# Pre-run the scan levels of window::search (the same levels it will ask for).
proc evaluate::prescan {ctxname name param lo hi} {
    upvar #0 $ctxname ctx
    variable scan_points
    set vs {}
    for {set i 0} {$i < $scan_points} {incr i} {
        lappend vs [expr {$i == $scan_points - 1 ? $hi : $lo + $i * ($hi - $lo) / ($scan_points - 1.0)}]
    }
    foreach v $vs g [gains $ctx $name $param $vs] {
        dict set ctx cache "$param [key $v]" $g
    }
}

proc evaluate::ol {ctx} {
    set b [servo $ctx 1e3 1e-3]
    append b {.control
save all @m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5[id]
op
let i5 = abs(@m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5[id])
let o1 = v(x1.o1)
let s4 = v(x1.s4)
echo "i5_ua = $&i5"
echo "vo1 = $&o1"
echo "vs4 = $&s4"
ac dec 20 1 10e9
let gg = db(v(out)/v(inp))
let ph = 180/pi*cph(v(out)/v(inp))
meas ac ugf when gg=0
meas ac phu find ph at=ugf
let pm = 180 + phu
let ugm = ugf/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&ugm"
.endc
.end
}
    set f [run $ctx ol $b]
    dict set f gain_db [lindex [gains $ctx gain vt {1.65}] 0]
    dict set f i5_ua [expr {[spice::figure $f i5_ua] * 1e6}]
    return $f
}

proc evaluate::fol {ctx} {
    set b {X1 vdd 0 inp out out ibias hp_ota
Vin inp 0 DC 1.65 PULSE(0.5 1.5 1u 1n 1n 3u 6u)
.control
op
let idd = -1e6*i(vdd)
echo "idd_ua = $&idd"
tran 2n 8u
meas tran t10r when v(out)=0.6 rise=1
meas tran t90r when v(out)=1.4 rise=1
meas tran t90f when v(out)=1.4 fall=1
meas tran t10f when v(out)=0.6 fall=1
let srr = 0.8/(t90r-t10r)/1e6
let srf = 0.8/(t10f-t90f)/1e6
echo "sr_rise_vus = $&srr"
echo "sr_fall_vus = $&srf"
.endc
.end
}
    return [run $ctx fol $b]
}

proc evaluate::tail {ctx} {
    set t [dict get $ctx targets]
    set cm [dict get $t cm]
    set b "X1 vdd 0 inp out out ibias hp_ota
Vin inp 0 $cm
.control
save all @m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5\[id\] @m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5\[vdsat\]
dc Vin $cm 3.3 0.005
let it = abs(@m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5\[id\])
let r = it/it\[0\]
meas dc cm_tail10_v when r=0.9 fall=1
let sat5 = v(vdd) - v(x1.tail) - abs(@m.x1.xm5.msky130_fd_pr__pfet_g5v0d10v5\[vdsat\])
meas dc cm_sat5_v when sat5=0 fall=1
.endc
.end
"
    return [run $ctx tail $b]
}

# Every figure of one corner: a dict.
proc evaluate::corner {corner netlist targets dir} {
    variable out_lo; variable out_hi
    set name [dict get $corner name]
    set ctxname ::evaluate::ctx_$name
    upvar #0 $ctxname ctx
    set ctx [dict create dir [file join $dir $name] header [corners::header $corner include] \
        netlist $netlist targets $targets cache {} runs 0 \
        cc [kit::mim_c [dict get $targets cc_units] [dict get $targets cc_unit]]]
    file delete -force [dict get $ctx dir]
    set f [ol $ctx]
    prescan $ctxname swing_scan vt $out_lo $out_hi
    set w [window::search [list evaluate::gain_at $ctxname vt] $out_lo $out_hi]
    set fo [fol $ctx]
    set ft [tail $ctx]
    set out [dict create corner $name \
        gain_db [spice::figure $f gain_db] gbw_mhz [spice::figure $f gbw_mhz] pm_deg [spice::figure $f pm_deg] \
        i5_ua [dict get $f i5_ua] \
        slew_est_vus [expr {[dict get $f i5_ua] * 1e-6 / [dict get $ctx cc] / 1e6}] \
        sr_rise_vus [spice::figure $fo sr_rise_vus] sr_fall_vus [spice::figure $fo sr_fall_vus] \
        idd_ua [spice::figure $fo idd_ua] \
        out_low_v [dict get $w low_v] out_high_v [dict get $w high_v] \
        out_low_closed [dict get $w low_closed] out_high_closed [dict get $w high_closed] \
        peak_db [dict get $w peak_db] peak_v [dict get $w peak_v] \
        cm_sat5_v [spice::figure $ft cm_sat5_v] cm_tail10_v [spice::figure $ft cm_tail10_v] \
        runs [expr {[dict get $ctx runs] + 5}]]
    return $out
}
