SURLY frontend_compression: a tone at 2.458 GHz swept in level in both gain modes, LO at 2.438 GHz, IF at 20 MHz
.include $ROOT/cells/frontend.spice
.include $ROOT/benches/feed.spice
.include $ROOT/benches/frontend_lo.spice
.include $ROOT/benches/lo_drive.spice
.options klu num_threads=1

* tone of level_dbm available from 50 ohm
.param level_dbm=-60
.param emf_amplitude={sqrt(8*50*1m*pow(10, level_dbm/10))}
Vrf emf 0 dc 0 sin(0 {emf_amplitude} 2.458g)
Rs emf rf_in 50

* sweep = 0 runs only the -10 dBm level in the low-gain mode, for the device peaks at every corner
.param sweep=1
.csparam sweep_on = {sweep}

Xdut rf_in if_ip if_in if_qp if_qn lo_ip lo_in lo_qp lo_qn en gain_lo lp iref vdd vdd_lo 0 frontend

.control
set wr_vecnames
set wr_singlescale
set probes = ( v(emf) v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(vdd) v(vdd_lo) v(en) v(lo_ip) v(lo_in) v(lo_qp) v(lo_qn) )
set probes = ( $probes v(xdut.rf_out) v(xdut.xmixer.xi.tail) v(xdut.xmixer.xq.tail) )
set probes = ( $probes v(xdut.xmixer.gate_ip) v(xdut.xmixer.gate_in) v(xdut.xmixer.gate_qp) v(xdut.xmixer.gate_qn) )
set probes = ( $probes v(xdut.xmixer.xbuf_ip.nand_out) v(xdut.xmixer.xbuf_in.nand_out) v(xdut.xmixer.xbuf_qp.nand_out) v(xdut.xmixer.xbuf_qn.nand_out) )
set probes = ( $probes v(xdut.xmixer.xbuf_ip.nand_mid) v(xdut.xmixer.xbuf_in.nand_mid) v(xdut.xmixer.xbuf_qp.nand_mid) v(xdut.xmixer.xbuf_qn.nand_mid) )

* Each level is an 80 ns run from the operating point: 30 ns for the IF pole, then one IF period that
* surly.post reads. The level lists must match FRONTEND_LEVELS_DBM there.
if $&sweep_on > 0
  alterparam gain_lo=0
  foreach level -60 -45 -40 -37 -35 -33 -31 -28
    alterparam level_dbm=$level
    reset
    save $probes
    tran 10p 80n 0 10p
    wrdata frontend_compression_high_{$level}.txt $probes
    destroy all
  end
  alterparam gain_lo=1
  foreach level -60 -35 -28 -24 -21 -18 -15 -12 -10
    alterparam level_dbm=$level
    reset
    save $probes
    tran 10p 80n 0 10p
    wrdata frontend_compression_low_{$level}.txt $probes
    destroy all
  end
else
  alterparam gain_lo=1
  alterparam level_dbm=-10
  reset
  save $probes
  tran 10p 80n 0 10p
  wrdata frontend_compression_low_-10.txt $probes
end
quit 0
.endc
.end
