# Build a block's layout

# BLOCK names the block's folder, whose layout.tcl and sizes.tcl are read. build/mag holds the
# block's cells and a flattened copy of its top cell, and build/ring_BLOCK.txt names the copy and
# every subcell drawn with a guard ring, for make check-guardrings.
if {[catch {
    if {![info exists ::env(BLOCK)] || $::env(BLOCK) eq ""} { error "BLOCK is not set" }
    set block $::env(BLOCK)
    lappend auto_path [file normalize hyaprim]
    package require hyaprim
    source $block/layout.tcl
    set space ::${block}_layout
    set top [set ${space}::cell]
    set flat ${top}_flat
    set magdir build/mag
    set list build/ring_$block.txt
    file delete [file join $magdir $flat.mag] $list
    ${space}::build $block/sizes.tcl build

    # flattened copy, the top cell's file left as saved
    set fh [open [file join $magdir $top.mag]]; set saved [read $fh]; close $fh
    load $top
    flatten $flat
    load $flat
    set here [pwd]
    cd $magdir
    save $flat
    cd $here
    set fh [open [file join $magdir $top.mag]]; set now [read $fh]; close $fh
    if {$now ne $saved} { error "flattening changed [file join $magdir $top.mag]" }
    if {![file isfile [file join $magdir $flat.mag]]} { error "Magic did not write [file join $magdir $flat.mag]" }
    puts "built $flat (flattened $top): [file join $magdir $flat.mag]"

    # cells for the guard-ring check
    set ringed [list $flat]
    foreach {name prim params} [${space}::groups [${space}::sizes $block/sizes.tcl]] {
        set p [hyaprim::checked $prim $params]
        if {[dict exists $p ring] && [dict get $p ring] eq "1"} { lappend ringed ${top}_$name }
    }
    set fh [open $list w]
    foreach cell $ringed { puts $fh $cell }
    close $fh
    puts "listed [llength $ringed] cells with guard rings: $list"
} err]} {
    puts stderr "build_block: $err"
    exit 1
}
quit -noprompt
