SURLY one-shot bench, gate bias fast charge at wake-up
.include $ROOT/cells/lna.spice
.include $ROOT/benches/reference.spice
.options klu num_threads=1
.param gain_lo=0 lp=0
.csparam half = {vdd/2}
.param iref_delay=0

Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1

* enable from a 1 kohm source, low for 50 ns before the refire
Ven en_source 0 PWL(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0 750n 0 752n {vdd})
Ren en_source en 1k

* gain step from a gate on the same supply
Vgain_lo gain_lo_src 0 {gain_lo*vdd}
Rgain_lo gain_lo_src gain_lo 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k

* bench reference, on with enable or iref_delay after it
Vref_supply vdd_ref 0 {vdd}
Iref_set iref_set 0 PWL(0 0 {100n+iref_delay} 0 {102n+iref_delay} {iref_set} 700n {iref_set} 702n 0 {750n+iref_delay} 0 {752n+iref_delay} {iref_set})
Xref iref iref_set en vdd_ref iref_source

* no RF: the source's 50 ohm on the input, the mixer gate on the output
Rs rf_in 0 50
Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

.control
set num_threads=1
save v(en) v(xdut.xmacro.xcore_g) v(xdut.xmacro.xcore_vb) v(xdut.xmacro.xcore_pulse)
tran 0.1n 1300n

* raw measures go to measures.log, so that only the figures reach the run log

let gap = abs(v(xdut.xmacro.xcore_g) - v(xdut.xmacro.xcore_vb))
let failed = 0

* first wake-up
let t_en = -1
meas tran t_en when v(en)=$&half rise=1 >> measures.log
let t_off = -1
meas tran t_off when v(xdut.xmacro.xcore_pulse)=$&half fall=1 >> measures.log
if t_en < 0 or t_off < 0
  let failed = 1
end

* settling and release step on g
let t_check = t_en + 500n
let gap_check = -1
meas tran gap_check find gap at=$&t_check >> measures.log
let t_step = t_off + 20n
let gap_step = -1
meas tran gap_step find gap at=$&t_step >> measures.log
if gap_check < 0 or gap_step < 0
  let failed = 1
end

* refire after 50 ns low
let t_en2 = -1
meas tran t_en2 when v(en)=$&half rise=2 >> measures.log
let t_off2 = -1
meas tran t_off2 when v(xdut.xmacro.xcore_pulse)=$&half fall=2 >> measures.log
if t_en2 < 0 or t_off2 < 0
  let failed = 1
end

if failed > 0
  echo a measure did not run
  quit 1
end

let pulse_ns = (t_off - t_en)*1e9
let g_error_mv_at_500ns = gap_check*1e3
let injection_mv = gap_step*1e3
let refire_pulse_ns = (t_off2 - t_en2)*1e9
echo pulse_ns = $&pulse_ns
echo g_error_mv_at_500ns = $&g_error_mv_at_500ns
echo injection_mv = $&injection_mv
echo refire_pulse_ns = $&refire_pulse_ns
quit 0
.endc
.end
