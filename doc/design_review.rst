SURLY design review
===================

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. Each finding below was worked as a concrete failing case. The table keeps the case, its severity, what the design does about it and the test or run that covers it now. A second reading of the plan added case 8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With vcas at vdd, M1's drain sits 0.4 to 0.6 V above M3's. At L = 0.15 um the mirror then carries 20 to 50% more than N times Iref, so power can pass 12 mW and every gm budget moves with vdd.
     - high
     - vcas comes from the M4-on-M3 diode stack, so M1's drain follows M3's. M1's width (238 fingers) is set from a DC run of the real stack for 5.0 mA at tt.
     - supply bench at every corner (power_mw, and m1_share, the supply current over 50 Iref), power row at tt, scripts/size_devices.py
   * - 2
     - A source resistor given temp=16.85 in ngspice-45 makes the noise of 317 K, not 290 K, at every corner, so NF reads about 0.2 dB high at tt and can read low at -40 C.
     - high
     - The band bench's source resistor is noiseless and the NF code adds 4kT0Rs.
     - tests/test_measure.py (6 dB attenuator at 290 K, 85 C and -40 C, and a 50 ohm source into a noiseless load at 85 C), band bench
   * - 3
     - A DC-coupled 50 ohm port on rf_out in the stability bench sinks V(vb)/Rmb from the reference, so M1 runs near 2 mA and mu is judged at half the gm.
     - medium
     - Both ports are AC-coupled by the bench, the mixer-gate load stays on rf_out, Cf on vb is 2.2 pF, and rf_out's bias comes through a separate RC tap (Rmix, Cmix).
     - stability bench prints supply_ma, equal to the band bench's supply_ma at the same corner
   * - 4
     - The kit's MOS model has no gate resistance and a capacitance extraction adds none, so no NF figure would include M1's gate resistance.
     - medium
     - Gates are contacted at both finger ends. The estimate (0.22 ohm of poly and 0.32 ohm of contacts over 238 fingers) is Rgate, in series with the gate path in the top cell, so it stays after extraction.
     - band bench, and scripts/noise_params.py with and without Rgate (0.044 dB at tt)
   * - 5
     - Riso with Cb and Cgs puts a pole near 600 kHz, below a 1 MHz sweep, and at DC Cb makes abs(S11) = 1 and mu 0/0.
     - low
     - The stability sweep starts at 1 Hz, mu uses 1 - abs(S11)^2 from the input impedance, and a NaN or infinite point fails.
     - stability bench, tests/test_measure.py and tests/test_post.py (a series 5 pF at 1 Hz reads mu = 1)
   * - 6
     - If Iref arrives 400 ns after en at ss_cold, S1 has already opened and g charges through Riso alone, which takes well over 1 us.
     - medium
     - The iref pin must be on within 50 ns of en rising, as the datasheet says. The wake-up row is measured with the reference switched with enable.
     - wakeup bench. The run with Iref 200 ns late is not made yet (crossings in signoff/pending).
   * - 7
     - Mismatch was planned at tt only, while ss_hot has the least NF margin.
     - low
     - The mismatch rows run 20 fixed-seed samples at tt and at ss_hot.
     - nf_mismatch and gain_mismatch rows
   * - 8
     - The only configuration is of kind models. Once the core is drawn, a layout that raised NF to 4.3 dB or failed LVS would still be judged on the schematic and pass.
     - high
     - Not built yet. The drawn core must get a kind analog configuration carrying every locked row, with lna_load and the coils attached, locked before the layout lands.
     - analog_config in signoff/pending

Noted without a row
-------------------

A supply ramp with en already high can give a partial pulse, so the bias settles through Riso alone. Slow enable edges could skew the clamp inverter against the one-shot, so the benches drive en with 2 ns edges through 1 kohm. vcas charges from Iref through M4 inside the pulse. The first of these is a crossing run that is not made yet.
