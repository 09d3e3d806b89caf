# ngspice runs and their figures

source [file join $::hp_root common spice.tcl]
set sp_dir [file join $::hp_root build tests spice]
file delete -force $sp_dir
file mkdir $sp_dir

set sp_divider {* divider: 1 k over 3 k from 4 V
V1 a 0 4
R1 a b 1k
R2 b 0 3k
.control
op
echo "v_tap = $&v(b)"
.endc
.end
}

# Every file in DIR, hidden ones too, sorted.
proc sp_files {dir} {
    lsort [concat [glob -nocomplain -tails -directory $dir -types f *] \
        [glob -nocomplain -tails -directory $dir -types {f hidden} *]]
}

# The error of running DECK as NAME in its own folder, with the folder cut to DIR.
proc sp_refused {name deck} {
    set dir [file join $::sp_dir $name]
    if {![catch {spice::run $dir $name $deck} err]} { return "accepted" }
    return [string map [list $dir DIR] $err]
}

test spice-divider "a divider of 1 k over 3 k from 4 V reads 3 V at its tap" -body {
    set dir [file join $sp_dir divider]
    set out [spice::run $dir divider $sp_divider]
    set v [spice::figure [spice::figures $out] v_tap]
    set fh [open [file join $dir .spiceinit]]; set init [read $fh]; close $fh
    set fh [open [file join $dir divider.log]]; set log [read $fh]; close $fh
    list [expr {abs($v - 3.0) < 1e-9}] [sp_files $dir] \
        [string trim $init] [expr {[string trim $log] eq [string trim $out]}]
} -result {1 {.spiceinit divider.log divider.sp} {set num_threads=1
set ngbehavior=hsa} 1}

test spice-syntax-error "an unknown subckt fails, quoting ngspice's error" -body {
    sp_refused unknown_subckt [string map {"R2 b 0 3k" "X2 b 0 nosuchcell"} $sp_divider]
} -result {spice::run DIR/unknown_subckt.sp: ngspice error (exit 1): Error: unknown subckt: x2 b 0 nosuchcell}

test spice-error-exit-zero "a failed meas fails though ngspice exits 0, quoting its Error line" -body {
    sp_refused failed_meas {* a 1 V level that never reaches 5 V
V1 a 0 1
R1 a b 1k
C1 b 0 1p
.control
tran 1n 10n
meas tran t5 when v(b)=5
.endc
.end
}
} -match glob -result {spice::run DIR/failed_meas.sp: ngspice error (exit 0): *rror*}

test spice-dropped-line "an element line ngspice drops (a resistor with no value) fails" -body {
    sp_refused dropped_line [string map {"R2 b 0 3k" "R2 b 0"} $sp_divider]
} -result {spice::run DIR/dropped_line.sp: ngspice error (exit 0): Warning: 'r2 b 0' is not a valid resistor instance line, ignored!}

test spice-missing-ngspice "a missing ngspice fails, naming the program" -body {
    set keep $spice::program
    set spice::program [file join $sp_dir no_such_program]
    set rc [catch {spice::run [file join $sp_dir missing] missing $sp_divider} err]
    set spice::program $keep
    list $rc [string map [list $sp_dir DIR] $err]
} -result {1 {spice::run missing.sp: no ngspice: 'DIR/no_such_program' is not found on PATH}}

test spice-meas-figures "meas lines as ngspice prints them are read; its memory report is not a figure" -body {
    set out [spice::run [file join $sp_dir meas] meas {* meas forms: RC step, 1 k, 1 pF
V1 a 0 PULSE(0 1 1n 1n 1n 10n 20n)
R1 a b 1k
C1 b 0 1p
.tran 0.1n 20n
.meas tran trise TRIG v(b) VAL=0.1 RISE=1 TARG v(b) VAL=0.9 RISE=1
.meas tran vmax MAX v(b)
.end
}]
    set f [spice::figures $out]
    # 10 to 90 % of an RC step: RC ln 9 = 2.197 ns, plus the 1 ns edge's share
    list [lsort [dict keys $f]] [expr {[spice::figure $f trise] > 2.0e-9 && [spice::figure $f trise] < 2.6e-9}] \
        [regexp -line {^Stack = [0-9]+ bytes\.$} $out]
} -result {{trise vmax} 1 1}

test spice-figure-missing "a figure not printed fails: figure NAME missing" -body {
    set figs [spice::figures "v_tap = 3\n"]
    list [catch {spice::figure $figs v_out} err] $err
} -result {1 {figure v_out missing}}

test spice-figure-garbled "a figure line with no value, a word, two values or a name twice fails, naming it" -body {
    set out {}
    foreach text {
        "gain_db = \n"
        "gain_db = failed\n"
        "gain_db = 1.0 2.0\n"
        "gain_db = nan\n"
        "gain_db = 60\ngain_db = 61\n"
        "tdelay               =  1.0e-09 targ=  2.0e-09 trig=  x\n"
    } {
        if {![catch {spice::figures $text} err]} { set err "accepted" }
        lappend out $err
    }
    set out
} -result {{figure gain_db printed with no value} {figure gain_db: 'failed' is not a number} {figure gain_db: '1.0 2.0' is not a number} {figure gain_db: 'nan' is not a number} {figure gain_db printed twice} {figure tdelay: '1.0e-09 targ=  2.0e-09 trig=  x' is not a number}}

test spice-figure-forms "echo and padded meas forms read the same numbers" -body {
    spice::figures "a = 1\nb                    =  -1.234500e+00\nc = 9.55846E-05\nd = .5 at= 1e-9\n"
} -result {a 1 b -1.234500e+00 c 9.55846E-05 d .5}

test spice-two-folders "two runs in two folders do not see each other's files" -body {
    set a [file join $sp_dir fold_a]
    set b [file join $sp_dir fold_b]
    set here [pwd]
    # Run a writes a data file into its folder; run b looks for it in its own.
    spice::run $a fold_a [string map {"op\n" "op\nwrdata only_a.dat v(b)\n"} $sp_divider]
    set rb [catch {spice::run $b fold_b [string map {".control" ".include only_a.dat\n.control"} $sp_divider]} err]
    list [sp_files $a] [sp_files $b] \
        $rb [string match "*fold_b.sp: ngspice error*only_a.dat*" $err] [expr {[pwd] eq $here}]
} -result {{.spiceinit fold_a.log fold_a.sp only_a.dat} {.spiceinit fold_b.log fold_b.sp} 1 1 1}

test spice-one-deck-a-folder "a second deck in a used folder is refused; the same deck runs again" -body {
    set a [file join $sp_dir fold_a]
    list [catch {spice::run $a other $sp_divider} err] [string map [list $a DIR] $err] \
        [spice::figure [spice::figures [spice::run $a fold_a $sp_divider]] v_tap]
} -result {1 {spice::run other.sp: DIR already holds the deck fold_a.sp (one run folder a run)} 3}
