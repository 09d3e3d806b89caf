# Sizing of hp_ota, the two-stage Miller OTA

`make sizing` sizes the OTA and holds the sized schematic to the specification. The script
`ota/sizing.tcl` makes gm/Id tables at tt, ss and ff, applies the relations of section 2 at tt,
and writes `ota/sizes.tcl` and the schematic `build/spice/hp_ota.spice`. It then runs the OTA's
benches ac, loop, supply, slew, swing and icmr of `signoff/ota.toml` on that schematic at the 18
corners of the specification, in one `signoff sim` call whose run folders are in
`build/sizing/signoff`. The benches themselves are described in "Benches of the OTA"
(`docs/benches.md`).

The script checks that each run folder holds the devices of the schematic it wrote. It reads
each figure from the lines that signoff prints, to five digits, and the binding rows again from
`build/sizing/signoff/spec/values.csv`, to six. A missing or garbled figure, two readings of a
row that disagree, or a run folder with another netlist stops it with an error. It prints every figure with its margin and the worst
corner of each row (section 3) and the relations' predictions against tt (section 4), and
writes `build/sizing/figures.tcl` and `build/sizing/table.md`. A figure that misses its limit is
printed as a miss and does not fail the script.

In `ota/sizes.tcl` a transistor is given by its finger width w and length l in um and its
finger count m, a resistor by its segments of res_high_po at model width w and length l, Cc by
its units of cap_mim_m3_1 of w x l um, and the currents in A.

`make sizes-check`, which `make test` runs in place of the benches, makes the gm/Id tables at
tt, sizes the OTA from `ota/targets.tcl` and compares the result with `ota/sizes.tcl`, entry by
entry and then line by line. It names the entries it compared, and fails naming the first entry
that differs. Change the targets and run `make sizing` to bring the file back in step.

| option of `ota/sizing.tcl` | default | effect |
|---|---|---|
| `-jobs N` | 4 (`make sizing` gives `nproc`) | benches run at a time, passed to `signoff sim -j` |
| `-only C1,C2` | every corner | the benches at these corners only |
| `-set KEY=VALUE` | | one target of `ota/targets.tcl` changed, for an attempt |
| `-sizes FILE` | `ota/sizes.tcl` | where the sizes are written |
| `-dir DIR` | `build/sizing` | tables, schematic (unless `-sizes` is `ota/sizes.tcl`), bench runs and reports |
| `-signoff PROGRAM` | `signoff` | the signoff program |
| `-check FILE` | | compare FILE with the relations and stop, as `make sizes-check` does |

Run an attempt with a folder of its own, so that `ota/sizes.tcl` stays the adopted one and
attempts do not empty each other's runs:

```sh
tclsh ota/sizing.tcl -jobs 8 -set gmid_out=13 -sizes build/a1/sizes.tcl -dir build/a1
```

The attempt writes its schematic to `build/a1/hp_ota.spice` and its bench runs to
`build/a1/signoff`.

Run: sections 3 and 4 are from one run of `make sizing` (`tclsh ota/sizing.tcl -jobs 8 -signoff
signoff`) on 2026-12-25, on an 8-core machine, with signoff 1.6c, ngspice 45 and sky130A under
/opt/pdk. It ran the benches ac, loop, supply, slew, swing and icmr (`benches/ota_*.sp`) on
`build/spice/hp_ota.spice` at the 18 corners, without mismatch samples, and took 17 s beside other runs. The
swing and input-range attempts of section 5 were run earlier with the script's former benches,
each over all 18 corners. The offset attempts of section 5 (C0 to C4) were run the same day
with the script and the signoff benches, each in a folder of its own under `build/study`.

## 1. Circuit

The two-stage Miller OTA of "Design of Operational Transconductance Amplifier Using 0.35 um
Technology" (Soni and Dhavse, 2011), section III, with a cascoded first-stage load and its
bias branch:

| device | role | size (w/l um x fingers) |
|---|---|---|
| M1, M2 | PMOS input pair, body on TAIL; INN on the diode side (M1), INP drives M6 (M2) | 5/2 x 20 each |
| M3, M4 | NMOS mirror load, M3's gate on D1 | 4/2 x 8 each |
| M11, M12 | load cascodes, gates on VB | 4/1 x 4 each |
| M8 : M5 : M7 | PMOS mirror of Ibias: diode, tail (I5 = 20 uA), second-stage source (I7 = 60 uA) | 9.6/0.6 x 1 : 2 : 6 |
| M9, M10, Rb | cascode bias: M9 (9.6/0.6 x 1) sources Ibias into Rb and the diode M10 (4/1 x 4, M11's current density), VB = VGS10 + Ibias Rb | Rb 15 kohm, 4 x res_high_po_1p41 l 15.19 |
| M6 | second stage, no cascode on M7 | 4/0.5 x 18 |
| Rz, Cc | nulling resistor and Miller capacitor, O1 to OUT, Cc's top plate on Rz | Rz 3.41 kohm, 4 x res_high_po_1p41 l 2.6; Cc 1.225 pF, 16 x cap_mim_m3_1 6 x 6 um |

Why the cascoded load and a short second stage: the output window is set by the second
stage's output conductance, gds6 + gds7, against its own minimum. A long M6 and M7 give the gain
but a conductance that rises steeply toward either rail ("Design review of the plan", finding DR1 and its probe: 4.4 to
6.5 dB down at 0.4 and 2.9 V with 1 um); short ones (M6 at 0.5 um, M7 at 0.6 um) keep it flat
and give about 28 dB (A2 = 25.5 at tt by the relations). The first stage carries the rest. The
cascodes lift the load's output resistance far above the pair's, so A1 is about gm2 / gds2 (193,
46 dB at tt by the relations), independent of OUT. VDS of M3 and M4 is Ibias Rb = 0.15 V at every
corner, since M10 tracks M11 (same density).

The load mirror is sized apart from M6. The cascodes hold VDS3 = VDS4, so the O1 level no longer
sets M4's drain, and the classic condition (W6/L6)/(W4/L4) = 2 I7/I5 with L6 = L4 is not needed
for the mirror's balance. The load is therefore long (2 um), for its mismatch and flicker
noise. Its gm/Id of 14 keeps D1, which sits at VGS3, low enough for M1 to stay saturated at the
bottom of the follower's input, 0.2 V. M6 stays at 0.5 um for the swing, and its 18 fingers
(gm/Id 16.3) keep O1, which sits at VGS6, low for M2 there (section 5, C4). The systematic
offset that remains comes from the step between D1 and O1. The pair's output conductance
refers it to the input as -(VGS3 - VGS6) gds1 / gm1, which the relations give as -0.38 mV at
tt. The offset bench reads -0.31 mV at tt and -0.75 to +0.03 mV over the 18 corners
(section 5).

## 2. Relations at tt (the script's step 1)

| relation | value | limit | margin | formula |
|---|---|---|---|---|
| gm1 | 138.5 uS | | | 2 pi GBW Cc, GBW aimed at 18 MHz |
| gm6 | 978 uS | 497.6 uS | +480 uS | gm6 >= 2.2 gm1 CL / Cc, gm6 = 16.3 I7 |
| M6 | gm/Id 16.3 aimed, 16.35 drawn | | | the fewest whole 4/0.5 um fingers that carry I7 = 60 uA at gm/Id 16.3 or above |
| M3, M4 | gm/Id 14 aimed, 14.03 drawn | | | the fewest whole 4/2 um fingers that carry I1 = 10 uA at gm/Id 14 or above |
| systematic offset | -0.378 mV | | | -(VGS3 - VGS6) gds1 / gm1, in the follower |
| M1 saturation | VSD1 1.204 V | Vdsat1 0.099 V | +1.105 V | at the open-loop benches' input level, 1.0 V; the follower's 0.2 V is read at the corners (section 5) |
| M5 saturation | VSD5 0.018 V | Vdsat5 0.131 V | -0.113 V | at the highest bench input, 2.2 V: see section 5 |
| M6 saturation | 0.4 V | Vdsat6 0.059 V | +0.341 V | at the lowest output (ss 0.061 V, ff 0.058 V) |
| M7 saturation | 0.4 V | Vdsat7 0.131 V | +0.269 V | at the highest output (ss 0.134 V, ff 0.127 V) |
| M4 saturation | 0.15 V | Vdsat4 0.097 V | +0.053 V | VDS4 = Ibias Rb |
| M11 saturation | 0.728 V | 0.094 V | +0.633 V | VDS11 = VGS3 - VDS4 |
| M12 saturation | 0.648 V | 0.094 V | +0.553 V | VDS12 = VGS6 - VDS4 |
| slew | 16.3 V/us | 12 V/us aimed | | I5 / Cc |
| output slew | 18.6 V/us | 12 V/us aimed | | I7 / (CL + Cc) |
| supply | 100 uA, 330 uW | 250 uA | +150 uA | VDD (Ibias + I5 + I7 + I9) |
| Rz | 3.41 kohm | | | (1/gm6)(1 + CL/(k Cc)), k = 0.7: the zero below the second pole |
| Rb | 15 kohm | | | VDS4 / Ibias |

## 3. Figures at 18 corners (the specification's binding rows, on the schematic)

Each column is one figure that a bench prints. The sizing holds the binding rows to the
specification's limits and the input range's top to 2.2 V, the highest input that a bench
drives. The other columns are printed only.

| column | figure | limit |
|---|---|---|
| gain | `ac.gain_db` | at least 60 dB |
| GBW | `ac.gbw_mhz` | at least 10 MHz |
| PM | `loop.pm_deg`, the phase_margin row | at least 55 deg |
| PM ac | `ac.pm_deg`, the open-loop phase margin | printed |
| SR+, SR- | `slew.sr_rise_vus`, `slew.sr_fall_vus` | at least 8 V/us each |
| Idd | `supply.idd_ua` | at most 250 uA |
| swing_low, swing_high | `swing.out_low_v`, `swing.out_high_v` | at most 0.4 V, at least 2.9 V |
| input top | `icmr.tail_sat_v`, where the tail M5 leaves saturation | at least 2.2 V, held by the sizing only |
| tail -10 % | `icmr.tail_drop10_v` | printed |
| cm_low, cm_high | `icmr.cm_low_v`, `icmr.cm_high_v` | printed |

| corner | gain dB | GBW MHz | PM deg | PM ac deg | SR+ V/us | SR- V/us | Idd uA | swing_low V | swing_high V | input top V | tail -10 % V | cm_low V | cm_high V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 73.43 | 18.14 | 78.1 | 79.1 | 15.49 | 15.41 | 108.4 | 0.279 | 3.107 | 2.121 | 1.394 | 0.040 | 2.726 |
| tt_cold | 74.89 | 20.83 | 82.5 | 84.0 | 14.89 | 15.23 | 105.7 | 0.283 | 3.129 | 2.037 | 1.339 | 0.000 | 2.379 |
| tt_hot | 71.31 | 15.65 | 73.5 | 74.0 | 16.15 | 15.63 | 112.0 | 0.283 | 3.070 | 2.243 | 1.469 | 0.173 | 2.965 |
| ss | 71.15 | 17.62 | 77.7 | 78.5 | 15.14 | 15.01 | 106.5 | 0.264 | 3.099 | 2.079 | 1.399 | 0.000 | 2.684 |
| ss_cold | 72.63 | 20.18 | 82.0 | 83.4 | 14.53 | 14.81 | 103.8 | 0.264 | 3.122 | 1.994 | 1.343 | 0.000 | 2.388 |
| ss_hot | 69.23 | 15.23 | 73.0 | 73.4 | 15.81 | 15.22 | 110.0 | 0.271 | 3.062 | 2.201 | 1.475 | 0.047 | 2.698 |
| ff | 72.99 | 18.69 | 78.7 | 79.7 | 15.89 | 15.85 | 110.5 | 0.279 | 3.111 | 2.167 | 1.389 | 0.026 | 2.768 |
| ff_cold | 74.50 | 21.52 | 83.1 | 84.7 | 15.30 | 15.68 | 107.8 | 0.286 | 3.133 | 2.083 | 1.335 | 0.000 | 2.529 |
| ff_hot | 70.75 | 16.10 | 74.0 | 74.6 | 16.52 | 16.06 | 114.2 | 0.275 | 3.073 | 2.290 | 1.463 | 0.166 | 2.948 |
| sf | 73.61 | 17.35 | 77.8 | 78.8 | 14.71 | 14.77 | 105.7 | 0.275 | 3.107 | 2.037 | 1.380 | 0.000 | 2.641 |
| sf_cold | 75.10 | 19.74 | 82.0 | 83.5 | 14.05 | 14.52 | 102.9 | 0.279 | 3.129 | 1.953 | 1.325 | 0.000 | 2.435 |
| sf_hot | 71.18 | 15.06 | 73.3 | 73.8 | 15.39 | 15.04 | 109.4 | 0.268 | 3.066 | 2.159 | 1.454 | 0.002 | 2.719 |
| fs | 73.13 | 18.98 | 78.4 | 79.4 | 16.31 | 16.09 | 111.2 | 0.283 | 3.107 | 2.205 | 1.408 | 0.237 | 2.623 |
| fs_cold | 74.60 | 21.95 | 83.0 | 84.5 | 15.78 | 15.97 | 108.6 | 0.286 | 3.129 | 2.121 | 1.352 | 0.162 | 2.618 |
| fs_hot | 71.08 | 16.28 | 73.6 | 74.1 | 16.93 | 16.25 | 114.8 | 0.290 | 3.073 | 2.327 | 1.484 | 0.366 | 2.974 |
| ss_hot_rclow | 68.93 | 16.80 | 65.4 | 65.2 | 18.28 | 17.26 | 110.1 | 0.271 | 3.062 | 2.201 | 1.475 | 0.042 | 2.841 |
| fs_hot_rclow | 70.72 | 17.89 | 65.7 | 65.7 | 19.54 | 18.40 | 114.9 | 0.286 | 3.073 | 2.327 | 1.484 | 0.377 | 3.075 |
| ss_hot_rchigh | 69.44 | 13.81 | 79.8 | 80.8 | 13.76 | 13.51 | 110.0 | 0.271 | 3.062 | 2.201 | 1.475 | 0.049 | 2.946 |

Worst corner of each held figure, and its margin:

| row | worst | at | margin |
|---|---|---|---|
| gain | 68.93 dB | ss_hot_rclow | +8.9 dB |
| gbw | 13.81 MHz | ss_hot_rchigh | +3.8 MHz |
| phase margin | 65.4 deg | ss_hot_rclow | +10.4 deg |
| slew rise / fall | 13.76 / 13.51 V/us | ss_hot_rchigh | +5.8 / +5.5 V/us |
| supply current | 114.9 uA | fs_hot_rclow | +135 uA |
| swing_low | 0.290 V | fs_hot | +110 mV |
| swing_high | 3.062 V | ss_hot | +162 mV |
| input top | 1.953 V | sf_cold | -247 mV (miss at 10 corners, section 5) |

The swing (DR1) is met at every corner with the window's edges 110 mV and 162 mV beyond the
limits. The open-loop phase margin is worst at ss_hot_rclow as well, at 65.2 deg. The input
range's low edge (cm_low) reads 0 V at the corners where the gain stays within 6 dB down to the
end of the icmr bench's range.

Mismatch (the mc_* rows) is not run by the sizing, which passes `--samples 0`. `signoff run`
runs the 30 samples.

## 4. Predictions against ngspice at tt (the script's step 7; tests/sizing.test holds them to 25 %)

| figure | relations | ngspice | ratio |
|---|---|---|---|
| DC gain, as a ratio | 4916 (73.83 dB) | 4695 (73.43 dB) | 1.047 |
| GBW | 18.49 MHz | 18.14 MHz | 1.019 |
| slew, I5 / Cc against the slower transient edge | 16.33 V/us | 15.41 V/us | 1.060 |
| supply current | 100 uA | 108.4 uA | 0.923 |

The gain is predicted at each device's own VDS (tables at VSD2 = 1.28 V and VDS4 = 0.15 V).
From the 1.65 V tables alone it reads 74.66 dB (ratio 1.15).

tests/sizing.test runs one attempt at tt through the same benches and simulates its figures a
second time in plain decks. The values below are from a run of tests/sizing.test alone in
Magic's interpreter on 2026-12-25.

| figure | bench | second simulation | result |
|---|---|---|---|
| DC gain at OUT 1.65 V | ac, 73.43 dB | dVout/dVinp of a DC sweep with INP a plain source, 73.43 dB | within 10 % |
| DC gain at the low edge, 0.279 V | swing's peak less 6 dB, 67.67 dB | the same sweep at that level, 67.71 dB | within 10 % |
| phase margin, unity-gain frequency | ac, 79.1 deg, 18.14 MHz | INP a plain source at the servo's DC level, 79.1 deg, 18.14 MHz | within 2 deg, 5 % |
| input range's top | icmr, 2.121 V | hand, VDD - VSG1 - Vdsat5 from the tt tables, 2.087 V | within 0.1 V |
| input range's top | icmr, 2.121 V | follower at that input, VSD5 - Vdsat5 = -0.32 mV | within 5 mV |
| tail -10 % level | icmr, 1.394 V | follower at that input, 0.9000 of the tail current at 1.0 V | within 0.01 |
| systematic offset | relations, -0.378 mV | follower at 1.0 V without mismatch, -0.315 mV | within 25 % |

## 5. Attempts

The swing and input-range attempts were run on the former sizes, before the offset study. The
former sizes had the pair at 5/1 x 8, the load at 4/0.5 x 3 and M6 at 4/0.5 x 18, with L6 = L4
and Rb at 15 kohm. The offset attempts that follow changed the pair and the load.

Swing (the principal risk, DR1); each row all 18 corners, worst corner given:

| attempt | change from the former sizes | swing_low | swing_high | gain | why kept or left |
|---|---|---|---|---|---|
| A1 | M6 at gm/Id 13 (4/0.5 x 6), PMOS mirror 4.8/0.6 | 0.413 V fs_hot (miss) | 3.010 V ss_hot | 66.9 dB | M6 near its Vdsat knee at 0.4 V: its gds doubles |
| A2 | M6 at gm/Id 16 (x 18), PMOS mirror 4.8/0.6 | 0.324 V ff_cold | 3.014 V ss_hot | 68.2 dB | met; input top 1.897 V at sf_cold |
| A3 | PMOS mirror at l 1 um (9.6/1) | 0.465 V ff_cold (miss) | 3.006 V ss_hot | 69.9 dB | M7's smaller gds no longer flattens gds6 + gds7 at the low end |
| A4 | PMOS mirror at l 0.5 um (8/0.5) | 0.298 V fs_hot | 3.073 V sf_hot | 67.1 dB | met, as the former sizes, with 5 uA more supply and a shorter tail (more CLM) |
| former | M6 gm/Id 16, PMOS mirror 9.6/0.6 | 0.305 V fs_hot | 3.070 V ss_hot | 67.8 dB | met with the widest margins for the current, kept |

Input range's top (DR10; the THD bench drives 1.2 V +/- 1 V, so the input reaches 2.2 V). The
figure is the input level at which the tail M5 leaves saturation (VSD5 = its model Vdsat). The
attempts read it in the follower with the script's former bench, and the icmr bench reads it
with OUT held at 1.65 V. The former sizes gave 1.947 V at sf_cold either way, and 2.2 V was not
reached at 13 of 18 corners. The adopted sizes give 1.953 V at sf_cold, and miss 2.2 V at 10
corners.

| attempt | change | input top, worst | cost |
|---|---|---|---|
| B1 | pair body on VDD instead of TAIL | 1.912 V sf_cold | none; TAIL kept (+35 mV at the edge, where VSB is small) |
| A2 | PMOS mirror half as wide (4.8/0.6) | 1.897 V sf_cold | |
| former | PMOS mirror 9.6/0.6 (lower Vdsat5) | 1.947 V sf_cold | 3 uA more supply |
| B2 | pair 25 times wider (GBW aimed at 26 MHz: 5/1 x 200, deep weak inversion) | 2.085 V sf_cold | phase margin 36.7 deg at ss_hot_rclow (miss); 1000 um of gate a side |

Analysis: the top is VDD - VSD5,sat - VSG1. At sf_cold the former sizes reach it at 1.947 V,
so VSG1 + VSD5 = 1.35 V there. Widening the pair buys little: in weak inversion VSG1 falls
only n UT ln 10, about 60 to 70 mV, a decade of W/L, and B2 (25 times wider) gained 0.14 V
while losing the phase margin. Lowering Vdsat5 buys less still (former against A2: 50 mV for
a mirror twice as wide). 2.2 V at every corner is out of reach for a PMOS input pair of this
3.3 V device at VDD = 3.3 V. Best figure within the binding rows: 1.961 V (A4) and 1.953 V
(adopted) at sf_cold. The THD bench drives the follower past it at the cold corners, and the
adopted sizes still hold THD under -60 dB there (C4 below). The specification gives the input
range no limit, and icmr_high is printed.

The input level at which the tail current has fallen 10 % from its value at 1.0 V (the second
review, case 3) is 1.325 to 1.484 V: at l 0.6 um the tail's own output conductance takes the 10 %
well before it starves; it is printed for the datasheet.

### Offset under mismatch

The stretch row `offset` holds the follower's input offset (bench `offset`, OUT minus the input
at 1.0 V) within +/-10 mV as mean +/- 3 sigma of 30 samples at tt. The study reads it over 300
samples at tt, since 30 samples leave sigma uncertain by about 13 %. The figure given is
signoff's 3sigma statistic, mean - 3 sigma and mean + 3 sigma. Each run has a folder of its own:

```sh
signoff sim signoff/ota.toml offset --schematic -D schematic=NETLIST --corner tt --samples 300 --out FOLDER
```

On the former sizes the offset read 5.77 mV sigma and -17.14 / +17.49 mV (run `build/study/base`),
a miss.

#### Share of each device group

The kit's mismatch is a threshold term on each transistor, an area term on each MiM unit and a
sheet term on each poly resistor, each divided by sqrt(l w mult). To read one group's share, a
copy of the schematic gives every device outside the group `mult=1e9` with its `m` unchanged, so
their mismatch vanishes while their currents stay. With every device at 1e9, sigma falls to
0.4 uV, and the nominal offset (-0.172 mV), gain (72.158 dB), GBW (19.211 MHz) and phase margin
(87.9 deg) at tt equal the former schematic's.

| group | devices | former sizes, sigma | C2, sigma | C4 (adopted), sigma |
|---|---|---|---|---|
| input pair | M1, M2 | 2.56 mV | 1.15 mV | 1.15 mV |
| load mirror | M3, M4 | 4.94 mV | 1.61 mV | 1.35 mV |
| load cascodes | M11, M12 | 0.252 mV | 0.062 mV | 0.172 mV |
| PMOS mirror | M5, M7, M8, M9 | 0.024 mV | 0.024 mV | 0.023 mV |
| second stage | M6 | 0.009 mV | 0.008 mV | 0.008 mV |
| bias | M10, Rb, Rz | 0.001 mV | 0.0005 mV | 0.001 mV |
| Cc | | under 0.001 mV | under 0.001 mV | under 0.001 mV |
| root sum of squares | | 5.57 mV | 1.98 mV | 1.78 mV |
| all devices at once | | 5.77 mV | 2.07 mV | 1.86 mV |

Runs: `build/study/split/GROUP` (former), `build/study/a2/split/GROUP` (C2) and
`build/study/c4/split/GROUP` (C4), against `build/study/base`, `build/study/a2/offset300` and
`build/study/c4/offset300`. The group offsets of each sample add up to that sample's offset
within 0.10 mV rms (former), 0.03 mV rms (C2) and 0.06 mV rms (C4), so the split is additive
sample by sample. The root sum of squares falls 3.5 %, 4.3 % and 4.3 % short of the total
because the pair's and the load's draws over these 300 seeds have a sample correlation of about
0.09, within 1.6 standard errors of zero.

The load mirror made 73 % of the former variance, with 6 um2 of gate a side at gm/Id 16. Its
threshold mismatch reaches the input multiplied by gm3 / gm1, so its share goes as
(gm3/Id) / sqrt(W L). In strong inversion gm3 grows as sqrt(W / L), so the share falls with the
length and not with the width. The pair works in weak inversion (gm/Id 13.9), where its share
falls as 1 / sqrt(W L). At the gm1 that the GBW asks, a 2 um pair needs 20 fingers of 5 um.
C4's load, twice C2's width at gm/Id 14.0 in place of 11.1, is in moderate inversion. Its
share falls from 1.61 to 1.35 mV, where (gm3/Id) / sqrt(W L) gives 0.89 of C2's. The
cascodes' share rises from 0.062 to 0.172 mV, since M4 at VDS4 = 0.15 V sits nearer its knee and
turns more of their threshold mismatch into current.

#### Relations

The relations tied M6's length and width to the load's (L6 = L4) and drew M4 from the
systematic-offset condition, (W6/L6)/(W4/L4) = 2 I7 / I5. With the cascoded load that tie is not
needed, since O1 no longer sets M4's drain. The targets now give the load its own length,
width and gm/Id (`l_load`, `w_load`, `gmid_load`), and M6 its own length and width (`l_out`,
`w_out`). M6 keeps gm/Id 16, and its fingers are now rounded up on their own, to 15, where the
former rule rounded them to a multiple of 6 so that M4 came out whole (18). A new relation line
gives the systematic offset from the step between D1 and O1 (section 1), and M12's saturation is
read at O1 = VGS6. Run with the former targets, the new relations give the former sizes with M6
at 15 fingers (C0 below).

For C4 the target `gmid_out` rises to 16.3, which gives M6 18 fingers (16.35 drawn). At 0.5 um
M6's gm/Id changes little with its width here, so 16 gives 15 fingers and any value from 16.26
to 16.35 gives 18. gm6 and Rz are taken at the aimed 16.3, as they were at 16. The M1
saturation line is read at the open-loop benches' input, 1.0 V, at tt. The follower's bottom,
0.2 V, is tightest at fs_hot, which the tt tables cannot show, so the THD bench reads it.

#### Attempts

Each attempt ran as `make sizing` does, with its own sizes file and folder
(`tclsh ota/sizing.tcl -set ... -sizes build/study/aN/sizes.tcl -dir build/study/aN -jobs 8`),
so every binding row was read at the 18 corners through the signoff benches. The offset (300
samples at tt) and the noise and THD benches (18 corners) ran on each attempt's schematic in
`build/study/aN/offset300`, `build/study/aN/corners` and `build/study/aN/thd`. C4 ran in
`build/study/c4`, with THD, noise, PSRR, CMRR and the offset without mismatch at the 18 corners
in `build/study/c4/corners`. The former sizes ran through the same benches in
`build/study/base/corners`. The targets set are changes from the former targets, and
`ota/targets.tcl` now holds C4's.

| attempt | targets set | M1, M2 | M3, M4 | M6 | Rb | gate added | offset sigma | offset figure | noise at 10 kHz |
|---|---|---|---|---|---|---|---|---|---|
| former | | 5/1 x 8 | 4/0.5 x 3 | 4/0.5 x 18 | 15 kohm | | 5.77 mV | -17.14 / +17.49 mV, miss | 214.6 to 244.2 nV/rtHz, miss |
| C0 | none, the new relations | 5/1 x 8 | 4/0.5 x 3 | 4/0.5 x 15 | 15 kohm | -6 um2 | 5.77 mV | -17.06 / +17.56 mV, miss | 214.6 to 244.2 nV/rtHz, miss |
| C1 | `l_load=2 gmid_load=10 vds_load=0.25` | 5/1 x 8 | 4/2 x 4 | 4/0.5 x 15 | 25 kohm | +46 um2 | 3.10 mV | -9.76 / +8.87 mV | 55.5 to 65.1 nV/rtHz |
| C2 | as C1, and `l_pair=2` | 5/2 x 20 | 4/2 x 4 | 4/0.5 x 15 | 25 kohm | +366 um2 | 2.07 mV | -6.60 / +5.80 mV | 53.6 to 60.3 nV/rtHz |
| C3 | as C2, and `l_load=3` | 5/2 x 20 | 4/3 x 5 | 4/0.5 x 15 | 25 kohm | +422 um2 | 1.65 mV | -5.49 / +4.43 mV | 37.6 to 43.2 nV/rtHz |
| C4, adopted | `l_pair=2 l_load=2 gmid_load=14 gmid_out=16.3` | 5/2 x 20 | 4/2 x 8 | 4/0.5 x 18 | 15 kohm | +436 um2 | 1.86 mV | -5.79 / +5.37 mV | 45.4 to 50.2 nV/rtHz |

The former sizes hold 234 um2 of transistor gate. The target vds_load rises to 0.25 V with the
load's lower gm/Id, so that M4 keeps 0.12 V above its Vdsat, and Rb's segments grow from 15.19
to 26.06 um. C4 keeps vds_load at 0.15 V, since its load at gm/Id 14 has a Vdsat of 0.097 V
(0.053 V of margin at tt), and Rb stays at 15.19 um.

Worst corner of each binding row, and of THD:

| attempt | gain | GBW | phase margin | SR+ / SR- | Idd | swing_low | swing_high | THD |
|---|---|---|---|---|---|---|---|---|
| former | 67.78 dB fs_hot_rclow | 13.89 MHz | 78.6 deg ss_hot_rclow | 13.14 / 14.93 V/us | 114.9 uA | 0.305 V fs_hot | 3.070 V | -62.56 dB sf_cold |
| C0 | 67.67 dB fs_hot_rclow | 13.90 MHz | 78.4 deg ss_hot_rclow | 13.18 / 14.97 V/us | 114.9 uA | 0.320 V fs_hot | 3.070 V | -62.10 dB fs_hot |
| C1 | 68.13 dB fs_hot_rclow | 13.76 MHz | 72.3 deg ss_hot_rclow | 13.29 / 14.85 V/us | 114.7 uA | 0.324 V fs_hot | 3.070 V | -46.79 dB fs_hot_rclow, miss |
| C2 | 69.53 dB ss_hot_rclow | 13.72 MHz | 67.1 deg ss_hot_rclow | 13.73 / 13.67 V/us | 114.6 uA | 0.305 V fs_hot | 3.062 V | -50.04 dB fs_hot_rclow, miss |
| C3 | 69.41 dB ss_hot_rclow | 13.36 MHz | 61.5 deg ss_hot_rclow | 13.71 / 13.36 V/us | 114.6 uA | 0.301 V fs_hot | 3.062 V | -43.95 dB fs_hot_rclow, miss |
| C4, adopted | 68.93 dB ss_hot_rclow | 13.42 MHz | 62.2 deg ss_hot_rclow | 13.66 / 13.32 V/us | 114.9 uA | 0.290 V fs_hot | 3.062 V | -66.79 dB sf_cold |

GBW and both slew rates are worst at ss_hot_rchigh, the supply current at fs_hot_rclow and
swing_high at ss_hot, in every attempt. Every attempt holds every binding row at every corner.

The systematic offset, the offset bench without mismatch, reads -0.11 to -0.36 mV over the 18
corners on the former sizes, -0.06 to -0.22 mV for C0, -0.16 to -1.27 mV for C1, -0.14 to
-0.99 mV for C2 (-0.52 mV at tt), -0.21 to -1.14 mV for C3 and -0.75 to +0.03 mV for C4
(-0.31 mV at tt).

C2 was adopted first. It meets the offset row with 3.4 mV to spare and the noise row at every
corner, and keeps the phase margin 12.1 deg above its limit. C1 meets the offset row by 0.24 mV
only. C3 reads a lower offset and noise, but leaves the phase margin 6.5 deg above its limit
before any layout parasitic. Over the 30 samples of `signoff run signoff/ota.toml`, C2 read
-5.03 / +4.66 mV.

The noise at 10 kHz falls from 214.6 to 244.2 nV/rtHz to 53.6 to 60.3 nV/rtHz, and meets the
noise row at every corner. At 1 MHz it falls from 34.3 to 19.4 nV/rtHz at tt. The load's
flicker noise made most of the former figure, and C1, which changes only the load against C0,
already reads 55.5 to 65.1 nV/rtHz.

C2 misses the THD stretch row at fs_hot (-51.59 dB) and fs_hot_rclow (-50.04 dB),
where the former sizes read -73.22 and -81.18 dB. The loss is at the bottom of the follower's
swing, where the THD bench drives the input to 0.2 V. There TAIL sits at 1.06 V at fs_hot, and
D1, at VGS3, has risen from 0.886 V to 0.952 V with the longer load at a lower gm/Id, so M1's
VSD falls to 0.110 V, under its Vdsat of 0.150 V. The follower's error at 0.2 V grows from
+0.5 mV to -10.4 mV. M6 at 15 fingers lifts O1 by 16 mV. With the former pair that alone puts
M2's VSD under its Vdsat and takes THD at fs_hot to -62.10 dB (C0). The operating points at
0.2 V are from plain ngspice decks at fs_hot in `build/study/thd_dc`.

C4 keeps D1 and O1 low. Its load at gm/Id 14 takes 8 fingers of 4/2 um, and M6 at gm/Id 16.3
takes 18 fingers. At fs_hot with the input at 0.2 V, D1 sits at 0.879 V and O1 at 0.890 V, so
M1 and M2 keep a VSD of 0.181 V and 0.170 V against a Vdsat of 0.142 V, and the follower's error
is +0.68 mV (`build/study/c4/thd_dc`). THD reads -74.00 dB at fs_hot and -78.67 dB at
fs_hot_rclow, and is worst at sf_cold, -66.79 dB, where the input passes the top of the input
range. A copy of C4 with M6 at 15 fingers and C2's Rz reads -65.58 dB at fs_hot, so the three
fingers gain 8.4 dB there (`build/study/c4/parasitic/c4_m6_15_thd`). C4 gives the sizes of the
earlier hand-edited probe (`build/study/probe/q3_*`) except Rz, whose segments are 1.82 um in
place of 1.87 since gm6 is taken at gm/Id 16.3. Its phase margin reads 62.2 deg at
ss_hot_rclow, where the probe read 62.4 deg.

C2 against C4, the worst corner of each row and its margin:

| row | C2 | C4 |
|---|---|---|
| gain | 69.53 dB, ss_hot_rclow, +9.5 dB | 68.93 dB, ss_hot_rclow, +8.9 dB |
| GBW | 13.72 MHz, ss_hot_rchigh, +3.7 MHz | 13.42 MHz, ss_hot_rchigh, +3.4 MHz |
| phase margin | 67.1 deg, ss_hot_rclow, +12.1 deg | 62.2 deg, ss_hot_rclow, +7.2 deg |
| slew rise / fall | 13.73 / 13.67 V/us, ss_hot_rchigh, +5.7 / +5.7 V/us | 13.66 / 13.32 V/us, ss_hot_rchigh, +5.7 / +5.3 V/us |
| supply current | 114.6 uA, fs_hot_rclow, +135 uA | 114.9 uA, fs_hot_rclow, +135 uA |
| swing_low | 0.305 V, fs_hot, +95 mV | 0.290 V, fs_hot, +110 mV |
| swing_high | 3.062 V, ss_hot, +162 mV | 3.062 V, ss_hot, +162 mV |
| offset, 300 samples at tt | -6.60 / +5.80 mV, +3.4 mV | -5.79 / +5.37 mV, +4.2 mV |
| THD | -50.04 dB, fs_hot_rclow, -10.0 dB (miss at 2 corners) | -66.79 dB, sf_cold, +6.8 dB |
| PSRR | 85.31 dB, ss_hot_rchigh, +35.3 dB | 92.32 dB, ss_cold, +42.3 dB |
| noise at 10 kHz | 60.29 nV/rtHz, ss_hot_rchigh, +39.7 nV/rtHz | 50.16 nV/rtHz, ss_hot_rchigh, +49.8 nV/rtHz |
| CMRR, printed | 66.86 dB, ff_hot | 68.74 dB, ff_hot |
| transistor gate | 600 um2 | 670 um2 |
| poly body of Rb and Rz | 158 um2 | 96 um2 |

C2's PSRR and CMRR ran on its schematic as now written, with Cc's `mult` in place of `mf`, in
`build/study/c2x/corners`. Its THD, noise and offset there equal those of `build/study/a2`. The
drawn devices, Cc's 576 um2 included, total 1333 um2 for C2 and 1342 um2 for C4. The layout
of C4 takes 7434 um2 ("Layout of hp_ota").

C4 loses 4.9 deg of phase margin at ss_hot_rclow against C2. The loss comes from the load,
whose 8 fingers double the gate capacitance at D1 and lower the mirror's pole. M6 and Rz move
the margin by under 0.1 deg. A copy of C2 with C4's M6 and Rz reads 67.15 deg, and a copy of C4
with C2's reads 62.21 deg. The layout adds capacitance at O1 and OUT, and the loop bench was
run at ss_hot_rclow with such capacitors added inside the cell (`build/study/c4/parasitic`):

| added at O1 / OUT | C2 | C4 |
|---|---|---|
| none | 67.1 deg | 62.2 deg |
| 25 fF / 100 fF | 66.1 deg | 61.3 deg |
| 50 fF / 100 fF | 65.6 deg | 60.8 deg |
| 100 fF / 200 fF | 64.1 deg | 59.4 deg |

C4 is adopted. It holds every binding row at every corner with the phase margin 62.2 deg at its
worst corner, above the 60 deg aimed at, and meets the four stretch rows offset, THD, PSRR and
noise, each with a wider margin than C2. It costs 4.9 deg of phase margin, 0.3 MHz of GBW and
70 um2 of gate. Check the phase margin first on the extracted layout. 100 fF at O1 with
200 fF at OUT takes it under 60 deg, still 4.4 deg above its limit. Over the 30 samples
of `signoff run signoff/ota.toml`, C4 reads -4.44 / +4.30 mV, and its least phase margin by
probe is 71.1 deg at tt. On the extracted layout the phase margin reads 57.88 deg at
ss_hot_rclow ("Layout of hp_ota").

### Nulling zero

The nulling zero was then moved below the second pole for the phase margin under mismatch at
ss_hot_rclow. The target `rz_zero` went from 1 to 0.7, and Rz from 2.69 to 3.41 kohm, with
segments of 2.6 um in place of 1.82. The attempts R1 to R3 and the choice of R1 are in "Layout
of hp_ota", section "Phase margin under mismatch". Sections 2 to 4 and the 300 samples below
are of these sizes, C4 with the new Rz.

### Mismatch over 300 samples

Run: `make mc N=300` on 2026-12-25, on an 8-core machine with signoff 1.6c, on the adopted
sizes with Rz at 3.41 kohm. It runs every bench with a mismatch row over 300 fixed-seed samples
at tt on the extracted layouts: the OTA's ac, loop, slew, supply, swing and offset, and the
primitives' mirror and pair benches on their cells. An earlier run on the schematic of the
former Rz read 12.45 V/us at the least for the rising slew, where the extracted OTA's TAIL
capacitance takes part of it ("Layout of hp_ota", section "Post-layout margins").

| row | limit | 300 samples at tt |
|---|---|---|
| mc_gain | at least 60 dB | 72.93 to 73.71 dB |
| mc_gbw | at least 10 MHz | 14.40 to 20.68 MHz |
| mc_phase_margin | at least 55 deg | 71.16 to 76.96 deg |
| mc_slew_rise | at least 8 V/us | 10.57 to 16.51 V/us |
| mc_slew_fall | at least 8 V/us | 13.82 to 21.17 V/us |
| mc_supply_current | at most 250 uA | 92.9 to 125.6 uA |
| mc_swing_low | at most 0.4 V | 0.271 to 0.290 V |
| mc_swing_high | at least 2.9 V | 3.096 to 3.118 V |
| offset, mean +/- 3 sigma | +/-10 mV | -5.73 to +5.51 mV (sigma 1.87 mV) |
| hp_pair_p100 offset, mean +/- 3 sigma | printed | -3.92 to +4.03 mV (sigma 1.32 mV) |
| hp_pair_p40 offset, mean +/- 3 sigma | printed | -8.22 to +8.43 mV (sigma 2.78 mV) |
| hp_mirror_n11 ratio error, mean +/- 3 sigma | printed | -7.25 to +7.14 % (sigma 2.40 %) |

Every OTA sample holds every binding row. tests/ota_offset.test holds the OTA's 300-sample
offset sigma to a hand value within 25 %: the pair's and the load's threshold mismatch, with
the Pelgrom slopes of hp_pair_p40 and hp_mirror_n11 from their own 300-sample runs and the
load weighted by gm3 / gm1, give 1.83 mV (pair 1.24 mV, load 1.34 mV). The test holds them to
the sigma of its own 300 samples of the schematic, 1.86 mV with the former Rz.

## 6. What was not run

- Mismatch: 30 samples in `signoff run`, 300 in `make mc N=300`, neither in the sizing.
- The extracted layout: the sizing runs on the schematic. The extracted figures are in "Layout
  of hp_ota".
