SURLY model fit: Y-parameters of lna_load from drain to rf_out in both gain modes, and the drain coil
.options num_threads=1

Vsupply vdd 0 {vdd}
Vbias vb_mix 0 0

* enable, and gain_lo for each mode, from gates on the same supply through the driver's 1 kohm
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhigh high_src 0 0
Rhigh high_src gain_high 1k
Vlow low_src 0 {vdd}
Rlow low_src gain_low 1k

* high gain, copy 1: drain driven, rf_out shorted
Xload1 drain1 out1 vb_mix en gain_high vdd 0 lna_load
Vdrain1 drain1 0 dc {vdd} ac 1
Vout1 out1 0 dc 0 ac 0

* high gain, copy 2: rf_out driven, drain shorted
Xload2 drain2 out2 vb_mix en gain_high vdd 0 lna_load
Vdrain2 drain2 0 dc {vdd} ac 0
Vout2 out2 0 dc 0 ac 1

* low gain, copy 1
Xload_low1 drain_low1 out_low1 vb_mix en gain_low vdd 0 lna_load
Vdrain_low1 drain_low1 0 dc {vdd} ac 1
Vout_low1 out_low1 0 dc 0 ac 0

* low gain, copy 2
Xload_low2 drain_low2 out_low2 vb_mix en gain_low vdd 0 lna_load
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
ac lin 31 2.3g 2.6g
wrdata model_load.txt i(vdrain1) i(vout1) i(vdrain2) i(vout2) i(vdrain_low1) i(vout_low1) i(vdrain_low2) i(vout_low2) i(vcoil)
quit 0
.endc
.end
