* hp_ota slew rate and 1 % settling

* Unity-gain follower, the input stepped 0.5 V to 1.5 V at 50 ns and back at 1.05 us, 1 ns edges.
* Each edge has a half period of 1 us, and OUT at its end is the edge's final value.
Vdd vdd 0 {vdd}
Iref ibias 0 10u
Vin inp 0 PULSE(0.5 1.5 50n 1n 1n 999n 2u)
X1 vdd 0 inp out out ibias hp_ota
CL out 0 2p

.control
tran 0.5n 2.05u

* the waveforms, for the datasheet's plot
wrdata step.txt v(out) v(inp)

* Crossings are interpolated between successive points by vector arithmetic and not by meas,
* since a meas that finds no crossing voids the run. A level never crossed reads at the start or
* the end of the half period, so an output that never gets there prints a low slew rate.
let n = length(time)
let ta = time[0,n-2]
let tb = time[1,n-1]

* The offset before the first step, OUT - INP at 49 ns, sets each edge's target: the input's
* level plus that offset. An offset over 50 mV, far past any sample's, is an output that does
* not follow, and then no edge counts as settled.
let k0 = vecmax((time le 49e-9)*vector(n))
let offset = v(out)[k0] - v(inp)[k0]
let follows = abs(offset) le 0.05

* each edge on a waveform that rises through 0.6 and 1.4 V: the falling one on 2 V - V(OUT)
let start_rise = 50e-9
let end_rise = 1.05e-6
let wave_rise = v(out)
let target_rise = 1.5 + offset
let start_fall = 1.05e-6
let end_fall = 2.05e-6
let wave_fall = 2 - v(out)
let target_fall = 2 - (0.5 + offset)
foreach edge rise fall
  let ts = start_$edge
  let te = end_$edge
  let y = wave_$edge
  let ya = y[0,n-2]
  let yb = y[1,n-1]

  * 10 %, the first crossing after the step
  let c = (ya lt 0.6)*(yb ge 0.6)
  let tc = ta + (0.6 - ya)/(c*(yb - ya) + 1 - c)*(tb - ta)
  let c = c*(tc gt ts)*(tc lt te)
  let first = vecmin(c*tc + (1 - c)*te)
  let first = first ge te ? ts : first

  * 90 %, the first crossing after 10 %
  let c = (ya lt 1.4)*(yb ge 1.4)
  let tc = ta + (1.4 - ya)/(c*(yb - ya) + 1 - c)*(tb - ta)
  let c = c*(tc gt first)*(tc le te)
  let second = vecmin(c*tc + (1 - c)*te)
  let sr_$edge = 0.8/(second - first)/1e6

  * last crossing of the 10 mV band round the final value
  let k = vecmax((time le te)*vector(n))
  let e = abs(y - y[k])
  let ea = e[0,n-2]
  let eb = e[1,n-1]
  let c = (ea gt 0.01) ne (eb gt 0.01)
  let tc = ta + (0.01 - ea)/(c*(eb - ea) + 1 - c)*(tb - ta)
  let c = c*(tc gt ts)*(tc le te)
  let settled = (vecmax(c*tc + (1 - c)*ts) - ts)*1e9

  * Settling counts only when the final value lies within the band of the target: an output
  * that never reaches it reads the whole half period.
  let reached = follows*(abs(y[k] - target_$edge) le 0.01)
  let settle_$edge = reached ? settled : (te - ts)*1e9
end

* the slower edge's settling
let settle = settle_fall gt settle_rise ? settle_fall : settle_rise
echo "sr_rise_vus = $&sr_rise"
echo "sr_fall_vus = $&sr_fall"
echo "settle_rise_ns = $&settle_rise"
echo "settle_fall_ns = $&settle_fall"
echo "settle_ns = $&settle"
.endc
.end
