SURLY band: gain, input match and noise figure over 2.40 to 2.48 GHz
.include $ROOT/cells/lna.spice
.options sparse num_threads=1

* supply and enable through real source impedances
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.1
Ven en_src 0 {vdd}
Ren en_src en 1k

* bench reference, 100 uA with its source's output impedance
Iref 0 iref_src 100u
Rref_out iref_src 0 10meg
Rref iref_src iref 10

* 50 ohm source at 290 K: noiseless here, 4kT0Rs is added in Python
Vrf emf 0 dc 0 ac 1
Rs emf rf_pin 50 noisy=0
Vin_sense rf_pin rf_in 0

Xdut rf_in rf_out en iref vdd 0 lna

* mixer gate, the next stage
Xmixer mixer_drain rf_out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=24 ad=6.96 as=7.25 pd=60 ps=62
Vmixer mixer_drain 0 0.9

.control
set wr_vecnames
set wr_singlescale
op
if abs(i(vsupply)) < 1m
  echo "band: operating point failed, supply current $&i(vsupply)"
  quit 1
end
let supply_ma = -1000*i(vsupply)
echo "supply_ma = $&supply_ma"
ac lin 17 2.40g 2.48g
wrdata band_ac.txt v(rf_out) v(rf_in) i(vin_sense)
noise v(rf_out) vrf lin 17 2.40g 2.48g
setplot noise1
wrdata band_noise.txt onoise_spectrum
quit 0
.endc
.end
