# Every parameter of every primitive's check: a missing, a garbled and an out-of-range value
# is refused with an error that names the parameter, and nothing is drawn.

# Cases: parameter, garbled values, out-of-range values.
set mirror_cases {
    type         {{n p}}              {q}
    w            {2um ""}             {0.3 12 2.001}
    l            {abc}                {0.4 25}
    ratios       {{1 x} ""}           {{1 40} {1} {0 4}}
    mult         {1.5 x}              {0 17}
    unit_fingers {two}                {3 18 0}
    rows         {r}                  {5 0}
    dummies      {-}                  {5 -1}
    pattern      {1a01 {1 2}}         {0111 0001}
    iunit        {10uA}               {1.0 0}
    ring         {yes}                {2}
}
set fetrow_cases {
    type     {N}            {x}
    w        {w}            {0.1 11}
    l        {{}}           {0.2}
    fingers  {dA1d}         {{} ddd}
    gates    {A}            {{B G}}
    drains   {A}            {{A S}}
    source   {1S}           {{S S}}
    body     {B-}           {S}
    dummy    {{}}           {X}
    flip     {yes}          {2}
    ring     {r}            {2}
    x0       {a}            {1e6}
    y0       {b}            {-1e6}
}

proc expect_refused {prim params key} {
    set full [dict merge [hyaprim::${prim}::defaults] $params]
    if {![catch {hyaprim::${prim}::check $full} err]} {
        return "accepted: $params"
    }
    if {![string match "*parameter $key*" $err]} {
        return "error does not name $key: $err"
    }
    return ok
}

set diffpair_cases {
    type         {P}                  {x}
    w            {5u}                 {0.2 10.5}
    l            {one}                {0.45}
    units        {2.5}                {0 17}
    unit_fingers {x}                  {3 0}
    dummies      {a}                  {-1 5}
    pattern      {{ABBA BAXB} {ABBA}} {{AABB AABB} {ABBB BAAA}}
    ring         {on}                 {2}
    itail        {20uA}               {2e-3 1e-9}
}
set guardring_cases {
    kind   {{ptap ntap}}      {pwell}
    box    {{0 0 5} {0 0 a 5}} {{0 0 0.2 5} {5 0 0 5}}
    width  {wide}             {0.2 3}
    net    {1B}               {{B C}}
}
set polyres_cases {
    w          {1p41 {}}           {0.3 1.0 6.0 0.7}
    l          {4um abc}           {0.5 150 4.201}
    segments   {four 2.5}          {0 41}
    dummies    {one}               {3 -1}
    dummy_net  {1D {D M} {}}       {A B}
    ring       {yes}               {2 -1}
}

set mimcap_cases {
    w      {6u {}}            {1.5 31 6.001}
    l      {x}                {0 40}
    rows   {2.0 two}          {0 9}
    cols   {c}                {0 9}
    dummy  {yes}              {2}
}

foreach {prim cases} [list mirror $mirror_cases fetrow $fetrow_cases diffpair $diffpair_cases guardring $guardring_cases \
                          mimcap $mimcap_cases polyres $polyres_cases] {
    foreach {key garbled outside} $cases {
        test params-$prim-$key-missing "$prim refuses a missing $key" -body {
            set full [hyaprim::${prim}::defaults]
            dict unset full $key
            list [catch {hyaprim::${prim}::check $full} err] [string match "*parameter $key is missing*" $err]
        } -result {1 1}
        set i 0
        foreach v $garbled {
            test params-$prim-$key-garbled-$i "$prim refuses garbled $key = '$v'" -body {
                expect_refused $prim [list $key $v] $key
            } -result ok
            incr i
        }
        set i 0
        foreach v $outside {
            test params-$prim-$key-range-$i "$prim refuses out-of-range $key = '$v'" -body {
                expect_refused $prim [list $key $v] $key
            } -result ok
            incr i
        }
    }
    test params-$prim-unknown "$prim refuses an unknown parameter" -body {
        expect_refused $prim {colour red} colour
    } -result ok
    test params-$prim-defaults "$prim accepts its own defaults" -body {
        catch {hyaprim::${prim}::check [hyaprim::${prim}::defaults]} err
    } -result 0
}

# A refused check draws nothing: the cell stays empty and build writes no file.
proc cell_layers {} {
    select top cell
    select area
    set l [lindex [what -list] 0]
    select clear
    return $l
}
foreach {prim bad} {mirror {w 0.1} mirror {pattern 0011 ratios {1 1} mult 2} fetrow {fingers dAdAd}
                   diffpair {pattern {AABB AABB}} guardring {box {0 0 1}} mimcap {rows 0}
                   polyres {w 1.0} polyres {dummy_net A} polyres {ring 0}} {
    test params-draws-nothing-$prim-[lindex $bad 0] "a refused $prim draws nothing" -body {
        cellname create tparams_empty
        load tparams_empty
        set full [dict merge [hyaprim::${prim}::defaults] $bad]
        set refused [catch {hyaprim::${prim}::draw $full}]
        list $refused [cell_layers]
    } -cleanup {
        load tparams_scratch
        cellname delete tparams_empty
    } -result {1 {}}
}
test params-draws-nothing-sees-paint "the emptiness probe sees paint" -body {
    cellname create tparams_probe
    load tparams_probe
    hyaprim::draw::rect metal1 0 0 1 1
    cell_layers
} -cleanup {
    load tparams_scratch
    cellname delete tparams_probe
} -result metal1
test params-build-writes-nothing "a refused build writes no .mag or .spice" -body {
    set dir [file join $::hp_root build tests refused]
    file delete -force $dir
    set refused [catch {hyaprim::build mirror tparams_refused {l 0.2} $dir}]
    list $refused [llength [glob -nocomplain -directory $dir -type f */*]]
} -result {1 0}
