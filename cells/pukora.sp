* pukora: 16 words of 16 bits, one column per bit, rows decoded on the left

.subckt pukora clk en we sleep addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vret vss

xhead sleep vdd vret vdda vddp vss header
xctl clk en_l we_l sleep ready rd_en wr_en wen pre_b lat_open olat det vdd vddp vss control
xio addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 en we lat_open olat sleep ready a0 a1 a2 a3 en_l we_l d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sout0 sout1 sout2 sout3 sout4 sout5 sout6 sout7 sout8 sout9 sout10 sout11 sout12 sout13 sout14 sout15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vddp vss io
xdec a0 a1 a2 a3 rd_en wr_en sleep rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwlr vdd vddp vss decoder

xcol0 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d0 wen sout0 vdda vddp vss column
xcol1 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d1 wen sout1 vdda vddp vss column
xcol2 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d2 wen sout2 vdda vddp vss column
xcol3 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d3 wen sout3 vdda vddp vss column
xcol4 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d4 wen sout4 vdda vddp vss column
xcol5 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d5 wen sout5 vdda vddp vss column
xcol6 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d6 wen sout6 vdda vddp vss column
xcol7 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d7 wen sout7 vdda vddp vss column
xcol8 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d8 wen sout8 vdda vddp vss column
xcol9 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d9 wen sout9 vdda vddp vss column
xcol10 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d10 wen sout10 vdda vddp vss column
xcol11 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d11 wen sout11 vdda vddp vss column
xcol12 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d12 wen sout12 vdda vddp vss column
xcol13 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d13 wen sout13 vdda vddp vss column
xcol14 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d14 wen sout14 vdda vddp vss column
xcol15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 pre_b d15 wen sout15 vdda vddp vss column

* replica column beside column 15, its wordline loaded as a row of 16 columns: one
* 0.42 um read gate a column and 70 um of wire at 0.16 fF/um
xrep rwlr pre_b det vdda vddp vss replica
xrwlr_gates rwlr vss gateload w=6.72
cw_rwlr rwlr vss 11.3f
* det runs back along the array to the sae gate in control
cw_det det vss 12f

* periphery wiring: enables along the decoder, column controls across 16 columns of 5 um
cw_rd_en rd_en vss 8f
cw_wr_en wr_en vss 8f
cw_pre_b pre_b vss 12f
cw_wen wen vss 12f
cw_a0 a0 vss 4f
cw_a1 a1 vss 4f
cw_a2 a2 vss 4f
cw_a3 a3 vss 4f
cw_d0 d0 vss 3f
cw_sout0 sout0 vss 3f
cw_d1 d1 vss 3f
cw_sout1 sout1 vss 3f
cw_d2 d2 vss 3f
cw_sout2 sout2 vss 3f
cw_d3 d3 vss 3f
cw_sout3 sout3 vss 3f
cw_d4 d4 vss 3f
cw_sout4 sout4 vss 3f
cw_d5 d5 vss 3f
cw_sout5 sout5 vss 3f
cw_d6 d6 vss 3f
cw_sout6 sout6 vss 3f
cw_d7 d7 vss 3f
cw_sout7 sout7 vss 3f
cw_d8 d8 vss 3f
cw_sout8 sout8 vss 3f
cw_d9 d9 vss 3f
cw_sout9 sout9 vss 3f
cw_d10 d10 vss 3f
cw_sout10 sout10 vss 3f
cw_d11 d11 vss 3f
cw_sout11 sout11 vss 3f
cw_d12 d12 vss 3f
cw_sout12 sout12 vss 3f
cw_d13 d13 vss 3f
cw_sout13 sout13 vss 3f
cw_d14 d14 vss 3f
cw_sout14 sout14 vss 3f
cw_d15 d15 vss 3f
cw_sout15 sout15 vss 3f
.ends
