<!-- written by make datasheet (views/datasheet.py); renew with make datasheet and copy build/datasheet into docs -->
# hp_ota datasheet

hp_ota is a two-stage Miller OTA in SKY130's 3.3 V devices: a PMOS input pair with a cascoded
NMOS mirror load, an NMOS common-source second stage, and Miller compensation with a nulling
resistor, laid out from the hyaprim primitives. It drives a load of up to 2 pF and keeps its
open-loop gain within 6 dB of its peak from 0.29 V to 3.062 V of output at every corner.

Run: signoff 1.6c, signoff/ota.toml, inputs 7dccd1f21148aca4, 2026-12-26.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | inout | 3.3 V supply |
| VSS | inout | ground |
| INP | in | non-inverting input |
| INN | in | inverting input |
| OUT | out | output, for a load up to 2 pF |
| IBIAS | in | bias input, which sinks the 10 uA reference current to VSS |

The block needs 3.3 V between VDD and VSS and a reference current of 10 uA sunk from IBIAS to
VSS. Every figure below is that of the extracted layout with these and 2 pF on OUT, but for the
schematic's columns of the post-layout margins.

## Specification

Each row of the specification's limits, at its 18 corners or over 30 mismatch samples at tt.
The margin is that of the worst value. The open-loop rows hold INN at 1.0 V and OUT at 1.65 V,
the slew rows step the follower's input from 0.5 to 1.5 V, and the THD row swings the follower
from 0.2 to 2.2 V, 1 V round 1.2 V. At a higher input level the GBW and the slew rate are lower,
and with the 2 Vpp signal centred at 1.5 V or higher the follower's input passes the top of its
range and the THD fails the row.

| row | limit | typical | worst | at | margin | spread under mismatch |
|---|---|---|---|---|---|---|
| gain | at least 60 dB | 73.45 dB | 68.96 dB | ss_hot_rclow | 8.959 dB |  |
| gbw | at least 10 MHz | 17.44 MHz | 13.33 MHz | ss_hot_rchigh | 3.328 MHz |  |
| phase_margin | at least 55 deg | 74.43 deg | 60.92 deg | ss_hot_rclow | 5.917 deg |  |
| slew_rise | at least 8 V/us | 13.36 V/us | 12.09 V/us | sf_cold | 4.093 V/us |  |
| slew_fall | at least 8 V/us | 17.4 V/us | 14.89 V/us | ss_hot_rchigh | 6.886 V/us |  |
| supply_current | at most 250 uA | 108.5 uA | 115 uA | fs_hot_rclow | 135 uA |  |
| swing_low | at most 0.4 V | 0.2788 V | 0.29 V | ff_cold | 0.11 V |  |
| swing_high | at least 2.9 V | 3.107 V | 3.062 V | ss_hot | 0.1621 V |  |
| mc_gain | at least 60 dB | 73.4 dB | 73.09 dB | tt sample 15 | 13.09 dB | 73.09 to 73.61 dB, sigma 0.1276 dB |
| mc_gbw | at least 10 MHz | 17.38 MHz | 15.38 MHz | tt sample 8 | 5.383 MHz | 15.38 to 20.68 MHz, sigma 1.049 MHz |
| mc_phase_margin | at least 55 deg | 74.1 deg | 72.28 deg | tt sample 15 | 17.28 deg | 72.28 to 76.7 deg, sigma 1.073 deg |
| mc_slew_rise | at least 8 V/us | 13.38 V/us | 11.34 V/us | tt sample 8 | 3.343 V/us | 11.34 to 16.51 V/us, sigma 0.9903 V/us |
| mc_slew_fall | at least 8 V/us | 17.37 V/us | 15 V/us | tt sample 8 | 6.998 V/us | 15 to 21.17 V/us, sigma 1.219 V/us |
| mc_supply_current | at most 250 uA | 107.6 uA | 124.1 uA | tt sample 11 | 125.9 uA | 99.08 to 124.1 uA, sigma 5.892 uA |
| mc_swing_low | at most 0.4 V | 0.2793 V | 0.29 V | tt sample 11 | 0.11 V | 0.2714 to 0.29 V, sigma 0.004381 V |
| mc_swing_high | at least 2.9 V | 3.108 V | 3.099 V | tt sample 11 | 0.1994 V | 3.099 to 3.114 V, sigma 0.003809 V |
| offset (stretch) | -10 to 10 mV | -0.3377 mV | -5.033 mV | tt, 3sigma of 30 samples | 4.967 mV | -2.761 to 2.722 mV, sigma 1.539 mV |
| thd (stretch) | at most -60 dB | -82.31 dB | -67.18 dB | sf_cold | 7.177 dB |  |
| psrr (stretch) | at least 50 dB | 99.74 dB | 92.44 dB | ss_cold | 42.44 dB |  |
| noise (stretch) | at most 100 nV/rtHz | 47.11 nV/rtHz | 50.11 nV/rtHz | ss_hot_rchigh | 49.89 nV/rtHz |  |
| settling_1pct (stretch) | no limit | 89.27 ns | 69.1 to 101.2 ns | fs_hot_rclow, ss_hot_rchigh |  |  |
| icmr_low (stretch) | no limit | 0.03984 V | 0 to 0.3773 V | tt_cold, fs_hot_rclow |  |  |
| icmr_high (stretch) | no limit | 2.705 V | 2.248 to 2.916 V | ss_cold, fs_hot_rclow |  |  |
| cmrr (stretch) | no limit | 73.95 dB | 68.75 to 104.7 dB | ff_hot, ss |  |  |
| gain_margin (stretch) | no limit | 25.39 dB | 22.77 to 46.47 dB | ss_hot_rclow, ss_hot |  |  |
| ac_phase_margin (stretch) | no limit | 76.28 deg | 62.37 to 82.04 deg | ss_hot_rclow, ff_cold |  |  |
| area (stretch) | no limit | 7434 um2 | 7434 um2 | the bounding box of hp_ota |  |  |

## Input range and the tail

The tail current falls as the input level rises, long before the gain does. Keep the input
under the last column's level where the bandwidth and the slew rate matter.

| corner | icmr_low, V | icmr_high, V | tail current 10 % under its value at 1.0 V, at V |
|---|---|---|---|
| tt | 0.03984 | 2.705 | 1.387 |
| tt_cold | 0 | 2.517 | 1.33 |
| tt_hot | 0.1734 | 2.759 | 1.463 |
| ss | 0 | 2.384 | 1.393 |
| ss_cold | 0 | 2.248 | 1.336 |
| ss_hot | 0.04688 | 2.763 | 1.471 |
| ff | 0.02813 | 2.538 | 1.381 |
| ff_cold | 0 | 2.562 | 1.325 |
| ff_hot | 0.1664 | 2.883 | 1.456 |
| sf | 0 | 2.606 | 1.375 |
| sf_cold | 0 | 2.433 | 1.319 |
| sf_hot | 0.002344 | 2.651 | 1.45 |
| fs | 0.2367 | 2.789 | 1.399 |
| fs_cold | 0.1617 | 2.602 | 1.341 |
| fs_hot | 0.3656 | 2.834 | 1.476 |
| ss_hot_rclow | 0.04219 | 2.548 | 1.471 |
| fs_hot_rclow | 0.3773 | 2.916 | 1.476 |
| ss_hot_rchigh | 0.04922 | 2.707 | 1.471 |

## Post-layout margins

The extracted layout's worst value against the schematic's, at 18 corners.
Run: `make schematic-figures`, signoff 1.6c, design 4869a253b5267af5.

| row | limit | extracted, worst | at | margin | schematic, worst | at | margin | margin taken by the layout |
|---|---|---|---|---|---|---|---|---|
| gain | at least 60 dB | 68.96 dB | ss_hot_rclow | 8.959 dB | 68.93 dB | ss_hot_rclow | 8.927 dB | none |
| gbw | at least 10 MHz | 13.33 MHz | ss_hot_rchigh | 3.328 MHz | 13.81 MHz | ss_hot_rchigh | 3.813 MHz | 12.7 % |
| phase_margin | at least 55 deg | 60.92 deg | ss_hot_rclow | 5.917 deg | 65.41 deg | ss_hot_rclow | 10.41 deg | 43.1 % |
| slew_rise | at least 8 V/us | 12.09 V/us | sf_cold | 4.093 V/us | 13.76 V/us | ss_hot_rchigh | 5.763 V/us | 29 % |
| slew_fall | at least 8 V/us | 14.89 V/us | ss_hot_rchigh | 6.886 V/us | 13.51 V/us | ss_hot_rchigh | 5.511 V/us | none |
| supply_current | at most 250 uA | 115 uA | fs_hot_rclow | 135 uA | 114.9 uA | fs_hot_rclow | 135.1 uA | 0.0718 % |
| swing_low | at most 0.4 V | 0.29 V | ff_cold | 0.11 V | 0.29 V | fs_hot | 0.11 V | none |
| swing_high | at least 2.9 V | 3.062 V | ss_hot | 0.1621 V | 3.062 V | ss_hot | 0.1621 V | none |

## Crossings of the ranges

The binding rows at the crossings of the specification's ranges ("Crossings of the OTA's
ranges"). The specification holds at 3.3 V only, so a row missed at 3.0 V is written as such.
Run: `make crossings`, signoff 1.6c, design 4869a253b5267af5.

| crossing | corner | VDD | gain, dB | gbw, MHz | phase_margin, deg | slew_rise, V/us | slew_fall, V/us | supply_current, uA | swing_low, V | swing_high, V |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss_cold | 3.3 | 72.67 | 19.48 | 78.5 | 12.51 | 16.83 | 103.9 | 0.2677 | 3.122 |
| ff_hot_3v0 | ff_hot | 3.0 | 70.41 | 14.54 | 69.33 | 13.42 | 16.86 | 107.7 | 0.2602 | 2.783 (missed at 3.0 V) |
| ss_hot_3v0 | ss_hot | 3.0 | 68.95 | 13.77 | 68.31 | 12.86 | 16.01 | 103.9 | 0.2602 | 2.768 (missed at 3.0 V) |
| ss_hot_rclow_3v0 | ss_hot_rclow | 3.0 | 68.65 | 15.06 | 60.54 | 14.7 | 18.44 | 103.9 | 0.2602 | 2.768 (missed at 3.0 V) |
| fs_hot_rclow_3v0 | fs_hot_rclow | 3.0 | 70.4 | 16.05 | 60.69 | 15.76 | 19.65 | 108.5 | 0.2714 | 2.779 (missed at 3.0 V) |
| sf_cold_3v0 | sf_cold | 3.0 | 74.77 | 17.43 | 76.51 | 10.88 | 15.14 | 94.21 | 0.2602 | 2.835 (missed at 3.0 V) |
| ff_cold_rchigh | ff_cold_rchigh | 3.3 | 74.57 | 19.18 | 86.83 | 11.66 | 15.54 | 108 | 0.29 | 3.133 |
| ff_hot_rchigh | ff_hot_rchigh | 3.3 | 71.06 | 14.13 | 77.5 | 12.68 | 15.75 | 114.3 | 0.2788 | 3.077 |
| fs_cold_rchigh | fs_cold_rchigh | 3.3 | 74.69 | 19.6 | 86.72 | 12.03 | 15.82 | 108.8 | 0.2863 | 3.129 |
| fs_hot_rchigh | fs_hot_rchigh | 3.3 | 71.34 | 14.3 | 77.05 | 12.98 | 15.91 | 114.9 | 0.29 | 3.073 |
| ss_cold_rclow | ss_cold_rclow | 3.3 | 72.57 | 21.36 | 70.8 | 14.18 | 19.53 | 103.9 | 0.2677 | 3.122 |
| sf_cold_rclow | sf_cold_rclow | 3.3 | 74.98 | 20.92 | 71.17 | 13.72 | 19.17 | 103.1 | 0.2788 | 3.129 |
| sf_hot_rclow | sf_hot_rclow | 3.3 | 70.67 | 15.76 | 61.54 | 15.26 | 19.37 | 109.5 | 0.2677 | 3.066 |

## Mismatch

Input offset over 300 fixed-seed samples at tt: mean -0.1102 mV, sigma
1.87 mV, from -4.91 to 6.325 mV.
Run: `make mc N=300`, signoff 1.6c, design 4869a253b5267af5.

![offset histogram](datasheet/offset.png)

## Plots

Open-loop gain and phase at tt and at ss_hot_rclow, the corner of the least phase margin, from
the ac bench. Run: signoff 1.6c, signoff/ota.toml, inputs 7dccd1f21148aca4, 2026-12-26.

![open-loop Bode plot](datasheet/bode.png)

The unity-gain follower's 1 V step at tt, from the slew bench. Run: signoff 1.6c, signoff/ota.toml, inputs 7dccd1f21148aca4, 2026-12-26.

![follower step](datasheet/step.png)

The open-loop gain against the output level at tt, ff_cold, ss_hot, from the swing
bench's scan. Run: signoff 1.6c, signoff/ota.toml, inputs 7dccd1f21148aca4, 2026-12-26.

![gain against output level](datasheet/swing.png)

## Behavioural model

`views/hp_ota.va` with a parameter card for each corner in `views/hp_ota_models.spice` stands in
for the OTA where many are simulated at once ("Behavioural model of hp_ota"). The table gives
its agreement with the extracted OTA at each case that its fit is not fitted to, at the corners
that the side-by-side test holds: the starved cases at tt and at the corner of the narrowest
input range, and the open-loop gain at each output level inside the 6 dB window and the 2 Vpp
follower's THD at 10 kHz at tt and at the two corners where the model differs most. 4 of
47 cases lie outside their limit.
Run: tests/model.test in make test, cards of `make model-fit`, signoff 1.6c, design 4869a253b5267af5, model 6034750ccd25a557.

| corner | case | model | extracted OTA | error | limit | within |
|---|---|---|---|---|---|---|
| ss_cold | GBW at the first starved level, MHz | 17.066 | 16.886 | 1.07 % | 10 % | yes |
| ss_cold | GBW at the second starved level, MHz | 16.095 | 15.68 | 2.65 % | 10 % | yes |
| ss_cold | step's slew from 10 % to 50 %, V/us | 8.7976 | 10.413 | 15.5 % | 15 % | no |
| ss_cold | step's OUT after 2 us, V | 2.3773 | 2.3593 | 0.018 V | 0.05 V | yes |
| ss_cold | 2 Vpp follower's top, V | 2.4792 | 2.428 | 0.0512 V | 0.05 V | no |
| ss_cold | 2 Vpp follower's bottom, V | 0.49999 | 0.49996 | 3e-05 V | 0.05 V | yes |
| tt | GBW at the first starved level, MHz | 15.426 | 15.323 | 0.672 % | 10 % | yes |
| tt | GBW at the second starved level, MHz | 14.706 | 14.439 | 1.85 % | 10 % | yes |
| tt | step's slew from 10 % to 50 %, V/us | 10.665 | 12.206 | 12.6 % | 15 % | yes |
| tt | step's OUT after 2 us, V | 2.5718 | 2.55 | 0.0218 V | 0.05 V | yes |
| tt | 2 Vpp follower's top, V | 2.4993 | 2.5008 | 0.0015 V | 0.05 V | yes |
| tt | 2 Vpp follower's bottom, V | 0.49982 | 0.49973 | 9e-05 V | 0.05 V | yes |
| tt | open-loop gain with OUT at 0.4577 V, dB | 70.463 | 70.106 | 0.357 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 0.6962 V, dB | 71.992 | 71.51 | 0.481 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 0.9346 V, dB | 72.691 | 72.291 | 0.401 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 1.1731 V, dB | 73.074 | 72.809 | 0.266 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 1.4115 V, dB | 73.307 | 73.182 | 0.125 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 1.8885 V, dB | 73.549 | 73.627 | 0.0782 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 2.1269 V, dB | 73.592 | 73.694 | 0.102 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 2.3654 V, dB | 73.567 | 73.611 | 0.0438 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 2.6038 V, dB | 73.386 | 73.282 | 0.105 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 2.8423 V, dB | 72.622 | 72.434 | 0.187 dB | 1 dB | yes |
| tt | open-loop gain with OUT at 3.0808 V, dB | 68.601 | 69.196 | 0.595 dB | 1 dB | yes |
| tt | 2 Vpp follower's THD at 10 kHz, dB | -82.371 | -82.307 | 0.0642 dB | 2 dB | yes |
| fs_hot | open-loop gain with OUT at 0.4577 V, dB | 67.942 | 67.692 | 0.25 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 0.6962 V, dB | 69.554 | 69.198 | 0.356 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 0.9346 V, dB | 70.294 | 70.014 | 0.28 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 1.1731 V, dB | 70.699 | 70.528 | 0.171 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 1.4115 V, dB | 70.944 | 70.872 | 0.0725 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 1.8885 V, dB | 71.189 | 71.214 | 0.0252 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 2.1269 V, dB | 71.221 | 71.217 | 0.00375 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 2.3654 V, dB | 71.166 | 71.064 | 0.103 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 2.6038 V, dB | 70.901 | 70.649 | 0.252 dB | 1 dB | yes |
| fs_hot | open-loop gain with OUT at 2.8423 V, dB | 69.863 | 69.679 | 0.184 dB | 1 dB | yes |
| fs_hot | 2 Vpp follower's THD at 10 kHz, dB | -83.084 | -74.036 | 9.05 dB | 2 dB | no |
| ss | open-loop gain with OUT at 0.4577 V, dB | 68.432 | 68.093 | 0.339 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 0.6962 V, dB | 69.873 | 69.475 | 0.397 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 0.9346 V, dB | 70.519 | 70.21 | 0.308 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 1.1731 V, dB | 70.865 | 70.671 | 0.194 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 1.4115 V, dB | 71.069 | 70.981 | 0.0884 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 1.8885 V, dB | 71.258 | 71.294 | 0.0364 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 2.1269 V, dB | 71.267 | 71.296 | 0.0292 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 2.3654 V, dB | 71.19 | 71.149 | 0.0417 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 2.6038 V, dB | 70.918 | 70.753 | 0.166 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 2.8423 V, dB | 69.989 | 69.828 | 0.161 dB | 1 dB | yes |
| ss | open-loop gain with OUT at 3.0808 V, dB | 65.947 | 66.384 | 0.436 dB | 1 dB | yes |
| ss | 2 Vpp follower's THD at 10 kHz, dB | -82.08 | -77.19 | 4.89 dB | 2 dB | no |

## Layout

The layout is 7434 um2. Run: signoff 1.6c, signoff/ota.toml, inputs 7dccd1f21148aca4, 2026-12-26.

![layout of hp_ota](datasheet/layout.png)
