# The current-mode synapse, hp_synapse

`hp_synapse` turns each spike on SPK into a packet of charge IW x T_SPK drawn out of the neuron's
summing node SYN, when the spike finds the mirror settled. An NMOS mirror copies the weight current
IW, and two switches steer its output to SYN during the spike and to DUMP between spikes. DUMP is
held at VREF, the level at which the integrator holds SYN, so the mirror's output sees one level
whichever way it is steered. With T_SPK = 4 us and IW from 5 nA to 500 nA, the packet runs from
20 fC to 2 pC.

Each spike's edges draw the switch gates' charge out of IW, and at 5 nA the mirror's gate takes
355 to 589 us to settle, so in a train of closer spikes the packets at the lowest weights fall
short of IW x T_SPK.

`signoff run signoff/synapse.toml` signs the extracted layout off: both DRC decks clean, LVS
matched, every synapse row of the specification held at the neuron's 18 corners and over
30 mismatch samples, and three planted faults caught.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| IW | input | the weight current, 5 nA to 500 nA sourced into the cell. The node sits two gate voltages above VSS, from 0.62 V (5 nA, sf_hot) to 2.14 V (500 nA, fs_cold). |
| SPK | input | 3.3 V logic, high for the 4 us spike |
| SYN | output | to the neuron's SYN. The packet is drawn out of it. |
| DUMP | input | held at VREF. The mirror's current flows out of it between spikes. |

## The design

`synapse/schematic.tcl` writes `build/spice/hp_synapse.spice` from `synapse/sizes.tcl`
(`make build`). Widths and lengths are in um, and m is the finger count.

| part | circuit | devices |
|---|---|---|
| mirror | XDIODE, diode-connected on MIRROR, and XOUT, its copy with the drain on STEER | NMOS 10/20 x 4 each |
| cascode replica | XREPLICA, diode-connected, from IW down to MIRROR | NMOS 1/0.5 |
| switches | XSYN from SYN to STEER, XDUMP from DUMP to STEER | NMOS 1/0.5 each |
| gate drivers | XPSYN passes IW's level to GSYN while SPK is high and XQSYN pulls GSYN to VSS while SPKB is high; XPDUMP and XQDUMP do the same for GDUMP with SPK and SPKB swapped | NMOS 0.42/2 each |
| SPKB | an inverter on SPK | NMOS 1/0.5, PMOS 2/0.5 |
| IW's capacitor | XDECAP, MiM from IW to VSS, its top plate on IW, 306 fF at tt | 2 x 2 units of 6 x 6 um |

IW flows through XREPLICA into the mirror's diode, so IW sits one cascode gate above MIRROR. The
on switch's gate is driven to IW's level, and the switch is the same device as XREPLICA at the
same current, so STEER settles at MIRROR's level. The two mirror devices then see the same drain
voltage, and the switch works as a cascode: SYN's level does not reach STEER while SYN stays a
few hundred mV above it, and STEER holds one level whichever switch conducts, so no charge is
shared when SPK switches. STEER runs from 0.35 V (5 nA, sf_hot) to 0.87 V (500 nA, fs_cold), by
an operating point at each corner. Where it passes 0.8 V the SYN switch leaves saturation with
SYN at 0.8 V, and STEER then follows SYN, which the mirror's long devices absorb (the compliance
row's worst case is fs_cold). The switch gates swing only from VSS to IW's level, a
reduced swing, so they carry far less channel charge than they would with a 3.3 V gate.

The gate drivers are long so that their leakage does not take IW's current. A 0.42/0.5 um device
with its gate at 0 V leaks about 0.3 nA at 125 C (sf), 6 % of 5 nA. At L = 2 um it leaks about
14 pA. Each edge still draws the switch gate's charge, a few fC, out of IW. The mirror then
misses that charge over its gate's time constant, about 1 us at 50 nA by hand, and this sets the
charge's INL.

IW's node has no other load at IW = 0, and SPK's edges reach it through the gate drivers and the
wiring. A kick of some tens of mV opens the SYN switch a little at 125 C, so that it carries more
of STEER's junction leakage during the spike. XDECAP holds the node. In a trial on the extracted
layout before the capacitor was drawn, 100 fF added on IW brought the pedestal at ss_hot from
0.63 fC to 0.27 fC, and 300 fF to 0.21 fC.

The mirror's area comes from its matching. The probe of "hyaprim: architecture", section 12.1,
read a sigma over mean of 0.91 % for 512 um2 of gate a side at 50 nA. The mirror here has
800 um2 a side, from which about 0.91 % x (512 / 800)^0.5 = 0.73 % was expected. The drain on STEER is two regions of 10 um,
with each switch's 1 um source, 22 um in all (tests/synapse.test, synapse-steer-drain), under
the 28 um that keeps the pedestal's leakage inside its row at 125 C.

The schematic writes each device's source and drain diffusion as one finger row would draw it,
regions of w x 0.29 um with sources at both ends (`devices::diffusion` in
`common/devices.tcl`). The kit's models leave ad, as, pd and ps at 0 otherwise, and the
pedestal's leakage and STEER's capacitance would be missing from the schematic.

## The layout

`synapse/layout.tcl` draws the cell from the primitives' cells, each device group in its own
guard ring, wired with `route` only. `make synapse-layout` builds it into
`build/mag/hp_synapse.mag` with its subcells, and a flattened copy for `make check-guardrings`.
The cell is 130.5 by 59.0 um, 7,699.5 um2.

![layout of hp_synapse](synapse-layout.png)

The mirror lies along the top, an interdigitated mirror of two rows of four fingers, each row
between two dummy fingers, the diode's and the output's units crossed from row to row. Under it
stand the small cells in one row, between two routing channels: SYN, DUMP and SPKB run below
the row, and SPK, the switch gates, STEER, VSS, IW and MIRROR between the row and the mirror.
The switches stand under the mirror's output and the replica under its diode, so that STEER and
MIRROR have almost no wire, and each switch's two gate drivers stand beside it. IW runs between
VSS and MIRROR, away from SPK. IW's capacitor stands right of the row.

| port | place |
|---|---|
| VDD | a metal3 strap along the top edge, 1 um wide, labelled on metal4 at the left end |
| VSS | a metal3 strap along the bottom edge, 1 um wide, labelled on metal4 at the left end |
| IW, SPK | metal4 at the left edge |
| SYN, DUMP | metal4 at the right edge, which faces the neuron's SYN in the row |

Both straps run the cell's whole width, so that cells abut. The inner nets MIRROR, STEER, GSYN,
GDUMP and SPKB are labelled in the top cell.

Where the layout differs from the schematic's device lines, LVS matches the sizes after merging:

- The replica, both switches and both inverter devices are drawn as two fingers of half the
  width, so that each row ends on its source. The switches share one row, with SYN and DUMP each
  on an inner drain between two half fingers and STEER at both ends and in the middle.
- The replica's and the switches' rows have no dummies. Magic gives a dummy whose terminals are
  all on one net that net's whole diffusion once more in the extracted netlist, which on STEER
  doubled the junction leakage that the pedestal carries at 125 C.
- The gate drivers are single fingers of the least width, with no dummies.

## Benches

Both benches hold SYN and DUMP at one level by sources, source IW into the cell, and drive SPK
from 0 to 3.3 V with 2 ns edges for 4 us. The charge is the integral of the current drawn out of
SYN from 50 ns before the spike to 0.5 us after it, in fC. The window holds the spike's tail,
which ends within a few ns of SPK's fall.

`benches/synapse_charge.sp` runs 18 transients and writes four files that
`benches/synapse_charge.py` reads.

| runs | IW | SYN and DUMP | figure |
|---|---|---|---|
| nine | 5 nA to 500 nA, four a decade | 1.0 V | `q_inl_pct`, the largest deviation from the least-squares line over the charge at 500 nA, and `q_5na_fc`, `q_50na_fc`, `q_500na_fc` |
| six | 5, 50 and 500 nA | 0.8 V and 1.2 V | `compliance_pct`, the largest change from the charge at 1.0 V, in % of it |
| three | 0 | DUMP at 1.0 V, SYN at DUMP's level and 5 mV above and below it | `q_pedestal_fc`, the largest magnitude, and each signed value |

The deck also prints `leak_pa`, SYN's current with SPK low and IW at 500 nA, and
`settle_5na_us`, the time in which DUMP's current comes within 1 % of its final value after IW
steps from 0 to 5 nA with SPK low. The settling has no row. `benches/synapse_match.sp` runs the
spike once at 50 nA, so that each of the 30 mismatch samples is one short transient.

`signoff/synapse.toml` sets ngspice's charge tolerance to 1e-18 C and its relative tolerance to
1e-4. The transients take steps of up to 10 ns, and the edges' breakpoints keep the steps short
where the current moves: on the extracted layout at ss_cold, sf_hot and fs_cold each charge read
within 0.01 fC of steps of 0.5 ns, in a seventh of the time. The decks' headers give their time
at ss_cold on one core.

## Results

Run: `signoff run signoff/synapse.toml`, signoff 1.6c, on the extracted layout, 18 corners and
30 samples at tt, 94.6 s on 2 cores while other runs shared the machine. Every row is met.

| corner | q_inl, % | pedestal, fC | leak, pA | compliance, % | Q at 5 nA, fC | Q at 50 nA, fC | Q at 500 nA, fC | settling at 5 nA, us |
|---|---|---|---|---|---|---|---|---|
| tt | 0.186 | 0.015 | 2.0 | 0.048 | 20.56 | 195.5 | 1987 | 485 |
| tt_cold | 0.249 | 0.014 | 2.0 | 0.108 | 20.91 | 192.7 | 1984 | 558 |
| tt_hot | 0.114 | 0.239 | 4.9 | 0.057 | 20.09 | 197.6 | 1990 | 383 |
| ss | 0.212 | 0.012 | 2.0 | 0.026 | 20.62 | 194.9 | 1985 | 500 |
| ss_cold | 0.277 | 0.010 | 2.0 | 0.145 | 20.98 | 191.8 | 1983 | 572 |
| ss_hot | 0.131 | 0.210 | 4.9 | 0.075 | 20.16 | 197.3 | 1989 | 397 |
| ff | 0.164 | 0.011 | 2.0 | 0.087 | 20.50 | 196.0 | 1988 | 471 |
| ff_cold | 0.217 | 0.021 | 2.0 | 0.039 | 20.86 | 193.6 | 1985 | 543 |
| ff_hot | 0.099 | 0.242 | 4.9 | 0.062 | 19.98 | 197.9 | 1991 | 370 |
| sf | 0.138 | 0.017 | 2.0 | 0.029 | 20.43 | 196.8 | 1990 | 455 |
| sf_cold | 0.181 | 0.010 | 2.0 | 0.037 | 20.78 | 194.6 | 1987 | 528 |
| sf_hot | 0.076 | 0.244 | 4.9 | 0.097 | 19.82 | 198.4 | 1992 | 355 |
| fs | 0.250 | 0.019 | 2.0 | 0.029 | 20.67 | 194.0 | 1983 | 515 |
| fs_cold | 0.280 | 0.005 | 2.0 | 0.285 | 21.02 | 190.6 | 1975 | 589 |
| fs_hot | 0.157 | 0.152 | 4.9 | 0.058 | 20.20 | 196.7 | 1987 | 413 |
| ss_hot_rclow | 0.132 | 0.209 | 4.9 | 0.056 | 20.16 | 197.2 | 1989 | 387 |
| fs_hot_rclow | 0.157 | 0.159 | 4.9 | 0.049 | 20.20 | 196.6 | 1987 | 402 |
| ss_hot_rchigh | 0.130 | 0.203 | 4.9 | 0.048 | 20.16 | 197.4 | 1989 | 409 |

Over the 30 samples at tt the charge at 50 nA has a mean of 196.27 fC and a sigma of 1.76 fC,
0.897 %, against the specification's 1 %.

The schematic's figures come from `signoff sim signoff/synapse.toml charge --schematic` at the
18 corners and `signoff sim signoff/synapse.toml match --corner tt --schematic --samples 30`.

| row | specification's limit | schematic, worst | extracted layout, worst | what sets it |
|---|---|---|---|---|
| q_inl | 1 % of full scale | 0.145 % at fs_cold | 0.280 % at fs_cold | the gate charge that each edge draws out of IW, spread over the mirror gate's time constant, and STEER's capacitance, which draws charge out of SYN while IW recovers |
| q_pedestal | 0.4 fC | 0.239 fC at sf_hot | 0.244 fC at sf_hot | junction leakage of SYN and of STEER over the window at 125 C. No channel forms at IW = 0, since the switch gates rise only to IW's level. |
| leak | 50 pA | 7.6 pA at sf_hot | 4.9 pA at sf_hot | SYN's junctions, whose drawn diffusion is half the schematic's estimate. At 27 C and below the figure is ngspice's gmin of 1 pA at 1 V for each junction. |
| compliance | 1 % | 0.066 % at ss_hot_rchigh | 0.285 % at fs_cold | the mirror's output conductance behind the cascode, and at 500 nA and -40 C the SYN switch leaving saturation with SYN at 0.8 V |
| mc_q | 1 % | 0.836 % | 0.897 % | the mirror's Vt mismatch at 800 um2 a side |

## Planted faults

Each fault is a patch of `synapse/layout.tcl` in `tests/faults/`, which signoff's faults check
applies to a copy of the project before it builds the layout again with `make synapse-layout`.

| fault | patch | caught by | figure |
|---|---|---|---|
| the SYN switch's drain shorted to its source | `synapse_syn_switch_shorted.patch` paints metal2 across the SYN and STEER tracks | spec:leak | 501,563 pA at sf_hot, the mirror's whole 500 nA |
| the same | the same | lvs | SYN and STEER one net |
| one finger of the mirror's output device cut | `synapse_mirror_finger_cut.patch` erases one output finger's poly contact | lvs | 11 devices in the layout against 10 |

## Checks by hand and by a second simulation

`tests/synapse.test` reads the sign-off's figures and compares them with values that do not
come from the charge bench. Its run in `make test` on the sign-off above read these.

| check | by hand or second simulation | sign-off | test |
|---|---|---|---|
| charge at tt | IW x 4 us: 20, 200 and 2000 fC | 20.56, 195.5 and 1987 fC, within 5 %, drawn out of SYN | synapse-charge-hand-q_5na_fc, q_50na_fc, q_500na_fc |
| leak at tt_hot | SYN's junctions alone: 4.91 pA | 4.91 pA, within 10 % | synapse-leak-junction |
| pedestal at tt_hot | SYN's junctions, and the SYN switch's share of STEER's junctions from the two gate levels, 1 / (1 + exp((GDUMP - GSYN) / (1.3 kT / q))), over 0.05 us before, 4 us during and 0.5 us after the spike: 0.277 fC | 0.227 fC, within 20 % | synapse-pedestal-hand |

The junctions come from the sign-off's extracted netlist: each device line with a drain or
source on SYN or STEER alone at tt_hot, that terminal and the other at 1.0 V so that no channel
current flows, gate and body at 0. SYN's read 4.91 pA and STEER's 92.5 pA. The gate levels come
from a run of the extracted synapse alone at IW = 0, since IW's node then floats and SPK's edges
move it (GDUMP - GSYN read 0, -22 and -2 mV before, during and after the spike). The channel
charge adds nothing to the pedestal by hand, since the switch gates rise only to IW's level,
about 0 V at IW = 0.

`tests/test_synapse_charge.py` holds the figures' arithmetic: INL, pedestal and compliance just
inside and just past their limits, the largest value picked whichever level or sign carries it,
and a missing, short or garbled file, each of which fails. `tests/test_linearity.py` holds the
least-squares line against a hand fit of three points.
