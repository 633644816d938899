SURLY mode_change: -30 dBm tone at 2.44 GHz, gain_lo rising at 40 ns and falling at 170 ns
.include $ROOT/cells/lna.spice
.include $ROOT/benches/reference.spice
.options klu num_threads=1
* the final runs hold gain_lo at lo_start with both edges moved past their end
.param lo_start=0 t_down=40n t_up=170n
.param lp=0

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1
Ven en_src 0 {vdd}
Ren en_src en 1k

* gain step from a gate on the same supply, with a 2 ns edge through the driver's 1 kohm
Vgain_lo_logic gain_lo_logic 0 pwl(0 {lo_start} {t_down} {lo_start} {t_down+2n} 1 {t_up} 1 {t_up+2n} 0)
Bgain_lo gain_lo_src 0 V = v(vdd_src)*v(gain_lo_logic)
Rgain_lo gain_lo_src gain_lo 1k

* low-power mode from a gate on the same supply
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k

* reference on its own supply
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 {iref_set}
Xref iref iref_set en vdd_ref iref_source

* -30 dBm available from 50 ohm: 20 mV EMF amplitude
Vrf emf 0 dc 0 sin(0 20m 2.44g)
Rs emf rf_in 50

Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

.control
set wr_vecnames
set wr_singlescale
save v(rf_out) v(gain_lo) v(xdut.xmacro.xload_sw_gate)
tran 10p 300n 0 20p
wrdata mode_change_run.txt v(rf_out) v(gain_lo) v(xdut.xmacro.xload_sw_gate)
destroy all

* final amplitudes, each mode from its operating point
foreach mode 1 0
  alterparam lo_start=$mode
  alterparam t_down=1
  alterparam t_up=2
  reset
  save v(rf_out) v(gain_lo) v(xdut.xmacro.xload_sw_gate)
  tran 10p 40n 0 20p
  wrdata mode_change_final_{$mode}.txt v(rf_out) v(gain_lo) v(xdut.xmacro.xload_sw_gate)
  destroy all
end
quit 0
.endc
.end
