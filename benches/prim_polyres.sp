* prim_polyres: resistance of every signed-off poly resistor against the kit's model chain
* Each cell (A B [DUM] BODY) has 1 V across it, B and BODY at ground, and beside it a chain of
* the kit's own sky130_fd_pr__res_high_po_* subcircuits of the same width, the same l and the
* same count, at the same bias and on the same body node: the voltage coefficients are then
* the same on both, and the error is what the layout adds (wiring, heads, a wrong length).
* R is 1 V over the current out of B, so current into BODY or DUM does not enter it.
* Printed: CELL_r_ohm, CELL_err_pct = 100 (R_cell / R_kit - 1), and where the dummies have a
* port of their own, CELL_dummy_leak_a: the current that holds DUM 1 V above BODY (the kit's
* model has no DC path from poly to the body, so it reads the simulator's shunt unless the
* layout joins the dummies to the body). A DC operating point: well under a second a run.

* hp_res_1p41_5k: 4 x res_high_po_1p41 l=4.2 in series, one dummy at each end on BODY
V_1p41_5k_a c_1p41_5k_a 0 1
V_1p41_5k_b c_1p41_5k_b 0 0
X_1p41_5k c_1p41_5k_a c_1p41_5k_b 0 hp_res_1p41_5k
V_1p41_5k_ka k_1p41_5k_a 0 1
V_1p41_5k_kb k_1p41_5k_b 0 0
X_1p41_5k_k1 k_1p41_5k_a k_1p41_5k_1 0 sky130_fd_pr__res_high_po_1p41 l=4.2
X_1p41_5k_k2 k_1p41_5k_1 k_1p41_5k_2 0 sky130_fd_pr__res_high_po_1p41 l=4.2
X_1p41_5k_k3 k_1p41_5k_2 k_1p41_5k_3 0 sky130_fd_pr__res_high_po_1p41 l=4.2
X_1p41_5k_k4 k_1p41_5k_3 k_1p41_5k_b 0 sky130_fd_pr__res_high_po_1p41 l=4.2

* hp_res_p35_9k: 3 x res_high_po_0p35 l=2 in series, one dummy at each end on DUM
V_p35_9k_a c_p35_9k_a 0 1
V_p35_9k_b c_p35_9k_b 0 0
V_p35_9k_dum c_p35_9k_dum 0 1
X_p35_9k c_p35_9k_a c_p35_9k_b c_p35_9k_dum 0 hp_res_p35_9k
V_p35_9k_ka k_p35_9k_a 0 1
V_p35_9k_kb k_p35_9k_b 0 0
X_p35_9k_k1 k_p35_9k_a k_p35_9k_1 0 sky130_fd_pr__res_high_po_0p35 l=2
X_p35_9k_k2 k_p35_9k_1 k_p35_9k_2 0 sky130_fd_pr__res_high_po_0p35 l=2
X_p35_9k_k3 k_p35_9k_2 k_p35_9k_b 0 sky130_fd_pr__res_high_po_0p35 l=2

* hp_res_2p85_12k: 5 x res_high_po_2p85 l=20 in series, two dummies at each end on DUM
V_2p85_12k_a c_2p85_12k_a 0 1
V_2p85_12k_b c_2p85_12k_b 0 0
V_2p85_12k_dum c_2p85_12k_dum 0 1
X_2p85_12k c_2p85_12k_a c_2p85_12k_b c_2p85_12k_dum 0 hp_res_2p85_12k
V_2p85_12k_ka k_2p85_12k_a 0 1
V_2p85_12k_kb k_2p85_12k_b 0 0
X_2p85_12k_k1 k_2p85_12k_a k_2p85_12k_1 0 sky130_fd_pr__res_high_po_2p85 l=20
X_2p85_12k_k2 k_2p85_12k_1 k_2p85_12k_2 0 sky130_fd_pr__res_high_po_2p85 l=20
X_2p85_12k_k3 k_2p85_12k_2 k_2p85_12k_3 0 sky130_fd_pr__res_high_po_2p85 l=20
X_2p85_12k_k4 k_2p85_12k_3 k_2p85_12k_4 0 sky130_fd_pr__res_high_po_2p85 l=20
X_2p85_12k_k5 k_2p85_12k_4 k_2p85_12k_b 0 sky130_fd_pr__res_high_po_2p85 l=20

.control
op
let r_1p41_5k = 1 / i(V_1p41_5k_b)
let k_1p41_5k = 1 / i(V_1p41_5k_kb)
let e_1p41_5k = 100 * (r_1p41_5k / k_1p41_5k - 1)
echo "hp_res_1p41_5k_r_ohm = $&r_1p41_5k"
echo "hp_res_1p41_5k_err_pct = $&e_1p41_5k"
let r_p35_9k = 1 / i(V_p35_9k_b)
let k_p35_9k = 1 / i(V_p35_9k_kb)
let e_p35_9k = 100 * (r_p35_9k / k_p35_9k - 1)
let l_p35_9k = -i(V_p35_9k_dum)
echo "hp_res_p35_9k_r_ohm = $&r_p35_9k"
echo "hp_res_p35_9k_err_pct = $&e_p35_9k"
echo "hp_res_p35_9k_dummy_leak_a = $&l_p35_9k"
let r_2p85_12k = 1 / i(V_2p85_12k_b)
let k_2p85_12k = 1 / i(V_2p85_12k_kb)
let e_2p85_12k = 100 * (r_2p85_12k / k_2p85_12k - 1)
let l_2p85_12k = -i(V_2p85_12k_dum)
echo "hp_res_2p85_12k_r_ohm = $&r_2p85_12k"
echo "hp_res_2p85_12k_err_pct = $&e_2p85_12k"
echo "hp_res_2p85_12k_dummy_leak_a = $&l_2p85_12k"
.endc
.end
