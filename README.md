# SURLY

SURLY is the front end of a duty-cycled 2.4 GHz short-range receiver in SKY130: a low-noise amplifier hard macro and, after it, a quadrature downconversion mixer on the LNA's bias, from the antenna pin rf_in to I and Q outputs at a low IF. The receiver's channel is 2 MHz wide at an IF of 2 MHz, so the LO runs at 2.438 GHz for a channel at 2.440 GHz. The specification asks the LNA for a noise figure of 4.0 dB or less over 2.40 to 2.48 GHz from 1.71 to 1.89 V and -40 to 85 C, with a power-down pin and a defined wake-up; the front end's own rows (conversion gain, I/Q balance, noise, LO leakage, compression, power and wake-up) are in `signoff/frontend.toml`.

```
                 lna (macro and coils)                              mixer
 rf_in o--- Lg ---[ lna_macro ]--- rf_out ---+--- MGi (24 um) --- tail ---+--- MSi+ (gate_ip) --- if_ip  (RL, CL to vdd)
                      |     \                |                            +--- MSi- (gate_in) --- if_in
                     Ls    Ld, vdd           +--- MGq (24 um) --- tail ---+--- MSq+ (gate_qp) --- if_qp
                                                                          +--- MSq- (gate_qn) --- if_qn
      lo_ip, lo_in, lo_qp, lo_qn o--- lo_buffer x 4 (NAND with en, then an inverter, on vdd_lo) ---> gate_ip .. gate_qn
```

The mixer is two single-balanced cores on rf_out (cells/mixer_core.spice). Each transconductor MG is 24 um at L = 0.15 um, so that the two together are the 48 um gate that the LNA was tuned with, and its gate sits at rf_out's bias, vb_mix through Rmb, which makes it a mirror of the LNA's M3: its current follows the reference, the corners and the lp pin as M1's does, and the LNA's power-down clamp on vb_mix turns it off. A 12 um nfet pair steers MG's current into two 4.6 kohm res_high_po loads, and a 0.88 pF MIM capacitor across each, with the next stage's 0.5 pF, puts the IF pole near 25 MHz. Four LO buffers (cells/lo_buffer.spice), a NAND of en and the LO followed by an inverter, drive the switch gates from their own supply pin, vdd_lo, so that their switching current stays out of the LNA's vdd, and hold every switch gate low in power-down whatever the LO inputs do. cells/mixer.spice holds the two cores and the four buffers, and cells/frontend.spice joins the LNA (cells/lna.spice) and the mixer at rf_out. The mixer is a schematic with estimated wire loads; it is not drawn yet.

The LNA is the block that this project first built and signed off. It is an inductively degenerated cascode stage biased by a wide-swing cascode mirror from the receiver's 100 uA reference. An RC one-shot charges the gate bias quickly when the macro wakes up, clamps hold every bias node at ground in power-down, and a tuned load drives the gate of the following mixer. A low-gain mode, set by the gain_lo pin, shunts the tank with about 36 ohm and lowers the gain by about 15 dB, so that the largest input of a short-range link (-10 dBm) neither overdrives the mixer gate nor overstresses the cascode. A low-power mode, set by the lp pin, adds a second mirror device beside M3 and roughly halves the supply power, for a receiver with margin on its link budget. The specification asks for a noise figure of 4.0 dB or less over 2.40 to 2.48 GHz from 1.71 to 1.89 V and -40 to 85 C.

Every block is a hand-written SPICE subcircuit in `cells/` using only nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The core (cascode, bias, one-shot, clamps and the low-power select) and the tuned load are drawn by script as two cells, and a third script places them as one hard macro, lna_macro, with the routes, straps and pins between them, one GDS and one LEF. Every sign-off figure comes from the extraction of that macro. The three coils and the gate resistance estimate stay outside it, and the inductance of its drawn RF routes, which Magic does not extract, stands in `cells/lna.spice` as three explicit elements.

```
            Lg (5.75 nH, Q 15)  Rgate  +--------------- lna_core ---------------+
 rf_in o----LLLL------------- /\/\ ----|--||-- g ---+                           |      Ld (3 nH, Q 10)
                                 g_in  |   Cb       |                    drain o--+---LLLL--- vdd
                                       |   S1 (one-shot) || Riso                  |
                                       |            |                    lna_load |
                                       |   vb ------+---- M4 (replica of M2)      Ct, Rq --+
                                       |    |  Cf   |      | y                    Cc, Rc --+---o rf_out
                                       |   Rlvl     M3 (4 x 2 um, in M1's row)             |   (mixer gate)
                                       |    |       M3b (6 x 2 um, beside M3), joined to y |
                                       |    |       by a switch while en and lp are high   |
                                       |   iref o--- vcas (Ccas), gate of M2 and M4        |
                                       |   Rmix --- vb_mix ------------------------- Rmb --+
                                       |   M1 (CS, 214 x 2 um) -- x -- M2 (cascode)
                                       |   | src     clamps on g, vb, vb_mix, vcas when en is low
                                       +---|----------------------------------------+
                                           Ls (1.0 nH, Q 10) -- vss
```

The reference flows into the pin, through Rlvl to vb and through M4 into M3, so the pin sits Iref Rlvl (about 0.37 V) above vb and M1's drain follows M3's drain. With lp high, a switch joins M3b's drain to M3's, so the reference splits between the two and M1's current drops to about 0.47 of its full value, while the level shift and the pin's voltage stay as they are. The one-shot closes S1 across Riso from en rising, or from power-up with en high, until an RC delay after vb has come up, and again on every change of lp while enabled, so that g follows vb's step. When en falls, the one-shot's timing capacitor is cleared within about a nanosecond, and the clamps are enabled by a NOR of en and that capacitor's node, so they pull on the bias only once the one-shot is armed and every power-down that moves the bias is followed by a pulse. In lna_load, a 5 pF blocking MIM (Cblk), Rlo (about 30 ohm) and a 160 um nfet switch in series shunt the drain to vss while en and gain_lo are both high. With the switch off, a divider holds its node near 0.84 V, so the drain's swing in the high-gain mode neither forward-biases its junction nor turns it on.

## Ports

The front end (cells/frontend.spice):

| Port | Direction | Description |
|---|---|---|
| rf_in | input | as the LNA's |
| if_ip, if_in, if_qp, if_qn | output | Differential IF outputs of the I and Q mixers, at vdd less RL times half MG's current. They sit at 0.95 V at tt and 0.83 V at ss_hot (conversion bench, CI run of fd762c4). Each is loaded in every bench with 0.5 pF, the receiver's channel filter |
| lo_ip, lo_in, lo_qp, lo_qn | input | LO at 0, 180, 90 and 270 degrees, 1.8 V CMOS square waves at 2.438 GHz with edges of 60 ps or less, a duty cycle of 50 +/- 2% and quadrature within 2 degrees. They may run in power-down |
| en, gain_lo, lp, iref | input | as the LNA's; en also gates the LO buffers |
| vdd | supply | the LNA and the mixer cores, 1.71 to 1.89 V |
| vdd_lo | supply | the LO buffers, 1.71 to 1.89 V |
| vss | ground | substrate and ground |

The LNA (cells/lna.spice, the macro lna_macro with its coils):

| Port | Direction | Description |
|---|---|---|
| rf_in | input | RF input for a 50 ohm source, DC-blocked inside the core and held at ground through 100 kohm |
| rf_out | output | Loaded mixer-gate node, biased at the mirror gate voltage through Rmb |
| en | input | Enable, 1.8 V CMOS, high for active. Low puts the macro in power-down. The wake-up row holds after a low of any length, so there is no minimum power-down time |
| gain_lo | input | Gain step, 1.8 V CMOS, high for the low-gain mode. It may change at any time, enabled or not, and rf_out's tone settles within 100 ns |
| lp | input | Low-power mode, 1.8 V CMOS, high for about half the supply power. It may change at any time, enabled or not, and rf_out's tone settles within 1 us |
| iref | input | Bias reference, 100 uA sourced into the pin. It must be on within 50 ns of en rising and may be off in power-down. The pin sits at least 350 mV under vdd at every corner (422 mV at ss_cold on the extracted macro), so a pfet current source on vdd can drive it |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | Substrate and ground |

## Results

### The front end

The front end's rows are the project's own, judged on the LNA's extraction with the mixer's schematics.

<!-- front end: generated by scripts/results_table.py from the last signoff run of signoff/frontend.toml -->
From `signoff run signoff/frontend.toml` (signoff 1.6c, verdict OPEN). The netlist column names the LNA's netlist in each row's runs, read from their cells.spice: extracted (the drawn macro as in the LNA's table) or schematic. The mixer (mixer_core and lo_buffer) is a schematic with estimated wire loads in every run. The nf_frontend rows are an estimate from .noise at LO phases held still (surly/mixer_noise.py), not a periodic noise analysis. Rows named low_power run with lp high, and mismatch rows give the worst of 20 fixed-seed samples at tt.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_hot | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| function_frontend | ≥ 30 | dB | 41.78 |  |  |  |  | extracted | met |
| conv_gain_i | ≥ 30 | dB | 41.78 | 40.75 | 43.58 | 40 | 42.82 | extracted | met |
| conv_gain_q | ≥ 30 | dB | 41.79 | 40.76 | 43.58 | 40 | 42.82 | extracted | met |
| iq_gain_error | ≤ 0.5 | dB | 0.002871 | 0.0102 | 0.005215 | 0.006141 | 0.003866 | extracted | met |
| iq_phase_error | ≤ 3 | deg | 0.1643 | 0.1433 | 0.1044 | 0.1343 | 0.1372 | extracted | met |
| iq_gain_error_mismatch | ≤ 0.5 | dB | 0.2866 |  |  |  |  | extracted | met |
| iq_phase_error_mismatch | ≤ 3 | deg | 3.501 |  |  |  |  | extracted | open, pending |
| nf_frontend | ≤ 4 | dB | 2.609 | 3.238 | 1.932 | 3.209 | 1.8 | extracted | met |
| nf_frontend_typical | ≤ 3 | dB | 2.609 |  |  |  |  | extracted | met |
| conv_gain_i_low_power | ≥ 25 | dB | 37.33 | 36.26 |  | 35.01 |  | extracted | met |
| nf_frontend_low_power | ≤ 6 | dB | 4.458 | 5.824 |  | 5.549 |  | extracted | met |
| nf_frontend_typical_low_power | ≤ 4.5 | dB | 4.45825 |  |  |  |  | extracted | met |
| lo_leakage | ≤ -60 | dBm | -103.7 | -95.69 | -96.77 | -101.8 | -100.2 | extracted | met |
| lo_leakage_mismatch | ≤ -60 | dBm | -99.44 |  |  |  |  | extracted | met |
| p1db_frontend_high_gain | ≥ -40 | dBm | -33.74 | -34.12 |  |  |  | extracted | met |
| p1db_frontend_low_gain | ≥ -25 | dBm | -19.04 | -19.36 |  |  |  | extracted | met |
| mixer_peak_voltage | ≤ 1.98 | V | 1.93 | 1.836 | 1.854 | 2.002 | 2.015 | extracted | open, pending |
| iip3_frontend | ≥ -30 | dBm | -26.54 |  |  |  |  | extracted | met |
| frontend_power | ≤ 13 | mW | 12.83 |  |  |  |  | extracted | met |
| sleep_current_frontend | ≤ 2 | uA | 0.04871 | 0.05206 | 0.07325 | 0.05553 | 0.2887 | extracted | met |
| wakeup_frontend | ≤ 1000 | ns |  | 424.4 | 447.7 |  |  | extracted | met |
| nf_with_mixer | ≤ 4 | dB | 2.047 | 2.591 | 1.588 | 2.416 | 1.497 | extracted | met |
| gain_with_mixer | ≥ 15 | dB | 23.34 | 22.79 | 23.31 | 22.47 | 22.97 | extracted | met |
| s11_with_mixer | ≤ -8 | dB | -13.97 | -14.98 | -16.71 | -12.56 | -13.32 | extracted | met |
| gain_peak_with_mixer | ≥ 2.3 and ≤ 2.6 | GHz | 2.405 | 2.34 | 2.344 | 2.46 | 2.471 | extracted | met |
<!-- end of results -->

### The LNA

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

The stability row sits a few ppm above 1 below 1 MHz, where both 50 ohm ports see almost lossless reactances (Cb and the bench's DC blocks). From 100 MHz up, mu stays above 1.02 in both modes. The datasheet in `doc/datasheet.md` has the curves, the noise parameters and the operating points, and `doc/crossings.md` the runs at the crossings of the ranges.

## S-parameters

The sparams bench drives rf_in and rf_out in turn from 50 ohm, with the macro enabled and fed as in the other benches, and senses both ports at the pins. Port 2 takes the place of the mixer gate and reaches rf_out through a DC block, which drops out of the result because the waves are computed at the pins. `make touchstone` writes the result from 1 to 4 GHz in 10 MHz steps, one file a corner. Note that S11 there differs from the band bench's, which loads rf_out with the mixer gate. At 2.44 GHz and tt on the extracted macro in the high-gain mode, the sparams bench gives -16.0 dB (`make touchstone` on 2026-12-25) and the band bench -13.4 dB (`signoff sim signoff/lna.toml band --corner tt` on 2026-12-25). The band bench's value follows from the Touchstone data through S12, S21 and S22 with the mixer gate as the load.

![S11 at tt](doc/s11_smith.png)

## Sign-off

SURLY needs the `signoff` command (read `signoff help`). It is the project's sign-off tool, and it is not part of this repository. Five configurations use it. `signoff run signoff/frontend.toml` runs the front end's benches (conversion, lo_leakage, mixer_noise, frontend_band, frontend_compression, frontend_two_tone, frontend_supply and frontend_wakeup) on the macro's extraction with the mixer's schematics at the five corners, with lp high at three of them and 20 fixed-seed mismatch samples at tt for the I/Q balance and the LO leakage, and plants the Q core's LO inputs exchanged (tests/faults/q_lo_swapped.patch), which iq_phase_error must catch. `signoff run signoff/lna_core.toml` checks the drawn core alone (DRC in Magic and KLayout, LVS in netgen, and the noise figure of its extraction), and `signoff run signoff/lna_load.toml` does the same for the drawn load with the gain row. `signoff run signoff/lna_macro.toml` checks the drawn macro that holds both: DRC, LVS of the whole, extraction, its LEF and the rebuilt check of the committed LEF, and the noise figure of its extraction. `signoff run signoff/lna.toml` runs every bench on the macro's extraction at the five corners of the locked limits file with fixed-seed mismatch, in the high-gain mode with the switch present and, for its own rows at gain_lo = 1, in the low-gain mode and, for those at lp = 1, in the low-power mode, and holds each figure to the specification. Each configuration also checks that its planted faults fail. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names every part of the specification that is not built yet.

In the last run, `.ci/run` in a clean clone of commit 3f56050 on 2026-12-25 with HOME unset and a copy of the shared lock beside it, the four LNA configurations ended SIGNOFF PASS with their lock checks and planted faults, and signoff/frontend.toml ended SIGNOFF OPEN: 23 of its 25 rows met, the planted Q LO swap caught, and two rows open on the pending list. iq_phase_error_mismatch reaches 3.50 degrees in one of its 20 samples against 3 degrees, and mixer_peak_voltage reaches 2.015 V at ff_cold and 2.002 V at ff_hot against 1.98 V (1.93 V at tt), where the bench LO's inverters kick the LO ports about 0.12 V over their rail on each edge. The tables of results here and in the datasheet come from that run. The one-shot's re-arm and the clamps' NOR added devices to the extraction, so the fixed seeds of the mismatch rows fall on other devices, and those rows moved (nf_mismatch from 2.132 to 2.175 dB at tt, iq_phase_error_mismatch from 3.62 to 3.50 degrees), while the nominal rows came out as before to three or four digits and the wake-up and one-shot rows 1 to 3 ns longer. The figures in the datasheet's text on the LNA were read from the CI run of commit 3c139c8, whose tables came out the same to the printed digits, except those of its power-down and wake-up section, which come from `signoff sim` runs of this design that the last CI run repeated to the printed digits.

## Using it

The project needs ngspice-45, OpenVAF, Magic, netgen, KLayout, the `signoff` command, the sky130A PDK under `PDK_ROOT`, GNU make and Python 3.11 or later with its venv module. Both commands below install the Python packages first, so on a fresh machine `make` runs the main job and `make test` passes the tests. `.ci/run` also installs make, patch and, where python3 cannot make a venv, python3-venv, stops with a message when a tool is missing, and ends by printing its wall and CPU time.

`make deps`, which every target that needs the packages runs first, makes a venv in `build/venv` with `python3 -m venv` when there is none and installs the packages into it. The Makefile puts the venv's bin first on PATH for every tool it starts, so that signoff's post commands run its `python3`. By hand, run a script as `build/venv/bin/python scripts/plot_band.py`, and `signoff sim` as `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/lna.toml band --corner tt --samples 0`.

| Command | What it does |
|---|---|
| `make` | Simulates the LNA at typical with every bench, side by side in `build/sim/`, and prints its figures |
| `make test` | Builds the gm/ID tables, the LNA's and the mixer's sizes and the noise parameters, runs pytest, draws the three cells, runs Magic's antenna check and its planted case, then `signoff run` on `signoff/lna_core.toml`, `signoff/lna_load.toml`, `signoff/lna_macro.toml`, `signoff/lna.toml` and `signoff/frontend.toml` whole |
| `make bench` | One bench at one corner with what it needs built first: `BENCH` (default band), `BENCH_CONFIG` (default `signoff/lna.toml`) and `CORNER` (default tt), into `build/bench/BENCH` |
| `make layout` | Draws the core, the load and the macro that places them with Magic into `build/gds/` (`lna_core.gds`, `lna_load.gds`, `lna_macro.gds`), and writes the macro's LEF into `build/lef/lna_macro.lef` |
| `make pex` | Extracts the macro with `signoff extract` and writes it with each transistor's repeated fingers as one device into `build/pex/lna_macro.spice`, the netlist of `signoff/lna.toml` |
| `make antenna` | Magic's antenna check of the drawn macro (`ANTENNA_CELL=lna_core` or `lna_load` for one cell), with the report in `build/antenna/`; it fails on any violation and when Magic does not finish |
| `make antenna-case` | Draws the macro with the planted long line on lp (`tests/faults/antenna_long_line.patch`, applied to a copy of the layout scripts in `build/antenna_case/`) and passes only when the antenna check reports it |
| `make layout-picture` | Rewrites `doc/lna_core_layout.png`, `doc/lna_load_layout.png` and `doc/lna_macro_layout.png` (with its outline and pins) from those GDS files (needs a Python with the klayout module, `KLAYOUT_PYTHON`) |
| `make sizing` | gm/ID tables of nfet_01v8 and pfet_01v8 (`build/gmid/`), the LNA's device sizes (`build/sizing/sizes.md`) and the mixer's (`build/sizing/mixer.md`) |
| `make noise-params` | Source-pull of the LNA and of its core at 2.44 GHz, fit of Fmin, Rn and the optimum source reflection |
| `make noise-corners` | The same on the core that the last `signoff run signoff/lna_core.toml` extracted, at tt and ss_hot, into `build/noise_params/` and the plots `doc/noise_circles_tt.png` and `doc/noise_circles_ss_hot.png` |
| `make model` | Compiles the behavioural model `models/lna.va` with OpenVAF into `build/models/lna.osdi` |
| `make readme` | Rewrites the results tables here (the LNA's and the front end's) and in the datasheet, the fitted model cards in `models/fitted/` and the band, wake-up and compression plots from the last signoff run |
| `make plots` | Rewrites the noise circles (schematic) and the band, wake-up and compression plots (last signoff run) in `doc/` |
| `make duty` | Outside CI: the model over 100 slots of the link's rhythm, recorded in the datasheet |
| `make crossings` | Outside CI: each block's bench at the crossings of the ranges and the wake-up and coil cases, written to `doc/crossings.md` |
| `make touchstone` | S-parameters of the macro on its extraction at every corner, in the high-gain mode, written to `build/touchstone/lna_CORNER.s2p`, and `doc/s11_smith.png` from the tt file |
| `make iip3` | The two_tone bench at tt on the extracted macro, with its IIP3 written into the Linearity section of `doc/datasheet.md` |

While designing, one bench at one corner is `make bench BENCH=band CORNER=tt`, which builds the macro's extraction and the model first and then runs `signoff sim signoff/lna.toml band --corner tt --samples 0` into `build/bench/band`; `BENCH_CONFIG=signoff/frontend.toml` runs a front-end bench (for example `make bench BENCH_CONFIG=signoff/frontend.toml BENCH=conversion`). `signoff sim` by hand needs `make pex model` once first, because every configuration but the drawn cells' simulates `build/pex/lna_macro.spice` and loads `build/models/lna.osdi`; add `--at gain_lo=1` for the low-gain mode and `--at lp=1` for the low-power mode. Magic crashes when HOME is unset, so the Makefile gives every tool it starts a HOME in `build/home` when the caller has none. `make` runs its twelve benches side by side at tt, one ngspice thread each. The whole of `.ci/run` (packages, sizing, noise parameters, pytest, the layout, the antenna check and its case, the five sign-off configurations with their planted faults) took 50 min 3 s on 8 cores in that clean clone of 3f56050, and 277.3 CPU-minutes (user plus system), over the 170 CPU-minutes that a 2-core machine would need to finish inside 120 minutes, so the budget stands on the pending list. The run of fd762c4 took 145.4 CPU-minutes on another machine. On this one the front end's conversion bench took the same 402 CPU-seconds for its two runs at tt (`signoff sim`) before and after the one-shot's change, and the short power-down rows and their fault add about 13 CPU-minutes. The whole of `.ci/run` took 69.3 CPU-minutes before the front end came in; the front end's conversion runs, 540 ns each with the LO's edges forcing short time steps, take most of the rest, as `doc/design_notes.md` records.

### Python packages

The scripts and tests use four packages from PyPI, which `make deps` installs with pip into `build/venv`. numpy carries every measurement in `surly/`, from the noise figure to the S-parameters and IIP3. matplotlib draws the plots in `doc/`, and pytest runs `tests/`. scikit-rf (imported as skrf) writes and reads the Touchstone files and draws the Smith chart, and only `scripts/touchstone.py` imports it. The conversion from port voltages and currents to S-parameters stays in `surly/twoport.py` beside the other measurements, so the benches' post-processing needs numpy alone.

## Layout

The core, lna_core, is one cell drawn by `layout/lna_core.tcl` with the kit's device generators in Magic. M1's 214 fingers form one row with the mirror between its two halves. M3's four fingers sit in the middle with three fingers of M3b on each side of them, each of the three in the same 2 um gaps and with its gate brought out the same way, so that M1, M3 and M3b share one centroid. M2's 107 fingers form the row above with M4 in its middle, and M3b's switch sits just past that row's right end, 32 um from M4, joined to y and yb on metal4. Two tied-off dummy fingers end each row. Every finger of M1 has a poly contact at both ends, joined by poly, li and metal1 bars and strapped on metal3 and metal4. Cb sits left of the rows, Ccas above them, Cf below them and Cmix above their right end. The one-shot, the clamps and the low-power select, a NAND of en and lp with the inverter that drives the switch, are columns of logic on the right, with Riso beside them and C1, R1, Rmix and Rlvl above them. The one-shot's edge detector on lp_on takes the last nine columns, and its delay, Rd and Cd, sits above them right of Rlvl. The long resistors are straight segments in series, and the MIM capacitors over 30 um are arrays of equal units. The cell is 16,532 um^2 (279.0 by 59.3 um).

![lna_core](doc/lna_core_layout.png)

| Pin | Layer | Edge |
|---|---|---|
| g_in | metal4 | left |
| src | metal2 | bottom |
| drain | metal2 | top |
| vcas, vb_mix, en, lp | metal3 | right |
| vdd | metal2 | right |
| vss | metal1 tap ring | all round |

`signoff/lna_core.toml` signs off the drawn core alone: DRC in Magic and KLayout, LVS against `cells/lna_core.spice`, and the noise figure of the extracted core in the whole amplifier at the five corners.

The tuned load, lna_load, is drawn by `layout/lna_load.tcl` in the same way, as a strip to stack on the core's drain edge, in the core's x coordinates with its bottom edge at y = 0. A metal4 drain bus crosses it at x = 0 from the bottom edge to the top. Left of the bus sit the four Cblk units, their top plates joined by a metal4 bus along their top edge, with Rlo's four segments and the switch's 80 fingers in a band above them (a dummy at each end, its gate contacted from both sides) and the divider at the left edge. Right of the bus sit Ct, with Rq under it and its bottom plate brought to the top edge beside the drain, so that Ld's two ends meet across Ct, then Cc, Rc and Rmb, and the mode logic at the right edge. Every resistor is a straight res_high_po segment of a width that the generator draws. The cell is 8,531 um^2 (268.0 by 31.8 um), from x = -120.1 to 147.9 um.

![lna_load](doc/lna_load_layout.png)

| Pin | Layer | Edge |
|---|---|---|
| drain | metal4 | bottom and top, at x = 0 (labelled at the top) |
| vdd | metal3 | top, 6 um right of drain |
| rf_out, vb_mix | metal2 | right |
| en, gain_lo | metal3 | right |
| vss | metal1 tap ring | all round |

The inner nets sw_node (metal2) and sw_gate (metal3) are labelled, so the benches probe them in the extraction too (as xload_sw_node and xload_sw_gate in the macro's flat netlist). `signoff/lna_load.toml` signs off the drawn load alone: DRC in Magic and KLayout, LVS against `cells/lna_load.spice`, and the gain of the band bench with the extracted load, the core's schematic and the coils at the five corners.

### The macro

lna_macro is the block that an integrator places: `layout/lna_macro.tcl` places lna_core and the load strip as instances, the strip 1.5 um above the core's top edge, so that its drain bus lands on M2's drain strap and Ct sits beside it. The script joins the drain on metal3 and metal4 inside the core's edge, runs en and vb_mix up a 10.5 um channel right of the core, ties vss on metal1, straps vdd on metal5 down the right edge and across the top, and labels every port on metal at the outline. It writes `build/gds/lna_macro.gds` and, with Magic's `lef write`, `build/lef/lna_macro.lef`, which is committed as `lef/lna_macro.lef`. The outline is 289.48 by 95.61 um (27,677 um^2). Positions below are from the LEF, in um from the outline's lower left corner.

![lna_macro](doc/lna_macro_layout.png)

| Pin | Layer | Edge | Position |
|---|---|---|---|
| g_in | metal4 | left | y = 30.3 to 30.9 |
| src | metal2 | bottom | x = 125.1 to 133.1 |
| drain | metal4 | top | x = 126.6 to 131.6 |
| vdd | metal3 | top, beside drain | x = 132.1 to 138.1 |
| vdd | metal5 | right, strap over the whole edge | y = 2.9 to 95.4 |
| rf_out | metal2 | right | y = 69.8 to 70.3 |
| gain_lo | metal3 | right | y = 85.4 to 85.7 |
| iref | metal3 | right | y = 16.3 to 16.6 |
| en | metal3 | right | y = 13.5 to 13.8 |
| lp | metal3 | right | y = 12.8 to 13.1 |
| vss | metal1 | right | y = 27.9 to 28.3 |

Lg goes to g_in, Ls from src to ground, and Ld from drain to the vdd pin beside it, so Ld's two ends are 6 um apart at Ct and its loop closes through Ct inside the macro. The cascode's 5 mA comes in through Ld at the drain pin and leaves through src and Ls, so the vdd and vss pins carry only the bias and logic currents. Magic extracts capacitance only, so the inductance of the routes that carry gate, source and tank current is estimated from their drawn length and width with the partial self-inductance of a straight strip (`scripts/wiring_inductance.py`, on Grover's formula in `surly/wiring.py`) and stands in `cells/lna.spice` beside Rgate:

| Element | Value | Route |
|---|---|---|
| Lwire_g | 17.3 pH | g_in pin to Cb's top plates, metal4 0.6 um wide along the core's left end |
| Lwire_src | 9.7 pH | M1's source plate to the src pin, the core's strap on metal2 and metal3 |
| Lwire_drain | 31.8 pH | M2's drain plate through the join and the load's bus to Ct, and Ld's loop from the drain pin through Ct back to the vdd pin |

Ct is trimmed on the macro's extraction with these in place. The integrator's wiring to Ld adds to Lwire_drain: about 70 pH more takes gain_peak_coil_l_high at ss_hot, the row with the least margin, to its 2.30 GHz limit (2.3002 GHz with 70 pH, 2.3044 GHz with 55 pH and 2.3197 GHz with none, band bench at ss_hot on the extracted macro with Lwire_drain raised in a copy of `cells/lna.spice`, `signoff sim` on 2026-12-25). The benches feed vdd from their source through 0.1 ohm with no inductance; Ld's RF current returns through Ct inside the macro and not through the supply. With 1 or 3 nH added in series with the supply, mu from 100 MHz to 10 GHz stayed at 1.023 or more at tt in every mode (stability bench on a copy, 2026-12-25), as the datasheet details.

`signoff/lna_macro.toml` signs off the macro: DRC in Magic and KLayout, LVS of the whole macro against `cells/lna_macro.spice` (which includes both cells' subcircuits), the extraction, the LEF check, the rebuilt check that holds `lef/lna_macro.lef` equal to the one `make layout` writes, and the noise figure of its extraction with the coils at the five corners. A planted fault (`tests/faults/macro_drain_via_missing.patch`, the drain join's via taken out) must fail its LVS. Signoff runs no antenna rules, so `make antenna` runs Magic's antenna check on the macro's GDS in `make test`, and the planted long metal line on lp (`make antenna-case`) shows that it reports one.

`signoff/lna.toml` lists lna_macro alone with its layout key, so every bench runs on one extraction of the whole drawn macro. Magic writes each finger of a multi-finger transistor as its own device, 496 in all, which made the transient benches slow. `make pex` therefore takes `signoff extract`'s netlist of the macro and writes each set of fingers that share all four nets and their sizes once, with m and mult set to their count (`scripts/parallel_mos.py`, 84 devices). With capacitance-only parasitics the fingers of a set are the same circuit as one device with m, and the kit scales a device's mismatch by its mult, so each set draws one mismatch value with the spread of the fingers' mean. signoff checks that netlist against the schematic and against Magic's capacitance before it simulates it. On the band bench at tt every row came out the same to the printed digits on both netlists (`signoff sim` on 2026-12-25), except the mismatch rows, whose 20 samples draw other values (NF 1.96 to 2.12 dB against 1.99 to 2.17 dB). In a comparison run of 120 ns of the wake-up deck at tt, the per-finger netlist took 58 s and the merged one 11 s, with rf_out the same within 33 uV, and KLU, which the transient benches select, took the merged one to 7 s with the same waveform.

## Behavioural model

`models/lna.va` describes the whole macro for OpenVAF: the input as a series RLC with the transconductance and a reverse transfer, the tuned drain node coupled to rf_out, white drain noise set by the NF, the supply current on and off, and the enable response as an RC. In the low-gain mode it adds a second drain conductance and capacitance across the tank and a second output noise, and its noise follows the enable state, so a sleeping model is quiet. The model bench fits it at every corner from block runs on the extracted macro (the Y-parameters from rf_in to the drain with Lg, Rgate and Ls, and from the drain to rf_out in both modes, each on the whole macro, and the supply, the wake-up and the NF in both modes) and holds it to the transistors on gain (model_gain, at most 0.5 dB over the band), NF, S11, power-down current and wake-up time, and on gain, NF and S11 in the low-gain mode. The datasheet says how to use it in a receiver simulation.

The lp pin selects a second set of the model's values, fitted with lp high: the input network, the transconductance, the reverse transfer, the drain node's conductance and capacitance, the noise, vb_mix, the supply current, the iref pin and the wake-up time. The load and the low-gain shunt are shared. Signoff runs the model bench with lp high at tt and ss_hot for the model_gain_low_power row, and those two corners' cards in `models/fitted/` carry the set. The cards of the other corners have none, and there the model keeps its lp-low values with lp high.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | One subcircuit a block: lna_cascode, lna_bias, lna_oneshot, lna_clamp, lna_load, coils, lna_core, the drawn macro lna_macro and the top, lna, with the route inductors; the mixer's mixer_core and lo_buffer, the mixer, and the front end, frontend |
| layout | The Magic scripts that draw lna_core, lna_load and lna_macro |
| lef | The macro's abstract, lna_macro.lef, as `make layout` writes it |
| benches | ngspice decks: bias, band, stability, sparams, supply, wakeup, two_tone, gain_step, compression, mode_change, the block benches oneshot, refire and clamp, the model fit's block decks, the duty-cycled run, the bench reference and the enabled feed; for the front end conversion, lo_leakage, frontend_band, frontend_compression, frontend_two_tone, frontend_supply and frontend_wakeup, the bench LO (lo_drive) and the mixer's supply and load (frontend_lo) |
| models | The Verilog-A model and the cards fitted at each corner by the last signoff run |
| surly | Python measurements (NF, noise floor, mu, S-parameters, settling, IIP3, noise parameters), the benches' post-processing, the ngspice runner, the model's fit and bench, and the front end's noise estimate (mixer_noise) with its command bench (mixer_noise_bench) |
| scripts | gm/ID sweep, sizing of the LNA and of the mixer, noise parameters, crossing runs, the duty-cycled run, plots, the layout picture, the model cards, the results table, the Touchstone files, the IIP3 record, the route inductors, the antenna check and the merge of parallel fingers |
| signoff | The configurations, the copies of the locked limits and the pending list |
| tests | pytest tests, own inputs in tests/cases, planted faults and the planted antenna case in tests/faults |
| doc | Datasheet, design notes, the review table and plots |
