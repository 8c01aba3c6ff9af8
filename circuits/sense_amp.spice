* strongarm sense amplifier with nand sr latch and output driver
.subckt sense_amp bl blb sae dout vdd vss

* tail
* short for a fast first discharge, its mismatch is common mode
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, gates on the bit lines
* long for matching, and only as wide as the 9 mV offset budget needs, since the pair, the latch nfets
* and their shared diffusions are recharged on every read
xinp mid_set bl tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
xinn mid_reset blb tail vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* cross-coupled latch
* the nfets refer to the input at about 0.95 times their threshold shift, so they get the most area
* the pfets refer at about 0.12 beside these nfets and stay short, since at l = 0.2 the latch stalls at ss, -40 c
xlnset set_n reset_n mid_set vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18
xlnreset reset_n set_n mid_reset vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.3 ad=1.392 as=1.392 pd=10.18 ps=10.18
xlpset set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpreset reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while sae is low
* the inner nodes are precharged too, so no charge is left over from the last decision
xpset set_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpreset reset_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmidset mid_set sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpmidreset mid_reset sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* isolation buffers
* the sr latch loads its two inputs unequally in each stored state, which shifted the trip point
* about 65 mV toward the last result, so set_n and reset_n see only these equal inverters
xnsbuf set set_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpsbuf set set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnrbuf reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xprbuf reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnsbuf2 set_b set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpsbuf2 set_b set vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrbuf2 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprbuf2 reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sr latch, q = nand(set_b, q_n)
xnsq1 q set_b nsq vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnsq2 nsq q_n vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpsq1 q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpsq2 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* q_n = nand(reset_b, q)
xnrq1 q_n reset_b nrq vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xnrq2 nrq q vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xprq1 q_n reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xprq2 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output driver
* dout is taken from q_n so that a falling reset_n reaches dout in two stages
xndout dout q_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdout dout q_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy inverter on q
* it matches the driver's load on q_n, so both latch nodes switch alike
xndummy dummy q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdummy dummy q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
