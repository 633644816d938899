# SURLY design notes

Each entry is a failure met while building the macro, with its cause and the fix that is now in the netlists. Figures are from schematic runs at the corner named unless an entry says otherwise.

## Mirror device failed the model's parameter check

A mirror diode of W = 6 um in 3 fingers stopped ngspice with "u0 at current temperature is not positive" in bin nshort_model.16. Without ngspice's hsa compatibility mode a multi-finger device is binned by its total width, and W/nf for 6/3 falls on a bin edge by rounding. A 3 um finger (W = 6, nf = 2) did not fail but carried a tenth of the expected current.

Fix: every RF and mirror device uses 2 um fingers, M1 and the mirror diodes in even counts, and every run (sign-off, sizing, noise parameters) uses `ngbehavior=hsa`, which bins by finger width. Without it, M1 (W = 476, nf = 238) carries about 30% more current than the same fingers binned one by one (scripts/size_devices.py, binning check).

## Input node with no DC path

With the stability bench's DC blocks on both ports, the node between Lg and Cb had no DC path, and the operating point failed with a singular matrix at g_in.

Fix: Rpin, a 100 kohm res_high_po from g_in to ground in lna_cascode. It sits where the node sees about 250 ohm, so it costs about 0.01 dB of NF, and it also gives the pin a defined voltage for ESD.

## vcas too high for the reference source

The plan expected the iref pin (vcas) at 1.1 to 1.4 V. On this kit M3 needs 0.79 V at 12.5 uA/um and M4 carries the body effect of sitting on vb, so the M4-on-M3 diode stack put vcas at 1.60 V at tt and 1.75 V at ss_cold, above the 1.71 V supply. Widening M4 to 24 um (4 uA/um) only brought it down by 0.1 V, and a longer M4 raises it. The benches fed iref from an ideal current source, which can drive above vdd, so no row saw it.

Fix: a wide-swing cascode mirror. Rlvl (res_high_po, w 0.35 um, l 2.8 um) runs from the pin to vb, and M4, a two-finger replica of M2, from vb to M3's drain with its gate at the pin. The pin then sits Iref Rlvl (about 0.37 V) above vb, 431 mV under vdd at ss_cold, and M1's drain follows M3's at 0.32 to 0.35 V. Every bench now feeds iref from a pfet_01v8 mirror on its own supply (benches/reference.spice), and the iref_headroom row holds the pin at least 350 mV under vdd.

## M1's current off the ratio

With the diode stack, M1's drain sat 0.1 V below M3's and Ls's 1.4 ohm loss degenerated it, so M1 at 400 um carried 4.25 mA, not 5.0 mA. The first cut widened M1 to 476 um. With the wide-swing mirror M1's drain follows M3's and the ratio is close to the width ratio, so the DC run of the real stack in scripts/size_devices.py now gives 212 fingers (424 um) for 5.0 mA at tt, 4.93 to 5.07 mA over the corners. M2 has half of M1's fingers. The script stops when cells/lna_cascode.spice draws another count.

## S1 too weak at ss_cold

With S1 at W = 2 um, g was still 4.9 mV from vb 500 ns after enable at ss_cold, because vb sits near 0.85 V there and S1 has only 0.84 V of gate drive, less its body effect. S1 went to 6 um. Its release step on g then reached 0.8 mV at ff_hot, so a dummy S2 on g is switched just after S1 opens and returns the charge.

The wide-swing mirror runs M3 at a drain of 0.3 V, where it needs 30 mV more gate voltage, so vb at ss_cold rose to 0.879 V. S1 at 6 um was then in weak inversion at the end of the pulse, g lagged vb by 2 mV when S1 opened, and the oneshot_injection row read 1.9 mV at ss_cold.

Fix: S1 is 24 um in four fingers and S2 12 um. The step is 0.37 mV at ss_cold and under 0.3 mV elsewhere. The two switches add about 0.07 dB of NF at tt through their junctions and overlaps on g.

## Pulse from the enable edge alone

The first cut's pulse ran a fixed RC from en rising. With Iref 200 ns after en the pulse had ended before the bias charged, and g then settled through Riso alone: the wake-up never reached 0.5 dB within the 1.4 us run at ff_cold or ss_cold. With the supply ramped while en is high, no enable edge forms at all.

Fix: a ratioed inverter on vb (a 2 um nfet against a 0.42/4 um pfet) tells when the bias is up, and the RC timer starts from it. The pulse is high from en rising, or from power-up with en high, until an RC after vb passes about an nfet threshold. R1 went from 370 to 296 um to hold the pulse inside 200 to 400 ns with the added charging time (234 to 376 ns over the corners). Iref 200 ns late now wakes in 434 to 497 ns, and a 10 us supply ramp with en high leaves the tone settled at the ramp's end (doc/crossings.md).

## Band bench lost its noise plot

Adding the 2.0 to 3.0 GHz sweep before the .noise analysis renumbered ngspice's plots, and `setplot noise1` failed. The wide sweep now runs after the noise analysis.

## Leaky gates in power-down

A pfet at L = 0.15 um leaked 47 nA/um at ff_hot, which would have used the 0.3 uA budget of the one-shot and clamps with a few devices.

Fix: every logic gate in lna_oneshot and lna_clamp uses L = 0.35 um. The whole macro draws under 1 nA in power-down on the schematic at ff_hot.

## IIP3 window

The first two-tone measurement refused the 2.435 and 2.445 GHz tones because 2.435 GHz is not a whole multiple of the 10 MHz spacing. Their common period is 200 ns (5 MHz), which the measurement now finds by itself.
