pukora replica column firing testbench

* the driver and loads below, for a configuration that does not list them as cells
.include ../cells/gates.sp

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* precharge, then release
vs_pre s_pre 0 pwl(0 0 2n 0 2.1n {vdd})
xb_pre s_pre vss vss vdrv vdrv pre_b sky130_fd_sc_hd__buf_2

* read enable once the precharge is off, into a copy of the decoder's RWL driver
vs_rd_en s_rd_en 0 pwl(0 0 3n 0 3.1n {vdd})
xb_rd_en s_rd_en vss vss vdrv vdrv rd_en sky130_fd_sc_hd__buf_2
xrn vdd rd_en rwb vdd vss nand2 wn=0.42 wp=0.42
xrd rwb rwlr vdd vss inv wn=0.84 wp=1.68

* rwlr loaded as a row of 16 columns: one 0.42 um read gate each, and the wire
xrwlr_gates rwlr vss gateload w=6.72
crwlr_wire rwlr vss 11.3f

* sout as the detector in the macro: the sae gate and its wire
xdet_load sout vss gateload w=1.68
cdet_wire sout vss 12f

x1 rwlr pre_b sout vdd vdd vss replica

* every latch set, the held-off cells to 1 so that their stacks leak
.ic v(x1.xcell0.q)={vdd} v(x1.xcell0.qb)=0
.ic v(x1.xcell1.q)={vdd} v(x1.xcell1.qb)=0
.ic v(x1.xcell2.q)={vdd} v(x1.xcell2.qb)=0
.ic v(x1.xcell3.q)={vdd} v(x1.xcell3.qb)=0
.ic v(x1.xcell4.q)={vdd} v(x1.xcell4.qb)=0
.ic v(x1.xcell5.q)={vdd} v(x1.xcell5.qb)=0
.ic v(x1.xcell6.q)={vdd} v(x1.xcell6.qb)=0
.ic v(x1.xcell7.q)={vdd} v(x1.xcell7.qb)=0
.ic v(x1.xcell8.q)={vdd} v(x1.xcell8.qb)=0
.ic v(x1.xcell9.q)={vdd} v(x1.xcell9.qb)=0
.ic v(x1.xcell10.q)={vdd} v(x1.xcell10.qb)=0
.ic v(x1.xcell11.q)={vdd} v(x1.xcell11.qb)=0
.ic v(x1.xcell12.q)={vdd} v(x1.xcell12.qb)=0
.ic v(x1.xcell13.q)={vdd} v(x1.xcell13.qb)=0
.ic v(x1.xcell14.q)={vdd} v(x1.xcell14.qb)=0
.ic v(x1.xcell15.q)={vdd} v(x1.xcell15.qb)=0

.csparam half_cs={vdd/2}

.control
option numdgt=7
save v(rwlr) v(sout) v(x1.rblr)
tran 2p 7n

* a failed meas keeps the value set here, and then no figure is printed
let t_rwlr = -1
let t_sout = -1
meas tran t_rwlr when v(rwlr)=$&half_cs rise=1
meas tran t_sout when v(sout)=$&half_cs rise=1
if t_rwlr > 2n & t_sout > t_rwlr
  let replica_ns = (t_sout - t_rwlr) / 1n
  print replica_ns
else
  echo replica_fire: rwlr or sout did not cross half supply after the precharge
end
.endc
.end
