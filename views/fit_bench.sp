* hp_ota figures for the behavioural model's fit

* INN at 1.0 V and OUT held at 1.65 V by the bench servo into INP, as in the ac bench. The
* replicas of M5, M7, Cc and Rz, with their terminals held by the bench, are copied from the
* schematic's device lines into build/views/fit_replicas.spice by views/fit.py, since the
* devices inside hp_ota are renumbered after extraction.
Vdd vdd 0 {vdd}
Iref ibias 0 10u
X1 vdd 0 inp inn out ibias hp_ota
CL out 0 2p
Vinn inn 0 DC 1.0 AC 0
Iout 0 out DC 0 AC 0
.include $ROOT/benches/servo.sp

* tail replica, its drain held at V(TAIL)
Etail tail_copy 0 x1.tail 0 1
Vreplica tail_copy replica_drain 0

* second-stage source replica, its drain at 1.65 V
Vm7 m7_drain 0 1.65

* compensation replicas, each on a source of its own
Vcc cc_top 0 DC 0 AC 0
Vrz rz_a 0 0.1
.include $ROOT/build/views/fit_replicas.spice

.control
* quiescent currents and Rz
op
let i5 = 1e6*abs(i(vreplica))
let i7 = 1e6*abs(i(vm7))
let rz = 0.1/abs(i(vrz))/1e3
echo "i5_ua = $&i5"
echo "i7_ua = $&i7"
echo "rz_kohm = $&rz"

* tail current against INN, written for the fit
dc vinn 0 3.2 0.02
let itail = abs(i(vreplica))
wrdata tail.txt itail
destroy

* bias pin voltage at three reference currents
dc iref 8u 12u 2u
let vsg = v(vdd) - v(ibias)
let vsg8 = vsg[0]
let vsg10 = vsg[1]
let vsg12 = vsg[2]
echo "vsg8_v = $&vsg8"
echo "vsg10_v = $&vsg10"
echo "vsg12_v = $&vsg12"
destroy

* Output resistance at 1 mHz, where the servo still feeds part of OUT back to INP: one run
* driven at INP and one at OUT give v(out) = A v(inp) + Z i, solved for Z. Cc and the input
* capacitance at INN, INP held by Cservo, at 1 MHz.
ac lin 1 1e-3 1e-3
let again = v(out)/v(inp)
alter @vac[acmag]=0
alter @iout[acmag]=1
ac lin 1 1e-3 1e-3
let zout = v(out) - ac1.again*v(inp)
let rout = mag(zout)/1e6
echo "rout_mohm = $&rout"
alter @vcc[acmag]=1
ac lin 1 1e6 1e6
let cc = mag(i(vcc))/(2*pi*1e6)*1e12
echo "cc_pf = $&cc"
destroy
alter @iout[acmag]=0
alter @vcc[acmag]=0
alter @vinn[acmag]=1
ac lin 1 1e6 1e6
let cin = abs(imag(i(vinn)))/(2*pi*1e6)*1e12
echo "cin_pf = $&cin"
.endc
.end
