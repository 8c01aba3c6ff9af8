* sense amplifier input offset by bisection
.param vdd=1.8
.param dv=0

* supplies and bit lines
* each bit line is 24 fF plus the input gates, fed through 10 kohm so that it floats during the decision
vdd vdd 0 {vdd}
vbl bl_source 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(-dv, 0)})
vblb blb_source 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd - max(dv, 0)})
rbl bl_source bl 10k
rblb blb_source blb 10k
cbl bl 0 24f
cblb blb 0 24f

* sense enable
* the 60 fF stands for the other fifteen columns on sae
vsae sae_in 0 pwl(0 0 4n 0 4.1n {vdd})
xsaebuf sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4
csae sae 0 60f

* device and its load
xdut bl blb sae dout vdd 0 sense_amp
xcapture 0 dout 0 0 vdd vdd capture_q sky130_fd_sc_hd__dfxtp_1
cdout dout 0 10f

.save v(dout) v(vdd) v(xdut.set_n) v(xdut.reset_n)

.control
let low = -0.08
let high = 0.08
let steps = 12
let trials = steps + 4
let failed = 0

* vectors made after the first tran live in its plot and vanish at the next, so every one is made here
* the control language reads > and < as redirection, so comparisons are spelled gt, lt and eq
let value = 0
let offset = 0
let decided_high = 0
let resolved = 0
let dout_end = -1
let set_end = -1
let reset_end = -1
let supply = -1

* trial order
* 0 and 1 are the ends of the range, then the bisection, then 0.5 mV either side of the result
let trial = 0
while trial lt trials
  if trial eq 0
    let value = low
  end
  if trial eq 1
    let value = high
  end
  if trial gt 1
    let value = (low + high) / 2
  end
  if trial eq (steps + 2)
    let value = offset - 0.5e-3
  end
  if trial eq (steps + 3)
    let value = offset + 0.5e-3
  end

  alterparam dv=$&value
  reset
  tran 20p 8n

  * a failed meas keeps its old value, so each one starts from a value it cannot give
  let dout_end = -1
  let set_end = -1
  let reset_end = -1
  let supply = -1
  meas tran dout_end find v(dout) at=7.9n
  meas tran set_end find v(xdut.set_n) at=7.9n
  meas tran reset_end find v(xdut.reset_n) at=7.9n
  meas tran supply find v(vdd) at=7.9n
  if (dout_end lt -0.5) | (set_end lt -0.5) | (reset_end lt -0.5) | (supply lt 1)
    echo "Error: a measurement failed at dv = $&value"
    let failed = 1
  end

  * a bisection step close to the offset may still be metastable, so it follows the sign of the split
  * the ends of the range and the bracket must resolve fully and agree with dout
  let resolved = abs(set_end - reset_end) gt (supply / 2)
  let decided_high = dout_end gt (supply / 2)
  if (trial gt 1) & (trial lt (steps + 2))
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
  if (trial eq 0) & (decided_high eq 1)
    echo "Error: dout is high with bl 80 mV below blb"
    let failed = 1
  end
  if (trial eq 1) & (decided_high eq 0)
    echo "Error: dout is low with bl 80 mV above blb"
    let failed = 1
  end

  if (trial gt 1) & (trial lt (steps + 2))
    if decided_high eq 1
      let high = value
    else
      let low = value
    end
  end
  if trial eq (steps + 1)
    let offset = (low + high) / 2
  end

  * the bracket holds only if a reset kept the mismatch draw
  if (trial eq (steps + 2)) & (decided_high eq 1)
    echo "Error: dout is high 0.5 mV below the offset"
    let failed = 1
  end
  if (trial eq (steps + 3)) & (decided_high eq 0)
    echo "Error: dout is low 0.5 mV above the offset"
    let failed = 1
  end

  let trial = trial + 1
end

* a run that could not decide prints no figure
if failed eq 0
  let offset_mv = offset * 1000
  print offset_mv
end
.endc
.end
