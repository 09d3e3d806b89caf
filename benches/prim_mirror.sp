* prim_mirror: ratio error of every signed-off mirror, outputs held at the diode's voltage
* Each diode is fed with its unit current x its units (cells/prims.tcl, iunit); each
* output is held at V(D0) by a bench VCVS, and its current is read through a 0 V source.
* Printed: CELL_dK_err_pct = 100 (I(Dk) / (ratio_k I(D0)) - 1), in %.
* A DC operating point: well under a second a run.

Vdd vdd 0 {vdd}

* hp_mirror_n11: NMOS 1:1, diode 2 units x 5 uA
I_n11 vdd n11_d0 10u
X_n11 n11_d0 n11_d1 0 0 hp_mirror_n11
E_n11_1 n11_h1 0 n11_d0 0 1
V_n11_1 n11_h1 n11_d1 0

* hp_mirror_n14: NMOS 1:4, diode 1 unit x 10 uA
I_n14 vdd n14_d0 10u
X_n14 n14_d0 n14_d1 0 0 hp_mirror_n14
E_n14_1 n14_h1 0 n14_d0 0 1
V_n14_1 n14_h1 n14_d1 0

* hp_mirror_p14: PMOS 1:4, diode 1 unit x 10 uA
I_p14 p14_d0 0 10u
X_p14 p14_d0 p14_d1 vdd vdd hp_mirror_p14
E_p14_1 p14_h1 0 p14_d0 0 1
V_p14_1 p14_d1 p14_h1 0

* hp_mirror_p126: PMOS 1:2:6 in two rows, diode 2 units x 5 uA
I_p126 p126_d0 0 10u
X_p126 p126_d0 p126_d1 p126_d2 vdd vdd hp_mirror_p126
E_p126_1 p126_h1 0 p126_d0 0 1
V_p126_1 p126_d1 p126_h1 0
E_p126_2 p126_h2 0 p126_d0 0 1
V_p126_2 p126_d2 p126_h2 0

.control
op
let n11_d1 = 100 * (i(V_n11_1) / (1 * 10u) - 1)
let n14_d1 = 100 * (i(V_n14_1) / (4 * 10u) - 1)
let p14_d1 = 100 * (i(V_p14_1) / (4 * 10u) - 1)
let p126_d1 = 100 * (i(V_p126_1) / (2 * 10u) - 1)
let p126_d2 = 100 * (i(V_p126_2) / (6 * 10u) - 1)
echo "hp_mirror_n11_d1_err_pct = $&n11_d1"
echo "hp_mirror_n14_d1_err_pct = $&n14_d1"
echo "hp_mirror_p14_d1_err_pct = $&p14_d1"
echo "hp_mirror_p126_d1_err_pct = $&p126_d1"
echo "hp_mirror_p126_d2_err_pct = $&p126_d2"
let vgs_n11 = v(n11_d0)
let vsg_p126 = v(vdd) - v(p126_d0)
echo "hp_mirror_n11_vgs_v = $&vgs_n11"
echo "hp_mirror_p126_vsg_v = $&vsg_p126"
.endc
.end
