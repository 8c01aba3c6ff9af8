* 64-word row decoder alone: every address written and read, each line checked by decoder64_check.py

.param vdd=1.8
.param edge=0.1n

* cycle c accesses word c div 2, a write on even c and a read on odd c
* inputs change 1 ns before acc rises, after pre_n has fallen at every corner, as the capture latches do
* at ss a write's bridge line returns 3.5 ns after acc rises and pre_n falls 2.4 ns after acc
* falls, which sets the two phases
.param period=8.5n
.param high=4.5n
.param first=4n
.param setup=1n
.param change={first - setup}

* device
* the supply net is not named vdd: on this 210-node instance line ngspice read the node vdd as
* the parameter and left the decoder unpowered
vsupply supply 0 {vdd}
xdut addr_q0 addr_q1 addr_q2 addr_q3 addr_q4 addr_q5 rd wr acc done wl1_0 wl1_1 wl1_2 wl1_3 wl1_4
+ wl1_5 wl1_6 wl1_7 wl1_8 wl1_9 wl1_10 wl1_11 wl1_12 wl1_13 wl1_14 wl1_15 wl1_16 wl1_17 wl1_18 wl1_19
+ wl1_20 wl1_21 wl1_22 wl1_23 wl1_24 wl1_25 wl1_26 wl1_27 wl1_28 wl1_29 wl1_30 wl1_31 wl1_32 wl1_33
+ wl1_34 wl1_35 wl1_36 wl1_37 wl1_38 wl1_39 wl1_40 wl1_41 wl1_42 wl1_43 wl1_44 wl1_45 wl1_46 wl1_47
+ wl1_48 wl1_49 wl1_50 wl1_51 wl1_52 wl1_53 wl1_54 wl1_55 wl1_56 wl1_57 wl1_58 wl1_59 wl1_60 wl1_61
+ wl1_62 wl1_63 wl2_0 wl2_1 wl2_2 wl2_3 wl2_4 wl2_5 wl2_6 wl2_7 wl2_8 wl2_9 wl2_10 wl2_11 wl2_12
+ wl2_13 wl2_14 wl2_15 wl2_16 wl2_17 wl2_18 wl2_19 wl2_20 wl2_21 wl2_22 wl2_23 wl2_24 wl2_25 wl2_26
+ wl2_27 wl2_28 wl2_29 wl2_30 wl2_31 wl2_32 wl2_33 wl2_34 wl2_35 wl2_36 wl2_37 wl2_38 wl2_39 wl2_40
+ wl2_41 wl2_42 wl2_43 wl2_44 wl2_45 wl2_46 wl2_47 wl2_48 wl2_49 wl2_50 wl2_51 wl2_52 wl2_53 wl2_54
+ wl2_55 wl2_56 wl2_57 wl2_58 wl2_59 wl2_60 wl2_61 wl2_62 wl2_63 br_0 br_1 br_2 br_3 br_4 br_5 br_6
+ br_7 br_8 br_9 br_10 br_11 br_12 br_13 br_14 br_15 br_16 br_17 br_18 br_19 br_20 br_21 br_22 br_23
+ br_24 br_25 br_26 br_27 br_28 br_29 br_30 br_31 br_32 br_33 br_34 br_35 br_36 br_37 br_38 br_39
+ br_40 br_41 br_42 br_43 br_44 br_45 br_46 br_47 br_48 br_49 br_50 br_51 br_52 br_53 br_54 br_55
+ br_56 br_57 br_58 br_59 br_60 br_61 br_62 br_63 rwl pre_n wd_en sae supply 0 row_decoder64

* controller outputs through kit buffers, with the controller's estimated wire
vsrc_acc src_acc 0 pulse(0 {vdd} {first} {edge} {edge} {high - edge} {period})
vsrc_wr src_wr 0 pulse(0 {vdd} {change} {edge} {edge} {period - edge} {2 * period})
vsrc_rd src_rd 0 pulse(0 {vdd} {change + period} {edge} {edge} {period - edge} {2 * period})
vsrc_a0 src_a0 0 pulse(0 {vdd} {change + 2 * period} {edge} {edge} {2 * period - edge} {4 * period})
vsrc_a1 src_a1 0 pulse(0 {vdd} {change + 4 * period} {edge} {edge} {4 * period - edge} {8 * period})
vsrc_a2 src_a2 0 pulse(0 {vdd} {change + 8 * period} {edge} {edge} {8 * period - edge} {16 * period})
vsrc_a3 src_a3 0 pulse(0 {vdd} {change + 16 * period} {edge} {edge} {16 * period - edge} {32 * period})
vsrc_a4 src_a4 0 pulse(0 {vdd} {change + 32 * period} {edge} {edge} {32 * period - edge} {64 * period})
vsrc_a5 src_a5 0 pulse(0 {vdd} {change + 64 * period} {edge} {edge} {64 * period - edge} {128 * period})
xbuf_acc src_acc 0 0 supply supply acc sky130_fd_sc_hd__buf_4
xbuf_wr src_wr 0 0 supply supply wr sky130_fd_sc_hd__buf_2
xbuf_rd src_rd 0 0 supply supply rd sky130_fd_sc_hd__buf_2
xbuf_a0 src_a0 0 0 supply supply addr_q0 sky130_fd_sc_hd__buf_2
xbuf_a1 src_a1 0 0 supply supply addr_q1 sky130_fd_sc_hd__buf_2
xbuf_a2 src_a2 0 0 supply supply addr_q2 sky130_fd_sc_hd__buf_2
xbuf_a3 src_a3 0 0 supply supply addr_q3 sky130_fd_sc_hd__buf_2
xbuf_a4 src_a4 0 0 supply supply addr_q4 sky130_fd_sc_hd__buf_2
xbuf_a5 src_a5 0 0 supply supply addr_q5 sky130_fd_sc_hd__buf_2
cw_acc acc 0 10f
cw_wr wr 0 10f
cw_rd rd 0 10f
cw_a0 addr_q0 0 10f
cw_a1 addr_q1 0 10f
cw_a2 addr_q2 0 10f
cw_a3 addr_q3 0 10f
cw_a4 addr_q4 0 10f
cw_a5 addr_q5 0 10f

* row line loads of sixteen columns
* a step through a resistance into one drawn 16-row column (build/extracted/column.spice, tt) reaches
* 50% as 1.45 fF on wl1, 1.56 fF on wl2 and 3.58 fF on br would: the access or bridge gates and a
* column pitch of metal 1 with its coupling; the 39 ohm of sixteen pitches is left out
.param wl1_load=23.2f
.param wl2_load=24.9f
.param br_load=57.3f
cwl1_0 wl1_0 0 {wl1_load}
cwl1_1 wl1_1 0 {wl1_load}
cwl1_2 wl1_2 0 {wl1_load}
cwl1_3 wl1_3 0 {wl1_load}
cwl1_4 wl1_4 0 {wl1_load}
cwl1_5 wl1_5 0 {wl1_load}
cwl1_6 wl1_6 0 {wl1_load}
cwl1_7 wl1_7 0 {wl1_load}
cwl1_8 wl1_8 0 {wl1_load}
cwl1_9 wl1_9 0 {wl1_load}
cwl1_10 wl1_10 0 {wl1_load}
cwl1_11 wl1_11 0 {wl1_load}
cwl1_12 wl1_12 0 {wl1_load}
cwl1_13 wl1_13 0 {wl1_load}
cwl1_14 wl1_14 0 {wl1_load}
cwl1_15 wl1_15 0 {wl1_load}
cwl1_16 wl1_16 0 {wl1_load}
cwl1_17 wl1_17 0 {wl1_load}
cwl1_18 wl1_18 0 {wl1_load}
cwl1_19 wl1_19 0 {wl1_load}
cwl1_20 wl1_20 0 {wl1_load}
cwl1_21 wl1_21 0 {wl1_load}
cwl1_22 wl1_22 0 {wl1_load}
cwl1_23 wl1_23 0 {wl1_load}
cwl1_24 wl1_24 0 {wl1_load}
cwl1_25 wl1_25 0 {wl1_load}
cwl1_26 wl1_26 0 {wl1_load}
cwl1_27 wl1_27 0 {wl1_load}
cwl1_28 wl1_28 0 {wl1_load}
cwl1_29 wl1_29 0 {wl1_load}
cwl1_30 wl1_30 0 {wl1_load}
cwl1_31 wl1_31 0 {wl1_load}
cwl1_32 wl1_32 0 {wl1_load}
cwl1_33 wl1_33 0 {wl1_load}
cwl1_34 wl1_34 0 {wl1_load}
cwl1_35 wl1_35 0 {wl1_load}
cwl1_36 wl1_36 0 {wl1_load}
cwl1_37 wl1_37 0 {wl1_load}
cwl1_38 wl1_38 0 {wl1_load}
cwl1_39 wl1_39 0 {wl1_load}
cwl1_40 wl1_40 0 {wl1_load}
cwl1_41 wl1_41 0 {wl1_load}
cwl1_42 wl1_42 0 {wl1_load}
cwl1_43 wl1_43 0 {wl1_load}
cwl1_44 wl1_44 0 {wl1_load}
cwl1_45 wl1_45 0 {wl1_load}
cwl1_46 wl1_46 0 {wl1_load}
cwl1_47 wl1_47 0 {wl1_load}
cwl1_48 wl1_48 0 {wl1_load}
cwl1_49 wl1_49 0 {wl1_load}
cwl1_50 wl1_50 0 {wl1_load}
cwl1_51 wl1_51 0 {wl1_load}
cwl1_52 wl1_52 0 {wl1_load}
cwl1_53 wl1_53 0 {wl1_load}
cwl1_54 wl1_54 0 {wl1_load}
cwl1_55 wl1_55 0 {wl1_load}
cwl1_56 wl1_56 0 {wl1_load}
cwl1_57 wl1_57 0 {wl1_load}
cwl1_58 wl1_58 0 {wl1_load}
cwl1_59 wl1_59 0 {wl1_load}
cwl1_60 wl1_60 0 {wl1_load}
cwl1_61 wl1_61 0 {wl1_load}
cwl1_62 wl1_62 0 {wl1_load}
cwl1_63 wl1_63 0 {wl1_load}
cwl2_0 wl2_0 0 {wl2_load}
cwl2_1 wl2_1 0 {wl2_load}
cwl2_2 wl2_2 0 {wl2_load}
cwl2_3 wl2_3 0 {wl2_load}
cwl2_4 wl2_4 0 {wl2_load}
cwl2_5 wl2_5 0 {wl2_load}
cwl2_6 wl2_6 0 {wl2_load}
cwl2_7 wl2_7 0 {wl2_load}
cwl2_8 wl2_8 0 {wl2_load}
cwl2_9 wl2_9 0 {wl2_load}
cwl2_10 wl2_10 0 {wl2_load}
cwl2_11 wl2_11 0 {wl2_load}
cwl2_12 wl2_12 0 {wl2_load}
cwl2_13 wl2_13 0 {wl2_load}
cwl2_14 wl2_14 0 {wl2_load}
cwl2_15 wl2_15 0 {wl2_load}
cwl2_16 wl2_16 0 {wl2_load}
cwl2_17 wl2_17 0 {wl2_load}
cwl2_18 wl2_18 0 {wl2_load}
cwl2_19 wl2_19 0 {wl2_load}
cwl2_20 wl2_20 0 {wl2_load}
cwl2_21 wl2_21 0 {wl2_load}
cwl2_22 wl2_22 0 {wl2_load}
cwl2_23 wl2_23 0 {wl2_load}
cwl2_24 wl2_24 0 {wl2_load}
cwl2_25 wl2_25 0 {wl2_load}
cwl2_26 wl2_26 0 {wl2_load}
cwl2_27 wl2_27 0 {wl2_load}
cwl2_28 wl2_28 0 {wl2_load}
cwl2_29 wl2_29 0 {wl2_load}
cwl2_30 wl2_30 0 {wl2_load}
cwl2_31 wl2_31 0 {wl2_load}
cwl2_32 wl2_32 0 {wl2_load}
cwl2_33 wl2_33 0 {wl2_load}
cwl2_34 wl2_34 0 {wl2_load}
cwl2_35 wl2_35 0 {wl2_load}
cwl2_36 wl2_36 0 {wl2_load}
cwl2_37 wl2_37 0 {wl2_load}
cwl2_38 wl2_38 0 {wl2_load}
cwl2_39 wl2_39 0 {wl2_load}
cwl2_40 wl2_40 0 {wl2_load}
cwl2_41 wl2_41 0 {wl2_load}
cwl2_42 wl2_42 0 {wl2_load}
cwl2_43 wl2_43 0 {wl2_load}
cwl2_44 wl2_44 0 {wl2_load}
cwl2_45 wl2_45 0 {wl2_load}
cwl2_46 wl2_46 0 {wl2_load}
cwl2_47 wl2_47 0 {wl2_load}
cwl2_48 wl2_48 0 {wl2_load}
cwl2_49 wl2_49 0 {wl2_load}
cwl2_50 wl2_50 0 {wl2_load}
cwl2_51 wl2_51 0 {wl2_load}
cwl2_52 wl2_52 0 {wl2_load}
cwl2_53 wl2_53 0 {wl2_load}
cwl2_54 wl2_54 0 {wl2_load}
cwl2_55 wl2_55 0 {wl2_load}
cwl2_56 wl2_56 0 {wl2_load}
cwl2_57 wl2_57 0 {wl2_load}
cwl2_58 wl2_58 0 {wl2_load}
cwl2_59 wl2_59 0 {wl2_load}
cwl2_60 wl2_60 0 {wl2_load}
cwl2_61 wl2_61 0 {wl2_load}
cwl2_62 wl2_62 0 {wl2_load}
cwl2_63 wl2_63 0 {wl2_load}
cbr_0 br_0 0 {br_load}
cbr_1 br_1 0 {br_load}
cbr_2 br_2 0 {br_load}
cbr_3 br_3 0 {br_load}
cbr_4 br_4 0 {br_load}
cbr_5 br_5 0 {br_load}
cbr_6 br_6 0 {br_load}
cbr_7 br_7 0 {br_load}
cbr_8 br_8 0 {br_load}
cbr_9 br_9 0 {br_load}
cbr_10 br_10 0 {br_load}
cbr_11 br_11 0 {br_load}
cbr_12 br_12 0 {br_load}
cbr_13 br_13 0 {br_load}
cbr_14 br_14 0 {br_load}
cbr_15 br_15 0 {br_load}
cbr_16 br_16 0 {br_load}
cbr_17 br_17 0 {br_load}
cbr_18 br_18 0 {br_load}
cbr_19 br_19 0 {br_load}
cbr_20 br_20 0 {br_load}
cbr_21 br_21 0 {br_load}
cbr_22 br_22 0 {br_load}
cbr_23 br_23 0 {br_load}
cbr_24 br_24 0 {br_load}
cbr_25 br_25 0 {br_load}
cbr_26 br_26 0 {br_load}
cbr_27 br_27 0 {br_load}
cbr_28 br_28 0 {br_load}
cbr_29 br_29 0 {br_load}
cbr_30 br_30 0 {br_load}
cbr_31 br_31 0 {br_load}
cbr_32 br_32 0 {br_load}
cbr_33 br_33 0 {br_load}
cbr_34 br_34 0 {br_load}
cbr_35 br_35 0 {br_load}
cbr_36 br_36 0 {br_load}
cbr_37 br_37 0 {br_load}
cbr_38 br_38 0 {br_load}
cbr_39 br_39 0 {br_load}
cbr_40 br_40 0 {br_load}
cbr_41 br_41 0 {br_load}
cbr_42 br_42 0 {br_load}
cbr_43 br_43 0 {br_load}
cbr_44 br_44 0 {br_load}
cbr_45 br_45 0 {br_load}
cbr_46 br_46 0 {br_load}
cbr_47 br_47 0 {br_load}
cbr_48 br_48 0 {br_load}
cbr_49 br_49 0 {br_load}
cbr_50 br_50 0 {br_load}
cbr_51 br_51 0 {br_load}
cbr_52 br_52 0 {br_load}
cbr_53 br_53 0 {br_load}
cbr_54 br_54 0 {br_load}
cbr_55 br_55 0 {br_load}
cbr_56 br_56 0 {br_load}
cbr_57 br_57 0 {br_load}
cbr_58 br_58 0 {br_load}
cbr_59 br_59 0 {br_load}
cbr_60 br_60 0 {br_load}
cbr_61 br_61 0 {br_load}
cbr_62 br_62 0 {br_load}
cbr_63 br_63 0 {br_load}
crwl rwl 0 {wl1_load}

* strobe loads of sixteen columns, from the same steps: 4.28 fF of pre_n, 11.6 fF of sae and
* 5.48 fF of wd_en a column, with the macro's 0.6 fF of wd_en wire a pitch and its 15 fF of pre_n
* back to the capture latches
cpre_n pre_n 0 83.5f
csae sae 0 186f
cwd_en wd_en 0 97.3f

* replica stand-in
* a 64-cell bit line precharged on pre_n and discharged by three cells' read stacks on rwl,
* then an inverter at about half of vdd and 50 um of wire to the sae gate
xrpre rbl pre_n supply supply sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
crbl rbl 0 130f
xracc rbl rwl rmid 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=1.56
xrpd rmid supply 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.27 as=0.522 pd=2.1 ps=4.18
xdp done rbl supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn done rbl 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cdone done 0 8f

.save v(supply) v(acc) v(rd) v(wr) v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(addr_q4) v(addr_q5)
+ v(xdut.en_s) v(done) v(rwl) v(sae) v(wd_en) v(pre_n) v(wl1_0) v(wl1_1) v(wl1_2) v(wl1_3) v(wl1_4)
+ v(wl1_5) v(wl1_6) v(wl1_7) v(wl1_8) v(wl1_9) v(wl1_10) v(wl1_11) v(wl1_12) v(wl1_13) v(wl1_14)
+ v(wl1_15) v(wl1_16) v(wl1_17) v(wl1_18) v(wl1_19) v(wl1_20) v(wl1_21) v(wl1_22) v(wl1_23) v(wl1_24)
+ v(wl1_25) v(wl1_26) v(wl1_27) v(wl1_28) v(wl1_29) v(wl1_30) v(wl1_31) v(wl1_32) v(wl1_33) v(wl1_34)
+ v(wl1_35) v(wl1_36) v(wl1_37) v(wl1_38) v(wl1_39) v(wl1_40) v(wl1_41) v(wl1_42) v(wl1_43) v(wl1_44)
+ v(wl1_45) v(wl1_46) v(wl1_47) v(wl1_48) v(wl1_49) v(wl1_50) v(wl1_51) v(wl1_52) v(wl1_53) v(wl1_54)
+ v(wl1_55) v(wl1_56) v(wl1_57) v(wl1_58) v(wl1_59) v(wl1_60) v(wl1_61) v(wl1_62) v(wl1_63) v(wl2_0)
+ v(wl2_1) v(wl2_2) v(wl2_3) v(wl2_4) v(wl2_5) v(wl2_6) v(wl2_7) v(wl2_8) v(wl2_9) v(wl2_10) v(wl2_11)
+ v(wl2_12) v(wl2_13) v(wl2_14) v(wl2_15) v(wl2_16) v(wl2_17) v(wl2_18) v(wl2_19) v(wl2_20) v(wl2_21)
+ v(wl2_22) v(wl2_23) v(wl2_24) v(wl2_25) v(wl2_26) v(wl2_27) v(wl2_28) v(wl2_29) v(wl2_30) v(wl2_31)
+ v(wl2_32) v(wl2_33) v(wl2_34) v(wl2_35) v(wl2_36) v(wl2_37) v(wl2_38) v(wl2_39) v(wl2_40) v(wl2_41)
+ v(wl2_42) v(wl2_43) v(wl2_44) v(wl2_45) v(wl2_46) v(wl2_47) v(wl2_48) v(wl2_49) v(wl2_50) v(wl2_51)
+ v(wl2_52) v(wl2_53) v(wl2_54) v(wl2_55) v(wl2_56) v(wl2_57) v(wl2_58) v(wl2_59) v(wl2_60) v(wl2_61)
+ v(wl2_62) v(wl2_63) v(br_0) v(br_1) v(br_2) v(br_3) v(br_4) v(br_5) v(br_6) v(br_7) v(br_8) v(br_9)
+ v(br_10) v(br_11) v(br_12) v(br_13) v(br_14) v(br_15) v(br_16) v(br_17) v(br_18) v(br_19) v(br_20)
+ v(br_21) v(br_22) v(br_23) v(br_24) v(br_25) v(br_26) v(br_27) v(br_28) v(br_29) v(br_30) v(br_31)
+ v(br_32) v(br_33) v(br_34) v(br_35) v(br_36) v(br_37) v(br_38) v(br_39) v(br_40) v(br_41) v(br_42)
+ v(br_43) v(br_44) v(br_45) v(br_46) v(br_47) v(br_48) v(br_49) v(br_50) v(br_51) v(br_52) v(br_53)
+ v(br_54) v(br_55) v(br_56) v(br_57) v(br_58) v(br_59) v(br_60) v(br_61) v(br_62) v(br_63)

* 128 cycles after the first edge at 4 ns
.tran 50p 1092n

.control
run
set wr_singlescale
set wr_vecnames
wrdata decoder64_inputs.txt v(supply) v(acc) v(rd) v(wr) v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(addr_q4) v(addr_q5) v(xdut.en_s) v(done) v(rwl) v(sae) v(wd_en) v(pre_n)
wrdata decoder64_wl1.txt v(wl1_0) v(wl1_1) v(wl1_2) v(wl1_3) v(wl1_4) v(wl1_5) v(wl1_6) v(wl1_7) v(wl1_8) v(wl1_9) v(wl1_10) v(wl1_11) v(wl1_12) v(wl1_13) v(wl1_14) v(wl1_15) v(wl1_16) v(wl1_17) v(wl1_18) v(wl1_19) v(wl1_20) v(wl1_21) v(wl1_22) v(wl1_23) v(wl1_24) v(wl1_25) v(wl1_26) v(wl1_27) v(wl1_28) v(wl1_29) v(wl1_30) v(wl1_31) v(wl1_32) v(wl1_33) v(wl1_34) v(wl1_35) v(wl1_36) v(wl1_37) v(wl1_38) v(wl1_39) v(wl1_40) v(wl1_41) v(wl1_42) v(wl1_43) v(wl1_44) v(wl1_45) v(wl1_46) v(wl1_47) v(wl1_48) v(wl1_49) v(wl1_50) v(wl1_51) v(wl1_52) v(wl1_53) v(wl1_54) v(wl1_55) v(wl1_56) v(wl1_57) v(wl1_58) v(wl1_59) v(wl1_60) v(wl1_61) v(wl1_62) v(wl1_63)
wrdata decoder64_wl2.txt v(wl2_0) v(wl2_1) v(wl2_2) v(wl2_3) v(wl2_4) v(wl2_5) v(wl2_6) v(wl2_7) v(wl2_8) v(wl2_9) v(wl2_10) v(wl2_11) v(wl2_12) v(wl2_13) v(wl2_14) v(wl2_15) v(wl2_16) v(wl2_17) v(wl2_18) v(wl2_19) v(wl2_20) v(wl2_21) v(wl2_22) v(wl2_23) v(wl2_24) v(wl2_25) v(wl2_26) v(wl2_27) v(wl2_28) v(wl2_29) v(wl2_30) v(wl2_31) v(wl2_32) v(wl2_33) v(wl2_34) v(wl2_35) v(wl2_36) v(wl2_37) v(wl2_38) v(wl2_39) v(wl2_40) v(wl2_41) v(wl2_42) v(wl2_43) v(wl2_44) v(wl2_45) v(wl2_46) v(wl2_47) v(wl2_48) v(wl2_49) v(wl2_50) v(wl2_51) v(wl2_52) v(wl2_53) v(wl2_54) v(wl2_55) v(wl2_56) v(wl2_57) v(wl2_58) v(wl2_59) v(wl2_60) v(wl2_61) v(wl2_62) v(wl2_63)
wrdata decoder64_br.txt v(br_0) v(br_1) v(br_2) v(br_3) v(br_4) v(br_5) v(br_6) v(br_7) v(br_8) v(br_9) v(br_10) v(br_11) v(br_12) v(br_13) v(br_14) v(br_15) v(br_16) v(br_17) v(br_18) v(br_19) v(br_20) v(br_21) v(br_22) v(br_23) v(br_24) v(br_25) v(br_26) v(br_27) v(br_28) v(br_29) v(br_30) v(br_31) v(br_32) v(br_33) v(br_34) v(br_35) v(br_36) v(br_37) v(br_38) v(br_39) v(br_40) v(br_41) v(br_42) v(br_43) v(br_44) v(br_45) v(br_46) v(br_47) v(br_48) v(br_49) v(br_50) v(br_51) v(br_52) v(br_53) v(br_54) v(br_55) v(br_56) v(br_57) v(br_58) v(br_59) v(br_60) v(br_61) v(br_62) v(br_63)
.endc
.end
