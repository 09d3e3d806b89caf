* Rate benches' run over nine currents

* Control lines, included inside a rate bench's .control. The bench's input current is the
* parameter iin. Writes rates.txt, the rate in kHz at each current in nA, for the fit.

* Cint dV of the sizes (2.126 pF, 1.2 V) and a dead-time allowance, for the run's length only
let charge = 2.126e-12 * 1.2
let dead = 300e-9
let power_up = 500e-9
let currents = 5e-9 * 10^(vector(9)/4)
setplot const
let rates = vector(9)
let idd_firing_ua = 0
let k = 0
while k < 9
  let i = currents[k]
  alterparam iin = $&i
  reset
  stop when v(done) > 0.5
  stop when v(held) > 1.65
  let period = charge / i + dead
  let tstop = power_up + 5 * period
  let tmax = period / 100
  tran $&tmax $&tstop 0 $&tmax

  * A controller that failed to load leaves RESET low throughout, and ngspice goes on: make
  * that an error, which voids the run. The first transient holds the power-up pulse; later
  * ones of a stuck neuron may rightly hold no RESET at all.
  let answered = vecmax(v(reset)) gt 1.65
  if k = 0
    if answered = 0
      echo "the controller never raised RESET"
      let void = controller_never_answered
    end
  end

  * FIRE's rising crossings of 1.65 V, interpolated; the last three of them
  let n = length(time)
  let ta = time[0,n-2]
  let tb = time[1,n-1]
  let ya = v(fire)[0,n-2]
  let yb = v(fire)[1,n-1]
  let c = (ya lt 1.65)*(yb ge 1.65)
  let tc = ta + (1.65 - ya)/(c*(yb - ya) + 1 - c)*(tb - ta)
  let edges = mean(c)*length(c)
  let last = vecmax(c*tc)
  let c2 = c*(tc lt last)
  let second = vecmax(c2*tc)
  let c3 = c2*(tc lt second)
  let third = vecmax(c3*tc)

  * the rate from the last two periods; fewer than three edges read 0
  let f = edges ge 2.5 ? 2/(last - third)/1e3 : 0
  let const.rates[const.k] = f

  * the mean supply current over the same two periods at the highest current
  if k = 8
    let idd_firing = 0
    if edges ge 2.5
      meas tran idd_mean avg i(vdd) from=$&third to=$&last
      let idd_firing = -1e6*idd_mean
    end
    let const.idd_firing_ua = idd_firing
  end
  echo "edges at $&i A: $&edges"
  destroy
  setplot const
  let k = k + 1
end

* rates for the fit
setplot const
echo "idd_firing_ua = $&idd_firing_ua"
setplot new
let current_na = const.currents*1e9
let rate_khz = const.rates
setscale current_na
wrdata rates.txt rate_khz
