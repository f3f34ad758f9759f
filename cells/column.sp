* one bit of every word: 16 cells on shared bitlines, the read path above, the write driver below
* wire loads are estimates for a 3 um cell pitch until the column is drawn

.subckt column wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d wen sout vdda vddp vss

* cells, row 0 nearest the write driver
xcell0 wwl0 rwl0 wbl wblb rbl vdda vss bitcell
xcell1 wwl1 rwl1 wbl wblb rbl vdda vss bitcell
xcell2 wwl2 rwl2 wbl wblb rbl vdda vss bitcell
xcell3 wwl3 rwl3 wbl wblb rbl vdda vss bitcell
xcell4 wwl4 rwl4 wbl wblb rbl vdda vss bitcell
xcell5 wwl5 rwl5 wbl wblb rbl vdda vss bitcell
xcell6 wwl6 rwl6 wbl wblb rbl vdda vss bitcell
xcell7 wwl7 rwl7 wbl wblb rbl vdda vss bitcell
xcell8 wwl8 rwl8 wbl wblb rbl vdda vss bitcell
xcell9 wwl9 rwl9 wbl wblb rbl vdda vss bitcell
xcell10 wwl10 rwl10 wbl wblb rbl vdda vss bitcell
xcell11 wwl11 rwl11 wbl wblb rbl vdda vss bitcell
xcell12 wwl12 rwl12 wbl wblb rbl vdda vss bitcell
xcell13 wwl13 rwl13 wbl wblb rbl vdda vss bitcell
xcell14 wwl14 rwl14 wbl wblb rbl vdda vss bitcell
xcell15 wwl15 rwl15 wbl wblb rbl vdda vss bitcell

xread rbl pre_b sout vddp vss readpath
xwrite d wen wbl wblb vddp vss writedriver

* bitline wire, 60 um of metal 2 at 0.13 fF/um
cw_rbl rbl vss 8f
cw_wbl wbl vss 8f
cw_wblb wblb vss 8f

* wordline wire across one 5 um column at 0.16 fF/um
cw_wwl0 wwl0 vss 0.8f
cw_rwl0 rwl0 vss 0.8f
cw_wwl1 wwl1 vss 0.8f
cw_rwl1 rwl1 vss 0.8f
cw_wwl2 wwl2 vss 0.8f
cw_rwl2 rwl2 vss 0.8f
cw_wwl3 wwl3 vss 0.8f
cw_rwl3 rwl3 vss 0.8f
cw_wwl4 wwl4 vss 0.8f
cw_rwl4 rwl4 vss 0.8f
cw_wwl5 wwl5 vss 0.8f
cw_rwl5 rwl5 vss 0.8f
cw_wwl6 wwl6 vss 0.8f
cw_rwl6 rwl6 vss 0.8f
cw_wwl7 wwl7 vss 0.8f
cw_rwl7 rwl7 vss 0.8f
cw_wwl8 wwl8 vss 0.8f
cw_rwl8 rwl8 vss 0.8f
cw_wwl9 wwl9 vss 0.8f
cw_rwl9 rwl9 vss 0.8f
cw_wwl10 wwl10 vss 0.8f
cw_rwl10 rwl10 vss 0.8f
cw_wwl11 wwl11 vss 0.8f
cw_rwl11 rwl11 vss 0.8f
cw_wwl12 wwl12 vss 0.8f
cw_rwl12 rwl12 vss 0.8f
cw_wwl13 wwl13 vss 0.8f
cw_rwl13 rwl13 vss 0.8f
cw_wwl14 wwl14 vss 0.8f
cw_rwl14 rwl14 vss 0.8f
cw_wwl15 wwl15 vss 0.8f
cw_rwl15 rwl15 vss 0.8f
.ends
