* Gate bias: M4-on-M3 diode stack from iref, Riso to the RF gate, filtered tap for the mixer gate
.subckt lna_bias vcas vb vb_mix g vss

* M4: cascode-bias diode, 24 um at 4 uA/um to keep vcas low (body effect lifts it 0.15 V)
* M1's drain then sits 0.1 V under M3's, and M1's width absorbs the ratio error
Xm4 vcas vcas vb vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=12 ad=6 as=6.16 pd=30 ps=34.16
* M3: mirror diode, four fingers placed inside M1's array
* W ratio 59.5 gives a current ratio of 50 at tt, 48.3 to 51.5 over the corners
Xm3 vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=2 as=2.16 pd=10 ps=14.16

* Cf 2.2 pF on vb shunts the RF that comes back through Rmb
Xcf vb vss sky130_fd_pr__cap_mim_m3_1 w=33 l=33
* Ccas 5 pF on vcas, charged from iref through M4 in about 60 ns
Xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Riso 71 kohm at tt (61 to 80 kohm), far above the 250 ohm that g sees, so its noise share is small
Xriso vb g vss sky130_fd_pr__res_high_po w=0.35 l=70

* mixer-gate bias tap, 20 kohm and 1 pF
Xrmix vb vb_mix vss sky130_fd_pr__res_high_po w=0.35 l=21
Xcmix vb_mix vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads
Cw_vb vb vss 10f
Cw_vcas vcas vss 10f
Cw_mix vb_mix vss 10f
.ends lna_bias
