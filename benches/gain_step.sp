SURLY gain_step: gain over 2.40 to 2.48 GHz in the high-gain and then the low-gain mode
.include $ROOT/cells/lna.spice
.include $ROOT/benches/enabled.spice
.options num_threads=1

Vrf emf 0 dc 0 ac 1
Rs emf rf_in 50

Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna

.control
set wr_vecnames
set wr_singlescale

* high gain
alterparam gain_lo=0
reset
op
if abs(i(vsupply)) < 1m
  echo "gain_step: high-gain operating point failed, supply current $&i(vsupply)"
  quit 1
end
if v(xdut.xmacro.xload_sw_gate) > 0.5*v(vdd)
  echo "gain_step: the switch is on with gain_lo low"
  quit 1
end
let supply_ma = -1000*i(vsupply)
echo "supply_high_ma = $&supply_ma"
ac lin 17 2.40g 2.48g
wrdata gain_step_high.txt v(rf_out) v(rf_in)
destroy all

* low gain
alterparam gain_lo=1
reset
op
if abs(i(vsupply)) < 1m
  echo "gain_step: low-gain operating point failed, supply current $&i(vsupply)"
  quit 1
end
if v(xdut.xmacro.xload_sw_gate) < 0.5*v(vdd)
  echo "gain_step: the switch is off with gain_lo high"
  quit 1
end
let supply_ma = -1000*i(vsupply)
echo "supply_low_ma = $&supply_ma"
ac lin 17 2.40g 2.48g
wrdata gain_step_low.txt v(rf_out) v(rf_in)
quit 0
.endc
.end
