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
