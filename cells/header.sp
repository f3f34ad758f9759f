* power switches: periphery rail vddp from vdd, array rail vdda from vdd awake and from vret in sleep
* the array switches change over break-before-make so vdd never drives vret

.subckt header sleep vdd vret vdda vddp vss

* sleep buffer on the always-on rail
xsb sleep sb vdd vss inv wn=0.42 wp=0.84
xs sb s vdd vss inv wn=2.0 wp=4.0

* periphery switch, 60 um: the precharge of 16 discharged bitlines droops vddp by 61 mV at ss
xsw_p vddp s vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.6 ps=10.6

* array switches; the vret switch sits in a well on vdda, the highest rail it sees in either mode
xsw_a vdda gvdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_r vdda gret vret vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* break-before-make: each gate waits for the other switch's gate, delayed by two stages
xnv sb gret_d gvdd vdd vss nand2 wn=0.42 wp=0.42
xdv1 gvdd gvdd_b vdd vss inv wn=0.42 wp=0.84
xdv2 gvdd_b gvdd_d vdd vss inv wn=0.42 wp=0.84
xnr s gvdd_d gret vdd vss nand2 wn=0.42 wp=0.42
xdr1 gret gret_b vdd vss inv wn=0.42 wp=0.84
xdr2 gret_b gret_d vdd vss inv wn=0.42 wp=0.84
.ends
