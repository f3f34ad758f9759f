* 8t cell: storage latch, write pair on wbl/wblb, read stack from rbl to vss
* q = 1 turns the read stack on, so a stored 1 discharges rbl

.subckt bitcell wwl rwl wbl wblb rbl vdda vss

* storage inverters, minimum size: hold needs no ratio and the cell stays small
xpu_q q qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xpu_qb qb q vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42
xpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.7 ps=1.42

* write pair, as wide as the pull-ups so the low bitline overpowers a pull-up by about 3 to 1
xax_q wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7
xax_qb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.06 pd=0.7 ps=0.7

* read stack, minimum width: 60 uA at ss, 1.62 V, 0 C against 6 pA of leakage at ff, 70 C
xrd_ax rbl rwl rn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.05 pd=0.7 ps=0.66
xrd_pd rn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.05 as=0.06 pd=0.66 ps=0.7

.ends
