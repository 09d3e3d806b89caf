* hyaprim polyres hp_res_case_1p41: 3 segment(s) in series of sky130_fd_pr__res_high_po_1p41, w 1.41 um, l 4.2 um (drawn body 4.040 um)
* 2 dummy segment(s) at each end on DUM, ring 1
.subckt hp_res_case_1p41 A B DUM BODY
XR1 A J1 BODY sky130_fd_pr__res_high_po_1p41 l=4.2
XR2 J1 J2 BODY sky130_fd_pr__res_high_po_1p41 l=4.2
XR3 J2 B BODY sky130_fd_pr__res_high_po_1p41 l=4.2
.ends hp_res_case_1p41
