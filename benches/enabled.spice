* Bench stimulus for the benches that run enabled: supply, enable, reference and the mixer gate
.include feed.spice

* mixer gate, the next stage
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9
