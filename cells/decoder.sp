* 4-to-16 row decoder with separate read and write wordline drivers
* every wordline is clamped to vss from the always-on rail while sleep is high

.subckt decoder a0 a1 a2 a3 rd_en wr_en sleep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwlr vdd vddp vss

* predecode a1:a0 and a3:a2
xab0 a0 ab0 vddp vss inv wn=0.42 wp=0.84
xab1 a1 ab1 vddp vss inv wn=0.42 wp=0.84
xab2 a2 ab2 vddp vss inv wn=0.42 wp=0.84
xab3 a3 ab3 vddp vss inv wn=0.42 wp=0.84
xpan0 ab0 ab1 pan0 vddp vss nand2
xpa0 pan0 pa0 vddp vss inv wn=0.42 wp=0.84
xpan1 a0 ab1 pan1 vddp vss nand2
xpa1 pan1 pa1 vddp vss inv wn=0.42 wp=0.84
xpan2 ab0 a1 pan2 vddp vss nand2
xpa2 pan2 pa2 vddp vss inv wn=0.42 wp=0.84
xpan3 a0 a1 pan3 vddp vss nand2
xpa3 pan3 pa3 vddp vss inv wn=0.42 wp=0.84
xpbn0 ab2 ab3 pbn0 vddp vss nand2
xpb0 pbn0 pb0 vddp vss inv wn=0.42 wp=0.84
xpbn1 a2 ab3 pbn1 vddp vss nand2
xpb1 pbn1 pb1 vddp vss inv wn=0.42 wp=0.84
xpbn2 ab2 a3 pbn2 vddp vss nand2
xpb2 pbn2 pb2 vddp vss inv wn=0.42 wp=0.84
xpbn3 a2 a3 pbn3 vddp vss nand2
xpb3 pbn3 pb3 vddp vss inv wn=0.42 wp=0.84

* predecode lines run the height of the decoder, 50 um
cw_pa0 pa0 vss 7f
cw_pb0 pb0 vss 7f
cw_pa1 pa1 vss 7f
cw_pb1 pb1 vss 7f
cw_pa2 pa2 vss 7f
cw_pb2 pb2 vss 7f
cw_pa3 pa3 vss 7f
cw_pb3 pb3 vss 7f

* rows
xrow0 pa0 pb0 rowb0 vddp vss nand2
xsel0 rowb0 sel0 vddp vss inv wn=0.42 wp=0.84
xrow1 pa1 pb0 rowb1 vddp vss nand2
xsel1 rowb1 sel1 vddp vss inv wn=0.42 wp=0.84
xrow2 pa2 pb0 rowb2 vddp vss nand2
xsel2 rowb2 sel2 vddp vss inv wn=0.42 wp=0.84
xrow3 pa3 pb0 rowb3 vddp vss nand2
xsel3 rowb3 sel3 vddp vss inv wn=0.42 wp=0.84
xrow4 pa0 pb1 rowb4 vddp vss nand2
xsel4 rowb4 sel4 vddp vss inv wn=0.42 wp=0.84
xrow5 pa1 pb1 rowb5 vddp vss nand2
xsel5 rowb5 sel5 vddp vss inv wn=0.42 wp=0.84
xrow6 pa2 pb1 rowb6 vddp vss nand2
xsel6 rowb6 sel6 vddp vss inv wn=0.42 wp=0.84
xrow7 pa3 pb1 rowb7 vddp vss nand2
xsel7 rowb7 sel7 vddp vss inv wn=0.42 wp=0.84
xrow8 pa0 pb2 rowb8 vddp vss nand2
xsel8 rowb8 sel8 vddp vss inv wn=0.42 wp=0.84
xrow9 pa1 pb2 rowb9 vddp vss nand2
xsel9 rowb9 sel9 vddp vss inv wn=0.42 wp=0.84
xrow10 pa2 pb2 rowb10 vddp vss nand2
xsel10 rowb10 sel10 vddp vss inv wn=0.42 wp=0.84
xrow11 pa3 pb2 rowb11 vddp vss nand2
xsel11 rowb11 sel11 vddp vss inv wn=0.42 wp=0.84
xrow12 pa0 pb3 rowb12 vddp vss nand2
xsel12 rowb12 sel12 vddp vss inv wn=0.42 wp=0.84
xrow13 pa1 pb3 rowb13 vddp vss nand2
xsel13 rowb13 sel13 vddp vss inv wn=0.42 wp=0.84
xrow14 pa2 pb3 rowb14 vddp vss nand2
xsel14 rowb14 sel14 vddp vss inv wn=0.42 wp=0.84
xrow15 pa3 pb3 rowb15 vddp vss nand2
xsel15 rowb15 sel15 vddp vss inv wn=0.42 wp=0.84

* wordline drivers: enable last into the stack, 40 fF of WWL and 26 fF of RWL at 1.2 ns
* the read nands at minimum width, since rd_en drives 17 of them on every read
xrn0 sel0 rd_en rwb0 vddp vss nand2 wn=0.42 wp=0.42
xrd0 rwb0 rwl0 vddp vss inv wn=0.84 wp=1.68
xwn0 sel0 wr_en wwb0 vddp vss nand2
xwd0 wwb0 wwl0 vddp vss inv wn=1.0 wp=2.0
xrn1 sel1 rd_en rwb1 vddp vss nand2 wn=0.42 wp=0.42
xrd1 rwb1 rwl1 vddp vss inv wn=0.84 wp=1.68
xwn1 sel1 wr_en wwb1 vddp vss nand2
xwd1 wwb1 wwl1 vddp vss inv wn=1.0 wp=2.0
xrn2 sel2 rd_en rwb2 vddp vss nand2 wn=0.42 wp=0.42
xrd2 rwb2 rwl2 vddp vss inv wn=0.84 wp=1.68
xwn2 sel2 wr_en wwb2 vddp vss nand2
xwd2 wwb2 wwl2 vddp vss inv wn=1.0 wp=2.0
xrn3 sel3 rd_en rwb3 vddp vss nand2 wn=0.42 wp=0.42
xrd3 rwb3 rwl3 vddp vss inv wn=0.84 wp=1.68
xwn3 sel3 wr_en wwb3 vddp vss nand2
xwd3 wwb3 wwl3 vddp vss inv wn=1.0 wp=2.0
xrn4 sel4 rd_en rwb4 vddp vss nand2 wn=0.42 wp=0.42
xrd4 rwb4 rwl4 vddp vss inv wn=0.84 wp=1.68
xwn4 sel4 wr_en wwb4 vddp vss nand2
xwd4 wwb4 wwl4 vddp vss inv wn=1.0 wp=2.0
xrn5 sel5 rd_en rwb5 vddp vss nand2 wn=0.42 wp=0.42
xrd5 rwb5 rwl5 vddp vss inv wn=0.84 wp=1.68
xwn5 sel5 wr_en wwb5 vddp vss nand2
xwd5 wwb5 wwl5 vddp vss inv wn=1.0 wp=2.0
xrn6 sel6 rd_en rwb6 vddp vss nand2 wn=0.42 wp=0.42
xrd6 rwb6 rwl6 vddp vss inv wn=0.84 wp=1.68
xwn6 sel6 wr_en wwb6 vddp vss nand2
xwd6 wwb6 wwl6 vddp vss inv wn=1.0 wp=2.0
xrn7 sel7 rd_en rwb7 vddp vss nand2 wn=0.42 wp=0.42
xrd7 rwb7 rwl7 vddp vss inv wn=0.84 wp=1.68
xwn7 sel7 wr_en wwb7 vddp vss nand2
xwd7 wwb7 wwl7 vddp vss inv wn=1.0 wp=2.0
xrn8 sel8 rd_en rwb8 vddp vss nand2 wn=0.42 wp=0.42
xrd8 rwb8 rwl8 vddp vss inv wn=0.84 wp=1.68
xwn8 sel8 wr_en wwb8 vddp vss nand2
xwd8 wwb8 wwl8 vddp vss inv wn=1.0 wp=2.0
xrn9 sel9 rd_en rwb9 vddp vss nand2 wn=0.42 wp=0.42
xrd9 rwb9 rwl9 vddp vss inv wn=0.84 wp=1.68
xwn9 sel9 wr_en wwb9 vddp vss nand2
xwd9 wwb9 wwl9 vddp vss inv wn=1.0 wp=2.0
xrn10 sel10 rd_en rwb10 vddp vss nand2 wn=0.42 wp=0.42
xrd10 rwb10 rwl10 vddp vss inv wn=0.84 wp=1.68
xwn10 sel10 wr_en wwb10 vddp vss nand2
xwd10 wwb10 wwl10 vddp vss inv wn=1.0 wp=2.0
xrn11 sel11 rd_en rwb11 vddp vss nand2 wn=0.42 wp=0.42
xrd11 rwb11 rwl11 vddp vss inv wn=0.84 wp=1.68
xwn11 sel11 wr_en wwb11 vddp vss nand2
xwd11 wwb11 wwl11 vddp vss inv wn=1.0 wp=2.0
xrn12 sel12 rd_en rwb12 vddp vss nand2 wn=0.42 wp=0.42
xrd12 rwb12 rwl12 vddp vss inv wn=0.84 wp=1.68
xwn12 sel12 wr_en wwb12 vddp vss nand2
xwd12 wwb12 wwl12 vddp vss inv wn=1.0 wp=2.0
xrn13 sel13 rd_en rwb13 vddp vss nand2 wn=0.42 wp=0.42
xrd13 rwb13 rwl13 vddp vss inv wn=0.84 wp=1.68
xwn13 sel13 wr_en wwb13 vddp vss nand2
xwd13 wwb13 wwl13 vddp vss inv wn=1.0 wp=2.0
xrn14 sel14 rd_en rwb14 vddp vss nand2 wn=0.42 wp=0.42
xrd14 rwb14 rwl14 vddp vss inv wn=0.84 wp=1.68
xwn14 sel14 wr_en wwb14 vddp vss nand2
xwd14 wwb14 wwl14 vddp vss inv wn=1.0 wp=2.0
xrn15 sel15 rd_en rwb15 vddp vss nand2 wn=0.42 wp=0.42
xrd15 rwb15 rwl15 vddp vss inv wn=0.84 wp=1.68
xwn15 sel15 wr_en wwb15 vddp vss nand2
xwd15 wwb15 wwl15 vddp vss inv wn=1.0 wp=2.0

* replica wordline: a copy of a row's read driver, its select held high, so rwlr rises on
* every read as the selected RWL does
xrnr vddp rd_en rwbr vddp vss nand2 wn=0.42 wp=0.42
xrdr rwbr rwlr vddp vss inv wn=0.84 wp=1.68

* sleep clamps: the drivers lose vddp in sleep and would let the wordlines float
xslb sleep slpb vdd vss inv wn=0.42 wp=0.84
xsl slpb slp vdd vss inv wn=0.84 wp=1.68
xclr0 rwl0 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw0 wwl0 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr1 rwl1 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw1 wwl1 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr2 rwl2 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw2 wwl2 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr3 rwl3 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw3 wwl3 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr4 rwl4 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw4 wwl4 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr5 rwl5 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw5 wwl5 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr6 rwl6 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw6 wwl6 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr7 rwl7 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw7 wwl7 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr8 rwl8 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw8 wwl8 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr9 rwl9 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw9 wwl9 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr10 rwl10 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw10 wwl10 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr11 rwl11 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw11 wwl11 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr12 rwl12 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw12 wwl12 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr13 rwl13 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw13 wwl13 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr14 rwl14 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw14 wwl14 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclr15 rwl15 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclw15 wwl15 slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xclrr rwlr slp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
