* hp_unit firing rate over two decades of weight current

* One run at ss_cold took 27.1 s on one core on the extracted tile, signoff sim's own start and
* the extraction included.

* The neuron's rate bench with the synapse as the source: SPK held high, so that the synapse
* draws the weight current out of SYN without a break, and the weight current sourced into IW at
* nine levels from 5 nA to 500 nA, four a decade. VREF and DUMP at 1.0 V, VTH at 2.2 V, IBIAS a
* 10 uA sink. The controller, the FIRE edge counter and the run over the currents are the neuron
* bench's.
Vdd vdd 0 {vdd}
Iref ibias 0 10u
Vref vref 0 1.0
Vth vth 0 2.2
Vspk spk 0 3.3
.param iin=5n
Iw vdd iw DC {iin}
X1 vdd 0 vref vth vref ibias iw spk reset fire hp_unit

.include $ROOT/benches/rate_controller.sp
.model controller d_cosim simulation="$ROOT/build/controller/controller.so"

.control
.include $ROOT/benches/rate.ctl
.endc
.end
