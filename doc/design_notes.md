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

With the diode stack, M1's drain sat 0.1 V below M3's and Ls's 1.4 ohm loss degenerated it, so M1 at 400 um carried 4.25 mA, not 5.0 mA. The first cut widened M1 to 476 um. With the wide-swing mirror M1's drain follows M3's and the ratio is close to the width ratio. The DC run of the real stack in scripts/size_devices.py gave 212 fingers for 5.0 mA at tt, and 214 (428 um, 4.92 to 5.07 mA over the corners) once the source coil went to 1 nH. M2 has half of M1's fingers. The script stops when cells/lna_cascode.spice draws another count.

## S1 too weak at ss_cold

With S1 at W = 2 um, g was still 4.9 mV from vb 500 ns after enable at ss_cold, because vb sits near 0.85 V there and S1 has only 0.84 V of gate drive, less its body effect. S1 went to 6 um. Its release step on g then reached 0.8 mV at ff_hot, so a dummy S2 on g is switched just after S1 opens and returns the charge.

The wide-swing mirror runs M3 at a drain of 0.3 V, where it needs 30 mV more gate voltage, so vb at ss_cold rose to 0.879 V. S1 at 6 um was then in weak inversion at the end of the pulse, g lagged vb by 2 mV when S1 opened, and the oneshot_injection row read 1.9 mV at ss_cold.

Fix: S1 went to 24 um and S2 to 12 um, which held the step at 0.37 mV at ss_cold on the schematic. A crossing run later asked for 36 um (see below).

## Pulse from the enable edge alone

The first cut's pulse ran a fixed RC from en rising. With Iref 200 ns after en the pulse had ended before the bias charged, and g then settled through Riso alone: the wake-up never reached 0.5 dB within the 1.4 us run at ff_cold or ss_cold. With the supply ramped while en is high, no enable edge forms at all.

Fix: a ratioed inverter on vb (a 2 um nfet against a 0.42/4 um pfet) tells when the bias is up, and the RC timer starts from it. The pulse is high from en rising, or from power-up with en high, until an RC after vb passes about an nfet threshold. R1 was shortened to hold the pulse inside 200 to 400 ns with the added charging time. doc/crossings.md records the wake-up with Iref 200 ns late and after a 10 us supply ramp with en high.

## Band bench lost its noise plot

Adding the 2.0 to 3.0 GHz sweep before the .noise analysis renumbered ngspice's plots, and `setplot noise1` failed. The wide sweep now runs after the noise analysis.

## Schematic against extraction

Band and stability benches at tt and at ss_hot, the corner of least NF margin, on the same netlists: the core blocks' schematics (which carry no wire loads once drawn) against the core as Magic extracts it, capacitance only. The coils, the load and Rgate are the same in both. Both use the coil and load values set on the extraction (Lg 5.75 nH, Ls 1.0 nH, Ct 23 um), so the schematic is slightly off its match. Run with `signoff sim signoff/lna.toml band stability --corner tt,ss_hot --samples 0`, with and without `--schematic`.

| Figure | tt, schematic | tt, extracted | ss_hot, schematic | ss_hot, extracted |
|---|---|---|---|---|
| NF, worst in band (dB) | 1.72 | 2.02 | 2.11 | 2.56 |
| Gain, least in band (dB) | 21.97 | 24.58 | 23.21 | 23.68 |
| S11, worst in band (dB) | -9.84 | -14.07 | -10.86 | -15.77 |
| mu, least from 100 MHz (at 100 MHz) | 1.0219 | 1.0221 | 1.0214 | 1.0215 |
| mu, least from 1 GHz | 1.306 (1.0 GHz) | 1.307 (3.2 GHz) | 1.319 (2.8 GHz) | 1.312 (2.8 GHz) |
| Gain peak (GHz) | 2.556 | 2.422 | 2.439 | 2.335 |

| Net | Wiring capacitance in the extraction | Largest parts |
|---|---|---|
| g | 488 fF | 237 fF to g_in (metal4 over metal3 inside Cb, in parallel with Cb's 5.2 pF), 114 fF to vss, 66 fF to src, 45 fF to x |
| x | 231 fF | 95 fF to src, 47 fF to drain, 45 fF to g, 25 fF to vcas |
| drain | 102 fF | 47 fF to x, 28 fF to vcas, 26 fF to vss |

Rgate is 1.1 ohm in both, an explicit resistor in the top cell: 0.25 ohm of poly and 0.36 ohm of contacts for 214 fingers contacted at both ends, 0.08 ohm in the poly necks to the contact pads, and about 0.4 ohm for the gate straps along the 105 um row, which is fed from its Cb end. The capacitance-only extraction carries no resistance, so the last part is an estimate (metal3 and metal4 at about 0.047 ohm/sq, a third of the strap's end-to-end resistance for a load spread along it).

## Extraction detuned the input match

On the first extraction, with the schematic's coils (Lg 7.4 nH, Ls 0.9 nH) and load (Ct 20 um), S11 was -8.10 dB at 2.48 GHz at tt, NF 2.21 dB, and the gain peak sat at 2.41 GHz. The gate node carries about 220 fF of wiring to vss, src and x that the schematic lacks, next to M1's 630 fF, so the input resonance moved down and its real part fell.

Fix: Lg 5.75 nH and Ls 1.0 nH, found by sweeping both on the extraction at tt, ss_hot and ff_cold, and Ct 23 um, which puts the gain peak at 2.42 GHz at tt. The larger Ls loss lowers M1's current at DC, so the DC run of the stack moved M1 from 212 to 214 fingers (M2 107).

## mu near 1 at 10 GHz on the extraction

The first extraction took the least mu from 1 to 10 GHz from 1.032 to 1.016, at 10 GHz, under the 1.02 that the review asks for. Up there mu equals 1/abs(S22) to four digits: port 2 sees Cc into the drain, which Ct holds near vdd, so the output is almost lossless. The drain's 100 fF of wiring made it more so. The same holds at 100 MHz, where mu was 1.0085 on schematic and extraction alike, set by the 11 kohm Rmb as the only loss that port 2 sees.

Fix: Rc, a 29 ohm res_high_po in series with Cc, and Rmb down to 4.45 kohm. mu is now at least 1.021 from 100 MHz to 10 GHz at every corner, for about 0.1 dB of NF at tt and 0.15 dB of gain. The review's case 10 assumed drain-to-gate coupling. The extraction has 0.1 fF from drain to g and 45 fF from g to x, and abs(S12) changed from 0.0015 to 0.0018 at 10 GHz, which does not move mu.

## Inner nets renamed by the extraction

The bias and one-shot benches probed v(xdut.xcore.xcascode.x) and v(xdut.xcore.xoneshot.pulse). The extraction is flat and names those nets xcascode_x and xoneshot_pulse, so the benches failed on the drawn core. signoff does not rename probes.

Fix: lna_core brings M1's drain x, M3's drain y and the one-shot's pulse up to its own level as nets between its blocks, and the benches probe v(xdut.xcore.x) and the like, which both netlists name alike.

## Resistor heads in series segments

Each res_high_po segment carries about 0.95 kohm of contact heads at w = 0.35 um. Rlvl drawn as two 1.4 um segments put the iref pin 90 mV higher than the single 2.8 um resistor of the schematic (headroom 516 mV at tt), and R1 in 16 segments stretched the pulse to 409 ns at ss_hot, over the 400 ns row.

Fix: the schematics now name every segment as drawn. Rlvl is two 0.925 um segments (3.77 kohm, as the single 2.8 um one was), and R1 is 14 segments of 18.5 um (pulse 237 to 373 ns on the extraction).

## One-shot release step at the slow, low-RC crossing

The first crossing run on the extraction gave 1.19 mV for oneshot_injection at ss transistors with resistors and capacitors low at -40 C. vb sits at 0.89 V there, S1 at 24 um is in weak inversion at the end of the pulse, and the low RC ends the pulse after 249 ns with g still lagging vb.

Fix: S1 is 36 um in six fingers of 6 um and S2 18 um. The step is 0.69 mV at that crossing. 48 um gave 0.50 mV but cost 0.13 dB of NF at tt through the switches' junctions and overlaps on g; 36 um costs 0.06 dB.

## Layout trials that were undone

Metal5 over M1's row lowered the gate straps' resistance but added enough capacitance on g to take S11 at ss_hot to -8.08 dB, so it was removed. Turning Cb round, with its bottom plates on g_in, made both S11 and NF worse. The kit's generator places gate contacts on alternate fingers at L = 0.15 um, so the script asks for every finger to be contacted (`min_allc 0`).

## Per-finger extraction

Magic extracts each finger of M1 and M2 as a device of its own (350 nfets in all), where the plan expected one device each. The wakeup bench at tt takes about 190 s on the extraction against 18 s on the schematic. The whole CI run, including both configurations, the model bench and the planted faults, took 7.5 minutes on 8 cores in its last run.

## Leaky gates in power-down

A pfet at L = 0.15 um leaked 47 nA/um at ff_hot, which would have used the 0.3 uA budget of the one-shot and clamps with a few devices.

Fix: every logic gate in lna_oneshot and lna_clamp uses L = 0.35 um. The whole macro draws under 1 nA in power-down on the schematic at ff_hot.

## IIP3 window

The first two-tone measurement refused the 2.435 and 2.445 GHz tones because 2.435 GHz is not a whole multiple of the 10 MHz spacing. Their common period is 200 ns (5 MHz), which the measurement now finds by itself.

## Model fit: an input inductance below zero

The first fit of the input network solved for L and 1/C in one least-squares step with the columns omega and 1/omega, about 1e20 apart. The solver dropped the small singular value and returned L = -0.25 nH at tt.

Fix: both columns are scaled by the band's mid frequency, so they sit near 1. The fit gives 4.93 nH and 0.81 pF at tt.

## Model S11 without the reverse transfer

With the input fitted with the drain held at vdd, the model's gain stayed within 0.21 dB of the extracted macro at every corner, but its S11 was up to 3.8 dB off (ss_cold). With the cascode, the input still sees the load: Y12 of the input stage is about 0.45 mS against 28 mS for Y11, and Y21 is 94 mS, so the loop through a load of a few mS moves the input admittance by tens of percent, and more where the tank is detuned from the band. The planted Ct slip showed it plainly, with the transistors' S11 at -20.1 dB against the model's -14.1 dB. The transconductance also lags the voltage across the input capacitance by 41 to 46 degrees over 2.3 to 2.6 GHz, close to a 52 ps delay, which sets the loop's phase.

Fix: the model has a reverse transfer from the drain to the gate node (G and C, fitted to Y12 through the input network) and a first-order all-pass of 52 ps before the transconductance. A first try with both added made the gain worse (1.65 dB off at tt), because the measured Y22 already holds the loop through the reverse transfer and gm, which the model then counted twice. The fit now takes the model's own loop out of Y22 before fitting the drain's G and C, and the core's conductance left over may come out a little negative (about -4 uS at ss_hot). The gain error is then 0.03 to 0.10 dB and the S11 error 0.16 to 0.27 dB over the corners, from the same transistor runs.

## Model runs need benches without inner probes

The model bench runs the band, supply and wakeup decks on the transistors and again on the model. The supply deck saved and measured v(xdut.xcore.g), which the model does not have, so ngspice stopped on the model. Those two figures were not used by any row, and the supply deck no longer prints them.

## OpenVAF output is not byte-for-byte repeatable

Two compiles of models/lna.va gave .osdi files that differ, so the model bench cannot check by content that the file loaded through [spice] osdi is the one it compiles. It compiles the source itself, so that a compile error fails the bench, and fails when build/models/lna.osdi is older than models/lna.va.

## Switch driver leaked in power-down

The first cut of lna_load drove the low-gain switch's gate from an inverter of minimum length (pfet 4 um, nfet 2 um, L 0.15 um), so that the 160 um switch would turn on in about 1 ns. In power-down its pfet sits off with its source at vdd, and at ff_hot it leaked 155 nA, which raised the macro's power-down current from 6.4 to 162 nA (supply bench, extracted core with the schematic load). The row was still met, but the clamps, switches and logic together have a budget of 0.3 uA.

Fix: the driver is L 0.35 um like the rest of the enable logic (pfet 2 um, nfet 1 um). The switch gate then charges in a few nanoseconds, far inside the 100 ns that a mode change may take, and the power-down current is back at 6.4 nA at ff_hot with gain_lo high or low.

## Rc's segments failed Magic's DRC

Rc was first three 5.73 by 0.5 um res_high_po segments in parallel, 0.5 um being the generator's least length. The generator draws a 5.73 um segment's body 0.16 um shorter than its l, so the body was 0.34 um long, and Magic's full rules ask for 0.35 um (KLayout's deck does not flag it). Extraction reports l as the body plus 0.16 um, so no segment that passes DRC can match an l of 0.5 within LVS's 1%.

Fix: the segments are 0.51 um long in the schematic and the layout script alike, which moves Rc from about 32.0 to 32.2 ohm.

## The drawn load detuned the tank

Ct had been set to a 21.7 um square with the schematic load and the extracted core, which put the gain peak at 2.42 GHz at tt. With the load drawn, the band bench on both extractions put it at 2.34 GHz at tt, and the slow corners sit about 75 MHz under tt, close to the 2.30 GHz floor of the gain_peak row. The load's extraction adds about 150 fF to the tank in the high-gain mode: 45 fF from the drain to vdd, 11 fF to vss, and about 90 fF on lo_mid and sw_node behind Cblk, which reach the drain through Cblk and Rlo.

Fix: Ct was trimmed on both extractions, first to a 20.1 um square (gain peak at 2.42 GHz at tt), then to 19.7 um after the crossing runs below.

## The Ct fault no longer reached the simulation

The planted Ct fault patched only the schematic. Once lna_load was drawn and listed with its layout, every bench simulated the extraction, so the patched schematic would only have failed LVS, not the gain_peak row that the fault names.

Fix: the fault now draws Ct at the 25 um side of its neighbours, the Cblk units, in the layout script and the schematic alike. LVS still matches, and the band bench puts the gain peak at 2.16 GHz at tt.

## Compression point between coarse levels

The compression bench first had 5 dB between its low-gain levels near the 1 dB point. Interpolating the gain linearly in dB and linearly in input power then gave 1 dB points 0.6 dB apart at tt. The bench now has 2 dB between levels near both modes' 1 dB points, and the measurement interpolates the share of gain lost against input power, which is exact for a cubic.

## Tank at the edge of its row with a high coil

The crossing runs hold the band and stability benches with the three coils' L 5% high and their Q 20% low. With Ct at 20.1 um the gain peak then fell to 2.296 GHz at ss_hot, 4 MHz under the 2.30 GHz floor of the gain_peak row, though the gain row itself was met with 21.5 dB. The design before the low-gain mode would have missed it too (its nominal peak at ss_hot was lower still), but the crossing runs were made before the gain_peak row existed.

Fix: Ct went to a 19.7 um square, which centres the nominal peaks (2.37 to 2.52 GHz over the corners, 2.44 GHz at tt) between the two coil cases: 2.318 GHz at ss_hot with L 5% high and 2.582 GHz at ff_cold with L 5% low (band bench, both extractions). Both cases are now rows of signoff/lna.toml at every corner, gain_peak_coil_l_high and gain_peak_coil_l_low.

## Supply-ramp crossing run timed out

With both cells extracted, the supply-ramp crossing case (10 us ramp plus the 1.4 us wake-up, six runs side by side) outlasted signoff's 30 minutes a run, and the runs were stopped with no figures. The drawn load adds the switch's 80 fingers and the divider's segments to every step.

Fix: the crossing configuration runs the same deck as its own bench, wakeup_ramp, with 90 minutes a run and one row, and the case runs three at a time. It took 29 minutes and the tone is settled at the ramp's end at tt, ss_cold and ff_cold, as before.

## M3b at M3's width gave more than half the current

A first M3b of four fingers, as wide as M3, put M1 at 2.81 mA with lp high (5.06 mW at tt, supply and band benches on the schematic), not the 2.5 mA that the ratio (M3 + M3b) / M3 promises. With lp high M4 still carries the whole reference while M2 carries half its former current, so the two no longer share a current density. M2's gate-source voltage falls further than M4's, M1's drain ends up 0.11 V above M3's, and at L = 0.15 um the mirror gains about 12% on its ratio.

Fix: M3b has six fingers, three either side of M3, which gives 2.34 mA (4.20 mW at tt on the extraction, 4.21 mW on the schematic). Switching M4's replica with lp as well was not needed for the power row.

## g followed vb too slowly after lp changed

With lp changing while en is high, vb steps by about 60 mV within nanoseconds, but g follows it through Riso against Cb and M1's gate, a time constant near 0.4 us. On the schematic at ss_hot, rf_out's tone took 1063 ns to settle within 0.5 dB after lp rose (803 ns at tt), over the 1 us that the low-power rows allow.

Fix: an edge detector in the one-shot (an RC of 73.5 kohm and 0.4 pF on lp_on, two inverters and an AOI22) gives a pulse of about 20 ns on either edge of lp_on, which clears the timing capacitor through a second nfet beside the one that en clears it with. The one-shot then closes S1 for a full pulse, so g follows vb directly. On the schematic at ss_hot the tone then settled 276 ns after lp rose and 286 ns after it fell, which is the pulse length, because the closed S1 loads the gate as it does at wake-up. On the extraction (lp_change bench run alone with signoff sim) it settled 223 ns after lp rose and 235 ns after it fell at tt, and 301 ns and 312 ns at ss_hot.

## The macro's vdd stack shorted drain to vdd

The first lna_macro took the vdd strap down to the load's vdd pin through a metal3 to metal5 stack placed on the pin, inside the load. Its metal4 pad landed on Ct's top plate, which is the drain net, and LVS reported the ports drain and vdd shorted. The via3 of the stack and of the drain join also sat within 0.08 um of the MIM plates (capm.5, via3.4), and the drain join's metal3 came within 1.2 um of a Cblk bottom plate (capm.2b, capm.11).

Fix: the macro has a 3 um band over the load. The load's vdd metal3 runs up into it and the stack sits there, clear of Ct, and the drain bus continues on metal4 to the top edge. The drain join's metal3 and via3 stop at the core's edge, and only its metal4 crosses the gap into the load's bus.

## CI took over three times its CPU budget

CI took 547.9 CPU-minutes in the run before the macro, against the plan's 170. Nearly all of it was the transient benches: wake-up, lp change, compression, mode change and the one-shot ran 4 to 22 minutes each at every corner. Magic writes every finger of a multi-finger transistor as its own device, so the extraction held 496 BSIM4 instances where the schematic holds a few dozen, and ngspice evaluated each of them at every time step.

Fix: `make pex` writes the macro's extraction with each set of fingers that share their four nets and their sizes as one device with m and mult set to the count (scripts/parallel_mos.py, 496 fingers as 84 devices), and signoff/lna.toml names that netlist with `extracted`. With capacitance-only parasitics this is the same circuit. The kit scales mismatch by 1/sqrt(l w mult), so a merged device draws one value with the spread of its fingers' mean. A test holds the drain current of four fingers equal to that of the merged device and four times that of one finger, so an m that ngspice dropped would fail. The transient benches also select KLU, which gave the same waveform as the default solver to the last printed digit. In a comparison run of 120 ns of the wake-up deck at tt, the per-finger netlist took 58 s, the merged one 11 s and the merged one with KLU 7 s, and rf_out agreed within 33 uV. The band bench at tt gave every row the same to its printed digits on both netlists, except the mismatch rows, whose samples draw other values.

## The model fit needed the load apart from the core

The model bench ran the input stage with lna_core alone and the load with lna_load alone, and added their drain admittances. lna.toml now simulates one extraction of the whole macro, in which the core and the load share the drain node and cannot be taken apart.

Fix: both block decks run the whole macro. The first drives rf_in and the drain with rf_out shorted, the second the drain and rf_out with rf_in shorted, so the drain admittance of both holds the core and the load. The model only needs their sum: the fit takes the drain conductance and capacitance from the first deck's drain admittance less the model's own reverse loop and the coupling into the shorted rf_out, and fails when the second deck's drain admittance differs from it by more than 1%. Shorting rf_out at 0 V would have drawn vb_mix down through Rmb, so a third copy with rf_out open gives vb_mix, and the shorting sources are set to it before the AC runs.

## The noise estimate counted the LO buffers at their DC gain

The first mixer_noise run at tt gave an NF of 43 dB. Held at an LO crossing, each of the I pair's buffers sits on the steepest point of its DC transfer, with a gain of tens, so its own noise reached the switch gate that many times over and the timing term took 69% of the output noise. On a 2.4 GHz edge the buffer's gain is only the gate's slope over the port's (about 0.8), because the buffer slews.

Fix: the buffers' sources are referred to their inputs through the DC gain at the held port voltage, and move their edges by that over the LO port's slope, which gives the shift of the pair's crossing through the gate's share of the difference's slope (surly/mixer_noise.py, timing_noise). Their noise away from the crossings, where the output sits at a rail, is left out. The NF at tt became 2.95 dB on that first cut.

## The phase deck ran out of memory

With the lp row added, the .noise run at 98 held phases stopped with ngspice killed at about 4.7 GB. Each phase's noise plot with its per-source vectors (about 2,100 of them) stayed in memory.

Fix: each phase writes its plot to a file and then destroys every plot, which also restarts the plots' numbering, so each phase reads noise1. Its operating-point lines go to a file of their own, because ngspice's notes on gmin stepping interleaved with the echoed lines in the log.

## The noise figure at tt missed its 3.0 dB with the first loads

With RL at 2.3 kohm and 8 um switches, the estimate gave 3.02 dB at tt and 4.64 dB with lp high against 4.5 dB. MG's channel noise dominated, and RL's own noise was about a fifth of the white part; with lp high MG's gm halves, so RL's share grows.

Fix: RL doubled to about 4.6 kohm (w 1.41 um, l 17.6 um) and the switches widened to 12 um (gm/ID near 10 with MG's whole current). The estimate at tt went to 2.55 dB and with lp high to 4.34 dB. The IF outputs then sit near 0.87 V at ss_cold, where MG and the switches share about 0.5 V, and CL shrank to 21 um square to keep the IF pole near 25 MHz.

## The LO port overshot the 1.98 V stress limit

At -10 dBm in the low-gain mode the largest voltage on a mixer device was 2.00 V at tt, on the NAND's lo nfet, gate to source. It was not the RF: the bench inverter's own gate-drain coupling kicked the port 0.2 V over its rail on every edge of its 30 ps input.

Fix: the bench LO drives each port through two inverters from 50 ps source edges, and every other net of the mixer carries the schematics' 10 fF wire estimate, the buffer's lo input among them. The peak fell to 1.92 V at tt. At the fast corners, with a 1.89 V supply, the port's overshoot still reaches about 2.0 V.

## The bench LO's duty drifted with the corner

A single bench inverter's rise and fall delays differ, so the port's duty read back from 50.5 to 53.2% over the corners for a source set at 52%. The LO-leakage row and the noise estimate's slow sources are meant to run at the port's limit.

Fix: two equal inverters in series cancel most of the skew. The ports now read back 52.0 to 53.2% over the corners, at or past the 2% that the ports allow; the lo_leakage bench prints the duty and the quadrature error that it measures at the ports.

## The power-down current was still decaying after en fell

The first frontend_supply run measured 1.1 uA from vdd 500 ns after en fell, and 1.5 uA in the window before. Cblk discharges through the switch node's divider (about 26 kohm and 5 pF, 130 ns), and its current comes from vdd through Ld. The LNA's own supply bench waits 3.5 us, which with the LO running would take about 15 minutes a corner.

Fix: the bench runs en falling for the transition and the switch gates, then a second run that starts in power-down from its own operating point, with the LO running, for the settled current, as the wake-up benches take their final amplitude from a run that starts enabled.

## The I/Q phase error under mismatch held the bench's own LO

The first mismatch run put sample 9's phase error at 3.31 degrees. The bench's LO inverters are kit devices and take mismatch too, and the ports' quadrature error read back from the same samples spread from -0.73 to +1.06 degrees, which reaches the IF one for one. The row is meant for the mixer's own mismatch with an exact LO.

Fix: the conversion bench saves the four ports and takes the ports' mean quadrature error (from the rising crossings of lo_ip - lo_in and lo_qp - lo_qn) out of the IF phase error, and prints both. With that, the mixer's own error still reaches 3.62 degrees in one sample of 20, and the row stands open.

## The front end took CI past its CPU budget

The first whole run of signoff/frontend.toml took 112 CPU-minutes on 8 cores, against about 100 that the 170-minute budget leaves beside the LNA's 69. The conversion runs, 540 ns each with the LO's edges forcing short steps, took half of it; neither a coarser time step, a looser reltol nor the gear method made them faster.

Fix: the noise bench's DC transfer of the LO buffer runs on the buffer alone (59 s to well under a second on the whole front end), its gain run uses a tone 10 MHz above the LO (140 ns) and carries the gain to 1 to 3 MHz by the IF load's shape, read from RL's thermal noise in the same sweep, the compression sweeps have 8 and 9 levels in place of 12 and 14, the supply bench's first run ends at 150 ns, the leakage run at 32 ns, and the two-tone run keeps ngspice's default reltol, which moved IIP3 by 0.005 dB. The mismatch rows stay at the 2 MHz IF of the bench: a trial at 20 MHz, a tenth as long, gave phase errors up to 5.84 degrees, because part of the error grows with the IF.

## A short power-down left the gate bias low

The wake-up had been run only from a long power-down, and the one-shot's refire only after 50 ns low. With en high and settled, then low for a few nanoseconds, the clamps pulled g and vb down at once, g by 20 to 50 mV/ns, while the one-shot's timing capacitor C1 was cleared only through a 1 by 0.35 um nfet, which takes 8 to 12 ns at ss_hot. When en came back first, the one-shot fired no pulse, or a short one that tied g to a vb that had not recovered, and g crept back through Riso with a time constant near 0.6 us. On the extracted macro the refire bench (en low for 0.5 to 20 ns from the enabled state, 100 ps edges) read g 52, 56, 54, 43 and 36 mV under vb 480 ns after en returned at tt, ss_hot, ss_cold, ff_hot and ff_cold, worst after lows of 5, 7, 6, 4 and 3 ns. The wakeup bench after those lows, timed from en's return, gave 1023, 1165, 1182, 876 and 790 ns against the 1 us row, and 1118 ns at ss_hot after 6.5 ns.

Three changes were tried on the schematic at the five corners. A 16 by 0.15 um nfet in place of the 1 um one cleared C1 within the low and gave a pulse after every low of 1 ns or more, but after 0.5 ns the clamps had already pulled g down 16 to 36 mV with no pulse, and it stayed 3.5 to 5.4 mV under vb 480 ns later. With the clamps enabled by a NOR of en and C1's node, they act only once C1 is below the point at which the one-shot fires, so every low that moves the bias gets a pulse and a shorter one leaves the bias alone. With that, g was within 0.65 mV of vb after every low with the 16 um nfet, and the same with 6 um, which keeps XN3 to one 6 um column like S1's fingers.

Fix: XN3 is 6 by 0.15 um and the clamps' enable is the NOR. On the extraction g is now within 0.57 mV of vb 480 ns after any of the lows, the wake-up after the lows above is 74 to 271 ns, and the one-shot, clamp, supply and wakeup rows hold at every corner. The NOR takes one more logic column, so the core and the macro are 2 um wider (279.0 and 289.48 um). The macro's vss join to the load's ring then started right of the load's edge, which left the load's taps joined to vss only through the substrate, and LVS said so. It now starts at each cell's own edge. With the NOR replaced by an inverter on en (tests/faults/clamp_interlock_missing.patch), g stays 5.0 to 5.9 mV under vb after lows of 0.7 to 1.3 ns, and the oneshot_short_low row fails.
