# Review table

One row for each finding of the design reviews of the plan (DR1 to DR12, DR13 to DR18 from the
review of steps 5 to 7, DR19 to DR23 from the review of step 7 and the second release, DR24 to
DR28 from the review of the later work, and DR29 to DR35 from the review of the later work's
limits and the CI budget): the test or run in this project that answers it, or "open" with the
step of the plan (the architecture, section 9) or the issue that will. State as of the neuron's
sign-off after extraction, the CI repair that makes room for the later work, and the synapse's
and the row's unit's sign-offs after extraction. The cases of the
second review are answered in `docs/review-cases.md`.

| # | finding | answered by | state |
|---|---|---|---|
| DR1 | output swing missed by the first cut at every corner | `benches/ota_swing.sp` in `signoff/ota.toml` holds OUT at each level with the bench servo of `benches/servo.sp` and finds the 6 dB window (the search in `benches/window.ctl`, tests/ota_window.test); on the extracted layout at 18 corners and 30 samples: swing_low 0.290 V worst (ff_cold), swing_high 3.062 V worst (ss_hot) (docs/layout.md); within 10 mV of a 5 mV scan at tt on the schematic (tests/ota_swing.test, ota-swing-fine-scan) | answered |
| DR2 | the primitives' sign-off can never pass (no [[spec]] row; pending rows with nothing under them) | `signoff/prims.toml` has the mirror bench `benches/prim_mirror.sp` and binding ratio-error rows at 18 corners; the pending copy holds no prims row under which nothing fails; `benches/prim_diffpair.sp` has the pair's offset rows at 18 corners; `benches/prim_polyres.sp` has the resistors' error rows against the kit's model chain at 18 corners; `benches/prim_mimcap.sp` has the MiM arrays' rows against the kit model at 18 corners; `make signoff` in CI ends `SIGNOFF PASS prims` | answered for every primitive |
| DR3 | a device primitive has a port B and no tap | every mirror and pair cell is drawn in a closed guard ring (`ring 1`) carrying B on its metal1, every single-row cell and every poly resistor in a ring carrying its body port; `make check-guardrings` finds each ring closed with contacts at the drawn pitch, its li and metal1 loops closed over the contacts, mcons at the contact pitch, an n-tap ring inside n-well and a p-tap ring out of it, the body port labelled on the ring's metal1, each transistor inside a ring of its body's type and each poly resistor inside a p-tap ring (tests/guardring.test); 40 damaged copies of the ringed cells, seed 20261225, are all caught (tests/guardring_draw.test, a score that does not gate); signoff's lvs and pex pass on all seventeen cells | answered for every device primitive; the MiM array has no device in the substrate and no ring |
| DR4 | dummies tied to the rail short the row ends | `fetrow check` gives a dummy one net on gate, source and drain and refuses it beside another net (tests/dummies.test: dummy-beside-drain, dummy-tied-elsewhere, dummy-right-end-elsewhere); mirror rows end on the source (mirror-rows-end-on-source); the extracted dummies have every terminal on S (tests/geometry.test, CELL-branches); lvs passes; the pair's dummies take TAIL and a dummy tied to the rail is refused (tests/diffpair.test); a resistor's dummies stand on poly of their own with both heads on dummy_net, and the extracted dummies have both ends there (tests/polyres.test, polyres-CELL-segments) | answered for the mirror, the pair and the poly resistor |
| DR5 | layout fault patches never reach the built layout | the Makefile uses relative paths; every OTA fault in `signoff/ota.toml` patches `ota/layout.tcl` with `build = "make layout"`, which rebuilds the layout in signoff's copy; all eight entries are caught (docs/layout.md, planted faults), and the primitives' `guardring_tap_row` patches `hyaprim/guardring.tcl` and rebuilds with `make build` | answered |
| DR6 | phase margin below 55 deg with low passives at 125 C | the three crossed corners are in the locked limits; `signoff run signoff/ota.toml` holds the phase_margin row by the loop probe on the extracted layout at all 18 corners: 60.92 deg at ss_hot_rclow, the worst (65.41 deg on the schematic), with Rz at 3.41 kohm; the wiring capacitance on O1, D1 and TAIL takes most of the difference; over 300 samples at ss_hot_rclow the least is 57.54 deg (tests/ota_pm_mismatch.test, docs/layout.md) | answered, with 5.9 deg to spare |
| DR7 | the DC-only loop ties OUT to the input | the ac, swing, icmr, cmrr, psrr and noise benches hold INN at a source and include one servo into INP, `benches/servo.sp`, with none of its elements of their own (tests/ota_benches.test, ota-servo-file, ota-servo-on-inp); the swing edges do not move when INN moves from 0.8 to 1.2 V at tt (0.279 and 3.107 V both times, tests/ota_swing.test, ota-swing-common-mode) | answered |
| DR8 | Cc opened is not caught, or its run crashes | `rshunt=1e12` is in `[spice] options` of both configurations; both phase margins come from the unwrapped phase at the first 0 dB crossing, swept to 10 GHz; with Cc removed from a copy of the schematic the benches print -42.5 deg (ac) and -43.4 deg (loop) (tests/ota_benches.test); the layout fault `cc_open_pm` reads -49.97 deg at ss_cold and `cc_open_lvs` fails LVS (docs/layout.md) | answered |
| DR9 | the OTA sign-off overruns its time | `make signoff` prints each configuration's elapsed time: the OTA's took 105 to 126 s on 8 cores and 428 s in the CI run pinned to 2 cores (docs/layout.md); `make bench-times` times each bench once at ss_cold on one core on the extracted netlist: less the 3.6 s of each call's own extraction and model loading, slew 4.8 s and swing 4.3 s (48 runs, budget 6 s), icmr 6.9 s (18 runs, budget 10 s) (docs/benches.md); with wire resistance extracted too the sign-off took 18 to 21 minutes on 8 cores, so CI extracts capacitance only and `make signoff-rc` runs the other | answered |
| DR10 | the THD bench drives the input above the pair's range | `benches/ota_thd.sp` at 18 corners on the adopted sizes: THD -66.79 dB worst on the schematic at sf_cold, where the follower's input reaches 2.2 V past the tail's saturation edge of 1.953 V (icmr bench); -69.8 dB at ss_cold, -74.0 dB or better elsewhere; the first offset attempt (C2) missed it at the bottom of the swing at fs_hot, and the adopted sizes were chosen to hold it (docs/sizing.md, section 5); on the extracted layout -67.18 dB worst, at sf_cold (docs/layout.md) | answered: the stretch row is met at every corner round 1.2 V; centred at 1.5 V or higher it fails |
| DR11 | a committed datasheet can never equal a fresh build | `make test` writes the datasheet after `signoff run` and compares its figures with the committed copy, leaving out each run's stamp and date (`make datasheet-check`); the datasheet names its run by signoff's version, the configuration, the digest of report.json's inputs and the date | answered |
| DR12 | plan steps larger than three-hour issues | the issues: one step or less each (issues 2 to 5 take steps 1 to 4) | answered |
| DR13 | two OTA faults do not cross the phase-margin row | on the extracted layout of the adopted sizes M6 at a quarter width reads 54.17 deg at ss_hot_rclow and Rz shorted 44.40 deg at fs_hot_rclow, both under 55 deg, and each also fails LVS as a second entry (docs/layout.md, planted faults); the design was not weakened | answered |
| DR14 | the schematic's mismatch ignores m | `common/devices.tcl`, which writes the device lines of `ota/schematic.tcl`, and the library's netlist writer write `mult` equal to `m` on every transistor and on Cc's units; over 30 fixed-seed samples at tt the OTA writer's pair reads an offset sigma of 1.37 mV against 1.22 mV for the extracted pair cell of its size, hp_pair_p100, and written with m alone 6.11 mV (tests/ota_benches.test, ota-pair-mismatch-schematic, ota-pair-mismatch-m-only) | answered |
| DR15 | the sizing script's `signoff sim` calls simulate the adopted schematic and share one folder | `ota/sizing.tcl` runs the six benches with one `signoff sim signoff/ota.toml ... --schematic -D schematic=PATH --out DIR` an attempt, in the attempt's own folder, and fails unless every run folder's copied netlist holds the attempt's device lines (tests/sizing.test: a wrong device, a device fewer and a missing run folder fail) | answered |
| DR16 | the icmr bench's tail figures cannot be read after extraction | `benches/ota_icmr.sp` reads the tail from a bench replica of M5 driven from IBIAS and V(TAIL), never from a device inside hp_ota; it equals M5's own figures within 5 mV on the schematic at tt (tests/ota_swing.test, ota-icmr-tail-replica), and the bench prints both tail figures at all 18 corners on the extracted layout | answered |
| DR17 | the CI budget leaves out the sizing and has no room for the neuron | `make test` runs `make sizes-check` (the committed sizes against a fresh build from the relations, 0.35 s on 8 cores) in place of the 18-corner `make sizing`, and prints each configuration's elapsed time | answered for the sizing; the neuron's share is checked when it is built |
| DR18 | a fault known to go uncaught holds back every release | every OTA fault is caught by its named row, so none stands as out of reach | answered |
| DR19 | a planted fault that makes the neuron fire fast turns the rate bench into an hour's run | `benches/neuron_rate.sp` ends each current's transient by a count of FIRE edges (a ripple counter stops it when RESET falls after the fourth), with five expected periods as the cap for a neuron that does not fire; a copy of the schematic without Cint fires at 1.8 to 4.0 MHz, and its rate run ends all nine currents by the count in 4.6 s and reads a span of 2.2, far below 50 (tests/neuron.test, neuron-no-cint) ; the layout fault cint_open ends every current by the count too, spans 6.54 to 7.56, 28 s a corner on one core, and the neuron's faults check with it 436 s in the 2-core CI run | answered |
| DR20 | the budget lines do not hold against measured times | the OTA's faults timed again in `bash .ci/run` on a clean clone of commit 78576c7 pinned to 2 cores with no other run on the machine: 80 s of the OTA's 446 s sign-off, 119.7 s for the 300-sample phase margin case, and 39 min 48 s for the whole run ("Layout of hp_ota", planted faults); one rate run at ss_cold takes 27.5 s on one core on the extracted layout, written in the deck's header, and the neuron's whole sign-off with its five faults 632 s in the same 2-core run, within the plan's 15 minutes ("The integrate-and-fire neuron, hp_neuron") | answered |
| DR21 | the datasheet check compares figures that CI never makes | the figures made outside CI are result files in `docs/results/`, written by the make target that ran them (`make crossings`, `make schematic-figures`, `make mc N=300`), each with a first line naming the command, signoff's version and the digest of the design's inputs (`scripts/design_digest.sh`); `views/datasheet.py` fails on a missing, garbled, stale or wrongly stamped file and names the command that renews it (tests/test_datasheet.py: test_result_missing, test_result_garbled_stamp, test_result_garbled_row, test_result_stale, test_result_other_command); `make test` writes the datasheet again after the sign-off and compares its figures, not its stamps and dates, with `docs/hp_ota_datasheet.md` (`make datasheet-check`, tests/test_datasheet.py: test_compare) | answered |
| DR22 | the neuron's supply bench measures a railed integrator | `benches/neuron_supply.sp` holds RESET high with no input, so VMEM sits at VREF (0.9993 to 1.0000 V over the corners); on the extracted layout it reads 142.4 to 154.4 uA, 147.6 uA at tt, against 128.5 uA by hand from the OTA's 108.5 uA and the comparator's two 10 uA branches, within the test's 20 % (tests/neuron.test, neuron-supply-hand), the difference being the 0.6 um current sources' output conductance at VREF; the rate bench prints the mean current over the last two periods at 500 nA, 139.2 uA at tt ("The integrate-and-fire neuron, hp_neuron") | answered |
| DR23 | the Verilog-A model's starved-tail test cannot fail | `tests/model.test` holds the model to the extracted OTA at tt and ss_cold where the tail starves: open-loop GBW 0.2 and 0.4 V above the 10 % tail drop within 10 % (0.7 and 1.8 % off at tt, 1.1 and 2.6 % at ss_cold), the follower's step from 1.5 to 2.6 V within 15 % (12.6 % slow at tt, and 15.5 % at ss_cold, a listed miss), OUT at the step's end and the 2 Vpp follower's top within 50 mV (one miss, 51.2 mV at ss_cold, listed); the deliberate test bug patch `tests/faults/model_no_tail.patch` deletes the tail term, and the patched model misses the starved GBW by 13.8 and 20.8 % at tt and all five starved cases at ss_cold ("Behavioural model of hp_ota") | answered, with two listed misses |
| DR24 | each firing loses the charge that arrives in its dead time | the weight current is kept to the neuron's own 5 nA to 500 nA with a 4 us spike in the locked `synapse.limits.toml`; the row's unit holds the loss: its rate bench (`benches/unit_rate.sp`) drives the neuron through the synapse with SPK held high, and on the extracted tile its span is 95.36 at the least and its INL 0.636 % at the most, as the neuron's own with an ideal source ("The row's unit, hp_unit") | answered |
| DR25 | the synapse's matching target is looser than the row's match row | the binding row mc_q, sigma over mean of the charge at 50 nA over 30 samples at most 1 %, is in the locked `synapse.limits.toml`; the synapse's match bench (`benches/synapse_match.sp`) reads 0.897 % on the extracted layout in `signoff run signoff/synapse.toml` and 0.836 % on the schematic, with a mirror of 800 um2 a side | answered for the synapse; open: the row's match budget with the row's limits |
| DR26 | the crosstalk bench cannot be driven through the tile's ports | the row's unit keeps IW as a pin of its own at the tile's left edge, so the row has sixteen IW pins ("The row's unit, hp_unit") | open: the crosstalk bench with the row's limits |
| DR27 | the row's benches do not fit CI | `make row-timing` times one transient of sixteen extracted tiles from VREF to the first FIRE at 50 nA on one core and on four ("The row's unit, hp_unit"); two `d_cosim` controllers in one ngspice 45 run crash, so the timing gives each tile its controller's power-up pulse, and the row's benches need another way to run sixteen controllers | open: the row's short-form benches, their controllers and their 2-core times |
| DR28 | hp_ota5's swing-high row cannot be met at 4.5 V | the locked `ota5.limits.toml` writes the high edge as a headroom row, VDD minus 0.4 V at each supply, with the supply corners at ss_hot_rclow, fs_hot and sf_cold | open: hp_ota5's sizes, swing bench and its headroom test (issue 33) |
| DR29 | the synapse's packet_firing row measures the neuron's dead-time loss | the row is gone from the locked `synapse.limits.toml`, and the synapse's own rows hold the packet (the charge bench: q_inl, q_pedestal, leak, compliance; the match bench: mc_q); the pair is signed off as the row's unit by `signoff run signoff/unit.toml`, whose rate bench with the synapse as the source meets unit_rate_span at its five corners, 95.36 at the least | answered |
| DR30 | CI has no room for the later work | `make test` prints a time table of its steps, each sign-off's checks and each Tcl test file ("Continuous integration"); the model's fit left CI for `make model-fit`, its parameters a result file whose stamp `make views` checks (tests/test_cards.py: a stale design, model and signoff, and a garbled stamp each fail with `run make model-fit`); three Tcl tests read the sign-off's results or its extracted netlists instead of simulating and extracting again; the Tcl tests run in two processes at once; no test, case, row, corner, sample or fault was dropped. A clean clone of 364f9b9 pinned to 2 cores: 25 min 15 s, `make test` 1515 s, against 31 min 12 s for 74478c0 on the same machine; on 8 cores 12 min 40 s | answered |
| DR31 | the synapse's compliance row measures charge sharing, not the mirror | the charge bench moves SYN and DUMP together, runs 9 to 14 at 5, 50 and 500 nA with both at 0.8 V and at 1.2 V (compliance_pct, 0.285 % at the worst corner on the extracted layout, 0.066 % on the schematic), and takes the pedestal with IW at 0 and SYN at DUMP's level and 5 mV above and below it, runs 15 to 17 (q_pedestal_fc); the synapse's switches are cascodes whose gates rise to IW's own level, so STEER holds the mirror's level whichever way it is steered and shares no charge when SPK switches ("The current-mode synapse, hp_synapse") | answered |
| DR32 | hp_ota5's stress row is held only where it cannot fail | the locked stress row holds at all 24 corners over every transistor's terminal pairs, the pair of the two supply nets left out | open: the stress bench and its tests (issue 33) |
| DR33 | the synapse's pedestal at 125 C includes the output drain's leakage | the schematic writes each device's diffusion as its finger row draws it (`devices::diffusion`, tests/devices.test), so the junctions leak in the schematic's runs too; the diffusion on STEER is 22 um (tests/synapse.test, synapse-steer-drain), and the switches' row has no dummies, which in Magic's extraction doubled STEER's diffusion; the pedestal reads 0.244 fC at the worst corner, sf_hot, on the extracted layout, and at tt_hot 0.227 fC against 0.277 fC from the junctions' leakage over the window by hand (synapse-pedestal-hand) | answered |
| DR34 | the CI cut reads sign-off results before the sign-off runs | the Tcl tests run after `signoff run` in `make test`; `tests/signed.tcl` reads a sign-off's folder only after its report names the configuration, ends PASS or OPEN and lists inputs that are all unchanged, and fails on a missing or garbled report, a partial or failed run, a changed or deleted input, and a missing, repeated or non-numeric figure (tests/signed.test); tests/model.test, tests/neuron.test and tests/ota_pm_mismatch.test read through it | answered |
| DR35 | the ramp half of the row's crosstalk bench cannot fail | the plan judges the largest difference of VMEM over the whole window | open: the row's crosstalk bench, with the row's limits |

## Weaknesses found by probes and by reasoning

Each weakness that a probe or a line of reasoning found in the design or in the project's own
checks has its case written as a test in `make test`.

| case | test | state |
|---|---|---|
| the phase margin under mismatch at ss_hot_rclow: with Rz at 2.69 kohm, 2 of 300 samples read under 55 deg on the extracted layout (54.31 deg the least) | tests/ota_pm_mismatch.test, ota-pm-mismatch-rclow: the loop bench over 300 fixed-seed samples at ss_hot_rclow on the extracted layout, each held at 55 deg or more; the split by device group (`make pm-split`) and the three attempts are in "Layout of hp_ota", section "Phase margin under mismatch" | mended: Rz at 3.41 kohm, 57.54 deg the least of 300 |
| the model fit's replicas of M5, M7, Cc and Rz were typed into `views/fit_bench.sp`, so the change of Rz left the fitted rz at the former 2.7 kohm | `views/fit.py` copies them from the schematic's device lines; tests/test_fit.py holds the copy to the schematic, fails on a missing, garbled or misnumbered device line, and holds the replicas' Rz segments to `ota/sizes.tcl` (test_replicas_follow_the_committed_sizes) | mended: the fitted rz is 3.51 kohm at tt (`make views` with Rz at 3.41 kohm) |
| the slew bench's settling of an output that never moves: it measured 1 % settling round OUT's own value at the end of each half period, so a stuck output read near 0 ns | `benches/ota_slew.sp` counts an edge's settling only when OUT's final value lies within 10 mV of the edge's target, the input's level plus the offset read at 49 ns, and with that offset within 50 mV, and otherwise gives the whole half period; tests/ota_slew.test, ota-slew-stuck-output, holds OUT at 1.0 V through 10 ohm in a copy of the schematic and reads 1000 ns on both edges, and ota-slew-offset-bound and ota-slew-band-bound put an offset of 45 and 55 mV, and a final value 9 and 11 mV from the target, on either side of each bound; the settling at tt on the extracted layout reads 89.27 ns before and after the change | mended |
| the guard-ring check accepted a ring of a flattened block that carried any subcell's body label on its metal1 | `checks/guardring.tcl` holds each ring of a flattened block to the body label of the instance whose other labels lie inside it; tests/guardring.test, guardring-ota-other-body, relabels M6's ring with M10's body in a flattened copy of the OTA and reads `guardring BROKEN` | mended |
| the behavioural model's open-loop gain fell later than the transistor level's between the peak and the 6 dB edges, several dB apart inside 0.4 to 2.9 V, and the 2 Vpp follower's THD at ss -40 C read about 3 dB in the model's favour; the side-by-side test compared mostly points the fit was fitted to | tests/model.test, model-tt-gain-levels, model-worst1-gain-levels and model-worst2-gain-levels hold the gain at every level of the swing scan inside the window that the fit is not fitted to within 1 dB, and model-tt-thd, model-worst1-thd and model-worst2-thd the THD within 2 dB, at tt and the two corners of greatest difference found by running every card; fitted cases are printed as such; the deliberate test bug patch `tests/faults/model_flat_knee.patch` is caught at all three corners ("Behavioural model of hp_ota") | gain mended: 0.83 dB the most at any corner; THD listed misses at fs_hot (9.05 dB) and ss (4.89 dB) after three attempts |
