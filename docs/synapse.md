# The current-mode synapse, hp_synapse

`hp_synapse` turns each spike on SPK into a packet of charge IW x T_SPK drawn out of the neuron's
summing node SYN. An NMOS mirror copies the weight current IW, and two switches steer its output
to SYN during the spike and to DUMP between spikes. DUMP is held at VREF, the level at which the
integrator holds SYN, so the mirror's output sees one level whichever way it is steered. With
T_SPK = 4 us and IW from 5 nA to 500 nA, the packet runs from 20 fC to 2 pC.

The cell is signed off on its schematic: `signoff run signoff/synapse.toml` holds each row of the
locked `synapse.limits.toml` at the neuron's 18 corners and over 30 mismatch samples. Its layout
is not drawn yet, so each row also stands in `signoff/pending` with the reason "layout not drawn".

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| IW | input | the weight current, 5 nA to 500 nA sourced into the cell. The node sits two gate voltages above VSS, from 0.63 V (5 nA, sf_hot) to 2.15 V (500 nA, fs_cold). |
| SPK | input | 3.3 V logic, high for the 4 us spike |
| SYN | output | to the neuron's SYN. The packet is drawn out of it. |
| DUMP | input | held at VREF. The mirror's current flows out of it between spikes. |

## The design

`synapse/schematic.tcl` writes `build/spice/hp_synapse.spice` from `synapse/sizes.tcl`
(`make build`). Widths and lengths are in um, and m is the finger count.

| part | circuit | devices |
|---|---|---|
| mirror | XDIODE, diode-connected on MIRROR, and XOUT, its copy with the drain on STEER | NMOS 5/20 x 8 each |
| cascode replica | XREPLICA, diode-connected, from IW down to MIRROR | NMOS 1/0.5 |
| switches | XSYN from SYN to STEER, XDUMP from DUMP to STEER | NMOS 1/0.5 each |
| gate drivers | XPSYN passes IW's level to GSYN while SPK is high and XQSYN pulls GSYN to VSS while SPKB is high; XPDUMP and XQDUMP do the same for GDUMP with SPK and SPKB swapped | NMOS 0.42/2 each |
| SPKB | an inverter on SPK | NMOS 1/0.5, PMOS 2/0.5 |

IW flows through XREPLICA into the mirror's diode, so IW sits one cascode gate above MIRROR. The
on switch's gate is driven to IW's level, and the switch is the same device as XREPLICA at the
same current, so STEER settles at MIRROR's level. The two mirror devices then see the same drain
voltage, and the switch works as a cascode: SYN's level does not reach STEER while SYN stays a
few hundred mV above it, and STEER holds one level whichever switch conducts, so no charge is
shared when SPK switches. STEER runs from 0.35 V (5 nA, sf_hot) to 0.89 V (500 nA, fs_cold), by
an operating point at each corner. Where it passes 0.8 V the SYN switch leaves saturation with
SYN at 0.8 V, and STEER then follows SYN, which the mirror's long devices absorb (the compliance
row's worst case is fs_cold). The switch gates swing only from VSS to IW's level, which is the
plan's reduced swing, and so carry far less channel charge than a 3.3 V gate would.

The gate drivers are long so that their leakage does not take IW's current. An 0.42/0.5 device
with its gate at 0 V leaks about 0.3 nA at 125 C (sf), 6 % of 5 nA. At L = 2 um it leaks about
14 pA. Each edge still draws the switch gate's charge, a few fC, out of IW. The mirror then
misses that charge over its gate's time constant, about 1 us at 50 nA by hand, and this sets the
charge's INL.

The mirror's area comes from its matching. The plan's probe read a sigma over mean of 0.91 % for
512 um2 of gate a side at 50 nA. The mirror here has 800 um2 a side, from which about
0.91 % x (512 / 800)^0.5 = 0.73 % was expected. The drain on STEER is four regions of 5 um,
with each switch's 1 um source, 22 um in all (tests/synapse.test, synapse-steer-drain), under
the 28 um that keeps the pedestal's leakage inside its row at 125 C.

The schematic writes each device's source and drain diffusion as one finger row would draw it,
regions of w x 0.29 um with sources at both ends (`devices::diffusion` in
`common/devices.tcl`). The kit's models leave ad, as, pd and ps at 0 otherwise, and the
pedestal's leakage and STEER's capacitance would be missing from the schematic.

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
1e-4, which keeps the error of each integral well under 0.01 fC. At ss_cold on one core the
charge bench took 11.2 s and one match sample 1.3 s, signoff sim's start included.

## Results

Run: `signoff run signoff/synapse.toml`, signoff 1.6c, on the schematic, 18 corners and 30
samples at tt, 32 s on 8 cores. Every row is met on the schematic.

| corner | q_inl, % | pedestal, fC | leak, pA | compliance, % | Q at 5 nA, fC | Q at 500 nA, fC | settling at 5 nA, us |
|---|---|---|---|---|---|---|---|
| tt | 0.113 | 0.005 | 1.0 | 0.026 | 20.09 | 1992 | 369 |
| tt_cold | 0.142 | 0.005 | 1.0 | 0.036 | 20.10 | 1991 | 425 |
| tt_hot | 0.095 | 0.164 | 7.6 | 0.046 | 19.93 | 1993 | 293 |
| ss | 0.117 | 0.005 | 1.0 | 0.029 | 20.10 | 1992 | 377 |
| ss_cold | 0.147 | 0.005 | 1.0 | 0.039 | 20.11 | 1991 | 432 |
| ss_hot | 0.098 | 0.126 | 7.6 | 0.042 | 19.96 | 1992 | 301 |
| ff | 0.110 | 0.006 | 1.0 | 0.027 | 20.09 | 1992 | 360 |
| ff_cold | 0.137 | 0.005 | 1.0 | 0.035 | 20.09 | 1991 | 417 |
| ff_hot | 0.092 | 0.202 | 7.6 | 0.052 | 19.87 | 1993 | 286 |
| sf | 0.098 | 0.006 | 1.0 | 0.026 | 20.07 | 1993 | 352 |
| sf_cold | 0.122 | 0.005 | 1.0 | 0.032 | 20.08 | 1992 | 407 |
| sf_hot | 0.080 | 0.233 | 7.6 | 0.054 | 19.75 | 1994 | 277 |
| fs | 0.130 | 0.005 | 1.0 | 0.031 | 20.12 | 1991 | 386 |
| fs_cold | 0.153 | 0.005 | 1.0 | 0.054 | 20.13 | 1988 | 443 |
| fs_hot | 0.108 | 0.089 | 7.6 | 0.041 | 19.98 | 1992 | 310 |
| ss_hot_rclow | 0.098 | 0.126 | 7.6 | 0.042 | 19.96 | 1992 | 301 |
| fs_hot_rclow | 0.108 | 0.089 | 7.6 | 0.041 | 19.98 | 1992 | 310 |
| ss_hot_rchigh | 0.098 | 0.126 | 7.6 | 0.042 | 19.96 | 1992 | 301 |

Over the 30 samples at tt the charge at 50 nA has a mean of 195.8 fC and a sigma of 1.63 fC,
0.83 % (limit 1 %).

| row | limit | worst | what sets it |
|---|---|---|---|
| q_inl | 1 % of full scale | 0.153 % at fs_cold | the gate charge that each edge draws out of IW, spread over the mirror gate's time constant |
| q_pedestal | 0.4 fC | 0.233 fC at sf_hot | junction leakage of SYN and of STEER over the window at 125 C. No channel forms at IW = 0, since the switch gates rise only to IW's level. |
| leak | 50 pA | 7.6 pA at the 125 C corners | the SYN switch's drain junction. At 27 C and below the figure is ngspice's 1 pA of gmin at 1 V. |
| compliance | 1 % | 0.054 % at fs_cold and sf_hot | the mirror's output conductance behind the cascode |
| mc_q | 1 % | 0.83 % | the mirror's Vt mismatch at 800 um2 a side |

## Checks by hand and by a second simulation

`tests/synapse.test` reads the sign-off's figures and compares them with values that do not
come from the charge bench.

| check | by hand or second simulation | sign-off | test |
|---|---|---|---|
| charge at tt | IW x 4 us: 20, 200 and 2000 fC | 20.09, 195.9 and 1992 fC, within 5 %, drawn out of SYN | synapse-charge-hand-q_5na_fc, q_50na_fc, q_500na_fc |
| leak at tt_hot | the SYN switch alone, drain and source at 1.0 V, gate and body at 0: 7.62 pA | 7.62 pA, within 10 % | synapse-leak-junction |
| pedestal at tt_hot | SYN's junction, and the SYN switch's share of STEER's junctions from the two gate levels, 1 / (1 + exp((GDUMP - GSYN) / (1.3 kT / q))), over 0.05 us before, 4 us during and 0.5 us after the spike: 0.170 fC | 0.164 fC, within 20 % | synapse-pedestal-hand |

The junction currents come from each device line of the netlist alone at tt_hot. The gate levels
come from a run of the synapse alone at IW = 0, since IW's node then floats and SPK's edges move
it by a few tens of mV (GDUMP - GSYN read 0, 32 and 151 mV before, during and after the spike).
The channel charge adds nothing to the pedestal by hand, since the switch gates rise only to
IW's level, about 0 V at IW = 0.

`tests/test_synapse_charge.py` holds the figures' arithmetic: INL, pedestal and compliance just
inside and just past their limits, the largest value picked whichever level or sign carries it,
and a missing, short or garbled file, each of which fails. `tests/test_linearity.py` holds the
least-squares line against a hand fit of three points.
