* Drawn core: cascode, gate bias, one-shot, clamps and low-power select
.include lna_cascode.spice
.include lna_bias.spice
.include lna_oneshot.spice
.include lna_clamp.spice
.include lna_lp.spice

* M1's drain x, the mirror drains y and yb and the one-shot's pulse are brought up to this level, so that benches
* probe them by the same names in the schematic and in the extraction
.subckt lna_core g_in src drain vcas vb_mix en lp vdd vss
Xcascode g_in g src drain vcas x vss lna_cascode
Xbias vcas vb vb_mix g y yb lp_on vss lna_bias
Xoneshot en lp_on vb g pulse timing vdd vss lna_oneshot
Xclamp en timing g vb vb_mix vcas vdd vss lna_clamp
Xlp en lp lp_on vdd vss lna_lp
.ends lna_core
