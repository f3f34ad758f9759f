* input latches, output latches and output drivers
* pins reach only transistor gates, so a pin driven high in sleep cannot forward-bias a junction into the collapsed vddp

* transparent while open is high
* the input gate's pull-up at minimum width: it only has to pass the pin within the low phase,
* and 22 of them load the latch clocks on every cycle
.subckt io_inlatch pin open openb q vddp vss
xin pin open openb s vddp vss tinv wn=0.42 wp=0.42
xq s q vddp vss inv wn=0.42 wp=0.84
xfb q openb open s vddp vss tinv wn=0.42 wp=0.42
.ends

* as io_inlatch, with q and the stored node cleared while ready is low
.subckt io_clrlatch pin open openb readyb q vddp vss
xin pin open openb s vddp vss tinv wn=0.42 wp=0.42
xq readyb s q vddp vss nor2 wn=0.42 wp=0.84
xfb q openb open s vddp vss tinv wn=0.42 wp=0.42
.ends

* output latch and driver for a kit inverter input and 5 fF of wire, dout clamped low in sleep
* the latch gate and the driver at minimum size: the replica opens the latch about 2.3 ns sooner
* than the delay chain did, which leaves room for their slower edges, and 16 of each switch on a read
.subckt io_outlatch sout olat olatb slp dout vddp vss
xin sout olat olatb s vddp vss tinv wn=0.42 wp=0.42
xn s n vddp vss inv wn=0.42 wp=0.84
xfb n olatb olat s vddp vss tinv wn=0.42 wp=0.42
xdrv s dout vddp vss inv wn=0.42 wp=0.84
xcl dout slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt io addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 en we lat_open olat sleep ready a0 a1 a2 a3 en_l we_l d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vddp vss

* latch clocks, 22 input latches and 16 output latches
* openb at half the first release's driver, since the latch gates it drives are smaller
xlob lat_open openb vddp vss inv wn=1.0 wp=2.0
xolb olat olatb vddp vss inv wn=1.0 wp=2.0
xrdb ready readyb vddp vss inv wn=0.42 wp=0.84
cw_open lat_open vss 15f
cw_openb openb vss 15f
cw_olat olat vss 10f
cw_olatb olatb vss 10f

* sleep for the dout clamps, on the always-on rail
xslb sleep slpb vdd vss inv wn=0.42 wp=0.84
xsl slpb slp vdd vss inv wn=0.84 wp=1.68

* inputs
xla0 addr0 lat_open openb a0 vddp vss io_inlatch
xla1 addr1 lat_open openb a1 vddp vss io_inlatch
xla2 addr2 lat_open openb a2 vddp vss io_inlatch
xla3 addr3 lat_open openb a3 vddp vss io_inlatch
xld0 din0 lat_open openb d0 vddp vss io_inlatch
xld1 din1 lat_open openb d1 vddp vss io_inlatch
xld2 din2 lat_open openb d2 vddp vss io_inlatch
xld3 din3 lat_open openb d3 vddp vss io_inlatch
xld4 din4 lat_open openb d4 vddp vss io_inlatch
xld5 din5 lat_open openb d5 vddp vss io_inlatch
xld6 din6 lat_open openb d6 vddp vss io_inlatch
xld7 din7 lat_open openb d7 vddp vss io_inlatch
xld8 din8 lat_open openb d8 vddp vss io_inlatch
xld9 din9 lat_open openb d9 vddp vss io_inlatch
xld10 din10 lat_open openb d10 vddp vss io_inlatch
xld11 din11 lat_open openb d11 vddp vss io_inlatch
xld12 din12 lat_open openb d12 vddp vss io_inlatch
xld13 din13 lat_open openb d13 vddp vss io_inlatch
xld14 din14 lat_open openb d14 vddp vss io_inlatch
xld15 din15 lat_open openb d15 vddp vss io_inlatch
xlen en lat_open openb readyb en_l vddp vss io_clrlatch
xlwe we lat_open openb readyb we_l vddp vss io_clrlatch

* outputs
xlo0 sout0 olat olatb slp dout0 vddp vss io_outlatch
xlo1 sout1 olat olatb slp dout1 vddp vss io_outlatch
xlo2 sout2 olat olatb slp dout2 vddp vss io_outlatch
xlo3 sout3 olat olatb slp dout3 vddp vss io_outlatch
xlo4 sout4 olat olatb slp dout4 vddp vss io_outlatch
xlo5 sout5 olat olatb slp dout5 vddp vss io_outlatch
xlo6 sout6 olat olatb slp dout6 vddp vss io_outlatch
xlo7 sout7 olat olatb slp dout7 vddp vss io_outlatch
xlo8 sout8 olat olatb slp dout8 vddp vss io_outlatch
xlo9 sout9 olat olatb slp dout9 vddp vss io_outlatch
xlo10 sout10 olat olatb slp dout10 vddp vss io_outlatch
xlo11 sout11 olat olatb slp dout11 vddp vss io_outlatch
xlo12 sout12 olat olatb slp dout12 vddp vss io_outlatch
xlo13 sout13 olat olatb slp dout13 vddp vss io_outlatch
xlo14 sout14 olat olatb slp dout14 vddp vss io_outlatch
xlo15 sout15 olat olatb slp dout15 vddp vss io_outlatch
.ends
