# hyaprim: SKY130 3.3 V layout primitives drawn in Magic from paint.
package ifneeded hyaprim 0.1 [list apply {{dir} {
    foreach f {rules check draw netlist route guardring fetrow mirror diffpair mimcap polyres build} {
        uplevel #0 [list source [file join $dir $f.tcl]]
    }
    package provide hyaprim 0.1
}} $dir]
