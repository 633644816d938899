* Drawn core: cascode, gate bias, one-shot and clamps
.subckt lna_core g_in src drain vcas vb_mix en vdd vss
Xcascode g_in g src drain vcas vss lna_cascode
Xbias vcas vb vb_mix g vss lna_bias
Xoneshot en vb g vdd vss lna_oneshot
Xclamp en g vb vb_mix vcas vdd vss lna_clamp
.ends lna_core
