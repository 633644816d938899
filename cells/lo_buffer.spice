* LO buffer: NAND of en and the LO, then the inverter that drives one switch gate
.subckt lo_buffer lo en gate vdd_lo vss

* NAND of lo and en
XPa nand_out lo vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 L=0.18 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ sets the falling delay, matched to the rising one
XPe nand_out en vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds nand_out high in power-down only
XNa nand_out lo nand_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=2 ad=0.2175 as=0.435 pd=2.08 ps=4.16 $ small drain on nand_out
XNe nand_mid en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ static gate, so width costs no switching power

* estimated wire loads
Cw_lo lo vss 10f
Cw_en en vss 10f
Cw_nand nand_out vss 10f
Cw_mid nand_mid vss 10f

* switch gate driver
* The edges are about 90 ps at tt into the 12 um switch and its 30 fF line, not 60 ps: the line alone takes
* about 0.3 mW, and faster edges would take the front end past its 13 mW.
XPi gate nand_out vdd_lo vdd_lo sky130_fd_pr__pfet_01v8 L=0.18 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ rise matched to fall
XNi gate nand_out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends lo_buffer
