SURLY one-shot refire: en high and settled, then low for a short time, one run from the operating point a low time
.include $ROOT/cells/lna.spice
.include $ROOT/benches/reference.spice
.options klu num_threads=1
.param gain_lo=0 lp=0
.param low_ns=5 edge=100p

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1

* enable from a logic gate's 100 ps edges through 1 kohm, low for low_ns between its 50% points from 20 ns
Ven en_source 0 PWL(0 {vdd} 20n {vdd} {20n+edge} 0 {20n+low_ns*1n} 0 {20n+low_ns*1n+edge} {vdd})
Ren en_source en 1k

Vgain_lo gain_lo_src 0 {gain_lo*vdd}
Rgain_lo gain_lo_src gain_lo 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k

* bench reference, off while en is low
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 PWL(0 {iref_set} 20n {iref_set} {20n+edge} 0 {20n+low_ns*1n} 0 {20n+low_ns*1n+edge} {iref_set})
Xref iref iref_set en vdd_ref iref_source

* no RF: the source's 50 ohm on the input, the mixer gate on the output
Rs rf_in 0 50
Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

* Each low gets its own run from the enabled operating point, 520 ns long, which outlasts the longest pulse.
* surly/post.py reads the files and holds the list of lows.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
foreach low 0.5 0.7 0.9 1.1 1.3 1.5 2 3 4 5 6 7 8 10 12 15 20
  alterparam low_ns = $low
  reset
  save v(en) v(xdut.xmacro.xcore_g) v(xdut.xmacro.xcore_vb) v(xdut.xmacro.xcore_pulse)
  tran 0.1n 540n 0 1n
  wrdata refire_{$low}.txt v(en) v(xdut.xmacro.xcore_g) v(xdut.xmacro.xcore_vb) v(xdut.xmacro.xcore_pulse)
  destroy all
end
quit 0
.endc
.end
