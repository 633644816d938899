* Mixer core: transconductor on rf_out, nfet switching pair, res_high_po loads with the IF pole
.subckt mixer_core rf_out lo_p lo_n if_p if_n vdd vss

* MG mirrors M3 from rf_out's bias: 24 um in 2 um fingers, half of the 48 um gate that the LNA was tuned with
Xmg tail rf_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06

* switching pair, 12 um each: gm/ID near 10 with MG's whole current, so the current is steered within about 10 ps
Xsp if_p lo_p tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
Xsn if_n lo_n tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* RL about 4.6 kohm: set by the noise with lp high, where MG carries 0.18 mA. The IF outputs then sit
* near 0.84 V at ss_cold, the edge of the switches' headroom.
Xrlp vdd if_p vss sky130_fd_pr__res_high_po w=1.41 l=17.6
Xrln vdd if_n vss sky130_fd_pr__res_high_po w=1.41 l=17.6
* CL 0.88 pF puts the IF pole near 25 MHz with the next stage's 0.5 pF
Xclp if_p vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
Xcln if_n vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* estimated wire loads
Cw_rf rf_out vss 30f
Cw_tail tail vss 30f
Cw_lop lo_p vss 30f
Cw_lon lo_n vss 30f
Cw_ifp if_p vss 10f
Cw_ifn if_n vss 10f
.ends mixer_core
