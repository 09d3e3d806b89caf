# Dummies take the net of the diffusion they share (the design review, DR4), and a pattern
# that cannot share one centroid is refused (second review of the plan, case 1).

proc fetrow_with {args} {
    return [hyaprim::fetrow::check [dict merge [hyaprim::fetrow::defaults] $args]]
}

test dummy-beside-drain "a dummy beside a drain region is refused" -body {
    list [catch {fetrow_with fingers AdA} err] [string match "*dummy finger 1 stands beside net D*" $err]
} -result {1 1}
test dummy-tied-elsewhere "a row-end dummy tied to another net than the source it shares is refused" -body {
    list [catch {fetrow_with fingers dAAd dummy VDD} err] [string match "*parameter dummy: dummy finger 0 is tied to VDD*" $err]
} -result {1 1}
test dummy-right-end-elsewhere "a dummy after a drain at the row's right end is refused" -body {
    list [catch {fetrow_with fingers dAd} err] [string match "*dummy finger 2 stands beside net D*" $err]
} -result {1 1}
test dummy-on-source "dummies on the source at both ends are taken" -body {
    dict get [fetrow_with fingers dAAd] fingers
} -result dAAd
test dummy-regions "row-end dummies put the source net on every region they touch" -body {
    hyaprim::fetrow::regions [fetrow_with fingers dAAd]
} -result {S S D S S}
test fetrow-drains-must-differ "two letters sharing a drain region must share its net" -body {
    list [catch {fetrow_with fingers AB gates {A G B G} drains {A D1 B D2}} err] \
        [string match "*finger 1 (B) shares diffusion with net D1*" $err]
} -result {1 1}

proc mirror_with {args} {
    return [hyaprim::mirror::check [dict merge [hyaprim::mirror::defaults] $args]]
}
test centroid-1to1-one-unit "a 1:1 mirror of one unit a device has no common centroid and is refused" -body {
    list [catch {mirror_with ratios {1 1} mult 1} err] [string match "*no common centroid*" $err]
} -result {1 1}
test centroid-1to1-side-by-side "the pattern 0011 puts the centroids two units apart and is refused" -body {
    list [catch {mirror_with ratios {1 1} mult 2 pattern 0011} err] [string match "*centroid of D1 is*not common-centroid*" $err]
} -result {1 1}
test centroid-1to1-abba "the pattern 1001 is common-centroid and taken" -body {
    dict get [mirror_with ratios {1 1} mult 2 pattern 1001] pattern
} -result 1001
test centroid-auto-1to1 "the 1:1 mirror of two units a device is laid 1001" -body {
    dict get [mirror_with ratios {1 1} mult 2] pattern
} -result 1001
test centroid-auto-1to4 "1:4 is laid with the diode in the middle" -body {
    dict get [mirror_with ratios {1 4} mult 1] pattern
} -result 11011
test centroid-auto-126-two-rows "1:2:6 in two rows: each row symmetric about the diode" -body {
    dict get [mirror_with ratios {1 2 6} mult 2 rows 2] pattern
} -result {212202212 212202212}
test centroid-rows-cross "rows 0110 over 1001 share one centroid and are taken" -body {
    catch {mirror_with ratios {1 1} mult 4 rows 2 pattern {0110 1001}}
} -result 0
test centroid-rows-y-off "rows 0000 over 1111 put D1 a row from D0 and are refused" -body {
    list [catch {mirror_with ratios {1 1} mult 4 rows 2 pattern {0000 1111}} err] [string match "*rows from D0*" $err]
} -result {1 1}
test mirror-rows-end-on-source "every mirror row begins and ends on the source" -body {
    set p [mirror_with ratios {1 2 6} mult 2 rows 2]
    set ends {}
    foreach rp [hyaprim::mirror::row_params $p] {
        set r [hyaprim::fetrow::regions [hyaprim::fetrow::check $rp]]
        set f [dict get $rp fingers]
        # First and last active finger's outer regions.
        set a [string first [string index [string trim $f d] 0] $f]
        set b [string last [string index [string trim $f d] end] $f]
        lappend ends [lindex $r $a] [lindex $r [expr {$b + 1}]]
    }
    lsort -unique $ends
} -result S
