* hp_synapse charge of one spike at 50 nA

* One run at ss_cold took 2.0 s on one core on the extracted layout, signoff sim's own start
* and the extraction included.

* The charge bench's spike and window at one current, so that each mismatch sample is one short
* transient.
Vdd vdd 0 {vdd}
Iw vdd iw 50n
Vsyn syn 0 1.0
Vdump dump 0 1.0
Vspk spk 0 PULSE(0 3.3 1u 2n 2n 3.998u 1)
X1 vdd 0 iw spk syn dump hp_synapse

.control
tran 0.5n 5.6u 0 10n
let out = -i(vsyn)
meas tran q integ out from=0.95u to=5.5u
let q_fc = q*1e15
echo "q_fc = $&q_fc"
.endc
.end
