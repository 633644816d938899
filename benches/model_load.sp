SURLY model fit: Y-parameters from drain to rf_out of the macro in both gain modes, rf_in shorted, and the drain coil
.include $ROOT/benches/reference.spice
.options num_threads=1
.param lp=0

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k
Vref_supply vdd_ref 0 {vdd}

* gain_lo for each mode, from gates on the same supply through the driver's 1 kohm
Vhigh high_src 0 0
Rhigh high_src gain_high 1k
Vlow low_src 0 {vdd}
Rlow low_src gain_low 1k

* copy 0: rf_out open as at the mixer's gate, for vb_mix, which rf_out's sources are then set to
Iset0 set0 0 {iref_set}
Xref0 iref0 set0 en vdd_ref iref_source
Xload0 in0 drain0 out0 iref0 en gain_high lp vdd 0 lna_front
Vin0 in0 0 0
Vdrain0 drain0 0 {vdd}

* high gain, copy 1: drain driven, rf_out shorted
Iset1 set1 0 {iref_set}
Xref1 iref1 set1 en vdd_ref iref_source
Xload1 in1 drain1 out1 iref1 en gain_high lp vdd 0 lna_front
Vin1 in1 0 0
Vdrain1 drain1 0 dc {vdd} ac 1
Vout1 out1 0 dc 0 ac 0

* high gain, copy 2: rf_out driven, drain shorted
Iset2 set2 0 {iref_set}
Xref2 iref2 set2 en vdd_ref iref_source
Xload2 in2 drain2 out2 iref2 en gain_high lp vdd 0 lna_front
Vin2 in2 0 0
Vdrain2 drain2 0 dc {vdd} ac 0
Vout2 out2 0 dc 0 ac 1

* low gain, copy 1
Iset3 set3 0 {iref_set}
Xref3 iref3 set3 en vdd_ref iref_source
Xload_low1 in3 drain_low1 out_low1 iref3 en gain_low lp vdd 0 lna_front
Vin3 in3 0 0
Vdrain_low1 drain_low1 0 dc {vdd} ac 1
Vout_low1 out_low1 0 dc 0 ac 0

* low gain, copy 2
Iset4 set4 0 {iref_set}
Xref4 iref4 set4 en vdd_ref iref_source
Xload_low2 in4 drain_low2 out_low2 iref4 en gain_low lp vdd 0 lna_front
Vin4 in4 0 0
Vdrain_low2 drain_low2 0 dc {vdd} ac 0
Vout_low2 out_low2 0 dc 0 ac 1

* drain coil alone
Xcoil coil_end coil_drain lna_drain_coil
Vcoil coil_end 0 dc 0 ac 1
Vcoil_drain coil_drain 0 0

.control
set wr_vecnames
set wr_singlescale
op
let vb_mix = v(xload0.xmacro.vb_mix)
alter vout1 dc = $&vb_mix
alter vout2 dc = $&vb_mix
alter vout_low1 dc = $&vb_mix
alter vout_low2 dc = $&vb_mix
ac lin 31 2.3g 2.6g
wrdata model_load.txt i(vdrain1) i(vout1) i(vdrain2) i(vout2) i(vdrain_low1) i(vout_low1) i(vdrain_low2) i(vout_low2) i(vcoil)
quit 0
.endc
.end
