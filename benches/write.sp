pukora bitcell write time testbench

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* idle wordlines low, precharge off
vs_lo s_lo 0 0
xb_lo s_lo vss vss vdrv vdrv lo sky130_fd_sc_hd__buf_2
vs_hi s_hi 0 {vdd}
xb_hi s_hi vss vss vdrv vdrv pre_b sky130_fd_sc_hd__buf_2

* data and write enable
vs_d s_d 0 pwl(0 0 2n 0 2.1n {vdd} 11n {vdd} 11.1n 0)
xb_d s_d vss vss vdrv vdrv d sky130_fd_sc_hd__buf_2
vs_wen s_wen 0 pwl(0 0 2n 0 2.1n {vdd} 20n {vdd} 20.1n 0)
xb_wen s_wen vss vss vdrv vdrv wen sky130_fd_sc_hd__buf_2

* wordline driver, sized as in the decoder
vs_wwb s_wwb 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 9n 0 9.1n {vdd} 13n {vdd} 13.1n 0 18n 0 18.1n {vdd})
xb_wwb s_wwb vss vss vdrv vdrv wwb0 sky130_fd_sc_hd__buf_2
xwd wwb0 wwl0 vdd vss inv wn=1.0 wp=2.0

* the 15 other columns on the same wordline, and its wire
xload wwl0 vss gateload w=12.6
cw_wwl0 wwl0 vss 12f

x1 wwl0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ pre_b d wen sout vdd vdd vss column

* cell under test holds 0, the rest of the column 0 as well
.ic v(x1.xcell0.q)=0 v(x1.xcell0.qb)={vdd}
.ic v(x1.xcell1.q)=0 v(x1.xcell1.qb)={vdd}
.ic v(x1.xcell2.q)=0 v(x1.xcell2.qb)={vdd}
.ic v(x1.xcell3.q)=0 v(x1.xcell3.qb)={vdd}
.ic v(x1.xcell4.q)=0 v(x1.xcell4.qb)={vdd}
.ic v(x1.xcell5.q)=0 v(x1.xcell5.qb)={vdd}
.ic v(x1.xcell6.q)=0 v(x1.xcell6.qb)={vdd}
.ic v(x1.xcell7.q)=0 v(x1.xcell7.qb)={vdd}
.ic v(x1.xcell8.q)=0 v(x1.xcell8.qb)={vdd}
.ic v(x1.xcell9.q)=0 v(x1.xcell9.qb)={vdd}
.ic v(x1.xcell10.q)=0 v(x1.xcell10.qb)={vdd}
.ic v(x1.xcell11.q)=0 v(x1.xcell11.qb)={vdd}
.ic v(x1.xcell12.q)=0 v(x1.xcell12.qb)={vdd}
.ic v(x1.xcell13.q)=0 v(x1.xcell13.qb)={vdd}
.ic v(x1.xcell14.q)=0 v(x1.xcell14.qb)={vdd}
.ic v(x1.xcell15.q)=0 v(x1.xcell15.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wwl0) v(x1.xcell0.q) v(x1.xcell0.qb)
tran 10p 22n
wrdata write.txt v(wwl0) v(x1.xcell0.q) v(x1.xcell0.qb)
.endc
.end
