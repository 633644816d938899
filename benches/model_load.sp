SURLY model fit: Y-parameters of lna_load from drain to rf_out, and the drain coil
.options num_threads=1

Vsupply vdd 0 {vdd}
Vbias vb_mix 0 0

* copy 1: drain driven, rf_out shorted
Xload1 drain1 out1 vb_mix vdd 0 lna_load
Vdrain1 drain1 0 dc {vdd} ac 1
Vout1 out1 0 dc 0 ac 0

* copy 2: rf_out driven, drain shorted
Xload2 drain2 out2 vb_mix vdd 0 lna_load
Vdrain2 drain2 0 dc {vdd} ac 0
Vout2 out2 0 dc 0 ac 1

* drain coil alone
Xcoil coil_end drain3 lna_drain_coil
Vcoil coil_end 0 dc 0 ac 1
Vdrain3 drain3 0 0

.control
set wr_vecnames
set wr_singlescale
op
ac lin 31 2.3g 2.6g
wrdata model_load.txt i(vdrain1) i(vout1) i(vdrain2) i(vout2) i(vcoil)
quit 0
.endc
.end
