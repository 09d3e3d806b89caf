# Corners of the limits files and their models

source [file join $::hp_root common corners.tcl]
source [file join $::hp_root common spice.tcl]
set cn_dir [file join $::hp_root build tests corners]
file delete -force $cn_dir
file mkdir $cn_dir
set cn_limits [file join $::hp_root signoff ota.limits.toml]
set cn_kit [corners::kit]

# Write TEXT as case NAME; return its path.
proc cn_case {name text} {
    set f [file join $::cn_dir $name.toml]
    set fh [open $f w]
    puts -nonewline $fh $text
    close $fh
    return $f
}
# The error corners::read gives on case NAME with TEXT, with the case's path cut to NAME.
proc cn_refused {name text} {
    set f [cn_case $name $text]
    if {![catch {corners::read $f} err]} { return "accepted: $err" }
    return [string map [list $f $name] $err]
}
set cn_block "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27\n"
set cn_good "kind = \"analog\"\n\n$cn_block"

# 1. read

test corners-limits-file "signoff/ota.limits.toml: 18 corners, tt first, the rc corners as written" -body {
    set cs [corners::read $cn_limits]
    list [llength $cs] [lindex $cs 0] [lrange $cs end-2 end] \
        [lsort -unique [lmap c $cs { dict get $c vdd }]] [llength [lsort -unique [lmap c $cs { dict get $c name }]]]
} -result {18 {name tt process tt temp 27 vdd 3.3 res nom cap nom} {{name ss_hot_rclow process ss temp 125 vdd 3.3 res low cap low} {name fs_hot_rclow process fs temp 125 vdd 3.3 res low cap low} {name ss_hot_rchigh process ss temp 125 vdd 3.3 res high cap high}} 3.3 18}

test corners-other-tables-skipped {a [[spec]] block, top-level keys and comments are skipped; corners around them are read} -body {
    set f [cn_case skip [join {
        "# a comment"
        "kind = \"analog\""
        "\[\[corner\]\]   # the first"
        "name = \"a\"  # trailing comment"
        "process = \"ff\""
        "temp = -40"
        "vdd = 3.3"
        ""
        "\[\[spec\]\]"
        "name = \"gain\""
        "corners = \[\"tt\"\]"
        "anything at all"
        "\[\[corner\]\]"
        "name = \"b\""
        "process = \"fs\""
        "temp = 1.25e2"
        "vdd = +3"
        "res = \"low\""
        "cap = \"high\""
    } \n]]
    corners::read $f
} -result {{name a process ff temp -40 vdd 3.3 res nom cap nom} {name b process fs temp 1.25e2 vdd +3 res low cap high}}

test corners-missing-file "a missing file is refused, naming it" -body {
    list [catch {corners::read [file join $cn_dir nofile.toml]} err] [string map [list $cn_dir DIR] $err]
} -result {1 {DIR/nofile.toml: no such file}}

test corners-garbled-line {a line that is no key = value in a [[corner]] is refused with its line} -body {
    cn_refused garbled_line "$cn_good\ntemp 27\n"
} -result {garbled_line:9: garbled line in [[corner]]: temp 27}

test corners-garbled-value "a value that is neither a string nor a number is refused" -body {
    list [cn_refused garbled_value "\[\[corner\]\]\nname = \"tt\"\nprocess = tt\n"] \
        [cn_refused garbled_unit "\[\[corner\]\]\nname = \"tt\"\ntemp = 27 C\n"] \
        [cn_refused garbled_quote "\[\[corner\]\]\nname = \"tt\n"]
} -result {{garbled_value:3: garbled value of process: tt} {garbled_unit:3: garbled value of temp: 27 C} {garbled_quote:2: garbled value of name: "tt}}

test corners-garbled-header "a table header that is not one is refused" -body {
    cn_refused garbled_header "\[\[corner\]\nname = \"tt\"\n"
} -result {garbled_header:1: garbled table header: [[corner]}

test corners-wrong-type "a number given as a string, or a string as a number, is refused" -body {
    list [cn_refused string_temp "\[\[corner\]\]\nname = \"tt\"\ntemp = \"27\"\n"] \
        [cn_refused number_name "\[\[corner\]\]\nname = 5\n"]
} -result {{string_temp:3: temp must be a number, not "27"} {number_name:2: name must be a string, not 5}}

test corners-unknown-key {an unknown key in a [[corner]] is refused with its line} -body {
    cn_refused unknown_key "$cn_good\nvoltage = 3.3\n"
} -result {unknown_key:9: unknown key 'voltage' in [[corner]] (known: name process temp vdd res cap)}

test corners-key-twice {a key given twice in one [[corner]] is refused} -body {
    cn_refused key_twice "$cn_good\ntemp = 125\n"
} -result {key_twice:9: temp given twice in one [[corner]]}

test corners-missing-key "a corner without name, process, temp or vdd is refused at its header line" -body {
    set out {}
    foreach k {name process temp vdd} {
        set lines [lsearch -all -inline -not -glob [split $cn_good \n] "$k = *"]
        lappend out [cn_refused missing_$k [join $lines \n]]
    }
    set out
} -result {{missing_name:3: [[corner]] has no name} {missing_process:3: [[corner]] has no process} {missing_temp:3: [[corner]] has no temp} {missing_vdd:3: [[corner]] has no vdd}}

test corners-bad-process "a process the kit does not have (nokit) is refused" -body {
    cn_refused bad_process [string map {{process = "tt"} {process = "nokit"}} $cn_good]
} -result {bad_process:3: corner tt: process 'nokit' is not one of the kit's: tt ss ff sf fs}

test corners-bad-passive "res or cap other than low or high is refused, nom included" -body {
    list [cn_refused bad_res "$cn_good\nres = \"nom\"\ncap = \"low\"\n"] \
        [cn_refused bad_cap "$cn_good\nres = \"high\"\ncap = \"typical\"\n"]
} -result {{bad_res:3: corner tt: res 'nom' is not one of: low high} {bad_cap:3: corner tt: cap 'typical' is not one of: low high}}

test corners-unpaired-passive "res without cap, and cap without res, are refused: the kit pairs them" -body {
    list [cn_refused res_alone "$cn_good\nres = \"low\"\n"] [cn_refused cap_alone "$cn_good\ncap = \"high\"\n"]
} -result {{res_alone:3: corner tt: res and cap come in pairs in the kit; give both or neither} {cap_alone:3: corner tt: res and cap come in pairs in the kit; give both or neither}}

test corners-name-twice "two corners of one name are refused" -body {
    cn_refused name_twice "$cn_good\n$cn_block"
} -result {name_twice:9: corner tt given twice}

test corners-none {a file with no [[corner]] block is refused, naming its last line} -body {
    list [cn_refused no_corner "kind = \"analog\"\n\[\[spec\]\]\nname = \"gain\"\n"] \
        [cn_refused single_table "\[corner\]\nname = \"tt\"\n"]
} -result {{no_corner:4: no [[corner]] block in the file} {single_table:1: [corner] is a table; corners are [[corner]] blocks}}

# 2. header

test corners-header-nom "a nominal corner is .temp and the kit's .lib section of its process" -body {
    string map [list $cn_kit KIT] [corners::header [lindex [corners::read $cn_limits] 5]]
} -result {* corner ss_hot: ss, 125 C, res nom, cap nom
.temp 125
.lib KIT/sky130.lib.spice ss
}

test corners-header-ss-hot-rclow "ss_hot_rclow: the ss section written out with the low passives" -body {
    set cs [corners::read $cn_limits]
    string map [list $cn_kit KIT] [corners::header [lindex $cs [lsearch -exact -index 1 $cs ss_hot_rclow]]]
} -result {* corner ss_hot_rclow: ss, 125 C, res low, cap low
.temp 125
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include KIT/continuous/parameters_fet_ss.spice
.include KIT/continuous/parameters_res_low.spice
.include KIT/continuous/parameters_cap_low.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_fet.spice
.include KIT/continuous/models_bjt.spice
.include KIT/continuous/models_diodes.spice
.include KIT/continuous/models_resistors.spice
.include KIT/continuous/models_capacitors.spice
.include KIT/corners/ss.spice
.include KIT/corners/ss/specialized_cells.spice
.include KIT/rescap/res_low__cap_low.spice
.include KIT/rescap/res_low__cap_low__lin.spice
}

# The kit's section NAME, read here on its own: its .param and .include lines.
proc cn_kit_section {name} {
    set fh [open [file join $::cn_kit sky130.lib.spice]]
    set text [read $fh]
    close $fh
    if {![regexp "\n\\.lib $name\n(.*?)\n\\.endl $name\n" $text -> body]} { error "no section $name" }
    set out {}
    foreach line [split $body \n] {
        if {[regexp {^\.(param|include) } $line]} { lappend out [string map {".include " ".include KIT/"} $line] }
    }
    return $out
}

test corners-header-crossed-at-tt "tt with res and cap low or high equals the kit's own ll, hh, hl, lh sections" -body {
    set bad {}
    foreach {res cap sec} {low low ll high high hh high low hl low high lh} {
        set h [corners::header [dict create name x process tt temp 27 vdd 3.3 res $res cap $cap]]
        set lines [lrange [split [string trim [string map [list $cn_kit KIT] $h]] \n] 2 end]
        if {$lines ne [cn_kit_section $sec]} { lappend bad $sec }
    }
    set bad
} -result {}

test corners-header-nokit "the header refuses a process the kit does not have and an unpaired res/cap" -body {
    list [catch {corners::header {name x process nokit temp 27 vdd 3.3 res nom cap nom}} e1] $e1 \
        [catch {corners::header {name x process ss temp 27 vdd 3.3 res low cap nom}} e2] $e2
} -result {1 {corners::header: corner x: process 'nokit' is not one of the kit's: tt ss ff sf fs} 1 {corners::header: corner x: res 'low' cap 'nom': both nom, or both of low high}}

# 3. ngspice over the passives

# One MiM unit and one poly resistor at CORNER (FORM lib or include): C in fF, R in ohm and the
# nfet current, as figures. C is the AC current through the bottom plate's 0 V source at 1 MHz.
proc cn_passives {corner {form lib}} {
    set name [dict get $corner name]
    set deck "* passives at $name: one MiM unit, one res_high_po_1p41, one nfet\n"
    append deck [corners::header $corner $form]
    append deck {Vct ct 0 DC 0 AC 1
Vcb cb 0 DC 0 AC 0
XC1 ct cb sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Vrt rt 0 DC 1
Vrb rb 0 DC 0
XR1 rt rb 0 sky130_fd_pr__res_high_po_1p41 l=10
Vg g 0 1.0
Vd d 0 1.65
XN1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.control
op
let r = 1 / i(Vrb)
echo "r_ohm = $&r"
let idn = i(Vd)
echo "id_a = $&idn"
ac lin 1 1meg 1meg
let c = mag(i(Vcb)) / (2 * pi * 1e6) * 1e15
echo "c_ff = $&c"
.endc
.end
}
    return [spice::figures [spice::run [file join $::cn_dir run_${name}_$form] passives $deck]]
}
# camimc (fF/um2) and cpmimc (fF/um) of the kit's rescap file for RES and CAP.
proc cn_mim_sheet {res cap} {
    set tag [expr {$res eq "nom" ? "res_typical__cap_typical" : "res_${res}__cap_${cap}"}]
    set fh [open [file join $::cn_kit rescap ${tag}__lin.spice]]
    set text [read $fh]
    close $fh
    foreach k {camimc cpmimc} {
        if {![regexp "\\+ *$k *= *(\\S+)" $text -> v($k)]} { error "no $k for $tag" }
    }
    return [list [expr {$v(camimc) * 1e15}] [expr {$v(cpmimc) * 1e15}]]
}

set cn_cs [corners::read $cn_limits]
set cn_runs {}
foreach n {tt ss_hot ss_hot_rclow ss_hot_rchigh} {
    dict set cn_runs $n [cn_passives [lindex $cn_cs [lsearch -exact -index 1 $cn_cs $n]]]
}
proc cn_fig {corner name} { spice::figure [dict get $::cn_runs $corner] $name }

test corners-rclow-reads-low "ss_hot_rclow: C and R below the tt run and below the ss_hot run" -body {
    set c [cn_fig ss_hot_rclow c_ff]
    set r [cn_fig ss_hot_rclow r_ohm]
    list [expr {$c < [cn_fig tt c_ff]}] [expr {$c < [cn_fig ss_hot c_ff]}] \
        [expr {$r < [cn_fig tt r_ohm]}] [expr {$r < [cn_fig ss_hot r_ohm]}] \
        [format "C %.2f fF (tt %.2f, ss_hot %.2f), R %.1f ohm (tt %.1f, ss_hot %.1f)" $c [cn_fig tt c_ff] \
            [cn_fig ss_hot c_ff] $r [cn_fig tt r_ohm] [cn_fig ss_hot r_ohm]]
} -match glob -result {1 1 1 1 *}

test corners-rchigh-reads-high "ss_hot_rchigh: C and R above the ss_hot run" -body {
    list [expr {[cn_fig ss_hot_rchigh c_ff] > [cn_fig ss_hot c_ff]}] \
        [expr {[cn_fig ss_hot_rchigh r_ohm] > [cn_fig ss_hot r_ohm]}]
} -result {1 1}

test corners-crossed-keeps-transistors "the crossed corners keep the transistors of ss_hot: the same nfet current" -body {
    list [expr {[cn_fig ss_hot_rclow id_a] == [cn_fig ss_hot id_a]}] \
        [expr {[cn_fig ss_hot_rchigh id_a] == [cn_fig ss_hot id_a]}] \
        [expr {[cn_fig ss_hot id_a] != [cn_fig tt id_a]}]
} -result {1 1 1}

test corners-mim-hand "C of each run equals camimc w l + cpmimc 2 (w + l) of the rescap file its header includes, within 2 %" -body {
    set out {}
    foreach {n res cap} {tt nom nom ss_hot nom nom ss_hot_rclow low low ss_hot_rchigh high high} {
        lassign [cn_mim_sheet $res $cap] ca cp
        set hand [expr {$ca * 36.0 + $cp * 24.0}]
        set dev [expr {100.0 * ([cn_fig $n c_ff] / $hand - 1)}]
        lappend out [expr {abs($dev) <= 2.0}]
        lappend notes [format "%s %.2f fF, hand %.2f fF, %+.2f %%" $n [cn_fig $n c_ff] $hand $dev]
    }
    list {*}$out $notes
} -match glob -result {1 1 1 1 *}

test corners-include-form "tt written out as .include lines gives the .lib line's figures" -body {
    set inc [cn_passives [lindex $cn_cs 0] include]
    expr {$inc eq [dict get $cn_runs tt]}
} -result 1
