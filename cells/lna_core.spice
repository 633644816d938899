* Drawn core: cascode, gate bias, one-shot and clamps
.include lna_cascode.spice
.include lna_bias.spice
.include lna_oneshot.spice
.include lna_clamp.spice

* M1's drain x, M3's drain y and the one-shot's pulse are brought up to this level, so that benches
* probe them by the same names in the schematic and in the extraction
.subckt lna_core g_in src drain vcas vb_mix en vdd vss
Xcascode g_in g src drain vcas x vss lna_cascode
Xbias vcas vb vb_mix g y vss lna_bias
Xoneshot en vb g pulse vdd vss lna_oneshot
Xclamp en g vb vb_mix vcas vdd vss lna_clamp
.ends lna_core
