# Benches of the OTA

The OTA `hp_ota` is signed off by `signoff run signoff/ota.toml`, which runs the ngspice decks in
`benches/` at the 18 corners of the specification and over 30 fixed-seed mismatch samples at tt.
The decks run on the netlist extracted from the layout ("Layout of hp_ota"), and the same decks
run on the schematic `build/spice/hp_ota.spice` with `signoff sim ... --schematic`. The figures
below are the schematic's, and the tests hold them to second methods there. The extracted
figures and their margins are in "Layout of hp_ota".

## Common setup

Every bench feeds the OTA from `{vdd}`, sinks the reference current of `ota/sizes.tcl` (10 uA)
from IBIAS to ground, and loads OUT with 2 pF. The ports are placed in the order of the
`.subckt`: VDD VSS INP INN OUT IBIAS.

| bench | deck | circuit | figures |
|---|---|---|---|
| ac | `benches/ota_ac.sp` | open loop: INN at 1.0 V, OUT held at 1.65 V by the bench servo into INP | `gain_db`, `gbw_mhz`, `pm_deg` |
| loop | `benches/ota_loop.sp` | unity-gain follower at 1.65 V, loop gain by Middlebrook's double injection | `pm_deg`, `gm_db`, and `loop_dc_db` printed |
| supply | `benches/ota_supply.sp` | unity-gain follower at 1.65 V, operating point | `idd_ua` |
| slew | `benches/ota_slew.sp` | unity-gain follower, 0.5 V to 1.5 V step and back | `sr_rise_vus`, `sr_fall_vus`, `settle_ns` |
| swing | `benches/ota_swing.sp` | the bench servo, OUT held at each level | `out_low_v`, `out_high_v` |
| icmr | `benches/ota_icmr.sp` | the bench servo, INN moved with OUT held at 1.65 V | `cm_low_v`, `cm_high_v`, `tail_sat_v`, `tail_drop10_v` |
| cmrr | `benches/ota_cmrr.sp` | the bench servo, AC on INP alone, then on both inputs | `cmrr_db` |
| psrr | `benches/ota_psrr.sp` | the bench servo, AC on INP, then on VDD | `psrr_db` |
| noise | `benches/ota_noise.sp` | the bench servo, `.noise` referred to the INP source | `vn_nv`, and `vn_1mhz_nv` printed |
| thd | `benches/ota_thd.sp` | unity-gain follower, 2 Vpp at 10 kHz around 1.2 V | `thd_db`, and `h2_dbc`, `h3_dbc` printed |
| offset | `benches/ota_offset.sp` | unity-gain follower at 1.0 V, operating point, 30 mismatch samples | `vos_mv` |

## ac

The bench servo is `E = V(INN) + 10 (V(TARGET) - V(OUT))`, with TARGET at 1.65 V, into INP
through a large inductor, and the AC source drives INP through a large capacitor. It is written
once, in `benches/servo.sp`, which the ac, swing, icmr, cmrr, psrr and noise decks include. It
closes around INP only, never from OUT to INN, so the bench measures the OTA at a fixed input
level and a chosen output level. The gain is V(OUT)/V(INP) at 1 mHz, read with 1e6 H and 1 F so
that the AC source and not the servo sets INP there. The sweep from 1 Hz to 10 GHz uses 1e3 H
and 1e-3 F, since 1e6 H with 1 F leaves the high-frequency solution noisy. The unity-gain
frequency is the first 0 dB crossing, and the phase margin is 180 deg plus the unwrapped phase
there, so an unstable amplifier reads below 0 deg and never wraps to a large positive value.

## loop

A zero-volt source between OUT and INN keeps the follower's DC loop closed. A first AC run
injects a voltage through it and a second a current into the INN side, and the loop gain is
combined from both as T = (Tv Ti - 1) / (Tv + Ti + 2). The phase margin is read as in ac. The
gain margin is read at the first -180 deg crossing of the loop phase. Where the phase stays
above -180 deg up to 10 GHz, `gm_db` is the loop's attenuation at 10 GHz, a lower bound of the
margin.

## supply

The operating point of the follower with the input at 1.65 V. `idd_ua` is the current of the
VDD source, which includes the reference branch M8.

## slew

The input steps from 0.5 V to 1.5 V at 50 ns and back at 1.05 us, with 1 ns edges, and each
edge has 1 us to settle. The slew rate of each edge is read between 10 and 90 % of the step
(0.6 V and 1.4 V). The settling time runs from the input step to the last crossing of a 10 mV
band around OUT's value at the end of the half period, and `settle_ns` is the slower edge's.
The settling counts only when that final value lies within 10 mV of the edge's target, the
input's level plus the offset OUT - INP read at 49 ns. An offset over 50 mV is an output that
does not follow. Either way the edge reads the whole half period, 1000 ns, so an output that
never moves cannot print a short settling time (tests/ota_slew.test, ota-slew-stuck-output).
ota-slew-offset-bound and ota-slew-band-bound hold each bound with a case just inside and one
just past it.
The crossings are interpolated from the waveform by vector arithmetic rather than `meas`,
since a `meas` that finds no crossing voids the run. An output that never reaches a level
therefore prints a low slew rate instead of nothing. The time step is 0.5 ns.

## swing and icmr

Both benches move one level and read the open-loop gain at 1 mHz there, with the bench servo.
swing moves TARGET, the level OUT is held at, from 0.1 to 3.2 V. icmr moves INN, the common
mode, from 0 to 3.3 V with OUT held at 1.65 V. The edges are found by the search in
`benches/window.ctl`, which both decks include.

1. The search reads the gain at evenly spaced levels (27 for swing, 23 for icmr) and takes the
   first of the greatest as the peak.
2. On each side it walks outward from the peak to the first level more than 6 dB below it.
3. It halves that one step, five times for swing and six for icmr, keeping the half whose inner
   end is still within 6 dB. The edge printed is that inner end, within 4 mV (swing) or 3 mV
   (icmr) inside the crossing.
4. A side with no level below the line is open, and its edge is the end of the range.

Past the top of the input range the tail current collapses, and the gain read there jumps by
tens of dB from one level to the next. The search never bisects across that
region, since it stops at the first step that crosses the line. A recovery above the true
peak would still move the window, which is a listed miss of the search's tests
(window-starved-tail-above-peak). It is not seen at any corner here, where the peak lies
between 0.5 and 2.4 V.

icmr also prints two figures of the tail M5 from a DC sweep of INN from 1.0 to 3.0 V.
`tail_sat_v` is the level at which M5 leaves saturation, and `tail_drop10_v` the level at
which its current has fallen 10 % from its value at 1.0 V. Devices inside hp_ota are
renumbered after extraction, so M5 cannot be read there. The bench holds a replica of M5, of
the same size, with its gate on IBIAS and its drain held at V(TAIL) by a controlled source,
and reads the replica's current and Vdsat.

## cmrr, psrr and noise

The three benches hold the ac bench's bias point, INN at 1.0 V and OUT at 1.65 V, and read one
frequency, 10 kHz, where the servo's inductor no longer carries the AC signal. cmrr divides the
gain from INP alone by the gain from both inputs driven together. psrr divides the gain from INP
by the gain from VDD to OUT. noise runs `.noise` with the INP source as the input, so ngspice
refers the output noise to the input. It prints the density at 10 kHz and at 1 MHz, one noise
run each, since `meas` does not read a noise sweep.

## thd

The follower's input is a 10 kHz sine of 1 V amplitude around 1.2 V, so OUT swings from 0.2 to
2.2 V. The transient runs two periods at a fixed 50 ns step, and `fourier` reads the second. THD
sums the second to the ninth harmonic. On the extracted layout at the 18 corners, three
settling periods with a 10 ns step move no figure by more than 0.001 dB, and harmonics up to the
29th move `thd_db` by at most 0.10 dB (sf_cold, the worst corner, -67.18 to -67.08 dB). Run:
`signoff sim` of the thd deck and of two copies so altered, at the 18 corners, with signoff 1.6c
on the layout of commit c25675c.

## Results on the schematic

Run: `signoff run signoff/ota.toml` from `make test` on 2026-12-25, while the configuration
still had `layout = ""` (signoff 1.6c, verdict OPEN, every schematic item of the eleven benches
met), on the schematic written from `ota/sizes.tcl` as
adopted by the offset study ("Sizing of hp_ota, the two-stage Miller OTA", section 5), with
`mult` equal to `m`. Limits: gain at least 60 dB, GBW at least 10 MHz, phase margin at least
55 deg, supply current at most 250 uA, slew at least 8 V/us each way, swing low at most 0.4 V,
swing high at least 2.9 V. The other figures are printed only, or stretch rows. These tables
were not run again when Rz went from 2.69 to 3.41 kohm. That change moved the phase margins, GBW,
gain margin, slew and settling, and the schematic's figures of the binding rows with it are in
"Sizing of hp_ota, the two-stage Miller OTA", section 3.

| corner | gain, dB | GBW, MHz | phase margin (loop), deg | Idd, uA | phase margin (ac), deg | gain margin, dB |
|---|---|---|---|---|---|---|
| tt | 73.43 | 17.62 | 74.0 | 108.4 | 74.5 | 34.2 |
| tt_cold | 74.89 | 20.02 | 78.2 | 105.7 | 79.0 | 32.3 |
| tt_hot | 71.31 | 15.33 | 69.5 | 112.0 | 69.6 | 36.2 |
| ss | 71.15 | 17.18 | 73.7 | 106.5 | 74.0 | 34.6 |
| ss_cold | 72.63 | 19.50 | 77.8 | 103.8 | 78.5 | 32.7 |
| ss_hot | 69.23 | 14.94 | 69.2 | 110.0 | 69.2 | 36.7 |
| ff | 72.99 | 18.11 | 74.5 | 110.5 | 75.0 | 33.8 |
| ff_cold | 74.50 | 20.64 | 78.7 | 107.8 | 79.6 | 32.0 |
| ff_hot | 70.75 | 15.72 | 70.0 | 114.2 | 70.2 | 35.8 |
| sf | 73.61 | 16.91 | 73.9 | 105.7 | 74.3 | 34.7 |
| sf_cold | 75.10 | 19.09 | 77.9 | 102.9 | 78.7 | 32.8 |
| sf_hot | 71.18 | 14.77 | 69.5 | 109.4 | 69.6 | 36.8 |
| fs | 73.13 | 18.40 | 74.2 | 111.2 | 74.7 | 33.6 |
| fs_cold | 74.60 | 21.06 | 78.5 | 108.6 | 79.4 | 31.8 |
| fs_hot | 71.08 | 15.90 | 69.6 | 114.8 | 69.7 | 35.6 |
| ss_hot_rclow | 68.93 | 16.60 | 62.2 | 110.1 | 61.7 | 38.3 |
| fs_hot_rclow | 70.72 | 17.64 | 62.4 | 114.9 | 62.0 | 37.1 |
| ss_hot_rchigh | 69.44 | 13.42 | 75.4 | 110.0 | 75.8 | 35.4 |

| corner | SR+, V/us | SR-, V/us | settling, ns | swing low, V | swing high, V | input low, V | input high, V | tail saturated to, V | tail -10 % at, V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.32 | 15.22 | 76.9 | 0.279 | 3.107 | 0.041 | 2.725 | 2.121 | 1.394 |
| tt_cold | 14.68 | 15.04 | 81.2 | 0.283 | 3.129 | 0.000 | 2.397 | 2.037 | 1.339 |
| tt_hot | 16.05 | 15.44 | 75.2 | 0.283 | 3.070 | 0.175 | 2.962 | 2.243 | 1.469 |
| ss | 14.99 | 14.84 | 78.3 | 0.264 | 3.099 | 0.000 | 2.688 | 2.079 | 1.399 |
| ss_cold | 14.33 | 14.64 | 82.7 | 0.264 | 3.122 | 0.000 | 2.500 | 1.994 | 1.343 |
| ss_hot | 15.73 | 15.05 | 77.7 | 0.271 | 3.062 | 0.047 | 2.791 | 2.201 | 1.475 |
| ff | 15.70 | 15.65 | 75.4 | 0.279 | 3.111 | 0.028 | 2.759 | 2.167 | 1.390 |
| ff_cold | 15.06 | 15.47 | 79.5 | 0.286 | 3.133 | 0.000 | 2.497 | 2.082 | 1.335 |
| ff_hot | 16.41 | 15.86 | 72.6 | 0.275 | 3.073 | 0.166 | 2.881 | 2.289 | 1.463 |
| sf | 14.56 | 14.60 | 80.8 | 0.275 | 3.107 | 0.000 | 2.641 | 2.037 | 1.380 |
| sf_cold | 13.86 | 14.35 | 85.5 | 0.279 | 3.129 | 0.000 | 2.431 | 1.953 | 1.325 |
| sf_hot | 15.31 | 14.87 | 78.2 | 0.268 | 3.066 | 0.000 | 2.809 | 2.159 | 1.453 |
| fs | 16.11 | 15.89 | 73.2 | 0.283 | 3.107 | 0.237 | 2.622 | 2.205 | 1.408 |
| fs_cold | 15.54 | 15.77 | 77.1 | 0.286 | 3.129 | 0.163 | 2.572 | 2.120 | 1.352 |
| fs_hot | 16.82 | 16.05 | 72.2 | 0.290 | 3.073 | 0.366 | 2.975 | 2.327 | 1.484 |
| ss_hot_rclow | 18.24 | 17.13 | 80.1 | 0.271 | 3.062 | 0.044 | 2.831 | 2.201 | 1.475 |
| fs_hot_rclow | 19.47 | 18.24 | 75.6 | 0.286 | 3.073 | 0.378 | 3.031 | 2.327 | 1.484 |
| ss_hot_rchigh | 13.66 | 13.32 | 88.1 | 0.271 | 3.062 | 0.050 | 2.950 | 2.201 | 1.475 |

| corner | CMRR, dB | PSRR, dB | noise at 10 kHz, nV/rtHz | noise at 1 MHz, nV/rtHz | THD, dB | H2, dBc | H3, dBc |
|---|---|---|---|---|---|---|---|
| tt | 73.9 | 99.7 | 47.1 | 19.3 | -82.26 | -82.9 | -93.3 |
| tt_cold | 76.5 | 99.4 | 46.1 | 16.9 | -76.25 | -78.6 | -84.3 |
| tt_hot | 70.1 | 101.4 | 48.5 | 22.3 | -85.02 | -85.5 | -94.8 |
| ss | 105.0 | 92.7 | 46.8 | 19.4 | -77.23 | -79.4 | -84.2 |
| ss_cold | 90.0 | 92.3 | 45.9 | 17.0 | -69.79 | -73.2 | -76.3 |
| ss_hot | 90.9 | 95.5 | 48.3 | 22.4 | -83.77 | -85.1 | -90.3 |
| ff | 72.5 | 101.9 | 47.4 | 19.1 | -83.72 | -84.2 | -94.2 |
| ff_cold | 75.1 | 102.4 | 46.3 | 16.7 | -79.91 | -81.3 | -88.6 |
| ff_hot | 68.7 | 101.0 | 48.8 | 22.1 | -83.52 | -84.6 | -90.9 |
| sf | 72.8 | 101.8 | 47.9 | 19.7 | -78.37 | -80.4 | -85.8 |
| sf_cold | 75.2 | 103.4 | 46.9 | 17.3 | -66.79 | -72.7 | -74.3 |
| sf_hot | 69.0 | 101.5 | 49.4 | 22.8 | -83.86 | -84.5 | -93.0 |
| fs | 76.1 | 97.9 | 46.3 | 18.8 | -79.04 | -80.2 | -88.4 |
| fs_cold | 79.0 | 96.6 | 45.4 | 16.5 | -79.14 | -79.7 | -93.1 |
| fs_hot | 71.8 | 100.5 | 47.7 | 21.8 | -74.00 | -77.4 | -81.2 |
| ss_hot_rclow | 100.1 | 96.3 | 46.8 | 21.9 | -84.43 | -86.5 | -89.1 |
| fs_hot_rclow | 70.7 | 102.8 | 46.1 | 21.3 | -78.67 | -81.4 | -86.8 |
| ss_hot_rchigh | 87.8 | 94.4 | 50.2 | 22.9 | -82.89 | -83.9 | -90.8 |

The stretch rows ask for THD of at most -60 dB, PSRR of at least 50 dB, noise of at most
100 nV/rtHz at 10 kHz, and an offset within +/-10 mV at mean +/- 3 sigma over 30 samples at
tt. All four are met at every corner: THD -66.79 dB at worst (sf_cold), PSRR 92.3 dB (ss_cold),
noise 50.2 nV/rtHz (ss_hot_rchigh), offset -4.44 to +4.30 mV. CMRR reaches 88 to 105 dB at the
ss corners, where the two common-mode paths of the first stage cancel, and 68.7 dB at worst
(ff_hot).

THD is worst at the cold corners, where the follower's input at 2.2 V passes the level at which
the tail leaves saturation (1.953 V at sf_cold, 1.994 V at ss_cold, 2.037 V at tt_cold). The
loop gain at 10 kHz, about 66 dB there by GBW over 10 kHz, keeps the distortion under -60 dB.

The input range's edges are the levels at which the gain stays within 6 dB of its peak. The
tail leaves saturation well below the top edge, from 1.953 V at sf_cold, and its current has
fallen 10 % at 1.325 to 1.484 V. The bottom edge lies between 0 and 0.38 V. At the ss corners
the gain peaks near 0.5 V, and elsewhere between 1.9 and 2.4 V.

Over 30 mismatch samples at tt, the same run gives the gain from 73.06 to 73.67 dB, the GBW from
15.04 to 20.18 MHz, the phase margin by probe from 71.1 to 76.8 deg, the supply current from
89.9 to 124.2 uA, the rising slew from 12.63 to 18.35 V/us, the falling slew from 12.65 to
18.01 V/us, the swing's low edge from 0.264 to 0.290 V and its high edge from 3.096 to
3.118 V. The spread of GBW and current comes from the PMOS mirror of Ibias. Its diode
M8 is one 9.6/0.6 um finger, so its threshold mismatch moves the tail and second-stage currents
together. Every sample keeps a wide margin on its row.

## Second simulations and hand values

The tests in `tests/ota_*.test` hold each figure to a second method at tt, on the schematic.

| figure | bench | second method | values | test |
|---|---|---|---|---|
| phase margin | ac 74.5 deg | loop 74.0 deg | within 3 deg | ota-pm-ac-loop |
| loop gain at 1 Hz | ac with INN at 1.65 V, 74.24 dB | loop, 74.24 dB | within 0.5 dB | ota-loop-dc-gain |
| GBW | ac 17.62 MHz | gm1 / (2 pi Cc) at the operating point, 18.93 MHz | within 25 % | ota-gbw-hand |
| supply current | supply 108.36 uA | drain currents of M8, M5, M7 and M9, 108.37 uA | within 2 % | ota-idd-branches |
| phase margin, Cc removed | ac -42.5 deg, loop -43.4 deg | | both below 0 deg | ota-nocc-ac-pm, ota-nocc-loop-pm |
| gain margin, no crossing | loop swept to 100 MHz, 23.6 dB | loop swept to 10 GHz, 34.2 dB | printed, and under the full sweep's | ota-loop-no-crossing |
| pair offset sigma, 30 samples | the OTA writer's M1 and M2, 1.37 mV | the extracted hp_pair_p100, 1.22 mV | ratio within 1/1.64 to 1.64 | ota-pair-mismatch-schematic |
| offset sigma, 300 samples | offset, 1.86 mV | Pelgrom slopes of the pair and 1:1 mirror cells (300 samples each), the load weighted by gm3 / gm1, 1.83 mV | within 25 % | ota-offset-hand |
| slew, both edges | slew, 15.32 and 15.22 V/us | I5 / Cc at the step's midpoint, 16.87 V/us | within 25 % (0.908 and 0.902) | ota-slew-hand |
| slew against the output stage | slew, as above | I7 / (CL + Cc), 24.15 V/us | outside 25 % (0.634 and 0.630): neither edge is limited there | ota-slew-output-bound |
| settling | slew at a 0.5 ns step, 76.911 ns | the same deck at 0.05 ns, 76.915 ns | within 5 % | ota-slew-settle-step |
| swing edges | swing, 0.279 and 3.107 V | the gain at 5 mV steps across each edge | within 10 mV (the next 5 mV step is outside) | ota-swing-fine-scan |
| swing against the common mode | swing with INN at 0.8 V, 0.279 and 3.107 V | INN at 1.2 V, 0.279 and 3.107 V | within 10 mV | ota-swing-common-mode |
| tail figures | the replica, 2.121 and 1.394 V | M5's own current and Vdsat on the schematic, 2.121 and 1.394 V | within 5 mV | ota-icmr-tail-replica |
| CMRR | cmrr, 73.92 dB | the first stage's gm and gds at the operating point: the tail's output conductance halved and returned by the mirror, plus the unequal output conductances of M1 and M2, 74.32 dB | within 6 dB | ota-cmrr-hand |
| PSRR | psrr with INN at 1.65 V, 87.01 dB | the follower's attenuation from VDD to OUT at 1.65 V, 87.02 dB | within 3 dB | ota-psrr-follower |
| noise at 1 MHz | noise, 19.30 nV/rtHz | sqrt(16 kT / (3 gm1) (1 + gm3 / gm1)), 17.08 nV/rtHz | within 25 % | ota-noise-hand-total |
| channel noise at 1 MHz | M1 to M4's channel noise from ngspice, referred to the input, 18.42 nV/rtHz | the same hand value, 17.08 nV/rtHz | within 25 % | ota-noise-hand-thermal |
| THD | `fourier`, -82.257 dB | numpy's FFT of the same period, -82.257 dB | within 1 dB | ota-thd-fft |

Both slew edges are limited by the tail current into Cc. M7's 78 uA stays above the
I5 (1 + CL / Cc) that the output needs, so M6 keeps conducting through the rising edge, though
it falls to 4.3 uA of its 85 uA there (ota-slew-m6-conducts, a listed miss against its 10 %
bar).

The search of `benches/window.ctl` is tested on known gain curves (tests/ota_window.test): a
tent's two crossings and its mirror image, each end of the range 0.01 dB inside and outside
the 6 dB line, two peaks given in both orders, a starved tail that dips through the line and
recovers, a missing input and a gain that cannot be evaluated. The last two fail the run.

Written with `m` alone, the same pair reads 6.11 mV, outside that interval
(ota-pair-mismatch-m-only). The kit divides each mismatch term by sqrt(l w mult), so the
schematic writer gives every multi-finger transistor `mult` equal to `m`, and Cc `mult` equal to
its unit count.

## Run times

Run: `make bench-times` on an 8-core machine, each bench once at ss_cold with `taskset -c 0`,
timed around the whole `signoff sim` call on the extracted netlist (capacitance only). Each call
extracts the layout again and loads the models, about 3.6 s on its own (the supply bench, one
operating point, takes no more). A whole `signoff run` extracts once. Less that share, the
budget holds: 6 s for a bench that runs 48 times (18 corners and 30 samples: slew 4.8 s, swing
4.3 s) and 10 s for one that runs 18 times (icmr 6.9 s, thd 3.7 s).

| bench | seconds at ss_cold, one core |
|---|---|
| ac | 3.73 |
| cmrr | 3.06 |
| icmr | 10.46 |
| loop | 4.67 |
| noise | 3.99 |
| offset | 3.55 |
| psrr | 3.28 |
| slew | 8.40 |
| supply | 3.64 |
| swing | 7.86 |
| thd | 7.26 |
