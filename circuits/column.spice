* one bit-line column: 16 bitcells, precharge at the top, sense amplifier at the bottom
* typed out by scripts/gen_macro.py; edit the script, not this file

.subckt column bl blb wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11
+ wl1_12 wl1_13 wl1_14 wl1_15 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10
+ wl2_11 wl2_12 wl2_13 wl2_14 wl2_15 br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11
+ br_12 br_13 br_14 br_15 pre_n sae dout vdd vss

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

* sense amplifier
xsense bl blb sae dout vdd vss sense_amp
.ends column
