SURLY one-shot bench, gate bias fast charge at wake-up
.options num_threads=1
.csparam half = {vdd/2}

Vdd vdd 0 {vdd}

* enable from a 1 kohm source, low for 50 ns before the refire
Ven en_source 0 PWL(0 0 100n 0 102n {vdd} 700n {vdd} 702n 0 750n 0 752n {vdd})
Ren en_source en 1k

* mirror node, 100 uA reference switched with en
Iref vdd vb PWL(0 0 100n 0 102n 100u 700n 100u 702n 0 750n 0 752n 100u)
XM0 vb vb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cvb vb 0 2p

* gate with Riso, DC block and M1
XRiso vb g 0 sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm
Cb g 0 5p
XM1 0 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=300 nf=150 ad=43.5 as=44.08 pd=343.5 ps=348.08

* mixer bias filter and cascode bias
Rmix vb vb_mix 20k
Cmix vb_mix 0 1p
Icas vdd vcas PWL(0 0 100n 0 102n 100u 700n 100u 702n 0 750n 0 752n 100u)
XD1 vcas vcas cas_mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD2 cas_mid cas_mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Ccas vcas 0 2p

Xclamp en g vb vb_mix vcas vdd 0 lna_clamp
Xoneshot en vb g vdd 0 lna_oneshot

.control
set num_threads=1
save v(en) v(g) v(vb) v(xoneshot.pulse)
tran 0.1n 1300n

* raw measures go to measures.log, so that only the figures reach the run log

let gap = abs(v(g) - v(vb))
let failed = 0

* first wake-up
let t_en = -1
meas tran t_en when v(en)=$&half rise=1 >> measures.log
let t_off = -1
meas tran t_off when v(xoneshot.pulse)=$&half fall=1 >> measures.log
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
meas tran t_off2 when v(xoneshot.pulse)=$&half fall=2 >> measures.log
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
