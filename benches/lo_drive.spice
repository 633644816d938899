* Bench LO: four square waves from pulse sources through two bench inverters each, on their own supply
* The port rises at its phase of the LO period and stays high for its duty of it. The quadrature error
* delays the Q pair, the duty error lengthens lo_ip's and lo_qp's high time and shortens their complements'.
* Two equal inverters in series keep the source's duty at every corner, as one inverter's skew would not.
.param f_lo=2.438g lo_edge=50p duty_error=0 quad_error_deg=0
* lo_hold = 1 holds lo_ip and lo_qp high and their complements low
.param lo_hold=0
.param lo_period={1/f_lo}

.subckt lo_driver in out vdrive
Xp1 mid in vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
Xn1 mid in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xp2 out mid vdrive vdrive sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Xn2 out mid 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends lo_driver

Vlo_drive vlo_drive 0 {vdd}
Vlo_ip_src lo_ip_src 0 pulse({lo_hold > 0.5 ? vdd : 0} {vdd} {lo_hold > 0.5 ? 1 : 0.25*lo_period} {lo_edge} {lo_edge} {(0.5+duty_error)*lo_period-lo_edge} {lo_period})
Vlo_in_src lo_in_src 0 pulse(0 {vdd} {lo_hold > 0.5 ? 1 : (0.75+duty_error)*lo_period} {lo_edge} {lo_edge} {(0.5-duty_error)*lo_period-lo_edge} {lo_period})
Vlo_qp_src lo_qp_src 0 pulse({lo_hold > 0.5 ? vdd : 0} {vdd} {lo_hold > 0.5 ? 1 : (0.5+quad_error_deg/360)*lo_period} {lo_edge} {lo_edge} {(0.5+duty_error)*lo_period-lo_edge} {lo_period})
Vlo_qn_src lo_qn_src 0 pulse(0 {vdd} {lo_hold > 0.5 ? 1 : (1+duty_error+quad_error_deg/360)*lo_period} {lo_edge} {lo_edge} {(0.5-duty_error)*lo_period-lo_edge} {lo_period})
Xlo_ip lo_ip_src lo_ip vlo_drive lo_driver
Xlo_in lo_in_src lo_in vlo_drive lo_driver
Xlo_qp lo_qp_src lo_qp vlo_drive lo_driver
Xlo_qn lo_qn_src lo_qn vlo_drive lo_driver
