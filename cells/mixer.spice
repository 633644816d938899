* Quadrature mixer: I and Q cores on rf_out, each switch gate from its own LO buffer on vdd_lo
.include mixer_core.spice
.include lo_buffer.spice

.subckt mixer rf_out lo_ip lo_in lo_qp lo_qn en if_ip if_in if_qp if_qn vdd vdd_lo vss
Xbuf_ip lo_ip en gate_ip vdd_lo vss lo_buffer
Xbuf_in lo_in en gate_in vdd_lo vss lo_buffer
Xbuf_qp lo_qp en gate_qp vdd_lo vss lo_buffer
Xbuf_qn lo_qn en gate_qn vdd_lo vss lo_buffer

Xi rf_out gate_ip gate_in if_ip if_in vdd vss mixer_core
Xq rf_out gate_qp gate_qn if_qp if_qn vdd vss mixer_core
.ends mixer
