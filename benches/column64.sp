* 64-row column write and read: both values written to the near and far cell and read back

.include ../circuits/write_driver.spice

.param vdd=1.8
.param edge=0.1n
.param period=10n

* the extracted column carries its own bit-line wire; a run on the schematic (--schematic) takes
* four times the 16-row estimate with --at bitline_wire=40e-15
.param bitline_wire=0

* cycle timing from the clock edge, as in the 16-row column bench
.param t_pre_off=0.4n
.param t_pre_on=6.6n
.param t_write_on=1.2n
.param t_write_off=6.3n
.param t_bridge_on=3.5n
.param t_write_wl=1.7n
.param t_write_wl_off=5.2n
.param t_read_wl=1.6n
.param t_sae_off=5.3n
.param t_data=0.6n

* source edge of the read word line to the source edge of sae; the variant's read budget
* gives the 64-cell line about 0.86 ns to develop its differential at ss
.param lead=0.86n
.param t_sae={t_read_wl + lead}
.param t_read_wl_off={t_sae + 0.5n}

* cycles: 0 write cell 0 to 1, 1 write cell 63 to 0, 2 read cell 0, 3 read cell 63,
* 4 write cell 0 to 0, 5 write cell 63 to 1, 6 read cell 63, 7 read cell 0
.param c0=0 c1=10n c2=20n c3=30n c4=40n c5=50n c6=60n c7=70n

* device
* the supply node is not called vdd: from the 100th node of an instance line on, ngspice 45 reads
* a node named like a parameter as that parameter, which left the column on a floating supply
vsupply vpwr 0 {vdd}
xcol bl blb
+ wl1_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl1_63
+ wl2_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl2_63
+ br_0 vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr
+ vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr br_63
+ pre_n sae dout vpwr 0 column64
xwrite data wd_en bl blb vpwr 0 write_driver
cwire_bl bl 0 {bitline_wire}
cwire_blb blb 0 {bitline_wire}

* dout load as in the macro
xcapture 0 dout 0 0 vpwr vpwr capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f

* row lines
* buf_2 and buf_4 stand for the decoder's final inverters (1.5/3 um on word lines, 2/4 um on br)
* a row still spans sixteen columns, so the loads are those of the 16-row bench
vsrc_wl_0 src_wl_0 0 pwl(0 0
+ {c0+t_write_wl} 0 {c0+t_write_wl+edge} {vdd} {c0+t_write_wl_off} {vdd} {c0+t_write_wl_off+edge} 0
+ {c2+t_read_wl} 0 {c2+t_read_wl+edge} {vdd} {c2+t_read_wl_off} {vdd} {c2+t_read_wl_off+edge} 0
+ {c4+t_write_wl} 0 {c4+t_write_wl+edge} {vdd} {c4+t_write_wl_off} {vdd} {c4+t_write_wl_off+edge} 0
+ {c7+t_read_wl} 0 {c7+t_read_wl+edge} {vdd} {c7+t_read_wl_off} {vdd} {c7+t_read_wl_off+edge} 0)
vsrc_wl_63 src_wl_63 0 pwl(0 0
+ {c1+t_write_wl} 0 {c1+t_write_wl+edge} {vdd} {c1+t_write_wl_off} {vdd} {c1+t_write_wl_off+edge} 0
+ {c3+t_read_wl} 0 {c3+t_read_wl+edge} {vdd} {c3+t_read_wl_off} {vdd} {c3+t_read_wl_off+edge} 0
+ {c5+t_write_wl} 0 {c5+t_write_wl+edge} {vdd} {c5+t_write_wl_off} {vdd} {c5+t_write_wl_off+edge} 0
+ {c6+t_read_wl} 0 {c6+t_read_wl+edge} {vdd} {c6+t_read_wl_off} {vdd} {c6+t_read_wl_off+edge} 0)
vsrc_br_0 src_br_0 0 pwl(0 {vdd}
+ {c0+t_write_on} {vdd} {c0+t_write_on+edge} 0 {c0+t_bridge_on} 0 {c0+t_bridge_on+edge} {vdd}
+ {c4+t_write_on} {vdd} {c4+t_write_on+edge} 0 {c4+t_bridge_on} 0 {c4+t_bridge_on+edge} {vdd})
vsrc_br_63 src_br_63 0 pwl(0 {vdd}
+ {c1+t_write_on} {vdd} {c1+t_write_on+edge} 0 {c1+t_bridge_on} 0 {c1+t_bridge_on+edge} {vdd}
+ {c5+t_write_on} {vdd} {c5+t_write_on+edge} 0 {c5+t_bridge_on} 0 {c5+t_bridge_on+edge} {vdd})
xbuf_wl1_0 src_wl_0 0 0 vpwr vpwr wl1_0 sky130_fd_sc_hd__buf_2
xbuf_wl2_0 src_wl_0 0 0 vpwr vpwr wl2_0 sky130_fd_sc_hd__buf_2
xbuf_br_0 src_br_0 0 0 vpwr vpwr br_0 sky130_fd_sc_hd__buf_4
xbuf_wl1_63 src_wl_63 0 0 vpwr vpwr wl1_63 sky130_fd_sc_hd__buf_2
xbuf_wl2_63 src_wl_63 0 0 vpwr vpwr wl2_63 sky130_fd_sc_hd__buf_2
xbuf_br_63 src_br_63 0 0 vpwr vpwr br_63 sky130_fd_sc_hd__buf_4
cload_wl1_0 wl1_0 0 15f
cload_wl2_0 wl2_0 0 16f
cload_br_0 br_0 0 40f
cload_wl1_63 wl1_63 0 15f
cload_wl2_63 wl2_63 0 16f
cload_br_63 br_63 0 40f

* column strobes
* buf_12 and buf_16 stand for the decoder's final inverters (6/12 um on pre_n and wd_en, 8/16 um on sae)
* the loads are the other fifteen columns or write drivers and the strobe wire
vsrc_pre src_pre 0 pwl(0 0
+ {c0+t_pre_off} 0 {c0+t_pre_off+edge} {vdd} {c0+t_pre_on} {vdd} {c0+t_pre_on+edge} 0
+ {c1+t_pre_off} 0 {c1+t_pre_off+edge} {vdd} {c1+t_pre_on} {vdd} {c1+t_pre_on+edge} 0
+ {c2+t_pre_off} 0 {c2+t_pre_off+edge} {vdd} {c2+t_pre_on} {vdd} {c2+t_pre_on+edge} 0
+ {c3+t_pre_off} 0 {c3+t_pre_off+edge} {vdd} {c3+t_pre_on} {vdd} {c3+t_pre_on+edge} 0
+ {c4+t_pre_off} 0 {c4+t_pre_off+edge} {vdd} {c4+t_pre_on} {vdd} {c4+t_pre_on+edge} 0
+ {c5+t_pre_off} 0 {c5+t_pre_off+edge} {vdd} {c5+t_pre_on} {vdd} {c5+t_pre_on+edge} 0
+ {c6+t_pre_off} 0 {c6+t_pre_off+edge} {vdd} {c6+t_pre_on} {vdd} {c6+t_pre_on+edge} 0
+ {c7+t_pre_off} 0 {c7+t_pre_off+edge} {vdd} {c7+t_pre_on} {vdd} {c7+t_pre_on+edge} 0)
vsrc_sae src_sae 0 pwl(0 0
+ {c2+t_sae} 0 {c2+t_sae+edge} {vdd} {c2+t_sae_off} {vdd} {c2+t_sae_off+edge} 0
+ {c3+t_sae} 0 {c3+t_sae+edge} {vdd} {c3+t_sae_off} {vdd} {c3+t_sae_off+edge} 0
+ {c6+t_sae} 0 {c6+t_sae+edge} {vdd} {c6+t_sae_off} {vdd} {c6+t_sae_off+edge} 0
+ {c7+t_sae} 0 {c7+t_sae+edge} {vdd} {c7+t_sae_off} {vdd} {c7+t_sae_off+edge} 0)
vsrc_wd src_wd 0 pwl(0 0
+ {c0+t_write_on} 0 {c0+t_write_on+edge} {vdd} {c0+t_write_off} {vdd} {c0+t_write_off+edge} 0
+ {c1+t_write_on} 0 {c1+t_write_on+edge} {vdd} {c1+t_write_off} {vdd} {c1+t_write_off+edge} 0
+ {c4+t_write_on} 0 {c4+t_write_on+edge} {vdd} {c4+t_write_off} {vdd} {c4+t_write_off+edge} 0
+ {c5+t_write_on} 0 {c5+t_write_on+edge} {vdd} {c5+t_write_off} {vdd} {c5+t_write_off+edge} 0)
xbuf_pre src_pre 0 0 vpwr vpwr pre_n sky130_fd_sc_hd__buf_12
xbuf_sae src_sae 0 0 vpwr vpwr sae sky130_fd_sc_hd__buf_16
xbuf_wd src_wd 0 0 vpwr vpwr wd_en sky130_fd_sc_hd__buf_12
cload_pre pre_n 0 80f
cload_sae sae 0 135f
cload_wd wd_en 0 90f

* write data, as din_q leaves its flop
vsrc_data src_data 0 pwl(0 0 {c0+t_data} 0 {c0+t_data+edge} {vdd}
+ {c1+t_data} {vdd} {c1+t_data+edge} 0 {c5+t_data} 0 {c5+t_data+edge} {vdd})
xbuf_data src_data 0 0 vpwr vpwr data sky130_fd_sc_hd__buf_2
cload_data data 0 5f

* start each cell at the complement of its first write, the others alternating, and dout low
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.a)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell0.b)={vdd}
.ic v(xcol.xcell63.q)={vdd} v(xcol.xcell63.a)={vdd} v(xcol.xcell63.qb)=0 v(xcol.xcell63.b)=0
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.a)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell1.b)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.a)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell2.b)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.a)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell3.b)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.a)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell4.b)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.a)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell5.b)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.a)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell6.b)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.a)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell7.b)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.a)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell8.b)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.a)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell9.b)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.a)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell10.b)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.a)={vdd} v(xcol.xcell11.qb)=0 v(xcol.xcell11.b)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.a)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell12.b)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.a)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell13.b)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.a)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell14.b)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.a)={vdd} v(xcol.xcell15.qb)=0 v(xcol.xcell15.b)=0
.ic v(xcol.xcell16.q)=0 v(xcol.xcell16.a)=0 v(xcol.xcell16.qb)={vdd} v(xcol.xcell16.b)={vdd}
.ic v(xcol.xcell17.q)={vdd} v(xcol.xcell17.a)={vdd} v(xcol.xcell17.qb)=0 v(xcol.xcell17.b)=0
.ic v(xcol.xcell18.q)=0 v(xcol.xcell18.a)=0 v(xcol.xcell18.qb)={vdd} v(xcol.xcell18.b)={vdd}
.ic v(xcol.xcell19.q)={vdd} v(xcol.xcell19.a)={vdd} v(xcol.xcell19.qb)=0 v(xcol.xcell19.b)=0
.ic v(xcol.xcell20.q)=0 v(xcol.xcell20.a)=0 v(xcol.xcell20.qb)={vdd} v(xcol.xcell20.b)={vdd}
.ic v(xcol.xcell21.q)={vdd} v(xcol.xcell21.a)={vdd} v(xcol.xcell21.qb)=0 v(xcol.xcell21.b)=0
.ic v(xcol.xcell22.q)=0 v(xcol.xcell22.a)=0 v(xcol.xcell22.qb)={vdd} v(xcol.xcell22.b)={vdd}
.ic v(xcol.xcell23.q)={vdd} v(xcol.xcell23.a)={vdd} v(xcol.xcell23.qb)=0 v(xcol.xcell23.b)=0
.ic v(xcol.xcell24.q)=0 v(xcol.xcell24.a)=0 v(xcol.xcell24.qb)={vdd} v(xcol.xcell24.b)={vdd}
.ic v(xcol.xcell25.q)={vdd} v(xcol.xcell25.a)={vdd} v(xcol.xcell25.qb)=0 v(xcol.xcell25.b)=0
.ic v(xcol.xcell26.q)=0 v(xcol.xcell26.a)=0 v(xcol.xcell26.qb)={vdd} v(xcol.xcell26.b)={vdd}
.ic v(xcol.xcell27.q)={vdd} v(xcol.xcell27.a)={vdd} v(xcol.xcell27.qb)=0 v(xcol.xcell27.b)=0
.ic v(xcol.xcell28.q)=0 v(xcol.xcell28.a)=0 v(xcol.xcell28.qb)={vdd} v(xcol.xcell28.b)={vdd}
.ic v(xcol.xcell29.q)={vdd} v(xcol.xcell29.a)={vdd} v(xcol.xcell29.qb)=0 v(xcol.xcell29.b)=0
.ic v(xcol.xcell30.q)=0 v(xcol.xcell30.a)=0 v(xcol.xcell30.qb)={vdd} v(xcol.xcell30.b)={vdd}
.ic v(xcol.xcell31.q)={vdd} v(xcol.xcell31.a)={vdd} v(xcol.xcell31.qb)=0 v(xcol.xcell31.b)=0
.ic v(xcol.xcell32.q)=0 v(xcol.xcell32.a)=0 v(xcol.xcell32.qb)={vdd} v(xcol.xcell32.b)={vdd}
.ic v(xcol.xcell33.q)={vdd} v(xcol.xcell33.a)={vdd} v(xcol.xcell33.qb)=0 v(xcol.xcell33.b)=0
.ic v(xcol.xcell34.q)=0 v(xcol.xcell34.a)=0 v(xcol.xcell34.qb)={vdd} v(xcol.xcell34.b)={vdd}
.ic v(xcol.xcell35.q)={vdd} v(xcol.xcell35.a)={vdd} v(xcol.xcell35.qb)=0 v(xcol.xcell35.b)=0
.ic v(xcol.xcell36.q)=0 v(xcol.xcell36.a)=0 v(xcol.xcell36.qb)={vdd} v(xcol.xcell36.b)={vdd}
.ic v(xcol.xcell37.q)={vdd} v(xcol.xcell37.a)={vdd} v(xcol.xcell37.qb)=0 v(xcol.xcell37.b)=0
.ic v(xcol.xcell38.q)=0 v(xcol.xcell38.a)=0 v(xcol.xcell38.qb)={vdd} v(xcol.xcell38.b)={vdd}
.ic v(xcol.xcell39.q)={vdd} v(xcol.xcell39.a)={vdd} v(xcol.xcell39.qb)=0 v(xcol.xcell39.b)=0
.ic v(xcol.xcell40.q)=0 v(xcol.xcell40.a)=0 v(xcol.xcell40.qb)={vdd} v(xcol.xcell40.b)={vdd}
.ic v(xcol.xcell41.q)={vdd} v(xcol.xcell41.a)={vdd} v(xcol.xcell41.qb)=0 v(xcol.xcell41.b)=0
.ic v(xcol.xcell42.q)=0 v(xcol.xcell42.a)=0 v(xcol.xcell42.qb)={vdd} v(xcol.xcell42.b)={vdd}
.ic v(xcol.xcell43.q)={vdd} v(xcol.xcell43.a)={vdd} v(xcol.xcell43.qb)=0 v(xcol.xcell43.b)=0
.ic v(xcol.xcell44.q)=0 v(xcol.xcell44.a)=0 v(xcol.xcell44.qb)={vdd} v(xcol.xcell44.b)={vdd}
.ic v(xcol.xcell45.q)={vdd} v(xcol.xcell45.a)={vdd} v(xcol.xcell45.qb)=0 v(xcol.xcell45.b)=0
.ic v(xcol.xcell46.q)=0 v(xcol.xcell46.a)=0 v(xcol.xcell46.qb)={vdd} v(xcol.xcell46.b)={vdd}
.ic v(xcol.xcell47.q)={vdd} v(xcol.xcell47.a)={vdd} v(xcol.xcell47.qb)=0 v(xcol.xcell47.b)=0
.ic v(xcol.xcell48.q)=0 v(xcol.xcell48.a)=0 v(xcol.xcell48.qb)={vdd} v(xcol.xcell48.b)={vdd}
.ic v(xcol.xcell49.q)={vdd} v(xcol.xcell49.a)={vdd} v(xcol.xcell49.qb)=0 v(xcol.xcell49.b)=0
.ic v(xcol.xcell50.q)=0 v(xcol.xcell50.a)=0 v(xcol.xcell50.qb)={vdd} v(xcol.xcell50.b)={vdd}
.ic v(xcol.xcell51.q)={vdd} v(xcol.xcell51.a)={vdd} v(xcol.xcell51.qb)=0 v(xcol.xcell51.b)=0
.ic v(xcol.xcell52.q)=0 v(xcol.xcell52.a)=0 v(xcol.xcell52.qb)={vdd} v(xcol.xcell52.b)={vdd}
.ic v(xcol.xcell53.q)={vdd} v(xcol.xcell53.a)={vdd} v(xcol.xcell53.qb)=0 v(xcol.xcell53.b)=0
.ic v(xcol.xcell54.q)=0 v(xcol.xcell54.a)=0 v(xcol.xcell54.qb)={vdd} v(xcol.xcell54.b)={vdd}
.ic v(xcol.xcell55.q)={vdd} v(xcol.xcell55.a)={vdd} v(xcol.xcell55.qb)=0 v(xcol.xcell55.b)=0
.ic v(xcol.xcell56.q)=0 v(xcol.xcell56.a)=0 v(xcol.xcell56.qb)={vdd} v(xcol.xcell56.b)={vdd}
.ic v(xcol.xcell57.q)={vdd} v(xcol.xcell57.a)={vdd} v(xcol.xcell57.qb)=0 v(xcol.xcell57.b)=0
.ic v(xcol.xcell58.q)=0 v(xcol.xcell58.a)=0 v(xcol.xcell58.qb)={vdd} v(xcol.xcell58.b)={vdd}
.ic v(xcol.xcell59.q)={vdd} v(xcol.xcell59.a)={vdd} v(xcol.xcell59.qb)=0 v(xcol.xcell59.b)=0
.ic v(xcol.xcell60.q)=0 v(xcol.xcell60.a)=0 v(xcol.xcell60.qb)={vdd} v(xcol.xcell60.b)={vdd}
.ic v(xcol.xcell61.q)={vdd} v(xcol.xcell61.a)={vdd} v(xcol.xcell61.qb)=0 v(xcol.xcell61.b)=0
.ic v(xcol.xcell62.q)=0 v(xcol.xcell62.a)=0 v(xcol.xcell62.qb)={vdd} v(xcol.xcell62.b)={vdd}
.ic v(xcol.xsense.q)=0 v(xcol.xsense.q_n)={vdd}

.save v(dout) v(vpwr) v(bl) v(blb) v(sae) v(wd_en) v(wl1_63) v(xcol.xcell63.q) v(xcol.xcell63.qb)

.control
tran 20p 80n

* a failed meas keeps its old value, so each one starts from a value it cannot give
let dout_read0_high = -1
let dout_read63_low = -1
let dout_read63_high = -1
let dout_read0_low = -1
let supply = -1
let half = -1
let tenth = -1
let high = -1
let t_wl_far = -1
let t_sae_far = -1
let diff_far_low = 10
let diff_far_high = -10
let bl_diff = v(bl) - v(blb)
meas tran supply find v(vpwr) at=79.5n
let half = supply / 2
let tenth = supply * 0.1
let high = supply * 0.9

* dout after each read, and the far cell's differential at sae
meas tran dout_read0_high find v(dout) at=29.5n
meas tran dout_read63_low find v(dout) at=39.5n
meas tran dout_read63_high find v(dout) at=69.5n
meas tran dout_read0_low find v(dout) at=79.5n
meas tran t_wl_far when v(wl1_63)=$&half rise=2
meas tran t_sae_far when v(sae)=$&half rise=2
meas tran diff_far_low find bl_diff when v(sae)=$&half rise=2
meas tran diff_far_high find bl_diff when v(sae)=$&half rise=3

* write driver: wd_en at 50% to the driven line at 10% of vdd, in each write
* blb is driven low in cycles 0 and 5 (data 1), bl in cycles 1 and 4 (data 0)
let t_wd0 = -1
let t_wd1 = -1
let t_wd4 = -1
let t_wd5 = -1
let t_low0 = -1
let t_low1 = -1
let t_low4 = -1
let t_low5 = -1
meas tran t_wd0 when v(wd_en)=$&half rise=1 td=0n
meas tran t_wd1 when v(wd_en)=$&half rise=1 td=10n
meas tran t_wd4 when v(wd_en)=$&half rise=1 td=40n
meas tran t_wd5 when v(wd_en)=$&half rise=1 td=50n
meas tran t_low0 when v(blb)=$&tenth fall=1 td=0n
meas tran t_low1 when v(bl)=$&tenth fall=1 td=10n
meas tran t_low4 when v(bl)=$&tenth fall=1 td=40n
meas tran t_low5 when v(blb)=$&tenth fall=1 td=50n

* far cell: word line at 50% to the rising storage node at 90% of vdd, qb for the write of 0
* in cycle 1 and q for the write of 1 in cycle 5
let t_wl_write1 = -1
let t_wl_write5 = -1
let t_flip1 = -1
let t_flip5 = -1
meas tran t_wl_write1 when v(wl1_63)=$&half rise=1 td=10n
meas tran t_wl_write5 when v(wl1_63)=$&half rise=1 td=50n
meas tran t_flip1 when v(xcol.xcell63.qb)=$&high rise=1 td=10n
meas tran t_flip5 when v(xcol.xcell63.q)=$&high rise=1 td=50n

* each figure is printed only when every measure that it rests on succeeded
let read_failed = 0
if (dout_read0_high lt -0.5) | (dout_read63_low lt -0.5) | (dout_read63_high lt -0.5) | (dout_read0_low lt -0.5)
  echo "Error: a dout sample failed"
  let read_failed = 1
end
if (supply lt 1) | (t_wl_far lt 0) | (t_sae_far lt 0) | (diff_far_low gt 5) | (diff_far_high lt -5)
  echo "Error: a timing or differential measure failed"
  let read_failed = 1
end

* a crossing found in a later cycle belongs to another write, so this one never came
let driver_failed = 0
if (t_wd0 lt 0) | (t_wd1 lt 0) | (t_wd4 lt 0) | (t_wd5 lt 0) | (t_low0 lt 0) | (t_low1 lt 0) | (t_low4 lt 0) | (t_low5 lt 0)
  echo "Error: a write-driver measure failed"
  let driver_failed = 1
end
if (t_low0 gt 10n) | (t_low1 gt 20n) | (t_low4 gt 50n) | (t_low5 gt 60n)
  echo "Error: a driven bit line did not fall in its own cycle"
  let driver_failed = 1
end
let flip_failed = 0
if (t_wl_write1 lt 0) | (t_wl_write5 lt 0) | (t_flip1 lt 0) | (t_flip5 lt 0)
  echo "Error: a write-time measure failed"
  let flip_failed = 1
end
if (t_flip1 gt 20n) | (t_flip5 gt 60n)
  echo "Error: the far cell did not flip in its own cycle"
  let flip_failed = 1
end

* reads in order: cell 0 high, cell 63 low, cell 63 high, cell 0 low
if read_failed eq 0
  let bits_wrong = (dout_read0_high lt half) + (dout_read63_low gt half) + (dout_read63_high lt half) + (dout_read0_low gt half)
  let far_lead_ps = (t_sae_far - t_wl_far) * 1e12
  let far_diff_mv = diff_far_high * 1000
  if (-diff_far_low) lt diff_far_high
    let far_diff_mv = -diff_far_low * 1000
  end
  print bits_wrong
  print far_lead_ps
  print far_diff_mv
end
if driver_failed eq 0
  let wd_pull_down_ns = max(max(t_low0 - t_wd0, t_low1 - t_wd1), max(t_low4 - t_wd4, t_low5 - t_wd5)) * 1e9
  print wd_pull_down_ns
end
if flip_failed eq 0
  let write_time_ns = max(t_flip1 - t_wl_write1, t_flip5 - t_wl_write5) * 1e9
  print write_time_ns
end
.endc
.end
