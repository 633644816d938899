SURLY frontend_band: the LNA's band figures with the real mixer on rf_out, LO held with lo_ip and lo_qp high
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/feed.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.param lo_hold=1
.options sparse num_threads=1

* 50 ohm source at 290 K: noiseless here, 4kT0Rs is added in Python
Vrf emf 0 dc 0 ac 1
Rs emf rf_pin 50 noisy=0
Vin_sense rf_pin rf_in 0

Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
op
if abs(i(vsupply)) < 1m
  echo "frontend_band: operating point failed, supply current $&i(vsupply)"
  quit 1
end
let supply_ma = -1000*i(vsupply)
echo "supply_ma = $&supply_ma"
ac lin 17 2.40g 2.48g
wrdata band_ac.txt v(xdut.rf_out) v(rf_in) i(vin_sense)
noise v(xdut.rf_out) vrf lin 17 2.40g 2.48g
setplot noise1
wrdata band_noise.txt onoise_spectrum
ac lin 201 2.0g 3.0g
wrdata band_wide.txt v(xdut.rf_out) v(rf_in)
* curves for the datasheet, 2.3 to 2.6 GHz
ac lin 61 2.3g 2.6g
wrdata band_curve_ac.txt v(xdut.rf_out) v(rf_in) i(vin_sense)
noise v(xdut.rf_out) vrf lin 61 2.3g 2.6g
setplot noise3
wrdata band_curve_noise.txt onoise_spectrum
quit 0
.endc
.end
