# Phase margin split by device group: the copies and the margins read

source [file join $::hp_root ota pm_split.tcl]
set splitdir [file join $::hp_root build tests pm_split]
file delete -force $splitdir

proc split_logs {dir corner lines} {
    set n 0
    foreach line $lines {
        incr n
        set run [file join $dir spec loop ${corner}_sample_$n]
        file mkdir $run
        set fh [open [file join $run run.log] w]; puts $fh "gbw_mhz = 14.2\n$line\nugf = 1"; close $fh
    }
}
proc split_error {script} {
    if {![catch {uplevel 1 $script} err]} { return "no error" }
    return $err
}

# the copy of the schematic
puts "pm_split: copies and margins"
set splitnet [join {
    "XM5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=2 m=2"
    "XM6 OUT O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 mult=18 m=18"
    "XRZ_1 O1 RZ_1 VSS sky130_fd_pr__res_high_po_1p41 l=1.82"
    "CL OUT VSS 2p"
} \n]
test pm-split-copy "devices outside the group get mult=1e9 with m kept, the group and other lines stay" -body {
    split [split::copy $splitnet {M6}] \n
} -result [list \
    "XM5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=1e9 m=2" \
    "XM6 OUT O1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 mult=18 m=18" \
    "XRZ_1 O1 RZ_1 VSS sky130_fd_pr__res_high_po_1p41 l=1.82 mult=1e9" \
    "CL OUT VSS 2p"]
test pm-split-copy-segments "a resistor's segments belong to its name" -body {
    lindex [split [split::copy $splitnet {RZ}] \n] 2
} -result "XRZ_1 O1 RZ_1 VSS sky130_fd_pr__res_high_po_1p41 l=1.82"

# the margins of the run folders
test pm-split-margins "each sample's pm_deg in sample order" -body {
    split_logs [file join $splitdir ok] ss_hot_rclow {"pm_deg = 58.5" "pm_deg = 54.99" "pm_deg = 61"}
    split::margins [file join $splitdir ok] ss_hot_rclow 3
} -result {58.5 54.99 61}
test pm-split-margins-missing "a sample with no run log fails" -body {
    split_error { split::margins [file join $splitdir ok] ss_hot_rclow 4 }
} -match glob -result {split: no run log *ss_hot_rclow_sample_4*}
test pm-split-margins-garbled "a pm_deg that is not a number fails" -body {
    split_logs [file join $splitdir garbled] ss_hot_rclow {"pm_deg = 58.5" "pm_deg = nan(0x8)"}
    split_error { split::margins [file join $splitdir garbled] ss_hot_rclow 2 }
} -match glob -result {split: *sample_2*printed no pm_deg}
test pm-split-margins-absent "a log with no pm_deg line fails" -body {
    split_logs [file join $splitdir absent] ss_hot_rclow {"pm_deg = 58.5" "gm_deg = 20"}
    split_error { split::margins [file join $splitdir absent] ss_hot_rclow 2 }
} -match glob -result {split: *sample_2*printed no pm_deg}

# the statistics, by hand: mean 2, sigma sqrt(2/3)
test pm-split-stats "mean, sigma, least and greatest of 1 2 3, and of 3 2 1" -body {
    lmap v [list {*}[split::stats {1 2 3}] {*}[split::stats {3 2 1}]] { format %.4f $v }
} -result {2.0000 0.8165 1.0000 3.0000 2.0000 0.8165 1.0000 3.0000}

# the count under the limit
test pm-split-under "55 holds, 54.999 is under, in either order" -body {
    list [split::under {55 56 54.999} 55] [split::under {54.999 55 56} 55] [split::under {55 60} 55]
} -result {1 1 0}

# the limit, from the specification's locked limits
test pm-split-limit "the phase margin row's min from signoff/ota.limits.toml" -body {
    split::limit [file join $::hp_root signoff ota.limits.toml]
} -result 55
test pm-split-limit-missing "a limits file without the row fails" -body {
    set p [file join $splitdir nopm.toml]
    set fh [open $p w]; puts $fh "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 60"; close $fh
    split_error { split::limit $p }
} -match glob -result {split: *has no phase_margin row*}
