* bacsen macro, 16 words of 16 bits, each block's supply on its own port
* typed out by scripts/gen_macro.py; edit the script, not this file

.subckt bacsen_split clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_controller vdd_decoder vdd_column
+ vdd_write_driver vss

* controller
* The capture latches open on pre_n at the far column, which falls last, after the far word
* lines have crossed 10% of vdd on the same ladder, so no column sees a new address early.
xctrl clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 pre_n_c15 addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2
+ din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 rd
+ wr acc vdd_controller vss bacsen_ctrl

* row decoder and column strobes
xdec addr_q0 addr_q1 addr_q2 addr_q3 rd wr acc wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8
+ wl1_9 wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7
+ wl2_8 wl2_9 wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8
+ br_9 br_10 br_11 br_12 br_13 br_14 br_15 pre_n wd_en sae vdd_decoder vss row_decoder

* columns and write drivers
xcol0 bl_0 blb_0 wl1_0_c0 wl1_1_c0 wl1_2_c0 wl1_3_c0 wl1_4_c0 wl1_5_c0 wl1_6_c0 wl1_7_c0 wl1_8_c0
+ wl1_9_c0 wl1_10_c0 wl1_11_c0 wl1_12_c0 wl1_13_c0 wl1_14_c0 wl1_15_c0 wl2_0_c0 wl2_1_c0 wl2_2_c0
+ wl2_3_c0 wl2_4_c0 wl2_5_c0 wl2_6_c0 wl2_7_c0 wl2_8_c0 wl2_9_c0 wl2_10_c0 wl2_11_c0 wl2_12_c0
+ wl2_13_c0 wl2_14_c0 wl2_15_c0 br_0_c0 br_1_c0 br_2_c0 br_3_c0 br_4_c0 br_5_c0 br_6_c0 br_7_c0
+ br_8_c0 br_9_c0 br_10_c0 br_11_c0 br_12_c0 br_13_c0 br_14_c0 br_15_c0 pre_n_c0 sae_c0 dout0
+ vdd_column vss column
xwd0 din_q0 wd_en_c0 bl_0 blb_0 vdd_write_driver vss write_driver
xcol1 bl_1 blb_1 wl1_0_c1 wl1_1_c1 wl1_2_c1 wl1_3_c1 wl1_4_c1 wl1_5_c1 wl1_6_c1 wl1_7_c1 wl1_8_c1
+ wl1_9_c1 wl1_10_c1 wl1_11_c1 wl1_12_c1 wl1_13_c1 wl1_14_c1 wl1_15_c1 wl2_0_c1 wl2_1_c1 wl2_2_c1
+ wl2_3_c1 wl2_4_c1 wl2_5_c1 wl2_6_c1 wl2_7_c1 wl2_8_c1 wl2_9_c1 wl2_10_c1 wl2_11_c1 wl2_12_c1
+ wl2_13_c1 wl2_14_c1 wl2_15_c1 br_0_c1 br_1_c1 br_2_c1 br_3_c1 br_4_c1 br_5_c1 br_6_c1 br_7_c1
+ br_8_c1 br_9_c1 br_10_c1 br_11_c1 br_12_c1 br_13_c1 br_14_c1 br_15_c1 pre_n_c1 sae_c1 dout1
+ vdd_column vss column
xwd1 din_q1 wd_en_c1 bl_1 blb_1 vdd_write_driver vss write_driver
xcol2 bl_2 blb_2 wl1_0_c2 wl1_1_c2 wl1_2_c2 wl1_3_c2 wl1_4_c2 wl1_5_c2 wl1_6_c2 wl1_7_c2 wl1_8_c2
+ wl1_9_c2 wl1_10_c2 wl1_11_c2 wl1_12_c2 wl1_13_c2 wl1_14_c2 wl1_15_c2 wl2_0_c2 wl2_1_c2 wl2_2_c2
+ wl2_3_c2 wl2_4_c2 wl2_5_c2 wl2_6_c2 wl2_7_c2 wl2_8_c2 wl2_9_c2 wl2_10_c2 wl2_11_c2 wl2_12_c2
+ wl2_13_c2 wl2_14_c2 wl2_15_c2 br_0_c2 br_1_c2 br_2_c2 br_3_c2 br_4_c2 br_5_c2 br_6_c2 br_7_c2
+ br_8_c2 br_9_c2 br_10_c2 br_11_c2 br_12_c2 br_13_c2 br_14_c2 br_15_c2 pre_n_c2 sae_c2 dout2
+ vdd_column vss column
xwd2 din_q2 wd_en_c2 bl_2 blb_2 vdd_write_driver vss write_driver
xcol3 bl_3 blb_3 wl1_0_c3 wl1_1_c3 wl1_2_c3 wl1_3_c3 wl1_4_c3 wl1_5_c3 wl1_6_c3 wl1_7_c3 wl1_8_c3
+ wl1_9_c3 wl1_10_c3 wl1_11_c3 wl1_12_c3 wl1_13_c3 wl1_14_c3 wl1_15_c3 wl2_0_c3 wl2_1_c3 wl2_2_c3
+ wl2_3_c3 wl2_4_c3 wl2_5_c3 wl2_6_c3 wl2_7_c3 wl2_8_c3 wl2_9_c3 wl2_10_c3 wl2_11_c3 wl2_12_c3
+ wl2_13_c3 wl2_14_c3 wl2_15_c3 br_0_c3 br_1_c3 br_2_c3 br_3_c3 br_4_c3 br_5_c3 br_6_c3 br_7_c3
+ br_8_c3 br_9_c3 br_10_c3 br_11_c3 br_12_c3 br_13_c3 br_14_c3 br_15_c3 pre_n_c3 sae_c3 dout3
+ vdd_column vss column
xwd3 din_q3 wd_en_c3 bl_3 blb_3 vdd_write_driver vss write_driver
xcol4 bl_4 blb_4 wl1_0_c4 wl1_1_c4 wl1_2_c4 wl1_3_c4 wl1_4_c4 wl1_5_c4 wl1_6_c4 wl1_7_c4 wl1_8_c4
+ wl1_9_c4 wl1_10_c4 wl1_11_c4 wl1_12_c4 wl1_13_c4 wl1_14_c4 wl1_15_c4 wl2_0_c4 wl2_1_c4 wl2_2_c4
+ wl2_3_c4 wl2_4_c4 wl2_5_c4 wl2_6_c4 wl2_7_c4 wl2_8_c4 wl2_9_c4 wl2_10_c4 wl2_11_c4 wl2_12_c4
+ wl2_13_c4 wl2_14_c4 wl2_15_c4 br_0_c4 br_1_c4 br_2_c4 br_3_c4 br_4_c4 br_5_c4 br_6_c4 br_7_c4
+ br_8_c4 br_9_c4 br_10_c4 br_11_c4 br_12_c4 br_13_c4 br_14_c4 br_15_c4 pre_n_c4 sae_c4 dout4
+ vdd_column vss column
xwd4 din_q4 wd_en_c4 bl_4 blb_4 vdd_write_driver vss write_driver
xcol5 bl_5 blb_5 wl1_0_c5 wl1_1_c5 wl1_2_c5 wl1_3_c5 wl1_4_c5 wl1_5_c5 wl1_6_c5 wl1_7_c5 wl1_8_c5
+ wl1_9_c5 wl1_10_c5 wl1_11_c5 wl1_12_c5 wl1_13_c5 wl1_14_c5 wl1_15_c5 wl2_0_c5 wl2_1_c5 wl2_2_c5
+ wl2_3_c5 wl2_4_c5 wl2_5_c5 wl2_6_c5 wl2_7_c5 wl2_8_c5 wl2_9_c5 wl2_10_c5 wl2_11_c5 wl2_12_c5
+ wl2_13_c5 wl2_14_c5 wl2_15_c5 br_0_c5 br_1_c5 br_2_c5 br_3_c5 br_4_c5 br_5_c5 br_6_c5 br_7_c5
+ br_8_c5 br_9_c5 br_10_c5 br_11_c5 br_12_c5 br_13_c5 br_14_c5 br_15_c5 pre_n_c5 sae_c5 dout5
+ vdd_column vss column
xwd5 din_q5 wd_en_c5 bl_5 blb_5 vdd_write_driver vss write_driver
xcol6 bl_6 blb_6 wl1_0_c6 wl1_1_c6 wl1_2_c6 wl1_3_c6 wl1_4_c6 wl1_5_c6 wl1_6_c6 wl1_7_c6 wl1_8_c6
+ wl1_9_c6 wl1_10_c6 wl1_11_c6 wl1_12_c6 wl1_13_c6 wl1_14_c6 wl1_15_c6 wl2_0_c6 wl2_1_c6 wl2_2_c6
+ wl2_3_c6 wl2_4_c6 wl2_5_c6 wl2_6_c6 wl2_7_c6 wl2_8_c6 wl2_9_c6 wl2_10_c6 wl2_11_c6 wl2_12_c6
+ wl2_13_c6 wl2_14_c6 wl2_15_c6 br_0_c6 br_1_c6 br_2_c6 br_3_c6 br_4_c6 br_5_c6 br_6_c6 br_7_c6
+ br_8_c6 br_9_c6 br_10_c6 br_11_c6 br_12_c6 br_13_c6 br_14_c6 br_15_c6 pre_n_c6 sae_c6 dout6
+ vdd_column vss column
xwd6 din_q6 wd_en_c6 bl_6 blb_6 vdd_write_driver vss write_driver
xcol7 bl_7 blb_7 wl1_0_c7 wl1_1_c7 wl1_2_c7 wl1_3_c7 wl1_4_c7 wl1_5_c7 wl1_6_c7 wl1_7_c7 wl1_8_c7
+ wl1_9_c7 wl1_10_c7 wl1_11_c7 wl1_12_c7 wl1_13_c7 wl1_14_c7 wl1_15_c7 wl2_0_c7 wl2_1_c7 wl2_2_c7
+ wl2_3_c7 wl2_4_c7 wl2_5_c7 wl2_6_c7 wl2_7_c7 wl2_8_c7 wl2_9_c7 wl2_10_c7 wl2_11_c7 wl2_12_c7
+ wl2_13_c7 wl2_14_c7 wl2_15_c7 br_0_c7 br_1_c7 br_2_c7 br_3_c7 br_4_c7 br_5_c7 br_6_c7 br_7_c7
+ br_8_c7 br_9_c7 br_10_c7 br_11_c7 br_12_c7 br_13_c7 br_14_c7 br_15_c7 pre_n_c7 sae_c7 dout7
+ vdd_column vss column
xwd7 din_q7 wd_en_c7 bl_7 blb_7 vdd_write_driver vss write_driver
xcol8 bl_8 blb_8 wl1_0_c8 wl1_1_c8 wl1_2_c8 wl1_3_c8 wl1_4_c8 wl1_5_c8 wl1_6_c8 wl1_7_c8 wl1_8_c8
+ wl1_9_c8 wl1_10_c8 wl1_11_c8 wl1_12_c8 wl1_13_c8 wl1_14_c8 wl1_15_c8 wl2_0_c8 wl2_1_c8 wl2_2_c8
+ wl2_3_c8 wl2_4_c8 wl2_5_c8 wl2_6_c8 wl2_7_c8 wl2_8_c8 wl2_9_c8 wl2_10_c8 wl2_11_c8 wl2_12_c8
+ wl2_13_c8 wl2_14_c8 wl2_15_c8 br_0_c8 br_1_c8 br_2_c8 br_3_c8 br_4_c8 br_5_c8 br_6_c8 br_7_c8
+ br_8_c8 br_9_c8 br_10_c8 br_11_c8 br_12_c8 br_13_c8 br_14_c8 br_15_c8 pre_n_c8 sae_c8 dout8
+ vdd_column vss column
xwd8 din_q8 wd_en_c8 bl_8 blb_8 vdd_write_driver vss write_driver
xcol9 bl_9 blb_9 wl1_0_c9 wl1_1_c9 wl1_2_c9 wl1_3_c9 wl1_4_c9 wl1_5_c9 wl1_6_c9 wl1_7_c9 wl1_8_c9
+ wl1_9_c9 wl1_10_c9 wl1_11_c9 wl1_12_c9 wl1_13_c9 wl1_14_c9 wl1_15_c9 wl2_0_c9 wl2_1_c9 wl2_2_c9
+ wl2_3_c9 wl2_4_c9 wl2_5_c9 wl2_6_c9 wl2_7_c9 wl2_8_c9 wl2_9_c9 wl2_10_c9 wl2_11_c9 wl2_12_c9
+ wl2_13_c9 wl2_14_c9 wl2_15_c9 br_0_c9 br_1_c9 br_2_c9 br_3_c9 br_4_c9 br_5_c9 br_6_c9 br_7_c9
+ br_8_c9 br_9_c9 br_10_c9 br_11_c9 br_12_c9 br_13_c9 br_14_c9 br_15_c9 pre_n_c9 sae_c9 dout9
+ vdd_column vss column
xwd9 din_q9 wd_en_c9 bl_9 blb_9 vdd_write_driver vss write_driver
xcol10 bl_10 blb_10 wl1_0_c10 wl1_1_c10 wl1_2_c10 wl1_3_c10 wl1_4_c10 wl1_5_c10 wl1_6_c10 wl1_7_c10
+ wl1_8_c10 wl1_9_c10 wl1_10_c10 wl1_11_c10 wl1_12_c10 wl1_13_c10 wl1_14_c10 wl1_15_c10 wl2_0_c10
+ wl2_1_c10 wl2_2_c10 wl2_3_c10 wl2_4_c10 wl2_5_c10 wl2_6_c10 wl2_7_c10 wl2_8_c10 wl2_9_c10 wl2_10_c10
+ wl2_11_c10 wl2_12_c10 wl2_13_c10 wl2_14_c10 wl2_15_c10 br_0_c10 br_1_c10 br_2_c10 br_3_c10 br_4_c10
+ br_5_c10 br_6_c10 br_7_c10 br_8_c10 br_9_c10 br_10_c10 br_11_c10 br_12_c10 br_13_c10 br_14_c10
+ br_15_c10 pre_n_c10 sae_c10 dout10 vdd_column vss column
xwd10 din_q10 wd_en_c10 bl_10 blb_10 vdd_write_driver vss write_driver
xcol11 bl_11 blb_11 wl1_0_c11 wl1_1_c11 wl1_2_c11 wl1_3_c11 wl1_4_c11 wl1_5_c11 wl1_6_c11 wl1_7_c11
+ wl1_8_c11 wl1_9_c11 wl1_10_c11 wl1_11_c11 wl1_12_c11 wl1_13_c11 wl1_14_c11 wl1_15_c11 wl2_0_c11
+ wl2_1_c11 wl2_2_c11 wl2_3_c11 wl2_4_c11 wl2_5_c11 wl2_6_c11 wl2_7_c11 wl2_8_c11 wl2_9_c11 wl2_10_c11
+ wl2_11_c11 wl2_12_c11 wl2_13_c11 wl2_14_c11 wl2_15_c11 br_0_c11 br_1_c11 br_2_c11 br_3_c11 br_4_c11
+ br_5_c11 br_6_c11 br_7_c11 br_8_c11 br_9_c11 br_10_c11 br_11_c11 br_12_c11 br_13_c11 br_14_c11
+ br_15_c11 pre_n_c11 sae_c11 dout11 vdd_column vss column
xwd11 din_q11 wd_en_c11 bl_11 blb_11 vdd_write_driver vss write_driver
xcol12 bl_12 blb_12 wl1_0_c12 wl1_1_c12 wl1_2_c12 wl1_3_c12 wl1_4_c12 wl1_5_c12 wl1_6_c12 wl1_7_c12
+ wl1_8_c12 wl1_9_c12 wl1_10_c12 wl1_11_c12 wl1_12_c12 wl1_13_c12 wl1_14_c12 wl1_15_c12 wl2_0_c12
+ wl2_1_c12 wl2_2_c12 wl2_3_c12 wl2_4_c12 wl2_5_c12 wl2_6_c12 wl2_7_c12 wl2_8_c12 wl2_9_c12 wl2_10_c12
+ wl2_11_c12 wl2_12_c12 wl2_13_c12 wl2_14_c12 wl2_15_c12 br_0_c12 br_1_c12 br_2_c12 br_3_c12 br_4_c12
+ br_5_c12 br_6_c12 br_7_c12 br_8_c12 br_9_c12 br_10_c12 br_11_c12 br_12_c12 br_13_c12 br_14_c12
+ br_15_c12 pre_n_c12 sae_c12 dout12 vdd_column vss column
xwd12 din_q12 wd_en_c12 bl_12 blb_12 vdd_write_driver vss write_driver
xcol13 bl_13 blb_13 wl1_0_c13 wl1_1_c13 wl1_2_c13 wl1_3_c13 wl1_4_c13 wl1_5_c13 wl1_6_c13 wl1_7_c13
+ wl1_8_c13 wl1_9_c13 wl1_10_c13 wl1_11_c13 wl1_12_c13 wl1_13_c13 wl1_14_c13 wl1_15_c13 wl2_0_c13
+ wl2_1_c13 wl2_2_c13 wl2_3_c13 wl2_4_c13 wl2_5_c13 wl2_6_c13 wl2_7_c13 wl2_8_c13 wl2_9_c13 wl2_10_c13
+ wl2_11_c13 wl2_12_c13 wl2_13_c13 wl2_14_c13 wl2_15_c13 br_0_c13 br_1_c13 br_2_c13 br_3_c13 br_4_c13
+ br_5_c13 br_6_c13 br_7_c13 br_8_c13 br_9_c13 br_10_c13 br_11_c13 br_12_c13 br_13_c13 br_14_c13
+ br_15_c13 pre_n_c13 sae_c13 dout13 vdd_column vss column
xwd13 din_q13 wd_en_c13 bl_13 blb_13 vdd_write_driver vss write_driver
xcol14 bl_14 blb_14 wl1_0_c14 wl1_1_c14 wl1_2_c14 wl1_3_c14 wl1_4_c14 wl1_5_c14 wl1_6_c14 wl1_7_c14
+ wl1_8_c14 wl1_9_c14 wl1_10_c14 wl1_11_c14 wl1_12_c14 wl1_13_c14 wl1_14_c14 wl1_15_c14 wl2_0_c14
+ wl2_1_c14 wl2_2_c14 wl2_3_c14 wl2_4_c14 wl2_5_c14 wl2_6_c14 wl2_7_c14 wl2_8_c14 wl2_9_c14 wl2_10_c14
+ wl2_11_c14 wl2_12_c14 wl2_13_c14 wl2_14_c14 wl2_15_c14 br_0_c14 br_1_c14 br_2_c14 br_3_c14 br_4_c14
+ br_5_c14 br_6_c14 br_7_c14 br_8_c14 br_9_c14 br_10_c14 br_11_c14 br_12_c14 br_13_c14 br_14_c14
+ br_15_c14 pre_n_c14 sae_c14 dout14 vdd_column vss column
xwd14 din_q14 wd_en_c14 bl_14 blb_14 vdd_write_driver vss write_driver
xcol15 bl_15 blb_15 wl1_0_c15 wl1_1_c15 wl1_2_c15 wl1_3_c15 wl1_4_c15 wl1_5_c15 wl1_6_c15 wl1_7_c15
+ wl1_8_c15 wl1_9_c15 wl1_10_c15 wl1_11_c15 wl1_12_c15 wl1_13_c15 wl1_14_c15 wl1_15_c15 wl2_0_c15
+ wl2_1_c15 wl2_2_c15 wl2_3_c15 wl2_4_c15 wl2_5_c15 wl2_6_c15 wl2_7_c15 wl2_8_c15 wl2_9_c15 wl2_10_c15
+ wl2_11_c15 wl2_12_c15 wl2_13_c15 wl2_14_c15 wl2_15_c15 br_0_c15 br_1_c15 br_2_c15 br_3_c15 br_4_c15
+ br_5_c15 br_6_c15 br_7_c15 br_8_c15 br_9_c15 br_10_c15 br_11_c15 br_12_c15 br_13_c15 br_14_c15
+ br_15_c15 pre_n_c15 sae_c15 dout15 vdd_column vss column
xwd15 din_q15 wd_en_c15 bl_15 blb_15 vdd_write_driver vss write_driver

* row lines and strobes, a resistance a column pitch
rwl1_0_c0 wl1_0 wl1_0_c0 1.228
rwl1_0_c1 wl1_0_c0 wl1_0_c1 2.457
rwl1_0_c2 wl1_0_c1 wl1_0_c2 2.457
rwl1_0_c3 wl1_0_c2 wl1_0_c3 2.457
rwl1_0_c4 wl1_0_c3 wl1_0_c4 2.457
rwl1_0_c5 wl1_0_c4 wl1_0_c5 2.457
rwl1_0_c6 wl1_0_c5 wl1_0_c6 2.457
rwl1_0_c7 wl1_0_c6 wl1_0_c7 2.457
rwl1_0_c8 wl1_0_c7 wl1_0_c8 2.457
rwl1_0_c9 wl1_0_c8 wl1_0_c9 2.457
rwl1_0_c10 wl1_0_c9 wl1_0_c10 2.457
rwl1_0_c11 wl1_0_c10 wl1_0_c11 2.457
rwl1_0_c12 wl1_0_c11 wl1_0_c12 2.457
rwl1_0_c13 wl1_0_c12 wl1_0_c13 2.457
rwl1_0_c14 wl1_0_c13 wl1_0_c14 2.457
rwl1_0_c15 wl1_0_c14 wl1_0_c15 2.457
rwl1_1_c0 wl1_1 wl1_1_c0 1.228
rwl1_1_c1 wl1_1_c0 wl1_1_c1 2.457
rwl1_1_c2 wl1_1_c1 wl1_1_c2 2.457
rwl1_1_c3 wl1_1_c2 wl1_1_c3 2.457
rwl1_1_c4 wl1_1_c3 wl1_1_c4 2.457
rwl1_1_c5 wl1_1_c4 wl1_1_c5 2.457
rwl1_1_c6 wl1_1_c5 wl1_1_c6 2.457
rwl1_1_c7 wl1_1_c6 wl1_1_c7 2.457
rwl1_1_c8 wl1_1_c7 wl1_1_c8 2.457
rwl1_1_c9 wl1_1_c8 wl1_1_c9 2.457
rwl1_1_c10 wl1_1_c9 wl1_1_c10 2.457
rwl1_1_c11 wl1_1_c10 wl1_1_c11 2.457
rwl1_1_c12 wl1_1_c11 wl1_1_c12 2.457
rwl1_1_c13 wl1_1_c12 wl1_1_c13 2.457
rwl1_1_c14 wl1_1_c13 wl1_1_c14 2.457
rwl1_1_c15 wl1_1_c14 wl1_1_c15 2.457
rwl1_2_c0 wl1_2 wl1_2_c0 1.228
rwl1_2_c1 wl1_2_c0 wl1_2_c1 2.457
rwl1_2_c2 wl1_2_c1 wl1_2_c2 2.457
rwl1_2_c3 wl1_2_c2 wl1_2_c3 2.457
rwl1_2_c4 wl1_2_c3 wl1_2_c4 2.457
rwl1_2_c5 wl1_2_c4 wl1_2_c5 2.457
rwl1_2_c6 wl1_2_c5 wl1_2_c6 2.457
rwl1_2_c7 wl1_2_c6 wl1_2_c7 2.457
rwl1_2_c8 wl1_2_c7 wl1_2_c8 2.457
rwl1_2_c9 wl1_2_c8 wl1_2_c9 2.457
rwl1_2_c10 wl1_2_c9 wl1_2_c10 2.457
rwl1_2_c11 wl1_2_c10 wl1_2_c11 2.457
rwl1_2_c12 wl1_2_c11 wl1_2_c12 2.457
rwl1_2_c13 wl1_2_c12 wl1_2_c13 2.457
rwl1_2_c14 wl1_2_c13 wl1_2_c14 2.457
rwl1_2_c15 wl1_2_c14 wl1_2_c15 2.457
rwl1_3_c0 wl1_3 wl1_3_c0 1.228
rwl1_3_c1 wl1_3_c0 wl1_3_c1 2.457
rwl1_3_c2 wl1_3_c1 wl1_3_c2 2.457
rwl1_3_c3 wl1_3_c2 wl1_3_c3 2.457
rwl1_3_c4 wl1_3_c3 wl1_3_c4 2.457
rwl1_3_c5 wl1_3_c4 wl1_3_c5 2.457
rwl1_3_c6 wl1_3_c5 wl1_3_c6 2.457
rwl1_3_c7 wl1_3_c6 wl1_3_c7 2.457
rwl1_3_c8 wl1_3_c7 wl1_3_c8 2.457
rwl1_3_c9 wl1_3_c8 wl1_3_c9 2.457
rwl1_3_c10 wl1_3_c9 wl1_3_c10 2.457
rwl1_3_c11 wl1_3_c10 wl1_3_c11 2.457
rwl1_3_c12 wl1_3_c11 wl1_3_c12 2.457
rwl1_3_c13 wl1_3_c12 wl1_3_c13 2.457
rwl1_3_c14 wl1_3_c13 wl1_3_c14 2.457
rwl1_3_c15 wl1_3_c14 wl1_3_c15 2.457
rwl1_4_c0 wl1_4 wl1_4_c0 1.228
rwl1_4_c1 wl1_4_c0 wl1_4_c1 2.457
rwl1_4_c2 wl1_4_c1 wl1_4_c2 2.457
rwl1_4_c3 wl1_4_c2 wl1_4_c3 2.457
rwl1_4_c4 wl1_4_c3 wl1_4_c4 2.457
rwl1_4_c5 wl1_4_c4 wl1_4_c5 2.457
rwl1_4_c6 wl1_4_c5 wl1_4_c6 2.457
rwl1_4_c7 wl1_4_c6 wl1_4_c7 2.457
rwl1_4_c8 wl1_4_c7 wl1_4_c8 2.457
rwl1_4_c9 wl1_4_c8 wl1_4_c9 2.457
rwl1_4_c10 wl1_4_c9 wl1_4_c10 2.457
rwl1_4_c11 wl1_4_c10 wl1_4_c11 2.457
rwl1_4_c12 wl1_4_c11 wl1_4_c12 2.457
rwl1_4_c13 wl1_4_c12 wl1_4_c13 2.457
rwl1_4_c14 wl1_4_c13 wl1_4_c14 2.457
rwl1_4_c15 wl1_4_c14 wl1_4_c15 2.457
rwl1_5_c0 wl1_5 wl1_5_c0 1.228
rwl1_5_c1 wl1_5_c0 wl1_5_c1 2.457
rwl1_5_c2 wl1_5_c1 wl1_5_c2 2.457
rwl1_5_c3 wl1_5_c2 wl1_5_c3 2.457
rwl1_5_c4 wl1_5_c3 wl1_5_c4 2.457
rwl1_5_c5 wl1_5_c4 wl1_5_c5 2.457
rwl1_5_c6 wl1_5_c5 wl1_5_c6 2.457
rwl1_5_c7 wl1_5_c6 wl1_5_c7 2.457
rwl1_5_c8 wl1_5_c7 wl1_5_c8 2.457
rwl1_5_c9 wl1_5_c8 wl1_5_c9 2.457
rwl1_5_c10 wl1_5_c9 wl1_5_c10 2.457
rwl1_5_c11 wl1_5_c10 wl1_5_c11 2.457
rwl1_5_c12 wl1_5_c11 wl1_5_c12 2.457
rwl1_5_c13 wl1_5_c12 wl1_5_c13 2.457
rwl1_5_c14 wl1_5_c13 wl1_5_c14 2.457
rwl1_5_c15 wl1_5_c14 wl1_5_c15 2.457
rwl1_6_c0 wl1_6 wl1_6_c0 1.228
rwl1_6_c1 wl1_6_c0 wl1_6_c1 2.457
rwl1_6_c2 wl1_6_c1 wl1_6_c2 2.457
rwl1_6_c3 wl1_6_c2 wl1_6_c3 2.457
rwl1_6_c4 wl1_6_c3 wl1_6_c4 2.457
rwl1_6_c5 wl1_6_c4 wl1_6_c5 2.457
rwl1_6_c6 wl1_6_c5 wl1_6_c6 2.457
rwl1_6_c7 wl1_6_c6 wl1_6_c7 2.457
rwl1_6_c8 wl1_6_c7 wl1_6_c8 2.457
rwl1_6_c9 wl1_6_c8 wl1_6_c9 2.457
rwl1_6_c10 wl1_6_c9 wl1_6_c10 2.457
rwl1_6_c11 wl1_6_c10 wl1_6_c11 2.457
rwl1_6_c12 wl1_6_c11 wl1_6_c12 2.457
rwl1_6_c13 wl1_6_c12 wl1_6_c13 2.457
rwl1_6_c14 wl1_6_c13 wl1_6_c14 2.457
rwl1_6_c15 wl1_6_c14 wl1_6_c15 2.457
rwl1_7_c0 wl1_7 wl1_7_c0 1.228
rwl1_7_c1 wl1_7_c0 wl1_7_c1 2.457
rwl1_7_c2 wl1_7_c1 wl1_7_c2 2.457
rwl1_7_c3 wl1_7_c2 wl1_7_c3 2.457
rwl1_7_c4 wl1_7_c3 wl1_7_c4 2.457
rwl1_7_c5 wl1_7_c4 wl1_7_c5 2.457
rwl1_7_c6 wl1_7_c5 wl1_7_c6 2.457
rwl1_7_c7 wl1_7_c6 wl1_7_c7 2.457
rwl1_7_c8 wl1_7_c7 wl1_7_c8 2.457
rwl1_7_c9 wl1_7_c8 wl1_7_c9 2.457
rwl1_7_c10 wl1_7_c9 wl1_7_c10 2.457
rwl1_7_c11 wl1_7_c10 wl1_7_c11 2.457
rwl1_7_c12 wl1_7_c11 wl1_7_c12 2.457
rwl1_7_c13 wl1_7_c12 wl1_7_c13 2.457
rwl1_7_c14 wl1_7_c13 wl1_7_c14 2.457
rwl1_7_c15 wl1_7_c14 wl1_7_c15 2.457
rwl1_8_c0 wl1_8 wl1_8_c0 1.228
rwl1_8_c1 wl1_8_c0 wl1_8_c1 2.457
rwl1_8_c2 wl1_8_c1 wl1_8_c2 2.457
rwl1_8_c3 wl1_8_c2 wl1_8_c3 2.457
rwl1_8_c4 wl1_8_c3 wl1_8_c4 2.457
rwl1_8_c5 wl1_8_c4 wl1_8_c5 2.457
rwl1_8_c6 wl1_8_c5 wl1_8_c6 2.457
rwl1_8_c7 wl1_8_c6 wl1_8_c7 2.457
rwl1_8_c8 wl1_8_c7 wl1_8_c8 2.457
rwl1_8_c9 wl1_8_c8 wl1_8_c9 2.457
rwl1_8_c10 wl1_8_c9 wl1_8_c10 2.457
rwl1_8_c11 wl1_8_c10 wl1_8_c11 2.457
rwl1_8_c12 wl1_8_c11 wl1_8_c12 2.457
rwl1_8_c13 wl1_8_c12 wl1_8_c13 2.457
rwl1_8_c14 wl1_8_c13 wl1_8_c14 2.457
rwl1_8_c15 wl1_8_c14 wl1_8_c15 2.457
rwl1_9_c0 wl1_9 wl1_9_c0 1.228
rwl1_9_c1 wl1_9_c0 wl1_9_c1 2.457
rwl1_9_c2 wl1_9_c1 wl1_9_c2 2.457
rwl1_9_c3 wl1_9_c2 wl1_9_c3 2.457
rwl1_9_c4 wl1_9_c3 wl1_9_c4 2.457
rwl1_9_c5 wl1_9_c4 wl1_9_c5 2.457
rwl1_9_c6 wl1_9_c5 wl1_9_c6 2.457
rwl1_9_c7 wl1_9_c6 wl1_9_c7 2.457
rwl1_9_c8 wl1_9_c7 wl1_9_c8 2.457
rwl1_9_c9 wl1_9_c8 wl1_9_c9 2.457
rwl1_9_c10 wl1_9_c9 wl1_9_c10 2.457
rwl1_9_c11 wl1_9_c10 wl1_9_c11 2.457
rwl1_9_c12 wl1_9_c11 wl1_9_c12 2.457
rwl1_9_c13 wl1_9_c12 wl1_9_c13 2.457
rwl1_9_c14 wl1_9_c13 wl1_9_c14 2.457
rwl1_9_c15 wl1_9_c14 wl1_9_c15 2.457
rwl1_10_c0 wl1_10 wl1_10_c0 1.228
rwl1_10_c1 wl1_10_c0 wl1_10_c1 2.457
rwl1_10_c2 wl1_10_c1 wl1_10_c2 2.457
rwl1_10_c3 wl1_10_c2 wl1_10_c3 2.457
rwl1_10_c4 wl1_10_c3 wl1_10_c4 2.457
rwl1_10_c5 wl1_10_c4 wl1_10_c5 2.457
rwl1_10_c6 wl1_10_c5 wl1_10_c6 2.457
rwl1_10_c7 wl1_10_c6 wl1_10_c7 2.457
rwl1_10_c8 wl1_10_c7 wl1_10_c8 2.457
rwl1_10_c9 wl1_10_c8 wl1_10_c9 2.457
rwl1_10_c10 wl1_10_c9 wl1_10_c10 2.457
rwl1_10_c11 wl1_10_c10 wl1_10_c11 2.457
rwl1_10_c12 wl1_10_c11 wl1_10_c12 2.457
rwl1_10_c13 wl1_10_c12 wl1_10_c13 2.457
rwl1_10_c14 wl1_10_c13 wl1_10_c14 2.457
rwl1_10_c15 wl1_10_c14 wl1_10_c15 2.457
rwl1_11_c0 wl1_11 wl1_11_c0 1.228
rwl1_11_c1 wl1_11_c0 wl1_11_c1 2.457
rwl1_11_c2 wl1_11_c1 wl1_11_c2 2.457
rwl1_11_c3 wl1_11_c2 wl1_11_c3 2.457
rwl1_11_c4 wl1_11_c3 wl1_11_c4 2.457
rwl1_11_c5 wl1_11_c4 wl1_11_c5 2.457
rwl1_11_c6 wl1_11_c5 wl1_11_c6 2.457
rwl1_11_c7 wl1_11_c6 wl1_11_c7 2.457
rwl1_11_c8 wl1_11_c7 wl1_11_c8 2.457
rwl1_11_c9 wl1_11_c8 wl1_11_c9 2.457
rwl1_11_c10 wl1_11_c9 wl1_11_c10 2.457
rwl1_11_c11 wl1_11_c10 wl1_11_c11 2.457
rwl1_11_c12 wl1_11_c11 wl1_11_c12 2.457
rwl1_11_c13 wl1_11_c12 wl1_11_c13 2.457
rwl1_11_c14 wl1_11_c13 wl1_11_c14 2.457
rwl1_11_c15 wl1_11_c14 wl1_11_c15 2.457
rwl1_12_c0 wl1_12 wl1_12_c0 1.228
rwl1_12_c1 wl1_12_c0 wl1_12_c1 2.457
rwl1_12_c2 wl1_12_c1 wl1_12_c2 2.457
rwl1_12_c3 wl1_12_c2 wl1_12_c3 2.457
rwl1_12_c4 wl1_12_c3 wl1_12_c4 2.457
rwl1_12_c5 wl1_12_c4 wl1_12_c5 2.457
rwl1_12_c6 wl1_12_c5 wl1_12_c6 2.457
rwl1_12_c7 wl1_12_c6 wl1_12_c7 2.457
rwl1_12_c8 wl1_12_c7 wl1_12_c8 2.457
rwl1_12_c9 wl1_12_c8 wl1_12_c9 2.457
rwl1_12_c10 wl1_12_c9 wl1_12_c10 2.457
rwl1_12_c11 wl1_12_c10 wl1_12_c11 2.457
rwl1_12_c12 wl1_12_c11 wl1_12_c12 2.457
rwl1_12_c13 wl1_12_c12 wl1_12_c13 2.457
rwl1_12_c14 wl1_12_c13 wl1_12_c14 2.457
rwl1_12_c15 wl1_12_c14 wl1_12_c15 2.457
rwl1_13_c0 wl1_13 wl1_13_c0 1.228
rwl1_13_c1 wl1_13_c0 wl1_13_c1 2.457
rwl1_13_c2 wl1_13_c1 wl1_13_c2 2.457
rwl1_13_c3 wl1_13_c2 wl1_13_c3 2.457
rwl1_13_c4 wl1_13_c3 wl1_13_c4 2.457
rwl1_13_c5 wl1_13_c4 wl1_13_c5 2.457
rwl1_13_c6 wl1_13_c5 wl1_13_c6 2.457
rwl1_13_c7 wl1_13_c6 wl1_13_c7 2.457
rwl1_13_c8 wl1_13_c7 wl1_13_c8 2.457
rwl1_13_c9 wl1_13_c8 wl1_13_c9 2.457
rwl1_13_c10 wl1_13_c9 wl1_13_c10 2.457
rwl1_13_c11 wl1_13_c10 wl1_13_c11 2.457
rwl1_13_c12 wl1_13_c11 wl1_13_c12 2.457
rwl1_13_c13 wl1_13_c12 wl1_13_c13 2.457
rwl1_13_c14 wl1_13_c13 wl1_13_c14 2.457
rwl1_13_c15 wl1_13_c14 wl1_13_c15 2.457
rwl1_14_c0 wl1_14 wl1_14_c0 1.228
rwl1_14_c1 wl1_14_c0 wl1_14_c1 2.457
rwl1_14_c2 wl1_14_c1 wl1_14_c2 2.457
rwl1_14_c3 wl1_14_c2 wl1_14_c3 2.457
rwl1_14_c4 wl1_14_c3 wl1_14_c4 2.457
rwl1_14_c5 wl1_14_c4 wl1_14_c5 2.457
rwl1_14_c6 wl1_14_c5 wl1_14_c6 2.457
rwl1_14_c7 wl1_14_c6 wl1_14_c7 2.457
rwl1_14_c8 wl1_14_c7 wl1_14_c8 2.457
rwl1_14_c9 wl1_14_c8 wl1_14_c9 2.457
rwl1_14_c10 wl1_14_c9 wl1_14_c10 2.457
rwl1_14_c11 wl1_14_c10 wl1_14_c11 2.457
rwl1_14_c12 wl1_14_c11 wl1_14_c12 2.457
rwl1_14_c13 wl1_14_c12 wl1_14_c13 2.457
rwl1_14_c14 wl1_14_c13 wl1_14_c14 2.457
rwl1_14_c15 wl1_14_c14 wl1_14_c15 2.457
rwl1_15_c0 wl1_15 wl1_15_c0 1.228
rwl1_15_c1 wl1_15_c0 wl1_15_c1 2.457
rwl1_15_c2 wl1_15_c1 wl1_15_c2 2.457
rwl1_15_c3 wl1_15_c2 wl1_15_c3 2.457
rwl1_15_c4 wl1_15_c3 wl1_15_c4 2.457
rwl1_15_c5 wl1_15_c4 wl1_15_c5 2.457
rwl1_15_c6 wl1_15_c5 wl1_15_c6 2.457
rwl1_15_c7 wl1_15_c6 wl1_15_c7 2.457
rwl1_15_c8 wl1_15_c7 wl1_15_c8 2.457
rwl1_15_c9 wl1_15_c8 wl1_15_c9 2.457
rwl1_15_c10 wl1_15_c9 wl1_15_c10 2.457
rwl1_15_c11 wl1_15_c10 wl1_15_c11 2.457
rwl1_15_c12 wl1_15_c11 wl1_15_c12 2.457
rwl1_15_c13 wl1_15_c12 wl1_15_c13 2.457
rwl1_15_c14 wl1_15_c13 wl1_15_c14 2.457
rwl1_15_c15 wl1_15_c14 wl1_15_c15 2.457
rwl2_0_c0 wl2_0 wl2_0_c0 1.228
rwl2_0_c1 wl2_0_c0 wl2_0_c1 2.457
rwl2_0_c2 wl2_0_c1 wl2_0_c2 2.457
rwl2_0_c3 wl2_0_c2 wl2_0_c3 2.457
rwl2_0_c4 wl2_0_c3 wl2_0_c4 2.457
rwl2_0_c5 wl2_0_c4 wl2_0_c5 2.457
rwl2_0_c6 wl2_0_c5 wl2_0_c6 2.457
rwl2_0_c7 wl2_0_c6 wl2_0_c7 2.457
rwl2_0_c8 wl2_0_c7 wl2_0_c8 2.457
rwl2_0_c9 wl2_0_c8 wl2_0_c9 2.457
rwl2_0_c10 wl2_0_c9 wl2_0_c10 2.457
rwl2_0_c11 wl2_0_c10 wl2_0_c11 2.457
rwl2_0_c12 wl2_0_c11 wl2_0_c12 2.457
rwl2_0_c13 wl2_0_c12 wl2_0_c13 2.457
rwl2_0_c14 wl2_0_c13 wl2_0_c14 2.457
rwl2_0_c15 wl2_0_c14 wl2_0_c15 2.457
rwl2_1_c0 wl2_1 wl2_1_c0 1.228
rwl2_1_c1 wl2_1_c0 wl2_1_c1 2.457
rwl2_1_c2 wl2_1_c1 wl2_1_c2 2.457
rwl2_1_c3 wl2_1_c2 wl2_1_c3 2.457
rwl2_1_c4 wl2_1_c3 wl2_1_c4 2.457
rwl2_1_c5 wl2_1_c4 wl2_1_c5 2.457
rwl2_1_c6 wl2_1_c5 wl2_1_c6 2.457
rwl2_1_c7 wl2_1_c6 wl2_1_c7 2.457
rwl2_1_c8 wl2_1_c7 wl2_1_c8 2.457
rwl2_1_c9 wl2_1_c8 wl2_1_c9 2.457
rwl2_1_c10 wl2_1_c9 wl2_1_c10 2.457
rwl2_1_c11 wl2_1_c10 wl2_1_c11 2.457
rwl2_1_c12 wl2_1_c11 wl2_1_c12 2.457
rwl2_1_c13 wl2_1_c12 wl2_1_c13 2.457
rwl2_1_c14 wl2_1_c13 wl2_1_c14 2.457
rwl2_1_c15 wl2_1_c14 wl2_1_c15 2.457
rwl2_2_c0 wl2_2 wl2_2_c0 1.228
rwl2_2_c1 wl2_2_c0 wl2_2_c1 2.457
rwl2_2_c2 wl2_2_c1 wl2_2_c2 2.457
rwl2_2_c3 wl2_2_c2 wl2_2_c3 2.457
rwl2_2_c4 wl2_2_c3 wl2_2_c4 2.457
rwl2_2_c5 wl2_2_c4 wl2_2_c5 2.457
rwl2_2_c6 wl2_2_c5 wl2_2_c6 2.457
rwl2_2_c7 wl2_2_c6 wl2_2_c7 2.457
rwl2_2_c8 wl2_2_c7 wl2_2_c8 2.457
rwl2_2_c9 wl2_2_c8 wl2_2_c9 2.457
rwl2_2_c10 wl2_2_c9 wl2_2_c10 2.457
rwl2_2_c11 wl2_2_c10 wl2_2_c11 2.457
rwl2_2_c12 wl2_2_c11 wl2_2_c12 2.457
rwl2_2_c13 wl2_2_c12 wl2_2_c13 2.457
rwl2_2_c14 wl2_2_c13 wl2_2_c14 2.457
rwl2_2_c15 wl2_2_c14 wl2_2_c15 2.457
rwl2_3_c0 wl2_3 wl2_3_c0 1.228
rwl2_3_c1 wl2_3_c0 wl2_3_c1 2.457
rwl2_3_c2 wl2_3_c1 wl2_3_c2 2.457
rwl2_3_c3 wl2_3_c2 wl2_3_c3 2.457
rwl2_3_c4 wl2_3_c3 wl2_3_c4 2.457
rwl2_3_c5 wl2_3_c4 wl2_3_c5 2.457
rwl2_3_c6 wl2_3_c5 wl2_3_c6 2.457
rwl2_3_c7 wl2_3_c6 wl2_3_c7 2.457
rwl2_3_c8 wl2_3_c7 wl2_3_c8 2.457
rwl2_3_c9 wl2_3_c8 wl2_3_c9 2.457
rwl2_3_c10 wl2_3_c9 wl2_3_c10 2.457
rwl2_3_c11 wl2_3_c10 wl2_3_c11 2.457
rwl2_3_c12 wl2_3_c11 wl2_3_c12 2.457
rwl2_3_c13 wl2_3_c12 wl2_3_c13 2.457
rwl2_3_c14 wl2_3_c13 wl2_3_c14 2.457
rwl2_3_c15 wl2_3_c14 wl2_3_c15 2.457
rwl2_4_c0 wl2_4 wl2_4_c0 1.228
rwl2_4_c1 wl2_4_c0 wl2_4_c1 2.457
rwl2_4_c2 wl2_4_c1 wl2_4_c2 2.457
rwl2_4_c3 wl2_4_c2 wl2_4_c3 2.457
rwl2_4_c4 wl2_4_c3 wl2_4_c4 2.457
rwl2_4_c5 wl2_4_c4 wl2_4_c5 2.457
rwl2_4_c6 wl2_4_c5 wl2_4_c6 2.457
rwl2_4_c7 wl2_4_c6 wl2_4_c7 2.457
rwl2_4_c8 wl2_4_c7 wl2_4_c8 2.457
rwl2_4_c9 wl2_4_c8 wl2_4_c9 2.457
rwl2_4_c10 wl2_4_c9 wl2_4_c10 2.457
rwl2_4_c11 wl2_4_c10 wl2_4_c11 2.457
rwl2_4_c12 wl2_4_c11 wl2_4_c12 2.457
rwl2_4_c13 wl2_4_c12 wl2_4_c13 2.457
rwl2_4_c14 wl2_4_c13 wl2_4_c14 2.457
rwl2_4_c15 wl2_4_c14 wl2_4_c15 2.457
rwl2_5_c0 wl2_5 wl2_5_c0 1.228
rwl2_5_c1 wl2_5_c0 wl2_5_c1 2.457
rwl2_5_c2 wl2_5_c1 wl2_5_c2 2.457
rwl2_5_c3 wl2_5_c2 wl2_5_c3 2.457
rwl2_5_c4 wl2_5_c3 wl2_5_c4 2.457
rwl2_5_c5 wl2_5_c4 wl2_5_c5 2.457
rwl2_5_c6 wl2_5_c5 wl2_5_c6 2.457
rwl2_5_c7 wl2_5_c6 wl2_5_c7 2.457
rwl2_5_c8 wl2_5_c7 wl2_5_c8 2.457
rwl2_5_c9 wl2_5_c8 wl2_5_c9 2.457
rwl2_5_c10 wl2_5_c9 wl2_5_c10 2.457
rwl2_5_c11 wl2_5_c10 wl2_5_c11 2.457
rwl2_5_c12 wl2_5_c11 wl2_5_c12 2.457
rwl2_5_c13 wl2_5_c12 wl2_5_c13 2.457
rwl2_5_c14 wl2_5_c13 wl2_5_c14 2.457
rwl2_5_c15 wl2_5_c14 wl2_5_c15 2.457
rwl2_6_c0 wl2_6 wl2_6_c0 1.228
rwl2_6_c1 wl2_6_c0 wl2_6_c1 2.457
rwl2_6_c2 wl2_6_c1 wl2_6_c2 2.457
rwl2_6_c3 wl2_6_c2 wl2_6_c3 2.457
rwl2_6_c4 wl2_6_c3 wl2_6_c4 2.457
rwl2_6_c5 wl2_6_c4 wl2_6_c5 2.457
rwl2_6_c6 wl2_6_c5 wl2_6_c6 2.457
rwl2_6_c7 wl2_6_c6 wl2_6_c7 2.457
rwl2_6_c8 wl2_6_c7 wl2_6_c8 2.457
rwl2_6_c9 wl2_6_c8 wl2_6_c9 2.457
rwl2_6_c10 wl2_6_c9 wl2_6_c10 2.457
rwl2_6_c11 wl2_6_c10 wl2_6_c11 2.457
rwl2_6_c12 wl2_6_c11 wl2_6_c12 2.457
rwl2_6_c13 wl2_6_c12 wl2_6_c13 2.457
rwl2_6_c14 wl2_6_c13 wl2_6_c14 2.457
rwl2_6_c15 wl2_6_c14 wl2_6_c15 2.457
rwl2_7_c0 wl2_7 wl2_7_c0 1.228
rwl2_7_c1 wl2_7_c0 wl2_7_c1 2.457
rwl2_7_c2 wl2_7_c1 wl2_7_c2 2.457
rwl2_7_c3 wl2_7_c2 wl2_7_c3 2.457
rwl2_7_c4 wl2_7_c3 wl2_7_c4 2.457
rwl2_7_c5 wl2_7_c4 wl2_7_c5 2.457
rwl2_7_c6 wl2_7_c5 wl2_7_c6 2.457
rwl2_7_c7 wl2_7_c6 wl2_7_c7 2.457
rwl2_7_c8 wl2_7_c7 wl2_7_c8 2.457
rwl2_7_c9 wl2_7_c8 wl2_7_c9 2.457
rwl2_7_c10 wl2_7_c9 wl2_7_c10 2.457
rwl2_7_c11 wl2_7_c10 wl2_7_c11 2.457
rwl2_7_c12 wl2_7_c11 wl2_7_c12 2.457
rwl2_7_c13 wl2_7_c12 wl2_7_c13 2.457
rwl2_7_c14 wl2_7_c13 wl2_7_c14 2.457
rwl2_7_c15 wl2_7_c14 wl2_7_c15 2.457
rwl2_8_c0 wl2_8 wl2_8_c0 1.228
rwl2_8_c1 wl2_8_c0 wl2_8_c1 2.457
rwl2_8_c2 wl2_8_c1 wl2_8_c2 2.457
rwl2_8_c3 wl2_8_c2 wl2_8_c3 2.457
rwl2_8_c4 wl2_8_c3 wl2_8_c4 2.457
rwl2_8_c5 wl2_8_c4 wl2_8_c5 2.457
rwl2_8_c6 wl2_8_c5 wl2_8_c6 2.457
rwl2_8_c7 wl2_8_c6 wl2_8_c7 2.457
rwl2_8_c8 wl2_8_c7 wl2_8_c8 2.457
rwl2_8_c9 wl2_8_c8 wl2_8_c9 2.457
rwl2_8_c10 wl2_8_c9 wl2_8_c10 2.457
rwl2_8_c11 wl2_8_c10 wl2_8_c11 2.457
rwl2_8_c12 wl2_8_c11 wl2_8_c12 2.457
rwl2_8_c13 wl2_8_c12 wl2_8_c13 2.457
rwl2_8_c14 wl2_8_c13 wl2_8_c14 2.457
rwl2_8_c15 wl2_8_c14 wl2_8_c15 2.457
rwl2_9_c0 wl2_9 wl2_9_c0 1.228
rwl2_9_c1 wl2_9_c0 wl2_9_c1 2.457
rwl2_9_c2 wl2_9_c1 wl2_9_c2 2.457
rwl2_9_c3 wl2_9_c2 wl2_9_c3 2.457
rwl2_9_c4 wl2_9_c3 wl2_9_c4 2.457
rwl2_9_c5 wl2_9_c4 wl2_9_c5 2.457
rwl2_9_c6 wl2_9_c5 wl2_9_c6 2.457
rwl2_9_c7 wl2_9_c6 wl2_9_c7 2.457
rwl2_9_c8 wl2_9_c7 wl2_9_c8 2.457
rwl2_9_c9 wl2_9_c8 wl2_9_c9 2.457
rwl2_9_c10 wl2_9_c9 wl2_9_c10 2.457
rwl2_9_c11 wl2_9_c10 wl2_9_c11 2.457
rwl2_9_c12 wl2_9_c11 wl2_9_c12 2.457
rwl2_9_c13 wl2_9_c12 wl2_9_c13 2.457
rwl2_9_c14 wl2_9_c13 wl2_9_c14 2.457
rwl2_9_c15 wl2_9_c14 wl2_9_c15 2.457
rwl2_10_c0 wl2_10 wl2_10_c0 1.228
rwl2_10_c1 wl2_10_c0 wl2_10_c1 2.457
rwl2_10_c2 wl2_10_c1 wl2_10_c2 2.457
rwl2_10_c3 wl2_10_c2 wl2_10_c3 2.457
rwl2_10_c4 wl2_10_c3 wl2_10_c4 2.457
rwl2_10_c5 wl2_10_c4 wl2_10_c5 2.457
rwl2_10_c6 wl2_10_c5 wl2_10_c6 2.457
rwl2_10_c7 wl2_10_c6 wl2_10_c7 2.457
rwl2_10_c8 wl2_10_c7 wl2_10_c8 2.457
rwl2_10_c9 wl2_10_c8 wl2_10_c9 2.457
rwl2_10_c10 wl2_10_c9 wl2_10_c10 2.457
rwl2_10_c11 wl2_10_c10 wl2_10_c11 2.457
rwl2_10_c12 wl2_10_c11 wl2_10_c12 2.457
rwl2_10_c13 wl2_10_c12 wl2_10_c13 2.457
rwl2_10_c14 wl2_10_c13 wl2_10_c14 2.457
rwl2_10_c15 wl2_10_c14 wl2_10_c15 2.457
rwl2_11_c0 wl2_11 wl2_11_c0 1.228
rwl2_11_c1 wl2_11_c0 wl2_11_c1 2.457
rwl2_11_c2 wl2_11_c1 wl2_11_c2 2.457
rwl2_11_c3 wl2_11_c2 wl2_11_c3 2.457
rwl2_11_c4 wl2_11_c3 wl2_11_c4 2.457
rwl2_11_c5 wl2_11_c4 wl2_11_c5 2.457
rwl2_11_c6 wl2_11_c5 wl2_11_c6 2.457
rwl2_11_c7 wl2_11_c6 wl2_11_c7 2.457
rwl2_11_c8 wl2_11_c7 wl2_11_c8 2.457
rwl2_11_c9 wl2_11_c8 wl2_11_c9 2.457
rwl2_11_c10 wl2_11_c9 wl2_11_c10 2.457
rwl2_11_c11 wl2_11_c10 wl2_11_c11 2.457
rwl2_11_c12 wl2_11_c11 wl2_11_c12 2.457
rwl2_11_c13 wl2_11_c12 wl2_11_c13 2.457
rwl2_11_c14 wl2_11_c13 wl2_11_c14 2.457
rwl2_11_c15 wl2_11_c14 wl2_11_c15 2.457
rwl2_12_c0 wl2_12 wl2_12_c0 1.228
rwl2_12_c1 wl2_12_c0 wl2_12_c1 2.457
rwl2_12_c2 wl2_12_c1 wl2_12_c2 2.457
rwl2_12_c3 wl2_12_c2 wl2_12_c3 2.457
rwl2_12_c4 wl2_12_c3 wl2_12_c4 2.457
rwl2_12_c5 wl2_12_c4 wl2_12_c5 2.457
rwl2_12_c6 wl2_12_c5 wl2_12_c6 2.457
rwl2_12_c7 wl2_12_c6 wl2_12_c7 2.457
rwl2_12_c8 wl2_12_c7 wl2_12_c8 2.457
rwl2_12_c9 wl2_12_c8 wl2_12_c9 2.457
rwl2_12_c10 wl2_12_c9 wl2_12_c10 2.457
rwl2_12_c11 wl2_12_c10 wl2_12_c11 2.457
rwl2_12_c12 wl2_12_c11 wl2_12_c12 2.457
rwl2_12_c13 wl2_12_c12 wl2_12_c13 2.457
rwl2_12_c14 wl2_12_c13 wl2_12_c14 2.457
rwl2_12_c15 wl2_12_c14 wl2_12_c15 2.457
rwl2_13_c0 wl2_13 wl2_13_c0 1.228
rwl2_13_c1 wl2_13_c0 wl2_13_c1 2.457
rwl2_13_c2 wl2_13_c1 wl2_13_c2 2.457
rwl2_13_c3 wl2_13_c2 wl2_13_c3 2.457
rwl2_13_c4 wl2_13_c3 wl2_13_c4 2.457
rwl2_13_c5 wl2_13_c4 wl2_13_c5 2.457
rwl2_13_c6 wl2_13_c5 wl2_13_c6 2.457
rwl2_13_c7 wl2_13_c6 wl2_13_c7 2.457
rwl2_13_c8 wl2_13_c7 wl2_13_c8 2.457
rwl2_13_c9 wl2_13_c8 wl2_13_c9 2.457
rwl2_13_c10 wl2_13_c9 wl2_13_c10 2.457
rwl2_13_c11 wl2_13_c10 wl2_13_c11 2.457
rwl2_13_c12 wl2_13_c11 wl2_13_c12 2.457
rwl2_13_c13 wl2_13_c12 wl2_13_c13 2.457
rwl2_13_c14 wl2_13_c13 wl2_13_c14 2.457
rwl2_13_c15 wl2_13_c14 wl2_13_c15 2.457
rwl2_14_c0 wl2_14 wl2_14_c0 1.228
rwl2_14_c1 wl2_14_c0 wl2_14_c1 2.457
rwl2_14_c2 wl2_14_c1 wl2_14_c2 2.457
rwl2_14_c3 wl2_14_c2 wl2_14_c3 2.457
rwl2_14_c4 wl2_14_c3 wl2_14_c4 2.457
rwl2_14_c5 wl2_14_c4 wl2_14_c5 2.457
rwl2_14_c6 wl2_14_c5 wl2_14_c6 2.457
rwl2_14_c7 wl2_14_c6 wl2_14_c7 2.457
rwl2_14_c8 wl2_14_c7 wl2_14_c8 2.457
rwl2_14_c9 wl2_14_c8 wl2_14_c9 2.457
rwl2_14_c10 wl2_14_c9 wl2_14_c10 2.457
rwl2_14_c11 wl2_14_c10 wl2_14_c11 2.457
rwl2_14_c12 wl2_14_c11 wl2_14_c12 2.457
rwl2_14_c13 wl2_14_c12 wl2_14_c13 2.457
rwl2_14_c14 wl2_14_c13 wl2_14_c14 2.457
rwl2_14_c15 wl2_14_c14 wl2_14_c15 2.457
rwl2_15_c0 wl2_15 wl2_15_c0 1.228
rwl2_15_c1 wl2_15_c0 wl2_15_c1 2.457
rwl2_15_c2 wl2_15_c1 wl2_15_c2 2.457
rwl2_15_c3 wl2_15_c2 wl2_15_c3 2.457
rwl2_15_c4 wl2_15_c3 wl2_15_c4 2.457
rwl2_15_c5 wl2_15_c4 wl2_15_c5 2.457
rwl2_15_c6 wl2_15_c5 wl2_15_c6 2.457
rwl2_15_c7 wl2_15_c6 wl2_15_c7 2.457
rwl2_15_c8 wl2_15_c7 wl2_15_c8 2.457
rwl2_15_c9 wl2_15_c8 wl2_15_c9 2.457
rwl2_15_c10 wl2_15_c9 wl2_15_c10 2.457
rwl2_15_c11 wl2_15_c10 wl2_15_c11 2.457
rwl2_15_c12 wl2_15_c11 wl2_15_c12 2.457
rwl2_15_c13 wl2_15_c12 wl2_15_c13 2.457
rwl2_15_c14 wl2_15_c13 wl2_15_c14 2.457
rwl2_15_c15 wl2_15_c14 wl2_15_c15 2.457
rbr_0_c0 br_0 br_0_c0 1.228
rbr_0_c1 br_0_c0 br_0_c1 2.457
rbr_0_c2 br_0_c1 br_0_c2 2.457
rbr_0_c3 br_0_c2 br_0_c3 2.457
rbr_0_c4 br_0_c3 br_0_c4 2.457
rbr_0_c5 br_0_c4 br_0_c5 2.457
rbr_0_c6 br_0_c5 br_0_c6 2.457
rbr_0_c7 br_0_c6 br_0_c7 2.457
rbr_0_c8 br_0_c7 br_0_c8 2.457
rbr_0_c9 br_0_c8 br_0_c9 2.457
rbr_0_c10 br_0_c9 br_0_c10 2.457
rbr_0_c11 br_0_c10 br_0_c11 2.457
rbr_0_c12 br_0_c11 br_0_c12 2.457
rbr_0_c13 br_0_c12 br_0_c13 2.457
rbr_0_c14 br_0_c13 br_0_c14 2.457
rbr_0_c15 br_0_c14 br_0_c15 2.457
rbr_1_c0 br_1 br_1_c0 1.228
rbr_1_c1 br_1_c0 br_1_c1 2.457
rbr_1_c2 br_1_c1 br_1_c2 2.457
rbr_1_c3 br_1_c2 br_1_c3 2.457
rbr_1_c4 br_1_c3 br_1_c4 2.457
rbr_1_c5 br_1_c4 br_1_c5 2.457
rbr_1_c6 br_1_c5 br_1_c6 2.457
rbr_1_c7 br_1_c6 br_1_c7 2.457
rbr_1_c8 br_1_c7 br_1_c8 2.457
rbr_1_c9 br_1_c8 br_1_c9 2.457
rbr_1_c10 br_1_c9 br_1_c10 2.457
rbr_1_c11 br_1_c10 br_1_c11 2.457
rbr_1_c12 br_1_c11 br_1_c12 2.457
rbr_1_c13 br_1_c12 br_1_c13 2.457
rbr_1_c14 br_1_c13 br_1_c14 2.457
rbr_1_c15 br_1_c14 br_1_c15 2.457
rbr_2_c0 br_2 br_2_c0 1.228
rbr_2_c1 br_2_c0 br_2_c1 2.457
rbr_2_c2 br_2_c1 br_2_c2 2.457
rbr_2_c3 br_2_c2 br_2_c3 2.457
rbr_2_c4 br_2_c3 br_2_c4 2.457
rbr_2_c5 br_2_c4 br_2_c5 2.457
rbr_2_c6 br_2_c5 br_2_c6 2.457
rbr_2_c7 br_2_c6 br_2_c7 2.457
rbr_2_c8 br_2_c7 br_2_c8 2.457
rbr_2_c9 br_2_c8 br_2_c9 2.457
rbr_2_c10 br_2_c9 br_2_c10 2.457
rbr_2_c11 br_2_c10 br_2_c11 2.457
rbr_2_c12 br_2_c11 br_2_c12 2.457
rbr_2_c13 br_2_c12 br_2_c13 2.457
rbr_2_c14 br_2_c13 br_2_c14 2.457
rbr_2_c15 br_2_c14 br_2_c15 2.457
rbr_3_c0 br_3 br_3_c0 1.228
rbr_3_c1 br_3_c0 br_3_c1 2.457
rbr_3_c2 br_3_c1 br_3_c2 2.457
rbr_3_c3 br_3_c2 br_3_c3 2.457
rbr_3_c4 br_3_c3 br_3_c4 2.457
rbr_3_c5 br_3_c4 br_3_c5 2.457
rbr_3_c6 br_3_c5 br_3_c6 2.457
rbr_3_c7 br_3_c6 br_3_c7 2.457
rbr_3_c8 br_3_c7 br_3_c8 2.457
rbr_3_c9 br_3_c8 br_3_c9 2.457
rbr_3_c10 br_3_c9 br_3_c10 2.457
rbr_3_c11 br_3_c10 br_3_c11 2.457
rbr_3_c12 br_3_c11 br_3_c12 2.457
rbr_3_c13 br_3_c12 br_3_c13 2.457
rbr_3_c14 br_3_c13 br_3_c14 2.457
rbr_3_c15 br_3_c14 br_3_c15 2.457
rbr_4_c0 br_4 br_4_c0 1.228
rbr_4_c1 br_4_c0 br_4_c1 2.457
rbr_4_c2 br_4_c1 br_4_c2 2.457
rbr_4_c3 br_4_c2 br_4_c3 2.457
rbr_4_c4 br_4_c3 br_4_c4 2.457
rbr_4_c5 br_4_c4 br_4_c5 2.457
rbr_4_c6 br_4_c5 br_4_c6 2.457
rbr_4_c7 br_4_c6 br_4_c7 2.457
rbr_4_c8 br_4_c7 br_4_c8 2.457
rbr_4_c9 br_4_c8 br_4_c9 2.457
rbr_4_c10 br_4_c9 br_4_c10 2.457
rbr_4_c11 br_4_c10 br_4_c11 2.457
rbr_4_c12 br_4_c11 br_4_c12 2.457
rbr_4_c13 br_4_c12 br_4_c13 2.457
rbr_4_c14 br_4_c13 br_4_c14 2.457
rbr_4_c15 br_4_c14 br_4_c15 2.457
rbr_5_c0 br_5 br_5_c0 1.228
rbr_5_c1 br_5_c0 br_5_c1 2.457
rbr_5_c2 br_5_c1 br_5_c2 2.457
rbr_5_c3 br_5_c2 br_5_c3 2.457
rbr_5_c4 br_5_c3 br_5_c4 2.457
rbr_5_c5 br_5_c4 br_5_c5 2.457
rbr_5_c6 br_5_c5 br_5_c6 2.457
rbr_5_c7 br_5_c6 br_5_c7 2.457
rbr_5_c8 br_5_c7 br_5_c8 2.457
rbr_5_c9 br_5_c8 br_5_c9 2.457
rbr_5_c10 br_5_c9 br_5_c10 2.457
rbr_5_c11 br_5_c10 br_5_c11 2.457
rbr_5_c12 br_5_c11 br_5_c12 2.457
rbr_5_c13 br_5_c12 br_5_c13 2.457
rbr_5_c14 br_5_c13 br_5_c14 2.457
rbr_5_c15 br_5_c14 br_5_c15 2.457
rbr_6_c0 br_6 br_6_c0 1.228
rbr_6_c1 br_6_c0 br_6_c1 2.457
rbr_6_c2 br_6_c1 br_6_c2 2.457
rbr_6_c3 br_6_c2 br_6_c3 2.457
rbr_6_c4 br_6_c3 br_6_c4 2.457
rbr_6_c5 br_6_c4 br_6_c5 2.457
rbr_6_c6 br_6_c5 br_6_c6 2.457
rbr_6_c7 br_6_c6 br_6_c7 2.457
rbr_6_c8 br_6_c7 br_6_c8 2.457
rbr_6_c9 br_6_c8 br_6_c9 2.457
rbr_6_c10 br_6_c9 br_6_c10 2.457
rbr_6_c11 br_6_c10 br_6_c11 2.457
rbr_6_c12 br_6_c11 br_6_c12 2.457
rbr_6_c13 br_6_c12 br_6_c13 2.457
rbr_6_c14 br_6_c13 br_6_c14 2.457
rbr_6_c15 br_6_c14 br_6_c15 2.457
rbr_7_c0 br_7 br_7_c0 1.228
rbr_7_c1 br_7_c0 br_7_c1 2.457
rbr_7_c2 br_7_c1 br_7_c2 2.457
rbr_7_c3 br_7_c2 br_7_c3 2.457
rbr_7_c4 br_7_c3 br_7_c4 2.457
rbr_7_c5 br_7_c4 br_7_c5 2.457
rbr_7_c6 br_7_c5 br_7_c6 2.457
rbr_7_c7 br_7_c6 br_7_c7 2.457
rbr_7_c8 br_7_c7 br_7_c8 2.457
rbr_7_c9 br_7_c8 br_7_c9 2.457
rbr_7_c10 br_7_c9 br_7_c10 2.457
rbr_7_c11 br_7_c10 br_7_c11 2.457
rbr_7_c12 br_7_c11 br_7_c12 2.457
rbr_7_c13 br_7_c12 br_7_c13 2.457
rbr_7_c14 br_7_c13 br_7_c14 2.457
rbr_7_c15 br_7_c14 br_7_c15 2.457
rbr_8_c0 br_8 br_8_c0 1.228
rbr_8_c1 br_8_c0 br_8_c1 2.457
rbr_8_c2 br_8_c1 br_8_c2 2.457
rbr_8_c3 br_8_c2 br_8_c3 2.457
rbr_8_c4 br_8_c3 br_8_c4 2.457
rbr_8_c5 br_8_c4 br_8_c5 2.457
rbr_8_c6 br_8_c5 br_8_c6 2.457
rbr_8_c7 br_8_c6 br_8_c7 2.457
rbr_8_c8 br_8_c7 br_8_c8 2.457
rbr_8_c9 br_8_c8 br_8_c9 2.457
rbr_8_c10 br_8_c9 br_8_c10 2.457
rbr_8_c11 br_8_c10 br_8_c11 2.457
rbr_8_c12 br_8_c11 br_8_c12 2.457
rbr_8_c13 br_8_c12 br_8_c13 2.457
rbr_8_c14 br_8_c13 br_8_c14 2.457
rbr_8_c15 br_8_c14 br_8_c15 2.457
rbr_9_c0 br_9 br_9_c0 1.228
rbr_9_c1 br_9_c0 br_9_c1 2.457
rbr_9_c2 br_9_c1 br_9_c2 2.457
rbr_9_c3 br_9_c2 br_9_c3 2.457
rbr_9_c4 br_9_c3 br_9_c4 2.457
rbr_9_c5 br_9_c4 br_9_c5 2.457
rbr_9_c6 br_9_c5 br_9_c6 2.457
rbr_9_c7 br_9_c6 br_9_c7 2.457
rbr_9_c8 br_9_c7 br_9_c8 2.457
rbr_9_c9 br_9_c8 br_9_c9 2.457
rbr_9_c10 br_9_c9 br_9_c10 2.457
rbr_9_c11 br_9_c10 br_9_c11 2.457
rbr_9_c12 br_9_c11 br_9_c12 2.457
rbr_9_c13 br_9_c12 br_9_c13 2.457
rbr_9_c14 br_9_c13 br_9_c14 2.457
rbr_9_c15 br_9_c14 br_9_c15 2.457
rbr_10_c0 br_10 br_10_c0 1.228
rbr_10_c1 br_10_c0 br_10_c1 2.457
rbr_10_c2 br_10_c1 br_10_c2 2.457
rbr_10_c3 br_10_c2 br_10_c3 2.457
rbr_10_c4 br_10_c3 br_10_c4 2.457
rbr_10_c5 br_10_c4 br_10_c5 2.457
rbr_10_c6 br_10_c5 br_10_c6 2.457
rbr_10_c7 br_10_c6 br_10_c7 2.457
rbr_10_c8 br_10_c7 br_10_c8 2.457
rbr_10_c9 br_10_c8 br_10_c9 2.457
rbr_10_c10 br_10_c9 br_10_c10 2.457
rbr_10_c11 br_10_c10 br_10_c11 2.457
rbr_10_c12 br_10_c11 br_10_c12 2.457
rbr_10_c13 br_10_c12 br_10_c13 2.457
rbr_10_c14 br_10_c13 br_10_c14 2.457
rbr_10_c15 br_10_c14 br_10_c15 2.457
rbr_11_c0 br_11 br_11_c0 1.228
rbr_11_c1 br_11_c0 br_11_c1 2.457
rbr_11_c2 br_11_c1 br_11_c2 2.457
rbr_11_c3 br_11_c2 br_11_c3 2.457
rbr_11_c4 br_11_c3 br_11_c4 2.457
rbr_11_c5 br_11_c4 br_11_c5 2.457
rbr_11_c6 br_11_c5 br_11_c6 2.457
rbr_11_c7 br_11_c6 br_11_c7 2.457
rbr_11_c8 br_11_c7 br_11_c8 2.457
rbr_11_c9 br_11_c8 br_11_c9 2.457
rbr_11_c10 br_11_c9 br_11_c10 2.457
rbr_11_c11 br_11_c10 br_11_c11 2.457
rbr_11_c12 br_11_c11 br_11_c12 2.457
rbr_11_c13 br_11_c12 br_11_c13 2.457
rbr_11_c14 br_11_c13 br_11_c14 2.457
rbr_11_c15 br_11_c14 br_11_c15 2.457
rbr_12_c0 br_12 br_12_c0 1.228
rbr_12_c1 br_12_c0 br_12_c1 2.457
rbr_12_c2 br_12_c1 br_12_c2 2.457
rbr_12_c3 br_12_c2 br_12_c3 2.457
rbr_12_c4 br_12_c3 br_12_c4 2.457
rbr_12_c5 br_12_c4 br_12_c5 2.457
rbr_12_c6 br_12_c5 br_12_c6 2.457
rbr_12_c7 br_12_c6 br_12_c7 2.457
rbr_12_c8 br_12_c7 br_12_c8 2.457
rbr_12_c9 br_12_c8 br_12_c9 2.457
rbr_12_c10 br_12_c9 br_12_c10 2.457
rbr_12_c11 br_12_c10 br_12_c11 2.457
rbr_12_c12 br_12_c11 br_12_c12 2.457
rbr_12_c13 br_12_c12 br_12_c13 2.457
rbr_12_c14 br_12_c13 br_12_c14 2.457
rbr_12_c15 br_12_c14 br_12_c15 2.457
rbr_13_c0 br_13 br_13_c0 1.228
rbr_13_c1 br_13_c0 br_13_c1 2.457
rbr_13_c2 br_13_c1 br_13_c2 2.457
rbr_13_c3 br_13_c2 br_13_c3 2.457
rbr_13_c4 br_13_c3 br_13_c4 2.457
rbr_13_c5 br_13_c4 br_13_c5 2.457
rbr_13_c6 br_13_c5 br_13_c6 2.457
rbr_13_c7 br_13_c6 br_13_c7 2.457
rbr_13_c8 br_13_c7 br_13_c8 2.457
rbr_13_c9 br_13_c8 br_13_c9 2.457
rbr_13_c10 br_13_c9 br_13_c10 2.457
rbr_13_c11 br_13_c10 br_13_c11 2.457
rbr_13_c12 br_13_c11 br_13_c12 2.457
rbr_13_c13 br_13_c12 br_13_c13 2.457
rbr_13_c14 br_13_c13 br_13_c14 2.457
rbr_13_c15 br_13_c14 br_13_c15 2.457
rbr_14_c0 br_14 br_14_c0 1.228
rbr_14_c1 br_14_c0 br_14_c1 2.457
rbr_14_c2 br_14_c1 br_14_c2 2.457
rbr_14_c3 br_14_c2 br_14_c3 2.457
rbr_14_c4 br_14_c3 br_14_c4 2.457
rbr_14_c5 br_14_c4 br_14_c5 2.457
rbr_14_c6 br_14_c5 br_14_c6 2.457
rbr_14_c7 br_14_c6 br_14_c7 2.457
rbr_14_c8 br_14_c7 br_14_c8 2.457
rbr_14_c9 br_14_c8 br_14_c9 2.457
rbr_14_c10 br_14_c9 br_14_c10 2.457
rbr_14_c11 br_14_c10 br_14_c11 2.457
rbr_14_c12 br_14_c11 br_14_c12 2.457
rbr_14_c13 br_14_c12 br_14_c13 2.457
rbr_14_c14 br_14_c13 br_14_c14 2.457
rbr_14_c15 br_14_c14 br_14_c15 2.457
rbr_15_c0 br_15 br_15_c0 1.228
rbr_15_c1 br_15_c0 br_15_c1 2.457
rbr_15_c2 br_15_c1 br_15_c2 2.457
rbr_15_c3 br_15_c2 br_15_c3 2.457
rbr_15_c4 br_15_c3 br_15_c4 2.457
rbr_15_c5 br_15_c4 br_15_c5 2.457
rbr_15_c6 br_15_c5 br_15_c6 2.457
rbr_15_c7 br_15_c6 br_15_c7 2.457
rbr_15_c8 br_15_c7 br_15_c8 2.457
rbr_15_c9 br_15_c8 br_15_c9 2.457
rbr_15_c10 br_15_c9 br_15_c10 2.457
rbr_15_c11 br_15_c10 br_15_c11 2.457
rbr_15_c12 br_15_c11 br_15_c12 2.457
rbr_15_c13 br_15_c12 br_15_c13 2.457
rbr_15_c14 br_15_c13 br_15_c14 2.457
rbr_15_c15 br_15_c14 br_15_c15 2.457
rpre_n_c0 pre_n pre_n_c0 1.228
rpre_n_c1 pre_n_c0 pre_n_c1 2.457
rpre_n_c2 pre_n_c1 pre_n_c2 2.457
rpre_n_c3 pre_n_c2 pre_n_c3 2.457
rpre_n_c4 pre_n_c3 pre_n_c4 2.457
rpre_n_c5 pre_n_c4 pre_n_c5 2.457
rpre_n_c6 pre_n_c5 pre_n_c6 2.457
rpre_n_c7 pre_n_c6 pre_n_c7 2.457
rpre_n_c8 pre_n_c7 pre_n_c8 2.457
rpre_n_c9 pre_n_c8 pre_n_c9 2.457
rpre_n_c10 pre_n_c9 pre_n_c10 2.457
rpre_n_c11 pre_n_c10 pre_n_c11 2.457
rpre_n_c12 pre_n_c11 pre_n_c12 2.457
rpre_n_c13 pre_n_c12 pre_n_c13 2.457
rpre_n_c14 pre_n_c13 pre_n_c14 2.457
rpre_n_c15 pre_n_c14 pre_n_c15 2.457
rsae_c0 sae sae_c0 1.228
rsae_c1 sae_c0 sae_c1 2.457
rsae_c2 sae_c1 sae_c2 2.457
rsae_c3 sae_c2 sae_c3 2.457
rsae_c4 sae_c3 sae_c4 2.457
rsae_c5 sae_c4 sae_c5 2.457
rsae_c6 sae_c5 sae_c6 2.457
rsae_c7 sae_c6 sae_c7 2.457
rsae_c8 sae_c7 sae_c8 2.457
rsae_c9 sae_c8 sae_c9 2.457
rsae_c10 sae_c9 sae_c10 2.457
rsae_c11 sae_c10 sae_c11 2.457
rsae_c12 sae_c11 sae_c12 2.457
rsae_c13 sae_c12 sae_c13 2.457
rsae_c14 sae_c13 sae_c14 2.457
rsae_c15 sae_c14 sae_c15 2.457
rwd_en_c0 wd_en wd_en_c0 1.228
cwd_en_c0 wd_en_c0 vss 0.6f
rwd_en_c1 wd_en_c0 wd_en_c1 2.457
cwd_en_c1 wd_en_c1 vss 0.6f
rwd_en_c2 wd_en_c1 wd_en_c2 2.457
cwd_en_c2 wd_en_c2 vss 0.6f
rwd_en_c3 wd_en_c2 wd_en_c3 2.457
cwd_en_c3 wd_en_c3 vss 0.6f
rwd_en_c4 wd_en_c3 wd_en_c4 2.457
cwd_en_c4 wd_en_c4 vss 0.6f
rwd_en_c5 wd_en_c4 wd_en_c5 2.457
cwd_en_c5 wd_en_c5 vss 0.6f
rwd_en_c6 wd_en_c5 wd_en_c6 2.457
cwd_en_c6 wd_en_c6 vss 0.6f
rwd_en_c7 wd_en_c6 wd_en_c7 2.457
cwd_en_c7 wd_en_c7 vss 0.6f
rwd_en_c8 wd_en_c7 wd_en_c8 2.457
cwd_en_c8 wd_en_c8 vss 0.6f
rwd_en_c9 wd_en_c8 wd_en_c9 2.457
cwd_en_c9 wd_en_c9 vss 0.6f
rwd_en_c10 wd_en_c9 wd_en_c10 2.457
cwd_en_c10 wd_en_c10 vss 0.6f
rwd_en_c11 wd_en_c10 wd_en_c11 2.457
cwd_en_c11 wd_en_c11 vss 0.6f
rwd_en_c12 wd_en_c11 wd_en_c12 2.457
cwd_en_c12 wd_en_c12 vss 0.6f
rwd_en_c13 wd_en_c12 wd_en_c13 2.457
cwd_en_c13 wd_en_c13 vss 0.6f
rwd_en_c14 wd_en_c13 wd_en_c14 2.457
cwd_en_c14 wd_en_c14 vss 0.6f
rwd_en_c15 wd_en_c14 wd_en_c15 2.457
cwd_en_c15 wd_en_c15 vss 0.6f

* bit-line coupling to the next column
ccbl0 bl_0 blb_1 0.14f
ccbl1 bl_1 blb_2 0.14f
ccbl2 bl_2 blb_3 0.14f
ccbl3 bl_3 blb_4 0.14f
ccbl4 bl_4 blb_5 0.14f
ccbl5 bl_5 blb_6 0.14f
ccbl6 bl_6 blb_7 0.14f
ccbl7 bl_7 blb_8 0.14f
ccbl8 bl_8 blb_9 0.14f
ccbl9 bl_9 blb_10 0.14f
ccbl10 bl_10 blb_11 0.14f
ccbl11 bl_11 blb_12 0.14f
ccbl12 bl_12 blb_13 0.14f
ccbl13 bl_13 blb_14 0.14f
ccbl14 bl_14 blb_15 0.14f

* estimated wire outside the columns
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
cwcapture pre_n_c15 vss 15f
.ends bacsen_split
