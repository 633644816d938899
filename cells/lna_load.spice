* Tuned load: tank capacitor and gain-setting resistor across Ld, coupling to the mixer gate
.subckt lna_load drain rf_out vb_mix vdd vss

* tank trim, resonates Ld with the drain and mixer-gate capacitance at 2.44 GHz
Xct drain vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Rq across the tank sets the gain
Xrq drain vdd vss sky130_fd_pr__res_high_po w=2 l=2

* coupling to the mixer gate, large against its 80 fF
Xcc drain rf_out sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rmb biases the mixer gate from vb_mix, high against the tank
Xrmb vb_mix rf_out vss sky130_fd_pr__res_high_po w=0.35 l=11

* wire load
Cw_out rf_out vss 10f
.ends lna_load
