* Drawn macro: the core and the tuned load as one cell, joined by the drain and vb_mix routes
.include lna_core.spice
.include lna_load.spice

.subckt lna_macro g_in src drain rf_out en gain_lo lp iref vdd vss
Xcore g_in src drain iref vb_mix en lp vdd vss lna_core
Xload drain rf_out vb_mix en gain_lo vdd vss lna_load
.ends lna_macro
