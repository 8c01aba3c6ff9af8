* bitcell array leakage in hold, 256 cells written in a checkerboard
* typed out by scripts/gen_benches.py; edit the script, not this file
.param vdd=1.8

* row of sixteen cells
.subckt bitcell_row bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8
+ bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl1 wl2 br vdd vss
xcell0 bl0 blb0 wl1 wl2 br vdd vss bitcell
xcell1 bl1 blb1 wl1 wl2 br vdd vss bitcell
xcell2 bl2 blb2 wl1 wl2 br vdd vss bitcell
xcell3 bl3 blb3 wl1 wl2 br vdd vss bitcell
xcell4 bl4 blb4 wl1 wl2 br vdd vss bitcell
xcell5 bl5 blb5 wl1 wl2 br vdd vss bitcell
xcell6 bl6 blb6 wl1 wl2 br vdd vss bitcell
xcell7 bl7 blb7 wl1 wl2 br vdd vss bitcell
xcell8 bl8 blb8 wl1 wl2 br vdd vss bitcell
xcell9 bl9 blb9 wl1 wl2 br vdd vss bitcell
xcell10 bl10 blb10 wl1 wl2 br vdd vss bitcell
xcell11 bl11 blb11 wl1 wl2 br vdd vss bitcell
xcell12 bl12 blb12 wl1 wl2 br vdd vss bitcell
xcell13 bl13 blb13 wl1 wl2 br vdd vss bitcell
xcell14 bl14 blb14 wl1 wl2 br vdd vss bitcell
xcell15 bl15 blb15 wl1 wl2 br vdd vss bitcell
.ends bitcell_row

* supplies
* the cells and the bit-line ammeters make up the array current, the drivers do not
vdd vdd 0 {vdd}
vcells vdd_cells 0 {vdd}

* control edges
* even rows take even columns at 1, then odd rows take the inverted data
vpre pre_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 11n {vdd} 11.05n 0)
vwd wd_source 0 pwl(0 {vdd} 0.8n {vdd} 0.85n 0 10.5n 0 10.55n {vdd})
vdata data_source 0 pwl(0 {vdd} 5.5n {vdd} 5.55n 0)
vdata_b data_b_source 0 pwl(0 0 5.5n 0 5.55n {vdd})
vbr_even br_even_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3.5n 0 3.55n {vdd})
vwl_even wl_even_source 0 pwl(0 0 1.5n 0 1.55n {vdd} 4.5n {vdd} 4.55n 0)
vbr_odd br_odd_source 0 pwl(0 {vdd} 6n {vdd} 6.05n 0 8.5n 0 8.55n {vdd})
vwl_odd wl_odd_source 0 pwl(0 0 6.5n 0 6.55n {vdd} 9.5n {vdd} 9.55n 0)
xpre_buffer pre_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xwd_buffer wd_source 0 0 vdd vdd wd_b sky130_fd_sc_hd__buf_4
xdata_buffer data_source 0 0 vdd vdd data sky130_fd_sc_hd__buf_4
xdata_b_buffer data_b_source 0 0 vdd vdd data_b sky130_fd_sc_hd__buf_4
xbr_even_buffer br_even_source 0 0 vdd vdd br_even sky130_fd_sc_hd__buf_16
xwl_even_buffer wl_even_source 0 0 vdd vdd wl_even sky130_fd_sc_hd__buf_16
xbr_odd_buffer br_odd_source 0 0 vdd vdd br_odd sky130_fd_sc_hd__buf_16
xwl_odd_buffer wl_odd_source 0 0 vdd vdd wl_odd sky130_fd_sc_hd__buf_16

* array
xrow0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even vdd_cells 0
+ bitcell_row
xrow1 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow2 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even vdd_cells 0
+ bitcell_row
xrow3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow4 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even vdd_cells 0
+ bitcell_row
xrow5 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow6 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even vdd_cells 0
+ bitcell_row
xrow7 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow8 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even vdd_cells 0
+ bitcell_row
xrow9 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10
+ blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow10 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even
+ vdd_cells 0 bitcell_row
xrow11 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow12 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even
+ vdd_cells 0 bitcell_row
xrow13 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row
xrow14 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_even wl_even br_even
+ vdd_cells 0 bitcell_row
xrow15 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9
+ bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 wl_odd wl_odd br_odd vdd_cells 0
+ bitcell_row

* columns: write drivers, precharge, ammeter into the cells, bit-line wire
xbl0_driver data wd_b 0 0 vdd vdd bl0_driver sky130_fd_sc_hd__ebufn_2
xblb0_driver data_b wd_b 0 0 vdd vdd blb0_driver sky130_fd_sc_hd__ebufn_2
xbl0_precharge bl0_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb0_precharge blb0_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl0 bl0_driver bl0 0
vblb0 blb0_driver blb0 0
cbl0 bl0 0 20f
cblb0 blb0 0 20f

xbl1_driver data_b wd_b 0 0 vdd vdd bl1_driver sky130_fd_sc_hd__ebufn_2
xblb1_driver data wd_b 0 0 vdd vdd blb1_driver sky130_fd_sc_hd__ebufn_2
xbl1_precharge bl1_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb1_precharge blb1_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl1 bl1_driver bl1 0
vblb1 blb1_driver blb1 0
cbl1 bl1 0 20f
cblb1 blb1 0 20f

xbl2_driver data wd_b 0 0 vdd vdd bl2_driver sky130_fd_sc_hd__ebufn_2
xblb2_driver data_b wd_b 0 0 vdd vdd blb2_driver sky130_fd_sc_hd__ebufn_2
xbl2_precharge bl2_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb2_precharge blb2_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl2 bl2_driver bl2 0
vblb2 blb2_driver blb2 0
cbl2 bl2 0 20f
cblb2 blb2 0 20f

xbl3_driver data_b wd_b 0 0 vdd vdd bl3_driver sky130_fd_sc_hd__ebufn_2
xblb3_driver data wd_b 0 0 vdd vdd blb3_driver sky130_fd_sc_hd__ebufn_2
xbl3_precharge bl3_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb3_precharge blb3_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl3 bl3_driver bl3 0
vblb3 blb3_driver blb3 0
cbl3 bl3 0 20f
cblb3 blb3 0 20f

xbl4_driver data wd_b 0 0 vdd vdd bl4_driver sky130_fd_sc_hd__ebufn_2
xblb4_driver data_b wd_b 0 0 vdd vdd blb4_driver sky130_fd_sc_hd__ebufn_2
xbl4_precharge bl4_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb4_precharge blb4_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl4 bl4_driver bl4 0
vblb4 blb4_driver blb4 0
cbl4 bl4 0 20f
cblb4 blb4 0 20f

xbl5_driver data_b wd_b 0 0 vdd vdd bl5_driver sky130_fd_sc_hd__ebufn_2
xblb5_driver data wd_b 0 0 vdd vdd blb5_driver sky130_fd_sc_hd__ebufn_2
xbl5_precharge bl5_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb5_precharge blb5_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl5 bl5_driver bl5 0
vblb5 blb5_driver blb5 0
cbl5 bl5 0 20f
cblb5 blb5 0 20f

xbl6_driver data wd_b 0 0 vdd vdd bl6_driver sky130_fd_sc_hd__ebufn_2
xblb6_driver data_b wd_b 0 0 vdd vdd blb6_driver sky130_fd_sc_hd__ebufn_2
xbl6_precharge bl6_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb6_precharge blb6_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl6 bl6_driver bl6 0
vblb6 blb6_driver blb6 0
cbl6 bl6 0 20f
cblb6 blb6 0 20f

xbl7_driver data_b wd_b 0 0 vdd vdd bl7_driver sky130_fd_sc_hd__ebufn_2
xblb7_driver data wd_b 0 0 vdd vdd blb7_driver sky130_fd_sc_hd__ebufn_2
xbl7_precharge bl7_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb7_precharge blb7_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl7 bl7_driver bl7 0
vblb7 blb7_driver blb7 0
cbl7 bl7 0 20f
cblb7 blb7 0 20f

xbl8_driver data wd_b 0 0 vdd vdd bl8_driver sky130_fd_sc_hd__ebufn_2
xblb8_driver data_b wd_b 0 0 vdd vdd blb8_driver sky130_fd_sc_hd__ebufn_2
xbl8_precharge bl8_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb8_precharge blb8_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl8 bl8_driver bl8 0
vblb8 blb8_driver blb8 0
cbl8 bl8 0 20f
cblb8 blb8 0 20f

xbl9_driver data_b wd_b 0 0 vdd vdd bl9_driver sky130_fd_sc_hd__ebufn_2
xblb9_driver data wd_b 0 0 vdd vdd blb9_driver sky130_fd_sc_hd__ebufn_2
xbl9_precharge bl9_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb9_precharge blb9_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl9 bl9_driver bl9 0
vblb9 blb9_driver blb9 0
cbl9 bl9 0 20f
cblb9 blb9 0 20f

xbl10_driver data wd_b 0 0 vdd vdd bl10_driver sky130_fd_sc_hd__ebufn_2
xblb10_driver data_b wd_b 0 0 vdd vdd blb10_driver sky130_fd_sc_hd__ebufn_2
xbl10_precharge bl10_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb10_precharge blb10_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl10 bl10_driver bl10 0
vblb10 blb10_driver blb10 0
cbl10 bl10 0 20f
cblb10 blb10 0 20f

xbl11_driver data_b wd_b 0 0 vdd vdd bl11_driver sky130_fd_sc_hd__ebufn_2
xblb11_driver data wd_b 0 0 vdd vdd blb11_driver sky130_fd_sc_hd__ebufn_2
xbl11_precharge bl11_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb11_precharge blb11_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl11 bl11_driver bl11 0
vblb11 blb11_driver blb11 0
cbl11 bl11 0 20f
cblb11 blb11 0 20f

xbl12_driver data wd_b 0 0 vdd vdd bl12_driver sky130_fd_sc_hd__ebufn_2
xblb12_driver data_b wd_b 0 0 vdd vdd blb12_driver sky130_fd_sc_hd__ebufn_2
xbl12_precharge bl12_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb12_precharge blb12_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl12 bl12_driver bl12 0
vblb12 blb12_driver blb12 0
cbl12 bl12 0 20f
cblb12 blb12 0 20f

xbl13_driver data_b wd_b 0 0 vdd vdd bl13_driver sky130_fd_sc_hd__ebufn_2
xblb13_driver data wd_b 0 0 vdd vdd blb13_driver sky130_fd_sc_hd__ebufn_2
xbl13_precharge bl13_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb13_precharge blb13_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl13 bl13_driver bl13 0
vblb13 blb13_driver blb13 0
cbl13 bl13 0 20f
cblb13 blb13 0 20f

xbl14_driver data wd_b 0 0 vdd vdd bl14_driver sky130_fd_sc_hd__ebufn_2
xblb14_driver data_b wd_b 0 0 vdd vdd blb14_driver sky130_fd_sc_hd__ebufn_2
xbl14_precharge bl14_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb14_precharge blb14_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl14 bl14_driver bl14 0
vblb14 blb14_driver blb14 0
cbl14 bl14 0 20f
cblb14 blb14 0 20f

xbl15_driver data_b wd_b 0 0 vdd vdd bl15_driver sky130_fd_sc_hd__ebufn_2
xblb15_driver data wd_b 0 0 vdd vdd blb15_driver sky130_fd_sc_hd__ebufn_2
xbl15_precharge bl15_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblb15_precharge blb15_driver pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbl15 bl15_driver bl15 0
vblb15 blb15_driver blb15 0
cbl15 bl15 0 20f
cblb15 blb15 0 20f

.save v(vdd) i(vcells) v(xrow0.xcell0.q) v(xrow0.xcell1.q) v(xrow1.xcell0.q) v(xrow1.xcell1.q)
+ v(xrow14.xcell15.q) v(xrow15.xcell15.q) i(vbl0) i(vblb0) i(vbl1) i(vblb1) i(vbl2) i(vblb2) i(vbl3)
+ i(vblb3) i(vbl4) i(vblb4) i(vbl5) i(vblb5) i(vbl6) i(vblb6) i(vbl7) i(vblb7) i(vbl8) i(vblb8)
+ i(vbl9) i(vblb9) i(vbl10) i(vblb10) i(vbl11) i(vblb11) i(vbl12) i(vblb12) i(vbl13) i(vblb13)
+ i(vbl14) i(vblb14) i(vbl15) i(vblb15)

.control
* the hold runs to 200 ns because the bridged high node creeps up and the current falls for the first hundred
tran 50p 200n 0 1n

* the write must have taken in every corner of the checkerboard
meas tran supply find v(vdd) at=150n
meas tran q_row0_col0 find v(xrow0.xcell0.q) at=150n
meas tran q_row0_col1 find v(xrow0.xcell1.q) at=150n
meas tran q_row1_col0 find v(xrow1.xcell0.q) at=150n
meas tran q_row1_col1 find v(xrow1.xcell1.q) at=150n
meas tran q_row14_col15 find v(xrow14.xcell15.q) at=150n
meas tran q_row15_col15 find v(xrow15.xcell15.q) at=150n
let high = supply * 0.9
let low = supply * 0.1
let lost = 0
let lost = lost + (q_row0_col0 lt high)
let lost = lost + (q_row0_col1 gt low)
let lost = lost + (q_row1_col0 gt low)
let lost = lost + (q_row1_col1 lt high)
let lost = lost + (q_row14_col15 gt low)
let lost = lost + (q_row15_col15 lt high)

* array current, late window
let bitline = i(vbl0) + i(vblb0) + i(vbl1) + i(vblb1) + i(vbl2) + i(vblb2) + i(vbl3) + i(vblb3)
let bitline = bitline + i(vbl4) + i(vblb4) + i(vbl5) + i(vblb5) + i(vbl6) + i(vblb6) + i(vbl7) + i(vblb7)
let bitline = bitline + i(vbl8) + i(vblb8) + i(vbl9) + i(vblb9) + i(vbl10) + i(vblb10) + i(vbl11) + i(vblb11)
let bitline = bitline + i(vbl12) + i(vblb12) + i(vbl13) + i(vblb13) + i(vbl14) + i(vblb14) + i(vbl15) + i(vblb15)
let array = bitline - i(vcells)
let cells = -i(vcells)
meas tran array_avg avg array from=150n to=200n
meas tran cells_avg avg cells from=150n to=200n
meas tran bitline_avg avg bitline from=150n to=200n
let array_ua = array_avg * 1e6
let cells_ua = cells_avg * 1e6
let bitline_ua = bitline_avg * 1e6
echo "lost_cells = $&lost"
* a cell that lost its data makes the current meaningless, so no figure is printed
if lost eq 0
  echo "array_ua = $&array_ua"
  echo "cells_ua = $&cells_ua"
  echo "bitline_ua = $&bitline_ua"
end
.endc
.end
