SURLY conversion: -60 dBm at f_rf (2.440 GHz) into the front end, LO at 2.438 GHz, one IF period of I and Q
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/feed.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.options klu num_threads=1

* -60 dBm available from 50 ohm: 632.5 uV EMF amplitude
* f_rf = 2.458g runs at an IF of 20 MHz, whose period is a tenth as long
.param rf_level_dbm=-60 f_rf=2.44g
.csparam rf_hz = {f_rf}
.csparam run_end = {40n + 1/(f_rf - 2.438g)}
Vrf emf 0 dc 0 sin(0 {sqrt(8*50*1m*pow(10, rf_level_dbm/10))} {f_rf})
Rs emf rf_in 50

Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
op
if abs(i(vsupply)) < 1m
  echo "conversion: operating point failed, supply current $&i(vsupply)"
  quit 1
end
save v(emf) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vsupply) i(vsupply_lo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
tran 10p $&run_end 0 10p
echo $&rf_hz > conversion_rf.txt
wrdata conversion.txt v(emf) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) i(vsupply) i(vsupply_lo) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn)
quit 0
.endc
.end
