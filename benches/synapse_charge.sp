* hp_synapse charge per spike

* One run at ss_cold took 5.0 s on one core on the extracted layout, signoff sim's own start
* and the extraction included.

* SYN and DUMP held at one level by sources, the weight current sourced into IW, and one 4 us
* spike on SPK from 0 to 3.3 V with 2 ns edges. The charge is the integral of the current drawn
* out of SYN from 50 ns before the spike to 0.5 us after it.
Vdd vdd 0 {vdd}
.param iw=50n start=50n level=1.0 offset=0 high=3.3
Iw vdd iw PWL(0 {start} 10u {start} 10.001u {iw})
Vsyn syn 0 {level + offset}
Vdump dump 0 {level}
Vspk spk 0 PULSE(0 {high} 1u 2n 2n 3.998u 1)
X1 vdd 0 iw spk syn dump hp_synapse

.control
* runs 0 to 8: the nine currents at 1.0 V; 9 to 14: 5, 50 and 500 nA at 0.8 V and at 1.2 V;
* 15 to 17: the pedestal, IW at 0 and SYN at DUMP's level, 5 mV above and 5 mV below it
let currents = 5e-9 * 10^(vector(9)/4)
let run_iw = vector(18) * 0
let run_level = vector(18) * 0 + 1.0
let run_offset = vector(18) * 0
let k = 0
while k < 9
  let run_iw[k] = currents[k]
  let k = k + 1
end
let run_iw[9] = 5n
let run_iw[10] = 50n
let run_iw[11] = 500n
let run_iw[12] = 5n
let run_iw[13] = 50n
let run_iw[14] = 500n
let run_level[9] = 0.8
let run_level[10] = 0.8
let run_level[11] = 0.8
let run_level[12] = 1.2
let run_level[13] = 1.2
let run_level[14] = 1.2
let run_offset[16] = 5m
let run_offset[17] = -5m
let charges = vector(18)

let k = 0
while k < 18
  let i = run_iw[k]
  let lev = run_level[k]
  let off = run_offset[k]
  alterparam iw = $&i
  alterparam start = $&i
  alterparam level = $&lev
  alterparam offset = $&off
  reset
  * Steps of up to 10 ns: the edges' breakpoints keep them short where the current moves, and the
  * charges read within 0.01 fC of steps of 0.5 ns, in a seventh of the time.
  tran 0.5n 5.6u 0 10n
  let out = -i(vsyn)
  meas tran q integ out from=0.95u to=5.5u
  let qfc = q*1e15
  echo "charge at $&i A, SYN $&lev V + $&off V: $&qfc fC"
  let const.charges[const.k] = qfc
  destroy
  setplot const
  let k = k + 1
end

* SYN's current with SPK low at 500 nA
alterparam iw = 500n
alterparam start = 500n
alterparam level = 1.0
alterparam offset = 0
reset
op
let leak = abs(i(vsyn))*1e12
echo "leak_pa = $&leak"
destroy
setplot const

* the mirror's settling after IW steps from 0 to 5 nA at 10 us with SPK low: DUMP's current
* within 1 % of its value at 2 ms
alterparam iw = 5n
alterparam start = 0
alterparam high = 0
reset
tran 1u 2m 0 1u
let out = -i(vdump)
let target = out[length(out) - 1]*0.99
meas tran settle when out = $&target rise=1
let settle_us = (settle - 10u)*1e6
echo "settle_5na_us = $&settle_us"
destroy
setplot const

* the fit's files: IW in nA against the charge in fC, and the offset in mV against the charge
setplot new
let iw_na = const.currents*1e9
let q = const.charges[0,8]
setscale iw_na
wrdata charges.txt q
setplot new
let iw_na = const.run_iw[9,11]*1e9
let q = const.charges[9,11]
setscale iw_na
wrdata low.txt q
setplot new
let iw_na = const.run_iw[12,14]*1e9
let q = const.charges[12,14]
setscale iw_na
wrdata high.txt q
setplot new
let offset_mv = const.run_offset[15,17]*1e3
let q = const.charges[15,17]
setscale offset_mv
wrdata pedestal.txt q
.endc
.end
