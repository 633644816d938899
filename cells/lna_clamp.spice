* SURLY power-down clamps
.subckt lna_clamp en timing g vb vb_mix vcas vdd vss

* clamp enable: en low and the one-shot's timing capacitor cleared
* The one-shot then fires on en's return whenever the clamps have pulled on the bias.
XP1 clamp_p en vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35 for leakage
XP2 clamp timing clamp_p vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 clamp en vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN6 clamp timing vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamps
XN2 g clamp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ under 1 fF on g
XN3 vb clamp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN4 vb_mix clamp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN5 vcas clamp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_clamp
