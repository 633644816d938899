SURLY model fit: Y-parameters from rf_in to drain of the macro with Lg, Rgate and Ls, drain at vdd, rf_out shorted
.include $ROOT/benches/reference.spice
.options num_threads=1
.param lp=0

Vsupply vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vlp lp_src 0 {lp*vdd}
Rlp lp_src lp 1k
Vgain_lo gain_lo_src 0 0
Rgain_lo gain_lo_src gain_lo 1k
Vref_supply vdd_ref 0 {vdd}

* copy 0: rf_out open as at the mixer's gate, for vb_mix, which rf_out's shorting sources are then set to
Iset0 set0 0 {iref_set}
Xref0 iref0 set0 en vdd_ref iref_source
Xfront0 in0 drain0 out0 iref0 en gain_lo lp vdd 0 lna_front
Vin0 in0 0 0
Vdrain0 drain0 0 {vdd}

* copy 1: rf_in driven, drain shorted to vdd
Iset1 set1 0 {iref_set}
Xref1 iref1 set1 en vdd_ref iref_source
Xfront1 in1 drain1 out1 iref1 en gain_lo lp vdd 0 lna_front
Vin1 in1 0 dc 0 ac 1
Vdrain1 drain1 0 dc {vdd} ac 0
Vout1 out1 0 dc 0 ac 0

* copy 2: drain driven, rf_in shorted
Iset2 set2 0 {iref_set}
Xref2 iref2 set2 en vdd_ref iref_source
Xfront2 in2 drain2 out2 iref2 en gain_lo lp vdd 0 lna_front
Vin2 in2 0 dc 0 ac 0
Vdrain2 drain2 0 dc {vdd} ac 1
Vout2 out2 0 dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
op
let vb_mix = v(xfront0.xmacro.vb_mix)
alter vout1 dc = $&vb_mix
alter vout2 dc = $&vb_mix
op
echo "iref_pin_v = $&v(iref1)"
echo "vb_mix_v = $&v(xfront1.xmacro.vb_mix)"
echo "drain_a = $&i(vdrain1)"
ac lin 31 2.3g 2.6g
wrdata model_front.txt i(vin1) i(vdrain1) i(vin2) i(vdrain2)
quit 0
.endc
.end
