* power switches: periphery rail vddp from vdd, array rail vdda from vdd awake and from vret in sleep
* the array switches change over break-before-make so vdd never drives vret

.subckt header sleep vdd vret vdda vddp vss

* sleep buffer on the always-on rail
xsb sleep sb vdd vss inv wn=0.42 wp=0.84
xs sb s vdd vss inv wn=2.0 wp=4.0

* periphery switch, 60 um: the precharge of 16 discharged bitlines droops vddp by 61 mV at ss
xsw_p vddp s vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12 ad=1.45 as=1.45 pd=10.6 ps=10.6

* array switches; the vret switch sits in a well on vdda, the highest rail it sees in either mode
* vdd switch, 2 um: off in sleep, so its leakage from vdd is part of the standby current
xsw_a vdda gvdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vret switch, 4 um: on in sleep, where it only carries the array's leakage; twice the vdd
* switch so that vdda, with its decoupling below, settles on vret within 5 mV in a sleep of
* four cycles at ss
xsw_r vdda gret vret vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* array rail decoupling, gate capacitance with channel and body on vss: 0.95 pF awake and 0.91 pF
* at 0.95 V over the corners; with the cells and wiring alone the rail sagged by 126 mV at ff as
* a write flipped a row of 16 cells, and by 81 mV with 1 pF
* fingers of 3 um length keep the channel's time constant (L squared over 12 mobility overdrive)
* near 0.03 ns at ss, against 0.27 ns for a write to flip a row; the kit's model is quasi-static,
* so the benches see an ideal capacitor whatever the length
xdc_a vss vdda vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 m=8 ad=1.45 as=1.45 pd=10.6 ps=10.6

* break-before-make: each gate waits for the other switch's gate, delayed by two stages
xnv sb gret_d gvdd vdd vss nand2 wn=0.42 wp=0.42
xdv1 gvdd gvdd_b vdd vss inv wn=0.42 wp=0.84
xdv2 gvdd_b gvdd_d vdd vss inv wn=0.42 wp=0.84
xnr s gvdd_d gret vdd vss nand2 wn=0.42 wp=0.42
xdr1 gret gret_b vdd vss inv wn=0.42 wp=0.84
xdr2 gret_b gret_d vdd vss inv wn=0.42 wp=0.84
.ends
