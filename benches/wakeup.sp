SURLY wakeup: -40 dBm tone at 2.44 GHz, enable rising at 100 ns
.include $ROOT/cells/lna.spice
.include $ROOT/benches/reference.spice
.options klu num_threads=1
.param gain_lo=0 lp=0
* en_start = 1 for the second run, which starts enabled from its operating point
* ramp > 0 ramps both supplies from 0 with en high; gap_at takes en low for gap between its 50% points,
* with edges of gap_edge, and the wake-up is timed from its return
.param en_start=0 t_en=100n iref_delay=0 ramp=0 gap_at=1 gap=50n gap_edge=2n
.csparam run_end = {ramp + 1.4u}

Vsupply vdd_src 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
Rsupply vdd_src vdd 0.1

* enable from a gate on the same supply, with a 2 ns edge through the driver's 1 kohm
Ven_logic en_logic 0 pwl(0 {en_start} {t_en} {en_start} {t_en+2n} 1 {gap_at} 1 {gap_at+gap_edge} 0 {gap_at+gap} 0
+ {gap_at+gap+gap_edge} 1)
Ben en_src 0 V = v(vdd_src)*v(en_logic)
Ren en_src en 1k

* gain step from a gate on the same supply
Vgain_lo gain_lo_src 0 {gain_lo*vdd}
Rgain_lo gain_lo_src gain_lo 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k

* bench reference on its own supply, on with enable or iref_delay after it; a run that starts enabled has it on
* from the start, and iref_delay then applies to en's return after gap_at
Vref_supply vdd_ref 0 pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})
Iref_set iref_set 0 pwl(0 {iref_set*en_start} {en_start > 0 ? 1p : t_en+iref_delay} {iref_set*en_start}
+ {en_start > 0 ? 2p : t_en+iref_delay+2n} {iref_set}
+ {gap_at} {iref_set} {gap_at+gap_edge} 0 {gap_at+gap+iref_delay} 0 {gap_at+gap+gap_edge+iref_delay} {iref_set})
Xref iref iref_set en vdd_ref iref_source

* -40 dBm available from 50 ohm: 6.325 mV EMF amplitude
Vrf emf 0 dc 0 sin(0 6.325m 2.44g)
Rs emf rf_in 50

Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

.control
set wr_vecnames
set wr_singlescale
save v(rf_out) v(rf_in) v(en) v(vdd_src)
tran 10p $&run_end 0 20p
wrdata wakeup_run.txt v(rf_out) v(rf_in) v(en) v(vdd_src)
destroy all
alterparam en_start=1
alterparam ramp=0
alterparam gap_at=1
reset
save v(rf_out) v(rf_in) v(en) v(vdd_src)
tran 10p 60n 0 20p
wrdata wakeup_final.txt v(rf_out) v(rf_in) v(en) v(vdd_src)
quit 0
.endc
.end
