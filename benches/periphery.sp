* column periphery: sense amplifier delay and hold, precharge restore, write driver pull-down
.param vdd=1.8
vdd vdd 0 {vdd}

* sense amplifier
* four reads of 100 mV, 1 1 0 0, one every 10 ns; the bit lines ramp down before sae and are restored after it
vbl bl_source 0 pwl(0 {vdd} 21n {vdd} 23.5n {vdd - 0.1} 26.5n {vdd - 0.1} 27n {vdd} 31n {vdd} 33.5n {vdd - 0.1} 36.5n {vdd - 0.1} 37n {vdd})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 3.5n {vdd - 0.1} 6.5n {vdd - 0.1} 7n {vdd} 11n {vdd} 13.5n {vdd - 0.1} 16.5n {vdd - 0.1} 17n {vdd})
rbl bl_source bl 10k
rblb blb_source blb 10k
cbl bl 0 24f
cblb blb 0 24f
vsae sae_in 0 pulse(0 {vdd} 4n 0.1n 0.1n 1.9n 10n)
xsaebuf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
* the other fifteen columns on sae
csae sae 0 60f
xsa bl blb sae dout vdd 0 sense_amp
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f
* start from dout = 0 so the first read must flip it
.ic v(xsa.q)=0 v(xsa.q_n)={vdd}

* precharge
* bl_p starts fully discharged and blb_p at vdd, and pre_n falls at 2 ns
vpre pre_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xprebuf pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
* the other fifteen precharge gates on pre_n
cpre pre_n 0 90f
xpc bl_p blb_p pre_n vdd precharge
cbl_p bl_p 0 30f
cblb_p blb_p 0 30f
.ic v(bl_p)=0 v(blb_p)={vdd}

* write drivers
* both start on precharged floating lines, wd_en rises at 2 ns, one writes 0 and one writes 1
vwd wd_in 0 pwl(0 0 2n 0 2.1n {vdd})
xwdbuf wd_in 0 0 vdd vdd wd_en sky130_fd_sc_hd__buf_8
* the other fourteen drivers on wd_en
cwd wd_en 0 60f
vd1 d1_in 0 {vdd}
xd0buf 0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xd1buf d1_in 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xwd0 d0 wd_en bl_w0 blb_w0 vdd 0 write_driver
xwd1 d1 wd_en bl_w1 blb_w1 vdd 0 write_driver
cbl_w0 bl_w0 0 30f
cblb_w0 blb_w0 0 30f
cbl_w1 bl_w1 0 30f
cblb_w1 blb_w1 0 30f
.ic v(bl_w0)={vdd} v(blb_w0)={vdd} v(bl_w1)={vdd} v(blb_w1)={vdd}

* idle write driver
* its lines float at vdd for 38 ns, so their droop gives the leakage
xwdoff d0 0 bl_off blb_off vdd 0 write_driver
cbl_off bl_off 0 30f
cblb_off blb_off 0 30f
.ic v(bl_off)={vdd} v(blb_off)={vdd}

.save v(vdd) v(sae) v(dout) v(pre_n) v(bl_p) v(blb_p) v(wd_en) v(bl_w0) v(blb_w0) v(bl_w1) v(blb_w1) v(bl_off) v(blb_off)

.control
tran 20p 40n

* each figure starts from a value it cannot take, since a failed meas keeps the old one
let failed = 0
let sa_delay_rise_ns = -1
let sa_delay_fall_ns = -1
let dout_low_min = -1
let dout_high_max = -1
let pc_restore_ns = -1
let pc_error_mv = -1
let wd_bl_fall_ns = -1
let wd_blb_fall_ns = -1
let off_bl_end = -1
let off_blb_end = -1
let supply = -1

meas tran supply find v(vdd) at=1n
let half = supply / 2
let restored = supply - 0.01
let fifth = supply / 5

* sense amplifier delay, read 1 then read 0
meas tran sa_delay_rise trig v(sae) val=$&half rise=1 targ v(dout) val=$&half rise=1
meas tran sa_delay_fall trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=1
let sa_delay_rise_ns = sa_delay_rise * 1e9
let sa_delay_fall_ns = sa_delay_fall * 1e9

* dout must hold through sae falling, the precharge and a second read of the same data
meas tran dout_low_min min v(dout) from=7n to=23n
meas tran dout_high_max max v(dout) from=27n to=40n
let sa_hold_high_droop_mv = (supply - dout_low_min) * 1000
let sa_hold_low_bump_mv = dout_high_max * 1000

* precharge
* both lines and their split must be within 10 mV 1.5 ns after pre_n falls
meas tran pc_restore trig v(pre_n) val=$&half fall=1 targ v(bl_p) val=$&restored rise=1
meas tran pre_fall when v(pre_n)=$&half fall=1
let pc_restore_ns = pc_restore * 1e9
let check_time = pre_fall + 1.5e-9
meas tran pc_bl find v(bl_p) at=$&check_time
meas tran pc_blb find v(blb_p) at=$&check_time
let pc_error_mv = max(supply - min(pc_bl, pc_blb), abs(pc_bl - pc_blb)) * 1000

* write drivers
meas tran wd_bl_fall trig v(wd_en) val=$&half rise=1 targ v(bl_w0) val=$&fifth fall=1
meas tran wd_blb_fall trig v(wd_en) val=$&half rise=1 targ v(blb_w1) val=$&fifth fall=1
meas tran w0_high find v(blb_w0) at=39n
meas tran w1_high find v(bl_w1) at=39n
let wd_bl_fall_ns = wd_bl_fall * 1e9
let wd_blb_fall_ns = wd_blb_fall * 1e9
let wd_high_droop_mv = (supply - min(w0_high, w1_high)) * 1000

* idle driver leakage, from the droop of 30 fF over 38 ns
meas tran off_bl_end find v(bl_off) at=39n
meas tran off_blb_end find v(blb_off) at=39n
let wd_off_leak_na = 30e-15 * (supply - min(off_bl_end, off_blb_end)) / 38e-9 * 1e9

if (sa_delay_rise_ns lt 0) | (sa_delay_fall_ns lt 0) | (dout_low_min lt 0) | (dout_high_max lt 0)
  echo "Error: a sense amplifier measurement failed"
  let failed = 1
end
if (pc_restore_ns lt 0) | (pc_error_mv lt 0) | (wd_bl_fall_ns lt 0) | (wd_blb_fall_ns lt 0)
  echo "Error: a precharge or write driver measurement failed"
  let failed = 1
end
if (off_bl_end lt 0) | (off_blb_end lt 0) | (supply lt 1)
  echo "Error: a leakage measurement failed"
  let failed = 1
end

if failed eq 0
  print sa_delay_rise_ns sa_delay_fall_ns sa_hold_high_droop_mv sa_hold_low_bump_mv
  print pc_restore_ns pc_error_mv
  print wd_bl_fall_ns wd_blb_fall_ns wd_high_droop_mv wd_off_leak_na
end
.endc
.end
