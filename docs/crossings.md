# Crossings of the specification's ranges

The specification signs each block off at its corners, all at 3.3 V. The sections below hold the
OTA's study first, then the synapse's and the neuron's.

The OTA's study runs the five
shortest benches (ac, loop, supply, slew and swing) once more, on the extracted layout, at the
crossings of the ranges that those corners leave out. It is a design run, not part of
`make test`, and it leaves a result file that CI does not make.

## The crossings

| group | crossings | supply |
|---|---|---|
| slow and cold | ss at -40 C, which is also the corner ss_cold of the limits | 3.3 V |
| low supply | ff and ss at 125 C, ss and fs at 125 C with the passives low, sf at -40 C | 3.0 V |
| passives against the transistors | resistor and capacitor high at ff and fs, low at ss and sf, each at -40 and 125 C | 3.3 V |

The passives' group leaves out ss_hot_rclow, which is a corner of the limits. The seven other
passive crossings are the corners of `common/crossings.toml`, which the study configuration
`ota/crossings.toml` includes beside `signoff/ota.toml`. The 3.0 V crossings are corners of the limits run with
`--at vdd=3.0`. The benches hold OUT at 1.65 V as written, so at 3.0 V the output sits 0.15 V
above mid-supply.

## Running the study

Run it from the project's root:

```sh
make crossings
```

For each crossing, `ota/crossings.tcl` calls
`signoff sim ota/crossings.toml ac loop supply slew swing --corner C --samples 0`, with
`--at vdd=3.0` at the low supply. It reads every row from the run's `values.csv`, judges the
binding rows against the locked limits, and prints one table. A crossing that prints no figure
for a row, or a garbled one, stops the study with an error. The figures go to
`docs/results/crossings.csv`, whose first line names the command, signoff's version and the digest of
the design's inputs (`scripts/design_digest.sh`), and the table to `build/crossings/table.md`.
A binding row missed at 3.3 V is marked MISSED and makes the target fail. A row missed at
3.0 V is marked as such, since the specification holds only at 3.3 V.

The study took 181 s on 8 cores, while other sign-off runs shared the machine.

## Results

Run: `make crossings, signoff 1.6c, design 4869a253b5267af5`, on 2026-12-26, with Rz at 3.41
kohm. The run of 2026-12-25, before the design digest took the OTA's schematic as written, gave
the same figures.

| crossing | corner | VDD | gain dB | GBW MHz | PM deg | GM dB | open-loop PM deg | rise V/us | fall V/us | settling ns | IDD uA | swing low V | swing high V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss_cold | 3.3 | 72.67 | 19.48 | 78.5 | 24.37 | 80.61 | 12.51 | 16.83 | 95.32 | 103.9 | 0.2677 | 3.122 |
| ff_hot_3v0 | ff_hot | 3.0 | 70.41 | 14.54 | 69.33 | 26.43 | 70.75 | 13.42 | 16.86 | 87.73 | 107.7 | 0.2602 | 2.783 (missed at 3.0 V) |
| ss_hot_3v0 | ss_hot | 3.0 | 68.95 | 13.77 | 68.31 | 27.55 | 69.55 | 12.86 | 16.01 | 90.94 | 103.9 | 0.2602 | 2.768 (missed at 3.0 V) |
| ss_hot_rclow_3v0 | ss_hot_rclow | 3.0 | 68.65 | 15.06 | 60.54 | 21.45 | 61.65 | 14.7 | 18.44 | 78.5 | 103.9 | 0.2602 | 2.768 (missed at 3.0 V) |
| fs_hot_rclow_3v0 | fs_hot_rclow | 3.0 | 70.4 | 16.05 | 60.69 | 22.12 | 61.99 | 15.76 | 19.65 | 84.36 | 108.5 | 0.2714 | 2.779 (missed at 3.0 V) |
| sf_cold_3v0 | sf_cold | 3.0 | 74.77 | 17.43 | 76.51 | 24.98 | 79.53 | 10.88 | 15.14 | 108.5 | 94.21 | 0.2602 | 2.835 (missed at 3.0 V) |
| ff_cold_rchigh | ff_cold_rchigh | 3.3 | 74.57 | 19.18 | 86.83 | 22.49 | 89.64 | 11.66 | 15.54 | 105.7 | 108 | 0.29 | 3.133 |
| ff_hot_rchigh | ff_hot_rchigh | 3.3 | 71.06 | 14.13 | 77.5 | 43.11 | 79.33 | 12.68 | 15.75 | 97.89 | 114.3 | 0.2788 | 3.077 |
| fs_cold_rchigh | fs_cold_rchigh | 3.3 | 74.69 | 19.6 | 86.72 | 22.54 | 89.41 | 12.03 | 15.82 | 102.7 | 108.8 | 0.2863 | 3.129 |
| fs_hot_rchigh | fs_hot_rchigh | 3.3 | 71.34 | 14.3 | 77.05 | 42.32 | 78.82 | 12.98 | 15.91 | 95.46 | 114.9 | 0.29 | 3.073 |
| ss_cold_rclow | ss_cold_rclow | 3.3 | 72.57 | 21.36 | 70.8 | 23.11 | 72.51 | 14.18 | 19.53 | 81.84 | 103.9 | 0.2677 | 3.122 |
| sf_cold_rclow | sf_cold_rclow | 3.3 | 74.98 | 20.92 | 71.17 | 22.89 | 72.91 | 13.72 | 19.17 | 84.7 | 103.1 | 0.2788 | 3.129 |
| sf_hot_rclow | sf_hot_rclow | 3.3 | 70.67 | 15.76 | 61.54 | 21.87 | 63.03 | 15.26 | 19.37 | 75.69 | 109.5 | 0.2677 | 3.066 |

Every binding row is met at every 3.3 V crossing. The thinnest figure is the phase margin at
sf_hot_rclow, 61.54 deg against the 55 deg row, next to the 60.92 deg of ss_hot_rclow, the
thinnest corner of the limits. Low passives at 125 C take the margin, as at the limits' own rclow
corners: at sf the phase margin falls from 69.44 deg at the sign-off's sf_hot to 61.54 deg. High
passives do the reverse at ff_hot, raising it from 70.14 to 77.50 deg and lowering GBW from 15.43
to 14.13 MHz, the least GBW of the study. The figures at ss_cold equal those of the sign-off's
ss_cold to the digits printed. The sign-off figures named here are those of `signoff run
signoff/ota.toml` on the same day, on the same design.

At 3.0 V the OTA keeps working at every crossing, with at least 68.65 dB of gain, 13.77 MHz of
GBW, 60.54 deg of phase margin and 10.88 V/us of slew. Only swing_high is missed there, at 2.768
to 2.835 V against the 2.9 V row. The top of the window stays 0.165 to 0.232 V below VDD, as at
3.3 V, so the window is as wide as the supply allows. The supply current is 5.6 to 8.5 % lower
than at the same corner at 3.3 V, since M5 and M7 copy the fixed 10 uA of IBIAS with less
source-drain voltage.

## The synapse and the neuron

The synapse's charge bench and the neuron's rate bench ran once each, outside CI, on their
extracted layouts at the crossings of the plan: ss at -40 C at 3.3 V (the limits' ss_cold), ff
and ss at 125 C at 3.0 V, and the seven passive crossings of `common/crossings.toml`. The study
configurations `synapse/crossings.toml` and `neuron/crossings.toml` include each block's sign-off
and those corners. Each crossing is one command, with `--at vdd=3.0` at the low supply:

```sh
signoff sim synapse/crossings.toml charge --corner C --samples 0
signoff sim neuron/crossings.toml rate --corner C --samples 0
```

The benches keep their inputs as written, so at 3.0 V SPK still rises to 3.3 V and the neuron's
VTH stays at 2.2 V.

Run: the commands above with signoff 1.6c on 2026-12-26, on the layouts of the synapse's
sign-off in "The current-mode synapse, hp_synapse" and of the neuron's sign-off. Every figure
was read from the commands' summary lines.

| crossing | corner | VDD | q_inl % | pedestal fC | leak pA | compliance % | Q at 5 nA fC | Q at 500 nA fC |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss_cold | 3.3 | 0.277 | 0.010 | 2.0 | 0.145 | 20.98 | 1983 |
| ff_hot_3v0 | ff_hot | 3.0 | 0.071 | 0.250 | 4.9 | 0.177 | 20.04 | 1992 |
| ss_hot_3v0 | ss_hot | 3.0 | 0.110 | 0.212 | 4.9 | 0.104 | 20.21 | 1990 |
| ff_cold_rchigh | ff_cold_rchigh | 3.3 | 0.218 | 0.023 | 2.0 | 0.033 | 20.84 | 1985 |
| ff_hot_rchigh | ff_hot_rchigh | 3.3 | 0.099 | 0.236 | 4.9 | 0.061 | 19.98 | 1991 |
| fs_cold_rchigh | fs_cold_rchigh | 3.3 | 0.278 | 0.010 | 2.0 | 0.275 | 20.99 | 1975 |
| fs_hot_rchigh | fs_hot_rchigh | 3.3 | 0.156 | 0.148 | 4.9 | 0.050 | 20.21 | 1987 |
| ss_cold_rclow | ss_cold_rclow | 3.3 | 0.278 | 0.014 | 2.0 | 0.138 | 21.01 | 1983 |
| sf_cold_rclow | sf_cold_rclow | 3.3 | 0.182 | 0.024 | 2.0 | 0.040 | 20.79 | 1987 |
| sf_hot_rclow | sf_hot_rclow | 3.3 | 0.076 | 0.249 | 4.9 | 0.096 | 19.82 | 1992 |

Every row of the synapse is met at every crossing, at 3.0 V too. The pedestal, 0.250 fC at
ff_hot at 3.0 V, is the largest, next to the 0.244 fC of sf_hot, the sign-off's worst corner.
The compliance, 0.275 % at fs_cold_rchigh, stands beside the 0.285 % of fs_cold.

| crossing | corner | VDD | span | INL % | rate at 5 nA kHz | rate at 500 nA kHz |
|---|---|---|---|---|---|---|
| ss_cold | ss_cold | 3.3 | 95.91 | 0.547 | 1.9379 | 185.87 |
| ff_hot_3v0 | ff_hot | 3.0 | 95.53 | 0.558 | 1.9439 | 185.71 |
| ss_hot_3v0 | ss_hot | 3.0 | 95.41 | 0.568 | 1.9445 | 185.53 |
| ff_cold_rchigh | ff_cold_rchigh | 3.3 | 96.40 | 0.483 | 1.7005 | 163.93 |
| ff_hot_rchigh | ff_hot_rchigh | 3.3 | 96.00 | 0.497 | 1.7045 | 163.63 |
| fs_cold_rchigh | fs_cold_rchigh | 3.3 | 96.38 | 0.482 | 1.7008 | 163.92 |
| fs_hot_rchigh | fs_hot_rchigh | 3.3 | 95.94 | 0.497 | 1.7054 | 163.62 |
| ss_cold_rclow | ss_cold_rclow | 3.3 | 95.37 | 0.614 | 2.2265 | 212.34 |
| sf_cold_rclow | sf_cold_rclow | 3.3 | 95.43 | 0.608 | 2.2262 | 212.44 |
| sf_hot_rclow | sf_hot_rclow | 3.3 | 94.99 | 0.636 | 2.2310 | 211.93 |

The neuron fires over the two decades at every crossing, with a span of 94.99 at the least
(sf_hot_rclow) against the row's 50, and an INL of 0.636 % at the most, within the 1 % stretch
row. Low passives raise the rates, as Cint falls, and high passives lower them.
