* Receiver front end: the LNA and the quadrature mixer, joined at rf_out
.include lna.spice
.include mixer.spice

.subckt frontend rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo vss
Xlna rf_in rf_out en gain_lo lp iref vdd vss lna
Xmixer rf_out lo_ip lo_in lo_qp lo_qn en if_ip if_in if_qp if_qn vdd vdd_lo vss mixer
.ends frontend
