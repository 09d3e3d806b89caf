# The integrate-and-fire neuron, hp_neuron

`hp_neuron` is the transistor-level core of an integrate-and-fire neuron. Synapse currents are
drawn out of its summing node SYN, which the integrator holds at VREF, so the integrator's output
VMEM ramps up from VREF at I / Cint. When VMEM passes VTH the comparator raises FIRE. The
controller answers with RESET, which closes a switch across Cint and returns VMEM to VREF. The
controller is a Verilog model that runs in the bench through ngspice's `d_cosim`, and it is
handed over with the block. `signoff run signoff/neuron.toml` signs the extracted layout off at
18 corners.

## Ports

| port | direction | use |
|---|---|---|
| VDD, VSS | supply | 3.3 V |
| IBIAS | input | the OTA's reference, a 10 uA sink to VSS. The comparator's bias is mirrored from it. |
| SYN | input | summing node. Synapse currents are drawn out of it. |
| VREF | input | the integrator's reference and the level VMEM is reset to, 1.0 V in the benches |
| VTH | input | the firing threshold, 2.2 V in the benches |
| RESET | input | 3.3 V logic. High closes the reset switch. |
| FIRE | output | 3.3 V logic, high while VMEM is above VTH |
| VMEM | output | the integrator's output, for observation |

## The design

`neuron/schematic.tcl` writes `build/spice/hp_neuron.spice` from `neuron/sizes.tcl` and places
the signed-off `hp_ota` subcircuit whole. Widths and lengths are in um, and m is the finger count.

| part | circuit | devices |
|---|---|---|
| integrator | `hp_ota`, INP on VREF, INN on SYN, OUT on VMEM | the OTA as signed off |
| Cint | MiM array from SYN to VMEM, its top plate on VMEM, 2.126 pF at tt | 4 x 4 units of 8 x 8 um |
| reset switch | transmission gate from VMEM to SYN, NMOS on RESET, PMOS on RESETB | NMOS 4/0.5 x 2, PMOS 4/0.5 x 4 |
| RESETB | an inverter on RESET | NMOS 1/0.5, PMOS 2/0.5 |
| comparator bias | a PMOS on IBIAS, a copy of the OTA's diode, into an NMOS diode NB | PMOS 9.6/0.6, NMOS 4/1 x 2 |
| comparator first stage | NMOS pair, VMEM against VTH, on a tail mirrored from NB, with a PMOS mirror load whose diode is on the VTH side | pair 4/1 x 4 each, tail 4/1 x 2, load 4/1 x 2 each |
| comparator second stage | PMOS common source on the pair's output DA, loaded by an NMOS sink on NB | PMOS 4/1 x 8, NMOS 4/1 x 4 |
| output | two inverters from the second stage to FIRE | NMOS 1/0.5 and 2/0.5, PMOS 2/0.5 and 4/0.5 |

The tail and the bias diode carry 10 uA, so each side of the pair carries 5 uA, and the second
stage 20 uA. The second stage's PMOS has four times the load's W/L at the same length, so at
balance it carries the sink's 20 uA and the comparator has no systematic offset by design. The
pair's common mode is VTH, 2.2 V, which is above the OTA's PMOS pair's range, hence NMOS.

## The controller

`neuron/controller.v` holds RESET high for T_POR at power-up. When FIRE is high it raises RESET
at once and holds it for T_REFRACTORY. If FIRE is still high at the end of that window, RESET
stays high for another window, with no low glitch. A FIRE pulse shorter than T_RESET still gets
a whole window. A T_REFRACTORY shorter than T_RESET is refused when the model is built.

| parameter | value, ns | meaning |
|---|---|---|
| T_RESET | 150 | the least time RESET is held for a FIRE |
| T_REFRACTORY | 150 | the time RESET is held after each FIRE |
| T_POR | 500 | the power-up pulse, 0 for none |

`make controller` builds it with `ngspice -- vlnggen --timing` into
`build/controller/controller.so`, and a copy with T_POR = 0 into
`build/controller/controller_nopor.so`. Each build took 7 s on this machine with 6 jobs.
To run it in your own bench, bridge FIRE and RESET to the digital model:

```spice
Afire [fire] [fire_d] fire_adc
Actl [fire_d] [reset_d] controller
Areset [reset_d] [reset] reset_dac
.model fire_adc adc_bridge(in_low=1.0 in_high=2.3)
.model reset_dac dac_bridge(out_low=0 out_high=3.3 t_rise=1n t_fall=1n)
.model controller d_cosim simulation="build/controller/controller.so"
```

The model keeps its state from one transient to the next in the same ngspice session. A
transient stopped while RESET is high leaves the controller inside its window, so that it does
not answer FIRE in the next transient. Stop a run only after RESET has fallen, as the rate bench
does. `tests/controller.test` holds each width just inside and just past its number.

## The rate bench

`benches/neuron_rate.sp` draws nine currents from SYN, 5 nA to 500 nA, four a decade, with VREF
at 1.0 V, VTH at 2.2 V and a 10 uA sink on IBIAS. A ripple counter of FIRE edges stops each
current's transient when RESET falls after the fourth edge, and a neuron that fires less stops
at five expected periods. So a neuron that fires far too fast ends its run at once. A 1 us
low-pass of FIRE stops the run of a neuron whose FIRE stays high, within about 0.7 us. The
maximum time step is 1/100 of the expected period, where 1/400 moved the INL at tt by 0.002 %
of full scale and took 40 % longer. FIRE's rising crossings of 1.65 V are interpolated,
and the rate comes from the last two periods. A current with fewer than three FIRE edges reads
rate 0. `benches/neuron_rate.py` fits the least-squares line to the nine rates and prints
f_low_khz, f_high_khz, span (f_high over f_low, 0 when any rate is 0) and inl_pct (the largest
deviation from the line, in % of f_high, 100 when any rate is 0). `tests/test_rate_fit.py`
holds the fit.

One run at ss_cold took 27.5 s on one core on the extracted layout and 4.4 s on the schematic,
each with signoff's own start. Most of it is the nine transients of about 2.5 s each, since the
extracted netlist has many more nodes.

## The dead time

The rate is f = I / (Cint dV + I t), with dV = VTH - VREF = 1.2 V and t the dead time of each
cycle: the comparator's delay, the controller's window and the integrator's return. Over these
nine currents the least-squares line leaves an INL of about 13.5 e % of full scale, where
e = t / (Cint dV / Imax) is the dead time over the shortest period. The specification's 1 %
therefore allows t up to about 336 ns with a 4.8 us shortest period. T_REFRACTORY takes 150 ns
of it.

Each corner's Cint dV and t below come from its two end rates, 1 / f = Cint dV / I + t at 5 and
500 nA. After extraction the dead time is 217 to 256 ns, the most at ss_hot_rchigh, so 80 ns of
the budget is left at the slowest corner. On the schematic it is 198 to 215 ns.

## The layout

`neuron/layout.tcl` places the built `hp_ota` whole and draws the rest from the primitives, each
device group in its own guard ring, wired with `route` only: Cint right of the OTA, the switch
and the RESETB inverter above Cint, and the comparator in a column on the right. `make
neuron-layout` builds it into `build/mag/hp_neuron.mag` with its subcells, and a flattened copy
for `make check-guardrings`. The cell is 193.1 by 75.5 um, 14,579 um2. Ports are labelled on
metal4 at the edges, and the inner nets RESETB, DA, DB, CT, NB, CO and F1 in the top cell.

![layout of hp_neuron](neuron-layout.png)

Where the layout differs from the schematic's device lines, LVS matches the sizes after merging:

- The comparator's NMOS bias diode, tail and second-stage sink are one mirror, NB, CT and CO, of
  4, 4 and 8 fingers of 2/1 um, since the mirror primitive needs an even unit count a branch
  for a common centroid. The PMOS load is a 1:1 mirror of 2/1 um fingers.
- The output inverters share one NMOS and one PMOS cell.
- The reset switch has its sources and dummies on VMEM, so that SYN carries only inner drains.
  With them on SYN, their junctions drew 155 pA out of SYN at 125 C and raised the 5 nA rate by
  3 %. Now they draw 14 pA, 0.26 %.

## Figures after extraction

Run: `signoff run signoff/neuron.toml` on 2026-12-25 (signoff 1.6c), with capacitance
extracted, at 18 corners. DRC (the KLayout deck and Magic's full rules) finds no error, LVS
matches with pins and sizes, and rate_span is met at every corner, 94.94 at the least, on the
extracted layout. The schematic columns are `signoff sim signoff/neuron.toml rate --schematic`
on the same day. Both runs are of the OTA with Rz at 3.41 kohm. The Cint columns are from the
first sign-off of the neuron's layout and were not run again, since Rz lies outside the
integrator's capacitor. The dead time is 1 / f_high - Cint dV / 500 nA with them.

| corner | span | span, schematic | INL, % | INL, schematic | f_low, kHz | f_high, kHz | Cint, pF | Cint, schematic | dead time, ns | dead time, schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 95.89 | 96.16 | 0.551 | 0.527 | 1.937 | 185.8 | 2.149 | 2.126 | 225 | 205 |
| tt_cold | 95.96 | 96.24 | 0.534 | 0.518 | 1.938 | 186 | 2.149 | 2.126 | 219 | 201 |
| tt_hot | 95.53 | 96.10 | 0.561 | 0.538 | 1.943 | 185.6 | 2.143 | 2.126 | 245 | 211 |
| ss | 95.80 | 96.13 | 0.556 | 0.536 | 1.938 | 185.7 | 2.149 | 2.126 | 228 | 208 |
| ss_cold | 95.91 | 96.14 | 0.547 | 0.524 | 1.938 | 185.9 | 2.149 | 2.127 | 223 | 200 |
| ss_hot | 95.46 | 96.07 | 0.566 | 0.541 | 1.943 | 185.5 | 2.143 | 2.126 | 248 | 212 |
| ff | 95.88 | 96.28 | 0.545 | 0.527 | 1.938 | 185.9 | 2.149 | 2.129 | 223 | 197 |
| ff_cold | 95.94 | 96.35 | 0.533 | 0.516 | 1.939 | 186 | 2.149 | 2.127 | 218 | 197 |
| ff_hot | 95.56 | 96.17 | 0.555 | 0.534 | 1.943 | 185.7 | 2.144 | 2.127 | 241 | 207 |
| sf | 95.82 | 96.15 | 0.554 | 0.532 | 1.938 | 185.7 | 2.149 | 2.125 | 226 | 209 |
| sf_cold | 95.91 | 96.22 | 0.547 | 0.519 | 1.938 | 185.9 | 2.149 | 2.127 | 221 | 199 |
| sf_hot | 95.48 | 96.07 | 0.565 | 0.542 | 1.943 | 185.5 | 2.144 | 2.126 | 244 | 212 |
| fs | 95.88 | 96.25 | 0.546 | 0.526 | 1.938 | 185.8 | 2.149 | 2.127 | 224 | 202 |
| fs_cold | 95.97 | 96.37 | 0.539 | 0.516 | 1.938 | 186 | 2.149 | 2.126 | 219 | 200 |
| fs_hot | 95.54 | 96.15 | 0.558 | 0.533 | 1.943 | 185.6 | 2.144 | 2.128 | 242 | 205 |
| ss_hot_rclow | 94.94 | 95.56 | 0.637 | 0.610 | 2.232 | 211.9 | 1.867 | 1.849 | 239 | 207 |
| fs_hot_rclow | 95.11 | 95.64 | 0.623 | 0.601 | 2.23 | 212.1 | 1.867 | 1.848 | 235 | 206 |
| ss_hot_rchigh | 95.91 | 96.52 | 0.507 | 0.491 | 1.705 | 163.5 | 2.442 | 2.427 | 256 | 216 |

The wiring between VMEM and SYN adds about 23 fF to Cint, and the dead time grows by 17 to 40
ns. The rate bench at the crossings of the ranges, outside the 18 corners, is in "Crossings of
the specification's ranges": the span is 94.99 at the least there. At tt, f_low on the schematic is 1.9593 kHz against 1.9603 kHz for I / (Cint dV) with Cint
from a separate run of the kit's MiM model (tests/neuron.test, neuron-rate-low-hand).

In `bash .ci/run` on a clean clone of commit 78576c7, pinned to 2 cores with no other run on
the machine, the neuron's sign-off took 632 s, the spec check 224 s and the faults 407 s of it,
within the 15 minutes that the plan gives it. The whole CI run took 39 min 48 s.

## The reset bench

`benches/neuron_reset.sp` starts VMEM at VTH and SYN at VREF with no input, raises RESET at
10 ns, and prints the time for VMEM to come back within 1 % of VTH - VREF, 12 mV, of VREF, and
VMEM - VREF when T_RESET has passed. On the extracted layout, with the OTA's Rz at 3.41
kohm, the reset takes 86.2 ns at the least (fs_hot_rclow) and 99.7 ns at the most
(ss_hot_rchigh), and VMEM is within 0.8 mV of VREF at the end of T_RESET at every corner
(tests/neuron.test, neuron-reset, which prints every corner). T_RESET is therefore 150 ns, 50 ns
over the slowest corner's reset, and T_REFRACTORY is the same 150 ns. With the former Rz of 2.69
kohm the slowest reset took 103.2 ns.
An earlier T_RESET of 120 ns left 17 ns.

## The supply bench

`benches/neuron_supply.sp` holds RESET high with no input, so the switch keeps VMEM at VREF. With
RESET low and no input the integrator would rail, since Cint is open at DC. On the extracted
layout the supply current is 142.4 to 154.4 uA over the corners, 147.6 uA at tt. The rate bench
prints the mean supply current over the last two periods at 500 nA too, 139.2 uA at tt.

By hand at tt: the OTA draws 108.5 uA in its own supply bench, a follower at 1.65 V, and the
comparator two branches of 10 uA, its bias copy and its tail, while its second stage is off
with VMEM under VTH. That makes 128.5 uA, and the bench reads 14.8 % more (tests/neuron.test,
neuron-supply-hand, which holds the two within 20 %). The operating point of the schematic at tt
shows where: M7 carries 77.9 uA, not about 63 uA, since its drain sits at VREF, 1.0 V, rather
than 1.65 V, and the 0.6 um PMOS copies of M8 give more current at the larger source-drain
voltage. The comparator's bias copy carries 13.1 uA for the same reason, M5 20.7 uA and M9
12.8 uA, with M8's 10.0 uA. The firing current is lower, since VMEM rises towards VTH and
M7's drain voltage falls.

## Planted faults

Each fault is a patch of `neuron/layout.tcl` in `tests/faults/`. signoff's faults check applies
it to a copy, runs `make neuron-layout` there (and `make controller` for a rate fault) and holds
that the named item fails. Run: the sign-off above, every entry caught.

| fault | entry | must fail | result |
|---|---|---|---|
| Cint's top plate left off VMEM | cint_open | spec:rate_span | span 6.54 to 7.56 at all 18 corners, each run ended by the count |
| | cint_open_lvs | lvs | VMEM lacks Cint's top plate |
| the RESET port's drop to the switch and the RESETB inverter left out | reset_cut | spec:rate_span | span 0 at all 18 corners: FIRE stays high and each run stops on the low-pass of FIRE |
| | reset_cut_lvs | lvs | RESET lacks the switch's and the inverter's gates |
| the comparator's middle input finger's poly contact erased | input_finger_cut | lvs | a pair finger more in the layout, its gate on a net of its own |

## The start bench

`benches/neuron_start.sp` starts VMEM at VDD with RESET low and the controller with no power-up
pulse, so only FIRE can clear it. It prints the time to the first FIRE and the first RESET, each
1 ns past the run's end if it never comes, and VMEM at the end. On the extracted layout FIRE is
high from the start at every corner and RESET rises at 1.5 ns. VMEM ends within 0.2 mV of VREF
but at sf_hot, where it ends at 0.906 V: coming down from the rail takes longer than one window,
and FIRE falls once VMEM passes VTH, so RESET opens before VMEM has settled. The neuron is back
in its range and integrates from there. No row of the specification reads the bench, so
`signoff run` does not run it, and tests/neuron.test (neuron-start) holds FIRE and RESET and
VMEM ending between 0.5 V and 1.7 V at every corner.

## A neuron without Cint

A copy of the schematic without Cint leaves SYN with only the OTA's input capacitance, so the
neuron fires at 1.8 to 4.0 MHz at tt, every 250 to 550 ns. Its rate run ends each current at
the fourth FIRE edge by the count, all nine of them, and reads a span of 2.2, far below the
row's 50 (tests/neuron.test, neuron-no-cint). The run took 4.6 s. The layout fault cint_open
reads spans of 6.5 to 7.6 and took 28 s at tt on one core.
