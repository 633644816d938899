* Tuned load: tank capacitor and gain-setting resistor across Ld, coupling to the mixer gate
.subckt lna_load drain rf_out vb_mix vdd vss

* tank trim, resonates Ld with the drain and mixer-gate capacitance, gain peak at 2.43 GHz at tt on the extracted core
Xct drain vdd sky130_fd_pr__cap_mim_m3_1 w=23 l=23
* Rq across the tank sets the gain
Xrq drain vdd vss sky130_fd_pr__res_high_po w=2 l=2

* coupling to the mixer gate, large against its 80 fF
Xcc drain coupled sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rc, about 30 ohm, damps the output where Cc and Ct leave it almost lossless (mu near 1 at 10 GHz)
Xrc coupled rf_out vss sky130_fd_pr__res_high_po w=20 l=0.5
* Rmb biases the mixer gate from vb_mix; 4.5 kohm also holds mu above 1.02 at 100 MHz
Xrmb vb_mix rf_out vss sky130_fd_pr__res_high_po w=0.35 l=3.5

* wire load
Cw_out rf_out vss 10f
.ends lna_load
