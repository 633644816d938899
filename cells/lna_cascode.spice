* Cascode core: M1 common source, M2 cascode, Cb input block
.subckt lna_cascode g_in g src drain vcas vss

* input DC block, 5.2 pF (13 ohm at 2.44 GHz, tuned out by Lg)
Xcb g_in g sky130_fd_pr__cap_mim_m3_1 w=51 l=51
* 100 kohm gives the input pin a DC path to ground, 400 times the 250 ohm that g_in sees
Xrpin g_in vss vss sky130_fd_pr__res_high_po w=0.35 l=107

* M1: 212 fingers of 2 um, gate contacted at both ends
* 5.0 mA at tt from the DC run of the stack, gm/ID 12.8, gm 64 mS, fT 19.6 GHz
* shared 0.5 um strips inside the array, 0.29 um at the ends
Xm1 x g src vss sky130_fd_pr__nfet_01v8 L=0.15 W=424 nf=212 ad=106 as=106.16 pd=530 ps=534.16

* M2: half of M1's fingers, gm/ID 11, fT 33 GHz, so x adds little noise
Xm2 drain vcas x vss sky130_fd_pr__nfet_01v8 L=0.15 W=212 nf=106 ad=53 as=53.16 pd=265 ps=269.16

* wire loads
Cw_g g vss 30f
Cw_x x vss 30f
Cw_drain drain vss 30f
.ends lna_cascode
