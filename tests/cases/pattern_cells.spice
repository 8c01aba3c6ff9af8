* behavioural stand-ins for the pattern testbench, never for a product netlist

* pin buffers and output flops
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bout x 0 v=v(a)
.ends sky130_fd_sc_hd__buf_2

.subckt sky130_fd_sc_hd__clkbuf_4 a vgnd vnb vpb vpwr x
bout x 0 v=v(a)
.ends sky130_fd_sc_hd__clkbuf_4

.subckt sky130_fd_sc_hd__dfxtp_1 clk d vgnd vnb vpb vpwr q
rq q 0 1meg
.ends sky130_fd_sc_hd__dfxtp_1

* the column is flat, as its extraction is, with cell and latch nodes named xcellN_q and xsense_q
* each cell follows one planted waveform on its drive
.subckt column drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11
+ drive12 drive13 drive14 drive15
rq0 drive0 xcell0_q 1
bqb0 xcell0_qb 0 v=1.8-v(xcell0_q)
ra0 xcell0_q xcell0_a 1
rb0 xcell0_qb xcell0_b 1
rq1 drive1 xcell1_q 1
bqb1 xcell1_qb 0 v=1.8-v(xcell1_q)
ra1 xcell1_q xcell1_a 1
rb1 xcell1_qb xcell1_b 1
rq2 drive2 xcell2_q 1
bqb2 xcell2_qb 0 v=1.8-v(xcell2_q)
ra2 xcell2_q xcell2_a 1
rb2 xcell2_qb xcell2_b 1
rq3 drive3 xcell3_q 1
bqb3 xcell3_qb 0 v=1.8-v(xcell3_q)
ra3 xcell3_q xcell3_a 1
rb3 xcell3_qb xcell3_b 1
rq4 drive4 xcell4_q 1
bqb4 xcell4_qb 0 v=1.8-v(xcell4_q)
ra4 xcell4_q xcell4_a 1
rb4 xcell4_qb xcell4_b 1
rq5 drive5 xcell5_q 1
bqb5 xcell5_qb 0 v=1.8-v(xcell5_q)
ra5 xcell5_q xcell5_a 1
rb5 xcell5_qb xcell5_b 1
rq6 drive6 xcell6_q 1
bqb6 xcell6_qb 0 v=1.8-v(xcell6_q)
ra6 xcell6_q xcell6_a 1
rb6 xcell6_qb xcell6_b 1
rq7 drive7 xcell7_q 1
bqb7 xcell7_qb 0 v=1.8-v(xcell7_q)
ra7 xcell7_q xcell7_a 1
rb7 xcell7_qb xcell7_b 1
rq8 drive8 xcell8_q 1
bqb8 xcell8_qb 0 v=1.8-v(xcell8_q)
ra8 xcell8_q xcell8_a 1
rb8 xcell8_qb xcell8_b 1
rq9 drive9 xcell9_q 1
bqb9 xcell9_qb 0 v=1.8-v(xcell9_q)
ra9 xcell9_q xcell9_a 1
rb9 xcell9_qb xcell9_b 1
rq10 drive10 xcell10_q 1
bqb10 xcell10_qb 0 v=1.8-v(xcell10_q)
ra10 xcell10_q xcell10_a 1
rb10 xcell10_qb xcell10_b 1
rq11 drive11 xcell11_q 1
bqb11 xcell11_qb 0 v=1.8-v(xcell11_q)
ra11 xcell11_q xcell11_a 1
rb11 xcell11_qb xcell11_b 1
rq12 drive12 xcell12_q 1
bqb12 xcell12_qb 0 v=1.8-v(xcell12_q)
ra12 xcell12_q xcell12_a 1
rb12 xcell12_qb xcell12_b 1
rq13 drive13 xcell13_q 1
bqb13 xcell13_qb 0 v=1.8-v(xcell13_q)
ra13 xcell13_q xcell13_a 1
rb13 xcell13_qb xcell13_b 1
rq14 drive14 xcell14_q 1
bqb14 xcell14_qb 0 v=1.8-v(xcell14_q)
ra14 xcell14_q xcell14_a 1
rb14 xcell14_qb xcell14_b 1
rq15 drive15 xcell15_q 1
bqb15 xcell15_qb 0 v=1.8-v(xcell15_q)
ra15 xcell15_q xcell15_a 1
rb15 xcell15_qb xcell15_b 1
* latch nodes exist only for the testbench's initial conditions
rs_set_n xsense_set_n 0 1meg
rs_reset_n xsense_reset_n 0 1meg
rs_mid_set xsense_mid_set 0 1meg
rs_mid_reset xsense_mid_reset 0 1meg
rs_set_b xsense_set_b 0 1meg
rs_reset_b xsense_reset_b 0 1meg
rs_q_n xsense_q_n 0 1meg
rs_dummy xsense_dummy 0 1meg
rs_set xsense_set 0 1meg
rs_reset xsense_reset 0 1meg
rs_q xsense_q 0 1meg
.ends column
