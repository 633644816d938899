* Gate bias: wide-swing cascode mirror from iref, Riso to the RF gate, filtered tap for the mixer gate
.subckt lna_bias vcas vb vb_mix g vss

* Rlvl sets vcas = vb + Iref Rlvl, about 0.37 V, so the iref pin stays 0.43 V under vdd at ss_cold
Xrlvl vcas vb vss sky130_fd_pr__res_high_po w=0.35 l=2.8
* M4: replica of the cascode M2 at 50 uA a finger, so M3's drain y follows M1's drain x
Xm4 vb vcas y vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=1 as=1.16 pd=5 ps=9.16
* M3: mirror, four fingers placed inside M1's array
Xm3 y vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad=2 as=2.16 pd=10 ps=14.16

* Cf 2.3 pF on vb (2.06 pF at cap low) shunts the RF that comes back through Rmb
Xcf vb vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
* Ccas 2 pF grounds M2's gate at RF
Xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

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
