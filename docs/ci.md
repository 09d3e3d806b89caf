# Continuous integration

CI runs `bash .ci/run` on a clean clone of the project. The script installs what the machine
lacks (Debian's make, tcl and python3, then numpy, scipy, matplotlib and pytest from PyPI), stops
at once with the tool's name when a tool or a kit file is missing, and runs `make test`. The
specification allows CI 60 minutes on a 2-core machine.

## Steps of make test

`make test` runs these steps in order and stops at the first that fails.

| step | what it runs |
|---|---|
| build | every cell of `cells/prims.tcl`, and the schematics and layouts of the OTA, the neuron, the synapse and the row's unit |
| views | the OTA's LEF and symbol, the compiled Verilog-A model, and the committed model parameters once their stamp is checked |
| controller | the neuron's reset controller for `d_cosim`, with and without its power-up pulse |
| pytest | the Python tests |
| check-guardrings | the guard-ring check on every cell drawn with a ring and on the flattened OTA and neuron |
| sizes-check | `ota/sizes.tcl` against the relations |
| signoff prims, signoff ota, signoff neuron, signoff synapse, signoff unit | `signoff run` whole on each configuration, then `signoff/pending` printed |
| Tcl tests | every `tests/*.test` in two Magic processes at once, then every listed miss held to a test that ran |
| datasheet-check | the datasheet written again and its figures compared with `docs/hp_ota_datasheet.md` |

The Tcl tests run after the sign-off because five of them read its results. `tests/model.test`
takes the extracted OTA's ac, slew, swing, icmr and thd figures and its swing scans from the OTA's
sign-off, which runs those benches at every corner, and runs the step, follower and starved ac
cases on the netlist that the sign-off extracted. `tests/neuron.test` runs its start, reset and
supply benches on the neuron's extracted netlist, since the sign-off runs no bench that no row
uses, and takes the OTA's supply figure at tt from the OTA's sign-off.
`tests/ota_pm_mismatch.test` runs its 300 samples on the OTA's extracted netlist.
`tests/synapse.test` holds the synapse's charge, leak and pedestal from its sign-off against IW x
T_SPK and the junctions' leakage by hand, and `tests/unit.test` the unit's end rates against the
neuron's.
`tests/signed.tcl` reads these results. It fails when the sign-off's folder or report is
missing or garbled, when the run ended otherwise than PASS or OPEN, when a file that the report
lists as an input has changed or gone since, and when a figure is missing, printed twice or not a
number (tests/signed.test).

The figures did not move with their source. On the design of commit 74478c0, the 18 start, 18
reset and 18 supply lines of `tests/neuron.test` and the 300-sample statistics of
`tests/ota_pm_mismatch.test` read the same on the sign-off's netlist as on the layout, and the
model test's cases at tt and ss_cold agree to the fifth digit, since the sign-off's logs print
more digits than `signoff sim`'s summary line. The model's fit, 142 s on 2 cores, left CI for
`make model-fit` ("Behavioural model of hp_ota").

## The time table

`make test` ends with a table of its steps, also after a step that failed. Each step's wall
time and processor time are measured by `scripts/timed.sh` into `build/times.txt`, and
`scripts/time_table.py` prints the table. The processor time counts the step's processes and
every process they waited for, so a step that keeps both cores busy shows about twice its wall
time. Under each sign-off, its checks are listed with the seconds that `report.json` gives and
no processor time. Under the Tcl tests, each file is listed with its wall and processor time
in its own process. The two processes run at once, so their files' times add up to more than
the step's.

## Measured runs

| run | commit | cores | make test | whole `.ci/run` |
|---|---|---|---|---|
| before the repair | 74478c0 | 2, `taskset -c 0,1` | 1850 s | 31 min 12 s |
| after the repair | 364f9b9 | all 8 | 760 s | 12 min 40 s |
| after the repair | 364f9b9 | 2, `taskset -c 0,1` | 1515 s | 25 min 15 s |
| with the model's repair | 2930927 | 2, `taskset -c 0,1` | 1542 s | 25 min 42 s |
| with the synapse's schematic | bb11083 | 2, `taskset -c 0,1` | 1793 s | 29 min 56 s |
| with the synapse's schematic | bb11083 | 4, `taskset -c 2-5` | 1163 s | 19 min 25 s |
| with the synapse's layout | 3d66e83 | 2, `taskset -c 0,1` | 1800 s | 30 min 2 s |
| with the row's unit | d7827dd | 2, `taskset -c 0,1` | 1921 s | 32 min 2 s |

Each run was a clean clone with an empty HOME, on 2026-12-26. The two runs of bb11083 ran at
the same time, while other design runs used the machine's remaining cores, so both are slower
than the machine allows: in the 2-core run the OTA's sign-off took 367 s against 333 s in the
run of 364f9b9, and the Tcl tests 684 s against 587 s. Their commit's parent, 7f13cdf, failed
both runs at its first sign-off that ended open, since the time table did not read an open
check then. During the run of 3d66e83 other runs shared the machine for about 8 of its minutes,
while its Tcl tests ran (724 s). The run of d7827dd had the machine to itself. The runs after the repair had no
other run on the machine, but for a few fits of about a second each on other cores during the run
of 2930927. During the run before the repair, other runs used the machine's other
six cores, and its clone had the lock's three new limits files copied in, as its commit predates
them. The design review's 2-core run of the same commit took 38 min 25 s, 23 % longer than
the run here, so a machine that CI runs on may take longer than the times above.

The time table of the 2-core run of d7827dd, with the Tcl test files left out:

| step | seconds | processor seconds | exit |
|---|---|---|---|
| build | 5.2 | 5.2 | 0 |
| views | 1.9 | 2.1 | 0 |
| controller | 11.6 | 19.8 | 0 |
| pytest | 6.6 | 8.2 | 0 |
| check-guardrings | 11.8 | 11.8 | 0 |
| sizes-check | 0.3 | 0.3 | 0 |
| signoff prims | 72.0 | 112.7 | 0 |
| . lock | 0.0 | - | 0 |
| . drc | 15.7 | - | 0 |
| . lvs | 10.5 | - | 0 |
| . pex | 14.6 | - | 0 |
| . lef | 0.0 | - | 0 |
| . spec | 44.9 | - | 0 |
| . rebuilt | 0.0 | - | 0 |
| . goals | 0.0 | - | 0 |
| . faults | 26.5 | - | 0 |
| signoff ota | 379.0 | 723.0 | 0 |
| . lock | 0.0 | - | 0 |
| . drc | 4.6 | - | 0 |
| . lvs | 1.7 | - | 0 |
| . pex | 1.7 | - | 0 |
| . lef | 0.7 | - | 0 |
| . spec | 319.2 | - | 0 |
| . rebuilt | 0.0 | - | 0 |
| . goals | 0.0 | - | 0 |
| . faults | 59.1 | - | 0 |
| signoff neuron | 499.9 | 722.3 | 0 |
| . lock | 0.0 | - | 0 |
| . drc | 6.8 | - | 0 |
| . lvs | 2.8 | - | 0 |
| . pex | 2.8 | - | 0 |
| . lef | 0.0 | - | 0 |
| . spec | 172.0 | - | 0 |
| . rebuilt | 0.0 | - | 0 |
| . goals | 0.0 | - | 0 |
| . faults | 326.9 | - | 0 |
| signoff synapse | 104.1 | 148.6 | 0 |
| . lock | 0.0 | - | 0 |
| . drc | 6.8 | - | 0 |
| . lvs | 1.8 | - | 0 |
| . pex | 1.7 | - | 0 |
| . lef | 0.0 | - | 0 |
| . spec | 42.8 | - | 0 |
| . rebuilt | 0.0 | - | 0 |
| . goals | 0.0 | - | 0 |
| . faults | 60.4 | - | 0 |
| signoff unit | 139.2 | 190.1 | 0 |
| . lock | 0.0 | - | 0 |
| . drc | 5.6 | - | 0 |
| . lvs | 2.9 | - | 0 |
| . pex | 2.6 | - | 0 |
| . lef | 0.0 | - | 0 |
| . spec | 68.1 | - | 0 |
| . rebuilt | 0.0 | - | 0 |
| . goals | 0.0 | - | 0 |
| . faults | 70.6 | - | 0 |
| Tcl tests | 686.6 | 1329.0 | 0 |
| datasheet-check | 1.8 | 1.8 | 0 |
| all steps | 1920.0 | 3274.9 | 0 |

## Budget

The plan's lines for the later work on 2 cores are the synapse 3 minutes, the row's unit 1.5, the
row 6 and hp_ota5 7, 17.5 minutes in all. In the 2-core run of d7827dd the synapse's sign-off
took 104.1 s, within its 3 minutes, and the unit's 139.2 s, its spec check 68.1 s and its fault
70.6 s, 49 s over its line of 1.5 minutes: its rate bench runs 27.1 s a corner on one core at its
five corners, and its fault runs the bench once more at each corner, where the neuron, fed by
nothing, runs each current to its full length. The synapse and the unit together took 243 s,
within their 4.5 minutes. With the row's 6 and hp_ota5's 7 minutes still to come, CI would take
about 45 minutes on this machine, within the specification's 60.

In the run of 364f9b9, the neuron's sign-off took 495.8 s on 2 cores, within the 15 minutes that
the plan gives it. Its faults check is the longest check of the run, 324.7 s on 2 cores and 313.8 s on 8.
The run folders of the 8-core run show why: the cint_open fault runs the rate bench at its 18
corners two at a time, 16 to 37 s each, and each pair waits for its slower corner. The per-bench
lines of the plan (a bench run 48 times within 6 s on one core, one run 18 times within 10 s)
were timed in "Benches of the OTA" and were not run again here.
