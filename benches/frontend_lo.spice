* The mixer's bench supply and load: the LO buffers' supply and the next stage on each IF output

Vsupply_lo vdd_lo_src 0 {vdd_lo}
Rsupply_lo vdd_lo_src vdd_lo 0.1

* the receiver's channel filter
Cnext_ip if_ip 0 0.5p
Cnext_in if_in 0 0.5p
Cnext_qp if_qp 0 0.5p
Cnext_qn if_qn 0 0.5p
