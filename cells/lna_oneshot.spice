* SURLY gate-bias fast-charge one-shot
.subckt lna_oneshot en lp_on vb g pulse timing vdd vss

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

* RC delay from bias ready, about 270 kohm in 14 segments of 18.5 um
XR1_1 ready r1_1 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_9 r1_8 r1_9 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_10 r1_9 r1_10 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_11 r1_10 r1_11 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_12 r1_11 r1_12 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_13 r1_12 r1_13 vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XR1_14 r1_13 timing vss sky130_fd_pr__res_high_po w=0.35 l=18.5
XC1 timing vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.17 pF, pulse 290 ns at tt
XN3 timing en_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clears C1 within about 1 ns of en falling
XN11 timing edge vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears C1 within the edge pulse

* lp edge detector: a pulse of about 20 ns on either edge of lp_on restarts the timer, because g takes
* over 1 us to follow vb's step through Riso alone at ss_hot
XP12 lp_on_b lp_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN12 lp_on_b lp_on vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRd1 lp_on rd_1 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
XRd2 rd_1 rd_2 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
XRd3 rd_2 rd_3 vss sky130_fd_pr__res_high_po w=0.35 l=17.5
XRd4 rd_3 lp_rc vss sky130_fd_pr__res_high_po w=0.35 l=17.5
XCd lp_rc vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF with 73.5 kohm, 29 ns
XP13 lp_del_b lp_rc vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN13 lp_del_b lp_rc vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP14 lp_del lp_del_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN14 lp_del lp_del_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* edge_b = not (lp_on and not lp_del, or lp_del and not lp_on)
XP15 edge_p lp_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP16 edge_p lp_del_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP17 edge_b lp_on_b edge_p vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP18 edge_b lp_del edge_p vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN15 edge_b lp_on rise_stack vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN16 rise_stack lp_del_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN17 edge_b lp_on_b fall_stack vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN18 fall_stack lp_del vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP19 edge edge_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN19 edge edge_b vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
XS1a g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 36 um in all: vb at ss_cold leaves S1 near threshold
XS1b g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1c g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1d g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1e g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1f g pulse vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* S1 feedthrough compensation
* S2 is switched after S1 has opened, so its gate edge returns the charge that S1 took from g.
XS2a g pulse_late_b g vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy of half S1's width
XS2b g pulse_late_b g vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2c g pulse_late_b g vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends lna_oneshot
