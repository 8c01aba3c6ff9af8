* routed controller, a write and a read at 100 MHz
* the models, the kit's cells and the controller's SPICE view are included ahead of this deck

vvdd vdd 0 1.8

* clock edges at 5, 15, 25 and 35 ns; reset released after the first
vclk clk_source 0 pulse(0 1.8 5n 0.1n 0.1n 4.9n 10n)
vrst rst_source 0 pwl(0 0 7n 0 7.1n 1.8)

* write of 0x5555 to word 5 at 15 ns, read of word 10 at 25 ns, idle at 35 ns
ven en_source 0 pwl(0 0 9n 0 9.1n 1.8 29n 1.8 29.1n 0)
vwe we_source 0 pwl(0 0 9n 0 9.1n 1.8 19n 1.8 19.1n 0)
vaddr_even addr_even 0 pwl(0 0 9n 0 9.1n 1.8 19n 1.8 19.1n 0)
vaddr_odd addr_odd 0 pwl(0 0 19n 0 19.1n 1.8)
vdin_even din_even 0 pwl(0 0 9n 0 9.1n 1.8)

* the decoder's precharge, off from acc until 1.5 ns after clk falls
vpre pre_source 0 pwl(0 0 15.5n 0 15.6n 1.8 21.5n 1.8 21.6n 0 25.5n 0 25.6n 1.8 31.5n 1.8 31.6n 0)

* pin drivers
xdrive_clk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
xdrive_rst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdrive_en en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdrive_we we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xdrive_pre pre_source 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_4
xdrive_a0 addr_even 0 0 vdd vdd addr0 sky130_fd_sc_hd__buf_2
xdrive_a1 addr_odd 0 0 vdd vdd addr1 sky130_fd_sc_hd__buf_2
xdrive_a2 addr_even 0 0 vdd vdd addr2 sky130_fd_sc_hd__buf_2
xdrive_a3 addr_odd 0 0 vdd vdd addr3 sky130_fd_sc_hd__buf_2
xdrive_d0 din_even 0 0 vdd vdd din0 sky130_fd_sc_hd__buf_2
xdrive_d2 din_even 0 0 vdd vdd din2 sky130_fd_sc_hd__buf_2
xdrive_d4 din_even 0 0 vdd vdd din4 sky130_fd_sc_hd__buf_2
xdrive_d6 din_even 0 0 vdd vdd din6 sky130_fd_sc_hd__buf_2
xdrive_d8 din_even 0 0 vdd vdd din8 sky130_fd_sc_hd__buf_2
xdrive_d10 din_even 0 0 vdd vdd din10 sky130_fd_sc_hd__buf_2
xdrive_d12 din_even 0 0 vdd vdd din12 sky130_fd_sc_hd__buf_2
xdrive_d14 din_even 0 0 vdd vdd din14 sky130_fd_sc_hd__buf_2
xdrive_d1 0 0 0 vdd vdd din1 sky130_fd_sc_hd__buf_2
xdrive_d3 0 0 0 vdd vdd din3 sky130_fd_sc_hd__buf_2
xdrive_d5 0 0 0 vdd vdd din5 sky130_fd_sc_hd__buf_2
xdrive_d7 0 0 0 vdd vdd din7 sky130_fd_sc_hd__buf_2
xdrive_d9 0 0 0 vdd vdd din9 sky130_fd_sc_hd__buf_2
xdrive_d11 0 0 0 vdd vdd din11 sky130_fd_sc_hd__buf_2
xdrive_d13 0 0 0 vdd vdd din13 sky130_fd_sc_hd__buf_2
xdrive_d15 0 0 0 vdd vdd din15 sky130_fd_sc_hd__buf_2

xctrl clk rst_n en we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 pre_n addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3
+ din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 rd wr acc
+ vdd 0 bacsen_ctrl

* loads in place of the decoder and write-driver gates
xload_a0 addr_q0 0 0 vdd vdd load_a0 sky130_fd_sc_hd__inv_4
xload_a1 addr_q1 0 0 vdd vdd load_a1 sky130_fd_sc_hd__inv_4
xload_a2 addr_q2 0 0 vdd vdd load_a2 sky130_fd_sc_hd__inv_4
xload_a3 addr_q3 0 0 vdd vdd load_a3 sky130_fd_sc_hd__inv_4
xload_d0 din_q0 0 0 vdd vdd load_d0 sky130_fd_sc_hd__inv_2
xload_d1 din_q1 0 0 vdd vdd load_d1 sky130_fd_sc_hd__inv_2
xload_rd rd 0 0 vdd vdd load_rd sky130_fd_sc_hd__inv_2
xload_wr wr 0 0 vdd vdd load_wr sky130_fd_sc_hd__inv_2
xload_acc acc 0 0 vdd vdd load_acc sky130_fd_sc_hd__inv_2

.control
save clk pre_n acc rd wr addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1
tran 20p 45n

* levels in reset, in the write, between the accesses, in the read and idle; the latches
* take the next access's inputs once pre_n falls, 1.5 ns after clk
meas tran acc_reset_v find v(acc) at=7n
meas tran wr_reset_v find v(wr) at=7n
meas tran acc_write_v find v(acc) at=17n
meas tran acc_low_v find v(acc) at=22n
meas tran acc_read_v find v(acc) at=27n
meas tran acc_idle_v find v(acc) at=37n
meas tran wr_write_v find v(wr) at=19.5n
meas tran rd_write_v find v(rd) at=19.5n
meas tran wr_read_v find v(wr) at=29.5n
meas tran rd_read_v find v(rd) at=29.5n
meas tran rd_idle_v find v(rd) at=42n
meas tran addr_q0_write_v find v(addr_q0) at=19.5n
meas tran addr_q1_write_v find v(addr_q1) at=19.5n
meas tran addr_q0_read_v find v(addr_q0) at=29.5n
meas tran addr_q1_read_v find v(addr_q1) at=29.5n
meas tran din_q0_write_v find v(din_q0) at=19.5n
meas tran din_q1_write_v find v(din_q1) at=19.5n

* clk to acc, and pre_n falling to both address edges of the read
meas tran clk_read when v(clk)=0.9 rise=3
meas tran acc_read when v(acc)=0.9 rise=2
meas tran pre_open when v(pre_n)=0.9 fall=1 td=20n
meas tran addr_rise when v(addr_q1)=0.9 rise=1 td=20n
meas tran addr_fall when v(addr_q0)=0.9 fall=1 td=20n
let clk_to_acc_ns = (acc_read - clk_read) * 1e9
let pre_to_addr_q_rise_ns = (addr_rise - pre_open) * 1e9
let pre_to_addr_q_fall_ns = (addr_fall - pre_open) * 1e9
print clk_to_acc_ns pre_to_addr_q_rise_ns pre_to_addr_q_fall_ns
.endc

.end
