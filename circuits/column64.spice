* one bit-line column: 64 bitcells, precharge at the top, sense amplifier at the bottom
* typed out by scripts/gen_macro.py; edit the script, not this file

.subckt column64 bl blb wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11
+ wl1_12 wl1_13 wl1_14 wl1_15 wl1_16 wl1_17 wl1_18 wl1_19 wl1_20 wl1_21 wl1_22 wl1_23 wl1_24 wl1_25
+ wl1_26 wl1_27 wl1_28 wl1_29 wl1_30 wl1_31 wl1_32 wl1_33 wl1_34 wl1_35 wl1_36 wl1_37 wl1_38 wl1_39
+ wl1_40 wl1_41 wl1_42 wl1_43 wl1_44 wl1_45 wl1_46 wl1_47 wl1_48 wl1_49 wl1_50 wl1_51 wl1_52 wl1_53
+ wl1_54 wl1_55 wl1_56 wl1_57 wl1_58 wl1_59 wl1_60 wl1_61 wl1_62 wl1_63 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4
+ wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15 wl2_16 wl2_17 wl2_18 wl2_19
+ wl2_20 wl2_21 wl2_22 wl2_23 wl2_24 wl2_25 wl2_26 wl2_27 wl2_28 wl2_29 wl2_30 wl2_31 wl2_32 wl2_33
+ wl2_34 wl2_35 wl2_36 wl2_37 wl2_38 wl2_39 wl2_40 wl2_41 wl2_42 wl2_43 wl2_44 wl2_45 wl2_46 wl2_47
+ wl2_48 wl2_49 wl2_50 wl2_51 wl2_52 wl2_53 wl2_54 wl2_55 wl2_56 wl2_57 wl2_58 wl2_59 wl2_60 wl2_61
+ wl2_62 wl2_63 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12 br_13 br_14 br_15
+ br_16 br_17 br_18 br_19 br_20 br_21 br_22 br_23 br_24 br_25 br_26 br_27 br_28 br_29 br_30 br_31
+ br_32 br_33 br_34 br_35 br_36 br_37 br_38 br_39 br_40 br_41 br_42 br_43 br_44 br_45 br_46 br_47
+ br_48 br_49 br_50 br_51 br_52 br_53 br_54 br_55 br_56 br_57 br_58 br_59 br_60 br_61 br_62 br_63
+ pre_n sae dout vdd vss

* precharge and equalizer
xpre bl blb pre_n vdd precharge

* cells
xcell0 bl blb wl1_0 wl2_0 br_0 vdd vss bitcell
xcell1 bl blb wl1_1 wl2_1 br_1 vdd vss bitcell
xcell2 bl blb wl1_2 wl2_2 br_2 vdd vss bitcell
xcell3 bl blb wl1_3 wl2_3 br_3 vdd vss bitcell
xcell4 bl blb wl1_4 wl2_4 br_4 vdd vss bitcell
xcell5 bl blb wl1_5 wl2_5 br_5 vdd vss bitcell
xcell6 bl blb wl1_6 wl2_6 br_6 vdd vss bitcell
xcell7 bl blb wl1_7 wl2_7 br_7 vdd vss bitcell
xcell8 bl blb wl1_8 wl2_8 br_8 vdd vss bitcell
xcell9 bl blb wl1_9 wl2_9 br_9 vdd vss bitcell
xcell10 bl blb wl1_10 wl2_10 br_10 vdd vss bitcell
xcell11 bl blb wl1_11 wl2_11 br_11 vdd vss bitcell
xcell12 bl blb wl1_12 wl2_12 br_12 vdd vss bitcell
xcell13 bl blb wl1_13 wl2_13 br_13 vdd vss bitcell
xcell14 bl blb wl1_14 wl2_14 br_14 vdd vss bitcell
xcell15 bl blb wl1_15 wl2_15 br_15 vdd vss bitcell
xcell16 bl blb wl1_16 wl2_16 br_16 vdd vss bitcell
xcell17 bl blb wl1_17 wl2_17 br_17 vdd vss bitcell
xcell18 bl blb wl1_18 wl2_18 br_18 vdd vss bitcell
xcell19 bl blb wl1_19 wl2_19 br_19 vdd vss bitcell
xcell20 bl blb wl1_20 wl2_20 br_20 vdd vss bitcell
xcell21 bl blb wl1_21 wl2_21 br_21 vdd vss bitcell
xcell22 bl blb wl1_22 wl2_22 br_22 vdd vss bitcell
xcell23 bl blb wl1_23 wl2_23 br_23 vdd vss bitcell
xcell24 bl blb wl1_24 wl2_24 br_24 vdd vss bitcell
xcell25 bl blb wl1_25 wl2_25 br_25 vdd vss bitcell
xcell26 bl blb wl1_26 wl2_26 br_26 vdd vss bitcell
xcell27 bl blb wl1_27 wl2_27 br_27 vdd vss bitcell
xcell28 bl blb wl1_28 wl2_28 br_28 vdd vss bitcell
xcell29 bl blb wl1_29 wl2_29 br_29 vdd vss bitcell
xcell30 bl blb wl1_30 wl2_30 br_30 vdd vss bitcell
xcell31 bl blb wl1_31 wl2_31 br_31 vdd vss bitcell
xcell32 bl blb wl1_32 wl2_32 br_32 vdd vss bitcell
xcell33 bl blb wl1_33 wl2_33 br_33 vdd vss bitcell
xcell34 bl blb wl1_34 wl2_34 br_34 vdd vss bitcell
xcell35 bl blb wl1_35 wl2_35 br_35 vdd vss bitcell
xcell36 bl blb wl1_36 wl2_36 br_36 vdd vss bitcell
xcell37 bl blb wl1_37 wl2_37 br_37 vdd vss bitcell
xcell38 bl blb wl1_38 wl2_38 br_38 vdd vss bitcell
xcell39 bl blb wl1_39 wl2_39 br_39 vdd vss bitcell
xcell40 bl blb wl1_40 wl2_40 br_40 vdd vss bitcell
xcell41 bl blb wl1_41 wl2_41 br_41 vdd vss bitcell
xcell42 bl blb wl1_42 wl2_42 br_42 vdd vss bitcell
xcell43 bl blb wl1_43 wl2_43 br_43 vdd vss bitcell
xcell44 bl blb wl1_44 wl2_44 br_44 vdd vss bitcell
xcell45 bl blb wl1_45 wl2_45 br_45 vdd vss bitcell
xcell46 bl blb wl1_46 wl2_46 br_46 vdd vss bitcell
xcell47 bl blb wl1_47 wl2_47 br_47 vdd vss bitcell
xcell48 bl blb wl1_48 wl2_48 br_48 vdd vss bitcell
xcell49 bl blb wl1_49 wl2_49 br_49 vdd vss bitcell
xcell50 bl blb wl1_50 wl2_50 br_50 vdd vss bitcell
xcell51 bl blb wl1_51 wl2_51 br_51 vdd vss bitcell
xcell52 bl blb wl1_52 wl2_52 br_52 vdd vss bitcell
xcell53 bl blb wl1_53 wl2_53 br_53 vdd vss bitcell
xcell54 bl blb wl1_54 wl2_54 br_54 vdd vss bitcell
xcell55 bl blb wl1_55 wl2_55 br_55 vdd vss bitcell
xcell56 bl blb wl1_56 wl2_56 br_56 vdd vss bitcell
xcell57 bl blb wl1_57 wl2_57 br_57 vdd vss bitcell
xcell58 bl blb wl1_58 wl2_58 br_58 vdd vss bitcell
xcell59 bl blb wl1_59 wl2_59 br_59 vdd vss bitcell
xcell60 bl blb wl1_60 wl2_60 br_60 vdd vss bitcell
xcell61 bl blb wl1_61 wl2_61 br_61 vdd vss bitcell
xcell62 bl blb wl1_62 wl2_62 br_62 vdd vss bitcell
xcell63 bl blb wl1_63 wl2_63 br_63 vdd vss bitcell

* sense amplifier
xsense bl blb sae dout vdd vss sense_amp
.ends column64
