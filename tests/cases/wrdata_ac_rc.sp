* Generates wrdata_ac_rc.txt (run here: ngspice -b wrdata_ac_rc.sp), an RC low-pass with its corner at 1 kHz
.options num_threads=1
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 159.1549431n
.control
set wr_vecnames
set wr_singlescale
ac dec 5 10 100k
wrdata wrdata_ac_rc.txt v(out) v(in)
.endc
.end
