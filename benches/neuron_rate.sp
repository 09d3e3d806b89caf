* hp_neuron firing rate over two decades of input current

* One run at ss_cold took 27.5 s on one core on the extracted layout, signoff sim's own start
* included.

* VREF 1.0 V, VTH 2.2 V, IBIAS a 10 uA sink, and Isyn drawn from SYN at nine currents from 5 nA
* to 500 nA, four a decade. The controller answers FIRE through d_cosim. A ripple counter of
* FIRE edges stops each transient at the fourth edge, so a neuron that fires far too fast still
* ends its run at once; one that fires less stops at five expected periods, and one whose FIRE
* stays high stops within a microsecond.
*
* The transient stops when RESET falls after the fourth edge, and not at the edge itself: the
* controller keeps its state from one run to the next, and a run stopped inside its RESET window
* leaves it there, so that it never answers FIRE in the next run.
Vdd vdd 0 {vdd}
Iref ibias 0 10u
Vref vref 0 1.0
Vth vth 0 2.2
.param iin=5n
Isyn syn 0 DC {iin}
X1 vdd 0 ibias syn vref vth reset fire vmem hp_neuron

.include $ROOT/benches/rate_controller.sp
.model controller d_cosim simulation="$ROOT/build/controller/controller.so"

.control
.include $ROOT/benches/rate.ctl
.endc
.end
