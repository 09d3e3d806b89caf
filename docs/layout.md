# Layout of hp_ota

`make layout` draws the OTA from the primitives' cells. The script `ota/layout.tcl` reads
`ota/sizes.tcl`, builds one cell for each device group with `hyaprim::build`, places them in the
top cell `hp_ota` and wires them with `route` alone, through the placing and routing helpers that
every block shares (`common/block.tcl`). It writes `build/mag/hp_ota.mag`, its
subcells `build/mag/hp_ota_*.mag`, and a flattened copy `build/mag/hp_ota_flat.mag` for the
guard-ring check. `make` and `make test` include it. In the flattened copy each ring must
carry on its metal1 the body label of the instance it surrounds, the one whose other labels lie
inside it, so a ring wired to another device's body fails (tests/guardring.test,
guardring-ota-other-body).

## Device groups

| cell | primitive | devices | drawn |
|---|---|---|---|
| hp_ota_pmir | mirror 1:2:6 | M8 (diode), M5 (tail), M7 (second-stage source) | PMOS 4.8/0.6 um, two-finger units, common centroid on M8, n-tap ring on VDD |
| hp_ota_m9 | fetrow | M9 | PMOS 4.8/0.6 x 2, n-tap ring |
| hp_ota_pair | diffpair | M1 (side A, INN), M2 (side B, INP) | PMOS 5/2 x 20 a side, ABBAABBAAB over BAABBAABBA, n-tap ring on TAIL |
| hp_ota_load | fetrow | M3 (A), M4 (B) | NMOS 4/2 x 8 each in one row, AABBBBAAAABBBBAA, p-tap ring |
| hp_ota_m11, hp_ota_m12 | fetrow | M11, M12 | NMOS 4/1 x 4, drain track on top, p-tap ring |
| hp_ota_m10 | fetrow | M10 | NMOS 4/1 x 4, diode, p-tap ring |
| hp_ota_m6 | fetrow | M6 | NMOS 4/0.5 x 18, p-tap ring |
| hp_ota_rb, hp_ota_rz | polyres | Rb, Rz | four res_high_po_1p41 segments, a dummy at each end, p-tap ring |
| hp_ota_cc | mimcap | Cc | 4 x 4 units of 6 x 6 um |

A device of an odd finger count is drawn as twice the fingers at half the width, since every
row must end on its source: M8 and M9 (9.6/0.6 um, one finger in the sizes) are two fingers of
4.8 um. The mirror cell holds M8, M5 and M7 only. M9 stands in a cell of its own beside it,
because two branches of one unit each cannot share the diode's centroid in one row. M9 only
feeds the cascode bias, so its matching to M8 matters little.

## Floorplan

The load, the cascodes, the pair and the PMOS mirror are stacked up the axis of symmetry, the
load at the bottom, 3 um apart. The bias branch (M10 under Rb) stands on the left, and the
second stage (M6, Rz) and Cc on the right. Wires run horizontally on metal3 and vertically on
metal4, each net on lines of its own. A pin is reached by a via stack from its own layer, and a
ring by a metal1 stub out of its bottom side, so that no stack crowds the cell's own metal1.
The ports are labelled on metal4 at the edges: VDD at the top, VSS at the bottom, INP, INN and
IBIAS on the left, OUT on the right. O1, NZ, TAIL, D1 and VB are labelled in the top cell.
Cc's bottom plate is joined by a 2 um wide metal3 stub, and the OUT wire under Cc keeps the
1.34 um that the MiM layer asks of unrelated metal3.

The access points of the wiring are coordinates that fit the adopted sizes. A port that no
longer holds its point makes `make layout` stop with an error that names the subcell, the port
and the coordinate. Other moves show in DRC and LVS. New sizes therefore need the points in
`ota_layout::wiring` placed again.

`make picture` draws the layout from the GDS of the last sign-off into `build/hp_ota.png`.
The pair and the load are centred on the axis, and M11 and M12 mirror each other about it. The wiring is not symmetric: D1 turns left to M11 and the load's gates,
while O1 runs right to M6 and Rz. O1 and D1 therefore carry different wiring capacitance, 59
and 65 fF in the extraction, which shows in the phase margin and not in the DC offset.

## Sign-off

Run: `signoff run signoff/ota.toml` on 2026-12-25 (signoff 1.6c), on an 8-core machine. The
KLayout deck and Magic's full rules find no error, LVS matches with pins and sizes, and every
row runs on the extracted netlist at 18 corners and, for the `mc_` rows and offset, over 30
samples at tt.

| row | limit | extracted (c), worst | at | extracted (rc), worst | schematic, worst | at |
|---|---|---|---|---|---|---|
| gain | at least 60 dB | 68.96 dB | ss_hot_rclow | 68.85 dB | 68.93 dB | ss_hot_rclow |
| GBW | at least 10 MHz | 13.33 MHz | ss_hot_rchigh | 13.29 MHz | 13.81 MHz | ss_hot_rchigh |
| phase margin | at least 55 deg | 60.92 deg | ss_hot_rclow | 60.64 deg | 65.41 deg | ss_hot_rclow |
| slew, rising | at least 8 V/us | 12.09 V/us | sf_cold | 12.03 V/us | 13.76 V/us | ss_hot_rchigh |
| slew, falling | at least 8 V/us | 14.89 V/us | ss_hot_rchigh | 14.88 V/us | 13.51 V/us | ss_hot_rchigh |
| supply current | at most 250 uA | 115.0 uA | fs_hot_rclow | 115.1 uA | 114.9 uA | fs_hot_rclow |
| swing low | at most 0.4 V | 0.290 V | ff_cold | 0.290 V | 0.290 V | fs_hot |
| swing high | at least 2.9 V | 3.062 V | ss_hot | 3.058 V | 3.062 V | ss_hot |

The rc column has the same corner as the c column, but for swing low (fs_hot).

Under mismatch the extracted OTA holds every row over 30 samples: gain 73.09 dB, GBW
15.38 MHz, phase margin 72.28 deg, rising slew 11.34 V/us at the least, supply 124.1 uA at
the most. The stretch rows are met as on the schematic: offset -5.03 to +4.36 mV, THD
-67.18 dB, PSRR 92.4 dB and noise 50.1 nV/rtHz at their worst. The area is 7434 um2.

## Post-layout margins

| row | limit | extracted, worst | margin | schematic, worst | margin | margin taken by the layout |
|---|---|---|---|---|---|---|
| gain | at least 60 dB | 68.96 dB | 8.96 dB | 68.93 dB | 8.93 dB | none |
| GBW | at least 10 MHz | 13.33 MHz | 3.33 MHz | 13.81 MHz | 3.81 MHz | 13 % |
| phase margin | at least 55 deg | 60.92 deg | 5.92 deg | 65.41 deg | 10.41 deg | 43 % |
| slew, rising | at least 8 V/us | 12.09 V/us | 4.09 V/us | 13.76 V/us | 5.76 V/us | 29 % |
| slew, falling | at least 8 V/us | 14.89 V/us | 6.89 V/us | 13.51 V/us | 5.51 V/us | none |
| supply current | at most 250 uA | 115.0 uA | 135.0 uA | 114.9 uA | 135.1 uA | none |
| swing low | at most 0.4 V | 0.290 V | 0.110 V | 0.290 V | 0.110 V | none |
| swing high | at least 2.9 V | 3.062 V | 0.162 V | 3.062 V | 0.162 V | none |

The figures are those of the table above, capacitance-only extraction and schematic, each at
its own worst corner.

The phase margin is the one row where the layout takes more than a third of the margin, 4.5
deg of it. The study below ran on the former sizes, with Rz at 2.69 kohm, where the layout took
4.4 deg, from 62.24 to 57.88 deg. The extracted netlist adds wiring capacitance to ground of 59 fF on O1, 65 fF on D1, 67 fF on OUT,
232 fF on TAIL (mostly the pair's n-well to the substrate, since the pair's body is TAIL) and
15 to 26 fF on NZ, VB, S3 and S4. Added to the schematic one at a time, the loop bench at
ss_hot_rclow reads (62.24 deg with none): O1 61.26, D1 61.15, TAIL 61.16, OUT 61.86, S4 62.02,
NZ 62.17 deg, and all of them together 58.43 deg. So O1, D1 and TAIL each take about 1 deg:
O1's capacitance lowers the second stage's pole against the nulling zero, D1's lowers the
mirror's pole-zero doublet, and TAIL's well capacitance shifts the pair's high-frequency
current. The remaining 0.5 deg comes from the extracted devices' own junctions and the
coupling capacitance. Run: `signoff sim signoff/ota.toml loop --corner ss_hot_rclow
--schematic` on scratch copies of the schematic with the capacitors added.

The rising slew loses 1.7 V/us to the same TAIL capacitance (former sizes). On the rising edge TAIL follows
the input up, and charging the pair's well takes part of I5. The falling edge gains, since
TAIL then falls and the well's charge adds to I5.

## Phase margin under mismatch

The phase margin is thinnest at ss_hot_rclow. There the former sizes, with Rz at 2.69 kohm, read
57.88 deg on the extracted layout without mismatch, and over 300 fixed-seed samples 54.31 to
60.53 deg, mean 57.80 deg, sigma 0.956 deg, with samples 111 and 286 under 55 deg (`signoff sim
signoff/ota.toml loop --corner ss_hot_rclow --samples 300` on commit 146fa3a). The case is
tests/ota_pm_mismatch.test, which `make test` runs: the loop bench at ss_hot_rclow on the
extracted layout over the same 300 samples, every one held at 55 deg or more. The test runs after
the OTA's sign-off and simulates the netlist that the sign-off extracted, through `--schematic`.
On that netlist the 300 samples read the same mean, sigma, least and greatest as on the layout,
60.754, 0.926, 57.540 and 63.146 deg with the design of commit 74478c0. In `bash .ci/run` on a
clean clone of commit 78576c7, pinned to 2 cores with `taskset -c 0,1` and no other run on the
machine, it took 119.7 s, so CI runs all 300 samples.

`make pm-split` splits the spread by device group on the schematic. Each copy of the schematic
gives every device outside one group `mult=1e9`, with its `m` unchanged, so that only that
group's mismatch is drawn, and the loop bench runs over the same 100 samples on each copy.
Run: `make pm-split` (100 samples at ss_hot_rclow) on the former sizes and on the adopted ones.

| group | devices | sigma, former sizes | sigma, adopted sizes |
|---|---|---|---|
| every device | | 0.823 deg | 0.882 deg |
| PMOS mirror | M5, M7, M8, M9 | 0.821 deg | 0.891 deg |
| mirror reference | M8 | 0.592 deg | 0.703 deg |
| tail | M5 | 0.416 deg | 0.348 deg |
| cascode bias source | M9 | 0.359 deg | 0.374 deg |
| second-stage source | M7 | 0.329 deg | 0.332 deg |
| cascodes | M11, M12 | 0.193 deg | 0.185 deg |
| nulling resistor | Rz | 0.116 deg | 0.117 deg |
| load | M3, M4 | 0.071 deg | 0.068 deg |
| bias | M10, Rb | 0.060 deg | 0.062 deg |
| Miller capacitor | Cc | 0.005 deg | 0.005 deg |
| input pair | M1, M2 | 0.004 deg | 0.003 deg |
| second stage | M6 | 0.001 deg | 0.001 deg |

The mismatch that moves the margin is the PMOS mirror's. Its devices set the currents I5, I7
and I9, from which gm1, gm6 and the cascodes' bias follow. M8, the mirror's reference and its
smallest device at one unit, moves all three at once and takes the most. The pair's and M6's
own mismatch is an offset that the follower's loop takes up, and moves the margin by under
0.01 deg. The spread is small against the layout's share of 4.4 deg (section above). The margin
is thin because the mean lies 2.8 deg above the specification's limit, so the attempts raise the mean at that
corner rather than cut the spread.

The attempts move the nulling zero. Rz is (1/gm6)(1 + CL/(k Cc)), with k the target `rz_zero`
of `ota/targets.tcl`. The former sizes had k = 1, which puts the zero on the second pole. A
smaller k makes Rz larger and moves the zero below the second pole, where its phase lead
reaches the unity-gain frequency. Each attempt was sized by `make sizing` with the one target
changed and laid out by `make layout`, in a copy of the project. It was then judged by
`signoff run signoff/ota.toml --only pex,lvs,drc,spec`, every binding and stretch row at 18
corners and 30 samples, and by `signoff sim signoff/ota.toml loop --corner ss_hot_rclow
--samples 300`. The planted fault m6_quarter_width was applied to each copy and the loop bench
run at the two rclow corners. Every attempt met every binding and stretch row. The worst
corners' gain, supply current, swing, THD, PSRR and noise did not move in the fourth digit, and
the offset's three sigma stayed within -5.1 and +4.4 mV.

| attempt | k | Rz | phase margin, worst | 300 samples at ss_hot_rclow | GBW, worst | rising slew, worst | settling, tt and worst | gain margin, least | M6 at a quarter width |
|---|---|---|---|---|---|---|---|---|---|
| former | 1 | 2.69 kohm, l 1.82 um | 57.88 deg | 54.31 deg least, mean 57.80, sigma 0.956, 2 under 55 | 12.95 MHz | 11.95 V/us | 87.44 ns, 98.11 ns | 18.60 dB | 51.05 deg, caught |
| R1, adopted | 0.7 | 3.41 kohm, l 2.60 um | 60.92 deg | 57.54 deg least, mean 60.75, sigma 0.926 | 13.33 MHz | 12.09 V/us | 89.27 ns, 101.2 ns | 22.77 dB | 54.17 deg, caught |
| R2 | 0.6 | 3.81 kohm, l 3.03 um | 62.55 deg | 59.98 deg least, mean 62.49, sigma 0.975 | 13.60 MHz | 12.15 V/us | 90.40 ns, 103.1 ns | 22.53 dB | 55.85 deg, not caught |
| R3 | 0.5 | 4.36 kohm, l 3.63 um | 64.76 deg | 62.37 deg least, mean 64.71, sigma 0.959 | 14.06 MHz | 12.23 V/us | 91.99 ns, 105.6 ns | 20.88 dB | 58.13 deg, not caught |

The worst phase margin stays at ss_hot_rclow in every attempt. Each step of k buys 1.6 to 3.0
deg and costs 1.1 to 1.8 ns of settling at tt, since the zero below the second pole leaves a slow
pole-zero doublet. R1 is adopted. It puts the least of the 300 samples 2.5 deg above the specification's
limit and the mean 6.2 sigma above it, and of the three it moves the settling least. R2 and R3 give
more margin, but with them M6 drawn at a quarter of its width, a planted fault of the
specification that the phase margin row must catch, still holds 55 deg, so they would leave
that fault uncaught.

## Planted faults

Each fault is a patch of the layout source `ota/layout.tcl` in `tests/faults/`, so the sizes
and the schematic keep the intended design. signoff's faults check applies it to a copy of the
project, runs `make layout` there and checks that the named item fails. Run: `signoff run
signoff/ota.toml` on 2026-12-25, with Rz at 3.41 kohm, every entry caught. In `bash .ci/run` on a clean
clone of commit 78576c7, pinned to 2 cores with `taskset -c 0,1` and no other run on the
machine, the faults check took 80 s of the OTA's 446 s sign-off.

| fault | entry | must fail | result |
|---|---|---|---|
| M6 at a quarter of its finger width | m6_quarter_width | spec:phase_margin | 54.17 deg at ss_hot_rclow, 2 corners under 55 deg |
| | m6_quarter_width_lvs | lvs | M6 is W=72 in the schematic and W=18 in the layout |
| Rz shorted by the NZ wire run back to its O1 end | rz_shorted | spec:phase_margin | 44.40 deg at fs_hot_rclow, 13 corners under 55 deg |
| | rz_shorted_lvs | lvs | one res_high_po in the layout against two, O1 and NZ merged |
| Cc's bottom plate left off OUT | cc_open_lvs | lvs | OUT lacks Cc's bottom plate |
| | cc_open_pm | spec:phase_margin | -49.97 deg at ss_cold, all 18 corners under 55 deg |
| the middle input finger's poly contact erased | input_finger_cut | lvs | a pfet more in the layout, its gate on a net of its own |
| the bottom tap row of M6's guard ring deleted | ota_tap_row | `make check-guardrings` | prints `guardring BROKEN` |

The schematic probe of the plan's first sizes kept 74 to 80 deg with M6 at a quarter width and
65.7 to 67.4 deg with Rz shorted. The adopted sizes leave less phase margin (65.4 deg on the
schematic, 60.9 deg after extraction), so both faults cross the 55 deg row at the `rclow`
corners. M6 at a quarter width does so by 0.8 deg. With Rz at 3.81 kohm or more (section
above) it would hold 55 deg and no longer be caught by the phase margin row.

## Extraction with wire resistance

CI extracts capacitance only (`parasitics = "c"` in `signoff/ota.toml`). `make signoff-rc`
runs the same sign-off with wire resistance extracted too. That run took 18 to 21 minutes on 8
cores with the former Rz, against 2 minutes with capacitance only, and would overrun the time CI
has on 2 cores. With Rz at 3.41 kohm it took 44 minutes, while other sign-off runs shared the
machine. Both extractions meet every row and catch every planted fault, and the rc figures in
the table above lie within 0.3 deg, 0.11 dB and 0.06 V/us of the c ones. Run: `make
signoff-rc` on 2026-12-25, on a copy of this tree.

## Run time

`make signoff` prints each configuration's elapsed time. On this 8-core machine the OTA's
sign-off took 105 s in `make test` and 126 s alone (the spec check 125 s of it, 14 min 46 s of
processor time). In `bash .ci/run` on a clean clone of commit f6fa184, pinned to 2 cores with
`taskset -c 0,1`, it took 428 s, within the 20 minutes the plan allows it, and the whole CI run
took 16 min 28 s. Each bench's time for one run at ss_cold on one core is in "Benches of the
OTA", and the time of each step of the latest CI runs in "Continuous integration".
