* Bench reference: pfet_01v8 mirror on its own supply, off while en is low
* The bench sinks the set current from node set; the output copies it into the iref pin.
* set current that gives 100 uA into the pin at its nominal voltage
.param iref_set=101.8u

.subckt iref_source out set en vref

* L = 1 um keeps the output flat down to 0.35 V across it
Xdiode set set vref vref sky130_fd_pr__pfet_01v8 L=1 W=80 nf=40 ad=20 as=20.16 pd=100 ps=104.16
Xout out set vref vref sky130_fd_pr__pfet_01v8 L=1 W=80 nf=40 ad=20 as=20.16 pd=100 ps=104.16

* gate pull-up, so the output is off in power-down
Xoff set en vref vref sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends iref_source
