SURLY power-down clamp bench
.options num_threads=1
* the blocks' schematics: the drawn core holds them only as one flat extraction
.include $ROOT/cells/lna_oneshot.spice
.include $ROOT/cells/lna_clamp.spice

Vdd vdd 0 {vdd}
Vdd_oneshot vdd_oneshot 0 {vdd}

* power-down until 2 us, then enabled
Ven en_source 0 PWL(0 0 2u 0 2.002u {vdd})
Ren en_source en 1k

* clamped nodes pulled toward their active levels through 100 kohm
Vg_bias g_bias 0 0.85 $ vb of the one-shot bench at ss_cold
Rg g_bias g 100k
Vvb_bias vb_bias 0 0.85
Rvb vb_bias vb 100k
Vmix_bias mix_bias 0 0.85
Rmix mix_bias vb_mix 100k
Vcas_bias cas_bias 0 1.4
Rcas cas_bias vcas 100k

Xclamp en timing g vb vb_mix vcas vdd 0 lna_clamp

* The one-shot has its own supply. Its S1 and S2 sit on g and vb as in the macro, so the node leakages include them,
* and its timing node enables the clamps as in the macro.
* lp_on is low in power-down whatever lp is, so the retrigger input is tied low
Xoneshot en 0 vb g pulse timing vdd_oneshot 0 lna_oneshot

.control
set num_threads=1
save v(g) v(vcas) i(vdd) i(vdd_oneshot) i(vg_bias) i(vvb_bias) i(vmix_bias) i(vcas_bias)
tran 1n 4u

* raw measures go to measures.log, so that only the figures reach the run log

let failed = 0

* power-down, settled
let supply = -i(vdd)
let supply_oneshot = -i(vdd_oneshot)
let i_clamp = -1
meas tran i_clamp avg supply from=1.5u to=1.9u >> measures.log
let i_oneshot = -1
meas tran i_oneshot avg supply_oneshot from=1.5u to=1.9u >> measures.log
let v_g = -1
meas tran v_g avg v(g) from=1.5u to=1.9u >> measures.log
let v_cas = -1
meas tran v_cas avg v(vcas) from=1.5u to=1.9u >> measures.log
if i_clamp = -1 or i_oneshot = -1 or v_g = -1 or v_cas = -1
  let failed = 1
end

* enabled, clamps off
let leak_g = -i(vg_bias)
let leak_vb = -i(vvb_bias)
let leak_mix = -i(vmix_bias)
let leak_cas = -i(vcas_bias)
let on_g = -1
meas tran on_g avg leak_g from=3.5u to=3.9u >> measures.log
let on_vb = -1
meas tran on_vb avg leak_vb from=3.5u to=3.9u >> measures.log
let on_mix = -1
meas tran on_mix avg leak_mix from=3.5u to=3.9u >> measures.log
let on_cas = -1
meas tran on_cas avg leak_cas from=3.5u to=3.9u >> measures.log
if on_g = -1 or on_vb = -1 or on_mix = -1 or on_cas = -1
  let failed = 1
end

if failed > 0
  echo a measure did not run
  quit 1
end

let clamp_leak_ua = i_clamp*1e6
let oneshot_leak_ua = i_oneshot*1e6
let g_off_mv = v_g*1e3
let vcas_off_mv = v_cas*1e3
compose on_all values $&on_g $&on_vb $&on_mix $&on_cas
let clamp_on_leak_na = vecmax(abs(on_all))*1e9
echo clamp_leak_ua = $&clamp_leak_ua
echo oneshot_leak_ua = $&oneshot_leak_ua
echo g_off_mv = $&g_off_mv
echo vcas_off_mv = $&vcas_off_mv
echo clamp_on_leak_na = $&clamp_on_leak_na
quit 0
.endc
.end
