* SURLY top: drawn core, tuned load, lumped coils and M1's gate resistance
.include coils.spice
.include lna_core.spice

* coil tolerances, 1 at nominal: inductance and Q scale factors for crossing runs
.param coil_l=1 coil_q=1

.subckt lna rf_in rf_out en iref vdd vss

* gate coil, Q 15
Xlg rf_in lg_out coil l={7.4n*coil_l} q={15*coil_q}
* M1 gate resistance, which the MOS model leaves out: 238 fingers of 2 um contacted at both ends,
* 48 ohm/sq poly (0.22 ohm) and 152 ohm a contact (0.32 ohm)
Rgate lg_out g_in 0.54

Xcore g_in src drain iref vb_mix en vdd vss lna_core

* source degeneration, Q 10
Xls src vss coil l={0.9n*coil_l} q={10*coil_q}
* drain coil, Q 10
Xld vdd drain coil l={3n*coil_l} q={10*coil_q}

Xload drain rf_out vb_mix vdd vss lna_load
.ends lna
