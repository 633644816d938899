SURLY frontend_wakeup: -60 dBm at 2.458 GHz, LO at 2.438 GHz running, enable rising at 20 ns, IF at 20 MHz
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.options klu num_threads=1
.param gain_lo=0 lp=0
* en_start = 1 for the second run, which starts enabled from its operating point
.param en_start=0 t_en=20n
.csparam run_end = 1.07u

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1

* enable from a gate on the same supply, with a 2 ns edge through the driver's 1 kohm
Ven_logic en_logic 0 pwl(0 {en_start} {t_en} {en_start} {t_en+2n} 1)
Ben en_src 0 V = v(vdd_src)*v(en_logic)
Ren en_src en 1k

* gain step and low-power mode from gates on the same supply
Vgain_lo gain_lo_src 0 {gain_lo*vdd}
Rgain_lo gain_lo_src gain_lo 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k

* bench reference on its own supply, on with enable
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 pwl(0 {iref_set*en_start} {t_en} {iref_set*en_start} {t_en+2n} {iref_set})
Xref iref iref_set en vdd_ref iref_source

* -60 dBm available from 50 ohm: 632.5 uV EMF amplitude
Vrf emf 0 dc 0 sin(0 632.5u 2.458g)
Rs emf rf_in 50

Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
save v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(en)
tran 10p $&run_end 0 10p
wrdata frontend_wakeup_run.txt v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(en)
destroy all
alterparam en_start=1
reset
save v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(en)
tran 10p 100n 0 10p
wrdata frontend_wakeup_final.txt v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(en)
quit 0
.endc
.end
