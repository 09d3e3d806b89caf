# Block layout helpers

source [file join $::hp_root common block.tcl]
set blockdir [file join $::hp_root build tests block]
file delete -force $blockdir
file mkdir $blockdir

proc block_error {script} {
    if {![catch {uplevel 1 $script} err]} { return "no error" }
    return $err
}

# one finger row built, then placed in a top cell
puts "block: a cell built and placed"
block::start hp_blocktest
block::build_cell row fetrow {type n w 1 l 0.5 fingers dAAd gates {A G} drains {A D} source S ring 1} $blockdir
test block-built-ports "a built cell's ports keep their box, on the short layer names" -body {
    lassign [dict get $block::built row ports D] layer
    list [dict get $block::built row cell] $layer [lsort [dict keys [dict get $block::built row ports]]]
} -result {hp_blocktest_row m2 {B D G S}}

block::finish [file normalize [file join $blockdir mag]] { block::put row 10.0 5.0 }
test block-put-origin "a cell put with its bbox's lower left at (10, 5)" -body {
    lassign [dict get $block::built row bbox] x1 y1
    lassign [dict get $block::at row] x y
    list [expr {abs($x + $x1 - 10.0) < 0.006}] [expr {abs($y + $y1 - 5.0) < 0.006}]
} -result {1 1}
test block-port-moved "a placed cell's port moves with its origin" -body {
    lassign [dict get $block::built row ports D] - x1 y1 x2 y2
    lassign [dict get $block::at row] x y
    lassign [block::port row D] layer px1 py1 px2 py2
    list $layer [expr {abs($px1 - $x1 - $x) < 1e-9 && abs($py2 - $y2 - $y) < 1e-9}]
} -result {m2 1}
test block-on-middle "a point on a port sits on the middle of its track" -body {
    lassign [block::port row S] - x1 y1 x2 y2
    lassign [block::on row S [expr {($x1 + $x2) / 2.0}]] layer x y
    list $layer [expr {abs($y - ($y1 + $y2) / 2.0) < 0.006}]
} -result {m2 1}
test block-on-off-port "a point off the port's track is refused" -body {
    lassign [block::port row S] - x1
    block_error { block::on row S [expr {$x1 - 1.0}] }
} -match glob -result {block: x = * is off row's S *}
test block-port-unknown "a port the cell does not have is refused" -body {
    block_error { block::port row X }
} -result {block: row has no port X}
test block-saved "the top cell is saved" -body {
    file isfile [file join $blockdir mag hp_blocktest.mag]
} -result 1

# a built cell read back from its file
puts "block: a cell read from its file"
test block-read-missing "a cell file that is not there is refused" -body {
    block_error { block::read_cell absent hp_blocktest_absent [file join $blockdir mag] }
} -match glob -result {block: no *hp_blocktest_absent.mag}
test block-read-no-magscale "a cell file without its magscale line is refused" -body {
    set path [file join $blockdir mag hp_blocktest_garbled.mag]
    set fh [open $path w]; puts $fh "magic\ntech sky130A\n<< end >>"; close $fh
    block_error { block::read_cell garbled hp_blocktest_garbled [file join $blockdir mag] }
} -match glob -result {block: * has no magscale}
test block-read-low-port "a cell whose ports lie below metal3 is refused" -body {
    block_error { block::read_cell row hp_blocktest_row [file join $blockdir mag] }
} -match glob -result {*"metal2"*}
