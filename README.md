# hyaprim

hyaprim is a Magic Tcl library of SKY130 3.3 V layout primitives. Every primitive is drawn
from paint, and no kit cell or kit-generated device is placed. The transistors are the kit's
g5v0d10v5 devices. The analog cells of the project are built only from these primitives. The
first is a two-stage Miller OTA, and the second an integrate-and-fire neuron built round it. Both
are signed off after extraction, and so are the third, a current-mode synapse, and the row's
unit, one neuron with one synapse drawn as a tile. A 4 x 4 row of those tiles and a 5 V version
of the OTA are the open work.

The primitives are a finger row (`fetrow`), an interdigitated current mirror (`mirror`), a
common-centroid differential pair (`diffpair`), a MiM capacitor array (`mimcap`), a p+ poly
resistor with dummies (`polyres`) and a guard ring (`guardring`). Each is built into a cell by
`hyaprim::build`, which writes a Magic layout and a SPICE `.subckt` of the same cell.

## Quick start

You need Magic 8.3 and the sky130A kit. `PDK_ROOT` names the folder that holds `sky130A`, and
it is `/opt/pdk` on the project's machines. Work from the project's root, or from a folder of
your own that holds a link named `hyaprim` to the project's `hyaprim` folder
(`ln -s PROJECT/hyaprim hyaprim`). Run the script in batch with this command:

```sh
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc my_cells.tcl </dev/null
```

The script below is the whole content of the file `my_cells.tcl`. It builds a PMOS 1:4
mirror `my_mirror` and a 2 x 2 MiM array `my_cap` into the folder `my_cells`.

```tcl
lappend auto_path [file normalize hyaprim]
package require hyaprim
hyaprim::build mirror my_mirror {type p w 2 l 1 ratios {1 4}} my_cells
hyaprim::build mimcap my_cap {w 6 l 6 rows 2 cols 2} my_cells
quit -noprompt
```

After Magic's start-up lines, the build prints one line a cell, in the form
`built CELL (PRIM): DIR/mag/CELL.mag DIR/spice/CELL.spice`:

- `built my_mirror (mirror): my_cells/mag/my_mirror.mag my_cells/spice/my_mirror.spice`
- `built my_cap (mimcap): my_cells/mag/my_cap.mag my_cells/spice/my_cap.spice`

The call is `hyaprim::build PRIM CELL PARAMS ?DIR?`. The layout goes to `DIR/mag/CELL.mag` and
the netlist to `DIR/spice/CELL.spice`, with `DIR` relative to the folder Magic runs in. `DIR`
defaults to `build`. A cell name is a letter, then letters, digits or `_`. Building a name again
replaces both files. A refused parameter leaves the files of an earlier build as they were, and
a build that fails while drawing leaves neither file.

## Interactive use

To watch the cells drawn, start Magic with a display from the same folder:

```sh
magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

Type the lines of `my_cells.tcl` at Magic's prompt, without `quit -noprompt`. The last cell
built stays loaded in the layout window. The console prints each command's result, so
`hyaprim::mirror::defaults` at the prompt shows the mirror's parameters. In a batch script,
print them with `puts`.

```tcl
lappend auto_path [file normalize hyaprim]
package require hyaprim
hyaprim::build mirror my_mirror {type p w 2 l 1 ratios {1 4}} my_cells
hyaprim::mirror::required
hyaprim::mirror::defaults
```

## Parameters

Parameters are given to `hyaprim::build` as a list of name and value pairs. A required
parameter has no default and is refused when left out, with an error that names it.
`hyaprim::NAME::required` lists the required parameters of primitive `NAME`.
`hyaprim::NAME::defaults` lists every parameter, with the value taken when an optional one is
left out and an example value for each required one. `hyaprim::primitives` lists the
primitives.

Lengths are in um, written as plain decimal numbers on the 0.005 um grid. Hex and exponents
are refused. Whole numbers are written in decimal. A current in A may carry an exponent, such
as `10e-6`. The netlist is written from the checked value, so `w 2.50` is written `w=2.5`. A
net name is a letter, then letters, digits or `_`. A missing, unknown, garbled or out-of-range
value is refused with an error that names the parameter and its allowed range, and nothing is
drawn.

`hyaprim::checked PRIM PARAMS` runs the same check without drawing, also in a plain `tclsh`,
and returns every parameter with its checked value.

### mirror

An interdigitated current mirror. Branch 0 is the diode, and its drain D0 carries every gate.
Branch k has `ratios` item k times `mult` units and carries ratios(k)/ratios(0) of the diode's
current. A unit is `unit_fingers` fingers. The units are laid symmetric about each row's
centre, and a layout in which a branch's centroid is not the diode's is refused. The NMOS ring
is a p-tap ring and the PMOS ring an n-tap ring.

| parameter | unit | required or default | range | meaning |
|---|---|---|---|---|
| `type` | | required | `n`, `p` | NMOS (`sky130_fd_pr__nfet_g5v0d10v5`) or PMOS (`sky130_fd_pr__pfet_g5v0d10v5`) |
| `w` | um | required | 0.42 to 10 | width of one finger |
| `l` | um | required | 0.5 to 20 | channel length |
| `ratios` | | required | 2 to 8 whole numbers, each 1 to 32 | units of each branch, D0 first |
| `mult` | | 1 | 1 to 16 | multiplies every branch's units |
| `unit_fingers` | | 2 | 2 to 16, even | fingers of one unit |
| `rows` | | 1 | 1 to 4 | finger rows, stacked. With `pattern` empty, it must divide every branch's units. |
| `dummies` | | 1 | 0 to 4 | dummy fingers at each row end, tied to S |
| `pattern` | | empty | one string of branch digits a row | unit order of each row. Empty lays the units out symmetric. |
| `ring` | | 1 | `0`, `1` | 1 draws one guard ring round all rows as the body contact. 0 gives each row a tap strip. |
| `iunit` | A | `10e-6` | 1e-7 to 1e-3 | current of one unit, written in the netlist's comment |

| port | label layer | net |
|---|---|---|
| D0 | metal2 | diode drain and every gate |
| D1 to Dk | metal2 | drain of branch k |
| S | metal2 | sources and dummies |
| B | metal1 | body, on the guard ring, or on the first row's tap strip with `ring 0` |

The netlist has one device a branch, `XD0` to `XDk`, with `m` and `mult` equal to its finger
count.

### diffpair

A common-centroid differential pair in two rows. Side A (gate GA, drain DA) and side B (gate
GB, drain DB) share the source TAIL. The second row is the first with A and B swapped, ABBA
over BAAB, so both sides share one centroid. Each side has 2 x `units` x `unit_fingers`
fingers.

| parameter | unit | required or default | range | meaning |
|---|---|---|---|---|
| `type` | | required | `n`, `p` | NMOS or PMOS, as for the mirror |
| `w` | um | required | 0.42 to 10 | width of one finger |
| `l` | um | required | 0.5 to 20 | channel length |
| `units` | | 2 | 1 to 16 | units of each side in each row |
| `unit_fingers` | | 2 | 2 to 16, even | fingers of one unit |
| `dummies` | | 1 | 0 to 4 | dummy fingers at each row end, tied to TAIL |
| `pattern` | | empty | two strings of `A` and `B`, each with `units` of each side | unit order of both rows. Empty gives ABBA over BAAB. |
| `ring` | | 1 | `0`, `1` | 1 draws one guard ring as the body contact. 0 gives each row a tap strip. |
| `itail` | A | `20e-6` | 1e-7 to 1e-3 | tail current, written in the netlist's comment |

| port | label layer | net |
|---|---|---|
| DA | metal2 | drain of side A |
| DB | metal2 | drain of side B |
| GA | metal2 | gate of side A |
| GB | metal2 | gate of side B |
| TAIL | metal2 | common source and dummies |
| B | metal1 | body, on the guard ring or the first row's tap strip |

The netlist has one device a side, `XA` and `XB`.

### fetrow

One row of transistor fingers on shared diffusion. Each letter of `fingers` is one finger, left
to right, and `d` is a dummy. A finger's gate net is its letter's entry in `gates` and its drain
net its letter's entry in `drains`, and every finger shares the source net. Sources and drains
alternate along the row, so a row that would join two nets in one diffusion region is refused.

| parameter | unit | required or default | range | meaning |
|---|---|---|---|---|
| `type` | | required | `n`, `p` | NMOS or PMOS, as for the mirror |
| `w` | um | required | 0.42 to 10 | width of one finger |
| `l` | um | required | 0.5 to 20 | channel length |
| `fingers` | | required | 1 to 400 letters, at least one not `d` | one letter a finger, `d` for a dummy |
| `gates` | | `{A G}` | letter and net pairs | gate net of each finger letter |
| `drains` | | `{A D}` | letter and net pairs, none on the source | drain net of each finger letter |
| `source` | | `S` | net name | source net of every finger |
| `dummy` | | `S` | net name | net of every dummy's gate, source and drain. A dummy may stand only beside diffusion of this net. |
| `body` | | `B` | net name, not the source or dummy net | body net |
| `flip` | | 0 | `0`, `1` | 1 mirrors the row about its own axis |
| `ring` | | 0 | `0`, `1` | 0 draws a tap strip above the gate tracks. 1 draws a guard ring round the row. |
| `x0`, `y0` | um | 0.0 | -10000 to 10000 | origin of the row |

The ports follow the finger letters in sorted order, each letter's drain net and then its gate
net, then the source and the body. A net is listed once. With the defaults the ports are
D G S B.

| port | label layer | net |
|---|---|---|
| each drain and gate net | metal2 | its track, gates on one side of the row and drains on the other |
| the source net | metal2 | its track, on the drains' side |
| the body net | metal1 | the tap strip, or the guard ring with `ring 1` |

The netlist has one device a finger letter, `XM` followed by the letter, with `m` and `mult`
equal to its finger count. Dummies are left out.

### mimcap

An array of `rows` x `cols` MiM units (`sky130_fd_pr__cap_mim_m3_1`) of `w` x `l` um on one
metal3 bottom plate, the top plates strapped on metal4. The array has no guard ring.

| parameter | unit | required or default | range | meaning |
|---|---|---|---|---|
| `w` | um | required | 2 to 30 | width of one unit |
| `l` | um | required | 2 to 30 | length of one unit |
| `rows` | | required | 1 to 8 | rows of units |
| `cols` | | required | 1 to 8 | columns of units |
| `dummy` | | 0 | `0`, `1` | 1 adds a ring of dummy units round the array, shorted on BOT |

| port | label layer | net |
|---|---|---|
| TOP | metal4 | top plates, on the bus above the array |
| BOT | metal3 | bottom plate, along its lower edge |

The netlist has one device `XC1` with `m` and `mult` equal to the unit count, and `XCD1` on BOT
for the dummies.

### polyres

A p+ poly resistor of `segments` segments in series, joined by metal1 jumpers top and bottom in
turn. The width picks the kit's model, `sky130_fd_pr__res_high_po_1p41` for 1.41 um. The dummy
segments at each end have both heads on `dummy_net`.

| parameter | unit | required or default | range | meaning |
|---|---|---|---|---|
| `w` | um | required | one of 0.35, 0.69, 1.41, 2.85, 5.73 | width of a segment |
| `l` | um | required | 0.51 to 100 | model length of one segment. The drawn body is 0.16 um shorter. |
| `segments` | | required | 1 to 40 | segments in series from A to B |
| `dummies` | | 1 | 0 to 2 | dummy segments at each end |
| `dummy_net` | | `BODY` | net name other than A or B | `BODY` ties the dummies to the guard ring. Another net joins them on a metal2 track and becomes a port. |
| `ring` | | 1 | `0`, `1` | 1 draws a p-tap guard ring round every segment as BODY |

`dummy_net` must stay `BODY` with `dummies 0`, and must be a net of its own with `ring 0` and
dummies. SPICE ignores case, so `a` and `b` are refused as well, and `BODY` must be written in
capitals.

| port | label layer | net |
|---|---|---|
| A | metal1 | the first segment's bottom head |
| B | metal1 | the last segment's head, at the top for an odd count and at the bottom for an even one |
| `dummy_net`, unless `BODY` | metal2 | the dummies, on a track over the top heads |
| BODY | metal1 | the guard ring, the body terminal of every segment |

With `ring 0` the `.subckt` still lists BODY, but the layout has no BODY label, and the cell
you place it in must tap the substrate under it. The netlist has one device a segment, `XR1`
to `XRn`, from A through `J1` and on to B. Dummies are left out.

### guardring

A closed ring of tap diffusion round a box, with contacts all round at one pitch and li and
metal1 loops over them. A `ptap` ring sits on the substrate. An `ntap` ring sits in an n-well
that covers the ring and all inside it. The device primitives draw their own rings, so a ring
of its own is for devices that you draw yourself.

| parameter | unit | required or default | range | meaning |
|---|---|---|---|---|
| `kind` | | required | `ptap`, `ntap` | p-tap ring (NMOS body, poly resistors) or n-tap ring (PMOS body) |
| `box` | um | required | `{x1 y1 x2 y2}`, each -10000 to 10000, at least 0.5 um each way | the box the ring goes round. The ring's inner edge stays on or outside it. |
| `width` | um | 0.41 | 0.41 to 2.0 | width of the tap |
| `net` | | `B` | net name | the ring's net |

| port | label layer | net |
|---|---|---|
| the `net` parameter, B by default | metal1 | the ring |

The `.subckt` holds the one port and no device.

## Using a built cell in your own layout

Add the folder of the built layouts to Magic's search path, then place the cell in your edit
cell. `getcell` puts the cell's lower-left corner at the box's lower-left corner.

```tcl
addpath my_cells/mag
load my_top
box 0 0 0 0
getcell my_mirror
```

`load my_mirror` opens the cell itself instead. The `.spice` file holds the cell's `.subckt`
with the ports in the order of the tables above. Include it in the netlist of your circuit.

In your own cell, `hyaprim::route::wire LAYER X1 Y1 X2 Y2 ?W?` draws an axis-parallel wire on
its centre line, and `hyaprim::route::stack XC YC FROM TO` draws a via stack with its pads. The
layers are `li`, `m1`, `m2`, `m3` and `m4`, coordinates are in um, and a wire's width
defaults to the layer's minimum.

## Simulating a built cell

This ngspice deck runs the operating point of `my_mirror` from the Quick start at the typical
corner. Save it as `my_mirror_op.sp` in the folder that holds `my_cells`. VDD supplies 3.3 V to
S and B, IREF draws the diode's 10 uA from D0 to ground, and VD1 holds D1 at 1.65 V.

```spice
* my_mirror at 10 uA, D1 held at 1.65 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include my_cells/spice/my_mirror.spice

VDD vdd 0 3.3
IREF d0 0 10u
VD1 d1 0 1.65
X1 d0 d1 vdd vdd my_mirror

.op

.control
run
print v(d0) i(VD1) i(VDD)
quit
.endc
.end
```

The `.lib` line names the kit's path on the project's machines, so write your own kit's path
there. ngspice 45 also reads `$PDK_ROOT` in that line from the environment, and stops with an
error when it is not set. The kit's models need ngspice's HSPICE compatibility mode, set by a
`.spiceinit` file in the folder where ngspice runs. Write it once, then run the deck:

```sh
echo 'set ngbehavior=hsa' > .spiceinit
ngspice my_mirror_op.sp
```

The deck prints these values after ngspice's own lines.

| value | printed | meaning |
|---|---|---|
| `v(d0)` | 2.007227 V | diode drain and gates |
| `i(vd1)` | 4.096161e-05 A | D1's current |
| `i(vdd)` | -5.09616e-05 A | supply current, the diode's and D1's together |

ngspice gives a source's current from its positive node through the source, so a supply that
delivers current reads negative. D1 reads 2.4 % above 4 x 10 uA because its source-drain
voltage is 1.65 V, against the diode's 1.29 V. To read the ratio alone, hold D1 at V(D0), as the
project's mirror bench `benches/prim_mirror.sp` does.

## Keeping your cells

`make clean` removes `build/`, and `make build` writes the project's own cells there. Keep your
own cells in a folder of your own, such as `my_cells`, given as the fourth argument of
`hyaprim::build`.

## Placing hp_ota in your own design

The OTA is handed over as views of the signed-off design. `make views` writes them into
`build/views/` from the built layout and schematic, and signoff's `rebuilt` check holds each
committed copy in `views/` equal to the fresh one.

| file | what it is for | written by |
|---|---|---|
| `views/hp_ota.sym` | the xschem symbol, pins in the order of the `.subckt` line | `views/symbol.tcl` from `build/spice/hp_ota.spice` |
| `views/hp_ota.lef` | the LEF abstract for a Magic or OpenROAD floorplan, pins on their metal4 labels and every other shape an obstruction | Magic's `lef write -hide` on `build/mag/hp_ota.mag`, run by `views/lef.tcl` |
| `views/hp_ota.va` | the Verilog-A behavioural model, with the ports of the `.subckt` line, compiled by OpenVAF into `build/views/hp_ota.osdi` | written by hand ("Behavioural model of hp_ota") |
| `views/hp_ota_models.spice` | the model's parameter cards, one for each corner of the OTA's limits, `hp_ota_tt` to `hp_ota_ss_hot_rchigh` | `views/fit.py` from runs of the extracted OTA (`make model-fit`) |
| `docs/hp_ota_datasheet.md` | the datasheet, with its plots in `docs/datasheet/` | `views/datasheet.py` (`make datasheet`) from the last sign-off and the result files in `docs/results/` |

| pin | direction | net |
|---|---|---|
| VDD | inout | 3.3 V supply |
| VSS | inout | ground |
| INP | in | non-inverting input |
| INN | in | inverting input |
| OUT | out | output, for a load up to 2 pF |
| IBIAS | in | bias input, which sinks the 10 uA reference current to VSS |

In xschem, add the folder to the library path in your `xschemrc`, after the kit's lines, and
place `hp_ota.sym` like any other symbol:

```tcl
append XSCHEM_LIBRARY_PATH :PROJECT/views
```

The symbol is a primitive, so xschem writes only the instance line, such as
`x1 VDD 0 INP INN OUT IBIAS hp_ota`. Include the `.subckt` in your netlist, either the schematic
`build/spice/hp_ota.spice` or an extracted one.

In Magic, `lef read views/hp_ota.lef` makes an abstract cell `hp_ota` of the block's size, with
its six pins, which you can place while you plan the floor. For the real layout, add
`build/mag` to the search path and place `hp_ota` with `getcell`, as in "Using a built cell in
your own layout". In OpenROAD, read the kit's technology LEF first and then
`read_lef views/hp_ota.lef`, which gives one macro of 113.5 by 65.5 um.

To simulate many OTAs at once, place the behavioural model in their stead. Include its
parameter sets, place it with an `N` line of the same ports, and load the compiled library in
the deck's `.control` section:

```spice
.include views/hp_ota_models.spice
N1 vdd 0 inp inn out ibias hp_ota_tt
.control
pre_osdi build/views/hp_ota.osdi
```

Leave ngspice's `rshunt` option unset in such a deck, since it corrupts the model's AC solution.
"Behavioural model of hp_ota" gives what the model holds, how it is fitted and how close it
comes to the extracted OTA.

After a change to the layout or the schematic, `make test` fails until you renew the views. The
LEF and the symbol fail signoff's `rebuilt` check: run `make views` and copy
`build/views/hp_ota.lef` and `build/views/hp_ota.sym` into `views/`. The model's parameters fail
their stamp check in `make views`: run `make model-fit`, which writes
`views/hp_ota_models.spice` again ("Behavioural model of hp_ota").

## Using the neuron in your own design

`hp_neuron` is an integrate-and-fire neuron: the OTA integrates the current drawn from SYN on
Cint, a comparator raises FIRE when VMEM passes VTH, and RESET closes a switch across Cint. The
reset controller is a Verilog model, `neuron/controller.v`, which you run in your bench and do
not draw. "The integrate-and-fire neuron, hp_neuron" gives the design, the controller's timing
and the figures at every corner.

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| IBIAS | input | a 10 uA sink to VSS, for the OTA and the comparator |
| SYN | input | summing node, from which synapse currents are drawn |
| VREF | input | the integrator's reference and VMEM's reset level, 1.0 V in the benches |
| VTH | input | the firing threshold, 2.2 V in the benches |
| RESET | input | 3.3 V logic from the controller. High closes the reset switch. |
| FIRE | output | 3.3 V logic to the controller, high while VMEM is above VTH |
| VMEM | output | the integrator's output |

Include `build/spice/hp_neuron.spice`, which holds the OTA's subcircuit too, or an extracted
netlist of `build/mag/hp_neuron.mag`. Place the layout with `getcell hp_neuron` after adding
`build/mag` to Magic's search path, as for the OTA. Build the controller with `make controller`,
and bridge FIRE and RESET to it through ngspice's `d_cosim`:

```spice
X1 vdd 0 ibias syn vref vth reset fire vmem hp_neuron
Afire [fire] [fire_d] fire_adc
Actl [fire_d] [reset_d] controller
Areset [reset_d] [reset] reset_dac
.model fire_adc adc_bridge(in_low=1.0 in_high=2.3)
.model reset_dac dac_bridge(out_low=0 out_high=3.3 t_rise=1n t_fall=1n)
.model controller d_cosim simulation="build/controller/controller.so"
```

The controller holds RESET for 500 ns at power-up and for 150 ns after each FIRE, which leaves
47 ns over the slowest corner's reset.
`build/controller/controller_nopor.so` is the same model with no power-up pulse. The model keeps
its state from one transient to the next in one ngspice session, so stop a transient only while
RESET is low, or the next one starts with the controller inside its window.

## Commands

These commands build and sign off the project's own cells, from the project's root.

1. `make` builds every layout and netlist from source. It writes `build/mag/CELL.mag` and
   `build/spice/CELL.spice` for each cell in `cells/prims.tcl`, the OTA's schematic
   `build/spice/hp_ota.spice` from `ota/sizes.tcl`, and the OTA's layout
   `build/mag/hp_ota.mag` with its subcells (`make layout` alone, "Layout of hp_ota").
   It also writes the neuron's schematic `build/spice/hp_neuron.spice` from `neuron/sizes.tcl`
   and its layout `build/mag/hp_neuron.mag` (`make neuron-layout` alone), and the synapse's
   schematic `build/spice/hp_synapse.spice` from `synapse/sizes.tcl` and its layout
   `build/mag/hp_synapse.mag` (`make synapse-layout` alone), and the row's unit's schematic
   `build/spice/hp_unit.spice` and tile `build/mag/hp_unit.mag` (`make unit-layout` alone).
   `make views` writes the OTA's views into `build/views/`, and `make controller` builds the
   neuron's reset controller into `build/controller/` ("The integrate-and-fire neuron").
2. `make test` runs every test and every sign-off. It writes the views and the controller, then
   runs the Python tests (`make pytest`), the guard-ring check on every cell built with a ring
   and on the flattened OTA, neuron and synapse (`make check-guardrings`), and the check that
   `ota/sizes.tcl` equals a fresh build from the relations (`make sizes-check`). Then it runs
   `signoff run` whole on `signoff/prims.toml`, `signoff/ota.toml`, `signoff/neuron.toml`,
   `signoff/synapse.toml` and `signoff/unit.toml`, and prints `signoff/pending`. A configuration that ends `SIGNOFF FAIL` or `SIGNOFF ERROR`
   fails the target. `SIGNOFF OPEN`, where every failure stands in `signoff/pending`, does not.
   After the sign-off come the Tcl tests (`make unit`, tcltest in Magic's interpreter), some of
   which read the sign-off's results, and the datasheet check (`make datasheet-check`).
   `make test` ends with a time table of its steps, each sign-off's checks and each Tcl test
   file, also after a failed step ("Continuous integration").
3. `make sizing` sizes the OTA again and runs its benches through `signoff sim` at every
   corner. It is a design command, not run by `make test`, since `signoff run` repeats the
   benches.
4. `make signoff-rc` runs the OTA's sign-off with wire resistance extracted too, about 20 minutes
   on 8 cores, and `make picture` draws `build/hp_ota.png` from the GDS of the last sign-off.
5. `make crossings` runs the OTA's ac, loop, supply, slew and swing benches at the crossings of
   its ranges, 13 in all, and prints one table ("Crossings of the specification's ranges"). It is a design
   command, not run by `make test`, and writes its figures to `docs/results/crossings.csv`.
   `make schematic-figures` runs the binding rows' benches on the schematic at every corner into
   `docs/results/schematic.csv`. Each result file's first line names the command, signoff's
   version and the digest of the design's inputs (`scripts/design_digest.sh`).
6. `make datasheet` writes `build/datasheet/hp_ota_datasheet.md` and its plots from the last
   `signoff run signoff/ota.toml` and the result files. `make test` writes it again and fails
   when its figures differ from `docs/hp_ota_datasheet.md`, or when a result file is missing,
   garbled or made from other design inputs. After a change that moves a figure, run the design
   commands whose result files are stale, then `make test`, and copy `build/datasheet/` into
   `docs/`.
7. `make mc N=300` runs every mismatch row of the OTA and the primitives over N samples at tt
   and prints each row's figure. It writes the OTA's samples to `docs/results/mc.csv`, which the
   datasheet's offset histogram reads. It also runs the loop bench over N samples at
   ss_hot_rclow, the phase margin's thinnest corner, on the extracted layout.
   `make pm-split` splits the phase margin's spread there by device group, on the schematic.
8. `make model-fit` fits the behavioural model's parameters to the extracted OTA and writes
   `views/hp_ota_models.spice` with its stamp. It is a design command, not run by `make test`,
   and `make views` fails while the stamp is stale ("Behavioural model of hp_ota").
9. `make row-timing` times one transient of sixteen extracted units from VREF to the first FIRE
   at 50 nA, on one core and on four, the figure that sets the row's benches ("The row's unit,
   hp_unit"). The synapse's and the neuron's crossings are `signoff sim` commands on
   `synapse/crossings.toml` and `neuron/crossings.toml` ("Crossings of the specification's
   ranges"). Both are design commands, not run by `make test`.
10. `make help` lists the other targets.

CI runs `bash .ci/run`, which checks the tools below and the kit's files and runs `make test`.

## Tools it needs

| tool | for |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout and Magic), LVS (Magic, netgen), extraction, the benches over 18 corners and mismatch. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`, `FAIL` or `ERROR` is not. |
| Magic 8.3 | drawing (`magic -dnull -noconsole` with the kit's `sky130A.magicrc`), the tests' extraction |
| ngspice 45 | benches, the sizing script, the tests' hand-calculation runs |
| tclsh 8.6 | the sizing script (`make sizing`) |
| netgen, KLayout | run by `signoff` |
| xschem 3.4 | the symbol's test, which netlists a schematic that places it |
| OpenVAF | compiles the behavioural model (`make views`) |
| Python 3 with numpy, scipy, matplotlib and pytest | the model's fit (`views/fit.py`), the datasheet (`views/datasheet.py`), their tests (`make pytest`), the THD bench's FFT check |
| sky130A under `$PDK_ROOT` (default `/opt/pdk`) | models, Magic technology, DRC decks |
| Verilator 5 | the neuron's controller, built for ngspice's `d_cosim` by ngspice's `vlnggen` (`make controller`) |
| GNU make, bash | the steps |

## Layout of the repository

| path | what |
|---|---|
| `hyaprim/` | the Tcl package: `rules.tcl` (every drawn value with its rule name), `check.tcl` (the shared checks), `draw.tcl`, `netlist.tcl`, `route.tcl`, one file a primitive (`fetrow.tcl`, `mirror.tcl`, `diffpair.tcl`, `mimcap.tcl`, `polyres.tcl`, `guardring.tcl`), `build.tcl` (`hyaprim::build`, `hyaprim::checked`) |
| `cells/prims.tcl` | the cells that are signed off, with their parameters |
| `scripts/build_block.tcl`, `scripts/layout_picture.py` | builds a block's layout from its folder's `layout.tcl` (`make layout`, `make neuron-layout`, `make synapse-layout`), with a flattened copy and the list of its ringed cells; draws the OTA's picture (`make picture`) |
| `scripts/build_cells.tcl` | builds the cells of `cells/prims.tcl` into `build/` (`make build`) |
| `scripts/design_digest.sh` | the digest of the OTA's design inputs, written in the first line of each result file made outside CI, and with `model` the digest of the behavioural model's sources |
| `scripts/timed.sh`, `scripts/time_table.py` | time each step of `make test` into `build/times.txt`, and print the time table |
| `common/` | what every block shares: `spice.tcl` (one ngspice run a folder and the figures it prints), `corners.tcl` (the corners of a limits file and the kit's models for each), `kit.tcl` (the kit's passive sheet values), `limits.tcl` (the binding rows of a limits file), `devices.tcl` (the device lines of the schematics and the sizes files), `block.tcl` (placing built cells and routing them into a block's layout), `crossings.toml` (the passives' crossing corners that each block's crossings study adds) |
| `ota/` | the OTA's sizing: `sizing.tcl` (the script), `targets.tcl`, `relations.tcl` (the relations of "Design of Operational Transconductance Amplifier Using 0.35 um Technology", section III), `schematic.tcl`, `layout.tcl` (the layout from the primitives), `gmid.tcl`, and `sizes.tcl`, generated, the one source of sizes; `crossings.toml` and `crossings.tcl`, the crossings study (`make crossings`) |
| `benches/` | `ota.toml`, the OTA's benches and layout for the configurations that include it; ngspice decks that signoff runs: `neuron_rate.sp` with its fit `neuron_rate.py`, `neuron_start.sp`, `neuron_reset.sp` and `neuron_supply.sp` for the neuron, `synapse_charge.sp` with its figures `synapse_charge.py` and `synapse_match.sp` for the synapse, `unit_rate.sp` for the row's unit, `rate_controller.sp` and `rate.ctl` (the controller, counter and run over the currents that both rate benches include), `linearity.py` (the least-squares line and INL that both fits use), `prim_*.sp` for the primitives, `ota_*.sp` for the OTA, `window.ctl`, the 6 dB window search that the swing and icmr decks include, and `servo.sp`, the output servo that the open-loop decks include |
| `checks/geometry.tcl` | reads Magic's extraction of a built cell: fingers, widths, centroids, a resistor's segments and their series chain |
| `checks/guardring.tcl` | the guard-ring check. Each ring must be closed, with contacts and mcons at no more than the drawn pitch on every side, its li and metal1 loops closed over them, an n-tap ring inside n-well and a p-tap ring out of it, and the body port labelled on its metal1. Every transistor must sit inside a ring of its body's type and every poly resistor inside a p-tap ring. It prints `guardring ok` or `guardring BROKEN` a ring and exits non-zero on any fault. |
| `neuron/` | the neuron: `sizes.tcl`, `schematic.tcl` (writes `build/spice/hp_neuron.spice`), `layout.tcl` (the layout from the primitives round the OTA's cell, built by `scripts/build_block.tcl`), `controller.v` (the reset controller, handed over with the block), `crossings.toml` (its crossings study) |
| `unit/` | the row's unit: `schematic.tcl` (writes `build/spice/hp_unit.spice`), `layout.tcl` (the tile from the built neuron and synapse), `row_timing.tcl` (sixteen tiles timed, `make row-timing`) |
| `synapse/` | the synapse: `sizes.tcl`, `schematic.tcl` (writes `build/spice/hp_synapse.spice`), `layout.tcl` (the layout from the primitives, built by `scripts/build_block.tcl`), `crossings.toml` (its crossings study) |
| `views/` | the OTA's committed views `hp_ota.sym` and `hp_ota.lef` with their generators `symbol.tcl` and `lef.tcl`, the behavioural model `hp_ota.va` with its fit `fit.py`, the datasheet's writer `datasheet.py` and the result files' writer `results.py`, its parameter sets `hp_ota_models.spice` with their stamp check `cards.py`, its benches (`fit_bench.sp`, `step_bench.sp`, `follower_bench.sp`) and their configurations (`fit.toml` for the extracted OTA, `model.toml` for the model) |
| `signoff/` | `prims.toml`, `ota.toml`, `neuron.toml`, `synapse.toml`, `unit.toml`, the specification's locked `*.limits.toml`, `pending` |
| `tests/` | tcltest files with their runner `all.tcl`, `signed.tcl` (the sign-off's results as the tests read them) and `misses.tcl`, the pytest files, `tests/cases` hand-written inputs, `tests/faults` planted-bug patches, `tests/misses.txt` listed misses |
| `docs/` | "Review table" (`review.md`), "Design review: cases that held for the plan" (`review-cases.md`), "Design notes" (`design-notes.md`), "Primitive cells: signed-off figures" (`prims.md`), "Sizing of hp_ota, the two-stage Miller OTA" (`sizing.md`), "Benches of the OTA" (`benches.md`), "Layout of hp_ota" (`layout.md`), "Crossings of the specification's ranges" (`crossings.md`) with its result file `crossings.csv`, "Behavioural model of hp_ota" (`model.md`), "The integrate-and-fire neuron, hp_neuron" (`neuron.md`), "The current-mode synapse, hp_synapse" (`synapse.md`), "The row's unit, hp_unit" (`unit.md`), "Continuous integration" (`ci.md`), "hp_ota datasheet" (`hp_ota_datasheet.md`, generated) with its plots in `datasheet/`, and the result files of the runs outside CI in `results/` |
| `.ci/run` | the CI script |
| `build/` | everything generated, removed by `make clean` |

## Status

Built so far:

- The library core, with the rules, painting helpers, netlist writer, parameter checks, and
  `route` wires and via stacks from li to metal4.
- The six primitives, and seventeen signed-off cells in `cells/prims.tcl`. They are four
  mirrors, four differential pairs, three finger rows, three MiM arrays and three poly
  resistors. Every transistor and resistor cell sits in its own guard ring.
  `signoff run signoff/prims.toml` ends `SIGNOFF PASS`, with the figures in "Primitive cells:
  signed-off figures".
- The OTA's sizing (`make sizing`), with its figures at 18 corners in "Sizing of hp_ota, the
  two-stage Miller OTA".
- The OTA's layout from the primitives' cells (`ota/layout.tcl`), clean in both DRC decks and
  matched by LVS, and its eleven benches (ac, loop, supply, slew, swing, icmr, cmrr, psrr,
  noise, thd and offset) in `signoff/ota.toml`, run on the extracted netlist at 18 corners and
  30 mismatch samples ("Benches of the OTA", "Layout of hp_ota"), and `make mc` for more
  samples. Every binding row and every stretch row with a limit is met after extraction, and
  signoff's faults check catches each of the OTA's eight planted faults.
- The OTA at the 13 crossings of its ranges (`make crossings`): every binding row is met at the
  3.3 V crossings, and at 3.0 V only swing_high is missed ("Crossings of the specification's ranges").
- The OTA's xschem symbol and LEF in `views/`, held equal to fresh ones by signoff.
- The OTA's Verilog-A model, with a card for each of the 18 corners fitted to the extracted OTA by
  `make model-fit`, and held to it side by side where the tail starves, over the output swing
  and in the 2 Vpp follower's THD ("Behavioural model of hp_ota").
- The OTA's datasheet, `docs/hp_ota_datasheet.md`, written from the sign-off and held equal to it
  in CI.
- The neuron: the OTA as integrator on a 2.1 pF MiM capacitor, a reset switch, a comparator and
  the Verilog reset controller, laid out from the primitives round the OTA's cell
  (`neuron/layout.tcl`), with its rate, start, reset and supply benches. On the extracted layout
  it fires over the two decades of input at every corner, with a span of 94.97 at the least and
  an INL of 0.635 % at the most, and `signoff run signoff/neuron.toml` ends `SIGNOFF PASS` with
  its five planted faults caught ("The integrate-and-fire neuron, hp_neuron").
- The synapse: a mirror of the weight current steered to SYN or DUMP by two switches whose
  gates rise to the weight current's own cascode level, laid out from the primitives
  (`synapse/layout.tcl`). On the extracted layout every row of its specification holds at 18
  corners and 30 mismatch samples, and `signoff run signoff/synapse.toml` ends `SIGNOFF PASS`
  with its three planted faults caught ("The current-mode synapse, hp_synapse").
- The row's unit: the built neuron and synapse placed whole as a tile, joined on SYN, with
  straps along its top and bottom (`unit/layout.tcl`). Driven through the synapse, the neuron
  fires over the two decades at the unit's five corners, and `signoff run signoff/unit.toml`
  ends `SIGNOFF PASS` with its planted fault caught ("The row's unit, hp_unit").

Everything not built or not met yet stands in `signoff/pending`, which `make test` prints
whole. The open items are four listed misses of the Verilog-A model and the later work: the
4 x 4 row and the 5 V output option,
each with its rows of the locked limits.
