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

* cell nodes follow one planted waveform on drive
.subckt bitcell drive
rq drive q 1
bqb qb 0 v=1.8-v(q)
ra q a 1
rb qb b 1
.ends bitcell

* latch nodes exist only for the testbench's initial conditions
.subckt sense_amp
rq q 0 1meg
rqn q_n 0 1meg
.ends sense_amp

.subckt column drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8 drive9 drive10 drive11
+ drive12 drive13 drive14 drive15
xcell0 drive0 bitcell
xcell1 drive1 bitcell
xcell2 drive2 bitcell
xcell3 drive3 bitcell
xcell4 drive4 bitcell
xcell5 drive5 bitcell
xcell6 drive6 bitcell
xcell7 drive7 bitcell
xcell8 drive8 bitcell
xcell9 drive9 bitcell
xcell10 drive10 bitcell
xcell11 drive11 bitcell
xcell12 drive12 bitcell
xcell13 drive13 bitcell
xcell14 drive14 bitcell
xcell15 drive15 bitcell
xsense sense_amp
.ends column
