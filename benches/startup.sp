BARIL startup: retention core with the array, from off through the entry hand-over
.include ../spice/baril_retention_core.spice
.include ../spice/baril_array.spice
.include array_checkerboard.inc

.param t0=0 t1=0 t2=0 t3=0
.param t_reg=10n t_foot=160n t_stop=6.5u

* supplies
vvdd vdd 0 {vdd}
vvddarray vddarray 0 {vdd}
vvladder vladder 0 {vladder}
vvio vio 0 {vdd}

* controls through kit buffers: REG_EN rises at 10 ns with the footer still on, and FOOT_EN falls
* 150 ns later, which covers the sequencer's bias wait
vreg_src reg_src 0 pwl(0 0 {t_reg} 0 {t_reg+0.1n} {vdd})
vfoot_src foot_src 0 pwl(0 {vdd} {t_foot} {vdd} {t_foot+0.1n} 0)
xbuf_reg reg_en reg_src vio 0 sg13g2_buf_1
xbuf_foot foot_en foot_src vio 0 sg13g2_buf_1

* trim code
vtrim0_src trim0_src 0 {t0*vdd}
vtrim1_src trim1_src 0 {t1*vdd}
vtrim2_src trim2_src 0 {t2*vdd}
vtrim3_src trim3_src 0 {t3*vdd}
xbuf_trim0 trim0 trim0_src vio 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_src vio 0 sg13g2_buf_1
xbuf_trim2 trim2 trim2_src vio 0 sg13g2_buf_1
xbuf_trim3 trim3 trim3_src vio 0 sg13g2_buf_1

* A 2 ns step also capped the timestep at 2 ns, and at slow the run passed its time limit. KLU takes
* about 40 % off the rest. Without rshunt the REG_EN buffer's inner node stalled the run at slow and sf.
.options klu rshunt=1e12

xcore vladder trim0 trim1 trim2 trim3 reg_en foot_en vvss vddarray 0 baril_retention_core

* array in retention: bitlines at VDDARRAY, word lines at VSS
xarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddarray vvss 0 baril_array

.control
* Every event below is preset, because a failed meas keeps its old value.
* Figures that outlive one run are shell variables, since every run opens a plot of its own.
set settle_worst = 0
set overshoot_worst = -1000
set bias_start = 0
set split_worst = 1000
set failed = 0
let t_stop = 6.5e-6
foreach code 0 13 15
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4) % 2
  let b3 = floor($code / 8) % 2
  alterparam t0 = $&b0
  alterparam t1 = $&b1
  alterparam t2 = $&b2
  alterparam t3 = $&b3
  reset
  * The bias is read as the voltage across its resistor, which the beta multiplier holds at the Vgs
  * difference of XBN1 and XBN2 whatever the resistor, boost or not. A device probe would not survive
  * extraction, which renames the devices.
  save v(vvss) v(reg_en) v(foot_en) v(xcore.xvreg.ba)
  save v(xarray.xc0_0.q) v(xarray.xc0_0.qb) v(xarray.xc0_1.q) v(xarray.xc0_1.qb)
  tran 5n 6.5u 0 50n
  let supply = v(xarray.xc0_0.qb)[0]
  let half = supply / 2
  let target = 0.04 * $code

  * events
  let t_reg = -1
  let t_foot_fall = -1
  let t_last = -1
  let v_max = -1
  let bias_final = -1
  let t_bias = -1
  meas tran t_reg when v(reg_en)=$&half rise=1
  meas tran t_foot_fall when v(foot_en)=$&half fall=1
  let band = abs(v(vvss) - target)
  let band_end = band[length(band) - 1]
  let band_after = -1
  meas tran band_after max band from=$&t_foot_fall to=$&t_stop
  * A run that never leaves the band has no crossing, and a failed meas would stand in the log
  if band_after gt 0.015
    meas tran t_last when band=0.015 cross=last
  end
  if band_after ge 0
    if band_after le 0.015
      let t_last = t_foot_fall
    end
  end
  meas tran v_max max v(vvss) from=$&t_foot_fall to=$&t_stop
  let t_end = t_stop - 10e-9
  meas tran bias_final find v(xcore.xvreg.ba) at=$&t_end
  let bias_level = 0.9 * bias_final
  meas tran t_bias when v(xcore.xvreg.ba)=$&bias_level rise=1

  * VVSS must end inside the band, and the band's last crossing must come after the hand-over
  if band_end > 0.015
    echo code $code: VVSS ends $&band_end V from its level
    set failed = 1
  end
  if t_foot_fall < 0
    set failed = 1
  end
  if t_reg < 0
    set failed = 1
  end
  if band_after < 0
    set failed = 1
  end
  if t_last < t_foot_fall
    echo code $code: no band crossing after the hand-over
    set failed = 1
  end
  if t_bias < 0
    echo code $code: the bias resistor did not reach 90 % of its final voltage
    set failed = 1
  end
  let settle = (t_last - t_reg) * 1e6
  let overshoot = (v_max - target) * 1e3
  let bias_ns = (t_bias - t_reg) * 1e9
  let bias_mv = bias_final * 1e3

  * cells at the end
  let last = length(v(vvss)) - 1
  let split = abs(v(xarray.xc0_0.q)[last] - v(xarray.xc0_0.qb)[last])
  let split_other = abs(v(xarray.xc0_1.q)[last] - v(xarray.xc0_1.qb)[last])
  if split_other < split
    let split = split_other
  end
  echo code $code: settle $&settle us, overshoot $&overshoot mV, bias resistor $&bias_mv mV at the end, 90 % after $&bias_ns ns, cell split $&split V
  let old = $settle_worst
  if settle > old
    set settle_worst = "$&settle"
  end
  let old = $overshoot_worst
  if overshoot > old
    set overshoot_worst = "$&overshoot"
  end
  let old = $bias_start
  if bias_ns > old
    set bias_start = "$&bias_ns"
  end
  let old = $split_worst
  if split < old
    set split_worst = "$&split"
  end
end
if $failed = 1
  echo a start-up measure missed its event
  set settle_worst = 1000
  set overshoot_worst = 1000
end
echo settle_us = $settle_worst
echo overshoot_mv = $overshoot_worst
echo bias_start_ns = $bias_start
echo cell_split_v = $split_worst
.endc
.end
