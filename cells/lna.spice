* SURLY top: the drawn macro, lumped coils and M1's gate resistance
.include coils.spice
.include lna_macro.spice

* coil tolerances, 1 at nominal: inductance and Q scale factors for crossing runs
.param coil_l=1 coil_q=1

.subckt lna rf_in rf_out en gain_lo lp iref vdd vss

* gate coil, Q 15
Xlg rf_in lg_out coil l={5.75n*coil_l} q={15*coil_q}
* M1 gate resistance, which the MOS model and the capacitance-only extraction leave out: 214 fingers
* of 2 um with a contact at both ends, 48 ohm/sq poly (0.25 ohm), 152 ohm a contact (0.36 ohm), the
* poly necks to the contact pads (0.08 ohm) and an estimate of the gate straps along the row (0.4 ohm)
Rgate lg_out g_wire 1.1

* The macro's routes, which the capacitance-only extraction leaves without inductance, each from its drawn
* length and width (scripts/wiring_inductance.py). Their resistance, under 0.3 ohm each, is left out.
* g_in pin to Cb, 22 um of metal4 0.6 um wide
Lwire_g g_wire g_in 17.3p
* M1's source to the src pin, 22 um of strap 8 um wide
Lwire_src src src_wire 9.7p
* M2's drain to Ct, and Ld's loop from the drain pin through Ct to the vdd pin beside it, both in series
* with Ld, where they move the gain peak most
Lwire_drain drain drain_wire 31.8p

Xmacro g_in src drain rf_out en gain_lo lp iref vdd vss lna_macro

* source degeneration, Q 10
Xls src_wire vss coil l={1n*coil_l} q={10*coil_q}
* drain coil, Q 10
Xld vdd drain_wire coil l={3n*coil_l} q={10*coil_q}

.ends lna
