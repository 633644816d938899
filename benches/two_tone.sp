SURLY two_tone: tones at 2.435 and 2.445 GHz, -25 dBm each, for IIP3
.include $ROOT/cells/lna.spice
.options num_threads=1 reltol=1e-5 vntol=1e-8

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1
Ven en_src 0 {vdd}
Ren en_src en 1k
Iref 0 iref_src 100u
Rref_out iref_src 0 10meg
Rref iref_src iref 10

* -25 dBm available from 50 ohm per tone: 35.57 mV EMF amplitude each
Vtone1 emf tone2 dc 0 sin(0 35.57m 2.435g)
Vtone2 tone2 0 dc 0 sin(0 35.57m 2.445g)
Rs emf rf_in 50

Xdut rf_in rf_out en iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

.control
set wr_vecnames
set wr_singlescale
save v(rf_out)
tran 5p 300n 0 5p
wrdata two_tone.txt v(rf_out)
quit 0
.endc
.end
