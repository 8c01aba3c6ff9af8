* replica bit line: sae timing that follows a written cell's read current on a 64-row line

* one replica cell: the bitcell's read stack with its storage tied so that the line discharges
* the pull-down's gate is fed from vdd through a bridge-sized nfet, as a written cell's is through its
* bridge. Nothing draws current from it, so it settles 180 to 285 mV above the level a fresh write
* leaves, and the replica runs 1.8 to 2.3 times a written cell when slow nfets are cold
.subckt replica_cell rbl rwl vdd vss
xaccess rbl rwl a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbridge a vdd q vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpulldown q gate vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xhold vdd vdd gate vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends replica_cell

.subckt replica rwl pre_n done vdd vss

* replica word line across the sixteen columns
* a column pitch of metal 1 (4.52 um by 0.23 um at 0.125 ohm a square) and that column's wl1 load:
* one access gate, full because its source is low, and 1.16 fF of wire from the drawn column's extraction
rrwl0 rwl rwl_c0 1.228
crwl0 rwl_c0 vss 1.16f
xload0 vss rwl_c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl1 rwl_c0 rwl_c1 2.457
crwl1 rwl_c1 vss 1.16f
xload1 vss rwl_c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl2 rwl_c1 rwl_c2 2.457
crwl2 rwl_c2 vss 1.16f
xload2 vss rwl_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl3 rwl_c2 rwl_c3 2.457
crwl3 rwl_c3 vss 1.16f
xload3 vss rwl_c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl4 rwl_c3 rwl_c4 2.457
crwl4 rwl_c4 vss 1.16f
xload4 vss rwl_c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl5 rwl_c4 rwl_c5 2.457
crwl5 rwl_c5 vss 1.16f
xload5 vss rwl_c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl6 rwl_c5 rwl_c6 2.457
crwl6 rwl_c6 vss 1.16f
xload6 vss rwl_c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl7 rwl_c6 rwl_c7 2.457
crwl7 rwl_c7 vss 1.16f
xload7 vss rwl_c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl8 rwl_c7 rwl_c8 2.457
crwl8 rwl_c8 vss 1.16f
xload8 vss rwl_c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl9 rwl_c8 rwl_c9 2.457
crwl9 rwl_c9 vss 1.16f
xload9 vss rwl_c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl10 rwl_c9 rwl_c10 2.457
crwl10 rwl_c10 vss 1.16f
xload10 vss rwl_c10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl11 rwl_c10 rwl_c11 2.457
crwl11 rwl_c11 vss 1.16f
xload11 vss rwl_c11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl12 rwl_c11 rwl_c12 2.457
crwl12 rwl_c12 vss 1.16f
xload12 vss rwl_c12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl13 rwl_c12 rwl_c13 2.457
crwl13 rwl_c13 vss 1.16f
xload13 vss rwl_c13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl14 rwl_c13 rwl_c14 2.457
crwl14 rwl_c14 vss 1.16f
xload14 vss rwl_c14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl15 rwl_c14 rwl_c15 2.457
crwl15 rwl_c15 vss 1.16f
xload15 vss rwl_c15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
rrwl16 rwl_c15 rwl_end 1.228

* replica cells
* k = 3: mean over sigma about 7 at fs and 7.7 at ss, above 6, where k = 2 costs 235 ps of lead at fs
xreplica0 rbl rwl_end vdd vss replica_cell
xreplica1 rbl rwl_end vdd vss replica_cell
xreplica2 rbl rwl_end vdd vss replica_cell

* the rest of the 64 rows: ordinary cells, word lines off, bridges on
* their blb is strapped to vdd, since no word line ever opens onto it and the replica precharge has no
* equalizer
xcell3 rbl vdd vss vss vdd vdd vss bitcell
xcell4 rbl vdd vss vss vdd vdd vss bitcell
xcell5 rbl vdd vss vss vdd vdd vss bitcell
xcell6 rbl vdd vss vss vdd vdd vss bitcell
xcell7 rbl vdd vss vss vdd vdd vss bitcell
xcell8 rbl vdd vss vss vdd vdd vss bitcell
xcell9 rbl vdd vss vss vdd vdd vss bitcell
xcell10 rbl vdd vss vss vdd vdd vss bitcell
xcell11 rbl vdd vss vss vdd vdd vss bitcell
xcell12 rbl vdd vss vss vdd vdd vss bitcell
xcell13 rbl vdd vss vss vdd vdd vss bitcell
xcell14 rbl vdd vss vss vdd vdd vss bitcell
xcell15 rbl vdd vss vss vdd vdd vss bitcell
xcell16 rbl vdd vss vss vdd vdd vss bitcell
xcell17 rbl vdd vss vss vdd vdd vss bitcell
xcell18 rbl vdd vss vss vdd vdd vss bitcell
xcell19 rbl vdd vss vss vdd vdd vss bitcell
xcell20 rbl vdd vss vss vdd vdd vss bitcell
xcell21 rbl vdd vss vss vdd vdd vss bitcell
xcell22 rbl vdd vss vss vdd vdd vss bitcell
xcell23 rbl vdd vss vss vdd vdd vss bitcell
xcell24 rbl vdd vss vss vdd vdd vss bitcell
xcell25 rbl vdd vss vss vdd vdd vss bitcell
xcell26 rbl vdd vss vss vdd vdd vss bitcell
xcell27 rbl vdd vss vss vdd vdd vss bitcell
xcell28 rbl vdd vss vss vdd vdd vss bitcell
xcell29 rbl vdd vss vss vdd vdd vss bitcell
xcell30 rbl vdd vss vss vdd vdd vss bitcell
xcell31 rbl vdd vss vss vdd vdd vss bitcell
xcell32 rbl vdd vss vss vdd vdd vss bitcell
xcell33 rbl vdd vss vss vdd vdd vss bitcell
xcell34 rbl vdd vss vss vdd vdd vss bitcell
xcell35 rbl vdd vss vss vdd vdd vss bitcell
xcell36 rbl vdd vss vss vdd vdd vss bitcell
xcell37 rbl vdd vss vss vdd vdd vss bitcell
xcell38 rbl vdd vss vss vdd vdd vss bitcell
xcell39 rbl vdd vss vss vdd vdd vss bitcell
xcell40 rbl vdd vss vss vdd vdd vss bitcell
xcell41 rbl vdd vss vss vdd vdd vss bitcell
xcell42 rbl vdd vss vss vdd vdd vss bitcell
xcell43 rbl vdd vss vss vdd vdd vss bitcell
xcell44 rbl vdd vss vss vdd vdd vss bitcell
xcell45 rbl vdd vss vss vdd vdd vss bitcell
xcell46 rbl vdd vss vss vdd vdd vss bitcell
xcell47 rbl vdd vss vss vdd vdd vss bitcell
xcell48 rbl vdd vss vss vdd vdd vss bitcell
xcell49 rbl vdd vss vss vdd vdd vss bitcell
xcell50 rbl vdd vss vss vdd vdd vss bitcell
xcell51 rbl vdd vss vss vdd vdd vss bitcell
xcell52 rbl vdd vss vss vdd vdd vss bitcell
xcell53 rbl vdd vss vss vdd vdd vss bitcell
xcell54 rbl vdd vss vss vdd vdd vss bitcell
xcell55 rbl vdd vss vss vdd vdd vss bitcell
xcell56 rbl vdd vss vss vdd vdd vss bitcell
xcell57 rbl vdd vss vss vdd vdd vss bitcell
xcell58 rbl vdd vss vss vdd vdd vss bitcell
xcell59 rbl vdd vss vss vdd vdd vss bitcell
xcell60 rbl vdd vss vss vdd vdd vss bitcell
xcell61 rbl vdd vss vss vdd vdd vss bitcell
xcell62 rbl vdd vss vss vdd vdd vss bitcell
xcell63 rbl vdd vss vss vdd vdd vss bitcell

* precharge, the column precharge's pull-up
xprecharge rbl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* estimated wire of a 64-row bit line until that column is drawn, four times the drawn 16-row
* column's 17.1 fF
cwire rbl vss 68f

* done to the sae nand3 input (4 um of gate) and about 50 um of wire
xdonep done rbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdonen done rbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends replica
