# Behavioural model of hp_ota

`views/hp_ota.va` is a Verilog-A model of the OTA for simulations of many blocks at once, such
as a row of neurons. Its ports are those of the `.subckt hp_ota` line, in the same order, so it
replaces the transistor level line for line. OpenVAF compiles it into an OSDI library that
ngspice loads. `views/fit.py` fits a parameter card for each corner of the OTA's limits to the
extracted OTA outside CI (`make model-fit`), and a test in `make test` holds the model to the
extracted OTA side by side.

## The model

| part | what it does | parameters |
|---|---|---|
| first stage | a transconductance gm1 from INP + vos - INN into an inner node, with its resistance r1 and capacitance c1; its current is limited to the tail's share of irise on a rising edge and of ifall on a falling one | gm1, r1, c1, irise, ifall, vos |
| starved tail | the tail current against the lower of the two inputs, (1 + lambda (vref - v)) times a logistic step at vtail of width wtail, one at vref = 1.0 V. gm1 goes as its power alpha, the first stage's gain as its power gamma, and both current limits with it. | lambda, vtail, wtail, alpha, gamma |
| compensation | Cc in series with Rz from the inner node to OUT | cc, rz |
| second stage | M7 sources i7 from VDD, and M6 sinks up to any current with transconductance gm6. Each carries half the output conductance 1/r2 and leaves saturation by the knee v / (v^n + a^n)^(1/n) of its drain voltage v, with a = alow and n = nlow for M6 and ahigh and nhigh for M7, so OUT stays within the rails and the open-loop gain falls towards each rail as the transistor level's does. co loads OUT. | gm6, r2, i7, alow, nlow, ahigh, nhigh, co |
| inputs | the pair's gate capacitance on INP and on INN | cin |
| bias pin | a PMOS diode from VDD, i = kbias (VSG - vtbias)^2 | kbias, vtbias |
| supply | VDD carries the bias pin's current, M7's source, the tail's share of itail and irest | itail, irest |
| noise | white and 1/f densities referred to the input | white, flicker |

The model has no temperature or process terms. Each corner has a parameter set of its own, and
each set holds for the bench's 10 uA from IBIAS. The load is not part of the model, so the second
pole moves with the capacitance on OUT as it does on the transistor level.

## Using the model

`make views` compiles the model into `build/views/hp_ota.osdi`. The parameter cards are in
`views/hp_ota_models.spice`, one for each corner of the OTA's limits, named `hp_ota_` and the
corner's name as `signoff/ota.limits.toml` gives it: `hp_ota_tt` at the typical corner,
`hp_ota_ss_cold` for slow transistors at -40 C, `hp_ota_ss_hot_rclow` for slow transistors at
125 C with the passives low, and so on. Pick the card of the corner that you simulate. The model
has no temperature or process terms, so the card and not the deck's `.temp` sets the corner. The
comment lines above each card name its corner and the output levels its knees are fitted at,
and the card of the narrowest input range says "least icmr_high". In your deck, include the
cards, place the model with an `N` line, and load the library before the circuit:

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
parameter file. It took 2 minutes on 8 cores on 2026-12-26, so it is a design command and not
part of `make test`. The fit reads only figures of the extracted OTA, through `signoff sim`:

1. The benches of `signoff/ota.toml` at the 18 corners in one run, and `views/fit_bench.sp`
   (through `views/fit.toml`) at the 18 corners in another. The fit bench sweeps the tail current
   of a replica of M5 against INN from 0 to 3.2 V, reads Cc, Rz and M7 from replicas of their
   devices, the output resistance and the input capacitance by AC runs, and V(IBIAS) at 8, 10 and
   12 uA. The fit copies the replicas from the schematic's device lines into
   `build/views/fit_replicas.spice`, so that they follow `ota/sizes.tcl`. The corner of least
   icmr_high is named on its card.
2. Each corner on its own, one core each: the tail's shape by least squares on the sweep, and
   alpha and gamma from the ac bench at four input levels, 0.3 and 0.2 V under and 0.6 and 0.7 V
   over the level where the tail has dropped 10 %, so that they stay clear of the levels the test
   holds.
3. gm1, r1 and gm6 from the ac bench's gain, GBW and phase margin, on the model's small-signal
   circuit read as the bench reads it, with c1 = 0.15 pF and co = 0.2 pF as estimates of the
   parasitics that the figures cannot separate.
4. The output stage's knees, alow, nlow, ahigh and nhigh, by least squares on the swing bench's
   scan of the open-loop gain against the output level, from the model's own equations for the
   second stage: at every other level inside the 6 dB window, from the first, at the ac bench's
   level of 1.65 V, and at the window's two edges. r2, gm6 and i7 are then set so that the stage
   has the measured output resistance, the fitted transconductance and M7's current at 1.65 V.
   The levels fitted are written above the card.
5. The noise densities from the noise bench at 1 MHz (white) and 10 kHz (the excess as 1/f),
   irest from the supply bench, kbias and vtbias from the three bias points.
6. Three rounds of the model's own slew, offset and swing benches, each correcting irise,
   ifall, vos, alow and ahigh by the error of the last round. A round that would change a
   parameter by more than a factor of 2 stops the fit, since it means that a run of the model went
   wrong.

The file's first line is its stamp, in the form `* make model-fit, signoff 1.6c, design
DIGEST, model DIGEST`. The design digest is that of the result files in `docs/results/`
(`scripts/design_digest.sh`), over the OTA's layout sources, its schematic as the writer makes it,
its benches and its locked limits. The model digest
(`scripts/design_digest.sh model`) covers the model's own sources: `views/hp_ota.va`,
`views/fit.py`, the three benches of `views/` and their two configurations. `make views` checks
the stamp and the cards with `views/cards.py` before it copies the file into `build/views/`. A
missing file, a garbled first line or card, a stamp of another command, a signoff version or
digest that differs from the present one, or a corner of the limits without its card fails
`make views`, and so `make test`, with the message `run make model-fit`. After a change to the
OTA or to the model, run `make model-fit`, then `make test`, and commit the new
`views/hp_ota_models.spice`.

## Side by side with the extracted OTA

`tests/model.test` runs each case on the model through the same benches as on the extracted
OTA. The test runs after the OTA's sign-off in `make test`. The extracted OTA's ac, slew, swing,
icmr and thd figures and its swing scans are read from that sign-off's own runs
(`tests/signed.tcl`), and its step, follower and starved ac cases run on the netlist that the
sign-off extracted. A missing sign-off, one that ended otherwise than PASS or OPEN, or one whose
inputs have changed since, fails the test.

A case that the fit is fitted to is printed as fitted. It shows that the fit reproduces its
target and counts as no agreement: the open-loop gain, GBW and phase margin, the two slew rates
and the two swing edges, and the gain at the swing scan's fitted levels. The cases held are
these.

| case | where | limit |
|---|---|---|
| GBW at two starved levels, 0.2 and 0.4 V above the level where the transistor level's tail has dropped 10 % | tt and the corner of the narrowest input range, ss_cold today | 10 % |
| the follower's step from 1.5 V to 2.6 V (`views/step_bench.sp`): slew from 10 % to 50 %, and OUT after 2 us | the same | 15 %, and 50 mV |
| the 2 Vpp follower around 1.5 V at 10 kHz (`views/follower_bench.sp`): top and bottom | the same | 50 mV |
| the open-loop gain at each level of the swing scan inside the transistor level's 6 dB window that the fit is not fitted to | tt and the two corners of greatest difference | 1 dB |
| the 2 Vpp follower's THD at 10 kHz, the THD bench of `benches/ota_thd.sp` | the same | 2 dB |

The gain's limit is the peak gain's own 1 dB, so that one bound covers the gain wherever you
drive OUT. The THD's 2 dB is 26 % of the distortion's amplitude. The two corners of greatest
difference are found by running every card once on the swing and THD benches: each corner's
score is the larger of its greatest gain error over 1 dB and its THD error over 2 dB, and the two
greatest scores other than tt's are held. The test prints every corner's figures.

Every corner's figures, from `make model-fit` and tests/model.test alone in Magic's interpreter
on 2026-12-26, against the OTA's sign-off of the same sources:

| corner | greatest gain error at the levels not fitted, dB | THD of the model, dB | THD of the extracted OTA, dB | THD error, dB |
|---|---|---|---|---|
| tt | 0.60 | -82.37 | -82.31 | 0.06 |
| tt_cold | 0.60 | -76.76 | -76.36 | 0.40 |
| tt_hot | 0.34 | -83.21 | -85.08 | 1.87 |
| ss | 0.44 | -82.08 | -77.19 | 4.89 |
| ss_cold | 0.60 | -73.21 | -69.88 | 3.33 |
| ss_hot | 0.28 | -85.22 | -83.90 | 1.32 |
| ff | 0.71 | -82.60 | -83.73 | 1.13 |
| ff_cold | 0.83 | -79.33 | -79.96 | 0.63 |
| ff_hot | 0.38 | -82.92 | -83.50 | 0.58 |
| sf | 0.59 | -79.36 | -78.48 | 0.88 |
| sf_cold | 0.64 | -67.51 | -67.18 | 0.33 |
| sf_hot | 0.30 | -82.95 | -83.95 | 1.00 |
| fs | 0.59 | -83.23 | -79.07 | 4.16 |
| fs_cold | 0.69 | -81.32 | -79.15 | 2.17 |
| fs_hot | 0.36 | -83.08 | -74.04 | 9.04 |
| ss_hot_rclow | 0.27 | -87.11 | -84.54 | 2.57 |
| fs_hot_rclow | 0.37 | -83.62 | -78.74 | 4.88 |
| ss_hot_rchigh | 0.27 | -83.52 | -83.04 | 0.48 |

The model holds the gain against the output level within 0.83 dB at every corner. Its THD is
within 2 dB at 11 corners and reads up to 9.05 dB low at the others, so the held cases at fs_hot
and ss are listed misses in `tests/misses.txt`, with the three attempts made on them. At 10 kHz
the follower's error is set by the first stage's transconductance and by the open-loop gain along
the follower's path, where the input and OUT move together. The model takes the first from the ac
bench at OUT = 1.65 V and the second from the swing scan at INN = 1.0 V, and the transistor
level's gain along the path is not the product of the two. Where you read THD from the model,
allow for the transistor level's to be up to 9 dB higher.

The agreement at each held case, from the same run, is this. The datasheet's section
"Behavioural model" gives the same table from each `make test`.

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

The model is too starved on the step, 12.6 % slow at tt and 15.5 % at ss_cold, and too little
starved at the follower's top at ss_cold. Both cases at ss_cold miss their tolerance, the step by
0.5 % and the top by 1.2 mV, and stand as listed misses.

`tests/faults/model_no_tail.patch` deletes the model's tail term. The test applies it to a copy,
compiles the copy and runs the starved cases again. Without the tail term, the model misses both
starved GBW cases at tt (13.8 % and 20.8 % off), and all five starved cases at ss_cold, so the
test catches it at both corners. `tests/faults/model_flat_knee.patch` gives both knees the former
model's shape, tanh of the drain voltage over 0.13 V. With it the gain misses a level not fitted
by 3.66 dB at tt, 3.71 dB at fs_hot and 3.32 dB at ss, so the gain case catches it at all three
corners.
