SURLY frontend_supply: the front end enabled and then in power-down, with the LO running throughout
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.options klu num_threads=1
.param gain_lo=0 lp=0
.param t_off=65n
.csparam run_end = 150n
* t_off = 0 starts the run in power-down from its own operating point, for the settled sleep current


Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1

* enable falls at t_off with a 2 ns edge, through the driver's 1 kohm
Ven en_src 0 pwl(0 {t_off > 0 ? vdd : 0} {max(t_off, 1p)} {t_off > 0 ? vdd : 0} {t_off+2n} 0)
Ren en_src en 1k

* gain step and low-power mode from gates on the same supply
Vgain_lo gain_lo_src 0 {gain_lo*vdd}
Rgain_lo gain_lo_src gain_lo 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k

* bench reference on its own supply, switched off with enable
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 pwl(0 {t_off > 0 ? iref_set : 0} {max(t_off, 1p)} {t_off > 0 ? iref_set : 0} {t_off+2n} 0)
Xref iref iref_set en vdd_ref iref_source

Rs rf_in 0 50
Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
op
if abs(i(vsupply)) < 1m
  echo "frontend_supply: operating point failed, supply current $&i(vsupply)"
  quit 1
end
save i(vsupply) i(vsupply_lo) v(vdd_src) v(vdd_lo_src) v(en) v(xdut.xmixer.gate_ip)
tran 10p $&run_end 0 10p
wrdata frontend_supply.txt i(vsupply) i(vsupply_lo) v(vdd_src) v(vdd_lo_src) v(en) v(xdut.xmixer.gate_ip)
destroy all

* Cblk discharges through the switch node's divider in about 130 ns after en falls, so the settled sleep
* current comes from a second run that starts in power-down
alterparam t_off=0
reset
save i(vsupply) i(vsupply_lo) v(vdd_src) v(vdd_lo_src) v(en) v(xdut.xmixer.gate_ip)
tran 10p 70n 0 10p
wrdata frontend_sleep.txt i(vsupply) i(vsupply_lo) v(vdd_src) v(vdd_lo_src) v(en) v(xdut.xmixer.gate_ip)
quit 0
.endc
.end
