# SURLY design notes

Each entry is a failure met while building the first transistor-level cut, with its cause and the fix that is now in the netlists. Figures are from schematic runs at the corner named.

## Mirror device failed the model's parameter check

A mirror diode of W = 6 um in 3 fingers stopped ngspice with "u0 at current temperature is not positive" in bin nshort_model.16. Without ngspice's hsa compatibility mode a multi-finger device is binned by its total width, and W/nf for 6/3 falls on a bin edge by rounding. A 3 um finger (W = 6, nf = 2) did not fail but carried a tenth of the expected current.

Fix: every RF and mirror device uses 2 um fingers, M1 and the mirror diodes in even counts, and every run (sign-off, sizing, noise parameters) uses `ngbehavior=hsa`, which bins by finger width. Without it, M1 (W = 476, nf = 238) carries about 30% more current than the same fingers binned one by one (scripts/size_devices.py, binning check).

## Input node with no DC path

With the stability bench's DC blocks on both ports, the node between Lg and Cb had no DC path, and the operating point failed with a singular matrix at g_in.

Fix: Rpin, a 100 kohm res_high_po from g_in to ground in lna_cascode. It sits where the node sees about 250 ohm, so it costs about 0.01 dB of NF, and it also gives the pin a defined voltage for ESD.

## vcas too high for the reference source

The plan expected the iref pin (vcas) at 1.1 to 1.4 V. On this kit M3 needs 0.79 V at 12.5 uA/um and M4 carries the body effect of sitting on vb, so the M4-on-M3 stack puts vcas at 1.60 V at tt and 1.75 V at ss_cold, above the 1.71 V supply. Widening M4 to 24 um (4 uA/um) only brought it down by 0.1 V, and a longer M4 raises it.

Status: open, and listed in signoff/pending as iref_headroom. The benches feed iref from a current source, which can drive above vdd, so no row sees it. A resistor level shift from vb (about 5 kohm at Iref) would put vcas near 1.3 V and M1's drain near 0.4 V, with the mirror ratio set again from the DC run.

## M1's current off the ratio

With M1 at 400 um (N = 50 by width), M1 carried 4.25 mA, not 5.0 mA, because its drain sits 0.1 V below M3's once M4 is widened, and Ls's 1.4 ohm series loss degenerates it.

Fix: M1 was widened to 476 um (238 fingers), the count that the DC run of the real stack in scripts/size_devices.py gives for 5.0 mA at tt. It carries 4.83 to 5.15 mA over the corners. M2 has half of M1's fingers.

## S1 too weak at ss_cold

With S1 at W = 2 um, g was still 4.9 mV from vb 500 ns after enable at ss_cold, because vb sits near 0.85 V there and S1 has only 0.84 V of gate drive, less its body effect.

Fix: S1 is W = 6 um. Its release step on g then reached 0.8 mV at ff_hot, so a half-size dummy S2 on g is switched just after S1 opens and returns the charge, which holds the step under 0.3 mV at every corner.

## Leaky gates in power-down

A pfet at L = 0.15 um leaked 47 nA/um at ff_hot, which would have used the 0.3 uA budget of the one-shot and clamps with a few devices.

Fix: every logic gate in lna_oneshot and lna_clamp uses L = 0.35 um. The whole macro draws under 1 nA in power-down on the schematic at ff_hot.

## IIP3 window

The first two-tone measurement refused the 2.435 and 2.445 GHz tones because 2.435 GHz is not a whole multiple of the 10 MHz spacing. Their common period is 200 ns (5 MHz), which the measurement now finds by itself.
