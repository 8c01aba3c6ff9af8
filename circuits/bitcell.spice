* bridged eight-transistor bitcell
.subckt bitcell bl blb wl1 wl2 br vdd vss

* inverter a: input a, output qb
* the bridge passes only vdd minus a threshold to a, so the pull-down is wide for that gate drive
xna qb a vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* gate sits near its own threshold in hold, so it is long against leakage; l=0.5 still writes in 0.56 ns at ss
xpa qb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* inverter b: input b, output q
xnb q b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpb q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bridges, in series with the pull-down on a read
xbra a br q vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbrb b br qb vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* access, minimum and weak against bridge and pull-down for read stability
* a longer channel is no weaker here, because of the reverse short-channel effect
xaca bl wl1 a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xacb blb wl2 b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends bitcell
