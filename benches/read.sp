pukora read port testbench

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* idle wordlines, data and write enable low
vs_lo s_lo 0 0
xb_lo s_lo vss vss vdrv vdrv lo sky130_fd_sc_hd__buf_2

* precharge, then release
vs_pre s_pre 0 pwl(0 0 3n 0 3.1n {vdd})
xb_pre s_pre vss vss vdrv vdrv pre_b sky130_fd_sc_hd__buf_2

* read enable, and a row's read driver from it as in the decoder
* rd_en is held 0.4 ns past the 26 ns cycle so that rwl0 at half supply is high a whole cycle at every corner
vs_rd_en s_rd_en 0 pwl(0 0 4n 0 4.1n {vdd} 30.5n {vdd} 30.6n 0)
xb_rd_en s_rd_en vss vss vdrv vdrv rd_en sky130_fd_sc_hd__buf_2
xrn vdd rd_en rwb0 vdd vss nand2 wn=0.42 wp=0.42
xrd rwb0 rwl0 vdd vss inv wn=0.84 wp=1.68

* the other 15 columns on rwl0: one 0.42 um read gate each, and 66 um of wire (4.4 um columns at 0.16 fF/um)
xrwl_gates rwl0 vss gateload w=6.3 l=0.15
crwl_wire rwl0 vss 10.6f

* replica column on its own copy of the driver, rwlr loaded as a row of 16 columns as in the macro
xrnr vdd rd_en rwbr vdd vss nand2 wn=0.42 wp=0.42
xrdr rwbr rwlr vdd vss inv wn=0.84 wp=1.68
xrwlr_gates rwlr vss gateload w=6.72
crwlr_wire rwlr vss 11.3f
xrep rwlr pre_b det vdd vdd vss replica

* sense outputs loaded as in the macro: sout by an output latch's input and 3 fF, det by the sae gate and its wire
xsout_load sout vss gateload w=1.26
csout_wire sout vss 3f
xdet_load det vss gateload w=1.68
cdet_wire det vss 12f

x1 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ rwl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pre_b lo lo sout vdd vdd vss column

* rbl forcing for the trip sweep
* the force source sits at vdd while the resistor is open, to avoid adding its 2 pA to the cell leakage
vforce_rbl force_rbl 0 {vdd}
rforce_rbl force_rbl x1.rbl 1e12

* stored data, set by selected
* in the read cell 0 holds 1 and the other 15 hold 0, because those stacks leak least and so help the discharge least
* in the hold cell 0 holds 0 and the other 15 hold 1 and leak against the keeper
.param selected=1
.ic v(x1.xcell0.q)={selected*vdd} v(x1.xcell0.qb)={(1-selected)*vdd}
.ic v(x1.xcell1.q)={(1-selected)*vdd} v(x1.xcell1.qb)={selected*vdd}
.ic v(x1.xcell2.q)={(1-selected)*vdd} v(x1.xcell2.qb)={selected*vdd}
.ic v(x1.xcell3.q)={(1-selected)*vdd} v(x1.xcell3.qb)={selected*vdd}
.ic v(x1.xcell4.q)={(1-selected)*vdd} v(x1.xcell4.qb)={selected*vdd}
.ic v(x1.xcell5.q)={(1-selected)*vdd} v(x1.xcell5.qb)={selected*vdd}
.ic v(x1.xcell6.q)={(1-selected)*vdd} v(x1.xcell6.qb)={selected*vdd}
.ic v(x1.xcell7.q)={(1-selected)*vdd} v(x1.xcell7.qb)={selected*vdd}
.ic v(x1.xcell8.q)={(1-selected)*vdd} v(x1.xcell8.qb)={selected*vdd}
.ic v(x1.xcell9.q)={(1-selected)*vdd} v(x1.xcell9.qb)={selected*vdd}
.ic v(x1.xcell10.q)={(1-selected)*vdd} v(x1.xcell10.qb)={selected*vdd}
.ic v(x1.xcell11.q)={(1-selected)*vdd} v(x1.xcell11.qb)={selected*vdd}
.ic v(x1.xcell12.q)={(1-selected)*vdd} v(x1.xcell12.qb)={selected*vdd}
.ic v(x1.xcell13.q)={(1-selected)*vdd} v(x1.xcell13.qb)={selected*vdd}
.ic v(x1.xcell14.q)={(1-selected)*vdd} v(x1.xcell14.qb)={selected*vdd}
.ic v(x1.xcell15.q)={(1-selected)*vdd} v(x1.xcell15.qb)={selected*vdd}

* replica cells
.ic v(xrep.xcell0.q)=0 v(xrep.xcell0.qb)={vdd}
.ic v(xrep.xcell1.q)=0 v(xrep.xcell1.qb)={vdd}
.ic v(xrep.xcell2.q)=0 v(xrep.xcell2.qb)={vdd}
.ic v(xrep.xcell3.q)=0 v(xrep.xcell3.qb)={vdd}
.ic v(xrep.xcell4.q)=0 v(xrep.xcell4.qb)={vdd}
.ic v(xrep.xcell5.q)=0 v(xrep.xcell5.qb)={vdd}
.ic v(xrep.xcell6.q)=0 v(xrep.xcell6.qb)={vdd}
.ic v(xrep.xcell7.q)=0 v(xrep.xcell7.qb)={vdd}
.ic v(xrep.xcell8.q)=0 v(xrep.xcell8.qb)={vdd}
.ic v(xrep.xcell9.q)=0 v(xrep.xcell9.qb)={vdd}
.ic v(xrep.xcell10.q)=0 v(xrep.xcell10.qb)={vdd}
.ic v(xrep.xcell11.q)=0 v(xrep.xcell11.qb)={vdd}
.ic v(xrep.xcell12.q)=0 v(xrep.xcell12.qb)={vdd}
.ic v(xrep.xcell13.q)=0 v(xrep.xcell13.qb)={vdd}
.ic v(xrep.xcell14.q)=0 v(xrep.xcell14.qb)={vdd}
.ic v(xrep.xcell15.q)=0 v(xrep.xcell15.qb)={vdd}

* device bypass: 23 % less CPU time at ss with every figure within 0.15 %, in a paired run of three samples
.option bypass=1

.csparam vdd_cs={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* discharging read
save v(rwl0) v(x1.rbl) v(sout) v(det)
tran 10p 12n
wrdata read_fall.txt v(rwl0) v(x1.rbl) v(sout) v(det)

* leaking hold for a whole cycle
* reset rebuilds the circuit with the new data and keeps the sample's mismatch
* the droop is slow, and a 50 ps step moves its margin by about 1 mV
alterparam selected=0
reset
save v(rwl0) v(x1.rbl)
tran 50p 32n
wrdata read_hold.txt v(rwl0) v(x1.rbl)

* trip of the same sense inverter
* pre_b is back at its low start value in the sweep, which the 1 mohm force overrides
* dc calls its scale v-sweep, so the forced node is made the scale to name the column
alter rforce_rbl = 1m
save v(force_rbl) v(sout)
dc vforce_rbl 0 $&vdd_cs 2m
let vforce_rbl = v(force_rbl)
setscale vforce_rbl
wrdata read_trip.txt v(sout)
.endc
.end
