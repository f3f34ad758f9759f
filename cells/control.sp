* clock gating, ready detector, enables, clkd timing chain and the sae gate

.subckt control clk en_l we_l sleep ready rd_en wr_en wen pre_b lat_open olat det vdd vddp vss

* clock gate on the always-on rail
* clk meets this gate first, so a clock left running in sleep moves no other node
xcg sleep clk clkb_g vdd vss nor2 wn=0.42 wp=1.68
xck clkb_g clki vddp vss inv wn=1.0 wp=2.0

* vddp good: a long-channel inverter with a wide pull-up, tripping at 0.37 to 0.47 vdd over the
* corners; vddp is at full well before the rising edge after the one that sets ready
* sleepb opens the pull-down only when awake, so vddp floating up to its leakage balance in
* a long sleep draws no current through the detector; the wide series device keeps the trip
xslb sleep sleepb vdd vss inv wn=0.42 wp=0.84
xvs_p vgb vddp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xvs_s vgb sleepb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvs_n vgb vddp vs_x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.42 ps=0.71
xvs_e vs_x sleepb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.24 as=0.49 pd=1.97 ps=3.94
xvg vgb vg vdd vss inv wn=0.42 wp=0.84
xrst sleepb vg rst vdd vss nand2 wn=0.42 wp=0.42

* ready flop clock, held low in sleep
* the master stays shut through the sleep and the wake, whatever clk does, so it can take vg
* only in a high phase of clk after sleep has fallen; a clock gated high would leave it open
* to a vg still up after a short sleep, and ready would rise without an edge of clk
* clk sits at the output, so a clock running in sleep moves no node that vdd must charge
xrc sleepb clk rckb vdd vss nand2 wn=0.42 wp=0.42
xrci rckb rck vdd vss inv wn=0.42 wp=0.42

* ready flop, takes vg at the falling edge of clk; rst clears master and slave
xm1 vg rck rckb mb vdd vss tinv
xm2 rst mb m vdd vss nor2 wn=0.42 wp=0.84
xm3 m rckb rck mb vdd vss tinv wn=0.42 wp=0.42
xs1 m rckb rck sb vdd vss tinv
xs2 rst sb rdy vdd vss nor2 wn=0.42 wp=0.84
xs3 rdy rck rckb sb vdd vss tinv wn=0.42 wp=0.42
xrb1 rdy rdyb vdd vss inv wn=0.42 wp=0.84
xrb2 rdyb ready vdd vss inv wn=0.84 wp=1.68

* read and write qualifiers, settled in the low phase
xweb we_l web vddp vss inv wn=0.42 wp=0.84
xrq en_l web ready rqb vddp vss nand3
xrqi rqb rq vddp vss inv wn=0.42 wp=0.84
xwq en_l we_l ready wqb vddp vss nand3
xwqi wqb wq vddp vss inv wn=0.42 wp=0.84
xwen wqb wen vddp vss inv wn=1.0 wp=2.0

* wordline enables, clock last into the stack
xren rq clki renb vddp vss nand2
xrend renb rd_en vddp vss inv wn=1.26 wp=2.52
xwrn wq clki wrnb vddp vss nand2
xwrd wrnb wr_en vddp vss inv wn=1.26 wp=2.52

* clkd: a quarter-scale copy of the enable and wordline path, each load a quarter of the
* wordline's and each driver at minimum size, so the delay tracks on a quarter of the charge,
* then one long-channel margin stage
xd1 vddp clki d1 vddp vss nand2 wn=0.42 wp=0.42
xd2 d1 d2 vddp vss inv wn=0.42 wp=0.84
xd2l d2 vss gateload w=6.75
xd3 vddp d2 d3 vddp vss nand2 wn=0.42 wp=0.42
xd4 d3 d4 vddp vss inv wn=0.42 wp=0.84
xd4l d4 vss gateload w=3.35
cw_d2 d2 vss 2f
cw_d4 d4 vss 3.25f
* margin: as slow as the five fanout-8 stages it replaced, on a sixth of their gate area
xd5 d4 d5 vddp vss inv wn=0.42 wp=0.84 l=1.5
xd10 d5 clkd vddp vss inv wn=0.42 wp=0.84

* precharge runs only while clk and clkd are both low
* half the first release's nor, which loaded clki and clkd on every cycle for no gain in time
xlo clkd clki latn vddp vss nor2 wn=0.42 wp=1.68
xpre latn pre_b vddp vss inv wn=1.0 wp=2.0

* input latches open on the same condition
* the clk pin drives this gate directly, so the latches close within two stages of the edge,
* inside the 0.5 ns input hold at ss
xlat sleep clkd clk lat_open vdd vss nor3 wn=1.5 wp=3.0

* sae: the replica column's detector, gated by the clock
* det stays high until rblr is precharged after clkd falls, so clki closes the output latch
* at the fall of clk, before the real bitlines rise and their sout falls
xsaen clki det saeb vddp vss nand2
xsae saeb sae vddp vss inv wn=0.42 wp=0.84

* output latch opens from sae to the fall of clk, on reads only
xoln rq sae olb vddp vss nand2
xol olb olat vddp vss inv wn=1.0 wp=2.0
.ends
