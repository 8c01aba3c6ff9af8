* column write and read: both values written to the near and far cell and read back

.include ../circuits/write_driver.spice

.param vdd=1.8
.param edge=0.1n
.param period=10n

* the extracted column carries its own bit-line wire; a run on the schematic (--schematic) takes
* the schematic macro's estimate with --at bitline_wire=10e-15
.param bitline_wire=0

* cycle timing from the clock edge, close to where the row decoder places its strobes at ss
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

* source edge of the read word line to the source edge of sae
.param lead=0.25n
.param t_sae={t_read_wl + lead}
.param t_read_wl_off={t_sae + 0.5n}

* cycles: 0 write cell 0 to 1, 1 write cell 15 to 0, 2 read cell 0, 3 read cell 15,
* 4 write cell 0 to 0, 5 write cell 15 to 1, 6 read cell 15, 7 read cell 0
.param c0=0 c1=10n c2=20n c3=30n c4=40n c5=50n c6=60n c7=70n

* device
vsupply vdd 0 {vdd}
xcol bl blb
+ wl1_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl1_15
+ wl2_0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl2_15
+ br_0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd br_15
+ pre_n sae dout vdd 0 column
xwrite data wd_en bl blb vdd 0 write_driver
cwire_bl bl 0 {bitline_wire}
cwire_blb blb 0 {bitline_wire}

* dout load as in the macro
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f

* row lines
* buf_2 and buf_4 stand for the decoder's final inverters (1.5/3 um on word lines, 2/4 um on br)
* the loads are the other fifteen columns' gates and sixteen column pitches of wire
vsrc_wl_0 src_wl_0 0 pwl(0 0
+ {c0+t_write_wl} 0 {c0+t_write_wl+edge} {vdd} {c0+t_write_wl_off} {vdd} {c0+t_write_wl_off+edge} 0
+ {c2+t_read_wl} 0 {c2+t_read_wl+edge} {vdd} {c2+t_read_wl_off} {vdd} {c2+t_read_wl_off+edge} 0
+ {c4+t_write_wl} 0 {c4+t_write_wl+edge} {vdd} {c4+t_write_wl_off} {vdd} {c4+t_write_wl_off+edge} 0
+ {c7+t_read_wl} 0 {c7+t_read_wl+edge} {vdd} {c7+t_read_wl_off} {vdd} {c7+t_read_wl_off+edge} 0)
vsrc_wl_15 src_wl_15 0 pwl(0 0
+ {c1+t_write_wl} 0 {c1+t_write_wl+edge} {vdd} {c1+t_write_wl_off} {vdd} {c1+t_write_wl_off+edge} 0
+ {c3+t_read_wl} 0 {c3+t_read_wl+edge} {vdd} {c3+t_read_wl_off} {vdd} {c3+t_read_wl_off+edge} 0
+ {c5+t_write_wl} 0 {c5+t_write_wl+edge} {vdd} {c5+t_write_wl_off} {vdd} {c5+t_write_wl_off+edge} 0
+ {c6+t_read_wl} 0 {c6+t_read_wl+edge} {vdd} {c6+t_read_wl_off} {vdd} {c6+t_read_wl_off+edge} 0)
vsrc_br_0 src_br_0 0 pwl(0 {vdd}
+ {c0+t_write_on} {vdd} {c0+t_write_on+edge} 0 {c0+t_bridge_on} 0 {c0+t_bridge_on+edge} {vdd}
+ {c4+t_write_on} {vdd} {c4+t_write_on+edge} 0 {c4+t_bridge_on} 0 {c4+t_bridge_on+edge} {vdd})
vsrc_br_15 src_br_15 0 pwl(0 {vdd}
+ {c1+t_write_on} {vdd} {c1+t_write_on+edge} 0 {c1+t_bridge_on} 0 {c1+t_bridge_on+edge} {vdd}
+ {c5+t_write_on} {vdd} {c5+t_write_on+edge} 0 {c5+t_bridge_on} 0 {c5+t_bridge_on+edge} {vdd})
xbuf_wl1_0 src_wl_0 0 0 vdd vdd wl1_0 sky130_fd_sc_hd__buf_2
xbuf_wl2_0 src_wl_0 0 0 vdd vdd wl2_0 sky130_fd_sc_hd__buf_2
xbuf_br_0 src_br_0 0 0 vdd vdd br_0 sky130_fd_sc_hd__buf_4
xbuf_wl1_15 src_wl_15 0 0 vdd vdd wl1_15 sky130_fd_sc_hd__buf_2
xbuf_wl2_15 src_wl_15 0 0 vdd vdd wl2_15 sky130_fd_sc_hd__buf_2
xbuf_br_15 src_br_15 0 0 vdd vdd br_15 sky130_fd_sc_hd__buf_4
cload_wl1_0 wl1_0 0 15f
cload_wl2_0 wl2_0 0 16f
cload_br_0 br_0 0 40f
cload_wl1_15 wl1_15 0 15f
cload_wl2_15 wl2_15 0 16f
cload_br_15 br_15 0 40f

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
xbuf_pre src_pre 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_12
xbuf_sae src_sae 0 0 vdd vdd sae sky130_fd_sc_hd__buf_16
xbuf_wd src_wd 0 0 vdd vdd wd_en sky130_fd_sc_hd__buf_12
cload_pre pre_n 0 80f
cload_sae sae 0 135f
cload_wd wd_en 0 90f

* write data, as din_q leaves its flop
vsrc_data src_data 0 pwl(0 0 {c0+t_data} 0 {c0+t_data+edge} {vdd}
+ {c1+t_data} {vdd} {c1+t_data+edge} 0 {c5+t_data} 0 {c5+t_data+edge} {vdd})
xbuf_data src_data 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
cload_data data 0 5f

* start each cell at the complement of its first write, the others alternating, and dout low
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.a)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell0.b)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.a)={vdd} v(xcol.xcell15.qb)=0 v(xcol.xcell15.b)=0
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
.ic v(xcol.xsense.q)=0 v(xcol.xsense.q_n)={vdd}

.save v(dout) v(vdd) v(bl) v(blb) v(sae) v(wl1_15)

.control
tran 20p 80n

* dout after each read, and the far cell's differential at sae
* a failed meas keeps its old value, so each one starts from a value it cannot give
let dout_read0_high = -1
let dout_read15_low = -1
let dout_read15_high = -1
let dout_read0_low = -1
let supply = -1
let half = -1
let t_wl_far = -1
let t_sae_far = -1
let diff_far_low = 10
let diff_far_high = -10
let bl_diff = v(bl) - v(blb)
meas tran supply find v(vdd) at=79.5n
let half = supply / 2
meas tran dout_read0_high find v(dout) at=29.5n
meas tran dout_read15_low find v(dout) at=39.5n
meas tran dout_read15_high find v(dout) at=69.5n
meas tran dout_read0_low find v(dout) at=79.5n
meas tran t_wl_far when v(wl1_15)=$&half rise=2
meas tran t_sae_far when v(sae)=$&half rise=2
meas tran diff_far_low find bl_diff when v(sae)=$&half rise=2
meas tran diff_far_high find bl_diff when v(sae)=$&half rise=3

let failed = 0
if (dout_read0_high lt -0.5) | (dout_read15_low lt -0.5) | (dout_read15_high lt -0.5) | (dout_read0_low lt -0.5)
  echo "Error: a dout sample failed"
  let failed = 1
end
if (supply lt 1) | (t_wl_far lt 0) | (t_sae_far lt 0) | (diff_far_low gt 5) | (diff_far_high lt -5)
  echo "Error: a timing or differential measure failed"
  let failed = 1
end

* reads in order: cell 0 high, cell 15 low, cell 15 high, cell 0 low
let bits_wrong = (dout_read0_high lt half) + (dout_read15_low gt half) + (dout_read15_high lt half) + (dout_read0_low gt half)
let far_lead_ps = (t_sae_far - t_wl_far) * 1e12
let far_diff_mv = diff_far_high * 1000
if (-diff_far_low) lt diff_far_high
  let far_diff_mv = -diff_far_low * 1000
end

* a run with a failed measure prints no figure
if failed eq 0
  print bits_wrong
  print far_lead_ps
  print far_diff_mv
end
.endc
.end
