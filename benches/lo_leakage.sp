SURLY lo_leakage: the LO at its ports' duty and quadrature errors, no RF, LO harmonics at rf_in into 50 ohm
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/feed.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.options klu num_threads=1
.param duty_error=0.02 quad_error_deg=2

* the antenna's 50 ohm, with no signal
Rs rf_in 0 50

Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
op
if abs(i(vsupply)) < 1m
  echo "lo_leakage: operating point failed, supply current $&i(vsupply)"
  quit 1
end
save v(rf_in) v(xdut.rf_out) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
tran 5p 32n 0 5p
wrdata lo_leakage.txt v(rf_in) v(xdut.rf_out) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
quit 0
.endc
.end
