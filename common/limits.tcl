# Binding rows of a limits file

namespace eval limits {}

# The binding rows of the limits file PATH, as a dict row name -> {figure FIG min X max Y ...}.
# Only [[spec]] blocks are read, and a row without samples and without stretch is binding.
proc limits::read {path} {
    if {![file readable $path]} { error "limits: cannot read $path" }
    set fh [open $path]; set lines [split [::read $fh] \n]; close $fh
    set rows {}
    set block ""
    set inspec 0
    set n 0
    set close {
        if {$inspec} {
            foreach k {name figure} {
                if {![dict exists $block $k]} { error "limits: $path: the \[\[spec\]\] block ending at line $n has no $k" }
            }
            if {![dict exists $block samples] && ![dict exists $block stretch]} {
                if {![dict exists $block min] && ![dict exists $block max]} {
                    error "limits: $path: binding row [dict get $block name] has neither min nor max"
                }
                dict set rows [dict get $block name] [dict remove $block name]
            }
        }
        set block ""
        set inspec 0
    }
    foreach line $lines {
        incr n
        set t [string trim [regsub {#.*$} $line ""]]
        if {$t eq ""} continue
        if {[regexp {^\[\[?([A-Za-z_]+)\]?\]$} $t -> table]} {
            eval $close
            set inspec [expr {$table eq "spec"}]
            continue
        }
        if {!$inspec} continue
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $t -> k v]} { error "limits: $path:$n: unparsed line '$t'" }
        if {[regexp {^"(.*)"$} $v -> s]} { set v $s }
        if {$k in {min max} && ![string is double -strict $v]} { error "limits: $path:$n: $k = '$v' is not a number" }
        dict set block $k $v
    }
    set n [llength $lines]
    eval $close
    if {![dict size $rows]} { error "limits: $path holds no binding row" }
    return $rows
}
