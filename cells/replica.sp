* replica read column beside column 15: k cells with the read pull-down held on discharge rblr
* once rwlr rises, and the same read path as a real column senses it

* the bit cell with the read pull-down's gate on the array rail instead of q
.subckt replica_cell wwl rwl wbl wblb rbl vdda vss
xpu_q q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xpu_qb qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xax_q wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7
xax_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7
xrd_ax rbl rwl rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.05 pd=0.7 ps=0.66
xrd_pd rn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.05 as=0.06 pd=0.66 ps=0.7
.ends

.subckt replica rwlr pre_b sout vdda vddp vss

* replica cells, k = 2: two stacks in parallel halve the spread of one cell's read current
xcell0 vss rwlr wbl wblb rblr vdda vss replica_cell
xcell1 vss rwlr wbl wblb rblr vdda vss replica_cell

* the other 14 held off, as the unselected cells of a real column
xcell2 vss vss wbl wblb rblr vdda vss bitcell
xcell3 vss vss wbl wblb rblr vdda vss bitcell
xcell4 vss vss wbl wblb rblr vdda vss bitcell
xcell5 vss vss wbl wblb rblr vdda vss bitcell
xcell6 vss vss wbl wblb rblr vdda vss bitcell
xcell7 vss vss wbl wblb rblr vdda vss bitcell
xcell8 vss vss wbl wblb rblr vdda vss bitcell
xcell9 vss vss wbl wblb rblr vdda vss bitcell
xcell10 vss vss wbl wblb rblr vdda vss bitcell
xcell11 vss vss wbl wblb rblr vdda vss bitcell
xcell12 vss vss wbl wblb rblr vdda vss bitcell
xcell13 vss vss wbl wblb rblr vdda vss bitcell
xcell14 vss vss wbl wblb rblr vdda vss bitcell
xcell15 vss vss wbl wblb rblr vdda vss bitcell

* added bitline load, gate capacitance with channel and body on vss: sets the replica's
* delay against a real bitline
xcap vss rblr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector: the real column's read path, so rblr is sensed at the sense trip, then two
* long-channel inverters that drive det across the array; their 0.2 ns at ff is the margin
* over the slowest mismatched sout, which the bitline ratio alone would buy only with
* several times the swing charge on rblr
xread rblr pre_b srep vddp vss readpath
xdet1 srep detb vddp vss inv wn=0.42 wp=0.84 l=0.4
xdet2 detb sout vddp vss inv wn=0.42 wp=0.84 l=0.4

* write driver held with both bitlines high, as in a real column during a read
xwrite vss vss wbl wblb vddp vss writedriver
.ends
