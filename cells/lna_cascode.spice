* Cascode core: M1 common source, M2 cascode, Cb input block
.subckt lna_cascode g_in g src drain vcas vss

* input DC block, 5.3 pF (13 ohm at 2.44 GHz, tuned out by Lg)
Xcb g_in g sky130_fd_pr__cap_mim_m3_1 w=51 l=51
* 100 kohm gives the input pin a DC path to ground, 400 times the 250 ohm that g_in sees
Xrpin g_in vss vss sky130_fd_pr__res_high_po w=0.35 l=107

* M1: 236 fingers of 2 um, gate contacted at both ends, 5.0 mA at tt from the DC run of the stack
* shared 0.5 um strips inside the array, 0.29 um at the ends
Xm1 x g src vss sky130_fd_pr__nfet_01v8 L=0.15 W=472 nf=236 ad=118 as=118.2 pd=590 ps=594

* M2: half of M1, same finger width, shares the x diffusion with M1 in layout
Xm2 drain vcas x vss sky130_fd_pr__nfet_01v8 L=0.15 W=236 nf=118 ad=59 as=59.2 pd=295 ps=299

* wire loads
Cw_g g vss 30f
Cw_x x vss 30f
Cw_drain drain vss 30f
.ends lna_cascode
