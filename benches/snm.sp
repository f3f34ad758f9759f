pukora bitcell hold static noise margin testbench

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0

* hold bias, wordlines low and bitlines high
vs_wl s_wl 0 0
xb_wwl s_wl vss vss vdrv vdrv wwl sky130_fd_sc_hd__buf_2
xb_rwl s_wl vss vss vdrv vdrv rwl sky130_fd_sc_hd__buf_2
vs_bl s_bl 0 {vdd}
xb_wbl s_bl vss vss vdrv vdrv wbl sky130_fd_sc_hd__buf_2
xb_wblb s_bl vss vss vdrv vdrv wblb sky130_fd_sc_hd__buf_2
xb_rbl s_bl vss vss vdrv vdrv rbl sky130_fd_sc_hd__buf_2

x1 wwl rwl wbl wblb rbl vdd vss bitcell

* storage node forcing
* the idle force is parked at 1 Tohm, and both sweeps use this one instance so that its mismatch is kept
vforce_q force_q 0 0
rforce_q force_q x1.q 1m
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb 1e12

.csparam vdd_cs={vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* dc calls its scale v-sweep, so the forced node is made the scale to name the column
dc vforce_q 0 $&vdd_cs 5m
let vforce_q = v(force_q)
setscale vforce_q
wrdata snm_q.txt v(x1.qb)

alter rforce_q = 1e12
alter rforce_qb = 1m
dc vforce_qb 0 $&vdd_cs 5m
let vforce_qb = v(force_qb)
setscale vforce_qb
wrdata snm_qb.txt v(x1.q)
.endc
.end
