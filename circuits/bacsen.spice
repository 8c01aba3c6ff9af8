* bacsen macro, 16 words of 16 bits
* typed out by scripts/gen_macro.py; edit the script, not this file

.subckt bacsen clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15 vdd vss

* controller
xctrl clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3
+ din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 rd wr acc
+ vdd vss bacsen_ctrl

* row decoder and column strobes
xdec addr_q0 addr_q1 addr_q2 addr_q3 rd wr acc wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8
+ wl1_9 wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7
+ wl2_8 wl2_9 wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8
+ br_9 br_10 br_11 br_12 br_13 br_14 br_15 pre_n wd_en sae vdd vss row_decoder

* columns and write drivers
xcol0 bl_0 blb_0 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout0 vdd vss column
xwd0 din_q0 wd_en bl_0 blb_0 vdd vss write_driver
xcol1 bl_1 blb_1 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout1 vdd vss column
xwd1 din_q1 wd_en bl_1 blb_1 vdd vss write_driver
xcol2 bl_2 blb_2 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout2 vdd vss column
xwd2 din_q2 wd_en bl_2 blb_2 vdd vss write_driver
xcol3 bl_3 blb_3 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout3 vdd vss column
xwd3 din_q3 wd_en bl_3 blb_3 vdd vss write_driver
xcol4 bl_4 blb_4 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout4 vdd vss column
xwd4 din_q4 wd_en bl_4 blb_4 vdd vss write_driver
xcol5 bl_5 blb_5 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout5 vdd vss column
xwd5 din_q5 wd_en bl_5 blb_5 vdd vss write_driver
xcol6 bl_6 blb_6 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout6 vdd vss column
xwd6 din_q6 wd_en bl_6 blb_6 vdd vss write_driver
xcol7 bl_7 blb_7 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout7 vdd vss column
xwd7 din_q7 wd_en bl_7 blb_7 vdd vss write_driver
xcol8 bl_8 blb_8 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout8 vdd vss column
xwd8 din_q8 wd_en bl_8 blb_8 vdd vss write_driver
xcol9 bl_9 blb_9 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout9 vdd vss column
xwd9 din_q9 wd_en bl_9 blb_9 vdd vss write_driver
xcol10 bl_10 blb_10 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout10 vdd vss column
xwd10 din_q10 wd_en bl_10 blb_10 vdd vss write_driver
xcol11 bl_11 blb_11 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout11 vdd vss column
xwd11 din_q11 wd_en bl_11 blb_11 vdd vss write_driver
xcol12 bl_12 blb_12 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout12 vdd vss column
xwd12 din_q12 wd_en bl_12 blb_12 vdd vss write_driver
xcol13 bl_13 blb_13 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout13 vdd vss column
xwd13 din_q13 wd_en bl_13 blb_13 vdd vss write_driver
xcol14 bl_14 blb_14 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout14 vdd vss column
xwd14 din_q14 wd_en bl_14 blb_14 vdd vss write_driver
xcol15 bl_15 blb_15 wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12
+ wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11
+ wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12
+ br_13 br_14 br_15 pre_n sae dout15 vdd vss column
xwd15 din_q15 wd_en bl_15 blb_15 vdd vss write_driver

* estimated wire
* the column holds devices only, so its bit-line and row-line wire is added here
cwbl0 bl_0 vss 10f
cwblb0 blb_0 vss 10f
cwbl1 bl_1 vss 10f
cwblb1 blb_1 vss 10f
cwbl2 bl_2 vss 10f
cwblb2 blb_2 vss 10f
cwbl3 bl_3 vss 10f
cwblb3 blb_3 vss 10f
cwbl4 bl_4 vss 10f
cwblb4 blb_4 vss 10f
cwbl5 bl_5 vss 10f
cwblb5 blb_5 vss 10f
cwbl6 bl_6 vss 10f
cwblb6 blb_6 vss 10f
cwbl7 bl_7 vss 10f
cwblb7 blb_7 vss 10f
cwbl8 bl_8 vss 10f
cwblb8 blb_8 vss 10f
cwbl9 bl_9 vss 10f
cwblb9 blb_9 vss 10f
cwbl10 bl_10 vss 10f
cwblb10 blb_10 vss 10f
cwbl11 bl_11 vss 10f
cwblb11 blb_11 vss 10f
cwbl12 bl_12 vss 10f
cwblb12 blb_12 vss 10f
cwbl13 bl_13 vss 10f
cwblb13 blb_13 vss 10f
cwbl14 bl_14 vss 10f
cwblb14 blb_14 vss 10f
cwbl15 bl_15 vss 10f
cwblb15 blb_15 vss 10f
cwwl1_0 wl1_0 vss 9.6f
cwwl1_1 wl1_1 vss 9.6f
cwwl1_2 wl1_2 vss 9.6f
cwwl1_3 wl1_3 vss 9.6f
cwwl1_4 wl1_4 vss 9.6f
cwwl1_5 wl1_5 vss 9.6f
cwwl1_6 wl1_6 vss 9.6f
cwwl1_7 wl1_7 vss 9.6f
cwwl1_8 wl1_8 vss 9.6f
cwwl1_9 wl1_9 vss 9.6f
cwwl1_10 wl1_10 vss 9.6f
cwwl1_11 wl1_11 vss 9.6f
cwwl1_12 wl1_12 vss 9.6f
cwwl1_13 wl1_13 vss 9.6f
cwwl1_14 wl1_14 vss 9.6f
cwwl1_15 wl1_15 vss 9.6f
cwwl2_0 wl2_0 vss 9.6f
cwwl2_1 wl2_1 vss 9.6f
cwwl2_2 wl2_2 vss 9.6f
cwwl2_3 wl2_3 vss 9.6f
cwwl2_4 wl2_4 vss 9.6f
cwwl2_5 wl2_5 vss 9.6f
cwwl2_6 wl2_6 vss 9.6f
cwwl2_7 wl2_7 vss 9.6f
cwwl2_8 wl2_8 vss 9.6f
cwwl2_9 wl2_9 vss 9.6f
cwwl2_10 wl2_10 vss 9.6f
cwwl2_11 wl2_11 vss 9.6f
cwwl2_12 wl2_12 vss 9.6f
cwwl2_13 wl2_13 vss 9.6f
cwwl2_14 wl2_14 vss 9.6f
cwwl2_15 wl2_15 vss 9.6f
cwbr_0 br_0 vss 9.6f
cwbr_1 br_1 vss 9.6f
cwbr_2 br_2 vss 9.6f
cwbr_3 br_3 vss 9.6f
cwbr_4 br_4 vss 9.6f
cwbr_5 br_5 vss 9.6f
cwbr_6 br_6 vss 9.6f
cwbr_7 br_7 vss 9.6f
cwbr_8 br_8 vss 9.6f
cwbr_9 br_9 vss 9.6f
cwbr_10 br_10 vss 9.6f
cwbr_11 br_11 vss 9.6f
cwbr_12 br_12 vss 9.6f
cwbr_13 br_13 vss 9.6f
cwbr_14 br_14 vss 9.6f
cwbr_15 br_15 vss 9.6f
cwaddr0 addr_q0 vss 10f
cwaddr1 addr_q1 vss 10f
cwaddr2 addr_q2 vss 10f
cwaddr3 addr_q3 vss 10f
cwrd rd vss 10f
cwwr wr vss 10f
cwacc acc vss 10f
cwdin0 din_q0 vss 5f
cwdin1 din_q1 vss 5f
cwdin2 din_q2 vss 5f
cwdin3 din_q3 vss 5f
cwdin4 din_q4 vss 5f
cwdin5 din_q5 vss 5f
cwdin6 din_q6 vss 5f
cwdin7 din_q7 vss 5f
cwdin8 din_q8 vss 5f
cwdin9 din_q9 vss 5f
cwdin10 din_q10 vss 5f
cwdin11 din_q11 vss 5f
cwdin12 din_q12 vss 5f
cwdin13 din_q13 vss 5f
cwdin14 din_q14 vss 5f
cwdin15 din_q15 vss 5f
cwpre_n pre_n vss 15f
cwwd_en wd_en vss 15f
cwsae sae vss 15f
.ends bacsen
