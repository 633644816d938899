SURLY frontend_two_tone: tones at 2.450 and 2.452 GHz, -40 dBm each, LO at 2.438 GHz, IF tones at 12 and 14 MHz
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/feed.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.options klu num_threads=1

* -40 dBm available from 50 ohm per tone: 6.325 mV EMF amplitude each
Vtone1 emf tone2 dc 0 sin(0 6.325m 2.450g)
Vtone2 tone2 0 dc 0 sin(0 6.325m 2.452g)
Rs emf rf_in 50

Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
save v(if_ip) v(if_in)
tran 10p 540n 0 10p
wrdata frontend_two_tone.txt v(if_ip) v(if_in)
quit 0
.endc
.end
