* Tuned load: tank capacitor and gain-setting resistor across Ld, the low-gain shunt, coupling to the mixer gate
.subckt lna_load drain rf_out vb_mix en gain_lo vdd vss

* tank trim, resonates Ld with the drain, the off switch and the mixer gate: gain peak at 2.44 GHz at tt on
* the macro's extraction with the route inductors of cells/lna.spice, centred so that the coils' L may be 5%
* off; ct_side in layout/lna_load.tcl must follow it
Xct drain vdd sky130_fd_pr__cap_mim_m3_1 w=19.0 l=19.0
* Rq across the tank sets the gain, about 525 ohm
Xrq drain vdd vss sky130_fd_pr__res_high_po w=2.85 l=3.35

* coupling to the mixer gate, large against its 80 fF
Xcc drain coupled sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Rc, about 32 ohm, damps the output where Cc and Ct leave it almost lossless (mu near 1 at 10 GHz)
Xrc1 coupled rf_out vss sky130_fd_pr__res_high_po w=5.73 l=0.51
Xrc2 coupled rf_out vss sky130_fd_pr__res_high_po w=5.73 l=0.51
Xrc3 coupled rf_out vss sky130_fd_pr__res_high_po w=5.73 l=0.51
* Rmb biases the mixer gate from vb_mix; 4.5 kohm also holds mu above 1.02 at 100 MHz
Xrmb vb_mix rf_out vss sky130_fd_pr__res_high_po w=0.35 l=3.5

* low-gain shunt: Cblk, Rlo and the switch from drain to vss
Xcblk1 drain lo_mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 5 pF, 13 ohm at 2.44 GHz against Rlo
Xcblk2 drain lo_mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xcblk3 drain lo_mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xcblk4 drain lo_mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Xrlo1 lo_mid sw_node vss sky130_fd_pr__res_high_po w=5.73 l=0.8 $ 30 ohm with four in parallel, heads included
Xrlo2 lo_mid sw_node vss sky130_fd_pr__res_high_po w=5.73 l=0.8
Xrlo3 lo_mid sw_node vss sky130_fd_pr__res_high_po w=5.73 l=0.8
Xrlo4 lo_mid sw_node vss sky130_fd_pr__res_high_po w=5.73 l=0.8
XSW sw_node sw_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=80 ad=26.4 as=26.9 pd=186.4 ps=190.9 $ 5 ohm at tt, about 80 fF when off
XSWdummy vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.16 pd=4.66 ps=9.16

* The off switch's node sits near mid-supply so that the drain swing of the high-gain mode neither
* forward-biases its junction nor turns it on from below. The divider is fed only in the high-gain mode.
Xhold1 hold hold_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.25 $ 53 kohm each side
Xhold2 hold_1 hold_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.25
Xhold3 hold_2 hold_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.25
Xhold4 hold_3 sw_node vss sky130_fd_pr__res_high_po w=0.35 l=12.25
Xbase1 sw_node base_1 vss sky130_fd_pr__res_high_po w=0.35 l=12.25
Xbase2 base_1 base_2 vss sky130_fd_pr__res_high_po w=0.35 l=12.25
Xbase3 base_2 base_3 vss sky130_fd_pr__res_high_po w=0.35 l=12.25
Xbase4 base_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=12.25

* mode logic: sw_gate = en and gain_lo, hold = en and not gain_lo, both low in power-down
XPi gain_lo_b gain_lo vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35 for leakage
XNi gain_lo_b gain_lo vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

XPl1 low_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPl2 low_b gain_lo vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl1 low_b en low_stack vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl2 low_stack gain_lo vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd sw_gate low_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gate in a few ns; L 0.35 for leakage
XNd sw_gate low_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPh1 high_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPh2 high_b gain_lo_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1 high_b en high_stack vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh2 high_stack gain_lo_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPo hold high_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo hold high_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends lna_load
