SURLY two_tone: tones at 2.435 and 2.445 GHz, -25 dBm each, for IIP3
.include $ROOT/cells/lna.spice
.include $ROOT/benches/enabled.spice
.options klu num_threads=1 reltol=1e-5 vntol=1e-8

* -25 dBm available from 50 ohm per tone: 35.57 mV EMF amplitude each
Vtone1 emf tone2 dc 0 sin(0 35.57m 2.435g)
Vtone2 tone2 0 dc 0 sin(0 35.57m 2.445g)
Rs emf rf_in 50

Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna

.control
set wr_vecnames
set wr_singlescale
save v(rf_out)
tran 5p 300n 0 5p
wrdata two_tone.txt v(rf_out)
quit 0
.endc
.end
