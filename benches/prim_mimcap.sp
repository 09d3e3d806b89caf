* prim_mimcap: capacitance of every signed-off MiM array against the kit model of the same units
* Each array is driven on TOP by 1 V AC at 1 MHz with BOT held at AC ground through a 0 V source:
* the current in that source is j w C between the plates only (the plates' capacitance to the
* substrate returns through ground, not through it). The kit's cap_mim_m3_1 with the same unit
* w, l and count (m) is measured the same way in the same deck. A second copy of each array has
* TOP and BOT both driven by the same 1 V AC: the plates see no voltage, so the current in its
* BOT source is the bottom plate's capacitance to the substrate (printed, no limit).
* Printed: CELL_c_ff, CELL_ckit_ff, CELL_err_pct = 100 (C / Ckit - 1), CELL_cbot_ff.
* At 1 MHz the plates' series resistance (a few ohms) shifts C by far under 1 ppm.

Vdd vdd 0 {vdd}

* hp_cap_1x1: one 6 x 6 um unit
V_1x1_t c1_t 0 DC 0 AC 1
V_1x1_b c1_b 0 DC 0 AC 0
X_1x1 c1_t c1_b hp_cap_1x1
V_1x1_kt k1_t 0 DC 0 AC 1
V_1x1_kb k1_b 0 DC 0 AC 0
X_1x1_kit k1_t k1_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
V_1x1_pt p1_t 0 DC 0 AC 1
V_1x1_pb p1_b p1_t DC 0 AC 0
X_1x1_bp p1_t p1_b hp_cap_1x1

* hp_cap_2x2d: 2 x 2 units of 6 x 6 um in a ring of 12 dummy units on BOT
V_2x2_t c2_t 0 DC 0 AC 1
V_2x2_b c2_b 0 DC 0 AC 0
X_2x2 c2_t c2_b hp_cap_2x2d
V_2x2_kt k2_t 0 DC 0 AC 1
V_2x2_kb k2_b 0 DC 0 AC 0
X_2x2_kit k2_t k2_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4
V_2x2_pt p2_t 0 DC 0 AC 1
V_2x2_pb p2_b p2_t DC 0 AC 0
X_2x2_bp p2_t p2_b hp_cap_2x2d

* hp_cap_4x4: 4 x 4 units of 6 x 6 um, the OTA's compensation capacitor
V_4x4_t c4_t 0 DC 0 AC 1
V_4x4_b c4_b 0 DC 0 AC 0
X_4x4 c4_t c4_b hp_cap_4x4
V_4x4_kt k4_t 0 DC 0 AC 1
V_4x4_kb k4_b 0 DC 0 AC 0
X_4x4_kit k4_t k4_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
V_4x4_pt p4_t 0 DC 0 AC 1
V_4x4_pb p4_b p4_t DC 0 AC 0
X_4x4_bp p4_t p4_b hp_cap_4x4

.control
ac lin 1 1e6 1e6
let w = 2 * pi * 1e6
let c1 = 1e15 * mag(i(v_1x1_b)) / w
let k1 = 1e15 * mag(i(v_1x1_kb)) / w
let e1 = 100 * (c1 / k1 - 1)
let b1 = 1e15 * mag(i(v_1x1_pb)) / w
let c2 = 1e15 * mag(i(v_2x2_b)) / w
let k2 = 1e15 * mag(i(v_2x2_kb)) / w
let e2 = 100 * (c2 / k2 - 1)
let b2 = 1e15 * mag(i(v_2x2_pb)) / w
let c4 = 1e15 * mag(i(v_4x4_b)) / w
let k4 = 1e15 * mag(i(v_4x4_kb)) / w
let e4 = 100 * (c4 / k4 - 1)
let b4 = 1e15 * mag(i(v_4x4_pb)) / w
echo "hp_cap_1x1_c_ff = $&c1"
echo "hp_cap_1x1_ckit_ff = $&k1"
echo "hp_cap_1x1_err_pct = $&e1"
echo "hp_cap_1x1_cbot_ff = $&b1"
echo "hp_cap_2x2d_c_ff = $&c2"
echo "hp_cap_2x2d_ckit_ff = $&k2"
echo "hp_cap_2x2d_err_pct = $&e2"
echo "hp_cap_2x2d_cbot_ff = $&b2"
echo "hp_cap_4x4_c_ff = $&c4"
echo "hp_cap_4x4_ckit_ff = $&k4"
echo "hp_cap_4x4_err_pct = $&e4"
echo "hp_cap_4x4_cbot_ff = $&b4"
.endc
.end
