SURLY design review
===================

The plan was reviewed before design work by reviewers who had only the specification, the plan and the locked limits. Each finding below was worked as a concrete failing case. The table keeps the case, its severity, what the design does about it and the test or run that covers it now. Cases 1 to 7 come from the first review, cases 8 to 12 from a reading of the first transistor-level cut, and cases 13 to 17 from a review of the changed bias plan. Cases 18 to 20 come from a second review of the changed bias, made by a reviewer who had only the specification and the plan of the new bias. Cases 21 to 25 come from a review of the plan for the low-gain mode and the drawn load, made by a reviewer who had the specification, the plan and the landed cells and figures. Cases 26 to 30 come from a review of the plan for the low-power mode and the drawn macro, made in the same way without simulation. Cases 29 and 30 belong to the drawn macro, lna_macro, and are covered on its extraction. Cases 31 to 35 come from a review of the plan for the quadrature mixer and the front end, made by a reviewer who had the specification, the plan and the landed cells and logs, and who ran single-device operating points and .noise on copies of the landed band decks.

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
     - M1's drain follows M3's through a cascode replica (first an M4-on-M3 diode stack, now the wide-swing mirror of case 8). M1's width (214 fingers) is set from a DC run of the real stack for 5.0 mA at tt.
     - supply bench at every corner (power_mw), bias bench (supply_ma and iref_ua), power row at tt, scripts/size_devices.py
   * - 2
     - A source resistor given temp=16.85 in ngspice-45 makes the noise of 317 K, not 290 K, at every corner, so NF reads about 0.2 dB high at tt and can read low at -40 C.
     - high
     - The band bench's source resistor is noiseless and the NF code adds 4kT0Rs.
     - tests/test_measure.py (6 dB attenuator at 290 K, 85 C and -40 C, and a 50 ohm source into a noiseless load at 85 C), band bench
   * - 3
     - A DC-coupled 50 ohm port on rf_out in the stability bench sinks V(vb)/Rmb from the reference, so M1 runs near 2 mA and mu is judged at half the gm.
     - medium
     - Both ports are AC-coupled by the bench, the mixer-gate load stays on rf_out, Cf on vb is 2.3 pF, and rf_out's bias comes through a separate RC tap (Rmix, Cmix).
     - stability bench prints supply_ma, equal to the band bench's supply_ma at the same corner
   * - 4
     - The kit's MOS model has no gate resistance and a capacitance extraction adds none, so no NF figure would include M1's gate resistance.
     - medium
     - Gates are contacted at both finger ends in the layout. The estimate (0.25 ohm of poly, 0.36 ohm of contacts and 0.08 ohm of poly necks over 214 fingers, and about 0.4 ohm for the gate straps along the row) is Rgate, 1.1 ohm in series with the gate path in the top cell, so it stays after extraction.
     - band bench, and scripts/noise_params.py with and without Rgate (0.09 dB at tt)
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
     - The M4-on-M3 diode stack put the iref pin at 1.60 V at tt and 1.745 V at ss_cold, above the 1.71 V supply, so a pfet reference on vdd could not drive it. The benches fed iref from an ideal current source and no row saw it.
     - high
     - vcas is now a wide-swing cascode mirror: Rlvl (res_high_po) from the pin to vb, M4 a replica of M2 from vb to M3's drain. The pin sits 422 mV under vdd at ss_cold on the extracted core. Every bench feeds iref from a pfet_01v8 mirror (L 1 um) on its own supply, switched with en.
     - iref_headroom row (at least 350 mV) at every corner, bias bench, and every locked row with the pfet reference
   * - 9
     - The only configuration was of kind models. Once the core is drawn, a layout that raised NF to 4.3 dB or failed LVS would still be judged on the schematic.
     - high
     - signoff/lna.toml lists lna_core with its layout key, so every row runs on the extraction. signoff/lna_core.toml (kind analog, its own locked limits) runs DRC in Magic and KLayout, LVS in netgen and the NF row on lna_core alone.
     - both configurations in CI, and the planted layout fault
   * - 10
     - mu was 1.03 at 10 GHz at tt and falling towards the sweep's end. Extraction adds drain-to-gate coupling and could take the row under 1 there.
     - medium
     - The stability bench also prints the least mu from 100 MHz to 10 GHz (mu_rf_min) and from 1 to 10 GHz (mu_ghz_min) with their frequencies. Extraction took mu at 10 GHz from 1.032 to 1.016. At both ends of the sweep mu equals 1/abs(S22), because port 2 sees an almost lossless output (Cc into Ct at 10 GHz, Cc and the 11 kohm Rmb at 100 MHz), and drain-to-gate coupling in the layout is 0.1 fF. Rc (29 ohm) in series with Cc and Rmb at 4.45 kohm hold mu at 1.021 or more from 100 MHz on.
     - mu row on the extracted core at every corner, and the table of schematic against extraction in doc/design_notes.md
   * - 11
     - The load peaked at 2.65 GHz, above the band, and extraction moves the peak, so the band edge that limits the gain row can change.
     - low
     - The band bench prints the gain peak from a 2.0 to 3.0 GHz sweep (gain_peak_ghz). On the extraction the peak had moved to 2.41 GHz with the input detuned; with Lg, Ls and Ct set again on the extraction (Ct 23 um) it sits at 2.42 GHz at tt. The own row gain_peak holds it within 2.30 to 2.60 GHz at every corner, and the planted Ct slip must fail that row.
     - gain_peak row of the band bench, fault tests/faults/ct_width_slip.patch
   * - 12
     - The fitted optimum source reactance of the core is about twice the classical relation's, and no document said why.
     - low
     - The datasheet gives both from one run of scripts/noise_params.py at tt and ss_hot on the extracted core (81.6 against 48.2 ohm at tt, a ratio of 1.7, and 1.6 on the schematic) and explains the difference: the fit sits near 1/(omega C) of the gate node, while the relation's correlated induced gate noise pulls its optimum to 0.65/(omega C), and the kit's MOS model behaves as if it had no induced gate noise.
     - make noise-params, make noise-corners, doc/datasheet.md
   * - 13
     - Only Iref charges the bias (12 to 14 pC), and with Iref 50 ns after en the pulse could end before the bias has charged at the fast corners. g would then settle through Riso alone.
     - high
     - The one-shot's timer now starts when vb has passed about an nfet threshold (a ratioed inverter on vb), so S1 stays closed until the bias is up whenever Iref arrives. Ccas is 2 pF.
     - wakeup_late_iref row (Iref 50 ns late) at every corner, and the iref_200ns_late crossing case
   * - 14
     - S1 at 2 um conducts weakly at ss_cold, where vb is near 0.85 V.
     - medium
     - The new mirror raises vb at ss_cold by 30 mV (0.879 V), which left S1 at 6 um in weak inversion: g lagged vb by 2 mV when S1 opened. After the crossing run with slow transistors on low resistors and capacitors at -40 C, S1 is 36 um in six fingers and its dummy S2 18 um.
     - oneshot_injection row at every corner, the ss_lowrc_cold crossing case (0.69 mV), wakeup row
   * - 15
     - A level shift sized at ss_cold would leave M1's drain at 0.17 V at ff_hot, so M1 and M3 enter triode.
     - medium
     - Rlvl (3.77 kohm, two res_high_po segments) gives Iref Rlvl near 0.38 V. On the extracted core M1's drain sits at 0.32 V at ff_hot with VDS - VDSAT of 207 mV (M1) and 150 mV (M3), and the pin 422 mV under vdd at ss_cold.
     - m1_saturation and m3_saturation rows (at least 50 mV) and iref_headroom row, at every corner and in the crossing runs
   * - 16
     - Claimed: lna.toml is of kind models, so its rows would simulate the core's schematic after the layout exists.
     - reported high, wrong
     - Checked and wrong. With a layout key on lna_core, signoff extracts the cell in Magic, matches it in netgen and simulates the extraction in every bench of a kind models configuration. values.csv then marks the rows "configured", so the README says which netlist it was.
     - the runs' cells.spice ("extracted by Magic") and values.csv
   * - 17
     - With en already high while vdd ramps over 10 us, no enable edge forms, so S1 never closes and g settles through Riso alone.
     - medium
     - Fixed with case 13: the pulse is high from power-up while en is high and ends an RC after the bias is ready.
     - supply_ramp crossing case in doc/crossings.md
   * - 18
     - A wake-up after a short power-down gets a short pulse or none, if the one-shot re-arms slower than the clamps empty g.
     - medium
     - N3 (6 um) clears C1 within 1 ns of en falling, and a NOR holds the clamps off until C1 is cleared, so every low that moves the bias gets a pulse.
     - oneshot_short_low, wakeup_short_low and oneshot_refire rows, clamp_interlock_missing fault
   * - 19
     - A 150 ns pulse floor is too short at ss_cold, where the bias charge (12.5 to 13 pC with caps high) and S1's on-resistance need about 165 ns with Iref 50 ns late.
     - low
     - The pulse now ends an RC after the bias is ready, 237 to 373 ns over the corners on the extracted core, and the floor of the own pulse rows is raised to 200 ns.
     - oneshot_pulse and oneshot_refire rows (200 to 400 ns), wakeup_late_iref row
   * - 20
     - Cf drawn as a 33 um square is 1.95 pF with caps low, under the 2 pF it needs to shunt the RF on vb.
     - low
     - Cf is a 34 um square, 2.06 pF with caps low.
     - cells/lna_bias.spice
   * - 21
     - The tank alone is 166 to 195 ohm at resonance, so a 100 to 150 ohm shunt gives a step of only 6 to 10 dB and rf_out stays near 0.5 V at -10 dBm in the low-gain mode.
     - high
     - The shunt is Rlo (four 5.73 by 0.8 um res_high_po segments in parallel, about 30 ohm) in series with a 160 um nfet switch of about 5 ohm and a 5 pF blocking MIM, about 36 ohm in all. The switch is a small share, so the step holds over corners.
     - gain_step_min and gain_step_max rows (12 to 18 dB), rf_out_low_gain and nf_low_gain rows, the rlo_one_segment fault
   * - 22
     - The off switch adds capacitance to the drain and detunes the high-gain tank below the gain_peak row at the slow corners.
     - high
     - Ct went from a 23 um to a 19.7 um square, retrimmed on both extractions with the switch present and off, where the drawn load also adds about 150 fF of wiring behind Cblk and on the drain, and then to 19.0 um on the macro's extraction with the route inductors. The peak is centred so that it stays in its row with the coils' L 5% off.
     - every specification row and gain_peak at gain_lo = 0 on the macro's extraction, the ct_width_slip fault
   * - 23
     - An off pfet switch with its gate and n-well at vdd rectifies when the drain swings 1.3 V above vdd, which costs 4.5 dB of input compression and risks latch-up.
     - high
     - The switch is an nfet to vss behind the blocking MIM. Its node is held at about 0.84 V by a 53 + 53 kohm divider fed only in the high-gain mode, so at -10 dBm it swings from about -0.4 to 2.1 V without turning the switch on. The logic holds the switch off and the divider unfed in power-down, whatever gain_lo is.
     - compression bench (p1db_high_gain row, switch node and peak voltages), iip3 row with the switch present, sleep_current_low_gain row
   * - 24
     - The model's output noise is set from the high-gain NF, so its low-gain NF would be wrong, and its noise stays on in power-down.
     - medium
     - models/lna.va has a second drain conductance, capacitance and output noise for the low-gain mode, fitted from low-gain block runs, and its noise is scaled by the enable state.
     - model_gain_low, model_nf_low and model_s11_low rows, tests/test_model_fit.py and tests/test_model_noise.py
   * - 25
     - Rq (w = 2 um) and Rc (w = 20 um) have widths that Magic's res_high_po generator does not draw, so the drawn load could not match its schematic.
     - medium
     - Every resistor of lna_load is 0.35, 2.85 or 5.73 um wide. Rq is one 2.85 by 3.35 um segment and Rc three 5.73 by 0.51 um segments in parallel, because the generator draws a 5.73 um body 0.16 um short and Magic's DRC needs 0.35 um of body.
     - LVS of lna_load in signoff/lna_load.toml, and both configurations' extraction
   * - 26
     - Halving the reference halves Iref Rlvl, so M1's and M3's drains drop about 0.17 V. At ff_hot M3 reaches the edge of triode (the mirror ratio rose from 50 to 54 in a trial) and M1's saturation margin falls to about 50 mV.
     - high
     - The reference stays at 100 uA and flows whole through Rlvl and M4. The lp pin switches M3b (six fingers, three either side of M3 in M1's row) into the mirror through an nfet in its drain, so the level shift and the pin's headroom stay as they are and M1's current falls to about 0.47 times.
     - iref_headroom_low_power, m1_saturation_low_power and m3_saturation_low_power rows at every corner (the last takes the smaller margin of M3 and M3b)
   * - 27
     - At half the reference the one-shot's ready point comes about 85 ns later, so its pulse ends near 450 to 470 ns at the slow corners, past its 400 ns window.
     - high
     - Fixed with case 26: the reference is whole, so the charging of vb, vcas and g and the pulse are as at full current. Edges of lp also restart the one-shot, because g would otherwise follow vb's step through Riso alone, which took over 1 us at ss_hot on the schematic.
     - oneshot_pulse_low_power at every corner, wakeup_low_power at ss_hot and ss_cold, lp_change_down_low_power and lp_change_up_low_power at tt and ss_hot
   * - 28
     - With lp high, gm falls to about 0.6 times, so a given input swings M1's gate further. The reviewer's estimate put the low-gain compression at -10 dBm near 2 dB.
     - high
     - The low-power mode serves inputs up to -20 dBm, and the receiver returns to full current above it. The compression bench runs with lp high in both gain modes.
     - p1db_high_gain_low_power and p1db_low_gain_low_power rows (at least -18 dBm) at tt and ss_hot
   * - 29
     - In a drawn macro Ld closes its loop through the drain pin, the drain route, Ct and the vdd strap. About 0.1 nH of strap moves the gain peak about 40 MHz, past what the coil cases leave, and Magic extracts no inductance.
     - high
     - lna_macro has a vdd pin on metal3 beside the drain pin, 6 um from it at Ct's plate, so Ld's two ends meet across Ct. The routes that carry tank, source or gate current are estimated from their drawn length and width with the partial self-inductance of a straight strip (scripts/wiring_inductance.py) and stand in cells/lna.spice as Lwire_drain (31.8 pH), Lwire_src (9.7 pH) and Lwire_g (17.3 pH). Ct was retrimmed to a 19.0 um square on the macro's extraction with them in place. The datasheet states the loop inductance that the integrator may add: about 70 pH, which takes gain_peak_coil_l_high at ss_hot to its 2.30 GHz limit.
     - gain_peak, gain_peak_coil_l_high and gain_peak_coil_l_low at every corner that they name, on the macro's extraction with the route inductors (signoff/lna.toml), and tests/test_wiring.py, which holds cells/lna.spice's values to the script's
   * - 30
     - The two cells as drawn need at least 31,726 um2 side by side, with a drain route of about 135 um.
     - medium
     - lna_load is redrawn as a strip of 268.0 by 31.8 um along the core's drain edge, with its drain bus over M2's drain and Ct beside it. lna_macro places the strip 1.5 um above the core, so the drain route is the bus's own 31.8 um, and its outline is 289.5 by 95.6 um (27,677 um2).
     - lna_macro's LEF size, its rebuilt check and the area figure of its LVS in signoff/lna_macro.toml

   * - 31
     - At an LO phase held still away from a crossing, one switch carries all of MG's current, so MG's flicker noise and the bias noise on rf_out at 1 to 3 MHz reach the IF at full weight. A balanced LO has no DC term and moves that noise up to f_LO. Averaging every source's held density the same way counts about 10 of F - 1 for MG's flicker alone. With 30 ps edges a crossing lasts a few picoseconds, and 16 uniform phases either miss it or weigh it about 6 times too much.
     - high
     - The estimate (surly/mixer_noise.py) splits .noise by source. White sources take the time-weighted mean of the held densities, with the phases 1 ps apart over 20 ps either side of each crossing. Slow sources in MG's current (MG's flicker noise and every source outside the I core, which reach the IF only through rf_out) take the square of the mean transfer, signed by the side that carries the current, at the LO ports' 2% duty error. The switches' flicker noise takes the switching-pair model, 4 I Vn / (S T). The first run of the estimate counted the I pair's buffers at their DC gain at a held crossing and gave 43 dB, so the buffers' noise is referred to their inputs and moves their edges by the LO port's slope (doc/design_notes.md).
     - mixer_noise bench (nf_frontend at every corner, nf_frontend_typical at tt, the low-power rows), tests/test_mixer_noise.py (a resistor load, a pair that does not switch, a baseband source at MG's gate, the switch-flicker case against a simulated steering pair, unequal values in both orders, garbled and missing .noise output)
   * - 32
     - Plain ngspice bins the fingered 48 um gate by its total width and gives 1.158 mA at tt where signoff's runs (ngbehavior=hsa) give 0.937 mA, so the first budgets overstated gm and the mixer's noise margin.
     - medium
     - The gm/ID tables (scripts/gmid_sweep.py) and the mixer's sizes (scripts/size_mixer.py) come from runs with ngbehavior=hsa, and every front-end figure from signoff's runs. RL is sized for the low-power mode's noise and checked for 30 dB of gain at every corner.
     - conv_gain_i and conv_gain_q at every corner, build/sizing/mixer.md
   * - 33
     - A 30 ps edge into a 24 um switch needs a final pfet of about 21 um, so four LO lines with the cores take about 4.7 mW against 4 mW. In power-down those pfets at L = 0.15 um leak 38 nA/um at ff_hot, 3.2 uA in all.
     - medium
     - Every pfet on vdd_lo is at L = 0.18 um. The switches are 12 um, and the buffers give edges of about 85 ps at tt into the switch gate and its 30 fF of wire, the fastest that the power row leaves room for. The switches' flicker term is then a few percent of the mixer's output noise, as the estimate prints (timing_share).
     - frontend_power at tt, sleep_current_frontend at every corner with the LO running
   * - 34
     - With lp high, MG's current follows the mirror to about 0.2 mA a core and the LNA loses about 2 dB, so with an ideal mixer the front end's NF is 4.2, 5.2 and 5.8 dB at tt, ss_hot and ff_hot, and its conversion gain falls toward 25 dB at ff_hot.
     - high
     - The front end has its own rows with lp high: conversion gain at least 25 dB, NF at most 6.0 dB at tt, ss_hot and ff_hot, and at most 4.5 dB at tt. RL is sized so that its noise is a quarter of MG's with lp high, which takes the estimate at tt under 4.5 dB.
     - conv_gain_i_low_power, nf_frontend_low_power and nf_frontend_typical_low_power
   * - 35
     - lo_in is lo_ip shifted by half a period and each core is symmetric, so with an exact LO each tail carries only even LO harmonics, and the I and Q tails a quarter period apart cancel their 2 f_LO at rf_out. The LO-leakage row could not fail as benched.
     - low
     - The bench LO gives lo_ip and lo_qp a duty of 52% and their complements 48%, and the Q pair 2 degrees of quadrature error, the port's limits, and the bench reads both back from the ports. The row also runs on 20 fixed-seed mismatch samples at tt and reports f_LO, 2 f_LO and 4 f_LO at rf_in.
     - lo_leakage at every corner and lo_leakage_mismatch at tt, tests/test_frontend_post.py (the worst harmonic in every order)

Noted without a row
-------------------

Slow enable edges could skew the clamp inverter against the one-shot, so the benches drive en with 2 ns edges through 1 kohm. The second bias review also checked, and found holding: the pin's headroom under mismatch at ss_cold (mean 431 mV, sigma 10.3 mV over 60 samples), the bias loop's response to a 5 uA step in Iref (monotonic at ff_cold and ss_cold), M1's current under mismatch at tt (sigma 4.6%, 10.4 mW at 3 sigma, inside the 12 mW row) and the g clamp's leakage through Riso at ff_hot (0.5 uV).

The review of the low-gain mode also noted that the high-gain mode already overstresses M2 at -10 dBm (its drain reaches about 3.1 V). That is why the mode exists. The compression bench prints the peak drain-source and drain-gate voltages of M1, M2 and the switch, and the datasheet states the high-gain mode's maximum input, the level at which the first of them reaches 1.98 V.

The review of the low-power mode also noted that the ready detector still trips with vb about 50 mV lower, that 1 to 3 nH on vdd keeps mu above 1.004 from 10 MHz to 10 GHz in a held-out run, and that the new rows cost CI time, which is now bounded by CPU time (170 minutes).

The review of the mixer also checked, and found holding: the high-gain conversion gain, NF, compression and IIP3 rows, the wake-up (vb_mix settles about 160 ns after vb, before the LNA), the largest input in the low-gain mode, and the LNA's load with the real mixer (about -8 MHz on the gain peak for the devices alone). The front end's estimated wire loads (30 fF on each branch of rf_out) move the gain peak about 40 MHz lower at tt, which frontend_band's gain_peak row covers.
