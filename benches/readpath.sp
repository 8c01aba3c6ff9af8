* read-path margin of the far cell against the sample's own sense-amplifier offset

.include ../circuits/write_driver.spice

.param vdd=1.8
.param edge=0.1n
* the extracted column carries its own bit-line wire; 10f stands for it on the schematic
.param bitline_wire=0

* value is written to the far cell before its read, and the other fifteen cells hold its complement
* mode 0 writes and reads the far cell, mode 1 holds the word lines low and feeds the bit lines through 10 kohm
.param value=1
.param mode=0
.param dv=0
.param lead=0.16n

* write cycle, then the read a cycle later, placed as in the column bench
* br_15 rises while the word line is still high, and precharge returns only after it is low
.param t_cycle=10n
.param t_pre_off=0.4n
.param t_pre_on=6.6n
.param t_write_on=1.2n
.param t_write_off=6.3n
.param t_bridge_on=3.5n
.param t_write_wl=1.7n
.param t_write_wl_off=5.2n
.param t_read_wl=1.6n
.param t_sae={(1 - mode) * (t_cycle + t_read_wl + lead) + mode * 4n}
.param t_read_wl_off={t_read_wl + lead + 0.5n}
.param active_high={(1 - mode) * vdd}
.param r_source={10k + (1 - mode) * 1e12}

* the far cell starts at the complement of the write, and at value where nothing is written
.param start={mode * value + (1 - mode) * (1 - value)}

* device
vsupply vdd 0 {vdd}
xcol bl blb
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl1_15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl2_15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd br_15
+ pre_n sae dout vdd 0 column
xwrite data wd_en bl blb vdd 0 write_driver
cwire_bl bl 0 {bitline_wire}
cwire_blb blb 0 {bitline_wire}
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f

* offset source
* 1e12 ohm in mode 0 leaves the bit lines to the cell and the write driver
vsrc_bl src_bl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(-dv, 0)})
vsrc_blb src_blb 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(dv, 0)})
rsource_bl src_bl bl {r_source}
rsource_blb src_blb blb {r_source}

* row lines and strobes, driven and loaded as in the column bench
* in mode 1 every write edge and the read word line have no height, so only the precharge release remains
vsrc_wl src_wl 0 pwl(0 0
+ {t_write_wl} 0 {t_write_wl+edge} {active_high} {t_write_wl_off} {active_high} {t_write_wl_off+edge} 0
+ {t_cycle+t_read_wl} 0 {t_cycle+t_read_wl+edge} {active_high} {t_cycle+t_read_wl_off} {active_high} {t_cycle+t_read_wl_off+edge} 0)
vsrc_br src_br 0 pwl(0 {vdd} {t_write_on} {vdd} {t_write_on+edge} {mode*vdd} {t_bridge_on} {mode*vdd} {t_bridge_on+edge} {vdd})
xbuf_wl1 src_wl 0 0 vdd vdd wl1_15 sky130_fd_sc_hd__buf_2
xbuf_wl2 src_wl 0 0 vdd vdd wl2_15 sky130_fd_sc_hd__buf_2
xbuf_br src_br 0 0 vdd vdd br_15 sky130_fd_sc_hd__buf_4
cload_wl1 wl1_15 0 15f
cload_wl2 wl2_15 0 16f
cload_br br_15 0 40f
vsrc_pre src_pre 0 pwl(0 0 {t_pre_off} 0 {t_pre_off+edge} {vdd} {t_pre_on} {vdd} {t_pre_on+edge} {mode*vdd}
+ {t_cycle+t_pre_off} {mode*vdd} {t_cycle+t_pre_off+edge} {vdd})
vsrc_sae src_sae 0 pwl(0 0 {t_sae} 0 {t_sae+edge} {vdd})
vsrc_wd src_wd 0 pwl(0 0 {t_write_on} 0 {t_write_on+edge} {active_high} {t_write_off} {active_high} {t_write_off+edge} 0)
xbuf_pre src_pre 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_12
xbuf_sae src_sae 0 0 vdd vdd sae sky130_fd_sc_hd__buf_16
xbuf_wd src_wd 0 0 vdd vdd wd_en sky130_fd_sc_hd__buf_12
cload_pre pre_n 0 80f
cload_sae sae 0 135f
cload_wd wd_en 0 90f

* write data, held for the whole run, and low in mode 1
vsrc_data src_data 0 {value*(1-mode)*vdd}
xbuf_data src_data 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
cload_data data 0 5f

* every cell at the complement of value, the far cell at start, dout at the complement of the read
.ic v(xcol.xcell15.q)={start*vdd} v(xcol.xcell15.a)={start*vdd} v(xcol.xcell15.qb)={(1-start)*vdd} v(xcol.xcell15.b)={(1-start)*vdd}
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
.ic v(xcol.xsense.q)={(1-value)*vdd} v(xcol.xsense.q_n)={value*vdd}

.save v(dout) v(vdd) v(bl) v(blb) v(sae) v(wl1_15) v(xcol.xsense.set_n) v(xcol.xsense.reset_n)
+ v(xcol.xcell15.a) v(xcol.xcell15.b) v(xcol.xcell15.q) v(xcol.xcell15.qb)

.control
let failed = 0

* a vector made after the first tran vanishes at the next, so those that outlive a transient are made here
* the control language reads > and < as redirection, so comparisons are spelled gt and lt
compose leads values 140p 230p 320p
let lead_count = length(leads)
let index = 0
let which = 0
let lead_ps = 0
let supply = -1
let half = -1
let dout_end = -1
let t_wl = -1
let t_sae = -1
let diff = 10
let diffs_high = vector(lead_count)
let diffs_low = vector(lead_count)
let wrong_high = vector(lead_count)
let wrong_low = vector(lead_count)
let leads_ps_high = vector(lead_count)
let leads_ps_low = vector(lead_count)
let gates_high = vector(lead_count)
let gates_low = vector(lead_count)
let gate = -1
let q_written = -1
let qb_written = -1
let low = -0.08
let high = 0.08
let steps = 12
let trial = 0
let trial_value = 0
let offset = 0
let set_end = -1
let reset_end = -1
let decided_high = 0

* writes and reads of the far cell at each lead, high then low
* the read starts with the word line's second rise, and the pull-down's gate is the far cell's high input
while index lt lead_count
  let which = 0
  while which lt 2
    let lead_value = leads[index]
    let cell_value = 1 - which
    alterparam mode=0
    alterparam lead=$&lead_value
    alterparam value=$&cell_value
    reset
    tran 20p 14n

    let supply = -1
    let dout_end = -1
    let t_wl = -1
    let t_sae = -1
    let diff = 10
    let gate = -1
    let q_written = -1
    let qb_written = -1
    meas tran supply find v(vdd) at=13.9n
    let half = supply / 2
    let bl_diff = v(bl) - v(blb)
    meas tran dout_end find v(dout) at=13.9n
    meas tran q_written find v(xcol.xcell15.q) at=9.9n
    meas tran qb_written find v(xcol.xcell15.qb) at=9.9n
    meas tran t_wl when v(wl1_15)=$&half rise=2
    meas tran t_sae when v(sae)=$&half rise=1
    meas tran diff find bl_diff when v(sae)=$&half rise=1
    if which eq 0
      meas tran gate find v(xcol.xcell15.a) when v(wl1_15)=$&half rise=2
    else
      meas tran gate find v(xcol.xcell15.b) when v(wl1_15)=$&half rise=2
    end
    if (supply lt 1) | (dout_end lt -0.5) | (t_wl lt 10e-9) | (t_sae lt t_wl) | (diff gt 5) | (gate lt 0)
      echo "Error: a read measure failed at lead $&lead_value"
      let failed = 1
    end
    if (q_written lt -0.5) | (qb_written lt -0.5) | ((q_written gt qb_written) ne cell_value)
      echo "Error: the write did not leave $&cell_value in the far cell at lead $&lead_value"
      let failed = 1
    end

    if which eq 0
      let diffs_high[index] = diff
      let wrong_high[index] = dout_end lt half
      let leads_ps_high[index] = (t_sae - t_wl) * 1e12
      let gates_high[index] = gate
    else
      let diffs_low[index] = diff
      let wrong_low[index] = dout_end gt half
      let leads_ps_low[index] = (t_sae - t_wl) * 1e12
      let gates_low[index] = gate
    end
    let which = which + 1
  end
  let index = index + 1
end

* offset of this sample's amplifier by bisection, word lines low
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
  tran 20p 6n

  let set_end = -1
  let reset_end = -1
  let supply = -1
  meas tran set_end find v(xcol.xsense.set_n) at=5.9n
  meas tran reset_end find v(xcol.xsense.reset_n) at=5.9n
  meas tran supply find v(vdd) at=5.9n
  if (set_end lt -0.5) | (reset_end lt -0.5) | (supply lt 1)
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
  echo "offset_mv = $&offset_mv"
  let index = 0
  while index lt lead_count
    let lead_name = leads[index] * 1e12
    let margin_high = (diffs_high[index] - offset) * 1000
    let margin_low = (offset - diffs_low[index]) * 1000
    let diff_high = diffs_high[index] * 1000
    let diff_low = diffs_low[index] * 1000
    let wrong_h = wrong_high[index]
    let wrong_l = wrong_low[index]
    let lead_h = leads_ps_high[index]
    let lead_l = leads_ps_low[index]
    let gate_h = gates_high[index] * 1000
    let gate_l = gates_low[index] * 1000
    echo "wl_sae_high_ps_lead$&lead_name = $&lead_h"
    echo "wl_sae_low_ps_lead$&lead_name = $&lead_l"
    echo "diff_high_mv_lead$&lead_name = $&diff_high"
    echo "diff_low_mv_lead$&lead_name = $&diff_low"
    echo "margin_high_mv_lead$&lead_name = $&margin_high"
    echo "margin_low_mv_lead$&lead_name = $&margin_low"
    echo "wrong_high_lead$&lead_name = $&wrong_h"
    echo "wrong_low_lead$&lead_name = $&wrong_l"
    echo "gate_high_mv_lead$&lead_name = $&gate_h"
    echo "gate_low_mv_lead$&lead_name = $&gate_l"
    let index = index + 1
  end
end
.endc
.end
