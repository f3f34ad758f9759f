pukora bitcell write time testbench

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* idle wordlines low
vs_lo s_lo 0 0
xb_lo s_lo vss vss vdrv vdrv lo sky130_fd_sc_hd__buf_2
vs_hi s_hi 0 {vdd}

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
xwl_load wwl0 vss gateload w=12.6
cw_wwl0 wwl0 vss 12f

* cell under test next to the write driver, 15 more cells on the bitlines
x1 wwl0 lo wbl wblb rbl vdd vss bitcell
xload1 lo lo wbl wblb rbl vdd vss bitcell
xload2 lo lo wbl wblb rbl vdd vss bitcell
xload3 lo lo wbl wblb rbl vdd vss bitcell
xload4 lo lo wbl wblb rbl vdd vss bitcell
xload5 lo lo wbl wblb rbl vdd vss bitcell
xload6 lo lo wbl wblb rbl vdd vss bitcell
xload7 lo lo wbl wblb rbl vdd vss bitcell
xload8 lo lo wbl wblb rbl vdd vss bitcell
xload9 lo lo wbl wblb rbl vdd vss bitcell
xload10 lo lo wbl wblb rbl vdd vss bitcell
xload11 lo lo wbl wblb rbl vdd vss bitcell
xload12 lo lo wbl wblb rbl vdd vss bitcell
xload13 lo lo wbl wblb rbl vdd vss bitcell
xload14 lo lo wbl wblb rbl vdd vss bitcell
xload15 lo lo wbl wblb rbl vdd vss bitcell
xwrite d wen wbl wblb vdd vss writedriver

* bitline wire as in the column
cw_wbl wbl vss 8f
cw_wblb wblb vss 8f

* read bitline held high
xb_rbl s_hi vss vss vdrv vdrv rbl sky130_fd_sc_hd__buf_2

* cell under test holds 0, the others 0 as well
.ic v(x1.q)=0 v(x1.qb)={vdd}
.ic v(xload1.q)=0 v(xload1.qb)={vdd}
.ic v(xload2.q)=0 v(xload2.qb)={vdd}
.ic v(xload3.q)=0 v(xload3.qb)={vdd}
.ic v(xload4.q)=0 v(xload4.qb)={vdd}
.ic v(xload5.q)=0 v(xload5.qb)={vdd}
.ic v(xload6.q)=0 v(xload6.qb)={vdd}
.ic v(xload7.q)=0 v(xload7.qb)={vdd}
.ic v(xload8.q)=0 v(xload8.qb)={vdd}
.ic v(xload9.q)=0 v(xload9.qb)={vdd}
.ic v(xload10.q)=0 v(xload10.qb)={vdd}
.ic v(xload11.q)=0 v(xload11.qb)={vdd}
.ic v(xload12.q)=0 v(xload12.qb)={vdd}
.ic v(xload13.q)=0 v(xload13.qb)={vdd}
.ic v(xload14.q)=0 v(xload14.qb)={vdd}
.ic v(xload15.q)=0 v(xload15.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(wwl0) v(x1.q) v(x1.qb)
tran 10p 22n
wrdata write.txt v(wwl0) v(x1.q) v(x1.qb)
.endc
.end
