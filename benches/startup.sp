BARIL startup: retention core with the array, from off through the entry hand-over
.include ../spice/baril_retention_core.spice
.include ../spice/baril_array.spice
.include array_checkerboard.inc

.param t0=1 t1=0 t2=1 t3=1
.param t_foot=650n

* supplies
vvdd vdd 0 {vdd}
vvddarray vddarray 0 {vdd}
vvladder vladder 0 {vladder}
vvio vio 0 {vdd}

* controls through kit buffers; REG_EN is released at 10 ns, FOOT_EN 640 ns later
vreg_src reg_src 0 pwl(0 0 10n 0 10.1n {vdd})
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

xcore vladder trim0 trim1 trim2 trim3 reg_en foot_en vvss vddarray 0 baril_retention_core

* array in retention: bitlines at VDDARRAY through nothing, word lines at VSS
xarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ vddarray vddarray vddarray vddarray vddarray vddarray vddarray vddarray
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vddarray vvss 0 baril_array

.control
save v(vvss) v(reg_en) v(foot_en) v(vdd)
* Figures that outlive one run are shell variables, since every run opens a plot of its own.
set settle_worst = 0
set overshoot_worst = -1000
set vvss_peak = 0
set failed = 0
foreach code 13 15
  if $code = 13
    alterparam t0=1
    alterparam t1=0
  else
    alterparam t0=1
    alterparam t1=1
  end
  reset
  tran 2n 8u
  meas tran vdd_value find v(vdd) at=1n
  let half = vdd_value / 2
  meas tran t_reg when v(reg_en)=$&half rise=1
  meas tran t_foot_fall when v(foot_en)=$&half fall=1
  meas tran v_final avg v(vvss) from=7.5u to=8u
  let band = abs(v(vvss) - v_final)
  meas tran t_last when band=0.015 cross=last
  meas tran v_max max v(vvss) from=$&t_foot_fall to=8u
  if t_last < t_foot_fall
    set failed = 1
  end
  let settle = (t_last - t_reg) * 1e6
  let overshoot = (v_max - v_final) * 1e3
  echo code $code settle $&settle us overshoot $&overshoot mV final $&v_final V
  let settle_old = $settle_worst
  if settle > settle_old
    set settle_worst = "$&settle"
  end
  let overshoot_old = $overshoot_worst
  if overshoot > overshoot_old
    set overshoot_worst = "$&overshoot"
  end
  let peak_old = $vvss_peak
  if v_max > peak_old
    set vvss_peak = "$&v_max"
  end
  let min_cell = vdd_value - $vvss_peak
  set min_cell = "$&min_cell"
end
if $failed = 1
  echo settle measure missed its event
  set settle_worst = 1000
end
echo settle_us = $settle_worst
echo overshoot_mv = $overshoot_worst
echo min_cell_v = $min_cell
.endc
.end
