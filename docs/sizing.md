# Sizing of hp_ota, the two-stage Miller OTA

Run: `make sizing` (`tclsh ota/sizing.tcl -jobs 8`), 2026-12-25, ngspice 45, sky130A under
/opt/pdk, on the schematic `build/spice/hp_ota.spice` written from `ota/sizes.tcl`. Every
figure below is from that run unless a row names another; the attempts are the same script
with `-set KEY=VALUE` on a target (and `-sizes`/`-dir` so that ota/sizes.tcl stays the
adopted one), each over all 18 corners of the specification. Wall time 46 s on 8 cores.

## 1. Circuit

The two-stage Miller OTA of "Design of Operational Transconductance Amplifier Using 0.35 um
Technology" (Soni and Dhavse, 2011), section III, with a cascoded first-stage load and its
bias branch:

| device | role | size (w/l um x fingers) |
|---|---|---|
| M1, M2 | PMOS input pair, body on TAIL; INN on the diode side (M1), INP drives M6 (M2) | 5/1 x 8 each |
| M3, M4 | NMOS mirror load, M3's gate on D1 | 4/0.5 x 3 each |
| M11, M12 | load cascodes, gates on VB | 4/1 x 4 each |
| M8 : M5 : M7 | PMOS mirror of Ibias: diode, tail (I5 = 20 uA), second-stage source (I7 = 60 uA) | 9.6/0.6 x 1 : 2 : 6 |
| M9, M10, Rb | cascode bias: M9 (9.6/0.6 x 1) sources Ibias into Rb and the diode M10 (4/1 x 4, M11's current density), VB = VGS10 + Ibias Rb | Rb 15 kohm, 4 x res_high_po_1p41 l 15.19 |
| M6 | second stage, no cascode on M7 | 4/0.5 x 18 |
| Rz, Cc | nulling resistor and Miller capacitor, O1 to OUT, Cc's top plate on Rz | Rz 2.74 kohm, 4 x res_high_po_1p41 l 1.87; Cc 1.225 pF, 16 x cap_mim_m3_1 6 x 6 um |

Why the cascoded load and a short second stage: the output window is set by the second
stage's output conductance, gds6 + gds7, against its own minimum. A long M6 and M7 give the gain
but a conductance that rises steeply toward either rail ("Design review of the plan", finding DR1 and its probe: 4.4 to
6.5 dB down at 0.4 and 2.9 V with 1 um); short ones (M6 at 0.5 um, M7 at 0.6 um) keep it flat
and give about 25 dB (A2 = 24.9 at tt). The first stage carries the rest: the cascodes lift the load's output
resistance far above the pair's, so A1 is about gm2 / gds2 (163, 44 dB at tt), independent of OUT. VDS of
M3 and M4 is Ibias Rb = 0.15 V at every corner, since M10 tracks M11 (same density).
The systematic-offset condition holds with L6 = L4: (W6/L6)/(W4/L4) = 6 = 2 I7/I5.

## 2. Relations at tt (the script's step 1)

| relation | value | limit | margin | formula |
|---|---|---|---|---|
| gm1 | 138.5 uS | | | 2 pi GBW Cc, GBW aimed at 18 MHz |
| gm6 | 960 uS | 497.6 uS | +462 uS | gm6 >= 2.2 gm1 CL / Cc |
| offset ratio | 6 | 6 | 0 | (W6/L6)/(W4/L4) = 2 I7 / I5, L6 = L4 |
| M1 saturation | VSD1 1.29 V | Vdsat1 0.105 V | +1.18 V | at the lowest input level, 1.0 V |
| M5 saturation | VSD5 0.015 V | Vdsat5 0.131 V | -0.115 V | at the highest bench input, 2.2 V: see section 5 |
| M6 saturation | 0.4 V | Vdsat6 0.059 V | +0.341 V | at the lowest output (ss 0.061 V, ff 0.058 V) |
| M7 saturation | 0.4 V | Vdsat7 0.131 V | +0.269 V | at the highest output (ss 0.134 V, ff 0.127 V) |
| M4 saturation | 0.15 V | Vdsat4 0.059 V | +0.091 V | VDS4 = Ibias Rb |
| M12 saturation | 0.648 V | 0.094 V | +0.553 V | VDS12 = VGS3 - VDS4 |
| slew | 16.3 V/us | 12 V/us aimed | | I5 / Cc |
| output slew | 18.6 V/us | 12 V/us aimed | | I7 / (CL + Cc) |
| supply | 100 uA, 330 uW | 250 uA | +150 uA | VDD (Ibias + I5 + I7 + I9) |
| Rz | 2.74 kohm | | | (1/gm6)(1 + CL/Cc): the zero on the second pole |

## 3. Figures at 18 corners (the specification's binding rows, on the schematic)

Limits: gain >= 60 dB, GBW >= 10 MHz, phase margin >= 55 deg, slew >= 8 V/us each way,
supply <= 250 uA, swing_low <= 0.4 V, swing_high >= 2.9 V. Gain at 1 mHz with OUT held at
1.65 V by the bench servo on INP (INN at 1.0 V); phase margin is 180 deg plus the unwrapped
phase at the first 0 dB crossing of the open loop, swept to 10 GHz; slew is 10 to 90 % of the
0.5 V to 1.5 V step in the follower; supply in the follower at 1.65 V. The swing edges come
from `ota/window.tcl` (scan of 27 levels, 0.1 to 3.2 V, bisection to 5 mV).

| corner | gain dB | GBW MHz | PM deg | SR+ V/us | SR- V/us | Idd uA | swing_low V | swing_high V | input top V | tail -10 % V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 72.16 | 19.21 | 87.9 | 14.69 | 16.94 | 108.4 | 0.290 | 3.107 | 2.121 | 1.394 |
| tt_cold | 74.59 | 22.33 | 92.3 | 14.04 | 16.09 | 105.7 | 0.294 | 3.129 | 2.036 | 1.338 |
| tt_hot | 68.91 | 16.02 | 83.8 | 15.36 | 17.55 | 112.0 | 0.294 | 3.073 | 2.248 | 1.470 |
| ss | 72.71 | 18.67 | 87.4 | 14.38 | 16.56 | 106.4 | 0.290 | 3.103 | 2.071 | 1.398 |
| ss_cold | 75.09 | 21.63 | 91.7 | 13.72 | 15.71 | 103.7 | 0.290 | 3.125 | 1.987 | 1.341 |
| ss_hot | 69.55 | 15.63 | 83.4 | 15.06 | 17.19 | 110.0 | 0.298 | 3.070 | 2.198 | 1.475 |
| ff | 71.54 | 19.78 | 88.4 | 15.03 | 17.28 | 110.5 | 0.294 | 3.111 | 2.170 | 1.390 |
| ff_cold | 74.04 | 23.17 | 92.9 | 14.38 | 16.56 | 107.8 | 0.301 | 3.133 | 2.084 | 1.335 |
| ff_hot | 68.17 | 16.47 | 84.2 | 15.70 | 17.98 | 114.3 | 0.290 | 3.077 | 2.298 | 1.465 |
| sf | 72.87 | 18.46 | 87.5 | 14.02 | 16.27 | 105.7 | 0.283 | 3.107 | 2.032 | 1.379 |
| sf_cold | 75.33 | 21.36 | 91.7 | 13.31 | 15.36 | 102.8 | 0.286 | 3.129 | 1.947 | 1.324 |
| sf_hot | 69.36 | 15.48 | 83.5 | 14.72 | 16.88 | 109.4 | 0.279 | 3.070 | 2.159 | 1.454 |
| fs | 71.15 | 19.96 | 88.4 | 15.40 | 17.59 | 111.2 | 0.298 | 3.111 | 2.209 | 1.409 |
| fs_cold | 73.61 | 23.42 | 92.9 | 14.80 | 16.90 | 108.7 | 0.301 | 3.129 | 2.124 | 1.352 |
| fs_hot | 67.93 | 16.61 | 84.1 | 16.04 | 18.23 | 114.9 | 0.305 | 3.077 | 2.336 | 1.486 |
| ss_hot_rclow | 69.35 | 17.70 | 77.9 | 17.32 | 19.91 | 110.1 | 0.298 | 3.070 | 2.198 | 1.475 |
| fs_hot_rclow | 67.78 | 18.78 | 78.4 | 18.44 | 21.16 | 114.9 | 0.305 | 3.077 | 2.336 | 1.486 |
| ss_hot_rchigh | 69.67 | 13.89 | 88.3 | 13.13 | 14.84 | 110.0 | 0.301 | 3.070 | 2.198 | 1.475 |

Worst corner of each binding figure, and its margin:

| row | worst | at | margin |
|---|---|---|---|
| gain | 67.78 dB | fs_hot_rclow | +7.8 dB |
| gbw | 13.89 MHz | ss_hot_rchigh | +3.9 MHz |
| phase margin | 77.9 deg | ss_hot_rclow | +22.9 deg |
| slew rise / fall | 13.13 / 14.84 V/us | ss_hot_rchigh | +5.1 / +6.8 V/us |
| supply current | 114.9 uA | fs_hot_rclow | +135 uA |
| swing_low | 0.305 V | fs_hot | +95 mV |
| swing_high | 3.070 V | ss_hot | +170 mV |

The swing (DR1) is met at every corner with the window's edges 95 mV and 170 mV beyond the
limits. Mismatch (the mc_* rows) is not run by the sizing step; it runs with the OTA's benches.

## 4. Predictions against ngspice at tt (the script's step 7; tests/sizing.test holds them to 25 %)

| figure | relations | ngspice | ratio |
|---|---|---|---|
| DC gain, as a ratio | 4343 (72.76 dB) | 4054 (72.16 dB) | 1.071 |
| GBW | 19.77 MHz | 19.21 MHz | 1.029 |
| slew, I5 / Cc against the slower transient edge | 16.33 V/us | 14.69 V/us | 1.112 |
| supply current | 100 uA | 108.4 uA | 0.923 |

The gain is predicted at each device's own VDS (tables at VSD2 = 1.29 V and VDS4 = 0.15 V):
from the 1.65 V tables alone it read 74.73 dB (ratio 1.34), which the 25 % test would refuse.

Second simulations of the script's own figures (tests/sizing.test, at tt):

| figure | script | second simulation | result |
|---|---|---|---|
| DC gain at OUT 1.65 V / at the low edge 0.290 V | 72.16 / 66.47 dB (servo, AC at 1 mHz) | dVout/dVinp of a DC sweep, no servo: 72.16 / 66.47 dB | within 10 % |
| phase margin, unity-gain frequency | 87.9 deg, 19.21 MHz | INP a plain source at the servo's DC level: 87.9 deg, 19.21 MHz | within 2 deg, 5 % |
| input range's top (tail saturation edge) | 2.121 V | hand: VDD - VSG1 - Vdsat5 from the tt tables, 2.085 V | within 0.1 V |
| tail -10 % level | 1.394 V | operating point there: 0.9000 of the tail current at 1.0 V | within 0.01 |

## 5. Attempts

Swing (the principal risk, DR1); each row all 18 corners, worst corner given:

| attempt | change from the adopted sizes | swing_low | swing_high | gain | why kept or left |
|---|---|---|---|---|---|
| A1 | M6 at gm/Id 13 (4/0.5 x 6), PMOS mirror 4.8/0.6 | 0.413 V fs_hot (miss) | 3.010 V ss_hot | 66.9 dB | M6 near its Vdsat knee at 0.4 V: its gds doubles |
| A2 | M6 at gm/Id 16 (x 18), PMOS mirror 4.8/0.6 | 0.324 V ff_cold | 3.014 V ss_hot | 68.2 dB | met; input top 1.897 V at sf_cold |
| A3 | PMOS mirror at l 1 um (9.6/1) | 0.465 V ff_cold (miss) | 3.006 V ss_hot | 69.9 dB | M7's smaller gds no longer flattens gds6 + gds7 at the low end |
| A4 | PMOS mirror at l 0.5 um (8/0.5) | 0.298 V fs_hot | 3.073 V sf_hot | 67.1 dB | met, as adopted, with 5 uA more supply and a shorter tail (more CLM) |
| adopted | M6 gm/Id 16, PMOS mirror 9.6/0.6 | 0.305 V fs_hot | 3.070 V ss_hot | 67.8 dB | met with the widest margins for the current |

Input range's top (DR10; the THD bench drives 1.2 V +/- 1 V, so the input reaches 2.2 V). The
figure is the input level at which the tail M5 leaves saturation (VSD5 = its model Vdsat) in
the follower; 2.2 V is not reached at 13 of 18 corners:

| attempt | change | input top, worst | cost |
|---|---|---|---|
| B1 | pair body on VDD instead of TAIL | 1.912 V sf_cold | none; TAIL kept (+35 mV at the edge, where VSB is small) |
| A2 | PMOS mirror half as wide (4.8/0.6) | 1.897 V sf_cold | |
| adopted | PMOS mirror 9.6/0.6 (lower Vdsat5) | 1.947 V sf_cold | 3 uA more supply |
| B2 | pair 25 times wider (GBW aimed at 26 MHz: 5/1 x 200, deep weak inversion) | 2.085 V sf_cold | phase margin 36.7 deg at ss_hot_rclow (miss); 1000 um of gate a side |

Analysis: the top is VDD - VSD5,sat - VSG1. At sf_cold the adopted sizes reach it at 1.947 V,
so VSG1 + VSD5 = 1.35 V there. Widening the pair buys little: in weak inversion VSG1 falls
only n UT ln 10, about 60 to 70 mV, a decade of W/L, and B2 (25 times wider) gained 0.14 V
while losing the phase margin. Lowering Vdsat5 buys less still (adopted against A2: 50 mV for
a mirror twice as wide). 2.2 V at every corner is out of reach for a PMOS input pair of this
3.3 V device at VDD = 3.3 V. Best figure within the binding rows: 1.961 V (A4) and 1.947 V
(adopted) at sf_cold; the THD bench will drive the follower past it at the cold corners.
Held open in signoff/pending (stretch rows thd and
icmr_high), with this figure.

The input level at which the tail current has fallen 10 % from its value at 1.0 V (the second
review, case 3) is 1.32 to 1.49 V: at l 0.6 um the tail's own output conductance takes the 10 %
well before it starves; it is printed for the datasheet.

## 6. What was not run

- Mismatch (30 samples) and the loop-probe phase margin: with the OTA's benches, not here.
- The extracted layout: the layout is not drawn yet.
