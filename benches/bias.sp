SURLY bias: operating point with the bench reference, pin headroom and saturation of M1 and the mirror
.include $ROOT/cells/lna.spice
.include $ROOT/benches/enabled.spice
.options sparse num_threads=1

Rs rf_in 0 50
Xdut rf_in rf_out en gain_lo lp iref vdd 0 lna

* one finger of M1, M3 and M3b, driven at their devices' terminal voltages after the first operating point
Vm1_gate m1_gate 0 0
Vm1_drain m1_drain 0 0
Vm1_source m1_source 0 0
Xm1_finger m1_drain m1_gate m1_source 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.5 as=0.5 pd=5 ps=5
Vm3_gate m3_gate 0 0
Vm3_drain m3_drain 0 0
Xm3_finger m3_drain m3_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.5 as=0.5 pd=5 ps=5
Vm3b_drain m3b_drain 0 0
Xm3b_finger m3b_drain m3_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.5 as=0.5 pd=5 ps=5

.control
op
if abs(i(vsupply)) < 1m
  echo "bias: operating point failed, supply current $&i(vsupply)"
  quit 1
end
alter vm1_gate dc = $&v(xdut.xmacro.xcore_g)
alter vm1_drain dc = $&v(xdut.xmacro.xcore_x)
alter vm1_source dc = $&v(xdut.src)
alter vm3_gate dc = $&v(xdut.xmacro.xcore_vb)
alter vm3_drain dc = $&v(xdut.xmacro.xcore_y)
alter vm3b_drain dc = $&v(xdut.xmacro.xcore_yb)

* the macro's operating point is unchanged by the finger copies
op
let x = v(xdut.xmacro.xcore_x)
let y = v(xdut.xmacro.xcore_y)
let m1_sat_mv = 1000*(x - v(xdut.src) - @m.xm1_finger.msky130_fd_pr__nfet_01v8[vdsat])
let m3_sat_mv = 1000*(y - @m.xm3_finger.msky130_fd_pr__nfet_01v8[vdsat])
let m3b_sat_mv = 1000*(v(xdut.xmacro.xcore_yb) - @m.xm3b_finger.msky130_fd_pr__nfet_01v8[vdsat])

* with lp high M3b mirrors too, and the row takes the smaller margin of the two
let lp_on = 0
if v(xdut.xmacro.xcore_lp_on) > 0.5*v(vdd)
  let lp_on = 1
  if m3b_sat_mv < m3_sat_mv
    let m3_sat_mv = m3b_sat_mv
  end
end
let headroom_mv = 1000*(v(vdd) - v(iref))
let iref_ua = 1e6*i(vpin)
let supply_ma = -1000*i(vsupply)
let pin_v = v(iref)
let vb_v = v(xdut.xmacro.xcore_vb)
echo "headroom_mv = $&headroom_mv"
echo "m1_sat_mv = $&m1_sat_mv"
echo "m3_sat_mv = $&m3_sat_mv"
echo "iref_ua = $&iref_ua"
echo "supply_ma = $&supply_ma"
echo "pin_v = $&pin_v"
echo "vb_v = $&vb_v"
echo "m1_drain_v = $&x"
echo "m3_drain_v = $&y"
echo "m3b_sat_mv = $&m3b_sat_mv"
echo "lp_on = $&lp_on"
quit 0
.endc
.end
