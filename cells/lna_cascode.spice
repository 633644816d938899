* Cascode core: M1 common source, M2 cascode, Cb input block
.subckt lna_cascode g_in g src drain vcas x vss

* input DC block, 5.2 pF (13 ohm at 2.44 GHz, tuned out by Lg), four units of 25.5 um
Xcb1 g_in g sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
Xcb2 g_in g sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
Xcb3 g_in g sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
Xcb4 g_in g sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5
* 100 kohm gives the input pin a DC path to ground, 400 times the 250 ohm that g_in sees
Xrpin1 g_in rpin_1 vss sky130_fd_pr__res_high_po w=0.35 l=26.75
Xrpin2 rpin_1 rpin_2 vss sky130_fd_pr__res_high_po w=0.35 l=26.75
Xrpin3 rpin_2 rpin_3 vss sky130_fd_pr__res_high_po w=0.35 l=26.75
Xrpin4 rpin_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.75

* M1: 214 fingers of 2 um, gate contacted at both ends, drawn as two halves either side of M3
* 5.0 mA at tt from the DC run of the stack, gm/ID 12.9, gm 64 mS, fT 19.5 GHz
Xm1 x g src vss sky130_fd_pr__nfet_01v8 L=0.15 W=428 nf=214 ad=70.62 as=71.12 pd=498.62 ps=503.12

* M2: half of M1's fingers, gm/ID 11, fT 33 GHz, so x adds little noise
Xm2 drain vcas x vss sky130_fd_pr__nfet_01v8 L=0.15 W=214 nf=107 ad=35.56 as=35.56 pd=251.56 ps=251.56

* dummies at both ends of M1's and M2's rows, tied to vss
Xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.16 pd=4.66 ps=9.16
Xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.16 pd=4.66 ps=9.16
Xdummy3 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.16 pd=4.66 ps=9.16
Xdummy4 vss vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.66 as=1.16 pd=4.66 ps=9.16
.ends lna_cascode
