# Phase margin under mismatch at the thinnest corner

# Every one of 300 fixed-seed samples of the loop bench at ss_hot_rclow, on the netlist that the
# sign-off of the same make test extracted, must hold the phase margin row's limit. make mc runs
# the same samples on the layout.
source [file join $::hp_root ota pm_split.tcl]
source [file join $::hp_root tests signed.tcl]
set pmlimit [split::limit [file join $::hp_root signoff ota.limits.toml]]
set pmdir [file join $::hp_root build tests pm_mismatch]
file delete -force $pmdir
set pmsamples 300
set pmcorner ss_hot_rclow

set pmnet [signed::netlist ota hp_ota]
puts "pm_mismatch: loop bench at $pmcorner over $pmsamples samples"
set here [pwd]
cd $::hp_root
set pmus [lindex [time {
    catch {exec signoff sim signoff/ota.toml loop --corner $pmcorner --samples $pmsamples --out $pmdir \
               --schematic -D schematic=$pmnet 2>@1} pmtext
}] 0]
cd $here
puts [format "pm_mismatch: done in %.1f s" [expr {$pmus / 1e6}]]
test ota-pm-mismatch-rclow "every one of $pmsamples samples at $pmcorner holds a phase margin of $pmlimit deg or more" -body {
    set pms [split::margins $pmdir $pmcorner $pmsamples]
    lassign [split::stats $pms] mean sigma least most
    puts [format "pm_mismatch: mean %.3f deg, sigma %.3f deg, least %.3f deg, greatest %.3f deg, %d of %d under %g deg" \
              $mean $sigma $least $most [split::under $pms $pmlimit] $pmsamples $pmlimit]
    split::under $pms $pmlimit
} -result 0
