# Corners of the limits files and their models

namespace eval corners {
    variable processes {tt ss ff sf fs}
    variable passives {low high}
    variable keys {name process temp vdd res cap}
    variable strings {name process res cap}
    variable required {name process temp vdd}
}

# The kit's combined model folder: $PDK_ROOT/sky130A/libs.tech/combined, PDK_ROOT /opt/pdk
# when unset.
proc corners::kit {} {
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { set root $::env(PDK_ROOT) }
    return [file join $root sky130A libs.tech combined]
}

# A TOML value as the limits files write it: a "string" (no escapes) or a decimal number,
# with an optional trailing comment. Returns {string TEXT} or {number TEXT}; "" if garbled.
proc corners::value {text} {
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> s]} { return [list string $s] }
    if {[regexp {^([-+]?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\s*(#.*)?$} $text -> n]} {
        return [list number $n]
    }
    return ""
}

# Check one parsed [[corner]] block (a dict of its keys, with _line, the header's line) and
# return it with res and cap filled in.
proc corners::close_block {path block} {
    variable required
    variable processes
    variable passives
    set at "$path:[dict get $block _line]"
    foreach k $required {
        if {![dict exists $block $k]} { error "$at: \[\[corner\]\] has no $k" }
    }
    set name [dict get $block name]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        error "$at: corner name '$name': letters, digits and _ only (it names run folders)"
    }
    set process [dict get $block process]
    if {$process ni $processes} {
        error "$at: corner $name: process '$process' is not one of the kit's: $processes"
    }
    set has_res [dict exists $block res]
    set has_cap [dict exists $block cap]
    if {$has_res != $has_cap} {
        error "$at: corner $name: res and cap come in pairs in the kit; give both or neither"
    }
    foreach k {res cap} {
        if {![dict exists $block $k]} { dict set block $k nom; continue }
        if {[dict get $block $k] ni $passives} {
            error "$at: corner $name: $k '[dict get $block $k]' is not one of: $passives"
        }
    }
    set out {}
    foreach k {name process temp vdd res cap} { dict set out $k [dict get $block $k] }
    return $out
}

# The [[corner]] blocks of the limits file PATH in the file's order, as a list of dicts
# {name N process P temp T vdd V res R cap C}. R and C are low, high or nom. Only the TOML that
# the limits files use is read. Anything else inside a [[corner]] block is refused with the file
# and line, so that no corner is dropped or misread, and other tables are skipped whole.
proc corners::read {path} {
    variable keys
    variable strings
    if {![file isfile $path]} { error "$path: no such file" }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    set corners {}
    set names {}
    set block ""
    set in_corner 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[string index $t 0] eq "\["} {
            if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $t -> table]} {
                set array 1
            } elseif {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $t -> table]} {
                set array 0
            } else {
                error "$path:$lineno: garbled table header: $t"
            }
            if {$in_corner} {
                set c [close_block $path $block]
                if {[dict get $c name] in $names} {
                    error "$path:[dict get $block _line]: corner [dict get $c name] given twice"
                }
                lappend names [dict get $c name]
                lappend corners $c
            }
            set in_corner 0
            if {$table eq "corner"} {
                if {!$array} { error "$path:$lineno: \[corner\] is a table; corners are \[\[corner\]\] blocks" }
                set in_corner 1
                set block [dict create _line $lineno]
            }
            continue
        }
        if {!$in_corner} continue
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $t -> key rest]} {
            error "$path:$lineno: garbled line in \[\[corner\]\]: $t"
        }
        set v [value $rest]
        if {$v eq ""} { error "$path:$lineno: garbled value of $key: $rest" }
        if {$key ni $keys} { error "$path:$lineno: unknown key '$key' in \[\[corner\]\] (known: $keys)" }
        if {[dict exists $block $key]} { error "$path:$lineno: $key given twice in one \[\[corner\]\]" }
        lassign $v type val
        set want [expr {$key in $strings ? "string" : "number"}]
        if {$type ne $want} { error "$path:$lineno: $key must be a $want, not $rest" }
        dict set block $key $val
    }
    if {$in_corner} {
        set c [close_block $path $block]
        if {[dict get $c name] in $names} {
            error "$path:[dict get $block _line]: corner [dict get $c name] given twice"
        }
        lappend corners $c
    }
    if {![llength $corners]} { error "$path:$lineno: no \[\[corner\]\] block in the file" }
    return $corners
}

# Body of the kit's section `.lib NAME` ... `.endl NAME` in LIB: its .param and .include
# lines, comments and blank lines dropped.
proc corners::section {lib name} {
    set fh [open $lib]
    set text [::read $fh]
    close $fh
    set body {}
    set in 0
    set found 0
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[regexp -nocase "^\\.lib\\s+$name\\s*$" $t]} { set in 1; set found 1; continue }
        if {$in && [regexp -nocase "^\\.endl\\s+$name\\s*$" $t]} { set in 0; continue }
        if {!$in || $t eq "" || [string index $t 0] eq "*"} continue
        lappend body $t
    }
    if {!$found} { error "corners: the kit's $lib has no section $name" }
    return $body
}

# Replace whole lines of BODY by MAP (from to ...); each `from` must be in BODY.
proc corners::swap {body map what} {
    foreach {from to} $map {
        set i [lsearch -exact $body $from]
        if {$i < 0} { error "corners: the kit's $what section has no line '$from'" }
        set body [lreplace $body $i $i $to]
    }
    return $body
}

# The kit's model setup for PROCESS with the passives RES and CAP (nom, low or high), as the
# .param and .include lines of its sections with every .include made absolute. For nom it is
# the process section itself. The kit has no section for a slow or fast process with low or
# high passives, so a crossed corner is the process section with the passives' files of the rc
# section swapped in. The crossing is made both ways, and if the two differ, the kit's sections
# no longer share one layout and nothing is written.
proc corners::includes {process res cap} {
    set kit [kit]
    set lib [file join $kit sky130.lib.spice]
    if {$res eq "nom"} {
        set a [section $lib $process]
    } else {
        set rc [string index $res 0][string index $cap 0]
        # The process section with the rc section's passives.
        set a [swap [section $lib $process] [list \
            ".include continuous/parameters_res_nom.spice" ".include continuous/parameters_res_$res.spice" \
            ".include continuous/parameters_cap_nom.spice" ".include continuous/parameters_cap_$cap.spice" \
            ".include rescap/res_typical__cap_typical.spice" ".include rescap/res_${res}__cap_${cap}.spice" \
            ".include rescap/res_typical__cap_typical__lin.spice" ".include rescap/res_${res}__cap_${cap}__lin.spice" \
        ] $process]
        # The rc section with the process's transistors.
        set b [section $lib $rc]
        if {$process ne "tt"} {
            set b [swap $b [list \
                ".include continuous/parameters_fet_tt.spice" ".include continuous/parameters_fet_$process.spice" \
                ".include corners/tt.spice" ".include corners/$process.spice" \
            ] $rc]
            set i [lsearch -exact $b ".include corners/tt/specialized_cells.spice"]
            if {$i >= 0} { set b [lreplace $b $i $i ".include corners/$process/specialized_cells.spice"] }
        }
        if {$a ne $b} {
            error "corners: the kit's sections $process and $rc do not cross line for line:\n[join $a \n]\n---\n[join $b \n]"
        }
    }
    set out {}
    foreach line $a {
        if {[regexp {^\.include\s+(\S+)$} $line -> f]} {
            set full [file join $kit $f]
            if {![file isfile $full]} { error "corners: the kit has no $full" }
            lappend out ".include $full"
        } elseif {[regexp {^\.param\s} $line]} {
            lappend out $line
        } else {
            error "corners: unexpected line in the kit's $process section: $line"
        }
    }
    return $out
}

# The ngspice text that sets up CORNER (a dict from corners::read): a comment naming it,
# .temp, and the kit's models. FORM lib gives a nominal corner as the kit's .lib line, and FORM
# include writes every corner out as .include lines. The include form reads the same models
# faster: ngspice 45 takes 6.0 s over the .lib line and 0.2 s over the included files, one
# transistor at tt.
proc corners::header {corner {form lib}} {
    variable processes
    variable passives
    foreach k {name process temp res cap} {
        if {![dict exists $corner $k]} { error "corners::header: the corner has no $k" }
    }
    dict with corner {}
    if {$process ni $processes} {
        error "corners::header: corner $name: process '$process' is not one of the kit's: $processes"
    }
    if {($res eq "nom") != ($cap eq "nom") || ($res ne "nom" && ($res ni $passives || $cap ni $passives))} {
        error "corners::header: corner $name: res '$res' cap '$cap': both nom, or both of $passives"
    }
    if {$form ni {lib include}} { error "corners::header: form '$form': lib or include" }
    if {![string is double -strict $temp]} { error "corners::header: corner $name: temp '$temp' is not a number" }
    set lib [file join [kit] sky130.lib.spice]
    if {![file isfile $lib]} { error "corners::header: no kit library $lib" }
    set lines [list "* corner $name: $process, $temp C, res $res, cap $cap" ".temp $temp"]
    if {$res eq "nom" && $form eq "lib"} {
        lappend lines ".lib $lib $process"
    } else {
        lappend lines {*}[includes $process $res $cap]
    }
    return "[join $lines \n]\n"
}
