# The row's unit, hp_unit

`hp_unit` is one `hp_neuron` with one `hp_synapse` on its SYN, drawn as the tile that the 4 x 4
row repeats. The synapse draws its packets out of the neuron's summing node, and the charge that
arrives while the neuron resets is lost, so the pair is signed off together.
`signoff run signoff/unit.toml` signs the extracted tile off at the five corners of the
specification's unit rows, with its planted fault caught.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V, straps along the top and the bottom |
| VREF | input | the integrator's reference, 1.0 V in the benches, a strap along the bottom |
| VTH | input | the firing threshold, 2.2 V in the benches, a strap along the top |
| DUMP | input | the synapse's dump node, a strap along the bottom apart from VREF. The benches tie it to VREF. |
| IBIAS | input | the neuron's 10 uA sink, a pin at the left edge |
| IW | input | the synapse's weight current, 5 nA to 500 nA, a pin at the left edge |
| SPK | input | the synapse's spike, 3.3 V logic, a pin at the left edge |
| RESET | input | from the neuron's controller, 3.3 V logic, a pin at the right edge |
| FIRE | output | to the controller, 3.3 V logic, a pin at the right edge |

`unit/schematic.tcl` writes `build/spice/hp_unit.spice` from the neuron's and the synapse's
schematics (`make build`): their subcircuits as they stand, and `hp_unit`, which joins them on
SYN. VMEM stays inside the tile.

## The tile

`unit/layout.tcl` places the built `hp_synapse` and `hp_neuron` cells whole, the synapse on
the left and the neuron on the right, their bottoms level, 6 um apart, so that the synapse's
SYN and DUMP on its right edge face the neuron's SYN and VREF on its left edge. `make
unit-layout` builds it into `build/mag/hp_unit.mag`. The tile is 334.25 by 87.5 um,
29,247 um2, the two cells side by side and the straps' rows above and below them.

The straps run the tile's whole width on metal3, outside both cells: VSS, DUMP and VREF along
the bottom, VTH and VDD along the top, with VREF and VDD the outermost lines. Tiles abut side by
side, and row over row when every other row is flipped, so that two rows share VDD at one edge
and VREF at the other. In `tests/unit.test` (unit-abut), Magic's full rules find no error in
four tiles: two side by side, one flipped over them and one flipped under them. Each cell's port
drops to its strap on metal4, in the gap between the cells or beyond their outer edges. IBIAS
and RESET run along the top, under VTH, to the left and the right edge, and FIRE leaves the
neuron's right edge, so that a column of four tiles reaches each tile's pins from the side. SYN crosses the gap from
the synapse's right edge to the neuron's left edge on a line of its own, and is labelled in the
tile with VMEM.

## The rate bench

`benches/unit_rate.sp` is the neuron's rate bench with the synapse as the source. SPK is held
high, so that the synapse draws the weight current out of SYN without a break, and the weight
current is sourced into IW at nine levels from 5 nA to 500 nA, four a decade. VREF and DUMP are
at 1.0 V, VTH at 2.2 V, and IBIAS is a 10 uA sink. The controller, the FIRE edge counter and the
run over the nine currents are the neuron bench's own, in `benches/rate_controller.sp` and
`benches/rate.ctl`, which both benches include, and `benches/neuron_rate.py` fits the rates.
One run at ss_cold took 27.1 s on one core on the extracted tile, signoff sim's own start and
the extraction included.

## Results

Run: `signoff run signoff/unit.toml`, signoff 1.6c, on the extracted tile at the five corners.
The neuron's columns are its own sign-off's, with an ideal current drawn from SYN ("The
integrate-and-fire neuron, hp_neuron"). The dead time and the charge per firing, Cint dV over
the source's gain, come from the two end rates, 1 / f = Cint dV / I + t at 5 and 500 nA, for
the tile and for the neuron alike.

| corner | span | span, neuron | INL, % | INL, neuron | f_low, kHz | f_low, neuron | f_high, kHz | f_high, neuron | dead time, ns | dead time, neuron |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 96.04 | 95.89 | 0.551 | 0.551 | 1.9336 | 1.937 | 185.71 | 185.8 | 215 | 222 |
| ss_cold | 96.20 | 95.91 | 0.550 | 0.547 | 1.9312 | 1.938 | 185.78 | 185.9 | 207 | 221 |
| ff_hot | 96.30 | 95.56 | 0.556 | 0.555 | 1.9271 | 1.943 | 185.59 | 185.7 | 201 | 241 |
| ss_hot_rclow | 95.36 | 94.94 | 0.636 | 0.637 | 2.2208 | 2.232 | 211.78 | 211.9 | 221 | 241 |
| ss_hot_rchigh | 96.30 | 95.91 | 0.509 | 0.507 | 1.6970 | 1.705 | 163.43 | 163.5 | 229 | 254 |

unit_rate_span is met at every corner, 95.36 at the least against the specification's 50,
and the stretch row unit_rate_inl is met at every corner, 0.636 % at the most against the
specification's 1 %. With the
synapse as the source the rate at 5 nA is 0.2 to 0.8 % lower than with the ideal source, the
most at ff_hot, and the rate at 500 nA 0.05 to 0.07 % lower. The two end rates then read a
shorter dead time, by 7 to 40 ns. A source 0.82 % low at 5 nA alone shortens the fitted dead time
by 0.82 % of the 5.1 us period at 500 nA, 42 ns, so the shorter dead time is the fit's reading of
the synapse's lower current at 5 nA, not a change in the neuron's reset.
`tests/unit.test` holds the tile's end rates at tt within 2 % of the neuron's
(unit-rate-neuron-f_low_khz, unit-rate-neuron-f_high_khz).

## Planted fault

`tests/faults/unit_syn_open.patch` leaves out the wires that join the synapse's SYN to the
neuron's SYN across the gap. signoff's faults check applies it to a copy of the project, builds
the tile again with `make unit-layout`, and sees both entries fail: spec:unit_rate_span, since
the neuron receives no current and does not fire, and lvs, since the synapse's SYN stands apart.

## The row's cost

`make row-timing` runs one transient of sixteen extracted tiles side by side in one deck, from
VREF to the first FIRE at 50 nA at tt, each tile with its own weight current and IBIAS sink and
SPK held high (`unit/row_timing.tcl`). It runs the deck once with one thread on one core and
once with four threads on four cores.

Each tile's RESET is the controller's 500 ns power-up pulse, which is all that the controller
does before the first FIRE, in place of sixteen controllers through `d_cosim`. Two `d_cosim`
instances of the controller in one ngspice 45 run end in a segmentation fault after the warning
"Duplicate value 1 in cm_irreversible()", both with one library and with two libraries built
from the controller under two module names. The row's benches therefore need another way to run
sixteen controllers in one deck, which `signoff/pending` holds with the row.

Run: `make row-timing` on 2026-12-26 with signoff 1.6c's extraction of the tile above, with no
other run on the machine. The sixteen tiles fire together, at 52.43 us.

| threads | cores | seconds |
|---|---|---|
| 1 | 1 | 39.3 |
| 4 | 4 | 26.9 |

Four threads run the deck 1.46 times as fast as one, so the row's benches are better run one
deck a core. The runs at 5 nA and at 500 nA take steps of a hundredth of their period, as this
one does, so they take about as many steps; they were not timed. The row's short forms at three
corners, span as the first crossing at 5 nA and at 500 nA (six runs) and match at tt over N
samples at 50 nA (N runs), then take about (6 + N) x 39 s of one core. On the 2-core machine
within the plan's 6 minutes, 6 + N is at most 2 x 360 / 39.3 = 18, so N is at most 12 samples
before the crosstalk bench, which runs ten aggressor periods and was not timed here.
