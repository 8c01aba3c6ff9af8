* read-path margin of the far cell of a 64-row column, with sae from the replica bit line

.include ../circuits/write_driver.spice
.include ../circuits/row_decoder.spice

.param vdd=1.8
.param edge=0.1n
* the extracted column carries its own bit-line wire; 51f stands for it on the schematic
.param bitline_wire=0

* value is written to the far cell before its read, and the other 63 cells hold its complement
* mode 0 writes and reads the far cell, mode 1 holds the word lines low and feeds the bit lines
* through 3.3 kohm, which settles the 64-row line about as fast as 10 kohm settles the 16-row one
.param value=1
.param mode=0
.param dv=0

* write cycle, then the read a cycle later, placed as in the 16-row read-path bench
* br_63 rises while the word line is still high, and precharge returns only after it is low
.param t_cycle=10n
.param t_pre_off=0.4n
.param t_pre_on=6.6n
.param t_write_on=1.2n
.param t_write_off=6.3n
.param t_bridge_on=3.5n
.param t_write_wl=1.7n
.param t_write_wl_off=5.2n
.param t_read_wl=1.6n
.param t_offset_rwl=2.5n
.param t_rwl={(1 - mode) * (t_cycle + t_read_wl) + mode * t_offset_rwl}
.param active_high={(1 - mode) * vdd}
.param r_source={3.3k + (1 - mode) * 1e12}

* the far cell starts at the complement of the write, and at value where nothing is written
.param start={mode * value + (1 - mode) * (1 - value)}

* device
* the supply node is vpwr and not vdd: in the column's call of 199 nodes ngspice rewrites a node
* named like the vdd parameter into {vdd}, which leaves the whole column unpowered
vsupply vpwr 0 {vdd}
xcol bl blb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wl1_63
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wl2_63
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ br_63
+ pre_n sae dout vpwr 0 column64
xwrite data wd_en bl blb vpwr 0 write_driver
cwire_bl bl 0 {bitline_wire}
cwire_blb blb 0 {bitline_wire}
xcapture 0 dout 0 0 vpwr vpwr capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f

* replica, with about 50 um of wire from done to the sae gate
xreplica rwl pre_n done vpwr 0 replica
cwire_done done 0 10f

* offset source
* 1e12 ohm in mode 0 leaves the bit lines to the cell and the write driver
vsrc_bl src_bl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(-dv, 0)})
vsrc_blb src_blb 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(dv, 0)})
rsource_bl src_bl bl {r_source}
rsource_blb src_blb blb {r_source}

* sae from done through the 16-word decoder's sae gate and drivers; en_s and rd are long settled
xsae_gate vpwr vpwr done sae_n vpwr 0 dec_nand3 wn=2 wp=2
xsae_1 sae_n sae_1 vpwr 0 dec_inv wn=1 wp=2
xsae_2 sae_1 sae_2 vpwr 0 dec_inv wn=2 wp=4
xsae_3 sae_2 sae vpwr 0 dec_inv wn=5.5 wp=11
cload_sae sae 0 135f

* word lines closed from sae through two small inverters, so they fall a few gate delays after it
xclose_1 sae close_n vpwr 0 dec_inv wn=0.5 wp=1
xclose_2 close_n close vpwr 0 dec_inv wn=0.5 wp=1

* the far row's word lines and the replica word line, each from a row gate and the decoder's
* two-stage word-line driver; row_n and rwl_n open them and close stops them
xrow_gate row_n close row_sel vpwr 0 dec_nor2 wn=0.5 wp=2
xwl1_a row_sel wl1_a vpwr 0 dec_inv wn=0.5 wp=1
xwl1_b wl1_a wl1_63 vpwr 0 dec_inv wn=1.5 wp=3
xwl2_a row_sel wl2_a vpwr 0 dec_inv wn=0.5 wp=1
xwl2_b wl2_a wl2_63 vpwr 0 dec_inv wn=1.5 wp=3
xrwl_gate rwl_n close rwl_sel vpwr 0 dec_nor2 wn=0.5 wp=2
xrwl_a rwl_sel rwl_a vpwr 0 dec_inv wn=0.5 wp=1
xrwl_b rwl_a rwl vpwr 0 dec_inv wn=1.5 wp=3

* the other fifteen columns' gates and wire on the far row's lines; the replica carries its own
cload_wl1 wl1_63 0 15f
cload_wl2 wl2_63 0 16f
cload_br br_63 0 40f

* row and strobe sources through kit buffers, placed as in the 16-row read-path bench
* in mode 1 the far row never opens and only the replica word line rises, to fire sae
vsrc_row src_row 0 pwl(0 {vdd}
+ {t_write_wl} {vdd} {t_write_wl+edge} {mode*vdd} {t_write_wl_off} {mode*vdd} {t_write_wl_off+edge} {vdd}
+ {t_cycle+t_read_wl} {vdd} {t_cycle+t_read_wl+edge} {mode*vdd})
vsrc_rwl src_rwl 0 pwl(0 {vdd} {t_rwl} {vdd} {t_rwl+edge} 0)
vsrc_br src_br 0 pwl(0 {vdd} {t_write_on} {vdd} {t_write_on+edge} {mode*vdd} {t_bridge_on} {mode*vdd} {t_bridge_on+edge} {vdd})
xbuf_row src_row 0 0 vpwr vpwr row_n sky130_fd_sc_hd__buf_2
xbuf_rwl src_rwl 0 0 vpwr vpwr rwl_n sky130_fd_sc_hd__buf_2
xbuf_br src_br 0 0 vpwr vpwr br_63 sky130_fd_sc_hd__buf_4
vsrc_pre src_pre 0 pwl(0 0 {t_pre_off} 0 {t_pre_off+edge} {vdd} {t_pre_on} {vdd} {t_pre_on+edge} {mode*vdd}
+ {t_cycle+t_pre_off} {mode*vdd} {t_cycle+t_pre_off+edge} {vdd})
vsrc_wd src_wd 0 pwl(0 0 {t_write_on} 0 {t_write_on+edge} {active_high} {t_write_off} {active_high} {t_write_off+edge} 0)
xbuf_pre src_pre 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_12
xbuf_wd src_wd 0 0 vpwr vpwr wd_en sky130_fd_sc_hd__buf_12
cload_pre pre_n 0 80f
cload_wd wd_en 0 90f

* write data, held for the whole run, and low in mode 1
vsrc_data src_data 0 {value*(1-mode)*vdd}
xbuf_data src_data 0 0 vpwr vpwr data sky130_fd_sc_hd__buf_2
cload_data data 0 5f

* every cell at the complement of value, the far cell at start, dout at the complement of the read
.ic v(xcol.xcell63.q)={start*vdd} v(xcol.xcell63.a)={start*vdd} v(xcol.xcell63.qb)={(1-start)*vdd} v(xcol.xcell63.b)={(1-start)*vdd}
.ic v(xcol.xcell0.q)={(1-value)*vdd} v(xcol.xcell0.a)={(1-value)*vdd} v(xcol.xcell0.qb)={value*vdd} v(xcol.xcell0.b)={value*vdd}
.ic v(xcol.xcell1.q)={(1-value)*vdd} v(xcol.xcell1.a)={(1-value)*vdd} v(xcol.xcell1.qb)={value*vdd} v(xcol.xcell1.b)={value*vdd}
.ic v(xcol.xcell2.q)={(1-value)*vdd} v(xcol.xcell2.a)={(1-value)*vdd} v(xcol.xcell2.qb)={value*vdd} v(xcol.xcell2.b)={value*vdd}
.ic v(xcol.xcell3.q)={(1-value)*vdd} v(xcol.xcell3.a)={(1-value)*vdd} v(xcol.xcell3.qb)={value*vdd} v(xcol.xcell3.b)={value*vdd}
.ic v(xcol.xcell4.q)={(1-value)*vdd} v(xcol.xcell4.a)={(1-value)*vdd} v(xcol.xcell4.qb)={value*vdd} v(xcol.xcell4.b)={value*vdd}
.ic v(xcol.xcell5.q)={(1-value)*vdd} v(xcol.xcell5.a)={(1-value)*vdd} v(xcol.xcell5.qb)={value*vdd} v(xcol.xcell5.b)={value*vdd}
.ic v(xcol.xcell6.q)={(1-value)*vdd} v(xcol.xcell6.a)={(1-value)*vdd} v(xcol.xcell6.qb)={value*vdd} v(xcol.xcell6.b)={value*vdd}
.ic v(xcol.xcell7.q)={(1-value)*vdd} v(xcol.xcell7.a)={(1-value)*vdd} v(xcol.xcell7.qb)={value*vdd} v(xcol.xcell7.b)={value*vdd}
.ic v(xcol.xcell8.q)={(1-value)*vdd} v(xcol.xcell8.a)={(1-value)*vdd} v(xcol.xcell8.qb)={value*vdd} v(xcol.xcell8.b)={value*vdd}
.ic v(xcol.xcell9.q)={(1-value)*vdd} v(xcol.xcell9.a)={(1-value)*vdd} v(xcol.xcell9.qb)={value*vdd} v(xcol.xcell9.b)={value*vdd}
.ic v(xcol.xcell10.q)={(1-value)*vdd} v(xcol.xcell10.a)={(1-value)*vdd} v(xcol.xcell10.qb)={value*vdd} v(xcol.xcell10.b)={value*vdd}
.ic v(xcol.xcell11.q)={(1-value)*vdd} v(xcol.xcell11.a)={(1-value)*vdd} v(xcol.xcell11.qb)={value*vdd} v(xcol.xcell11.b)={value*vdd}
.ic v(xcol.xcell12.q)={(1-value)*vdd} v(xcol.xcell12.a)={(1-value)*vdd} v(xcol.xcell12.qb)={value*vdd} v(xcol.xcell12.b)={value*vdd}
.ic v(xcol.xcell13.q)={(1-value)*vdd} v(xcol.xcell13.a)={(1-value)*vdd} v(xcol.xcell13.qb)={value*vdd} v(xcol.xcell13.b)={value*vdd}
.ic v(xcol.xcell14.q)={(1-value)*vdd} v(xcol.xcell14.a)={(1-value)*vdd} v(xcol.xcell14.qb)={value*vdd} v(xcol.xcell14.b)={value*vdd}
.ic v(xcol.xcell15.q)={(1-value)*vdd} v(xcol.xcell15.a)={(1-value)*vdd} v(xcol.xcell15.qb)={value*vdd} v(xcol.xcell15.b)={value*vdd}
.ic v(xcol.xcell16.q)={(1-value)*vdd} v(xcol.xcell16.a)={(1-value)*vdd} v(xcol.xcell16.qb)={value*vdd} v(xcol.xcell16.b)={value*vdd}
.ic v(xcol.xcell17.q)={(1-value)*vdd} v(xcol.xcell17.a)={(1-value)*vdd} v(xcol.xcell17.qb)={value*vdd} v(xcol.xcell17.b)={value*vdd}
.ic v(xcol.xcell18.q)={(1-value)*vdd} v(xcol.xcell18.a)={(1-value)*vdd} v(xcol.xcell18.qb)={value*vdd} v(xcol.xcell18.b)={value*vdd}
.ic v(xcol.xcell19.q)={(1-value)*vdd} v(xcol.xcell19.a)={(1-value)*vdd} v(xcol.xcell19.qb)={value*vdd} v(xcol.xcell19.b)={value*vdd}
.ic v(xcol.xcell20.q)={(1-value)*vdd} v(xcol.xcell20.a)={(1-value)*vdd} v(xcol.xcell20.qb)={value*vdd} v(xcol.xcell20.b)={value*vdd}
.ic v(xcol.xcell21.q)={(1-value)*vdd} v(xcol.xcell21.a)={(1-value)*vdd} v(xcol.xcell21.qb)={value*vdd} v(xcol.xcell21.b)={value*vdd}
.ic v(xcol.xcell22.q)={(1-value)*vdd} v(xcol.xcell22.a)={(1-value)*vdd} v(xcol.xcell22.qb)={value*vdd} v(xcol.xcell22.b)={value*vdd}
.ic v(xcol.xcell23.q)={(1-value)*vdd} v(xcol.xcell23.a)={(1-value)*vdd} v(xcol.xcell23.qb)={value*vdd} v(xcol.xcell23.b)={value*vdd}
.ic v(xcol.xcell24.q)={(1-value)*vdd} v(xcol.xcell24.a)={(1-value)*vdd} v(xcol.xcell24.qb)={value*vdd} v(xcol.xcell24.b)={value*vdd}
.ic v(xcol.xcell25.q)={(1-value)*vdd} v(xcol.xcell25.a)={(1-value)*vdd} v(xcol.xcell25.qb)={value*vdd} v(xcol.xcell25.b)={value*vdd}
.ic v(xcol.xcell26.q)={(1-value)*vdd} v(xcol.xcell26.a)={(1-value)*vdd} v(xcol.xcell26.qb)={value*vdd} v(xcol.xcell26.b)={value*vdd}
.ic v(xcol.xcell27.q)={(1-value)*vdd} v(xcol.xcell27.a)={(1-value)*vdd} v(xcol.xcell27.qb)={value*vdd} v(xcol.xcell27.b)={value*vdd}
.ic v(xcol.xcell28.q)={(1-value)*vdd} v(xcol.xcell28.a)={(1-value)*vdd} v(xcol.xcell28.qb)={value*vdd} v(xcol.xcell28.b)={value*vdd}
.ic v(xcol.xcell29.q)={(1-value)*vdd} v(xcol.xcell29.a)={(1-value)*vdd} v(xcol.xcell29.qb)={value*vdd} v(xcol.xcell29.b)={value*vdd}
.ic v(xcol.xcell30.q)={(1-value)*vdd} v(xcol.xcell30.a)={(1-value)*vdd} v(xcol.xcell30.qb)={value*vdd} v(xcol.xcell30.b)={value*vdd}
.ic v(xcol.xcell31.q)={(1-value)*vdd} v(xcol.xcell31.a)={(1-value)*vdd} v(xcol.xcell31.qb)={value*vdd} v(xcol.xcell31.b)={value*vdd}
.ic v(xcol.xcell32.q)={(1-value)*vdd} v(xcol.xcell32.a)={(1-value)*vdd} v(xcol.xcell32.qb)={value*vdd} v(xcol.xcell32.b)={value*vdd}
.ic v(xcol.xcell33.q)={(1-value)*vdd} v(xcol.xcell33.a)={(1-value)*vdd} v(xcol.xcell33.qb)={value*vdd} v(xcol.xcell33.b)={value*vdd}
.ic v(xcol.xcell34.q)={(1-value)*vdd} v(xcol.xcell34.a)={(1-value)*vdd} v(xcol.xcell34.qb)={value*vdd} v(xcol.xcell34.b)={value*vdd}
.ic v(xcol.xcell35.q)={(1-value)*vdd} v(xcol.xcell35.a)={(1-value)*vdd} v(xcol.xcell35.qb)={value*vdd} v(xcol.xcell35.b)={value*vdd}
.ic v(xcol.xcell36.q)={(1-value)*vdd} v(xcol.xcell36.a)={(1-value)*vdd} v(xcol.xcell36.qb)={value*vdd} v(xcol.xcell36.b)={value*vdd}
.ic v(xcol.xcell37.q)={(1-value)*vdd} v(xcol.xcell37.a)={(1-value)*vdd} v(xcol.xcell37.qb)={value*vdd} v(xcol.xcell37.b)={value*vdd}
.ic v(xcol.xcell38.q)={(1-value)*vdd} v(xcol.xcell38.a)={(1-value)*vdd} v(xcol.xcell38.qb)={value*vdd} v(xcol.xcell38.b)={value*vdd}
.ic v(xcol.xcell39.q)={(1-value)*vdd} v(xcol.xcell39.a)={(1-value)*vdd} v(xcol.xcell39.qb)={value*vdd} v(xcol.xcell39.b)={value*vdd}
.ic v(xcol.xcell40.q)={(1-value)*vdd} v(xcol.xcell40.a)={(1-value)*vdd} v(xcol.xcell40.qb)={value*vdd} v(xcol.xcell40.b)={value*vdd}
.ic v(xcol.xcell41.q)={(1-value)*vdd} v(xcol.xcell41.a)={(1-value)*vdd} v(xcol.xcell41.qb)={value*vdd} v(xcol.xcell41.b)={value*vdd}
.ic v(xcol.xcell42.q)={(1-value)*vdd} v(xcol.xcell42.a)={(1-value)*vdd} v(xcol.xcell42.qb)={value*vdd} v(xcol.xcell42.b)={value*vdd}
.ic v(xcol.xcell43.q)={(1-value)*vdd} v(xcol.xcell43.a)={(1-value)*vdd} v(xcol.xcell43.qb)={value*vdd} v(xcol.xcell43.b)={value*vdd}
.ic v(xcol.xcell44.q)={(1-value)*vdd} v(xcol.xcell44.a)={(1-value)*vdd} v(xcol.xcell44.qb)={value*vdd} v(xcol.xcell44.b)={value*vdd}
.ic v(xcol.xcell45.q)={(1-value)*vdd} v(xcol.xcell45.a)={(1-value)*vdd} v(xcol.xcell45.qb)={value*vdd} v(xcol.xcell45.b)={value*vdd}
.ic v(xcol.xcell46.q)={(1-value)*vdd} v(xcol.xcell46.a)={(1-value)*vdd} v(xcol.xcell46.qb)={value*vdd} v(xcol.xcell46.b)={value*vdd}
.ic v(xcol.xcell47.q)={(1-value)*vdd} v(xcol.xcell47.a)={(1-value)*vdd} v(xcol.xcell47.qb)={value*vdd} v(xcol.xcell47.b)={value*vdd}
.ic v(xcol.xcell48.q)={(1-value)*vdd} v(xcol.xcell48.a)={(1-value)*vdd} v(xcol.xcell48.qb)={value*vdd} v(xcol.xcell48.b)={value*vdd}
.ic v(xcol.xcell49.q)={(1-value)*vdd} v(xcol.xcell49.a)={(1-value)*vdd} v(xcol.xcell49.qb)={value*vdd} v(xcol.xcell49.b)={value*vdd}
.ic v(xcol.xcell50.q)={(1-value)*vdd} v(xcol.xcell50.a)={(1-value)*vdd} v(xcol.xcell50.qb)={value*vdd} v(xcol.xcell50.b)={value*vdd}
.ic v(xcol.xcell51.q)={(1-value)*vdd} v(xcol.xcell51.a)={(1-value)*vdd} v(xcol.xcell51.qb)={value*vdd} v(xcol.xcell51.b)={value*vdd}
.ic v(xcol.xcell52.q)={(1-value)*vdd} v(xcol.xcell52.a)={(1-value)*vdd} v(xcol.xcell52.qb)={value*vdd} v(xcol.xcell52.b)={value*vdd}
.ic v(xcol.xcell53.q)={(1-value)*vdd} v(xcol.xcell53.a)={(1-value)*vdd} v(xcol.xcell53.qb)={value*vdd} v(xcol.xcell53.b)={value*vdd}
.ic v(xcol.xcell54.q)={(1-value)*vdd} v(xcol.xcell54.a)={(1-value)*vdd} v(xcol.xcell54.qb)={value*vdd} v(xcol.xcell54.b)={value*vdd}
.ic v(xcol.xcell55.q)={(1-value)*vdd} v(xcol.xcell55.a)={(1-value)*vdd} v(xcol.xcell55.qb)={value*vdd} v(xcol.xcell55.b)={value*vdd}
.ic v(xcol.xcell56.q)={(1-value)*vdd} v(xcol.xcell56.a)={(1-value)*vdd} v(xcol.xcell56.qb)={value*vdd} v(xcol.xcell56.b)={value*vdd}
.ic v(xcol.xcell57.q)={(1-value)*vdd} v(xcol.xcell57.a)={(1-value)*vdd} v(xcol.xcell57.qb)={value*vdd} v(xcol.xcell57.b)={value*vdd}
.ic v(xcol.xcell58.q)={(1-value)*vdd} v(xcol.xcell58.a)={(1-value)*vdd} v(xcol.xcell58.qb)={value*vdd} v(xcol.xcell58.b)={value*vdd}
.ic v(xcol.xcell59.q)={(1-value)*vdd} v(xcol.xcell59.a)={(1-value)*vdd} v(xcol.xcell59.qb)={value*vdd} v(xcol.xcell59.b)={value*vdd}
.ic v(xcol.xcell60.q)={(1-value)*vdd} v(xcol.xcell60.a)={(1-value)*vdd} v(xcol.xcell60.qb)={value*vdd} v(xcol.xcell60.b)={value*vdd}
.ic v(xcol.xcell61.q)={(1-value)*vdd} v(xcol.xcell61.a)={(1-value)*vdd} v(xcol.xcell61.qb)={value*vdd} v(xcol.xcell61.b)={value*vdd}
.ic v(xcol.xcell62.q)={(1-value)*vdd} v(xcol.xcell62.a)={(1-value)*vdd} v(xcol.xcell62.qb)={value*vdd} v(xcol.xcell62.b)={value*vdd}
.ic v(xcol.xsense.q)={(1-value)*vdd} v(xcol.xsense.q_n)={value*vdd}

* the replica's pull-down gates are held only by leakage, so the operating point starts them near
* their level; without this every operating point fell back to gmin stepping, at twice the run time
.nodeset v(xreplica.xreplica0.gate)={vdd-0.5} v(xreplica.xreplica1.gate)={vdd-0.5} v(xreplica.xreplica2.gate)={vdd-0.5}

* the replica's ordinary cells hold 0 on the replica line's side, so their leakage speeds the replica
.ic v(xreplica.xcell3.q)=0 v(xreplica.xcell3.a)=0 v(xreplica.xcell3.qb)={vdd} v(xreplica.xcell3.b)={vdd}
.ic v(xreplica.xcell4.q)=0 v(xreplica.xcell4.a)=0 v(xreplica.xcell4.qb)={vdd} v(xreplica.xcell4.b)={vdd}
.ic v(xreplica.xcell5.q)=0 v(xreplica.xcell5.a)=0 v(xreplica.xcell5.qb)={vdd} v(xreplica.xcell5.b)={vdd}
.ic v(xreplica.xcell6.q)=0 v(xreplica.xcell6.a)=0 v(xreplica.xcell6.qb)={vdd} v(xreplica.xcell6.b)={vdd}
.ic v(xreplica.xcell7.q)=0 v(xreplica.xcell7.a)=0 v(xreplica.xcell7.qb)={vdd} v(xreplica.xcell7.b)={vdd}
.ic v(xreplica.xcell8.q)=0 v(xreplica.xcell8.a)=0 v(xreplica.xcell8.qb)={vdd} v(xreplica.xcell8.b)={vdd}
.ic v(xreplica.xcell9.q)=0 v(xreplica.xcell9.a)=0 v(xreplica.xcell9.qb)={vdd} v(xreplica.xcell9.b)={vdd}
.ic v(xreplica.xcell10.q)=0 v(xreplica.xcell10.a)=0 v(xreplica.xcell10.qb)={vdd} v(xreplica.xcell10.b)={vdd}
.ic v(xreplica.xcell11.q)=0 v(xreplica.xcell11.a)=0 v(xreplica.xcell11.qb)={vdd} v(xreplica.xcell11.b)={vdd}
.ic v(xreplica.xcell12.q)=0 v(xreplica.xcell12.a)=0 v(xreplica.xcell12.qb)={vdd} v(xreplica.xcell12.b)={vdd}
.ic v(xreplica.xcell13.q)=0 v(xreplica.xcell13.a)=0 v(xreplica.xcell13.qb)={vdd} v(xreplica.xcell13.b)={vdd}
.ic v(xreplica.xcell14.q)=0 v(xreplica.xcell14.a)=0 v(xreplica.xcell14.qb)={vdd} v(xreplica.xcell14.b)={vdd}
.ic v(xreplica.xcell15.q)=0 v(xreplica.xcell15.a)=0 v(xreplica.xcell15.qb)={vdd} v(xreplica.xcell15.b)={vdd}
.ic v(xreplica.xcell16.q)=0 v(xreplica.xcell16.a)=0 v(xreplica.xcell16.qb)={vdd} v(xreplica.xcell16.b)={vdd}
.ic v(xreplica.xcell17.q)=0 v(xreplica.xcell17.a)=0 v(xreplica.xcell17.qb)={vdd} v(xreplica.xcell17.b)={vdd}
.ic v(xreplica.xcell18.q)=0 v(xreplica.xcell18.a)=0 v(xreplica.xcell18.qb)={vdd} v(xreplica.xcell18.b)={vdd}
.ic v(xreplica.xcell19.q)=0 v(xreplica.xcell19.a)=0 v(xreplica.xcell19.qb)={vdd} v(xreplica.xcell19.b)={vdd}
.ic v(xreplica.xcell20.q)=0 v(xreplica.xcell20.a)=0 v(xreplica.xcell20.qb)={vdd} v(xreplica.xcell20.b)={vdd}
.ic v(xreplica.xcell21.q)=0 v(xreplica.xcell21.a)=0 v(xreplica.xcell21.qb)={vdd} v(xreplica.xcell21.b)={vdd}
.ic v(xreplica.xcell22.q)=0 v(xreplica.xcell22.a)=0 v(xreplica.xcell22.qb)={vdd} v(xreplica.xcell22.b)={vdd}
.ic v(xreplica.xcell23.q)=0 v(xreplica.xcell23.a)=0 v(xreplica.xcell23.qb)={vdd} v(xreplica.xcell23.b)={vdd}
.ic v(xreplica.xcell24.q)=0 v(xreplica.xcell24.a)=0 v(xreplica.xcell24.qb)={vdd} v(xreplica.xcell24.b)={vdd}
.ic v(xreplica.xcell25.q)=0 v(xreplica.xcell25.a)=0 v(xreplica.xcell25.qb)={vdd} v(xreplica.xcell25.b)={vdd}
.ic v(xreplica.xcell26.q)=0 v(xreplica.xcell26.a)=0 v(xreplica.xcell26.qb)={vdd} v(xreplica.xcell26.b)={vdd}
.ic v(xreplica.xcell27.q)=0 v(xreplica.xcell27.a)=0 v(xreplica.xcell27.qb)={vdd} v(xreplica.xcell27.b)={vdd}
.ic v(xreplica.xcell28.q)=0 v(xreplica.xcell28.a)=0 v(xreplica.xcell28.qb)={vdd} v(xreplica.xcell28.b)={vdd}
.ic v(xreplica.xcell29.q)=0 v(xreplica.xcell29.a)=0 v(xreplica.xcell29.qb)={vdd} v(xreplica.xcell29.b)={vdd}
.ic v(xreplica.xcell30.q)=0 v(xreplica.xcell30.a)=0 v(xreplica.xcell30.qb)={vdd} v(xreplica.xcell30.b)={vdd}
.ic v(xreplica.xcell31.q)=0 v(xreplica.xcell31.a)=0 v(xreplica.xcell31.qb)={vdd} v(xreplica.xcell31.b)={vdd}
.ic v(xreplica.xcell32.q)=0 v(xreplica.xcell32.a)=0 v(xreplica.xcell32.qb)={vdd} v(xreplica.xcell32.b)={vdd}
.ic v(xreplica.xcell33.q)=0 v(xreplica.xcell33.a)=0 v(xreplica.xcell33.qb)={vdd} v(xreplica.xcell33.b)={vdd}
.ic v(xreplica.xcell34.q)=0 v(xreplica.xcell34.a)=0 v(xreplica.xcell34.qb)={vdd} v(xreplica.xcell34.b)={vdd}
.ic v(xreplica.xcell35.q)=0 v(xreplica.xcell35.a)=0 v(xreplica.xcell35.qb)={vdd} v(xreplica.xcell35.b)={vdd}
.ic v(xreplica.xcell36.q)=0 v(xreplica.xcell36.a)=0 v(xreplica.xcell36.qb)={vdd} v(xreplica.xcell36.b)={vdd}
.ic v(xreplica.xcell37.q)=0 v(xreplica.xcell37.a)=0 v(xreplica.xcell37.qb)={vdd} v(xreplica.xcell37.b)={vdd}
.ic v(xreplica.xcell38.q)=0 v(xreplica.xcell38.a)=0 v(xreplica.xcell38.qb)={vdd} v(xreplica.xcell38.b)={vdd}
.ic v(xreplica.xcell39.q)=0 v(xreplica.xcell39.a)=0 v(xreplica.xcell39.qb)={vdd} v(xreplica.xcell39.b)={vdd}
.ic v(xreplica.xcell40.q)=0 v(xreplica.xcell40.a)=0 v(xreplica.xcell40.qb)={vdd} v(xreplica.xcell40.b)={vdd}
.ic v(xreplica.xcell41.q)=0 v(xreplica.xcell41.a)=0 v(xreplica.xcell41.qb)={vdd} v(xreplica.xcell41.b)={vdd}
.ic v(xreplica.xcell42.q)=0 v(xreplica.xcell42.a)=0 v(xreplica.xcell42.qb)={vdd} v(xreplica.xcell42.b)={vdd}
.ic v(xreplica.xcell43.q)=0 v(xreplica.xcell43.a)=0 v(xreplica.xcell43.qb)={vdd} v(xreplica.xcell43.b)={vdd}
.ic v(xreplica.xcell44.q)=0 v(xreplica.xcell44.a)=0 v(xreplica.xcell44.qb)={vdd} v(xreplica.xcell44.b)={vdd}
.ic v(xreplica.xcell45.q)=0 v(xreplica.xcell45.a)=0 v(xreplica.xcell45.qb)={vdd} v(xreplica.xcell45.b)={vdd}
.ic v(xreplica.xcell46.q)=0 v(xreplica.xcell46.a)=0 v(xreplica.xcell46.qb)={vdd} v(xreplica.xcell46.b)={vdd}
.ic v(xreplica.xcell47.q)=0 v(xreplica.xcell47.a)=0 v(xreplica.xcell47.qb)={vdd} v(xreplica.xcell47.b)={vdd}
.ic v(xreplica.xcell48.q)=0 v(xreplica.xcell48.a)=0 v(xreplica.xcell48.qb)={vdd} v(xreplica.xcell48.b)={vdd}
.ic v(xreplica.xcell49.q)=0 v(xreplica.xcell49.a)=0 v(xreplica.xcell49.qb)={vdd} v(xreplica.xcell49.b)={vdd}
.ic v(xreplica.xcell50.q)=0 v(xreplica.xcell50.a)=0 v(xreplica.xcell50.qb)={vdd} v(xreplica.xcell50.b)={vdd}
.ic v(xreplica.xcell51.q)=0 v(xreplica.xcell51.a)=0 v(xreplica.xcell51.qb)={vdd} v(xreplica.xcell51.b)={vdd}
.ic v(xreplica.xcell52.q)=0 v(xreplica.xcell52.a)=0 v(xreplica.xcell52.qb)={vdd} v(xreplica.xcell52.b)={vdd}
.ic v(xreplica.xcell53.q)=0 v(xreplica.xcell53.a)=0 v(xreplica.xcell53.qb)={vdd} v(xreplica.xcell53.b)={vdd}
.ic v(xreplica.xcell54.q)=0 v(xreplica.xcell54.a)=0 v(xreplica.xcell54.qb)={vdd} v(xreplica.xcell54.b)={vdd}
.ic v(xreplica.xcell55.q)=0 v(xreplica.xcell55.a)=0 v(xreplica.xcell55.qb)={vdd} v(xreplica.xcell55.b)={vdd}
.ic v(xreplica.xcell56.q)=0 v(xreplica.xcell56.a)=0 v(xreplica.xcell56.qb)={vdd} v(xreplica.xcell56.b)={vdd}
.ic v(xreplica.xcell57.q)=0 v(xreplica.xcell57.a)=0 v(xreplica.xcell57.qb)={vdd} v(xreplica.xcell57.b)={vdd}
.ic v(xreplica.xcell58.q)=0 v(xreplica.xcell58.a)=0 v(xreplica.xcell58.qb)={vdd} v(xreplica.xcell58.b)={vdd}
.ic v(xreplica.xcell59.q)=0 v(xreplica.xcell59.a)=0 v(xreplica.xcell59.qb)={vdd} v(xreplica.xcell59.b)={vdd}
.ic v(xreplica.xcell60.q)=0 v(xreplica.xcell60.a)=0 v(xreplica.xcell60.qb)={vdd} v(xreplica.xcell60.b)={vdd}
.ic v(xreplica.xcell61.q)=0 v(xreplica.xcell61.a)=0 v(xreplica.xcell61.qb)={vdd} v(xreplica.xcell61.b)={vdd}
.ic v(xreplica.xcell62.q)=0 v(xreplica.xcell62.a)=0 v(xreplica.xcell62.qb)={vdd} v(xreplica.xcell62.b)={vdd}
.ic v(xreplica.xcell63.q)=0 v(xreplica.xcell63.a)=0 v(xreplica.xcell63.qb)={vdd} v(xreplica.xcell63.b)={vdd}

.save v(dout) v(vpwr) v(bl) v(blb) v(sae) v(wl1_63) v(rwl) v(done) v(xcol.xsense.set_n) v(xcol.xsense.reset_n)
+ v(xcol.xcell63.a) v(xcol.xcell63.b) v(xcol.xcell63.q) v(xcol.xcell63.qb)

.control
let failed = 0

* a vector made after the first tran vanishes at the next, so those that outlive a transient are made here
* the control language reads > and < as redirection, so comparisons are spelled gt and lt
let which = 0
let supply = -1
let half = -1
let dout_end = -1
let t_wl = -1
let t_sae = -1
let t_rwl = -1
let t_done = -1
let t_close = -1
let diff = 10
let diffs = vector(2)
let wrongs = vector(2)
let leads_ps = vector(2)
let gates = vector(2)
let rwl_done_ps = vector(2)
let close_ps = vector(2)
let gate = -1
let q_written = -1
let qb_written = -1
let low = -0.08
let high = 0.08
let steps = 7
let trial = 0
let trial_value = 0
let offset = 0
let set_end = -1
let reset_end = -1
let decided_high = 0

* writes and reads of the far cell, high then low
* the read starts with the word line's second rise, and the pull-down's gate is the far cell's high input
while which lt 2
  let cell_value = 1 - which
  alterparam mode=0
  alterparam value=$&cell_value
  reset
  tran 20p 15n

  let supply = -1
  let dout_end = -1
  let t_wl = -1
  let t_sae = -1
  let t_rwl = -1
  let t_done = -1
  let t_close = -1
  let diff = 10
  let gate = -1
  let q_written = -1
  let qb_written = -1
  meas tran supply find v(vpwr) at=14.9n
  let half = supply / 2
  let bl_diff = v(bl) - v(blb)
  meas tran dout_end find v(dout) at=14.9n
  meas tran q_written find v(xcol.xcell63.q) at=9.9n
  meas tran qb_written find v(xcol.xcell63.qb) at=9.9n
  meas tran t_wl when v(wl1_63)=$&half rise=2
  meas tran t_rwl when v(rwl)=$&half rise=1
  meas tran t_done when v(done)=$&half rise=1
  meas tran t_sae when v(sae)=$&half rise=1
  meas tran t_close when v(wl1_63)=$&half fall=2
  meas tran diff find bl_diff when v(sae)=$&half rise=1
  if which eq 0
    meas tran gate find v(xcol.xcell63.a) when v(wl1_63)=$&half rise=2
  else
    meas tran gate find v(xcol.xcell63.b) when v(wl1_63)=$&half rise=2
  end
  if (supply lt 1) | (dout_end lt -0.5) | (t_wl lt 10e-9) | (t_rwl lt 10e-9) | (t_done lt t_rwl) | (t_sae lt t_done) | (t_close lt t_sae) | (diff gt 5) | (gate lt 0)
    echo "Error: a read measure failed with $&cell_value stored"
    let failed = 1
  end
  if (q_written lt -0.5) | (qb_written lt -0.5) | ((q_written gt qb_written) ne cell_value)
    echo "Error: the write did not leave $&cell_value in the far cell"
    let failed = 1
  end

  let diffs[which] = diff
  if which eq 0
    let wrongs[which] = dout_end lt half
  else
    let wrongs[which] = dout_end gt half
  end
  let leads_ps[which] = (t_sae - t_wl) * 1e12
  let gates[which] = gate
  let rwl_done_ps[which] = (t_done - t_rwl) * 1e12
  let close_ps[which] = (t_close - t_sae) * 1e12
  let which = which + 1
end

* offset of this sample's amplifier by bisection, word lines low, sae from the replica
* a step close to the offset may still be metastable, so it follows the sign of the split
* the ends of the range must resolve fully and decide their own way
alterparam mode=1
alterparam value=1
let trial = 0
while trial lt (steps + 2)
  if trial eq 0
    let trial_value = low
  end
  if trial eq 1
    let trial_value = high
  end
  if trial gt 1
    let trial_value = (low + high) / 2
  end
  alterparam dv=$&trial_value
  reset
  tran 20p 5n

  let set_end = -1
  let reset_end = -1
  let supply = -1
  let t_sae = -1
  meas tran set_end find v(xcol.xsense.set_n) at=4.9n
  meas tran reset_end find v(xcol.xsense.reset_n) at=4.9n
  meas tran supply find v(vpwr) at=4.9n
  let half = supply / 2
  meas tran t_sae when v(sae)=$&half rise=1
  if (set_end lt -0.5) | (reset_end lt -0.5) | (supply lt 1) | (t_sae lt 2.5e-9)
    echo "Error: an offset measure failed at dv = $&trial_value"
    let failed = 1
  end
  let decided_high = set_end lt reset_end
  if (trial lt 2) & (abs(set_end - reset_end) lt (supply / 2))
    echo "Error: the latch did not resolve at dv = $&trial_value"
    let failed = 1
  end
  if (trial eq 0) & (decided_high eq 1)
    echo "Error: the amplifier decided high with bl 80 mV below blb"
    let failed = 1
  end
  if (trial eq 1) & (decided_high eq 0)
    echo "Error: the amplifier decided low with bl 80 mV above blb"
    let failed = 1
  end
  if trial gt 1
    if decided_high eq 1
      let high = trial_value
    else
      let low = trial_value
    end
  end
  let trial = trial + 1
end
let offset = (low + high) / 2

* margins, positive where the read has room
* a high read needs bl - blb above the offset, a low read below it
if failed eq 0
  let offset_mv = offset * 1000
  let margin_high = (diffs[0] - offset) * 1000
  let margin_low = (offset - diffs[1]) * 1000
  let diff_high = diffs[0] * 1000
  let diff_low = diffs[1] * 1000
  let wrong_h = wrongs[0]
  let wrong_l = wrongs[1]
  let lead_h = leads_ps[0]
  let lead_l = leads_ps[1]
  let gate_h = gates[0] * 1000
  let gate_l = gates[1] * 1000
  let rwl_done_h = rwl_done_ps[0]
  let rwl_done_l = rwl_done_ps[1]
  let close_h = close_ps[0]
  let close_l = close_ps[1]
  echo "offset_mv = $&offset_mv"
  echo "wl_sae_high_ps = $&lead_h"
  echo "wl_sae_low_ps = $&lead_l"
  echo "diff_high_mv = $&diff_high"
  echo "diff_low_mv = $&diff_low"
  echo "margin_high_mv = $&margin_high"
  echo "margin_low_mv = $&margin_low"
  echo "wrong_high = $&wrong_h"
  echo "wrong_low = $&wrong_l"
  echo "gate_high_mv = $&gate_h"
  echo "gate_low_mv = $&gate_l"
  echo "rwl_done_high_ps = $&rwl_done_h"
  echo "rwl_done_low_ps = $&rwl_done_l"
  echo "sae_close_high_ps = $&close_h"
  echo "sae_close_low_ps = $&close_l"
end
.endc
.end
