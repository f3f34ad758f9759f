* clock gating, ready detector, enables, clkd and sae timing chains

.subckt control clk en_l we_l sleep ready rd_en wr_en wen pre_b lat_open olat vdd vddp vss

* clock gate on the always-on rail
* clk meets this gate first, so a clock left running in sleep moves no other node
xcg sleep clk clkb_g vdd vss nor2 wn=0.42 wp=1.68
xck clkb_g clki vddp vss inv wn=1.0 wp=2.0

* vddp good: strong pull-up and long pull-down put the trip near 0.75 vdd
xvs vddp vgb vdd vss inv wn=0.42 wp=1.68 l=0.5
xvg vgb vg vdd vss inv wn=0.42 wp=0.84
xslb sleep sleepb vdd vss inv wn=0.42 wp=0.84
xrst sleepb vg rst vdd vss nand2 wn=0.42 wp=0.42

* ready flop clock, held low in sleep
* the master stays shut through the sleep and the wake, whatever clk does, so it can take vg
* only in a high phase of clk after sleep has fallen; a clock gated high would leave it open
* to a vg still up after a short sleep, and ready would rise without an edge of clk
xrci clk clkn vdd vss inv wn=0.42 wp=0.84
xrc sleep clkn rck vdd vss nor2 wn=0.42 wp=1.68
xrcb rck rckb vdd vss inv wn=0.42 wp=0.84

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

* clkd: a copy of the enable and wordline path, loaded alike, then five margin stages of about fanout 8
xd1 vddp clki d1 vddp vss nand2
xd2 d1 d2 vddp vss inv wn=1.26 wp=2.52
xd2l d2 vss gateload w=27
xd3 vddp d2 d3 vddp vss nand2
xd4 d3 d4 vddp vss inv wn=1.0 wp=2.0
xd4l d4 vss gateload w=13.4
cw_d2 d2 vss 8f
cw_d4 d4 vss 13f
xd5 d4 d5 vddp vss inv wn=0.42 wp=0.84
xd5l d5 vss gateload w=6
xd6 d5 d6 vddp vss inv wn=0.42 wp=0.84
xd6l d6 vss gateload w=6
xd7 d6 d7 vddp vss inv wn=0.42 wp=0.84
xd7l d7 vss gateload w=6
xd8 d7 d8 vddp vss inv wn=0.42 wp=0.84
xd8l d8 vss gateload w=6
xd9 d8 d9 vddp vss inv wn=0.42 wp=0.84
xd9l d9 vss gateload w=6
xd10 d9 clkd vddp vss inv wn=0.42 wp=0.84

* precharge runs only while clk and clkd are both low
xlo clkd clki latn vddp vss nor2 wn=0.84 wp=3.36
xpre latn pre_b vddp vss inv wn=1.0 wp=2.0

* input latches open on the same condition
* the clk pin drives this gate directly, so the latches close within two stages of the edge,
* inside the 0.5 ns input hold at ss
xlat sleep clkd clk lat_open vdd vss nor3 wn=1.5 wp=3.0

* sae: clk through long-channel stages, about 4 ns at ss
xs_1 clki e1 vddp vss inv wn=0.42 wp=0.84 l=1
xs_2 e1 e2 vddp vss inv wn=0.42 wp=0.84 l=1
xs_3 e2 e3 vddp vss inv wn=0.42 wp=0.84 l=1
xs_4 e3 e4 vddp vss inv wn=0.42 wp=0.84 l=1
xs_5 e4 e5 vddp vss inv wn=0.42 wp=0.84 l=1
xs_6 e5 e6 vddp vss inv wn=0.42 wp=0.84 l=1
xsaen clki e6 saeb vddp vss nand2
xsae saeb sae vddp vss inv wn=0.42 wp=0.84

* output latch opens from sae to the fall of clk, on reads only
xoln rq sae olb vddp vss nand2
xol olb olat vddp vss inv wn=1.0 wp=2.0
.ends
