# Run in Magic (make build): draw every cell that cells/prims.tcl lists into build/.
# Any failure exits non-zero, so make stops.
if {[catch {
    lappend auto_path [file normalize hyaprim]
    package require hyaprim
    source cells/prims.tcl
    foreach {cell prim params} $hyaprim_cells {
        hyaprim::build $prim $cell $params build
        puts "built $cell ($prim)"
    }
} err]} {
    puts stderr "build_cells: $err"
    exit 1
}
quit -noprompt
