# Schematic device lines

source [file join $::hp_root common devices.tcl]

proc dev_error {script} {
    if {![catch {uplevel 1 $script} err]} { return "no error" }
    return $err
}

# transistors
puts "devices: transistor lines"
test devices-mos-n "an n device line names the nfet model, w, l, and mult equal to m" -body {
    devices::mos M3 S3 D1 VSS VSS {type n w 4 l 2 m 8}
} -result {XM3 S3 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 mult=8 m=8}
test devices-mos-p "a p device line names the pfet model, w, l, and mult equal to m" -body {
    devices::mos M5 TAIL IBIAS VDD VDD {type p w 9.6 l 0.6 m 2}
} -result {XM5 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.6 l=0.6 mult=2 m=2}
test devices-mos-missing "a device missing type, w, l or m fails, naming the key" -body {
    lmap k {type w l m} {
        dev_error { devices::mos M1 D G S B [dict remove {type n w 4 l 1 m 2} $k] }
    }
} -result {{devices: M1 has no type} {devices: M1 has no w} {devices: M1 has no l} {devices: M1 has no m}}
test devices-mos-type "a type other than n or p fails" -body {
    dev_error { devices::mos M1 D G S B {type x w 4 l 1 m 2} }
} -result {devices: M1 has type 'x', not n or p}

# resistors
puts "devices: resistor lines"
test devices-res-chain "a resistor of 3 segments chains A to B through NAME_1 and NAME_2, body VSS" -body {
    devices::res RZ O1 NZ {w 1.41 l 2.6 segments 3}
} -result {{XRZ_1 O1 RZ_1 VSS sky130_fd_pr__res_high_po_1p41 l=2.6} {XRZ_2 RZ_1 RZ_2 VSS sky130_fd_pr__res_high_po_1p41 l=2.6} {XRZ_3 RZ_2 NZ VSS sky130_fd_pr__res_high_po_1p41 l=2.6}}

# capacitors
puts "devices: MiM lines"
test devices-mim "a MiM line names the model, w, l, and mult equal to m" -body {
    devices::mim CC NZ OUT 6 6 16
} -result {XCC NZ OUT sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=16 m=16}
test devices-mim-units-garbled "a garbled units value fails" -body {
    dev_error { devices::mim CC NZ OUT 6 6 1x6 }
} -result {devices: CC has units '1x6', not a whole number of 1 or more}

# diffusion of a finger row
puts "devices: diffusion"
test devices-diffusion-eight "eight fingers: four drain and five source regions of w x 0.29 um, a finger's share" -body {
    devices::diffusion {type n w 5 l 20 m 8}
} -result {ad=0.725 as=0.90625 pd=5.29 ps=6.6125}
test devices-diffusion-one "one finger: one region on each side" -body {
    devices::diffusion {type n w 1 l 0.5 m 1}
} -result {ad=0.29 as=0.29 pd=2.58 ps=2.58}
test devices-diffusion-three "three fingers: two regions on each side" -body {
    devices::diffusion {type p w 2 l 1 m 3}
} -result {ad=0.386667 as=0.386667 pd=3.05333 ps=3.05333}
test devices-diffusion-length "the region's length is the finger row's source and drain width" -body {
    expr {abs([hyaprim::fetrow::sd_width] - 0.29) < 1e-9}
} -result 1
test devices-diffusion-garbled "a device with no w, or an m that is not a whole number, fails" -body {
    list [dev_error { devices::diffusion {type n l 1 m 2} }] [dev_error { devices::diffusion {type n w 1 l 1 m 2.5} }]
} -result {{devices: diffusion of a device with no w} {devices: diffusion of m '2.5', not a whole number of 1 or more}}

# sizes files and written netlists
puts "devices: sizes files"
test devices-sizes-read "a sizes file's dict, read again after another file" -body {
    set dir [file join $::hp_root build tests devices]
    file mkdir $dir
    set one [file join $dir one.tcl]
    set two [file join $dir two.tcl]
    devices::write $one "set cell_sizes {M1 {type n w 4 l 1 m 2}}\n"
    devices::write $two "set other_sizes {}\n"
    list [devices::sizes $one cell_sizes] [dev_error { devices::sizes $two cell_sizes }]
} -match glob -result {{M1 {type n w 4 l 1 m 2}} {*two.tcl sets no cell_sizes}}
test devices-sizes-missing "a sizes file that is not there fails" -body {
    dev_error { devices::sizes [file join $::hp_root build tests devices absent.tcl] cell_sizes }
} -match glob -result {cannot read *absent.tcl}
test devices-write-folder "a netlist written into a folder not made yet" -body {
    set path [file join $::hp_root build tests devices new folder cell.spice]
    file delete -force [file join $::hp_root build tests devices new]
    devices::write $path "* cell\n"
    set fh [open $path]; set text [read $fh]; close $fh
    set text
} -result "* cell\n"
