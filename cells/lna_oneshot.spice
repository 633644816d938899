* SURLY gate-bias fast-charge one-shot
.subckt lna_oneshot en vb g vdd vss

* input buffer
XP1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.35 for leakage
XN1 en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 en_buf en_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias-ready detector: ratioed inverter on vb, low once vb is about an nfet threshold up
* The timer starts from it, so a late reference or a supply ramp with en high still gets a full pulse.
XP9 ready_b vss vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA while enabled
XN9 ready_b vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP10 ready ready_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN10 ready ready_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RC delay from bias ready
XR1 ready timing vss sky130_fd_pr__res_high_po w=0.35 l=296 $ about 300 kohm
XC1 timing vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.17 pF, pulse 290 ns at tt
XN3 timing en_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears C1 within 20 ns of en falling

* threshold detector
XP4 timing_b timing vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 timing_b timing vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pulse gate
XP5 pulse_b en_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 pulse_b timing_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 pulse_b en_buf stack vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 stack timing_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7 pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP8 pulse_late_b pulse vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 pulse_late_b pulse vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias switch across Riso
XS1 g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=6 as=6.48 pd=26 ps=38.16 $ wide, because vb at ss_cold leaves it near threshold

* S1 feedthrough compensation
* S2 is switched after S1 has opened, so its gate edge returns the charge that S1 took from g.
XS2 g pulse_late_b g vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2 ad=3 as=3.48 pd=13 ps=25.16 $ dummy of half S1's width

* estimated wire loads
Cw1 en_b vss 10f
Cw2 en_buf vss 10f
Cw3 timing_b vss 10f
Cw4 pulse_b vss 10f
Cw5 pulse vss 10f
Cw6 pulse_late_b vss 10f
Cw7 ready_b vss 10f
Cw8 ready vss 10f
.ends lna_oneshot
