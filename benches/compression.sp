SURLY compression: 2.44 GHz tone swept in level in the high-gain and the low-gain mode
.include $ROOT/cells/lna.spice
.include $ROOT/benches/enabled.spice
.options klu num_threads=1

* tone of level_dbm available from 50 ohm
.param level_dbm=-30
.param emf_amplitude={sqrt(8*50*1m*pow(10, level_dbm/10))}
Vrf emf 0 dc 0 sin(0 {emf_amplitude} 2.44g)
Rs emf rf_in 50

Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna

.control
set wr_vecnames
set wr_singlescale
set probes = ( v(emf) v(rf_in) v(rf_out) v(xdut.xmacro.xcore_g) v(xdut.xmacro.xcore_x) v(xdut.src) v(xdut.drain) v(iref) )
set probes = ( $probes v(xdut.xmacro.xload_sw_node) v(xdut.xmacro.xload_sw_gate) i(vsupply) )

* Each level is a 20 ns run from the operating point: the tank settles in about 1.5 ns, and
* surly.post reads the last 24 periods. The level lists must match COMPRESSION_LEVELS_DBM there.
alterparam gain_lo=0
foreach level -30 -20 -16 -14 -12 -10 -8 -6
  alterparam level_dbm=$level
  reset
  save $probes
  tran 10p 20n 0 10p
  wrdata compression_high_{$level}.txt $probes
  destroy all
end

alterparam gain_lo=1
foreach level -30 -16 -12 -10 -8 -6 -3
  alterparam level_dbm=$level
  reset
  save $probes
  tran 10p 20n 0 10p
  wrdata compression_low_{$level}.txt $probes
  destroy all
end
quit 0
.endc
.end
