* Bench stimulus for the benches that run enabled: supply, enable, reference and the mixer gate
.include reference.spice

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1
Ven en_src 0 {vdd}
Ren en_src en 1k

* reference on its own supply, so its current stays out of the supply figures
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 {iref_set}
Xref iref_out iref_set en vdd_ref iref_source
Vpin iref_out iref 0

* mixer gate, the next stage
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9
