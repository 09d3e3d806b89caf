* Rate benches' controller and FIRE edge counter

* Circuit lines that a rate bench includes: the controller through d_cosim on FIRE and RESET, the
* counter that ends each transient, and the hold on FIRE. The bench itself names the controller's
* model, since only the deck's own $ROOT is filled in.

* controller
Afire [fire] [fire_d] fire_adc
Actl [fire_d] [reset_d] controller
Areset [reset_d] [reset] reset_dac
.model fire_adc adc_bridge(in_low=1.0 in_high=2.3)
.model reset_dac dac_bridge(out_low=0 out_high=3.3 t_rise=1n t_fall=1n)

* FIRE edge counter: q3 rises at the fourth edge, q4 when RESET falls after it
Acount1 nq1 fire_d null null q1 nq1 count_ff
Acount2 nq2 nq1 null null q2 nq2 count_ff
Acount3 nq3 nq2 null null q3 nq3 count_ff
Areset_n reset_d reset_n reset_inv
Acount4 q3 reset_n null null q4 nq4 count_ff
Adone [q4] [done] done_dac
.model count_ff d_dff
.model reset_inv d_inverter
.model done_dac dac_bridge(out_low=0 out_high=1)

* FIRE held high: a 1 us low-pass of FIRE passes 1.65 V only when FIRE stays high for about
* 0.7 us, far longer than a reset, so a neuron stuck at the threshold ends its run there
* instead of holding the controller's repeated windows to the cap.
Rheld fire held 1Meg
Cheld held 0 1p
.ic v(held)=0
