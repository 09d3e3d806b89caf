* prim_fetrow: drain current of every signed-off single-row cell against the kit model
* Each device of each row is biased in saturation, |VGS| = 1.2 V and |VDS| = 1.65 V, source
* and body on the rail, and compared with the kit's own transistor of the same w, l and finger
* count (m) at the same bias in the same deck. On the extracted cell the difference is the
* wiring: source and drain resistance, and the gate's, which carries no DC current.
* Printed: CELL_DEV_id_ua (drain current, positive in both types), CELL_DEV_err_pct =
* 100 (Id / Id,kit - 1).

Vdd vdd 0 {vdd}
V_gn gn 0 1.2
V_dn dn 0 1.65
V_gp gp vdd -1.2
V_dp dp vdd -1.65

* hp_fet_n4x1: NMOS 4/0.5, 4 fingers
V_n4_d n4_d dn 0
X_n4 n4_d gn 0 0 hp_fet_n4x1
V_n4k_d n4k_d dn 0
X_n4k n4k_d gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=4

* hp_fet_n1x2: NMOS 1/2, 2 fingers
V_n1_d n1_d dn 0
X_n1 n1_d gn 0 0 hp_fet_n1x2
V_n1k_d n1k_d dn 0
X_n1k n1k_d gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=2

* hp_fet_p2x2: two PMOS 2/1, 2 fingers each, common source
V_p2a_d p2a_d dp 0
V_p2b_d p2b_d dp 0
X_p2 p2a_d gp p2b_d gp vdd vdd hp_fet_p2x2
V_p2k_d p2k_d dp 0
X_p2k p2k_d gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=2

.control
op
let n4 = -1e6 * i(v_n4_d)
let n4k = -1e6 * i(v_n4k_d)
let n4e = 100 * (n4 / n4k - 1)
let n1 = -1e6 * i(v_n1_d)
let n1k = -1e6 * i(v_n1k_d)
let n1e = 100 * (n1 / n1k - 1)
let pa = 1e6 * i(v_p2a_d)
let pb = 1e6 * i(v_p2b_d)
let pk = 1e6 * i(v_p2k_d)
let pae = 100 * (pa / pk - 1)
let pbe = 100 * (pb / pk - 1)
echo "hp_fet_n4x1_a_id_ua = $&n4"
echo "hp_fet_n4x1_a_err_pct = $&n4e"
echo "hp_fet_n1x2_a_id_ua = $&n1"
echo "hp_fet_n1x2_a_err_pct = $&n1e"
echo "hp_fet_p2x2_a_id_ua = $&pa"
echo "hp_fet_p2x2_a_err_pct = $&pae"
echo "hp_fet_p2x2_b_id_ua = $&pb"
echo "hp_fet_p2x2_b_err_pct = $&pbe"
.endc
.end
