* bit-line precharge and equalizer
.subckt precharge bl blb pre_n vdd

* pull-ups
* restore a fully discharged 30 fF line to within 10 mV of vdd in 1.5 ns at ss
xpbl bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpblb blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalizer
xpeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends precharge
