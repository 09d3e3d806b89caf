# Behavioural model of hp_ota

`views/hp_ota.va` is a Verilog-A model of the OTA for simulations of many blocks at once, such
as a row of neurons. Its ports are those of the `.subckt hp_ota` line, in the same order, so it
replaces the transistor level line for line. OpenVAF compiles it into an OSDI library that
ngspice loads. `views/fit.py` fits its parameters to the extracted OTA at two corners outside CI
(`make model-fit`), and a test in `make test` holds the model to the extracted OTA side by side.

## The model

| part | what it does | parameters |
|---|---|---|
| first stage | a transconductance gm1 from INP + vos - INN into an inner node, with its resistance r1 and capacitance c1; its current is limited to the tail's share of irise on a rising edge and of ifall on a falling one | gm1, r1, c1, irise, ifall, vos |
| starved tail | the tail current against the lower of the two inputs, (1 + lambda (vref - v)) times a logistic step at vtail of width wtail, one at vref = 1.0 V. gm1 goes as its power alpha, the first stage's gain as its power gamma, and both current limits with it. | lambda, vtail, wtail, alpha, gamma |
| compensation | Cc in series with Rz from the inner node to OUT | cc, rz |
| second stage | M7 sources i7 from VDD, and M6 sinks up to any current with transconductance gm6. Each carries half the output conductance 1/r2 and leaves saturation as tanh of its drain voltage over alow or ahigh, so OUT stays within the rails. co loads OUT. | gm6, r2, i7, alow, ahigh, co |
| inputs | the pair's gate capacitance on INP and on INN | cin |
| bias pin | a PMOS diode from VDD, i = kbias (VSG - vtbias)^2 | kbias, vtbias |
| supply | VDD carries the bias pin's current, M7's source, the tail's share of itail and irest | itail, irest |
| noise | white and 1/f densities referred to the input | white, flicker |

The model has no temperature or process terms. Each corner has a parameter set of its own, and
each set holds for the bench's 10 uA from IBIAS. The load is not part of the model, so the second
pole moves with the capacitance on OUT as it does on the transistor level.

## Using the model

`make views` compiles the model into `build/views/hp_ota.osdi`. The parameter sets are `.model`
cards in `views/hp_ota_models.spice`: `hp_ota_tt`, and one for the corner where the input range
is narrowest, `hp_ota_ss_cold` today. The comment line above that card names it as that corner. In your deck,
include the cards, place the model with an `N` line, and load the library before the circuit:

```spice
.include views/hp_ota_models.spice
N1 vdd 0 inp inn out ibias hp_ota_tt
.control
pre_osdi build/views/hp_ota.osdi
```

Leave ngspice's `rshunt` option unset in a deck that runs the model. With `rshunt=1e12`, the AC
solution of the model's inner nodes is wrong, and it changes with where the sweep starts. In the
ac bench's deck at tt, the open-loop gain at 17.8 MHz read -1.75 dB in a sweep from 1 Hz and
-0.47 dB in one from 100 kHz, against -0.47 dB from either start with no `rshunt`. For this reason `views/model.toml`, the configuration that runs
the model's benches, includes `benches/ota.toml` and not `signoff/ota.toml`.

## The fit

`make model-fit` runs `python3 views/fit.py views/hp_ota_models.spice` and writes the committed
parameter file. It took 142 s on 2 cores when `make views` still ran it, in a clean-clone CI run
of 74478c0 pinned to 2 cores, so it is now a design command and not part of `make test`. The fit reads only figures of the extracted OTA, through `signoff sim`:

1. The icmr bench at the 18 corners. The corner of least icmr_high gets the second set.
2. At tt and that corner, the benches of `signoff/ota.toml`, and `views/fit_bench.sp` (through
   `views/fit.toml`), which sweeps the tail current of a replica of M5 against INN from 0 to
   3.2 V, reads Cc, Rz and M7 from replicas of their devices, the output resistance and the
   input capacitance by AC runs, and V(IBIAS) at 8, 10 and 12 uA. The fit copies the replicas
   from the schematic's device lines into `build/views/fit_replicas.spice`, so that they follow
   `ota/sizes.tcl`.
3. The tail's shape by least squares on the sweep. alpha and gamma from the ac bench at four
   input levels, 0.3 and 0.2 V under and 0.6 and 0.7 V over the level where the tail has dropped
   10 %, so that they stay clear of the levels the test holds.
4. gm1, r1 and gm6 from the ac bench's gain, GBW and phase margin, on the model's small-signal
   circuit read as the bench reads it, with c1 = 0.15 pF and co = 0.2 pF as estimates of the
   parasitics that the figures cannot separate.
5. The noise densities from the noise bench at 1 MHz (white) and 10 kHz (the excess as 1/f),
   irest from the supply bench, kbias and vtbias from the three bias points.
6. Three rounds of the model's own slew, offset and swing benches, each correcting irise,
   ifall, vos, alow and ahigh by the error of the last round.

The file's first line is its stamp, in the form `* make model-fit, signoff 1.6c, design
DIGEST, model DIGEST`. The design digest is that of the result files in `docs/results/`
(`scripts/design_digest.sh`), over the OTA's sources, benches and locked limits. The model digest
(`scripts/design_digest.sh model`) covers the model's own sources: `views/hp_ota.va`,
`views/fit.py`, the three benches of `views/` and their two configurations. `make views` checks
the stamp with `views/cards.py` before it copies the file into `build/views/`. A missing file, a
garbled first line or card, a stamp of another command, or a signoff version or digest that
differs from the present one fails `make views`, and so `make test`, with the message `run make
model-fit`. After a change to the OTA or to the model, run `make model-fit`, then `make test`,
and commit the new `views/hp_ota_models.spice`.

## Side by side with the extracted OTA

`tests/model.test` runs each case on the model through the same benches as on the extracted
OTA, at tt and at ss_cold. The test runs after the OTA's sign-off in `make test`. The extracted
OTA's ac, slew, swing and icmr figures are read from that sign-off's own runs at the two corners
(`tests/signed.tcl`), and its step, follower and starved ac cases run on the netlist that the
sign-off extracted. A missing sign-off, one that ended otherwise than PASS or OPEN, or one whose
inputs have changed since, fails the test. Each tolerance is the test's own.
The starved levels are 0.2 and 0.4 V above the level where the transistor level's tail current
has dropped 10 % from its value at 1.0 V, 1.387 V at tt and 1.336 V at ss_cold. The step runs a
follower from 1.5 V to 2.6 V (`views/step_bench.sp`), and the follower case drives 2 Vpp at
10 kHz around 1.5 V (`views/follower_bench.sp`). Run: tests/model.test alone in Magic's interpreter on 2026-12-25, with Rz at 3.41 kohm.

| case | tolerance | tt model | tt transistor level | ss_cold model | ss_cold transistor level |
|---|---|---|---|---|---|
| open-loop gain, dB | 1 dB | 73.451 | 73.452 | 72.671 | 72.670 |
| GBW, MHz | 10 % | 17.436 | 17.435 | 19.479 | 19.479 |
| open-loop phase margin, deg | 5 deg | 76.276 | 76.278 | 80.604 | 80.611 |
| rising slew, V/us | 15 % | 13.361 | 13.363 | 12.506 | 12.507 |
| falling slew, V/us | 15 % | 17.394 | 17.397 | 16.831 | 16.830 |
| swing low, V | 50 mV | 0.27885 | 0.27885 | 0.26767 | 0.26767 |
| swing high, V | 50 mV | 3.1069 | 3.1069 | 3.1218 | 3.1218 |
| GBW at the first starved level, MHz | 10 % | 15.424 | 15.323 | 17.063 | 16.886 |
| GBW at the second starved level, MHz | 10 % | 14.703 | 14.439 | 16.093 | 15.680 |
| step's slew from 10 % to 50 %, V/us | 15 % | 10.616 | 12.206 | 8.767 | 10.413 |
| step's OUT after 2 us, V | 50 mV | 2.5717 | 2.5500 | 2.3769 | 2.3593 |
| follower's top, V | 50 mV | 2.4993 | 2.5008 | 2.4788 | 2.4280 |
| follower's bottom, V | 50 mV | 0.4998 | 0.49973 | 0.49998 | 0.49996 |

The first seven cases are the fit's own targets, so they show that the fitted model reproduces
them. The six starved cases are not fitted. The model is too starved on the step, 13.0 % slow at
tt and 15.8 % at ss_cold, and too little starved at the follower's top at ss_cold. Both cases at
ss_cold miss their tolerance, the step by 0.8 % and the top by 0.8 mV, and stand as listed misses
in `tests/misses.txt`.

`tests/faults/model_no_tail.patch` deletes the model's tail term. The test applies it to a copy,
compiles the copy and runs the starved cases again. Without the tail term, the model misses both
starved GBW cases at tt (13.8 % and 20.8 % off), and all five starved cases at ss_cold, so the
test catches it at both corners.
