SURLY wakeup: -40 dBm tone at 2.44 GHz, enable rising at 100 ns
.include $ROOT/cells/lna.spice
.include $ROOT/benches/reference.spice
.options num_threads=1
* en_start = 1 for the second run, which starts enabled from its operating point
.param en_start=0 t_en=100n iref_delay=0

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1

* enable with a 2 ns edge through the driver's 1 kohm
Ven en_src 0 pwl(0 {vdd*en_start} {t_en} {vdd*en_start} {t_en+2n} {vdd})
Ren en_src en 1k

* bench reference on its own supply, on with enable or iref_delay after it
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 pwl(0 {iref_set*en_start} {t_en+iref_delay} {iref_set*en_start} {t_en+iref_delay+2n} {iref_set})
Xref iref iref_set en vdd_ref iref_source

* -40 dBm available from 50 ohm: 6.325 mV EMF amplitude
Vrf emf 0 dc 0 sin(0 6.325m 2.44g)
Rs emf rf_in 50

Xdut rf_in rf_out en iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

.control
set wr_vecnames
set wr_singlescale
save v(rf_out) v(rf_in) v(en)
tran 10p 1.4u 0 20p
wrdata wakeup_run.txt v(rf_out) v(rf_in) v(en)
destroy all
alterparam en_start=1
reset
save v(rf_out) v(rf_in) v(en)
tran 10p 60n 0 20p
wrdata wakeup_final.txt v(rf_out) v(rf_in) v(en)
quit 0
.endc
.end
