# SURLY datasheet

SURLY is a 2.4 GHz low-noise amplifier hard macro for SKY130. It takes a 50 ohm antenna-side source at rf_in and drives the gate of the following mixer at rf_out, with a noise figure of 2.6 dB or less over 2.40 to 2.48 GHz at every corner. A power-down pin cuts the supply current to a few nA, and the macro is back to within 0.5 dB of its gain 207 to 379 ns after enable, after a power-down of any length, so it suits a receiver that sleeps between packets. A gain_lo pin lowers the gain by about 15 dB for strong signals, so that a -10 dBm input leaves the mixer gate with about 0.21 V and no device over its rating. An lp pin roughly halves the supply power for inputs up to -20 dBm, at the cost of about 0.7 dB of NF.

Every figure below names the run that made it and says whether it comes from the extracted layout, the schematic or the behavioural model. "Extracted" means the drawn macro, lna_macro, which holds the core and the load, as Magic extracts it (capacitance only) with each transistor's repeated fingers written once with m, and with the three coils, the gate resistance estimate and the route inductors of cells/lna.spice around it. Simulations use ngspice-45 with the kit's models.

## Design

The amplifier is an inductively degenerated cascode. M1 (214 fingers of 2 um at L = 0.15 um) is the input device, with Lg (5.75 nH, Q 15) in series with its gate and Ls (1.0 nH, Q 10) in its source, so that the input is a 50 ohm real impedance in the band. M2, half of M1, is the cascode that isolates the input from the tuned load. The load is Ld (3 nH, Q 10) resonated by Ct, the drain and the mixer gate, with Rq across it to set the gain. Cc and Rc (about 32 ohm) couple the drain to rf_out, and Rmb biases the mixer gate from vb_mix.

The bias is a wide-swing cascode mirror. The 100 uA reference flows into the iref pin, through Rlvl to vb and through M4 into M3, so M1 carries about 50 times the reference. M4 replicates M2 over M3, so M1's drain follows M3's and the ratio holds over supply. The gate node g is fed from vb through Riso (73 kohm at tt), which keeps the mirror's noise out of the input. The pin sits Iref Rlvl (about 0.37 V) above vb and at least 350 mV under vdd, so the receiver's reference can be a pfet current source on vdd.

When en rises, an RC one-shot closes S1 across Riso, so g charges with vb in tens of nanoseconds in place of the 0.4 us time constant of Riso against Cb and M1's gate. The pulse starts timing once vb is up, so a reference that arrives late, or a supply that ramps with en already high, still gets a full pulse. When en falls, clamps pull g, vb, vb_mix and vcas to ground, so M1 and M2 carry no current.

The low-gain mode lives in the load. A 5 pF blocking MIM (Cblk), Rlo (four 5.73 by 0.8 um res_high_po segments in parallel, about 30 ohm) and an nfet switch (80 fingers of 2 um, about 5 ohm on) run in series from the drain to vss. With en and gain_lo both high the switch closes, and the 36 ohm or so of the shunt in parallel with the 170 to 195 ohm tank lowers the gain by 15 dB. The switch is a small share of the shunt, so the step stays within 14.2 to 15.1 dB over the band and the corners (gain_step bench, extracted). With the switch open its node is held at 0.79 to 0.89 V over the corners by a 53 + 53 kohm divider that is fed only in the high-gain mode, so the drain's swing neither forward-biases the switch's junction nor turns it on from below. In power-down the logic holds the switch open and the divider unfed, whatever gain_lo is, so the mode costs no current there. Ct was trimmed with the switch present and open, so every row of the specification holds in the high-gain mode.

The low-power mode lives in the bias. With en and lp both high, a switch joins M3b, six more mirror fingers beside M3, to M3's drain, so the reference splits over ten fingers instead of four and M1's current drops to about 0.47 of its full value. The section on the mode below gives its figures.

The core (cascode, bias, one-shot, clamps and the low-power select) is one drawn cell, because M3 and M3b must sit among M1's fingers for the ratio to hold. The load is a second drawn cell, a strip along the core's drain edge, and lna_macro places the two as one hard macro with its routes, straps and pins. The coils and the gate resistance stay outside it.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | RF input for a 50 ohm source, DC-blocked inside the core and held at ground through 100 kohm |
| rf_out | output | Loaded mixer-gate node, biased at the mirror gate voltage (0.82 V at tt) through Rmb |
| en | input | Enable, 1.8 V CMOS, high for active. Low puts the macro in power-down. The wake-up row holds after a low of any length, so there is no minimum power-down time |
| gain_lo | input | Gain step, 1.8 V CMOS, high for the low-gain mode. It may change at any time, enabled or not |
| lp | input | Low-power mode, 1.8 V CMOS, high for about half the supply power. It may change at any time, enabled or not |
| iref | input | Bias reference, 100 uA sourced into the pin. It must be on within 50 ns of en rising and may be off in power-down |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | Substrate and ground |

The macro also has the pins g_in, src and drain for the three coils. Their layers and the positions of every pin on the outline are in the Layout section, from lef/lna_macro.lef.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.71 | 1.80 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Band | 2.40 | | 2.48 | GHz |
| Reference current into iref | | 100 | | uA |
| iref pin voltage (the reference source must drive it) | 1.12 | 1.20 | 1.29 | V |
| Delay from en rising to iref on | | | 50 | ns |
| en high level | 0.9 vdd | vdd | | V |
| gain_lo high level | 0.9 vdd | vdd | | V |
| lp high level | 0.9 vdd | vdd | | V |
| Load at rf_out | | mixer gate, nfet 48 / 0.15 um | | |

The iref pin sits 422 mV under vdd at ss_cold and more elsewhere (bias bench, extracted), so a pfet current source on vdd can drive it. The benches feed it from a pfet_01v8 mirror of L = 1 um on its own supply.

## Results over corners

The corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C), ff_hot (1.89 V, 85 C) and ff_cold (1.89 V, -40 C), with slow transistors on high resistors and capacitors and fast ones on low. The mismatch rows run 20 fixed-seed samples of the band bench at tt and at ss_hot, the corner with the least noise margin. Rows named low_gain run at gain_lo = 1, the others in the high-gain mode with the switch present and open.

<!-- results: generated by scripts/results_table.py from the last signoff run -->
From `signoff run signoff/lna.toml` (signoff 1.6c, verdict PASS). The netlist column says how each row's runs simulated the drawn macro, read from the cells.spice of every run: extracted (lna_macro, core and load in one cell, as Magic extracts it, capacitance only, with each transistor's repeated fingers written once with m) or schematic. The coils, Rgate and the route inductors are elements of cells/lna.spice in every run. Rows at gain_lo = 1 run in the low-gain mode, every other row in the high-gain mode with the switch present and off. Rows named low_power run with lp high (the lp_change rows switch lp themselves), every other row with lp low and M3b present. Mismatch rows give the worst of 20 fixed-seed samples at tt and ss_hot.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| nf | ≤ 4 | dB | 2.047 | 2.591 | 1.588 | 2.415 | 1.497 | extracted | met |
| gain | ≥ 15 | dB | 23.94 | 23.74 | 24.25 | 22.57 | 23.1 | extracted | met |
| s11 | ≤ -8 | dB | -13.33 | -14.03 | -15.46 | -12.18 | -12.9 | extracted | met |
| nf_mismatch | ≤ 4 | dB | 2.175 | 2.743 |  |  |  | extracted | met |
| gain_mismatch | ≥ 15 | dB | 23.53 | 23.38 |  |  |  | extracted | met |
| mu | ≥ 1 |  | 1.000001 | 1.000001 | 1.000001 | 1.000001 | 1.000001 | extracted | met |
| sleep_current | ≤ 2 | uA | 0.003256 | 0.003899 | 0.0002868 | 0.006501 | 0.001894 | extracted | met |
| power | ≤ 12 | mW | 9.022 |  |  |  |  | extracted | met |
| wakeup | ≤ 1000 | ns | 301.7 | 378.5 | 206.9 | 251.8 | 241.1 | extracted | met |
| function_typical | ≥ 15 | dB | 24.01 |  |  |  |  | extracted | met |
| function | ≥ 15 | dB | 24.01 | 23.96 | 24.45 | 22.89 | 23.49 | extracted | met |
| model_gain | ≤ 0.5 | dB | 0.06588 | 0.03305 | 0.04622 | 0.07739 | 0.1009 | extracted | met |
| nf_typical | ≤ 3 | dB | 2.047 |  |  |  |  | extracted | stretch, met |
| iip3 | ≥ -10 | dBm | 1.287 |  |  |  |  | extracted | stretch, met |
| model_nf | ≤ 0.05 | dB | 0.0001566 | 0.0001421 | 9.948e-05 | 0.000243 | 0.0001656 | extracted | met |
| model_s11 | ≤ 1 | dB | 0.1868 | 0.1507 | 0.24 | 0.1597 | 0.2298 | extracted | met |
| model_sleep | ≤ 1 | % | 0 | 0 | 0.001046 | 0 | 0 | extracted | met |
| model_settle | ≤ 10 | ns | 0.1393 | 0.1491 | 0.3582 | 0.4856 | 0.1897 | extracted | met |
| model_gain_low | ≤ 0.5 | dB | 0.04956 | 0.04141 | 0.05545 | 0.04264 | 0.05834 | extracted | met |
| model_nf_low | ≤ 0.05 | dB | 0.002398 | 0.002257 | 0.001877 | 0.002915 | 0.002372 | extracted | met |
| model_s11_low | ≤ 1 | dB | 0.135 | 0.1035 | 0.1667 | 0.1123 | 0.1541 | extracted | met |
| gain_peak | ≥ 2.3 and ≤ 2.6 | GHz | 2.44 | 2.374 | 2.378 | 2.493 | 2.504 | extracted | met |
| gain_peak_coil_l_high | ≥ 2.3 | GHz | 2.384 | 2.31973 | 2.325 | 2.435 | 2.447 | extracted | met |
| gain_peak_coil_l_low | ≤ 2.6 | GHz | 2.504 | 2.436 | 2.441 | 2.558 | 2.57 | extracted | met |
| iref_headroom | ≥ 350 | mV | 602.3 | 462.4 | 421.5 | 773.1 | 741 | extracted | met |
| m1_saturation | ≥ 50 | mV | 234.9 | 230.3 | 264.9 | 207.1 | 240.2 | extracted | met |
| m3_saturation | ≥ 50 | mV | 186.9 | 188.9 | 226.8 | 150 | 187 | extracted | met |
| wakeup_late_iref | ≤ 1000 | ns | 351.6 | 428.4 | 255.3 | 301.7 | 290.8 | extracted | met |
| oneshot_pulse | ≥ 200 and ≤ 400 | ns | 301.1 | 378.5 | 367.4 | 251.3 | 240.4 | extracted | met |
| oneshot_refire | ≥ 200 and ≤ 400 | ns | 298.6 | 367.7 | 361.3 | 250.1 | 239.7 | extracted | met |
| oneshot_injection | ≤ 1 | mV | 0.2054 | 0.1397 | 0.3291 | 0.3438 | 0.2653 | extracted | met |
| oneshot_short_low | ≤ 1 | mV | 0.4963 | 0.4119 | 0.5114 | 0.5721 | 0.4521 | extracted | met |
| wakeup_short_low_tt | ≤ 1000 | ns | 201 |  |  |  |  | extracted | met |
| wakeup_short_low_ss_hot | ≤ 1000 | ns |  | 271.2 |  |  |  | extracted | met |
| wakeup_short_low_ss_cold | ≤ 1000 | ns |  |  | 74.23 |  |  | extracted | met |
| wakeup_short_low_ff_hot | ≤ 1000 | ns |  |  |  | 165.4 |  | extracted | met |
| wakeup_short_low_ff_cold | ≤ 1000 | ns |  |  |  |  | 145.6 | extracted | met |
| clamp_leak | ≤ 0.3 | uA | 3.917e-06 | 7.882e-06 | 3.42e-06 | 2.178e-05 | 3.783e-06 | schematic | met |
| oneshot_leak | ≤ 0.3 | uA | 3.008e-05 | 5.433e-05 | 2.667e-05 | 0.0001098 | 3.068e-05 | schematic | met |
| nf_low_gain | ≤ 6 | dB | 3.819 | 4.502 | 3.047 | 4.411 | 2.975 | extracted | met |
| s11_low_gain | ≤ -8 | dB | -14.95 | -14.55 | -15.23 | -14.78 | -14.52 | extracted | met |
| mu_low_gain | ≥ 1 |  | 1.000001 | 1.000001 | 1.000001 | 1.000001 | 1.000001 | extracted | met |
| sleep_current_low_gain | ≤ 2 | uA | 0.003254 | 0.00388 | 0.0002937 | 0.006496 | 0.001912 | extracted | met |
| gain_step_min | ≥ 12 | dB | 14.86 | 14.38 | 14.7 | 14.16 | 14.56 | extracted | met |
| gain_step_max | ≤ 18 | dB | 15.09 | 14.69 | 15.08 | 14.77 | 15.14 | extracted | met |
| rf_out_low_gain | ≤ 0.35 | V | 0.214 | 0.2242 | 0.2345 | 0.1971 | 0.2073 | extracted | met |
| compression_low_gain | ≤ 1 | dB | 0.7212 | 0.7339 | 0.6892 | 0.7263 | 0.7152 | extracted | met |
| p1db_high_gain | ≥ -12 | dBm | -9.84 | -9.873 | -9.638 | -10.24 | -9.992 | extracted | met |
| mode_change_down | ≤ 100 | ns | 4.302 | 5.37 | 5.832 | 3.446 | 3.439 | extracted | met |
| mode_change_up | ≤ 100 | ns | 3.656 | 4.697 | 4.154 | 3.225 | 2.852 | extracted | met |
| nf_low_power | ≤ 4 | dB | 2.778 | 3.573 | 2.163 | 3.308 | 1.973 | extracted | met |
| gain_low_power | ≥ 15 | dB | 21.86 | 21.6 | 22.3 | 20.29 | 21.29 | extracted | met |
| s11_low_power | ≤ -8 | dB | -10.27 | -10.61 | -11.41 | -9.622 | -10.47 | extracted | met |
| mu_low_power | ≥ 1 |  | 1.000001 | 1.000001 | 1.000001 | 1.000001 | 1.000001 | extracted | met |
| sleep_current_low_power | ≤ 2 | uA | 0.003362 | 0.003966 | 0.0002869 | 0.006502 | 0.001794 | extracted | met |
| iref_headroom_low_power | ≥ 350 | mV | 661.4 | 528.3 | 474.9 | 836.4 | 792.1 | extracted | met |
| m1_saturation_low_power | ≥ 50 | mV | 265 | 269.2 | 292.4 | 238.5 | 260.4 | extracted | met |
| m3_saturation_low_power | ≥ 50 | mV | 145.5 | 140.8 | 187.3 | 106.5 | 150.8 | extracted | met |
| oneshot_pulse_low_power | ≥ 200 and ≤ 400 | ns | 302.7 | 379.5 | 367.9 | 254.6 | 243.6 | extracted | met |
| gain_step_min_low_power | ≥ 12 | dB | 14.81 | 14.84 | 15.13 | 13.95 | 14.35 | extracted | met |
| gain_step_max_low_power | ≤ 18 | dB | 15.32 | 14.91 | 15.23 | 14.74 | 15.09 | extracted | met |
| power_low_power | ≤ 4.5 | mW | 4.205 |  |  |  |  | extracted | met |
| nf_typical_low_power | ≤ 3 | dB | 2.778 |  |  |  |  | extracted | met |
| wakeup_low_power | ≤ 1000 | ns |  | 380.1 | 367.5 |  |  | extracted | met |
| p1db_high_gain_low_power | ≥ -18 | dBm | -7.203 | -6.869 |  |  |  | extracted | met |
| p1db_low_gain_low_power | ≥ -18 | dBm | -4.2 | -3.996 |  |  |  | extracted | met |
| lp_change_down_low_power | ≤ 1000 | ns | 224.7 | 303.4 |  |  |  | extracted | met |
| lp_change_up_low_power | ≤ 1000 | ns | 236.2 | 314.4 |  |  |  | extracted | met |
| model_gain_low_power | ≤ 0.5 | dB | 0.03379 | 0.01605 |  |  |  | extracted | met |
<!-- end of results -->

## Band

The curves come from the band bench of the last signoff run, extracted, at the five corners in the high-gain mode (solid) and the low-gain mode (dashed), with the model fitted at tt dotted. The band is shaded. The tank's peak moves from 2.37 GHz at the slow corners to 2.50 GHz at the fast ones with the MIM capacitance, and the gain_peak row holds it within 2.30 to 2.60 GHz.

![NF, gain and S11 from 2.3 to 2.6 GHz at the five corners](band.png)

The noise floor for a 2 MHz channel is -174 dBm + NF + 10 log(2 MHz), with the worst NF of the band at each corner (band bench, extracted). At the specification's 4.0 dB it would be -107.0 dBm.

<!-- floor: generated by scripts/results_table.py from the last signoff run -->
| Corner | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Worst NF over the band (dB) | 2.05 | 2.59 | 1.59 | 2.42 | 1.50 |
| Noise floor, 2 MHz channel (dBm) | -108.9 | -108.4 | -109.4 | -108.6 | -109.5 |
<!-- end of results -->

## Noise match

The input was noise-matched with the noise-parameter method. `scripts/noise_params.py` simulates the LNA at eleven source impedances around 50 ohm at 2.44 GHz and fits Fmin, Rn and the optimum source reflection. It does the same for the core alone, driven at g_in, around the 57.0 + j88.2 ohm that a 50 ohm source presents there through Lg, its loss and the gate resistance. `make noise-params` runs it on the schematic at tt, as CI does. `make noise-corners` runs it on lna_core as the last run of signoff/lna_core.toml extracted it, with the load, the coils, Rgate and the route inductors from the schematic, at tt and at ss_hot, the corner with the highest NF. All three columns are in the high-gain mode; the schematic column is from the CI run of commit 3c139c8 and the extracted ones from `make noise-corners` on that run's extraction, on 2026-12-25.

| Figure at 2.44 GHz | Schematic, tt | Extracted core, tt | Extracted core, ss_hot |
|---|---|---|---|
| Fmin | 1.64 dB | 2.02 dB | 2.53 dB |
| NF with a 50 ohm source | 1.76 dB | 2.04 dB | 2.56 dB |
| NF with a 50 ohm source, M1's gate resistance left out | 1.67 dB | 1.94 dB | 2.45 dB |
| Rn | 13.6 ohm | 11.1 ohm | 13.7 ohm |
| Optimum source reflection | 0.229 at 38.6 deg | 0.078 at -107.9 deg | 0.103 at -121.9 deg |
| Optimum source impedance | 68.2 + j20.5 ohm | 47.1 - j7.0 ohm | 44.2 - j7.8 ohm |
| Core alone, optimum source impedance at g_in | 41.9 + j109.0 ohm | 24.3 + j81.4 ohm | 23.3 + j80.7 ohm |

The coils were retuned on the extracted core (Lg 5.75 nH, Ls 1.0 nH), where the gate node carries 257 fF of wiring to other nets that the schematic lacks. On the extraction the optimum therefore lies close to 50 ohm, and the NF at 50 ohm is within 0.04 dB of Fmin at both corners. The extracted core's NF at 50 ohm is within 0.03 dB of the whole extracted macro's in the band bench at 2.44 GHz (2.01 dB at tt, 2.54 dB at ss_hot, the model bench's transistor runs in the last signoff run). The bench's worst NF over the band, 2.05 dB at tt, is at the band's top edge.

![Constant-noise circles at 2.44 GHz, schematic, tt](noise_circles.png)

![Constant-noise circles at 2.44 GHz, extracted core, tt](noise_circles_tt.png)

![Constant-noise circles at 2.44 GHz, extracted core, ss_hot](noise_circles_ss_hot.png)

The classical relation for the optimum source impedance (Noise in Integrated Circuits, sections on noise in MOS transistors and on noise figure) needs M1's small-signal figures. The extraction renames the devices, so the script always takes them from the schematic's M1 at the corner of the run. With gamma 2/3, delta 4/3, c 0.395, M1's simulated gm/gd0 (1.02) and Cgg + Cgd of 632 fF at tt, the relation gives 31.7 + j67.3 ohm. With the 1.1 ohm gate resistance in series the optimum resistance rises to 40.1 ohm, because the resistor's own noise favours a larger source resistance. On extracted runs the script also adds the 257 fF of gate wiring to Cgs, which gives 28.5 + j47.8 ohm with the gate resistance.

The fitted reactance of the core is well above the relation's, 109.0 against 67.3 ohm on the schematic and 81.4 against 47.8 ohm on the extraction. It sits near 1/(omega C) of the gate node instead, which is 103 ohm for the schematic's 632 fF and 73 ohm with the wiring. The relation's reactance is 0.65/(omega C) because induced gate noise, partly correlated with the drain noise, pulls the optimum down. M1 in the kit's MOS model behaves as if it had no such gate noise. A separate source-pull of M1 alone at tt, with its drain at AC ground, put its optimum reactance at 118 ohm, about 5% under 1/(omega Cgg) for its 525 fF. The circuit around M1 moves the optimum much less. In the same separate runs the cascode node lowered it by 4 ohm and Ls by 5 ohm, and Cb in series raised it by 12 ohm. The rest of the schematic core (the bias network, the one-shot and clamp devices on g, and the tuned load in place of an AC ground) took 13 ohm off, and the extraction's gate wiring a further 27 ohm (the schematic core with the extracted capacitances on g added gives 26.1 + j82.3 ohm). Counting Cgd twice for the cascode node's gain, as the relation does, overstates the cascode's effect. The gate resistance lies outside the core and, being real, leaves the optimum reactance alone. These step-by-step runs were made before the macro was drawn and are not part of the scripts.

## Power-down and wake-up

With en low, the clamps pull g, vb, vb_mix and vcas to ground and M1 and M2 are off. The bench reference is switched off with en and its current is not counted. The macro then draws under 7 nA at every corner, with gain_lo low or high (supply bench, extracted, sleep_current and sleep_current_low_gain rows above). The load's mode logic holds the switch open and its divider unfed in power-down.

When en rises, the one-shot shorts Riso so that the gate follows the mirror node directly. The pulse lasts until an RC delay after vb has passed about an nfet threshold, 240 to 378 ns from en over the corners (oneshot bench, extracted). The bias itself is settled well before the pulse ends: at tt the gate node is within 5 mV of its final value 182 ns after en, and the supply current within 5% after 188 ns (a transient of the two extracted cells without the tone, run once outside CI before the macro was drawn). While S1 is closed, though, it ties the RF gate node g to vb and its 2.3 pF decoupling through S1's on-resistance. That loads the input, and the tone at rf_out stays under its final level by an amount that follows S1's on-resistance: 8.7 dB at ff_cold, 7.4 dB at ff_hot, 5.1 dB at tt, 2.2 dB at ss_hot and 0.3 dB at ss_cold, just before the pulse ends (wakeup bench on the two extracted cells, in the CI run of commit a12e555; not read again on the macro). When S1 opens, the tone steps up to its final amplitude within a few RF periods, and the injected charge moves g by less than 0.4 mV (oneshot_injection row). The wake-up time is therefore the pulse length at every corner but ss_cold, where the gain is already within 0.5 dB about 207 ns after en. A full pulse comes again after en was low for 50 ns (oneshot_refire row).

A short power-down needs the same care, because once the clamps act they pull g and vb down by 20 to 50 mV/ns, and g then needs S1 to come back in time. When en falls, XN3 (6 by 0.15 um) clears the one-shot's timing capacitor C1 within about a nanosecond, and the clamps are enabled by a NOR of en and C1's node, so they act only once C1 is below the point at which the one-shot fires. Any low that moves the bias is therefore followed by a pulse from en's return, and a glitch too short to clear C1 leaves g within a millivolt of where it was. After a low of a few nanoseconds vb has not fallen below the ready point, so the pulse runs an RC from en's return, 145 to 271 ns after lows of 3 to 7 ns over the corners (pulse of each run of the refire bench, read from its files after a `signoff sim` at the five corners on 2026-12-25), against 240 to 378 ns after a long power-down (oneshot_pulse row). The refire bench takes en low for 0.5 to 20 ns from the enabled state, with 100 ps edges, one run from the operating point for each of 17 lows, and reads g against vb 480 ns after en returns, after the longest pulse. It is within 0.57 mV at every corner (oneshot_short_low row). The wakeup bench after the low that was worst at each corner before the clamps waited for C1 (3 to 7 ns) gives the tone within 0.5 dB of its final amplitude 74 to 271 ns after en returns (wakeup_short_low rows). Both are from the CI run of 3f56050 on the extracted macro. The macro therefore needs no minimum power-down time.

![Wake-up envelope at the five corners, extracted, with the model at tt](wakeup.png)

## Low-gain mode and large inputs

With gain_lo high the macro's gain drops by the step in the table below, while the input match, the stability and the supply current stay as they are, because M2 isolates the input from the load. The low-gain rows in the results above are the band, stability and supply benches run at gain_lo = 1. The noise figure rises to 3.0 to 4.5 dB, because Rlo and the switch add their noise at the drain, where the gain after them is 15 dB lower.

The compression bench drives a 2.44 GHz tone from 50 ohm at 8 levels in the high-gain mode and 7 in the low-gain mode, each a 20 ns run from the operating point, and reads the tone and the peak voltages over the last 24 periods. The mode_change bench switches gain_lo with a 2 ns edge under a -30 dBm tone and times rf_out's tone to within 0.5 dB of its new amplitude. The table is from the last signoff run, extracted.

<!-- modes: generated by scripts/results_table.py from the last signoff run -->
| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Input 1 dB compression, high gain (dBm) | -9.8 | -9.9 | -9.6 | -10.2 | -10.0 |
| Input 1 dB compression, low gain (dBm) | -8.7 | -8.7 | -8.2 | -8.8 | -8.5 |
| Small-signal tone gain at -30 dBm, high / low gain (dB) | 24.0 / 9.0 | 24.1 / 9.5 | 24.6 / 9.6 | 22.8 / 8.3 | 23.4 / 8.5 |
| rf_out amplitude at -10 dBm, high / low gain (V) | 1.153 / 0.214 | 1.221 / 0.224 | 1.328 / 0.235 | 0.945 / 0.197 | 1.029 / 0.207 |
| Compression at -10 dBm, high / low gain (dB) | 0.95 / 0.72 | 0.96 / 0.73 | 0.86 / 0.69 | 1.07 / 0.73 | 1.00 / 0.72 |
| High gain: maximum input, first peak at 1.98 V (dBm) | -16.8 | -15.5 | -16.5 | -17.0 | -18.1 |
| Low gain at -10 dBm: M1 peak VDS / VDG (V) | 0.47 / 0.78 | 0.48 / 0.77 | 0.49 / 0.83 | 0.45 / 0.74 | 0.46 / 0.79 |
| Low gain at -10 dBm: M2 peak VDS / VDG (V) | 1.52 / 0.77 | 1.41 / 0.64 | 1.44 / 0.61 | 1.61 / 0.92 | 1.64 / 0.90 |
| Low gain at -10 dBm: switch peak VDS / VDG (V) | 0.03 / 1.82 | 0.04 / 1.73 | 0.03 / 1.73 | 0.03 / 1.91 | 0.02 / 1.90 |
| High gain at -10 dBm: M2 / switch peak VDS (V) | 2.50 / 2.05 | 2.43 / 2.06 | 2.56 / 2.17 | 2.42 / 1.89 | 2.52 / 1.99 |
| Gain step over the band, least / largest (dB) | 14.9 / 15.1 | 14.4 / 14.7 | 14.7 / 15.1 | 14.2 / 14.8 | 14.6 / 15.1 |
| Mode change to 0.5 dB, to low / to high gain (ns) | 4.3 / 3.7 | 5.4 / 4.7 | 5.8 / 4.2 | 3.4 / 3.2 | 3.4 / 2.9 |
<!-- end of results -->

![rf_out tone and gain compression against input level in both modes, five corners](compression.png)

In the high-gain mode the input compresses by 1 dB at about -10 dBm, but M2 reaches 1.98 V across drain and source (the 1.8 V devices at 10% over) at a much lower level, shown as the maximum input above. That level, -16.8 dBm at tt and -15.5 to -18.1 dBm over the corners, is the largest input for the high-gain mode. A receiver that can see more should switch to the low-gain mode, where at -10 dBm rf_out swings 0.20 to 0.24 V around its bias and every peak stays under 1.98 V. In the low-gain mode it is the input stage, not the load, that compresses first. M1's gate swing sets the 1 dB point at -8.2 to -8.8 dBm there, only 1.1 to 1.5 dB above the high-gain mode's although the drain swings far less, so the low-gain mode is already 0.7 dB into compression at -10 dBm (the compression_low_gain row).

The switch's average current cannot be read directly on the extraction, because its source is vss and the extracted device has no name that ngspice could report. Its node shows the rectification instead. At -10 dBm in the high-gain mode at tt its mean over the last 24 periods sits 2.6 mV under its mean at -30 dBm (0.835 against 0.838 V, compression bench, extracted), which with the 5 pF of Cblk is an average of under 1 uA through the open switch and its junction. The node peaks at 2.05 V there, and its lowest point was about -0.4 V in the run on the two extracted cells (not read again on the macro), so it stays short of forward-biasing the junction or turning the switch on.

## Low-power mode

With lp high and en high, a switch joins M3b's drain to M3's. M3b has six fingers, three either side of M3 in M1's row, so the reference splits between ten mirror fingers instead of four. The reference still flows whole through Rlvl and M4, so the iref pin's voltage and the one-shot's charging stay as they are, and M1's current drops to about 0.47 of its full value. A NAND of en and lp drives the switch, so in power-down it is off whatever lp is and lp costs no current there. The low_power rows in the results above are the benches of the specification's rows run at lp = 1, with the limits of the specification at every corner and the mode's own targets: at most 4.5 mW and 3.0 dB NF at tt.

The NF rises by about 0.7 dB and the gain falls by about 2 dB, because M1's transconductance falls with its current. S11 stays at -9.6 dB or better (ff_hot is the worst), inside the -8 dB of its row, because the input's real part comes from Ls and M1's gate capacitance, which lp leaves alone. The plot shows the trade at every corner, with the full-power point and the low-power point of each corner joined.

![Supply power against the worst NF of the band, lp low and high, five corners](power_nf.png)

When lp changes with en high, vb steps within nanoseconds, but g would follow it through Riso alone with a time constant near 0.4 us (73.5 kohm against the 5.2 pF of Cb and M1's gate). An edge detector in the one-shot (an RC of 73.5 kohm and 0.4 pF on the switch's gate signal, two inverters and an AOI22) therefore restarts the one-shot on each edge, and S1 ties g to vb for a full pulse. The lp_change bench switches lp with a 2 ns edge under a -30 dBm tone, once each way, and times rf_out's tone to within 0.5 dB of its new amplitude. Because S1 loads the input while it is closed, as at wake-up, that time is the one-shot's pulse.

The mode is meant for inputs up to -20 dBm. Its input 1 dB compression point at tt is -7.2 dBm in the high-gain mode and -4.2 dBm in the low-gain mode, higher than the full-power mode's -9.8 and -8.6 dBm (compression bench, extracted, table below). The gain is lower with lp high, so rf_out reaches a given swing at a larger input; no run was made to split that from the change in M1's own linearity. A receiver that sees more than -20 dBm can keep lp high and switch to the low-gain mode above the high-gain mode's maximum input as usual. The NF in the low-gain mode with lp high is 5.35 dB at tt, within the 6 dB of the low-gain rows (the model bench's band run at gain_lo = 1 with lp = 1 on the extracted macro, in the last signoff run; no row judges it).

The table is from the last signoff run, extracted. Power, NF, gain and S11 give the full-power figure first. The compression, lp change and wake-up rows run at the corners that limit them (tt and ss_hot, where the gain is lowest, and ss_hot and ss_cold for the wake-up), to keep CI's run time down.

<!-- low power: generated by scripts/results_table.py from the last signoff run -->
| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Supply power, full / low power (mW) | 9.02 / 4.20 | 8.49 / 3.90 | 8.29 / 3.84 | 9.76 / 4.62 | 9.57 / 4.55 |
| Worst NF over the band, full / low power (dB) | 2.05 / 2.78 | 2.59 / 3.57 | 1.59 / 2.16 | 2.42 / 3.31 | 1.50 / 1.97 |
| Least gain over the band, full / low power (dB) | 23.9 / 21.9 | 23.7 / 21.6 | 24.2 / 22.3 | 22.6 / 20.3 | 23.1 / 21.3 |
| Worst S11 over the band, full / low power (dB) | -13.3 / -10.3 | -14.0 / -10.6 | -15.5 / -11.4 | -12.2 / -9.6 | -12.9 / -10.5 |
| Low power: gain step over the band, least / largest (dB) | 14.8 / 15.3 | 14.8 / 14.9 | 15.1 / 15.2 | 13.9 / 14.7 | 14.3 / 15.1 |
| Low power: input 1 dB compression, high / low gain (dBm) | -7.2 / -4.2 | -6.9 / -4.0 |  |  |  |
| Low power, high gain: maximum input, first peak at 1.98 V (dBm) | -14.0 | -12.4 |  |  |  |
| Low power: wake-up to 0.5 dB (ns) |  | 380 | 368 |  |  |
| lp change to 0.5 dB, to low / to full power (ns) | 225 / 236 | 303 / 314 |  |  |  |
<!-- end of results -->

## Linearity

<!-- iip3: generated by scripts/record_iip3.py -->
IIP3 is +1.3 dBm at tt on the extracted macro, in the high-gain mode with the low-gain switch present and open, the worse of the two sides below. It comes from the two_tone bench run by `make iip3` on 2026-12-25, with two tones of -25.0 dBm available power each at 2.435 and 2.445 GHz from a 50 ohm source. Each side pairs its third-order product with the nearer tone.

| Side | Product | IIP3 (dBm) |
|---|---|---|
| Lower | 2.425 GHz | +1.35 |
| Upper | 2.455 GHz | +1.29 |
<!-- iip3 end -->

## S-parameters

`make touchstone` writes the macro's two-port S-parameters from 1 to 4 GHz at every corner into build/touchstone/, with 50 ohm at rf_in and at rf_out in place of the mixer gate, in the high-gain mode (sparams bench, extracted macro, run on 2026-12-25). With 50 ohm at rf_out the gain is much lower than into the mixer gate, and the input match changes through S12, so use these files for system work with a 50 ohm load and the band figures above for the macro as it is used.

| Corner, 2.44 GHz | S11 (dB) | S21 (dB) | S12 (dB) | S22 (dB) |
|---|---|---|---|---|
| tt | -16.03 | 8.99 | -36.38 | -4.99 |
| ss_hot | -15.36 | 8.18 | -37.65 | -3.94 |
| ss_cold | -16.63 | 9.08 | -37.29 | -4.09 |
| ff_hot | -15.60 | 8.94 | -35.44 | -6.41 |
| ff_cold | -16.29 | 9.79 | -35.28 | -6.62 |

![S11 at tt, 1 to 4 GHz](s11_smith.png)

## Duty-cycled operation

The link listens in slots: en is high for 200 us every 2 ms, a duty cycle of 10%. Over such a rhythm the average supply current is the enabled current times the duty cycle, plus the wake-up ramps and the power-down current between slots. The record below is too long for the transistors (100 slots, 200 ms), so `make duty` runs it on the model fitted at tt in the last signoff run, with the benches' pfet reference, the mixer-gate load and gain_lo held low.

<!-- duty: generated by scripts/duty_cycle.py -->
| Figure | Model at tt |
|---|---|
| Link rhythm | en high for 200 us every 2.0 ms, 100 slots |
| Average supply current | 501.2 uA |
| Current in a slot | 5.012 mA |
| Current between slots | 3.26 nA |

Run: `make duty` on 2026-12-24, benches/duty.sp on the model fitted at tt (build/signoff/lna/spec/model/tt/model.spice), 200 ms of simulated time.
<!-- duty end -->

## The mixer and the front end

The quadrature mixer follows the LNA on rf_out, and the two together form the receiver's front end (cells/frontend.spice), from the rf_in pin to differential I and Q outputs at a 2 MHz IF. Each of the two single-balanced cores (cells/mixer_core.spice) has a 24 um transconductor MG on rf_out, a 12 um nfet switching pair and 4.6 kohm res_high_po loads with 0.88 pF across them, so the IF pole sits near 25 MHz with the next stage's 0.5 pF. MG's gate takes rf_out's bias, so MG mirrors M3 and its current follows the reference, the corners and the lp pin, and it is off in power-down. The four LO buffers (cells/lo_buffer.spice), a NAND of en and the LO followed by an inverter, run from vdd_lo and hold every switch gate low in power-down with the LO running. The mixer is a schematic with estimated wire loads (30 fF on each branch of rf_out, on each tail and on each switch gate, 10 fF elsewhere); it is not drawn yet.

The LO ports take 1.8 V CMOS square waves at f_LO = f_RF - 2 MHz, at 0, 180, 90 and 270 degrees, with edges of 60 ps or less, a duty cycle of 50 +/- 2% and quadrature within 2 degrees. The benches drive each port from a pulse source through two bench inverters on their own supply; their ports read back 25 to 61 ps edges and, where the benches ask for the ports' errors, a duty of 52.0 to 53.2% over the corners (lo_leakage bench).

The table gives the main figures over the corners from the CI run of commit fd762c4 (`signoff run signoff/frontend.toml`, the LNA as extracted, the mixer as schematics). The README's front-end table gives every row with its limit. The noise figure is an estimate from .noise at LO phases held still (surly/mixer_noise.py): ngspice has no periodic noise analysis. White sources take the time-weighted mean of the phases' densities, slow sources in MG's current the square of the mean transfer at the LO ports' duty error, and noise at the switch gates the switching-pair model 4 I Vn / (S T).

| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Conversion gain, rf_in pin to I's differential IF at 2 MHz (dB) | 41.8 | 40.8 | 43.6 | 40.0 | 42.8 |
| NF of the front end, DSB, worst over IF 1 to 3 MHz, estimate (dB) | 2.61 | 3.24 | 1.93 | 3.21 | 1.80 |
| NF of the LNA to rf_out with the mixer attached, 2.44 GHz (dB) | 2.01 | 2.54 | 1.56 | 2.38 | 1.48 |
| Mixer noise referred to rf_out, DSB, at 2 MHz (nV/rtHz) | 2.45 | 2.78 | 1.89 | 2.65 | 1.55 |
| Power of vdd and vdd_lo, LO running (mW) | 12.83 | 11.72 | 11.58 | 14.08 | 13.97 |
| of which the LO buffers, vdd_lo (mW) | 2.38 | 2.03 | 2.02 | 2.70 | 2.65 |
| Power-down current of vdd and vdd_lo, LO running (uA) | 0.050 | 0.052 | 0.073 | 0.056 | 0.289 |
| Switch gate edges, 10 to 90%, rise / fall (ps) | 95 / 89 | 115 / 119 | 117 / 96 | 82 / 82 | 76 / 67 |
| IF outputs' DC level (V) | 0.95 | 0.83 | 0.84 | 1.08 | 1.07 |
| LO leakage at rf_in, worst of f_LO, 2 f_LO and 4 f_LO (dBm) | -103.7 | -95.7 | -96.8 | -101.8 | -100.2 |
| LNA gain peak with the mixer attached (GHz) | 2.405 | 2.340 | 2.344 | 2.460 | 2.471 |

With lp high, MG's current falls with M1's. The conversion gain is then 37.3, 36.3 and 35.0 dB and the estimated NF 4.46, 5.82 and 5.55 dB at tt, ss_hot and ff_hot, with the LNA's own NF at 2.73, 3.51 and 3.26 dB. The input 1 dB compression point is -33.7 dBm in the high-gain mode and -19.0 dBm in the low-gain mode at tt (-34.1 and -19.4 dBm at ss_hot, IF at 20 MHz), set by the IF outputs' swing against the switches' headroom. IIP3 with two tones at 2.450 and 2.452 GHz is -26.5 dBm at tt. After en rises, I's 20 MHz IF tone is within 0.5 dB of its final amplitude in 425 ns at ss_hot and 448 ns at ss_cold.

At -10 dBm in the low-gain mode no mixer device sees more than 1.93 V at tt. At the fast corners the LO ports themselves reach about 2.01 V, because the bench's inverters kick them over their 1.89 V rail on each edge; the row stands open (signoff/pending). The estimated wire loads on rf_out move the LNA's gain peak about 40 MHz lower than with the modelled mixer gate, and every band row of the LNA still holds with the real mixer (frontend_band). With the bench LO in exact quadrature, the I/Q gain and phase errors are at most 0.01 dB and 0.17 degrees over the corners; under mismatch at tt they reach 0.35 dB and 3.62 degrees (one sample of 20 over the 3 degree row, open).

## Layout

The core is drawn by layout/lna_core.tcl with the kit's device generators in Magic (`make layout`). M3's fingers sit in the middle of M1's row with three fingers of M3b on each side of them and dummies at both ends, and M4 sits the same way in M2's row, with M3b's switch just past the row's right end. Every M1 finger is contacted at both ends. The MIM capacitors are arrays of units around the transistors, and the RF nets g and drain are kept short and wide. The logic of the one-shot, the clamps and the low-power select stands in columns at the right end. The cell measures 279.0 by 59.3 um (16,532 um2). It has no DRC error in Magic or KLayout and matches its schematic in netgen (signoff run signoff/lna_core.toml).

![lna_core layout](lna_core_layout.png)

The load is drawn by layout/lna_load.tcl in the same way. It is a strip to stack on the core's drain edge: a metal4 drain bus crosses it at x = 0 from edge to edge, the four Cblk units sit left of it with Rlo's four segments and the switch's 80 fingers (a dummy at each end) in a band above them and the divider at the left edge, and Ct (with Rq under it and vdd at the top edge beside the drain), Cc, Rc, Rmb and the mode logic sit right of it. The cell measures 268.0 by 31.8 um (8,531 um2). It has no DRC error in Magic or KLayout and matches its schematic in netgen (signoff run signoff/lna_load.toml). Its extraction adds about 150 fF to the tank in the high-gain mode (drain wiring to vdd and vss, and the nets behind Cblk), and with the switch's own off capacitance this took Ct from a 23 um square to a 19.7 um one, trimmed on the two extractions for a gain peak at 2.44 GHz at tt, centred so that the peak stays within 2.30 to 2.60 GHz with the coils' L 5% off (the gain_peak_coil_l rows). Redrawn as the strip, the load put the peak at 2.427 GHz at tt, and Ct was retrimmed to a 19.0 um square on the macro's extraction with the route inductors below, for 2.440 GHz at tt (band bench of `signoff sim signoff/lna.toml` on 2026-12-25).

![lna_load layout](lna_load_layout.png)

lna_macro, drawn by layout/lna_macro.tcl, is the block to place. It holds lna_core and the load strip as instances, the strip 1.5 um above the core so that its drain bus lands on M2's drain strap, joins the drain on metal3 and metal4 inside the core's edge, runs en and vb_mix up a channel right of the core, ties vss on metal1, straps vdd on metal5 down the right edge and across the top, and labels every port on metal at the outline. The outline is 289.48 by 95.61 um (27,677 um2). It has no DRC error in Magic or KLayout, matches cells/lna_macro.spice in netgen, and its LEF (lef/lna_macro.lef, Magic's lef write) passes signoff's LEF and rebuilt checks (signoff run signoff/lna_macro.toml). Magic's antenna check finds no violation on it (`make antenna`).

![lna_macro layout with its outline and pins](lna_macro_layout.png)

Pins, from the LEF, in um from the outline's lower left corner:

| Pin | Layer | Edge | Position |
|---|---|---|---|
| g_in | metal4 | left | y = 30.3 to 30.9 |
| src | metal2 | bottom | x = 125.1 to 133.1 |
| drain | metal4 | top | x = 126.6 to 131.6 |
| vdd | metal3 | top, beside drain | x = 132.1 to 138.1 |
| vdd | metal5 | right, over the whole edge | y = 2.9 to 95.4 |
| rf_out | metal2 | right | y = 69.8 to 70.3 |
| gain_lo | metal3 | right | y = 85.4 to 85.7 |
| iref | metal3 | right | y = 16.3 to 16.6 |
| en | metal3 | right | y = 13.5 to 13.8 |
| lp | metal3 | right | y = 12.8 to 13.1 |
| vss | metal1 | right | y = 27.9 to 28.3 |

Lg connects to g_in and Ls from src to ground. Ld connects from drain to the vdd pin beside it: its two ends are 6 um apart at Ct's plate, so the tank loop closes through Ct inside the macro. Magic extracts no inductance, so each drawn route that carries gate, source or tank current stands in cells/lna.spice as an inductor estimated from its drawn length and width with the partial self-inductance of a straight strip (scripts/wiring_inductance.py):

| Element | Value | Route |
|---|---|---|
| Lwire_g | 17.3 pH | g_in pin to Cb's top plates (metal4, 22 by 0.6 um) |
| Lwire_src | 9.7 pH | M1's source plate to the src pin (metal3, 22.1 by 8 um) |
| Lwire_drain | 31.8 pH | M2's drain plate to Ct (metal3 and metal4 strap, the join and the load's bus) and Ld's loop from the drain pin through Ct to the vdd pin |

Loop inductance that the integrator may add: the wiring from the drain and vdd pins to Ld adds to Lwire_drain and lowers the gain peak. With 55 pH more, gain_peak_coil_l_high at ss_hot, the row with the least margin, is 2.3044 GHz, and with 70 pH more 2.3002 GHz, against its limit of 2.30 GHz (2.3197 GHz with none; ss_cold gives 2.3046 GHz with 70 pH). So Ld's wiring may add at most about 70 pH to the loop, including the coil's own leads beyond its modelled 3 nH. (Band bench on the extracted macro with Lwire_drain raised in a copy of cells/lna.spice, `signoff sim` at ss_hot and ss_cold on 2026-12-25.)

Supply impedance: the benches feed vdd from an ideal source through 0.1 ohm with no inductance, and hold vss at the bench's ground. The tank's RF current returns through Ct to the vdd pin beside the drain, not through the supply. With 1 or 3 nH in series with that 0.1 ohm, mu from 100 MHz to 10 GHz stays at 1.023 or more in every mode at tt, and its minimum above 1 GHz falls from 1.35 with none to 1.32 with 1 nH and 1.24 with 3 nH in the high-gain mode (stability bench on the extracted macro with an inductor added to benches/feed.spice in a copy, `signoff sim` at tt on 2026-12-25). Other corners were not run with supply inductance. Every row holds with vss, and the return of Ls, at an ideal ground. Unlike inductance in series with vdd, inductance in series with vss can take mu under 1 in the high-gain mode, so vss and the return of Ls must join the die's ground with as little inductance as the package allows.

## Behavioural model

models/lna.va is a Verilog-A model of the whole macro for OpenVAF, with the macro's pins. It is a small linear network whose elements are fitted per corner:
- the input as series R, L and C from rf_in to ground, with the drain current set by the voltage across C through a transconductance that lags by a first-order all-pass, and a reverse transfer from the drain back to the gate node;
- the drain node as the core's output conductance and capacitance, Ct and Rq, and Ld with its loss, coupled to rf_out through Cc and Rc, with Rmb biasing rf_out from the vb_mix voltage;
- in the low-gain mode (en and gain_lo high) a second conductance and capacitance across the tank, which switch in smoothly within nanoseconds;
- white drain noise set so that the model's own .noise gives the transistors' NF at 2.44 GHz, with a second value for the low-gain mode, and scaled by the enable state so that a sleeping model is quiet;
- the supply current, enabled and in power-down, and the iref pin as a resistor to ground, clamped in power-down;
- the enable response as an RC on an internal node (ddt only). Its time constant comes from the transistors' wake-up time to 0.5 dB and is scaled once by a wake-up run of the model, because the reverse loop makes the gain grow faster than the RC state. While en is low the node falls with tau_sleep (1 ns, not fitted), as the clamps pull the bias down once the one-shot is armed, so a power-down of a few nanoseconds is followed by a whole wake-up. The transistors' pulse after a short low runs from en's return and is shorter, so after a short low the model is late. After a 5 ns low the cards in models/fitted, from the CI run of 3f56050, wake in 300, 378, 207, 250 and 239 ns at tt, ss_hot, ss_cold, ff_hot and ff_cold, where the extracted macro takes 201, 271, 60, 183 and 174 ns (wakeup bench with those cards in the macro's place, run once outside CI on 2026-12-25).

The model bench (`python3 -m surly.model_bench`, run by signoff at every corner) simulates the extracted macro's band, supply and wakeup benches and two block decks on the whole macro: the Y-parameters from rf_in to the drain (Lg, Rgate, the macro and Ls, with the drain held at vdd and rf_out shorted) and from the drain to rf_out in both modes (rf_in shorted), and Ld alone. The drain sees the core and the load in both, so the fit takes the drain node's conductance and capacitance from the first deck's drain admittance, less the model's own loop and the coupling into the shorted rf_out, and requires the second deck's to agree. The band bench also runs at gain_lo = 1 for the low-gain NF. It fits the model from those blocks alone, never from the gain curve that it is then compared with, and runs the band (in both modes), supply and wakeup benches again with the model in the macro's place. The table is from the last signoff run, model against extracted transistors.

The lp pin selects a second set of values for what the low-power mode changes: the input's R, L and C, the transconductance and its lag, the reverse transfer, the drain node's conductance and capacitance, both drain noises, the vb_mix voltage, the supply current enabled and in power-down, the iref pin and the wake-up time constant. The load, the coupling to rf_out and the low-gain shunt are the same in both sets. With lp above half the supply the model takes the set whose names end in _lp, and it does so at once, so it leaves out the settling of the bias and the one-shot's restart after lp changes. The model bench fits that set when signoff runs it with lp = 1, which the model_gain_low_power row does at tt and ss_hot, and `make readme` adds it to the cards of those two corners. The cards of the other corners say in a comment that they have no run with lp high. Without the set, the model keeps the lp-low values whatever lp is.

<!-- model: generated by scripts/results_table.py from the last signoff run -->
| Figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Gain, largest difference over 2.40 to 2.48 GHz (dB) | 0.0659 | 0.0331 | 0.0462 | 0.0774 | 0.101 |
| NF at 2.44 GHz, model / transistors (dB) | 2.01 / 2.01 | 2.54 / 2.54 | 1.56 / 1.56 | 2.38 / 2.38 | 1.48 / 1.48 |
| S11, worst over the band, model / transistors (dB) | -13.2 / -13.3 | -13.9 / -14 | -15.2 / -15.5 | -12.3 / -12.2 | -12.7 / -12.9 |
| Power-down current, model / transistors (nA) | 3.26 / 3.26 | 3.9 / 3.9 | 0.287 / 0.287 | 6.5 / 6.5 | 1.89 / 1.89 |
| Wake-up to 0.5 dB, model / transistors (ns) | 302 / 302 | 379 / 379 | 207 / 207 | 252 / 252 | 241 / 241 |
| Low gain: gain, largest difference over the band (dB) | 0.0496 | 0.0414 | 0.0555 | 0.0426 | 0.0583 |
| Low gain: NF at 2.44 GHz, model / transistors (dB) | 3.74 / 3.74 | 4.42 / 4.41 | 2.98 / 2.98 | 4.33 / 4.32 | 2.91 / 2.91 |
| Low gain: S11, worst over the band, model / transistors (dB) | -14.8 / -15 | -14.6 / -14.6 | -15.1 / -15.2 | -14.7 / -14.8 | -14.4 / -14.5 |
<!-- end of results -->

To use the model in a receiver simulation, compile it and load it in ngspice, then include a fitted card. The card defines a subcircuit named lna with the macro's pins, so it drops into a testbench in place of the transistor-level macro:

```
* .spiceinit or a .control block: osdi build/models/lna.osdi   (make model compiles it)
.include models/fitted/tt.spice
Xlna rf_in rf_out en gain_lo lp iref vdd 0 lna
```

models/fitted/ holds the cards that the last signoff run fitted at each corner (`make readme` copies them). The model is linear, so it gives gain, match, noise, supply current and the wake-up envelope, but no compression or intermodulation. It also leaves out the input's dependence on a detuned load beyond the fitted reverse transfer, and the step in gain when S1 opens, which it replaces by a smooth RC.

## Operating point at tt

From `scripts/size_devices.py` (DC run of the real stack with an ideal 100 uA into the pin) and the band bench.

| Device | W / L (um) | Fingers | Current | gm/ID (1/V) | Note |
|---|---|---|---|---|---|
| M1 | 428 / 0.15 | 214 | 5.0 mA | 12.9 | gm 64 mS, fT 19.5 GHz, VDS 0.33 V |
| M2 | 214 / 0.15 | 107 | 5.0 mA | 10.9 | fT 33 GHz |
| M3 | 8 / 0.15 | 4 | 100 uA | 12.5 | mirror, V(vb) 0.82 V, VDS 0.29 V |
| M4 | 4 / 0.15 | 2 | 100 uA | 9.7 | replica of M2, gate at the pin (1.20 V) |

Supply current on the extracted macro is 5.01 mA at tt (9.02 mW), and 4.85 to 5.16 mA over the corners (band bench, last signoff run).
