* row decoder, word-line, bridge-line and column strobe timing
* junction areas follow the drawn rule of thumb ad = as = 0.29 w, pd = ps = 2 w + 0.58

.subckt dec_inv in out vdd vss wn=0.5 wp=1 nl=0.15 pl=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={pl} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nl} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_inv

.subckt dec_nand2 a b y vdd vss wn=1 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
.ends dec_nand2

.subckt dec_nand3 a b c y vdd vss wn=1.5 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.15*wn} pd={2*wn+0.58} ps={wn+0.3}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.15*wn} pd={wn+0.3} ps={wn+0.3}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.15*wn} as={0.29*wn} pd={wn+0.3} ps={2*wn+0.58}
.ends dec_nand3

.subckt dec_nor3 a b c y vdd vss wn=0.5 wp=3
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.15*wp} pd={wp+0.3} ps={wp+0.3}
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_nor3

* slow for a rising input only, through a long nfet, so the delay follows the nfet
* as the cell read current does and resets fast on a falling input
.subckt dec_track in out vdd vss nl=1.0
x1 in mid vdd vss dec_inv wn=0.42 wp=1 nl={nl}
x2 mid out vdd vss dec_inv wn=0.42 wp=1
.ends dec_track

* sense-enable delay that follows the cell's read current
* the pull-down is the cell's read stack (access, bridge and pull-down sizes) and the load a gate
* capacitance, so the bit-line differential at sae stays alike over process and temperature
.subckt dec_cell_track in out vdd vss cw=2
xp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72
xn2 s1 in s2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.18 pd=1.5 ps=1.5
xn3 s2 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.18 as=0.348 pd=1.5 ps=2.98
xc vss mid vss vss sky130_fd_pr__nfet_01v8 w={cw} l=1 ad={0.29*cw} as={0.29*cw} pd={2*cw+0.58} ps={2*cw+0.58}
x2 mid out vdd vss dec_inv wn=0.42 wp=2
.ends dec_cell_track

* about 0.23 ns at tt and 0.32 ns at ss on either edge
.subckt dec_delay in out vdd vss
x1 in mid vdd vss dec_inv wn=0.42 wp=0.84 nl=0.5 pl=0.5
x2 mid out vdd vss dec_inv wn=0.42 wp=0.84 nl=0.5 pl=0.5
.ends dec_delay

.subckt dec_nor2 a b y vdd vss wn=0.5 wp=2
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_nor2

* y = not ((a or b) and c)
.subckt dec_oai21 a b c y vdd vss wn=2 wp=2
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.15*wp} as={0.29*wp} pd={wp+0.3} ps={2*wp+0.58}
xpb y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.15*wp} pd={2*wp+0.58} ps={wp+0.3}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends dec_oai21

* one row: word-line and bridge-line drivers
* the enable comes last, so it takes the pfet next to the output
.subckt dec_row p0n p1n wle_n bre_n wl1 wl2 br vdd vss
xsel p0n p1n wle_n sel vdd vss dec_nor3 wn=0.5 wp=3
* two stages each into about 30 fF of access gates and wire
xw1a sel w1 vdd vss dec_inv wn=0.5 wp=1
xw1b w1 wl1 vdd vss dec_inv wn=1.5 wp=3
xw2a sel w2 vdd vss dec_inv wn=0.5 wp=1
xw2b w2 wl2 vdd vss dec_inv wn=1.5 wp=3

xcut p0n p1n bre_n cut vdd vss dec_nor3 wn=0.5 wp=2
xb1 cut b1 vdd vss dec_inv wn=0.5 wp=1
xb2 b1 b2 vdd vss dec_inv wn=1 wp=2
* 32 bridge gates and wire, about 70 fF
xb3 b2 br vdd vss dec_inv wn=2 wp=4
.ends dec_row

.subckt row_decoder addr_q0 addr_q1 addr_q2 addr_q3 rd wr acc
+ wl1_0 wl1_1 wl1_2 wl1_3 wl1_4 wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15
+ wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11 wl2_12 wl2_13 wl2_14 wl2_15
+ br_0 br_1 br_2 br_3 br_4 br_5 br_6 br_7 br_8 br_9 br_10 br_11 br_12 br_13 br_14 br_15
+ pre_n wd_en sae vdd vss

* address complements
* each drives two predecoder nand2 inputs and sets the last predecode edge before en_s, so it is
* three times minimum; wider saves under 5 ps more at ss and loads the flop
xa0 addr_q0 a0n vdd vss dec_inv wn=1.5 wp=3
xa1 addr_q1 a1n vdd vss dec_inv wn=1.5 wp=3
xa2 addr_q2 a2n vdd vss dec_inv wn=1.5 wp=3
xa3 addr_q3 a3n vdd vss dec_inv wn=1.5 wp=3

* predecoders, each line into eight row gates and 50 um of wire
xp00 a1n a0n p0n_0 vdd vss dec_nand2 wn=2 wp=2
xp01 a1n addr_q0 p0n_1 vdd vss dec_nand2 wn=2 wp=2
xp02 addr_q1 a0n p0n_2 vdd vss dec_nand2 wn=2 wp=2
xp03 addr_q1 addr_q0 p0n_3 vdd vss dec_nand2 wn=2 wp=2
xp10 a3n a2n p1n_0 vdd vss dec_nand2 wn=2 wp=2
xp11 a3n addr_q2 p1n_1 vdd vss dec_nand2 wn=2 wp=2
xp12 addr_q3 a2n p1n_2 vdd vss dec_nand2 wn=2 wp=2
xp13 addr_q3 addr_q2 p1n_3 vdd vss dec_nand2 wn=2 wp=2
cp00 p0n_0 vss 8f
cp01 p0n_1 vss 8f
cp02 p0n_2 vss 8f
cp03 p0n_3 vss 8f
cp10 p1n_0 vss 8f
cp11 p1n_1 vss 8f
cp12 p1n_2 vss 8f
cp13 p1n_3 vss 8f

* settled enable
* the captured address, rd, wr and din_q settle during precharge, so en_s follows acc by two
* inverters; en_s loads about 18 um of gate (the word-line enable, sae and bridge timing, holds)
xsn acc en_s_n vdd vss dec_inv wn=1 wp=2
xsi en_s_n en_s vdd vss dec_inv wn=3 wp=6

* tracking chain from en_s
* past t3 three stages at l = 3 stand for nine at l = 1, within 4% of their delay at every corner
* and with 30% less charge, because the long gate's load grows slower than its delay
xt1 en_s t1 vdd vss dec_track
xt2 t1 t2 vdd vss dec_track
xt3 t2 t3 vdd vss dec_track
xt4 t3 t4 vdd vss dec_track nl=3
xt5 t4 t5 vdd vss dec_track nl=3
xt6 t5 t6 vdd vss dec_track nl=3

* word-line enable
* rd_win is settled before en_s rises, so en_s alone sets the read edge
xrdn rd rd_n vdd vss dec_inv wn=0.5 wp=1
* a read word line closes at the second tracking stage, soon after sae, so the low bit line stops
* short of a full discharge
xrw rd_n t2 rd_win vdd vss dec_nor2 wn=0.5 wp=2
* writes wait for the driven bit line to fall
xwrn wr wr_n vdd vss dec_inv wn=0.5 wp=1
xt2n t2 t2n vdd vss dec_inv wn=0.5 wp=1
xww wr_n t2n wr_win vdd vss dec_nor2 wn=0.5 wp=2
* sixteen row gates and wire
xwo rd_win wr_win en_s wle_n vdd vss dec_oai21 wn=4 wp=4

* write: bridge lines cut from en_s until the cell has flipped
xbc t6 t6n vdd vss dec_inv wn=0.5 wp=1
xbo en_s wr t6n bre_0 vdd vss dec_nand3
xbe1 bre_0 bre_1 vdd vss dec_inv wn=1 wp=2
* sixteen row gates and wire
xbe2 bre_1 bre_n vdd vss dec_inv wn=4 wp=8

* sense enable, reads only, until clk falls
* 1.4 um of gate gives about 0.2 ns from word line to sae at fs and 0.29 ns at ss, where the read
* margin over mismatch reaches 6 sigma
xts en_s tsae vdd vss dec_cell_track cw=1.4
xae en_s rd tsae sae_n vdd vss dec_nand3 wn=2 wp=2
xad1 sae_n sae_1 vdd vss dec_inv wn=1 wp=2
xad2 sae_1 sae_2 vdd vss dec_inv wn=2 wp=4
* sixteen tails and wire, about 75 fF; scaled with the load so that the lead from word line to sae holds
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
* 48 precharge gates and wire
xpd2 pre_1 pre_n vdd vss dec_inv wn=6 wp=12

* rows
xr0 p0n_0 p1n_0 wle_n bre_n wl1_0 wl2_0 br_0 vdd vss dec_row
xr1 p0n_1 p1n_0 wle_n bre_n wl1_1 wl2_1 br_1 vdd vss dec_row
xr2 p0n_2 p1n_0 wle_n bre_n wl1_2 wl2_2 br_2 vdd vss dec_row
xr3 p0n_3 p1n_0 wle_n bre_n wl1_3 wl2_3 br_3 vdd vss dec_row
xr4 p0n_0 p1n_1 wle_n bre_n wl1_4 wl2_4 br_4 vdd vss dec_row
xr5 p0n_1 p1n_1 wle_n bre_n wl1_5 wl2_5 br_5 vdd vss dec_row
xr6 p0n_2 p1n_1 wle_n bre_n wl1_6 wl2_6 br_6 vdd vss dec_row
xr7 p0n_3 p1n_1 wle_n bre_n wl1_7 wl2_7 br_7 vdd vss dec_row
xr8 p0n_0 p1n_2 wle_n bre_n wl1_8 wl2_8 br_8 vdd vss dec_row
xr9 p0n_1 p1n_2 wle_n bre_n wl1_9 wl2_9 br_9 vdd vss dec_row
xr10 p0n_2 p1n_2 wle_n bre_n wl1_10 wl2_10 br_10 vdd vss dec_row
xr11 p0n_3 p1n_2 wle_n bre_n wl1_11 wl2_11 br_11 vdd vss dec_row
xr12 p0n_0 p1n_3 wle_n bre_n wl1_12 wl2_12 br_12 vdd vss dec_row
xr13 p0n_1 p1n_3 wle_n bre_n wl1_13 wl2_13 br_13 vdd vss dec_row
xr14 p0n_2 p1n_3 wle_n bre_n wl1_14 wl2_14 br_14 vdd vss dec_row
xr15 p0n_3 p1n_3 wle_n bre_n wl1_15 wl2_15 br_15 vdd vss dec_row
.ends row_decoder
