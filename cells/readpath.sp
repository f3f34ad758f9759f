* read bitline precharge, half-latch keeper and skewed sense inverter

.subckt readpath rbl pre_b sout vddp vss

* precharge: 25 fF back to vddp in well under the 11 ns low phase at ss
xpre rbl pre_b vddp vddp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* keeper: long channel, a few uA at ss (a tenth of the read current) and still 1000 times the leakage of 16 stacks at ff, 70 C
xkeep rbl sout vddp vddp sky130_fd_pr__pfet_01v8 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense: the pull-up three times the pull-down width holds the trip near half supply at every corner
xsp sout rbl vddp vddp sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xsn sout rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
