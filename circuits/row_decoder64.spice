* 64-word row decoder, word-line and bridge-line drivers, column strobes, sae from the replica bit line
* the leaf gates are those of row_decoder.spice, which is read with this file
* junction areas follow the drawn rule of thumb ad = as = 0.29 w, pd = ps = 2 w + 0.58

.subckt row_decoder64 addr_q0 addr_q1 addr_q2 addr_q3 addr_q4 addr_q5 rd wr acc done wl1_0 wl1_1
+ wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15 wl1_16
+ wl1_17 wl1_18 wl1_19 wl1_20 wl1_21 wl1_22 wl1_23 wl1_24 wl1_25 wl1_26 wl1_27 wl1_28 wl1_29 wl1_30
+ wl1_31 wl1_32 wl1_33 wl1_34 wl1_35 wl1_36 wl1_37 wl1_38 wl1_39 wl1_40 wl1_41 wl1_42 wl1_43 wl1_44
+ wl1_45 wl1_46 wl1_47 wl1_48 wl1_49 wl1_50 wl1_51 wl1_52 wl1_53 wl1_54 wl1_55 wl1_56 wl1_57 wl1_58
+ wl1_59 wl1_60 wl1_61 wl1_62 wl1_63 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9
+ wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15 wl2_16 wl2_17 wl2_18 wl2_19 wl2_20 wl2_21 wl2_22 wl2_23
+ wl2_24 wl2_25 wl2_26 wl2_27 wl2_28 wl2_29 wl2_30 wl2_31 wl2_32 wl2_33 wl2_34 wl2_35 wl2_36 wl2_37
+ wl2_38 wl2_39 wl2_40 wl2_41 wl2_42 wl2_43 wl2_44 wl2_45 wl2_46 wl2_47 wl2_48 wl2_49 wl2_50 wl2_51
+ wl2_52 wl2_53 wl2_54 wl2_55 wl2_56 wl2_57 wl2_58 wl2_59 wl2_60 wl2_61 wl2_62 wl2_63 br_0 br_1 br_2
+ br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12 br_13 br_14 br_15 br_16 br_17 br_18 br_19 br_20
+ br_21 br_22 br_23 br_24 br_25 br_26 br_27 br_28 br_29 br_30 br_31 br_32 br_33 br_34 br_35 br_36
+ br_37 br_38 br_39 br_40 br_41 br_42 br_43 br_44 br_45 br_46 br_47 br_48 br_49 br_50 br_51 br_52
+ br_53 br_54 br_55 br_56 br_57 br_58 br_59 br_60 br_61 br_62 br_63 rwl pre_n wd_en sae vdd vss

* address complements
* each drives four predecoder nand3 inputs, about 34 um of gate and wire to the four gates
xa0 addr_q0 a0n vdd vss dec_inv wn=3 wp=6
xa1 addr_q1 a1n vdd vss dec_inv wn=3 wp=6
xa2 addr_q2 a2n vdd vss dec_inv wn=3 wp=6
xa3 addr_q3 a3n vdd vss dec_inv wn=3 wp=6
xa4 addr_q4 a4n vdd vss dec_inv wn=3 wp=6
xa5 addr_q5 a5n vdd vss dec_inv wn=3 wp=6

* predecoders
* each line drives eight rows (sixteen nor3 inputs, 48 um of gate) and 200 um of wire, about
* twice the 16-word line's load, so the nand3 stack is 4.5 um for 1.5 um of series pull-down
xp00 a2n a1n a0n p0n_0 vdd vss dec_nand3 wn=4.5 wp=4
xp01 a2n a1n addr_q0 p0n_1 vdd vss dec_nand3 wn=4.5 wp=4
xp02 a2n addr_q1 a0n p0n_2 vdd vss dec_nand3 wn=4.5 wp=4
xp03 a2n addr_q1 addr_q0 p0n_3 vdd vss dec_nand3 wn=4.5 wp=4
xp04 addr_q2 a1n a0n p0n_4 vdd vss dec_nand3 wn=4.5 wp=4
xp05 addr_q2 a1n addr_q0 p0n_5 vdd vss dec_nand3 wn=4.5 wp=4
xp06 addr_q2 addr_q1 a0n p0n_6 vdd vss dec_nand3 wn=4.5 wp=4
xp07 addr_q2 addr_q1 addr_q0 p0n_7 vdd vss dec_nand3 wn=4.5 wp=4
xp10 a5n a4n a3n p1n_0 vdd vss dec_nand3 wn=4.5 wp=4
xp11 a5n a4n addr_q3 p1n_1 vdd vss dec_nand3 wn=4.5 wp=4
xp12 a5n addr_q4 a3n p1n_2 vdd vss dec_nand3 wn=4.5 wp=4
xp13 a5n addr_q4 addr_q3 p1n_3 vdd vss dec_nand3 wn=4.5 wp=4
xp14 addr_q5 a4n a3n p1n_4 vdd vss dec_nand3 wn=4.5 wp=4
xp15 addr_q5 a4n addr_q3 p1n_5 vdd vss dec_nand3 wn=4.5 wp=4
xp16 addr_q5 addr_q4 a3n p1n_6 vdd vss dec_nand3 wn=4.5 wp=4
xp17 addr_q5 addr_q4 addr_q3 p1n_7 vdd vss dec_nand3 wn=4.5 wp=4
cp00 p0n_0 vss 32f
cp01 p0n_1 vss 32f
cp02 p0n_2 vss 32f
cp03 p0n_3 vss 32f
cp04 p0n_4 vss 32f
cp05 p0n_5 vss 32f
cp06 p0n_6 vss 32f
cp07 p0n_7 vss 32f
cp10 p1n_0 vss 32f
cp11 p1n_1 vss 32f
cp12 p1n_2 vss 32f
cp13 p1n_3 vss 32f
cp14 p1n_4 vss 32f
cp15 p1n_5 vss 32f
cp16 p1n_6 vss 32f
cp17 p1n_7 vss 32f

* settled enable
* the captured address, rd and wr settle during precharge, so en_s follows acc by two inverters
* en_s loads about 45 um of gate (four word-line enables, sae, bridge timing, holds) and 150 um of wire
xsn acc en_s_n vdd vss dec_inv wn=2 wp=4
xsi en_s_n en_s vdd vss dec_inv wn=6 wp=12
cen en_s vss 25f

* tracking chain from en_s, for writes only
* past t3 each stage at l = 3 stands for three at l = 1
xt1 en_s t1 vdd vss dec_track
xt2 t1 t2 vdd vss dec_track
xt3 t2 t3 vdd vss dec_track
xt4 t3 t4 vdd vss dec_track nl=3
xt5 t4 t5 vdd vss dec_track nl=3
xt6 t5 t6 vdd vss dec_track nl=3

* word-line enable
* rd_win and wr_win are settled before en_s rises, so en_s alone sets the opening edge
xrdn rd rd_n vdd vss dec_inv wn=1 wp=2
* a read closes from the sae driver's first stage, so the word lines and rwl fall a fixed number
* of gates after sae at every corner and the low bit line stops soon after the decision
xrw rd_n sae_1 rd_win vdd vss dec_nor2 wn=2 wp=4
crw rd_win vss 25f
* write window tap
* a write opens once the driver has taken the 64-cell bit line below the cell's trip, which is
* four times as heavy as the 16-word line (0.39 ns from wd_en to 20% of vdd at ss, 0.33 ns at sf,
* on the schematic 64-row column with four times the drawn wire), so the tap is one stage later
* than the 16-word decoder's t2; t3 is the one node to move on xwtap
xwrn wr wr_n vdd vss dec_inv wn=0.5 wp=1
xwtap t3 tap_n vdd vss dec_inv wn=0.5 wp=1
xww wr_n tap_n wr_win vdd vss dec_nor2 wn=2 wp=4
cww wr_win vss 25f
* one enable for each sixteen rows, each loaded as the 16-word decoder's single enable
xwo0 rd_win wr_win en_s wle_n0 vdd vss dec_oai21 wn=4 wp=4
xwo1 rd_win wr_win en_s wle_n1 vdd vss dec_oai21 wn=4 wp=4
xwo2 rd_win wr_win en_s wle_n2 vdd vss dec_oai21 wn=4 wp=4
xwo3 rd_win wr_win en_s wle_n3 vdd vss dec_oai21 wn=4 wp=4

* replica word line
* the replica row is a selected row that only a read opens: rd_n stands in for the predecode lines
* on the nor3, the last enable opens it with the read word lines, and its wl1 driver and load are a
* row's; xrwload is the row's wl2 first stage, which loads the select node as in every row
xrsel rd_n vss wle_n3 rsel vdd vss dec_nor3 wn=0.5 wp=3
xrwa rsel rwa vdd vss dec_inv wn=0.5 wp=1
xrwb rwa rwl vdd vss dec_inv wn=1.5 wp=3
xrwload rsel rw_load vdd vss dec_inv wn=0.5 wp=1

* write: bridge lines cut from en_s until the cell has flipped
xbc t6 t6n vdd vss dec_inv wn=0.5 wp=1
xbo en_s wr t6n bre_0 vdd vss dec_nand3 wn=3 wp=2
xbe1 bre_0 bre_1 vdd vss dec_inv wn=2 wp=4
cbe bre_1 vss 25f
* sixteen row gates and wire each
xbe20 bre_1 bre_n0 vdd vss dec_inv wn=4 wp=8
xbe21 bre_1 bre_n1 vdd vss dec_inv wn=4 wp=8
xbe22 bre_1 bre_n2 vdd vss dec_inv wn=4 wp=8
xbe23 bre_1 bre_n3 vdd vss dec_inv wn=4 wp=8

* sense enable, reads only, from the replica until clk falls
* done arrives last, so it takes the nfet next to the output
xae done rd en_s sae_n vdd vss dec_nand3 wn=2 wp=2
xad1 sae_n sae_1 vdd vss dec_inv wn=1 wp=2
xad2 sae_1 sae_2 vdd vss dec_inv wn=2 wp=4
* sixteen tails and wire
xad3 sae_2 sae vdd vss dec_inv wn=5.5 wp=11

* falling-edge holds from en_s
xh1 en_s h1 vdd vss dec_delay
xh2 h1 h2 vdd vss dec_delay
xh3 h2 h3 vdd vss dec_delay
xh4 h3 h4 vdd vss dec_delay
xh2n h2 h2n vdd vss dec_inv wn=0.5 wp=1
xh4n h4 h4n vdd vss dec_inv wn=0.5 wp=1

* write drivers stay on until every word line is below 10% of vdd
xdo en_s_n h2n wd_hold vdd vss dec_nand2 wn=1 wp=1
* and start only once pre_n is high, so a driver never fights the precharge and equalizer
xdn wr wd_hold pre_n wd_en_n vdd vss dec_nand3 wn=1.5 wp=2
xdd1 wd_en_n wd_en_1 vdd vss dec_inv wn=1 wp=2
xdd2 wd_en_1 wd_en_2 vdd vss dec_inv wn=2 wp=4
* sixteen drivers and wire
xdd3 wd_en_2 wd_en vdd vss dec_inv wn=6 wp=12

* precharge off from acc, back on after the write drivers let go
xacn acc acc_n vdd vss dec_inv wn=0.5 wp=1
xpo acc_n h4n pre vdd vss dec_nand2 wn=1 wp=2
xpd1 pre pre_1 vdd vss dec_inv wn=2 wp=4
* 48 precharge gates, the replica's precharge and wire
xpd2 pre_1 pre_n vdd vss dec_inv wn=6 wp=12

* rows
* row r takes p0n_(r mod 8), p1n_(r div 8) and the enables of its group of sixteen
xr0 p0n_0 p1n_0 wle_n0 bre_n0 wl1_0 wl2_0 br_0 vdd vss dec_row
xr1 p0n_1 p1n_0 wle_n0 bre_n0 wl1_1 wl2_1 br_1 vdd vss dec_row
xr2 p0n_2 p1n_0 wle_n0 bre_n0 wl1_2 wl2_2 br_2 vdd vss dec_row
xr3 p0n_3 p1n_0 wle_n0 bre_n0 wl1_3 wl2_3 br_3 vdd vss dec_row
xr4 p0n_4 p1n_0 wle_n0 bre_n0 wl1_4 wl2_4 br_4 vdd vss dec_row
xr5 p0n_5 p1n_0 wle_n0 bre_n0 wl1_5 wl2_5 br_5 vdd vss dec_row
xr6 p0n_6 p1n_0 wle_n0 bre_n0 wl1_6 wl2_6 br_6 vdd vss dec_row
xr7 p0n_7 p1n_0 wle_n0 bre_n0 wl1_7 wl2_7 br_7 vdd vss dec_row
xr8 p0n_0 p1n_1 wle_n0 bre_n0 wl1_8 wl2_8 br_8 vdd vss dec_row
xr9 p0n_1 p1n_1 wle_n0 bre_n0 wl1_9 wl2_9 br_9 vdd vss dec_row
xr10 p0n_2 p1n_1 wle_n0 bre_n0 wl1_10 wl2_10 br_10 vdd vss dec_row
xr11 p0n_3 p1n_1 wle_n0 bre_n0 wl1_11 wl2_11 br_11 vdd vss dec_row
xr12 p0n_4 p1n_1 wle_n0 bre_n0 wl1_12 wl2_12 br_12 vdd vss dec_row
xr13 p0n_5 p1n_1 wle_n0 bre_n0 wl1_13 wl2_13 br_13 vdd vss dec_row
xr14 p0n_6 p1n_1 wle_n0 bre_n0 wl1_14 wl2_14 br_14 vdd vss dec_row
xr15 p0n_7 p1n_1 wle_n0 bre_n0 wl1_15 wl2_15 br_15 vdd vss dec_row
xr16 p0n_0 p1n_2 wle_n1 bre_n1 wl1_16 wl2_16 br_16 vdd vss dec_row
xr17 p0n_1 p1n_2 wle_n1 bre_n1 wl1_17 wl2_17 br_17 vdd vss dec_row
xr18 p0n_2 p1n_2 wle_n1 bre_n1 wl1_18 wl2_18 br_18 vdd vss dec_row
xr19 p0n_3 p1n_2 wle_n1 bre_n1 wl1_19 wl2_19 br_19 vdd vss dec_row
xr20 p0n_4 p1n_2 wle_n1 bre_n1 wl1_20 wl2_20 br_20 vdd vss dec_row
xr21 p0n_5 p1n_2 wle_n1 bre_n1 wl1_21 wl2_21 br_21 vdd vss dec_row
xr22 p0n_6 p1n_2 wle_n1 bre_n1 wl1_22 wl2_22 br_22 vdd vss dec_row
xr23 p0n_7 p1n_2 wle_n1 bre_n1 wl1_23 wl2_23 br_23 vdd vss dec_row
xr24 p0n_0 p1n_3 wle_n1 bre_n1 wl1_24 wl2_24 br_24 vdd vss dec_row
xr25 p0n_1 p1n_3 wle_n1 bre_n1 wl1_25 wl2_25 br_25 vdd vss dec_row
xr26 p0n_2 p1n_3 wle_n1 bre_n1 wl1_26 wl2_26 br_26 vdd vss dec_row
xr27 p0n_3 p1n_3 wle_n1 bre_n1 wl1_27 wl2_27 br_27 vdd vss dec_row
xr28 p0n_4 p1n_3 wle_n1 bre_n1 wl1_28 wl2_28 br_28 vdd vss dec_row
xr29 p0n_5 p1n_3 wle_n1 bre_n1 wl1_29 wl2_29 br_29 vdd vss dec_row
xr30 p0n_6 p1n_3 wle_n1 bre_n1 wl1_30 wl2_30 br_30 vdd vss dec_row
xr31 p0n_7 p1n_3 wle_n1 bre_n1 wl1_31 wl2_31 br_31 vdd vss dec_row
xr32 p0n_0 p1n_4 wle_n2 bre_n2 wl1_32 wl2_32 br_32 vdd vss dec_row
xr33 p0n_1 p1n_4 wle_n2 bre_n2 wl1_33 wl2_33 br_33 vdd vss dec_row
xr34 p0n_2 p1n_4 wle_n2 bre_n2 wl1_34 wl2_34 br_34 vdd vss dec_row
xr35 p0n_3 p1n_4 wle_n2 bre_n2 wl1_35 wl2_35 br_35 vdd vss dec_row
xr36 p0n_4 p1n_4 wle_n2 bre_n2 wl1_36 wl2_36 br_36 vdd vss dec_row
xr37 p0n_5 p1n_4 wle_n2 bre_n2 wl1_37 wl2_37 br_37 vdd vss dec_row
xr38 p0n_6 p1n_4 wle_n2 bre_n2 wl1_38 wl2_38 br_38 vdd vss dec_row
xr39 p0n_7 p1n_4 wle_n2 bre_n2 wl1_39 wl2_39 br_39 vdd vss dec_row
xr40 p0n_0 p1n_5 wle_n2 bre_n2 wl1_40 wl2_40 br_40 vdd vss dec_row
xr41 p0n_1 p1n_5 wle_n2 bre_n2 wl1_41 wl2_41 br_41 vdd vss dec_row
xr42 p0n_2 p1n_5 wle_n2 bre_n2 wl1_42 wl2_42 br_42 vdd vss dec_row
xr43 p0n_3 p1n_5 wle_n2 bre_n2 wl1_43 wl2_43 br_43 vdd vss dec_row
xr44 p0n_4 p1n_5 wle_n2 bre_n2 wl1_44 wl2_44 br_44 vdd vss dec_row
xr45 p0n_5 p1n_5 wle_n2 bre_n2 wl1_45 wl2_45 br_45 vdd vss dec_row
xr46 p0n_6 p1n_5 wle_n2 bre_n2 wl1_46 wl2_46 br_46 vdd vss dec_row
xr47 p0n_7 p1n_5 wle_n2 bre_n2 wl1_47 wl2_47 br_47 vdd vss dec_row
xr48 p0n_0 p1n_6 wle_n3 bre_n3 wl1_48 wl2_48 br_48 vdd vss dec_row
xr49 p0n_1 p1n_6 wle_n3 bre_n3 wl1_49 wl2_49 br_49 vdd vss dec_row
xr50 p0n_2 p1n_6 wle_n3 bre_n3 wl1_50 wl2_50 br_50 vdd vss dec_row
xr51 p0n_3 p1n_6 wle_n3 bre_n3 wl1_51 wl2_51 br_51 vdd vss dec_row
xr52 p0n_4 p1n_6 wle_n3 bre_n3 wl1_52 wl2_52 br_52 vdd vss dec_row
xr53 p0n_5 p1n_6 wle_n3 bre_n3 wl1_53 wl2_53 br_53 vdd vss dec_row
xr54 p0n_6 p1n_6 wle_n3 bre_n3 wl1_54 wl2_54 br_54 vdd vss dec_row
xr55 p0n_7 p1n_6 wle_n3 bre_n3 wl1_55 wl2_55 br_55 vdd vss dec_row
xr56 p0n_0 p1n_7 wle_n3 bre_n3 wl1_56 wl2_56 br_56 vdd vss dec_row
xr57 p0n_1 p1n_7 wle_n3 bre_n3 wl1_57 wl2_57 br_57 vdd vss dec_row
xr58 p0n_2 p1n_7 wle_n3 bre_n3 wl1_58 wl2_58 br_58 vdd vss dec_row
xr59 p0n_3 p1n_7 wle_n3 bre_n3 wl1_59 wl2_59 br_59 vdd vss dec_row
xr60 p0n_4 p1n_7 wle_n3 bre_n3 wl1_60 wl2_60 br_60 vdd vss dec_row
xr61 p0n_5 p1n_7 wle_n3 bre_n3 wl1_61 wl2_61 br_61 vdd vss dec_row
xr62 p0n_6 p1n_7 wle_n3 bre_n3 wl1_62 wl2_62 br_62 vdd vss dec_row
xr63 p0n_7 p1n_7 wle_n3 bre_n3 wl1_63 wl2_63 br_63 vdd vss dec_row
.ends row_decoder64
