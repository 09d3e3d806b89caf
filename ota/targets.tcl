# OTA targets

namespace eval targets {}

proc targets::defaults {} {
    return [dict create \
        vdd        3.3 \
        ibias      10e-6 \
        cl         2e-12 \
        gbw        18e6 \
        slew       12e6 \
        pm         60 \
        idd_max    250e-6 \
        out_low    0.4 \
        out_high   2.9 \
        cm         1.0 \
        cm_top     2.2 \
        cc_units   16 \
        cc_unit    6 \
        ratio_tail 2 \
        ratio_out  6 \
        l_pair     2 \
        w_pair     5 \
        l_load     2 \
        w_load     4 \
        gmid_load  14 \
        l_out      0.5 \
        w_out      4 \
        l_casc     1 \
        w_casc     4 \
        l_mirror   0.6 \
        w_mirror   9.6 \
        gmid_out   16.3 \
        vds_load   0.15 \
        rz_zero    0.7 \
        res_w      1.41 \
        res_segments 4 \
        pair_body_tail 1 \
    ]
}

# What each target is, its unit and its range: name {unit lo hi what}.
proc targets::table {} {
    return {
        vdd        {V      3.0   3.6    "supply"}
        ibias      {A      1e-6  50e-6  "reference current sunk from IBIAS (the bench's)"}
        cl         {F      0.5e-12 10e-12 "load on OUT"}
        gbw        {Hz     1e6   100e6  "unity-gain frequency aimed at, typical"}
        slew       {V/s    1e6   100e6  "slew rate aimed at, typical"}
        pm         {deg    45    90     "phase margin aimed at by the second pole"}
        idd_max    {A      50e-6 1e-3   "supply current allowed"}
        out_low    {V      0.1   1.0    "lowest output level of the swing"}
        out_high   {V      2.0   3.2    "highest output level of the swing"}
        cm         {V      0.5   2.0    "input common-mode level of the open-loop benches"}
        cm_top     {V      1.5   3.0    "highest input level the benches drive (THD, 1.2 V +/- 1 V)"}
        cc_units   {units  1     64     "MiM units of the compensation capacitor"}
        cc_unit    {um     2     30     "MiM unit side"}
        ratio_tail {x      1     8      "I5 / Ibias, whole"}
        ratio_out  {x      1     16     "I7 / Ibias, whole"}
        l_pair     {um     0.5   4      "input pair length"}
        w_pair     {um     0.42  10     "input pair finger width"}
        l_load     {um     0.5   4      "load mirror length (M3, M4)"}
        w_load     {um     0.42  10     "load mirror finger width"}
        gmid_load  {1/V    5     25     "gm/Id of the load mirror (lower for its offset and noise, higher for a low D1 at the input's low end)"}
        l_out      {um     0.5   4      "second-stage length (M6)"}
        w_out      {um     0.42  10     "second-stage finger width"}
        l_casc     {um     0.5   4      "load cascode length"}
        w_casc     {um     0.42  10     "load cascode finger width"}
        l_mirror   {um     0.5   4      "PMOS mirror length (M8, M5, M7, M9)"}
        w_mirror   {um     0.42  10     "PMOS mirror finger width"}
        gmid_out   {1/V    5     25     "gm/Id of M6 (low Vdsat6 for the output's low end, a low O1 for M2 at the input's)"}
        vds_load   {V      0.05  0.5    "VDS of M3 and M4 that the cascode bias sets"}
        rz_zero    {x      0.5   3      "the nulling zero at this many times the second pole"}
        res_w      {um     0.35  5.73   "poly resistor width (a kit model width)"}
        res_segments {x    1     16     "segments of each poly resistor"}
        pair_body_tail {0/1 0    1      "input pair body on TAIL (1) or on VDD (0)"}
    }
}

proc targets::check {t} {
    if {[catch {dict size $t}]} { error "targets: not a dict: '$t'" }
    set table [table]
    dict for {k v} $t {
        if {![dict exists $table $k]} { error "targets: $k is unknown (known: [join [dict keys $table] {, }])" }
    }
    dict for {k spec} $table {
        lassign $spec unit lo hi
        if {![dict exists $t $k]} { error "targets: $k is missing" }
        set v [dict get $t $k]
        if {![string is double -strict $v]} { error "targets: $k = '$v' is not a number ($lo to $hi $unit)" }
        if {$v < $lo || $v > $hi} { error "targets: $k = $v is out of range ($lo to $hi $unit)" }
    }
    foreach k {ratio_tail ratio_out cc_units res_segments pair_body_tail} {
        if {![string is integer -strict [dict get $t $k]]} { error "targets: $k = '[dict get $t $k]' is not a whole number" }
    }
    if {[dict get $t res_w] ni {0.35 0.69 1.41 2.85 5.73}} {
        error "targets: res_w = [dict get $t res_w] is not a kit model width (0.35 0.69 1.41 2.85 5.73)"
    }
    if {[dict get $t out_low] >= [dict get $t out_high]} {
        error "targets: out_low = [dict get $t out_low] is not below out_high = [dict get $t out_high]"
    }
    return $t
}
