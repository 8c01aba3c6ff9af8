* sense amplifier input offset inside the drawn column, by bisection after either previous result
.param vdd=1.8
.param dv=0
.param previous=0
.param first=0.1

* supplies and bit lines
* the column's own bit lines carry the load, fed at the precharge end through 10 kohm so that they float
* during the decision; a first read of 100 mV leaves the previous result, the bit lines are restored,
* then dv is applied
vdd vdd 0 {vdd}
vbl bl_source 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - first * (1 - previous)} 4.5n {vdd - first * (1 - previous)} 5n {vdd} 7n {vdd} 7.5n {vdd - max(-dv, 0)}) ac 1
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - first * previous} 4.5n {vdd - first * previous} 5n {vdd} 7n {vdd} 7.5n {vdd - max(dv, 0)})
rbl bl_source bl_port 10k
rblb blb_source blb 10k

* sense enable, one strobe for each read
* the 60 fF stands for the other fifteen columns on sae
vsae sae_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 4n {vdd} 4.1n 0 10n 0 10.1n {vdd})
xsaebuf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 60f

* column in hold
* word lines low, bridge lines high and precharge off
vin bl_port bl 0
xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sae dout vdd 0 column
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f

* cells hold alternate data, so each bit line has eight leaking cells; from the operating
* point alone they sit metastable
.ic v(xcol.xcell0_q)={0} v(xcol.xcell0_a)={0} v(xcol.xcell0_qb)={vdd} v(xcol.xcell0_b)={vdd}
.ic v(xcol.xcell1_q)={vdd} v(xcol.xcell1_a)={vdd} v(xcol.xcell1_qb)={0} v(xcol.xcell1_b)={0}
.ic v(xcol.xcell2_q)={0} v(xcol.xcell2_a)={0} v(xcol.xcell2_qb)={vdd} v(xcol.xcell2_b)={vdd}
.ic v(xcol.xcell3_q)={vdd} v(xcol.xcell3_a)={vdd} v(xcol.xcell3_qb)={0} v(xcol.xcell3_b)={0}
.ic v(xcol.xcell4_q)={0} v(xcol.xcell4_a)={0} v(xcol.xcell4_qb)={vdd} v(xcol.xcell4_b)={vdd}
.ic v(xcol.xcell5_q)={vdd} v(xcol.xcell5_a)={vdd} v(xcol.xcell5_qb)={0} v(xcol.xcell5_b)={0}
.ic v(xcol.xcell6_q)={0} v(xcol.xcell6_a)={0} v(xcol.xcell6_qb)={vdd} v(xcol.xcell6_b)={vdd}
.ic v(xcol.xcell7_q)={vdd} v(xcol.xcell7_a)={vdd} v(xcol.xcell7_qb)={0} v(xcol.xcell7_b)={0}
.ic v(xcol.xcell8_q)={0} v(xcol.xcell8_a)={0} v(xcol.xcell8_qb)={vdd} v(xcol.xcell8_b)={vdd}
.ic v(xcol.xcell9_q)={vdd} v(xcol.xcell9_a)={vdd} v(xcol.xcell9_qb)={0} v(xcol.xcell9_b)={0}
.ic v(xcol.xcell10_q)={0} v(xcol.xcell10_a)={0} v(xcol.xcell10_qb)={vdd} v(xcol.xcell10_b)={vdd}
.ic v(xcol.xcell11_q)={vdd} v(xcol.xcell11_a)={vdd} v(xcol.xcell11_qb)={0} v(xcol.xcell11_b)={0}
.ic v(xcol.xcell12_q)={0} v(xcol.xcell12_a)={0} v(xcol.xcell12_qb)={vdd} v(xcol.xcell12_b)={vdd}
.ic v(xcol.xcell13_q)={vdd} v(xcol.xcell13_a)={vdd} v(xcol.xcell13_qb)={0} v(xcol.xcell13_b)={0}
.ic v(xcol.xcell14_q)={0} v(xcol.xcell14_a)={0} v(xcol.xcell14_qb)={vdd} v(xcol.xcell14_b)={vdd}
.ic v(xcol.xcell15_q)={vdd} v(xcol.xcell15_a)={vdd} v(xcol.xcell15_qb)={0} v(xcol.xcell15_b)={0}

.save v(dout) v(vdd) v(sae) v(xcol.xsense_set_n) v(xcol.xsense_reset_n) v(bl) i(vin)

.control
let failed = 0

* vectors made after the first analysis live in its plot and vanish at the next, so every one is made here
* the control language reads > and < as redirection, so comparisons are spelled gt, lt and eq
let range = 0.08
let resolution = 2 * range / 4096
let window_first = 0.02
let window_second = 0.005
let trial_limit = 40
let low = 0
let high = 0
let low_tested = 0
let high_tested = 0
let stage = 0
let following = 0
let value = 0
let offset = 0
let state = 0
let trial = 0
let decided_high = 0
let resolved = 0
let dout_end = -1
let dout_first = -1
let set_end = -1
let reset_end = -1
let supply = -1
let half = 0
let after_low = 0
let after_high = 0
let worst = 0
let sae_edge = -1
let dout_edge = -1
let rise_delay = 0
let fall_delay = 0
let cin = 0

* bit-line capacitance at the column's port
* taken at the operating point with sae low, where the bit lines develop their differential
ac lin 1 10meg 10meg
let cin = imag(i(vin) / v(bl)) / (2 * pi * 1e7)
if (cin lt 1e-15) | (cin gt 1e-12)
  echo "Error: the bit-line capacitance $&cin F is out of range"
  let failed = 1
end

* offset after a previous result of 0, then of 1
* the search starts in a window around the expected offset and leaves it only if the offset lies
* outside; its last bracket is 0.039 mV wide, as that of a bisection over 160 mV in 12 steps
let state = 0
while state lt 2
  alterparam previous=$&state
  if state eq 0
    let low = -window_first
    let high = window_first
  else
    let low = after_low - window_second
    let high = after_low + window_second
  end
  if low lt -range
    let low = -range
  end
  if high gt range
    let high = range
  end
  let low_tested = 0
  let high_tested = 0

  * stages
  * 0 bisection, 1 and 2 the ends of the range when the offset lies below or above the window,
  * 3 and 4 the check 0.5 mV either side of the result, 5 done
  let stage = 0
  let trial = 0
  while stage lt 5
    if stage eq 0
      let value = (low + high) / 2
    end
    if stage eq 1
      let value = -range
    end
    if stage eq 2
      let value = range
    end
    if stage eq 3
      let value = offset - 0.5e-3
    end
    if stage eq 4
      let value = offset + 0.5e-3
    end

    alterparam dv=$&value
    reset
    tran 20p 13n

    * a failed meas keeps its old value, so each one starts from a value it cannot give
    let dout_first = -1
    let dout_end = -1
    let set_end = -1
    let reset_end = -1
    let supply = -1
    meas tran dout_first find v(dout) at=4n
    meas tran dout_end find v(dout) at=12.9n
    meas tran set_end find v(xcol.xsense_set_n) at=12.9n
    meas tran reset_end find v(xcol.xsense_reset_n) at=12.9n
    meas tran supply find v(vdd) at=12.9n
    if (dout_first lt -0.5) | (dout_end lt -0.5) | (set_end lt -0.5) | (reset_end lt -0.5) | (supply lt 1)
      echo "Error: a measurement failed at dv = $&value"
      let failed = 1
    end
    if (dout_first gt (supply / 2)) ne state
      echo "Error: the first read did not leave dout at $&state"
      let failed = 1
    end

    * a bisection step close to the offset may still be metastable, so it follows the sign of the split
    * the ends of the range and the bracket must resolve fully and agree with dout
    let resolved = abs(set_end - reset_end) gt (supply / 2)
    let decided_high = dout_end gt (supply / 2)
    if stage eq 0
      let decided_high = set_end lt reset_end
    else
      if resolved eq 0
        echo "Error: the latch did not resolve at dv = $&value"
        let failed = 1
      end
      if (resolved eq 1) & (decided_high ne (set_end lt reset_end))
        echo "Error: dout disagrees with the latch at dv = $&value"
        let failed = 1
      end
    end

    * both ends of the range must decide their own way
    if (stage eq 1) & (decided_high eq 1)
      echo "Error: dout is high with bl 80 mV below blb"
      let failed = 1
    end
    if (stage eq 2) & (decided_high eq 0)
      echo "Error: dout is low with bl 80 mV above blb"
      let failed = 1
    end

    * the bracket holds only if a reset kept the mismatch draw
    if (stage eq 3) & (decided_high eq 1)
      echo "Error: dout is high 0.5 mV below the offset"
      let failed = 1
    end
    if (stage eq 4) & (decided_high eq 0)
      echo "Error: dout is low 0.5 mV above the offset"
      let failed = 1
    end

    * next stage
    * a bound never tested means that the offset may lie beyond the window on that side
    let following = stage + 1
    if stage eq 0
      if decided_high eq 1
        let high = value
        let high_tested = 1
      else
        let low = value
        let low_tested = 1
      end
      let following = 0
      if (high - low) lt (resolution * 1.001)
        let following = 3
        if low_tested eq 0
          let following = 1
        end
        if high_tested eq 0
          let following = 2
        end
      end
    end
    if stage eq 1
      let low = value
      let low_tested = 1
      let following = 0
    end
    if stage eq 2
      let high = value
      let high_tested = 1
      let following = 0
    end
    if following eq 3
      let offset = (low + high) / 2
    end
    let stage = following

    let trial = trial + 1
    if trial gt trial_limit
      echo "Error: the offset search took more than $&trial_limit trials"
      let failed = 1
      let stage = 5
    end
  end

  if state eq 0
    let after_low = offset
  else
    let after_high = offset
  end
  let state = state + 1
end

* the row takes the state with the larger offset, sign kept
let worst = after_low
if abs(after_high) gt abs(after_low)
  let worst = after_high
end

* decision delay, sae at 50% to dout at 50%
* 200 mV against the opposite previous result, as in a read whose sense enable is tapped early
let half = supply / 2
let state = 0
while state lt 2
  let value = 0.2 - 0.4 * state
  alterparam previous=$&state
  alterparam dv=$&value
  reset
  tran 20p 13n
  let dout_first = -1
  let sae_edge = -1
  let dout_edge = -1
  meas tran dout_first find v(dout) at=4n
  meas tran sae_edge when v(sae)=$&half rise=2
  if state eq 0
    meas tran dout_edge when v(dout)=$&half rise=1 td=9n
  else
    meas tran dout_edge when v(dout)=$&half fall=1 td=9n
  end
  if (dout_first lt -0.5) | ((dout_first gt half) ne state)
    echo "Error: the first read did not leave dout at $&state"
    let failed = 1
  end
  if (sae_edge lt 9e-9) | (dout_edge lt sae_edge)
    echo "Error: no dout edge after the second sense enable with previous result $&state"
    let failed = 1
  end
  if state eq 0
    let rise_delay = dout_edge - sae_edge
  else
    let fall_delay = dout_edge - sae_edge
  end
  let state = state + 1
end

* a run that could not decide prints no figure
if failed eq 0
  let offset_after_low_mv = after_low * 1000
  let offset_after_high_mv = after_high * 1000
  let offset_mv = worst * 1000
  let sae_dout_rise_ns = rise_delay * 1e9
  let sae_dout_fall_ns = fall_delay * 1e9
  let bl_cap_ff = cin * 1e15
  print offset_after_low_mv
  print offset_after_high_mv
  print offset_mv
  print sae_dout_rise_ns
  print sae_dout_fall_ns
  print bl_cap_ff
end
.endc
.end
